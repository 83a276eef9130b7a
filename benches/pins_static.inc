* SPDX-License-Identifier: Apache-2.0
* GAIN PINS
.param g1=1 g0=0
Vg1 g1s 0 {g1*vdd}
Vg0 g0s 0 {g0*vdd}
Rg1 g1s gain1 100
Rg0 g0s gain0 100
