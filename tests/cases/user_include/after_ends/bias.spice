.subckt bias VDD VSS OUT
R1 VDD OUT 10k
.ends
Cstray OUT 0 1f
