pontia gain steps with the mean photocurrent present
* SPDX-License-Identifier: Apache-2.0
.param cpd=0.5p g1from=0 g0from=0 g1to=0 g0to=1
.include benches/receiver.inc

* GAIN PINS
* Each run starts from the operating point of its first setting and moves one pin at 100 ns.
Vg1 g1s 0 pwl(0 {g1from*vdd} 100n {g1from*vdd} 101n {g1to*vdd})
Vg0 g0s 0 pwl(0 {g0from*vdd} 100n {g0from*vdd} 101n {g0to*vdd})
Rg1 g1s gain1 100
Rg0 g0s gain0 100

* PHOTOCURRENT
* A 20 uA peak-to-peak tone on the 0.25 mA mean, which the operating point already carries.
Ipd pd 0 dc 0.25m sin(0.25m 10u 100e6)

.control
set num_threads=1
option method=gear reltol=1e-4

* STEPS
* Settings 0 1 0 1 2 1 2 3 2 in Gray code (00 01 11 10), taken in pairs: 0-1, 1-0, 1-2, 2-1, 2-3, 3-2.
compose g1_from values 0 0 0 1 1 1
compose g0_from values 0 1 1 1 1 0
compose g1_to values 0 0 1 0 1 1
compose g0_to values 1 0 1 1 0 1
let run = 0
while run < 6
  let level = g1_from[run]
  alterparam g1from = $&level
  let level = g0_from[run]
  alterparam g0from = $&level
  let level = g1_to[run]
  alterparam g1to = $&level
  let level = g0_to[run]
  alterparam g0to = $&level
  reset
  save outp outn
  * A 2 ns step is five points a period: the tone reads about 1.6 dB low, the same before and after
  * the step, and the run costs a quarter of one at 0.5 ns.
  tran 2n 20.2u
  let diff = v(outp) - v(outn)
  wrdata gain_step_$&run diff
  let run = run + 1
end
.endc
.end
