pontia operating point, saturation margins and input stage signals
* SPDX-License-Identifier: Apache-2.0
.param cpd=0.5p
Ipd pd 0 dc 0 ac 1

.control
set num_threads=1
op

* NODES
let in_v = v(in)
let s2d_cm_v = (v(xrx.s2dp) + v(xrx.s2dn))/2
let s2d_offset_mv = (v(xrx.s2dp) - v(xrx.s2dn))*1e3
let out_cm_v = (v(outp) + v(outn))/2
let out_offset_mv = (v(outp) - v(outn))*1e3
let servo_fine_ua = @n.xrx.xservo.xmpf.nsg13_lv_pmos[ids]*1e6
let servo_coarse_ua = @n.xrx.xservo.xmpc.nsg13_lv_pmos[ids]*1e6
let servo_overflow_ua = @n.xrx.xservo.xmpe.nsg13_lv_pmos[ids]*1e6
let servo_sink_ua = @n.xrx.xservo.xmk.nsg13_lv_nmos[ids]*1e6
let servo_ua = servo_fine_ua + servo_coarse_ua + servo_overflow_ua - servo_sink_ua
* The sink's full scale is six times XMPT, so the reserve is what the servo can still take out of IN.
let servo_reserve_ua = servo_ua + 6*@n.xrx.xservo.xmpt.nsg13_lv_pmos[ids]*1e6
let servo_control_ua = @n.xrx.xservo.xmta.nsg13_lv_nmos[ids]*1e6
let servo_filter_v = v(xrx.xservo.sg)
echo "in_v = $&in_v"
echo "s2d_cm_v = $&s2d_cm_v"
echo "s2d_offset_mv = $&s2d_offset_mv"
echo "out_cm_v = $&out_cm_v"
echo "out_offset_mv = $&out_offset_mv"
echo "servo_ua = $&servo_ua"
echo "servo_fine_ua = $&servo_fine_ua"
echo "servo_coarse_ua = $&servo_coarse_ua"
echo "servo_overflow_ua = $&servo_overflow_ua"
echo "servo_sink_ua = $&servo_sink_ua"
echo "servo_reserve_ua = $&servo_reserve_ua"
echo "servo_control_ua = $&servo_control_ua"
echo "servo_filter_v = $&servo_filter_v"

* INPUT STAGE DEVICES
* Figures on tia_input's devices come from pontia.op, which finds their fingers by their terminals in the
* netlist that it is handed and puts their probes here.

* SATURATION MARGINS
* Margin is |Vds| less the model's saturation voltage, in mV.
* Servo devices that carry current in the dark, and the smallest of their margins.
let margin_servo_pair_mv = (abs(@n.xrx.xservo.xmsa.nsg13_lv_pmos[vds]) - abs(@n.xrx.xservo.xmsa.nsg13_lv_pmos[vdss]))*1e3
let margin_servo_tail_mv = (abs(@n.xrx.xservo.xmst.nsg13_lv_pmos[vds]) - abs(@n.xrx.xservo.xmst.nsg13_lv_pmos[vdss]))*1e3
let margin_servo_mirror_mv = (abs(@n.xrx.xservo.xmsm2.nsg13_lv_nmos[vds]) - abs(@n.xrx.xservo.xmsm2.nsg13_lv_nmos[vdss]))*1e3
let margin_servo_cascode_mv = (abs(@n.xrx.xservo.xmsc.nsg13_lv_nmos[vds]) - abs(@n.xrx.xservo.xmsc.nsg13_lv_nmos[vdss]))*1e3
let margin_servo_control_mv = (abs(@n.xrx.xservo.xmta.nsg13_lv_nmos[vds]) - abs(@n.xrx.xservo.xmta.nsg13_lv_nmos[vdss]))*1e3
let margin_servo_transconductor_tail_mv = (abs(@n.xrx.xservo.xmtt.nsg13_lv_nmos[vds]) - abs(@n.xrx.xservo.xmtt.nsg13_lv_nmos[vdss]))*1e3
let margin_servo_pull_mv = (abs(@n.xrx.xservo.xmnf.nsg13_lv_nmos[vds]) - abs(@n.xrx.xservo.xmnf.nsg13_lv_nmos[vdss]))*1e3
let margin_servo_mv = (abs(@n.xrx.xservo.xmpf.nsg13_lv_pmos[vds]) - abs(@n.xrx.xservo.xmpf.nsg13_lv_pmos[vdss]))*1e3
echo "margin_servo_pair_mv = $&margin_servo_pair_mv"
echo "margin_servo_tail_mv = $&margin_servo_tail_mv"
echo "margin_servo_mirror_mv = $&margin_servo_mirror_mv"
echo "margin_servo_cascode_mv = $&margin_servo_cascode_mv"
echo "margin_servo_control_mv = $&margin_servo_control_mv"
echo "margin_servo_transconductor_tail_mv = $&margin_servo_transconductor_tail_mv"
echo "margin_servo_pull_mv = $&margin_servo_pull_mv"
echo "margin_servo_mv = $&margin_servo_mv"
let servo_margin_mv = min(min(min(margin_servo_pair_mv, margin_servo_tail_mv), min(margin_servo_mirror_mv, margin_servo_cascode_mv)), min(min(margin_servo_control_mv, margin_servo_transconductor_tail_mv), min(margin_servo_pull_mv, margin_servo_mv)))
echo "servo_margin_mv = $&servo_margin_mv"
let margin_follower_mv = (abs(@n.xrx.xbufp.xmf.nsg13_lv_nmos[vds]) - abs(@n.xrx.xbufp.xmf.nsg13_lv_nmos[vdss]))*1e3
echo "margin_follower_mv = $&margin_follower_mv"
let margin_sink_mv = (abs(@n.xrx.xbufp.xms.nsg13_lv_nmos[vds]) - abs(@n.xrx.xbufp.xms.nsg13_lv_nmos[vdss]))*1e3
echo "margin_sink_mv = $&margin_sink_mv"

* INPUT STAGE SIGNALS
* Signal on each input device's gate and source at 100 MHz, over the signal on IN.
ac lin 1 100e6 100e6
* The booster's gain is that from IN to MN1A's gate, since its other input sits on a filtered reference.
let booster_gain = mag(v(xrx.xtia.ga))/mag(v(in))
let mn1b_gate = mag(v(xrx.xtia.gb))/mag(v(in))
let mn1b_source = mag(v(xrx.xtia.f))/mag(v(in))
echo "booster_gain = $&booster_gain"
echo "mn1b_gate_over_in = $&mn1b_gate"
echo "mn1b_source_over_in = $&mn1b_source"
.endc
.end
