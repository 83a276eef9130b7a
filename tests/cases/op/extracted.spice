* Flat extracted form: renumbered fingers, nets in either case, drain and source either way round
.subckt stage VDD VSS IN OUT
X0 t tg VDD VDD sg13_lv_pmos ad=1.36p pd=8.68u as=0.76p ps=4.38u w=4u l=0.2u
X1 VDD tg t VDD sg13_lv_pmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.2u
X2 t IN d2a VDD sg13_lv_pmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.2u
X3 d2a in T VDD sg13_lv_pmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.2u
X4 t vref d2b VDD sg13_lv_pmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.2u
X5 d2b vref t VDD sg13_lv_pmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.2u
X6 VSS d2b d2a VSS sg13_lv_nmos ad=1.14p pd=6.38u as=1.14p ps=6.38u w=6u l=0.6u
X7 D2A D2B VSS VSS sg13_lv_nmos ad=1.14p pd=6.38u as=1.14p ps=6.38u w=6u l=0.6u
X8 d2b d2b VSS VSS sg13_lv_nmos ad=1.14p pd=6.38u as=2.04p ps=12.68u w=6u l=0.6u
X9 VSS d2b d2b VSS sg13_lv_nmos ad=1.14p pd=6.38u as=1.14p ps=6.38u w=6u l=0.6u
X10 t vref d2b VDD sg13_lv_pmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u
+ l=0.2u
X11 VDD tg t VDD sg13_lv_pmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.2u
X12 t tg VDD VDD sg13_lv_pmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.2u
X13 t tg VDD VDD sg13_lv_pmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.2u
X14 d2a IN t VDD sg13_lv_pmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.2u
* Dummies, and a finger of the wrong type on MP2A's nets
X15 VDD VDD VDD VDD sg13_lv_pmos ad=1.7p pd=10.68u as=0 ps=0 w=5u l=0.2u
X16 VDD tg VDD VDD sg13_lv_pmos ad=0.95p pd=5.38u as=0 ps=0 w=10u l=25u
X17 d2a in t VSS sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.2u
X18 d2a vref t VDD sg13_lv_pmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.2u
X19 OUT VSS VSS rppd l=7.7u w=2u b=0
C0 t VSS 216f
C1 d2a VSS 12f
.ends stage
