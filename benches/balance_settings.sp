pontia input stage balance at settings 0 to 2
* SPDX-License-Identifier: Apache-2.0
.param cpd=0.5p
.include benches/receiver.inc
.include benches/pins_static.inc
Ipd pd 0 dc 0 ac 1

.control
set num_threads=1

* SETTINGS 0 TO 2
* Gray code of each setting, as in the in_1db bench
compose code1 values 0 0 1
compose code0 values 0 1 1
let setting = 0
while setting < 3
  let level = code1[setting]
  alterparam g1 = $&level
  let level = code0[setting]
  alterparam g0 = $&level
  reset
  ac lin 1 100e6 100e6
  let positive = v(xrx.s2dp)
  let negative = v(xrx.s2dn)
  let ratio = mag(positive)/mag(negative)
  let gain_error = abs(db(ratio))
  let phase = 180/pi*(cph(positive) - cph(negative))
  let wrapped = phase - 360*floor((phase + 180)/360)
  let phase_error = 180 - abs(wrapped)
  * The common mode against the difference, which the balance magnifies by the loads' ratio
  let common = mag(positive + negative)/mag(positive - negative)
  echo gain_error_g{$&setting}_db = $&gain_error
  echo phase_error_g{$&setting}_deg = $&phase_error
  echo common_g{$&setting} = $&common
  let setting = setting + 1
end
.endc
.end
