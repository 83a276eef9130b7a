pontia eye of a 0.5 mA pp 1.25 Gb/s PRBS7 at the minimum setting
* SPDX-License-Identifier: Apache-2.0
.param cpd=0.5p
.include benches/receiver.inc
.include benches/pins_static.inc
.include benches/prbs7_full.inc

.control
set num_threads=1
option method=gear reltol=1e-4
alterparam g1 = 0
alterparam g0 = 0
reset
save outp outn

* A step of at most 50 ps puts 16 points on a bit. At ss_cold it gave an eye 0.2 points above a 25 ps step.
tran 50p 206n
let diff = v(outp) - v(outn)
wrdata eye_g0_full.txt diff
.endc
.end
