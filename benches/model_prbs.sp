pontia model, eye of a 1.25 Gb/s PRBS7 at the maximum setting
* SPDX-License-Identifier: Apache-2.0
.param cpd=0.5p
Vdd vdd 0 {vdd}
Nrx vdd 0 in outp outn gain1 gain0 pontia_fit
Cpd pd 0 {cpd}
Rpd pd in 50
Clp outp 0 100f
Cln outn 0 100f
.include benches/pins_static.inc
.include benches/prbs7.inc

.control
set num_threads=1
option method=gear reltol=1e-4
save outp outn
tran 10p 206n
let diff = v(outp) - v(outn)
wrdata model_eye.txt diff
.endc
.end
