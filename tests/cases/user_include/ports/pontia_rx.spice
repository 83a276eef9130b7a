.subckt pontia_rx VDD VSS IN OUTP OUTN GAIN0 GAIN1
xbias VDD VSS IBP_TIA1 IBP_TIA2 IBN_GAIN1 IBN_GAIN2 IBN_BUFP IBN_BUFN bias
.ends
