* SPDX-License-Identifier: Apache-2.0
.subckt pontia_rx VDD VSS IN OUTP OUTN GAIN1 GAIN0
xbias VDD VSS IBP_TIA1 IBP_TIA2 IBN_GAIN1 IBN_GAIN2 IBN_BUFP IBN_BUFN bias
xdec VDD VSS GAIN1 GAIN0 SW1 SW1B SW2 SW2B SW3 SW3B gain_decoder
xtia VDD VSS IN S2DP S2DN SW1B SW1 SW2B SW3B SW3 IBP_TIA1 tia_input
xservo VDD VSS IN OUTP OUTN IBP_TIA2 dc_servo
xgain VDD VSS S2DN S2DP GOUTP GOUTN IBN_GAIN1 IBN_GAIN2 gain_stage
xbufp VDD VSS GOUTP OUTP IBN_BUFP out_buffer
xbufn VDD VSS GOUTN OUTN IBN_BUFN out_buffer

* WIRE LOADS
C_S2DP S2DP VSS 15f
C_S2DN S2DN VSS 15f
C_GOUTP GOUTP VSS 8f
C_GOUTN GOUTN VSS 8f
C_SW1B SW1B VSS 20f
C_SW2B SW2B VSS 20f
C_SW3B SW3B VSS 20f
C_SW3 SW3 VSS 20f
.ends
