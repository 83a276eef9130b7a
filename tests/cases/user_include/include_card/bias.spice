.subckt bias VDD VSS OUT
.include resistor.spice
R1 VDD OUT 10k
.ends
