* The cells of bench power
* bias
.subckt bias vdd vss ibp
X1 ibp ibp vdd vdd sg13_lv_pmos w=2u l=2u
.ends
