pontia supply rejection at the maximum setting, dark
.param cpd=0.5p

* RECEIVER UNDER TEST
* The fixture of benches/receiver.inc, with the supply's small-signal source in series with Vdd.
.include cells/pontia_rx.spice
Vdd supply 0 dc {vdd}
Vripple vdd supply dc 0 ac 1
xrx vdd 0 in outp outn gain1 gain0 pontia_rx

* PHOTODIODE
Cpd pd 0 {cpd}
Rpd pd in 50
Ipd pd 0 dc 0

* NEXT-STAGE INPUTS
Clp outp 0 100f
Cln outn 0 100f

.include benches/pins_static.inc

.control
set num_threads=1
ac dec 40 1e5 7e8

* Supply amplitude over differential output amplitude, with 1 V on the supply
let rejection = -db(v(outp) - v(outn))
let low = -1e9
let band = -1e9
meas ac low min rejection from=1e5 to=1e8 > /dev/null
meas ac band min rejection from=1e8 to=7e8 > /dev/null

* A failed measure keeps its sentinel, which stops the bench with no figure.
if low < -1e8
  echo "psrr: no minimum from 100 kHz to 100 MHz"
  quit 1
end
if band < -1e8
  echo "psrr: no minimum from 100 to 700 MHz"
  quit 1
end
let psrr_g3_db = low
let psrr_g3_band_db = band
echo "psrr_g3_db = $&psrr_g3_db"
echo "psrr_g3_band_db = $&psrr_g3_band_db"
wrdata psrr_g3.txt rejection
.endc
.end
