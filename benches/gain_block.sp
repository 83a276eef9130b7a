gain stage and output buffers, AC, noise, linearity and operating point
* SPDX-License-Identifier: Apache-2.0

.param cmoff=0.15 ibias=20u amp=0 $ input common mode at vdd-cmoff, 0.08 to 0.25

* SUPPLIES AND BIAS
Vsgain vdd_gain 0 {vdd}
Vsbufp vdd_bufp 0 {vdd}
Vsbufn vdd_bufn 0 {vdd}
Ib1 0 ibn1 {ibias}
Ib2 0 ibn2 {ibias}
Ibp 0 ibnp {ibias}
Ibn 0 ibnn {ibias}

* INPUT
* The source resistors are noiseless so that the noise figure is the stage's own.
Vcm cm 0 {vdd-cmoff}
Vdif dif 0 dc 0 ac 1 sin(0 {amp} 100meg)
Ep srcp cm dif 0 0.5
En srcn cm dif 0 -0.5
Rsp srcp inp 500 noisy=0
Rsn srcn inn 500 noisy=0

* BLOCKS
Xgain vdd_gain 0 inp inn midp midn ibn1 ibn2 gain_stage
Cwirep midp 0 10f
Cwiren midn 0 10f
Vsensep midp bufinp 0
Vsensen midn bufinn 0
Xbufp vdd_bufp 0 bufinp outp ibnp out_buffer
Xbufn vdd_bufn 0 bufinn outn ibnn out_buffer
Cloadp outp 0 105f
Cloadn outn 0 105f

.control
set num_threads=1
set failures = 0
set missing = -1e30

* OPERATING POINT
op
let gain_stage_ma = -i(vsgain)*1e3
let buffer_ma = -i(vsbufp)*1e3
let stage_cm_v = (v(midp)+v(midn))/2
let out_cm_v = (v(outp)+v(outn))/2
let vcmref_v = v(xgain.vcmref)
let pgate_v = v(xgain.pgate)
let pin_ibn1_v = v(ibn1)
let pin_ibn2_v = v(ibn2)
let pin_ibn_v = v(ibnp)
let pmos_share = @n.xgain.xmpa.nsg13_lv_pmos[ids]/(@n.xgain.xmt.nsg13_lv_nmos[ids]/2)
let pmos_margin_v = @n.xgain.xmpa.nsg13_lv_pmos[vds] - @n.xgain.xmpa.nsg13_lv_pmos[vdss]
let pair_margin_v = @n.xgain.xm1a.nsg13_lv_nmos[vds] - @n.xgain.xm1a.nsg13_lv_nmos[vdss]
let tail_margin_v = @n.xgain.xmt.nsg13_lv_nmos[vds] - @n.xgain.xmt.nsg13_lv_nmos[vdss]
let sink_vdsat = @n.xbufp.xms.nsg13_lv_nmos[vdss]
let sink_margin_v = @n.xbufp.xms.nsg13_lv_nmos[vds] - sink_vdsat
set value_gain_stage_ma = "$&gain_stage_ma"
set value_buffer_ma = "$&buffer_ma"
set value_stage_cm_v = "$&stage_cm_v"
set value_out_cm_v = "$&out_cm_v"
set value_vcmref_v = "$&vcmref_v"
set value_pgate_v = "$&pgate_v"
set value_pin_ibn1_v = "$&pin_ibn1_v"
set value_pin_ibn2_v = "$&pin_ibn2_v"
set value_pin_ibn_v = "$&pin_ibn_v"
set value_pmos_share = "$&pmos_share"
set value_pmos_margin_v = "$&pmos_margin_v"
set value_pair_margin_v = "$&pair_margin_v"
set value_tail_margin_v = "$&tail_margin_v"
set value_sink_margin_v = "$&sink_margin_v"
set sink_vdsat_v = "$&sink_vdsat"

* AC
ac dec 50 1e6 40e9
let stage = (v(midp)-v(midn))/(v(inp)-v(inn))
let stagedb = db(stage)
let buffer = (v(outp)-v(outn))/(v(midp)-v(midn))
let bufferdb = db(buffer)
let cin_stage = imag((v(srcp)-v(inp))/500/v(inp))/(2*pi*frequency)
let cin_buffer = imag(i(vsensep)/v(bufinp))/(2*pi*frequency)
let stage_gain_db = $missing
let stage_bw = $missing
let buffer_gain_db = $missing
let buffer_bw = $missing
let stage_cin = $missing
let buffer_cin = $missing
meas ac stage_gain_db find stagedb at=100e6 > /dev/null
meas ac buffer_gain_db find bufferdb at=100e6 > /dev/null
meas ac stage_cin find cin_stage at=100e6 > /dev/null
meas ac buffer_cin find cin_buffer at=100e6 > /dev/null
let stage_level = stage_gain_db - 3
let buffer_level = buffer_gain_db - 3
meas ac stage_bw when stagedb=stage_level fall=1 from=100e6 > /dev/null
meas ac buffer_bw when bufferdb=buffer_level fall=1 from=100e6 > /dev/null
foreach figure stage_gain_db stage_bw buffer_gain_db buffer_bw stage_cin buffer_cin
  if $figure = $missing
    echo "$figure failed"
    set failures = 1
  end
