* SPDX-License-Identifier: Apache-2.0
* RECEIVER UNDER TEST
.include cells/pontia_rx.spice
* The supply ramps from supply_start, which only the power-up bench moves off VDD. Its small-signal
* amplitude supply_ac is 0 but in the supply rejection bench.
.param supply_start={vdd} supply_ac=0
Vdd vdd 0 ac {supply_ac} pwl(0 {supply_start} 10n {vdd})
xrx vdd 0 in outp outn gain1 gain0 pontia_rx

* PHOTODIODE
* The photocurrent source sits behind the junction capacitance and the series resistance.
Cpd pd 0 {cpd}
Rpd pd in 50

* NEXT-STAGE INPUTS
Clp outp 0 100f
Cln outn 0 100f
