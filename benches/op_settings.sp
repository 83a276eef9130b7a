pontia operating point at every setting, dark and with 0.25 mA of mean photocurrent
* SPDX-License-Identifier: Apache-2.0
.param cpd=0.5p photocurrent=0
.include benches/receiver.inc
.include benches/pins_static.inc
Ipd pd 0 dc {photocurrent}

.control
set num_threads=1

* SETTINGS 0 TO 3, DARK AND LIT
* Each operating point starts afresh at its own setting, as a user's deck does. A failed one leaves
* no plot of its own, so every run is checked against the plot count before its figures are read.
compose code1 values 0 0 1 1
compose code0 values 0 1 1 0
compose currents values 0 250e-6
let source_least = 1e9
let tail_least = 1e9
let power_most = -1
let run = 0
while run < 8
  let setting = floor(run/2)
  let lit = run - 2*setting
  let level = code1[setting]
  alterparam g1 = $&level
  let level = code0[setting]
  alterparam g0 = $&level
  let level = currents[lit]
  alterparam photocurrent = $&level
  reset
  set before = "$curplot"
  op
  strcmp same "$curplot" "$before"
  if $same = 0
    echo "op_settings: no operating point at setting $&setting with $&level A"
    quit 1
  end

  * Margin is |Vds| less the model's saturation voltage, in mV.
  let source_a = (abs(@n.xrx.xgain.xmpa.nsg13_lv_pmos[vds]) - abs(@n.xrx.xgain.xmpa.nsg13_lv_pmos[vdss]))*1e3
  let source_b = (abs(@n.xrx.xgain.xmpb.nsg13_lv_pmos[vds]) - abs(@n.xrx.xgain.xmpb.nsg13_lv_pmos[vdss]))*1e3
  let tail = (abs(@n.xrx.xgain.xmt.nsg13_lv_nmos[vds]) - abs(@n.xrx.xgain.xmt.nsg13_lv_nmos[vdss]))*1e3
  let source = min(source_a, source_b)
  let in_v = v(in)
  let offset_mv = (v(outp) - v(outn))*1e3
  set tag = "g$&setting"
  if lit > 0
    set tag = "g{$&setting}_lit"
  end
  echo "in_{$tag}_v = $&in_v"
  echo "out_offset_{$tag}_mv = $&offset_mv"
  echo "gain_source_{$tag}_mv = $&source"
  echo "gain_tail_{$tag}_mv = $&tail"
  * Supply power in the dark; the setting-0 copies draw more than at the power bench's setting 3
  if lit = 0
    let power_mw = -v(vdd)*i(vdd)*1e3
    echo "power_g{$&setting}_mw = $&power_mw"
    let power_most = max(power_most, power_mw)
  end
  let source_least = min(source_least, source)
  let tail_least = min(tail_least, tail)
  let run = run + 1
end
echo "gain_source_margin_mv = $&source_least"
echo "gain_tail_margin_mv = $&tail_least"
echo "power_settings_mw = $&power_most"
.endc
.end
