.SUBCKT bias VDD VSS OUT
* LOAD
.param load=10k
R1 VDD OUT {load}
R2 OUT VSS {load}
.ends bias
* trailing comment
