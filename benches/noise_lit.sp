pontia input-referred noise at the maximum setting with a mean photocurrent
* SPDX-License-Identifier: Apache-2.0
.param cpd=0.5p
.include benches/receiver.inc
.include benches/pins_static.inc

* The photocurrent source is noiseless, so the figure is the receiver's own noise.
Ipd pd 0 dc 100u ac 1

.control
set num_threads=1
compose means values 0 25 50 100 150 200 250
let count = length(means)
let noise_na = vector(count)
let point = 0
shell rm -f noise_vs_mean.txt
while point < count
  let microamps = means[point]
  alter Ipd dc = microamps*1e-6

  * A failed run leaves no noise plot, so the sentinel stays and stops the bench, as does a zero.
  let total = -1
  noise v(outp,outn) Ipd dec 40 1e6 700e6 1
  let const.total = inoise_total*1e9
  if const.total <= 0
    echo "noise_lit: no noise figure with $&microamps uA of mean"
    quit 1
  end
  let noise_na[point] = const.total
  echo "$&microamps $&const.total" >> noise_vs_mean.txt
  destroy all
  let point = point + 1
end

* The 100 uA point is the row, and the shot noise of the same mean over the same band is printed beside it.
let irn_rms_na = noise_na[3]
let shot_na = sqrt(2*1.602177e-19*100e-6*(700e6 - 1e6))*1e9
echo "irn_rms_na = $&irn_rms_na"
echo "shot_na = $&shot_na"
let irn_dark_na = noise_na[0]
let irn_250ua_na = noise_na[6]
echo "irn_dark_na = $&irn_dark_na"
echo "irn_250ua_na = $&irn_250ua_na"
.endc
.end
