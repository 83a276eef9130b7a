pontia compression at the minimum setting
* SPDX-License-Identifier: Apache-2.0
.param cpd=0.5p amplitude=20u
.include benches/receiver.inc
.include benches/pins_static.inc

* PHOTOCURRENT
* Each tone sits on its own mean, so the operating point already carries the mean current.
Ipd pd 0 dc {amplitude/2} sin({amplitude/2} {amplitude/2} 100e6)

.control
set num_threads=1
option method=gear reltol=1e-4
alterparam g1 = 0
alterparam g0 = 0
reset

* A step of at most 50 ps puts 200 points on a period of the tone. A 5 ps step gave the same gain
* change within 0.001 dB at ss_cold.
tran 50p 80n
let diff = v(outp) - v(outn)
wrdata small.txt diff
alterparam amplitude = 0.5m
reset
tran 50p 80n
let diff = v(outp) - v(outn)
wrdata large.txt diff
.endc
.end
