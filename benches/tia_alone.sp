tia_input alone: S2D transimpedance at 100 MHz, setting 3
* SPDX-License-Identifier: Apache-2.0
Vdd vdd 0 {vdd}
xdut vdd 0 in s2dp s2dn sw1b sw1 sw2b sw3b sw3 ibp tia_input

* BIAS
Ibias ibp 0 dc 20u ; the bias block's IBP_TIA1 sink, five copies of its 4 uA reference

* GAIN CONTROLS
* At setting 3 the decoder holds SW1B, SW2B and SW3B high and SW1 and SW3 low, so every segment is
* open and the booster's gain switches are off.
Vsw sws 0 {vdd}
Rsw1 sws sw1b 100
Rsw2 sws sw2b 100
Rsw3 sws sw3b 100
Rsw1n sw1 0 100
Rsw3n sw3 0 100

* PHOTODIODE
Ipd pd 0 dc 0 ac 1
Cpd pd 0 0.5p
Rpd pd in 50

* GAIN STAGE INPUTS
Cp s2dp 0 55f ; 40 fF of gain stage input and 15 fF of wire
Cn s2dn 0 55f

.control
set num_threads=1
ac dec 20 1e6 1e10
let zdb = db(v(s2dp) - v(s2dn))
let zt_s2d_dbohm = -1e9
meas ac zt_s2d_dbohm find zdb at=100e6
if zt_s2d_dbohm < -1e8
  quit 1
end
.endc
.end
