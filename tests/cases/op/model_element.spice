* A finger written as a model element, which the bench cannot probe as a kit subcircuit
.subckt stage VDD VSS IN OUT
X2 t IN d2a VDD sg13_lv_pmos w=5u l=0.2u
M3 d2a IN t VDD sg13_lv_pmos w=5u l=0.2u
.ends stage
