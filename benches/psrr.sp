pontia supply rejection at the maximum setting, dark
* SPDX-License-Identifier: Apache-2.0
.param cpd=0.5p

.include benches/receiver.inc
.include benches/pins_static.inc
Ipd pd 0 dc 0

.control
set num_threads=1
alterparam supply_ac = 1
reset
ac dec 40 1e5 7e8

* Supply amplitude over differential output amplitude, with 1 V on the supply
let rejection = -db(v(outp) - v(outn))
let hertz = real(frequency)
let last = length(hertz) - 1
if hertz[0] > 1.0001e5 or hertz[last] < 6.999e8
  echo "psrr: the sweep does not span 100 kHz to 700 MHz"
  quit 1
end

* Each window's smallest value, taken over its own points. A .meas window that misses the sweep gives
* 0 rather than a failure, so the windows are masks on the frequency vector instead.
let low_window = (hertz ge 1e5) and (hertz le 1e8)
let band_window = (hertz ge 1e8) and (hertz le 7e8)
if mean(low_window)*length(hertz) < 10 or mean(band_window)*length(hertz) < 10
  echo "psrr: too few points in a window"
  quit 1
end
let psrr_g3_db = vecmin(rejection + 1e9*(1 - low_window))
let psrr_g3_band_db = vecmin(rejection + 1e9*(1 - band_window))
echo "psrr_g3_db = $&psrr_g3_db"
echo "psrr_g3_band_db = $&psrr_g3_band_db"
wrdata psrr_g3.txt rejection
.endc
.end