end
let stage_bw_ghz = stage_bw/1e9
let buffer_bw_ghz = buffer_bw/1e9
let stage_cin_ff = stage_cin*1e15
let buffer_cin_ff = buffer_cin*1e15
set value_stage_gain_db = "$&stage_gain_db"
set value_stage_bw_ghz = "$&stage_bw_ghz"
set value_stage_cin_ff = "$&stage_cin_ff"
set value_buffer_gain_db = "$&buffer_gain_db"
set value_buffer_bw_ghz = "$&buffer_bw_ghz"
set value_buffer_cin_ff = "$&buffer_cin_ff"

* NOISE
* Both densities are referred to the differential input at 100 MHz.
set value_stage_noise_nv = $missing
set value_chain_noise_nv = $missing
noise v(midp,midn) vdif lin 3 99e6 101e6
setplot noise1
let density = inoise_spectrum[1]*1e9
set value_stage_noise_nv = "$&density"
noise v(outp,outn) vdif lin 3 99e6 101e6
setplot noise3
let density = inoise_spectrum[1]*1e9
set value_chain_noise_nv = "$&density"
if $value_stage_noise_nv = $missing
  set failures = 1
end
if $value_chain_noise_nv = $missing
  set failures = 1
end

* COMPRESSION
* The fundamental at 120 mV pp against that at 12 mV pp, both from a
* four-period correlation after the start.
set value_compression_db = $missing
set value_sink_margin_peak_v = $missing
foreach level 0.006 0.06
  alterparam amp=$level
  reset
  tran 10p 60n 0 10p
  let outdiff = v(midp)-v(midn)
  let inphase = outdiff*sin(2*pi*100e6*time)
  let quadrature = outdiff*cos(2*pi*100e6*time)
  let real_part = $missing
  let imag_part = $missing
  let low_out = $missing
  meas tran real_part integ inphase from=20n to=60n > /dev/null
  meas tran imag_part integ quadrature from=20n to=60n > /dev/null
  meas tran low_out min v(outp) from=20n to=60n > /dev/null
  foreach figure real_part imag_part low_out
    if $figure = $missing
      echo "$figure failed at $level V"
      set failures = 1
    end
  end
  let fundamental = sqrt(real_part^2 + imag_part^2)/20n/$level
  if $level = 0.006
    set small_gain = "$&fundamental"
  else
    let compression_db = db($small_gain/fundamental)
    let sink_margin_peak_v = low_out - $sink_vdsat_v
    set value_compression_db = "$&compression_db"
    set value_sink_margin_peak_v = "$&sink_margin_peak_v"
  end
end

* FIGURES
if $failures = 1
  echo "a measurement failed, no figures"
  quit 1
end
echo "gain_stage_ma = $value_gain_stage_ma"
echo "buffer_ma = $value_buffer_ma"
echo "stage_cm_v = $value_stage_cm_v"
echo "out_cm_v = $value_out_cm_v"
echo "vcmref_v = $value_vcmref_v"
echo "pgate_v = $value_pgate_v"
echo "pin_ibn1_v = $value_pin_ibn1_v"
echo "pin_ibn2_v = $value_pin_ibn2_v"
echo "pin_ibn_v = $value_pin_ibn_v"
echo "pmos_share = $value_pmos_share"
echo "pmos_margin_v = $value_pmos_margin_v"
echo "pair_margin_v = $value_pair_margin_v"
echo "tail_margin_v = $value_tail_margin_v"
echo "sink_margin_v = $value_sink_margin_v"
echo "stage_gain_db = $value_stage_gain_db"
echo "stage_bw_ghz = $value_stage_bw_ghz"
echo "stage_cin_ff = $value_stage_cin_ff"
echo "buffer_gain_db = $value_buffer_gain_db"
echo "buffer_bw_ghz = $value_buffer_bw_ghz"
echo "buffer_cin_ff = $value_buffer_cin_ff"
echo "stage_noise_nv = $value_stage_noise_nv"
echo "chain_noise_nv = $value_chain_noise_nv"
echo "compression_db = $value_compression_db"
echo "sink_margin_peak_v = $value_sink_margin_peak_v"
quit 0
.endc
.end
