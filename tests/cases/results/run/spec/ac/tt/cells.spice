* The cells of bench ac
* stage, extracted by Magic
.subckt stage in out vdd vss
X0 out in vss vss sg13_lv_nmos w=1u l=0.13u pre_layout=0
.ends
* bias
.subckt bias vdd vss ibp
* stage
X1 ibp ibp vdd vdd sg13_lv_pmos w=2u l=2u
.ends
