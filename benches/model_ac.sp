pontia model at each setting, AC
* SPDX-License-Identifier: Apache-2.0
.param cpd=0.5p
Vdd vdd 0 {vdd}
Nrx vdd 0 in outp outn gain1 gain0 pontia_fit
Cpd pd 0 {cpd}
Rpd pd in 50
Clp outp 0 100f
Cln outn 0 100f
.include benches/pins_static.inc
Ipd pd 0 dc 0 ac 1

.control
set num_threads=1
compose code1 values 0 0 1 1
compose code0 values 0 1 1 0
let setting = 0
while setting < 4
  let level1 = code1[setting]
  let level0 = code0[setting]
  alterparam g1 = $&level1
  alterparam g0 = $&level0
  reset
  ac dec 40 1e3 2e10
  let output = v(outp) - v(outn)
  wrdata model_$&setting output
  let setting = setting + 1
end

* NOISE AT THE MAXIMUM SETTING
alterparam g1 = 1
alterparam g0 = 0
reset
noise v(outp,outn) Ipd dec 40 1e6 700e6 1
let irn_rms_na = inoise_total*1e9
echo "model_irn_rms_na = $&irn_rms_na"
.endc
.end
