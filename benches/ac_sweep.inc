* SPDX-License-Identifier: Apache-2.0
.control
set num_threads=1
* Gray code of settings 0 to 3
compose code1 values 0 0 1 1
compose code0 values 0 1 1 0
let zt = vector(4)
let setting = 0
while setting < 4
  let level1 = code1[setting]
  let level0 = code0[setting]
  alterparam g1 = $&level1
  alterparam g0 = $&level0
  reset

  * The sweep reaches below the servo's crossing at every setting, and the peak search covers it whole,
  * so a bump at low frequency counts as peaking too.
  ac dec 40 100 2e10
  let zdb = db(v(outp) - v(outn))
  let z100 = -1e9
  let zmax = -1e9
  let bw = -1
  let lf = -1
  meas ac z100 find zdb at=100e6 > /dev/null
  meas ac zmax max zdb from=100 to=2e10 > /dev/null
  let target = z100 - 3
  meas ac bw when zdb=target fall=1 from=100e6 > /dev/null
  * The low corner is the last rise through the same level below 100 MHz, the first one met downwards.
  meas ac lf when zdb=target rise=last to=100e6 > /dev/null

  * A failed measure keeps its sentinel, which stops the bench with no figure.
  if z100 < -1e8
    echo "ac sweep: no transimpedance at 100 MHz, setting $&setting"
    quit 1
  end

  * A window that misses the sweep gives 0 rather than a failure, so the peak must reach the 100 MHz value.
  if zmax < z100 - 1e-3
    echo "ac sweep: peak search found less than the 100 MHz value, setting $&setting"
    quit 1
  end
  if bw < 0
    echo "ac sweep: no -3 dB crossing above 100 MHz, setting $&setting"
    quit 1
  end
  if lf < 0
    echo "ac sweep: no -3 dB crossing below 100 MHz, setting $&setting"
    quit 1
  end
  let peak = zmax - z100
  let bwm = bw/1e6
  let lfk = lf/1e3
  set tag = "$&setting"
  echo "zt100_g{$tag}_dbohm = $&z100"
  echo "bw_g{$tag}_mhz = $&bwm"
  echo "peak_g{$tag}_db = $&peak"
  echo "lf_g{$tag}_khz = $&lfk"
  wrdata ac_g{$tag}.txt zdb
  let zt[setting] = z100
  let setting = setting + 1
end
let range = zt[3] - zt[0]
echo "range_db = $&range"
.endc
