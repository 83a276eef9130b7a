gain decoder bench
* SPDX-License-Identifier: Apache-2.0

* SUPPLIES
vdd vdd 0 {vdd}
vddf vddf 0 {vdd}
vddm vddm 0 {vdd}

* STEPPED INSTANCE
* Settings 0 1 2 3 2 1 0 3 0, one pin moving at 4 ns and then every 6 ns.
vg1 s1 0 pwl(0 0 10n 0 11n {vdd} 28n {vdd} 29n 0 40n 0 41n {vdd} 46n {vdd} 47n 0)
vg0 s0 0 pwl(0 0 4n 0 5n {vdd} 16n {vdd} 17n 0 22n 0 23n {vdd} 34n {vdd} 35n 0)
rg1 s1 gain1 100
rg0 s0 gain0 100
xdec vdd 0 gain1 gain0 sw1 sw1b sw2 sw2b sw3 sw3b gain_decoder
cl1 sw1 0 60f
cl1b sw1b 0 60f
cl2 sw2 0 60f
cl2b sw2b 0 60f
cl3 sw3 0 60f
cl3b sw3b 0 60f

* GAIN1 FLOATING
* The pin starts at VDD on 100 fF of route and is left to the pull-down.
cpf fgain1 0 100f
.ic v(fgain1)={vdd}
vf0 fs0 0 0
rf0 fs0 fgain0 100
xflt vddf 0 fgain1 fgain0 fsw1 fsw1b fsw2 fsw2b fsw3 fsw3b gain_decoder
cf1 fsw1 0 60f
cf1b fsw1b 0 60f
cf2 fsw2 0 60f
cf2b fsw2b 0 60f
cf3 fsw3 0 60f
cf3b fsw3b 0 60f

* GAIN0 AT HALF SUPPLY THROUGH 100 KOHM
vm1 ms1 0 0
vm0 ms0 0 {vdd/2}
rm1 ms1 mgain1 100
rm0 ms0 mgain0 100k
xmid vddm 0 mgain1 mgain0 msw1 msw1b msw2 msw2b msw3 msw3b gain_decoder
cm1 msw1 0 60f
cm1b msw1b 0 60f
cm2 msw2 0 60f
cm2b msw2b 0 60f
cm3 msw3 0 60f
cm3b msw3b 0 60f

.options method=gear reltol=1e-4

.control
set num_threads=1
save v(vdd) v(gain1) v(gain0) v(sw1) v(sw1b) v(sw2) v(sw2b) v(sw3) v(sw3b) i(vg1) i(vg0) i(vdd)
save v(fgain1) v(fsw1) v(fsw1b) v(fsw2) v(fsw2b) v(fsw3) v(fsw3b)
save v(mgain0) v(msw1) v(msw1b) v(msw2) v(msw2b) v(msw3) v(msw3b) i(vddm)
tran 1p 150n 0 5p

* Every figure comes from one 1 ps grid, since vectors made in one plot are not seen from another.
linearize

* LEVELS
let supply = v(vdd)[0]
let half = supply/2
let band = 0.1*supply
let last = length(time) - 1
let failures = 0
let broken = 0

