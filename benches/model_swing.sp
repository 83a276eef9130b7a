pontia gain stage and buffers, DC transfer for the model's swing limit
* SPDX-License-Identifier: Apache-2.0
* The input common mode is the input stage's, from the receiver's operating point.
.param stage_cm=0.9

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Ib1 0 ibn1 20u
Ib2 0 ibn2 20u
Ibp 0 ibnp 20u
Ibn 0 ibnn 20u

* INPUT
Vcm cm 0 {stage_cm}
Vdif dif 0 0
Ep srcp cm dif 0 0.5
En srcn cm dif 0 -0.5
Rsp srcp inp 500
Rsn srcn inn 500

* BLOCKS
Xgain vdd 0 inp inn midp midn ibn1 ibn2 gain_stage
Xbufp vdd 0 midp outp ibnp out_buffer
Xbufn vdd 0 midn outn ibnn out_buffer
Cloadp outp 0 100f
Cloadn outn 0 100f

.control
set num_threads=1
dc Vdif -0.6 0.6 0.01
let gain = v(midp) - v(midn)
wrdata swing gain
.endc
.end
