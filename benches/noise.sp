pontia input-referred noise at the maximum setting
* SPDX-License-Identifier: Apache-2.0
.param cpd=0.5p
.include benches/receiver.inc
.include benches/pins_static.inc
Ipd pd 0 dc 0 ac 1

.control
set num_threads=1
noise v(outp,outn) Ipd dec 40 1e6 700e6 1
setplot noise1
wrdata inoise_spectrum.txt inoise_spectrum
setplot noise2
let irn_rms_na = inoise_total*1e9
echo "irn_rms_na = $&irn_rms_na"
print all > contributions.txt
.endc
.end
