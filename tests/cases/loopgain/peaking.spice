* One-stage amplifier into a tank, with a resistive feedback divider
* The tank of 2 kOhm, 1 uH and 2.533 pF resonates at 100 MHz. With the 20 kOhm divider across it the
* loop gain peaks at 2m * 1.818k * 0.5 = 1.82 there and falls to zero at DC, where the coil shorts OUT.

.subckt amp INP OUT
G1 0 OUT INP FB 2m
RT OUT 0 2k
LT OUT 0 1u
CT OUT 0 2.533029p
RF OUT FB 10k
RG FB 0 10k
.ends amp

Vin inp 0 dc 0
xamp inp out amp
