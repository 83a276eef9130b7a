.subckt dc_servo VDD VSS IN OUTP OUTN IBP

* BIAS
XMLD IBP IBP VDD VDD sg13_lv_pmos w=40u l=2u ng=8            ; 20 uA from the bias block
XMST ST IBP VDD VDD sg13_lv_pmos w=4u l=2u ng=1              ; 2 uA
XMPB VC IBP VDD VDD sg13_lv_pmos w=2u l=2u ng=1              ; 1 uA

* SENSE
* The resistors keep the amplifier's gate capacitance off the receiver's outputs.
XRSP OUTP SP VSS rppd w=0.5u l=385u b=0                      ; 200 kOhm
XRSN OUTN SN VSS rppd w=0.5u l=385u b=0

* AMPLIFIER
* Only the output side of the NMOS mirror is cascoded: a lone NMOS at 1 uA gives about 1.6 MOhm here,
* which left a loop gain below 1 at setting 1. The cascode's gate sits two diode drops up, so XMSM2's
* drain matches XMSM1's. XRSM lifts XMSB's drain to where SG sits, so that the pair's output
* conductance adds no offset.
XMSA SG SN ST VDD sg13_lv_pmos w=2u l=4u ng=1
XMSB SMT SP ST VDD sg13_lv_pmos w=2u l=4u ng=1
XRSM SMT SM VSS rppd w=0.5u l=577u b=0                       ; 300 kOhm
XMSM1 SM SM VSS VSS sg13_lv_nmos w=8u l=4u ng=2
XMSM2 SX SM VSS VSS sg13_lv_nmos w=8u l=4u ng=2
XMSC SG VC SX VSS sg13_lv_nmos w=8u l=2u ng=2
XMCB VC VC CB VSS sg13_lv_nmos w=8u l=2u ng=2
XMCB2 CB CB VSS VSS sg13_lv_nmos w=8u l=4u ng=2

* FILTER
* The amplifier's output resistance and XCI set the loop's dominant pole. XCI's channel sits on CW, a
* diode about 0.3 V under SF, because its gate leakage, which the amplifier must supply as an offset,
* is 5 to 90 nA with the channel at VSS and falls steeply with the oxide voltage. XRZ and CW's diode
* add a zero near 2 MHz. Their sum sets the level at which the loop gain with the mean photocurrent
* flattens above that zero, and a larger sum peaked the lit response at setting 3.
XRZ SG SF VSS rppd w=0.5u l=5.8u b=0                         ; 3 kOhm
XCI CW SF CW VSS sg13_lv_nmos w=60u l=28u ng=6               ; 18 pF
XMPW CW IBP VDD VDD sg13_lv_pmos w=40u l=2u ng=8             ; 20 uA, so that CW's diode is below 2 kOhm
XMNW CW CW VSS VSS sg13_lv_nmos w=320u l=4u ng=64            ; half XMCB2's density

* TRANSCONDUCTOR
* SG is compared with VREF, one mirror Vgs plus 0.33 V, so it tracks the cascode's lower limit and
* stays low, where the filter cap's gate leakage is small. In the dark XMTA carries a few uA of the
* 120 uA tail and SG sits up to 0.31 V under VREF, which the 0.33 V keeps above the cascode's limit.
* Ic, the current of XMTA, is turned around twice, so that the fine diode's degeneration does not eat
* the pair's headroom.
XMPR VREF IBP VDD VDD sg13_lv_pmos w=2u l=2u ng=1            ; 1 uA
XRR VREF RB VSS rppd w=0.5u l=635u b=0                       ; 330 kOhm
XMNR RB RB VSS VSS sg13_lv_nmos w=8u l=4u ng=2
XMPN NB IBP VDD VDD sg13_lv_pmos w=10u l=2u ng=2             ; 5 uA
XMNB NB NB VSS VSS sg13_lv_nmos w=8u l=2u ng=2
XMTT TS NB VSS VSS sg13_lv_nmos w=192u l=2u ng=48            ; 120 uA
XMTA DA SG TS VSS sg13_lv_nmos w=80u l=4u ng=16
XMTB VDD VREF TS VSS sg13_lv_nmos w=80u l=4u ng=16
XMPA DA DA VDD VDD sg13_lv_pmos w=40u l=1u ng=10
XMPQ NQ DA VDD VDD sg13_lv_pmos w=20u l=1u ng=5              ; Ic/2
XMNQ NQ NQ VSS VSS sg13_lv_nmos w=8u l=2u ng=2
XMNF FD NQ VSS VSS sg13_lv_nmos w=16u l=2u ng=4              ; Ic

* FINE SOURCE
* Carries the dark current with low noise: 8 kOhm of degeneration on each side, and an RC at the
* output gate that keeps the noise of everything before it out of band.
XRFD VDD FS VSS rppd w=1u l=30.8u b=0                        ; 8 kOhm
XMPFD FD FD FS VDD sg13_lv_pmos w=4u l=0.5u ng=1
XRFG FD FG VSS rppd w=0.5u l=77u b=0                         ; 40 kOhm
XCFG VDD FG VDD VDD sg13_lv_pmos w=16u l=12u ng=2            ; 2 pF, 2 MHz with XRFG
XRFO VDD FO VSS rppd w=1u l=30.8u b=0
XMPF IN FG FO VDD sg13_lv_pmos w=4u l=0.5u ng=1            ; small, so its source capacitance keeps the degeneration to 700 MHz

* COARSE SOURCE
* XMPL feeds YC with 9 uA, so the coarse diode carries (Ic - 36 uA)/4 and is off in the dark. Its
* 25-fold copy carries the mean photocurrent. The coarse gain, 6 from Ic, is kept low because the
* loop gain in light grows with it: at 25 the lit response peaked by 5 dB at setting 3.
XMPL YC IBP VDD VDD sg13_lv_pmos w=18u l=2u ng=3            ; 9 uA
XMNC YC NQ VSS VSS sg13_lv_nmos w=4u l=2u ng=1               ; Ic/4
XMPCD YC YC VDD VDD sg13_lv_pmos w=8u l=1u ng=4
XMPC IN YC VDD VDD sg13_lv_pmos w=200u l=1u ng=40            ; 25 times XMPCD

* SINK
* XMPT feeds ZK with 4 uA and XMNK takes 4 Ic, so the sink diode carries 4 uA - 4 Ic and turns
* off above 1 uA of Ic. Its sixfold copy lets the servo pull up to 24 uA out of IN where mismatch
* asks for it.
XMPT ZK IBP VDD VDD sg13_lv_pmos w=8u l=2u ng=2              ; 4 uA
XMNK ZK NQ VSS VSS sg13_lv_nmos w=64u l=2u ng=16             ; 4 Ic
XMKD ZK ZK VSS VSS sg13_lv_nmos w=2u l=2u ng=1
XMK IN ZK VSS VSS sg13_lv_nmos w=12u l=2u ng=6               ; 6 times XMKD

* WIRE LOADS
C_SG SG VSS 4f
C_SF SF VSS 4f
C_FG FG VSS 4f
.ends
