* The cells of bench mismatch
* stage, extracted by Magic
.subckt stage in out vdd vss
.ends
