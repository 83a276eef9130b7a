pontia input stage balance at the maximum setting
* SPDX-License-Identifier: Apache-2.0
.param cpd=0.5p
.include benches/receiver.inc
.include benches/pins_static.inc
Ipd pd 0 dc 0 ac 1

.control
set num_threads=1
ac lin 1 100e6 100e6
let positive = v(xrx.s2dp)
let negative = v(xrx.s2dn)
let ratio = mag(positive)/mag(negative)
let gain_error = abs(db(ratio))
let phase = 180/pi*(cph(positive) - cph(negative))
let wrapped = phase - 360*floor((phase + 180)/360)
let phase_error = 180 - abs(wrapped)
let gain_error_db = gain_error
let phase_error_deg = phase_error
echo "gain_error_db = $&gain_error_db"
echo "phase_error_deg = $&phase_error_deg"
.endc
.end
