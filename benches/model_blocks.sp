pontia blocks in place in the receiver, for the model's fit
* SPDX-License-Identifier: Apache-2.0
.param cpd=0.5p
.include benches/receiver.inc
.include benches/pins_static.inc
Ipd pd 0 dc 0 ac 1

.control
set num_threads=1

* OPERATING POINT
op
let in_v = v(in)
let out_cm_v = (v(outp) + v(outn))/2
let stage_cm_v = (v(xrx.s2dp) + v(xrx.s2dn))/2
echo "in_v = $&in_v"
echo "out_cm_v = $&out_cm_v"
echo "stage_cm_v = $&stage_cm_v"
* The loop's vectors must outlive the analyses' own plots.
setplot const

* AC AT EACH SETTING
* Each block's response is a ratio of node voltages, so every block sees its own source and load.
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
  let drawn = (v(in) - v(pd))/50
  let stage = v(xrx.s2dp) - v(xrx.s2dn)
  let gain = v(xrx.goutp) - v(xrx.goutn)
  let output = v(outp) - v(outn)
  wrdata blocks_$&setting drawn v(in) stage gain output
  let setting = setting + 1
end

* NOISE AT THE MAXIMUM SETTING
alterparam g1 = 1
alterparam g0 = 0
reset
noise v(outp,outn) Ipd dec 40 1e6 700e6 1
* Plots are numbered through the whole run: the totals are current, the densities the one before.
let irn_rms_na = inoise_total*1e9
echo "transistor_irn_rms_na = $&irn_rms_na"
setplot previous
wrdata noise_density inoise_spectrum
.endc
.end
