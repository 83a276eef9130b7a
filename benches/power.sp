pontia supply power, idle and with a mean photocurrent
* SPDX-License-Identifier: Apache-2.0
.param cpd=0.5p photocurrent=0
.include benches/receiver.inc
.include benches/pins_static.inc
Ipd pd 0 dc {photocurrent}

.control
set num_threads=1
option method=gear reltol=1e-4

* IDLE, 0.25 MA AND 0.5 MA OF MEAN PHOTOCURRENT
compose currents values 0 250e-6 500e-6
compose names values 0 250 500
let index = 0
while index < 3
  let current = currents[index]
  alterparam photocurrent = $&current
  reset

  * With no tone and no edge after the supply ramp, a 1 ns step gave the power of a 100 ps step
  * at tt.
  tran 1n 400n

  * A failed measure keeps its old value, so each starts from a sentinel that fails.
  let supply = -i(vdd)
  let average = -1
  let volts = -1
  meas tran average avg supply from=200n to=400n > /dev/null
  meas tran volts avg v(vdd) from=200n to=400n > /dev/null
  if average <= 0
    echo "power bench: no supply current at $&current A of photocurrent"
    quit 1
  end
  if volts <= 0
    echo "power bench: no supply voltage at $&current A of photocurrent"
    quit 1
  end
  let milliwatts = average*volts*1e3
  if index = 0
    echo "power_mw = $&milliwatts"
  else
    let microamps = names[index]
    echo "power_mean_{$&microamps}ua_mw = $&milliwatts"
  end
  let index = index + 1
end
.endc
.end
