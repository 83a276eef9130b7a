pontia power-up of the whole receiver from 0 V
* SPDX-License-Identifier: Apache-2.0
.param cpd=0.5p sg_charge=0
.include benches/receiver.inc
.include benches/pins_static.inc
Ipd pd 0 dc 0

* SERVO FILTER START
* Every node starts at 0 V. A 20 ns current pulse into the servo's filter node starts the second
* run with that node near 1.1 V, the other extreme, since .ic does not reach it.
Icharge 0 xrx.xservo.sf pwl(0 0 1n {sg_charge} 21n {sg_charge} 22n 0)

.control
set num_threads=1
option method=gear reltol=1e-4
alterparam supply_start = 0
let settle = vector(2)
let offset = vector(2)
let level = vector(2)
let start = vector(2)
let run = 0
while run < 2
  let charge = run*1m
  alterparam sg_charge = $&charge
  reset
  save outp outn in vdd xrx.xservo.sf

  * Final values over 100 to 110 us, so that a settle up to the row's 100 us still shows. A 30 ns
  * step gave the settle time of a 20 ns step within 0.1% at tt, ss_hot and ff_hot. The slow tail
  * goes wrong above 40 ns, with 1.7% more settle time at 50 ns and 20% more at 100 ns (ss_hot).
  tran 30n 110u uic
  let diff = v(outp) - v(outn)
  let common = (v(outp) + v(outn))/2
  let diff_end = -1e9
  let common_end = -1e9
  let in_end = -1e9
  meas tran diff_end avg diff from=100u to=110u
  meas tran common_end avg common from=100u to=110u
  meas tran in_end avg v(in) from=100u to=110u
  let filter_start = -1e9
  meas tran filter_start find v(xrx.xservo.sf) at=25n
  if in_end < -1e8
    quit 1
  end
  if filter_start < -1e8
    quit 1
  end
  let start[run] = filter_start
  let error = abs(diff - diff_end) + abs(common - common_end) + abs(v(in) - in_end)
  let last = -1
  meas tran last when error=5m cross=LAST
  if last < 0
    quit 1
  end
  let settle[run] = last*1e6
  let offset[run] = abs(diff_end)*1e3
  let level[run] = in_end
  let run = run + 1
end
let worst_settle = vecmax(settle)
let worst_offset = vecmax(offset)
let lowest_in = vecmin(level)
echo "powerup_settle_us = $&worst_settle"
echo "powerup_offset_mv = $&worst_offset"
echo "powerup_in_v = $&lowest_in"
let filter_high = start[1]
echo "powerup_filter_start_v = $&filter_high"
.endc
.end
