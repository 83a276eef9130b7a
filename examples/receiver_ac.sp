pontia receiver transimpedance at 100 MHz, setting 3
* SPDX-License-Identifier: Apache-2.0

* KIT MODELS
* ngspice expands $PDK_ROOT in these paths. Without it, write the kit's folder in its place.
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.temp 27

* RECEIVER
* ngspice finds a relative path from the folder of the deck that holds it.
.include ../pontia.spice
Vdd vdd 0 1.2
xrx vdd 0 in outp outn gain1 gain0 pontia_rx

* PHOTODIODE
* The photocurrent leaves IN, behind the junction capacitance and the series resistance.
Ipd pd 0 dc 0 ac 1
Cpd pd 0 0.5p
Rpd pd in 50

* LOADS AND GAIN PINS
Clp outp 0 100f
Cln outn 0 100f
Rg1 vdd gain1 100 ; GAIN1 = 1
Rg0 0 gain0 100 ; GAIN0 = 0

.control
* The kit's device models, loaded before the circuit is read
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi
set num_threads=1

ac dec 20 1e6 1e9
let zdb = db(v(outp) - v(outn))
let z100 = -1e9
meas ac z100 find zdb at=100e6

* A failed measure keeps its old value, so the sentinel stops the run.
if z100 < -1e8
  echo "receiver_ac: no transimpedance at 100 MHz"
  quit 1
end
echo "zt100_dbohm = $&z100"
.endc
.end
