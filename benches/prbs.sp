pontia eye of a 1.25 Gb/s PRBS7 at the maximum setting
* SPDX-License-Identifier: Apache-2.0
.param cpd=0.5p
.include benches/receiver.inc
.include benches/pins_static.inc
.include benches/prbs7.inc

.control
set num_threads=1
option method=gear reltol=1e-4
save outp outn

* A step of at most 25 ps puts 32 points on a bit. A 10 ps step gave an eye 0.13 points higher
* at tt (96.34% against 96.20%).
tran 25p 206n
let diff = v(outp) - v(outn)
wrdata prbs.txt diff
.endc
.end
