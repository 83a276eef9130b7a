bias start-up from a supply ramp of 10 ns and of 100 us
* SPDX-License-Identifier: Apache-2.0

.param tramp=10n

* SUPPLY
Vsup vsrc 0 pwl(0 0 {tramp} {vdd})
Rsup vsrc vdd 1

Xbias vdd 0 ibp_tia1 ibp_tia2 ibn_gain1 ibn_gain2 ibn_bufp ibn_bufn bias

* SENSE SOURCES
Vgain1 ibn_gain1 load_gain1 0
Vgain2 ibn_gain2 load_gain2 0
Vbufp ibn_bufp load_bufp 0
Vbufn ibn_bufn load_bufn 0
Vptia1 load_ptia1 ibp_tia1 0
Vptia2 load_ptia2 ibp_tia2 0

* RECEIVER DIODES
XLgain1 load_gain1 load_gain1 0 0 sg13_lv_nmos w=2u l=1u
XLgain2 load_gain2 load_gain2 0 0 sg13_lv_nmos w=2u l=1u
XLbufp load_bufp load_bufp 0 0 sg13_lv_nmos w=2u l=1u
XLbufn load_bufn load_bufn 0 0 sg13_lv_nmos w=2u l=1u
XLptia1 load_ptia1 load_ptia1 vdd vdd sg13_lv_pmos w=4u l=1u
XLptia2 load_ptia2 load_ptia2 vdd vdd sg13_lv_pmos w=4u l=1u

.option method=gear

.control
set num_threads=1
save vsup#branch vgain1#branch vgain2#branch vbufp#branch vbufn#branch vptia1#branch vptia2#branch

* Checks count passes, not failures, because a condition that ngspice
* cannot evaluate takes the else branch. Each ramp must run to its stop
* time and end with every current live and steady, and both ramps must
* end on the same currents. Anything less prints no figure and exits 1.
set passes = 0
foreach ramp 100u 10n
  alterparam tramp=$ramp
  reset
  if $ramp lt 1u
    set stop_time = 30u
    tran 1n 30u 0 1n uic
    set fast_plot = $curplot
  else
    set stop_time = 130u
    tran 50n 130u 0 50n uic
    set slow_plot = $curplot
  end

  * SETTLING
  let passcount = $passes
  let ramp_end = $ramp
  let settle = 0
  let points = length(time)
  let index = vector(points)
  let tail = time ge (time[points-1] - 5u)
  if abs(time[points-1] - $stop_time) lt 0.01*$stop_time
    let passcount = passcount + 1
  else
    echo "the $ramp ramp run stopped early"
  end
  foreach branch vgain1#branch vgain2#branch vbufp#branch vbufn#branch vptia1#branch vptia2#branch
    let current = abs($branch)
    let final = current[points-1]
    if final gt 1u
      let passcount = passcount + 1
      let error = abs(current - final)/final
      let last = vecmax((error gt 0.01)*index)
      let delay = time[last] - ramp_end
      if delay gt settle
        let settle = delay
      end
      if vecmax(error*tail) lt 0.002
        let passcount = passcount + 1
      else
        echo "$branch still moves at the end of the $ramp ramp run"
      end
    else
      echo "$branch has no current at the end of the $ramp ramp run"
    end
  end
  let settle_us = settle*1e6
  if $ramp lt 1u
    set settle_fast_us = "$&settle_us"
  else
    set settle_slow_us = "$&settle_us"
  end
  set passes = "$&passcount"
end

* FINAL STATE
let passcount = $passes
foreach branch vgain1#branch vgain2#branch vbufp#branch vbufn#branch vptia1#branch vptia2#branch
  let fast_current = abs({$fast_plot}.$branch)
  let slow_current = abs({$slow_plot}.$branch)
  let fast_final = fast_current[length(fast_current)-1]
  let slow_final = slow_current[length(slow_current)-1]
  if abs(fast_final - slow_final) lt 0.005*fast_final
    let passcount = passcount + 1
  else
    echo "$branch ends at different currents after the two ramps"
  end
end

* FIGURES
if passcount eq 32
  let points = length(time)
  let ibp_tia1_ua = abs(vptia1#branch[points-1])*1e6
  let ibp_tia2_ua = abs(vptia2#branch[points-1])*1e6
  let ibn_gain1_ua = abs(vgain1#branch[points-1])*1e6
  let ibn_gain2_ua = abs(vgain2#branch[points-1])*1e6
  let ibn_bufp_ua = abs(vbufp#branch[points-1])*1e6
  let ibn_bufn_ua = abs(vbufn#branch[points-1])*1e6
  let idd_ua = abs(vsup#branch[points-1])*1e6
  let settle_us = max($settle_fast_us, $settle_slow_us)
  echo "settle_us = $&settle_us"
  echo "settle_fast_us = $settle_fast_us"
  echo "settle_slow_us = $settle_slow_us"
  echo "ibp_tia1_ua = $&ibp_tia1_ua"
  echo "ibp_tia2_ua = $&ibp_tia2_ua"
  echo "ibn_gain1_ua = $&ibn_gain1_ua"
  echo "ibn_gain2_ua = $&ibn_gain2_ua"
  echo "ibn_bufp_ua = $&ibn_bufp_ua"
  echo "ibn_bufn_ua = $&ibn_bufn_ua"
  echo "idd_ua = $&idd_ua"

  * The start-up devices are read at the last point of the fast run.
  let startup_leak_ua = @n.xbias.xmsi.nsg13_lv_nmos[ids]*1e6
  let startup_detector_ua = abs(@n.xbias.xmsu.nsg13_lv_pmos[ids])*1e6
  echo "startup_leak_ua = $&startup_leak_ua"
  echo "startup_detector_ua = $&startup_detector_ua"
  quit 0
end
echo "start-up check failed with $&passcount of 32 checks passed"
quit 1
.endc
.end
