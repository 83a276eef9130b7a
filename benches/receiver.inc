* SPDX-License-Identifier: Apache-2.0
* RECEIVER UNDER TEST
.include cells/pontia_rx.spice
* The supply ramps from supply_start, which only the power-up bench moves off VDD.
.param supply_start={vdd}
Vdd vdd 0 pwl(0 {supply_start} 10n {vdd})
xrx vdd 0 in outp outn gain1 gain0 pontia_rx

* PHOTODIODE
* The photocurrent source sits behind the junction capacitance and the series resistance.
Cpd pd 0 {cpd}
Rpd pd in 50

* NEXT-STAGE INPUTS
Clp outp 0 100f
Cln outn 0 100f
