pontia gain settings stepped through the decoder
* SPDX-License-Identifier: Apache-2.0
.param cpd=0.5p
.include benches/receiver.inc

* GAIN PINS
* Holds of 60 ns at settings 3 2 1 0 1 2 3, then a jump from 3 to 1 with both pins
* moving 0.5 ns apart, so that the decoder passes through a third code.
Vg1 g1s 0 pwl(0 {vdd} 120n {vdd} 121n 0 300n 0 301n {vdd} 420n {vdd} 421n 0)
Vg0 g0s 0 pwl(0 0 60n 0 61n {vdd} 180n {vdd} 181n 0 240n 0 241n {vdd} 360n {vdd} 361n 0 420.5n 0 421.5n {vdd})
Rg1 g1s gain1 100
Rg0 g0s gain0 100

* PHOTOCURRENT
Ipd pd 0 dc 10u sin(10u 10u 100e6)

.control
set num_threads=1
option method=gear reltol=1e-4
save outp outn

* A step of at most 50 ps puts 200 points on a period of the tone. A 10 ps step gave the same
* steps between settings within 0.001 dB at tt.
tran 50p 480n
let diff = v(outp) - v(outn)
wrdata receive.txt diff
.endc
.end
