* MP2A's fingers are missing, and a finger of its terminals sits in another subcircuit
.subckt stage VDD VSS IN OUT
X0 t tg VDD VDD sg13_lv_pmos w=4u l=0.2u
X4 t vref d2b VDD sg13_lv_pmos w=5u l=0.2u
X6 VSS d2b d2a VSS sg13_lv_nmos w=6u l=0.6u
X8 d2b d2b VSS VSS sg13_lv_nmos w=6u l=0.6u
X18 d2a vref t VDD sg13_lv_pmos w=5u l=0.2u
.ends stage
.subckt spare VDD IN
X0 d2a IN t VDD sg13_lv_pmos w=5u l=0.2u
.ends spare
