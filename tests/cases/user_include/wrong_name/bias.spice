.subckt bias_old VDD VSS OUT
R1 VDD OUT 10k
.ends