* OUTPUT PATTERN OF EACH SETTING
* Read through a copy, since $out[ is a list index in the control language.
compose p_sw1 values 1 1 1 0
compose p_sw1b values 0 0 0 1
compose p_sw2 values 1 1 0 0
compose p_sw2b values 0 0 1 1
compose p_sw3 values 1 0 0 0
compose p_sw3b values 0 1 1 1

* FLOATING AND HALF-SUPPLY CASES
* A setting of -1 means the outputs match no setting. Only the floating case counts as a failure,
* since a pin held at half supply is a fault whose outputs and current are reported.
let float_invalid = 0
let float_setting = -1
let mid_invalid = 0
let mid_setting = -1
let s = 0
while s < 4
  let float_match = 1
  let mid_match = 1
  foreach out sw1 sw1b sw2 sw2b sw3 sw3b
    let pattern = p_$out
    let level = v(f$out)[last]
    if abs(level - supply*pattern[s]) > band
      let float_match = 0
    end
    let level = v(m$out)[last]
    if abs(level - supply*pattern[s]) > band
      let mid_match = 0
    end
  end
  if float_match = 1
    let float_setting = s
  end
  if mid_match = 1
    let mid_setting = s
  end
  let s = s + 1
end
foreach out sw1 sw1b sw2 sw2b sw3 sw3b
  let level = v(f$out)[last]
  if level > band and level < supply - band
    let float_invalid = float_invalid + 1
  end
  let level = v(m$out)[last]
  if level > band and level < supply - band
    let mid_invalid = mid_invalid + 1
  end
end
if float_setting <> 0
  let failures = failures + 1
end
let float_pin_v = v(fgain1)[last]
let midpin_v = v(mgain0)[last]
let midpin_idd_ua = -i(vddm)[last]*1e6
let idle_idd_ua = -i(vdd)[last]*1e6

* STEPPED CASE
let dt = time[1] - time[0]

* Pull-down current with both pins driven to VDD, setting 2 at 15.5 ns.
let index = floor(15.5e-9/dt + 0.5)
let pulldown1 = -i(vg1)[index]*1e6
let pulldown0 = -i(vg0)[index]*1e6
let pulldown_min_ua = pulldown1
let pulldown_max_ua = pulldown0
if pulldown0 < pulldown1
  let pulldown_min_ua = pulldown0
  let pulldown_max_ua = pulldown1
end

* Setting before each step, then the pin that moves in each step (1 for GAIN1).
compose setting values 0 1 2 3 2 1 0 3 0
compose moving values 0 1 0 0 1 0 1 1
let delay_max = 0
let edge_max = 0

* Initial setting
let index = floor(3.5e-9/dt + 0.5)
foreach out sw1 sw1b sw2 sw2b sw3 sw3b
  let pattern = p_$out
  if abs(v($out)[index] - supply*pattern[0]) > band
    let failures = failures + 1
  end
end

let k = 0
while k < 8
  let start = floor((4e-9 + k*6e-9)/dt + 0.5)
  let stop = floor((9.5e-9 + k*6e-9)/dt + 0.5)
  let before = setting[k]
  let after = setting[k + 1]

  * pin crossing
  if moving[k] = 1
    let pin = v(gain1)[start,stop]
  else
    let pin = v(gain0)[start,stop]
  end
  if pin[0] > half
    let pin_count = mean(pin gt half)*length(pin)
  else
    let pin_count = mean(pin lt half)*length(pin)
  end
  if (pin[length(pin) - 1] gt half) = (pin[0] gt half)
    echo pin crossing not found in step $&k
    let broken = broken + 1
  end
  let pin_time = pin_count*dt

  foreach out sw1 sw1b sw2 sw2b sw3 sw3b
    let wave = v($out)[start,stop]
    let pattern = p_$out
    let initial = pattern[before]
    let final = pattern[after]

    * settled level
    if abs(wave[length(wave) - 1] - supply*final) > band
      let failures = failures + 1
    end

    * glitch on a still output
    if initial = final
      if abs(vecmax(wave) - supply*final) > band or abs(vecmin(wave) - supply*final) > band
        let failures = failures + 1
      end
    end

    * delay and 10-90 edge of a moving output
    if initial <> final
      let risen = wave[length(wave) - 1] gt half
      if wave[0] gt half
        let count = mean(wave gt half)*length(wave)
      else
        let count = mean(wave lt half)*length(wave)
      end
      if risen = (wave[0] gt half)
        echo output $out crossing not found in step $&k
        let broken = broken + 1
      end
      let delay = count*dt - pin_time
      if delay > delay_max
        let delay_max = delay
      end
      let edge = mean((wave gt band) and (wave lt supply - band))*length(wave)*dt
      if edge > edge_max
        let edge_max = edge
      end
    end
  end
  let k = k + 1
end

if broken > 0
  echo decoder bench: $&broken measures failed so no figure is printed
  quit 1
end

let decoder_failures = failures
let decoder_delay_ps = delay_max*1e12
let decoder_edge_ps = edge_max*1e12
foreach figure decoder_failures decoder_delay_ps decoder_edge_ps pulldown_min_ua pulldown_max_ua idle_idd_ua float_setting float_invalid float_pin_v mid_setting mid_invalid midpin_v midpin_idd_ua
  print $figure
end
.endc

.end
