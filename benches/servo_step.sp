pontia servo current and output offset through the gain settings, no tone
* SPDX-License-Identifier: Apache-2.0
.param cpd=0.5p photocurrent=0 dwell=250u
.include benches/receiver.inc
Ipd pd 0 dc {photocurrent}

* GAIN PINS
* Settings 3 2 1 0 1 2 3, one dwell each, so every adjacent pair is stepped both ways. The run starts
* from the operating point of setting 3.
Vg1 g1s 0 pwl(0 {vdd} {2*dwell} {vdd} {2*dwell+1n} 0 {5*dwell} 0 {5*dwell+1n} {vdd})
Vg0 g0s 0 pwl(0 0 {dwell} 0 {dwell+1n} {vdd} {3*dwell} {vdd} {3*dwell+1n} 0 {4*dwell} 0 {4*dwell+1n} {vdd}
+ {6*dwell} {vdd} {6*dwell+1n} 0)
Rg1 g1s gain1 100
Rg0 g0s gain0 100

.control
set num_threads=1
option method=gear reltol=1e-4

* DARK AND 0.25 MA OF MEAN PHOTOCURRENT
compose currents values 0 250e-6
let run = 0
while run < 2
  let current = currents[run]
  alterparam photocurrent = $&current
  reset
  save outp outn @n.xrx.xservo.xmpf.nsg13_lv_pmos[ids] @n.xrx.xservo.xmpc.nsg13_lv_pmos[ids]
  + @n.xrx.xservo.xmpe.nsg13_lv_pmos[ids] @n.xrx.xservo.xmk.nsg13_lv_nmos[ids]
  * No tone, so the step is bounded only for the offset's first microseconds after each edge.
  tran 20n 1750u 0 500n
  let servo_ua = (@n.xrx.xservo.xmpf.nsg13_lv_pmos[ids] + @n.xrx.xservo.xmpc.nsg13_lv_pmos[ids]
  + + @n.xrx.xservo.xmpe.nsg13_lv_pmos[ids] - @n.xrx.xservo.xmk.nsg13_lv_nmos[ids])*1e6
  let offset_mv = (v(outp) - v(outn))*1e3
  wrdata servo_step_$&run servo_ua offset_mv
  let run = run + 1
end
.endc
.end
