* SPDX-License-Identifier: Apache-2.0
.subckt dc_servo VDD VSS IN OUTP OUTN IBP

* BIAS
* Every mirror of the bias current hangs on IBF, low-passed at about 30 kHz, because in light the
* reference's noise reaches IN through the transconductor's tail, VREF and the coarse threshold.
XMLD IBP IBP VDD VDD sg13_lv_pmos w=40u l=2u ng=8            ; 20 uA from the bias block
XRBF IBP IBF VSS rppd w=0.5u l=1923u b=0                     ; 1 MOhm
XCBF VDD IBF VDD VDD sg13_lv_pmos w=160u l=2u ng=40          ; 5.3 pF with the mirror gates, short fingers for little channel noise
XMST ST IBF VDD VDD sg13_lv_pmos w=4u l=2u ng=1              ; 2 uA
XMPB VC IBF VDD VDD sg13_lv_pmos w=2u l=2u ng=1              ; 1 uA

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
* add a zero near 1.5 MHz, which the coarse gate's pole cancels in light. A larger sum raised the lit
* low corners, a smaller one the lit peaking.
XRZ SG SF VSS rppd w=0.5u l=8.7u b=0                         ; 4.5 kOhm
XCI CW SF CW VSS sg13_lv_nmos w=60u l=28u ng=6               ; 18 pF
XMPW CW IBF VDD VDD sg13_lv_pmos w=40u l=2u ng=8             ; 20 uA, so that CW's diode is below 2 kOhm
XMNW CW CW VSS VSS sg13_lv_nmos w=320u l=4u ng=64            ; half XMCB2's density

* TRANSCONDUCTOR
* SG is compared with VREF, one mirror Vgs plus 0.33 V, so it tracks the cascode's lower limit and
* stays low, where the filter cap's gate leakage is small. In the dark XMTA carries a few uA of the
* 120 uA tail and SG sits up to 0.31 V under VREF, which the 0.33 V keeps above the cascode's limit.
* Ic, the current of XMTA, is turned around twice, so that the fine diode's degeneration does not eat
* the pair's headroom.
XMPR VREF IBF VDD VDD sg13_lv_pmos w=2u l=2u ng=1            ; 1 uA
XRR VREF RB VSS rppd w=0.5u l=635u b=0                       ; 330 kOhm
XMNR RB RB VSS VSS sg13_lv_nmos w=8u l=4u ng=2
XCVR VSS VREF VSS VSS sg13_lv_nmos w=160u l=2u ng=40         ; 5.4 pF with XMTB's gate, about 80 kHz with XRR
XMPN NB IBF VDD VDD sg13_lv_pmos w=10u l=2u ng=2             ; 5 uA
XMNB NB NB VSS VSS sg13_lv_nmos w=8u l=2u ng=2
XRNB NB NBF VSS rppd w=0.5u l=1923u b=0                      ; 1 MOhm
XCNB VSS NBF VSS VSS sg13_lv_nmos w=160u l=2u ng=40          ; 4.5 pF with XMTT's gate, about 35 kHz
XMTT TS NBF VSS VSS sg13_lv_nmos w=192u l=2u ng=48            ; 120 uA
XMTA DA SG TS VSS sg13_lv_nmos w=80u l=4u ng=16
XMTB VDD VREF TS VSS sg13_lv_nmos w=80u l=4u ng=16
XMPA DA DA VDD VDD sg13_lv_pmos w=40u l=1u ng=10
XMPQ NQ DA VDD VDD sg13_lv_pmos w=20u l=1u ng=5              ; Ic/2
XMNQ NQ NQ VSS VSS sg13_lv_nmos w=32u l=2u ng=8               ; wide, so that YC can fall to about 0.2 V
XMNF FD NQ VSS VSS sg13_lv_nmos w=64u l=2u ng=16              ; Ic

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
* XMPL feeds YC with 11 uA, so the coarse diode carries (Ic - 44 uA)/4 and is off in the dark. Its
* 25-fold copy carries the mean up to 0.25 mA. XMPC's own channel noise reaches IN unfiltered, so it
* runs at about 0.3 V of overdrive at 80 uA, as far as YC's floor allows at 0.25 mA and ss_hot. Its
* gate is low-passed near 1.3 MHz, which keeps the noise of Ic and of the threshold out of band.
XMPL YC IBF VDD VDD sg13_lv_pmos w=22u l=2u ng=2            ; 11 uA
XMNC YC NQ VSS VSS sg13_lv_nmos w=16u l=2u ng=4               ; Ic/4
XMPCD YC YC VDD VDD sg13_lv_pmos w=1.6u l=2u ng=1
XRYG YC YG VSS rppd w=0.5u l=38u b=0                         ; 20 kOhm
XCYG VDD YG VDD VDD sg13_lv_pmos w=240u l=1u ng=60           ; 2.6 pF, short fingers for little channel noise
XMPC IN YG VDD NWQ sg13_lv_pmos w=40u l=2u ng=8              ; 25 times XMPCD, 6.25 from Ic

* OVERFLOW SOURCE
* From about 0.25 mA on, XMPC runs out of gate voltage, Ic rises, and the overflow source takes the
* rest: 12.5 (Ic - 100 uA). Its gate is filtered far below the lit crossing, so that where it is
* already on at 0.25 mA (ss_cold) it adds no loop gain there. Its short device keeps its capacitance
* off IN.
XMPLE YE IBF VDD VDD sg13_lv_pmos w=50u l=2u ng=5            ; 25 uA
XMNE YE NQ VSS VSS sg13_lv_nmos w=16u l=2u ng=4               ; Ic/4
XMPED YE YE VDD VDD sg13_lv_pmos w=0.6u l=0.5u ng=1
XRYE YE YEG VSS rppd w=0.5u l=1923u b=0                      ; 1 MOhm
XCYE VDD YEG VDD VDD sg13_lv_pmos w=120u l=2u ng=30           ; 2.6 pF, about 60 kHz
XMPE IN YEG VDD NWQ sg13_lv_pmos w=30u l=0.5u ng=6            ; 50 times XMPED, 12.5 from Ic

* QUIET WELL
* The coarse and overflow sources have their drains on IN and sit in a well of their own, held at VDD
* through XRNW and decoupled to VSS by XCNW, so that their drain junctions do not put supply ripple on
* IN. Both are off in the dark, so the body effect of the ripple on their sources costs nothing there.
* XMPF stays on VDD: it carries the dark current, and its body effect would cost more below 10 MHz
* than its small drain junction does above.
XRNW VDD NWQ VSS rppd w=0.5u l=38.5u b=0                      ; 20 kOhm, short because XCNW leaks 0.3 uA at 1.2 V
XCNW VSS NWQ VSS VSS sg13_lv_nmos w=100u l=10u ng=8           ; 10 pF, 0.8 MHz with XRNW

* SINK
* XMPT feeds ZK with 4 uA and XMNK takes 4 Ic, so the sink diode carries 4 uA - 4 Ic and turns
* off above 1 uA of Ic. Its sixfold copy lets the servo pull up to 24 uA out of IN where mismatch
* asks for it.
XMPT ZK IBF VDD VDD sg13_lv_pmos w=8u l=2u ng=2              ; 4 uA
XMNK ZK NQ VSS VSS sg13_lv_nmos w=256u l=2u ng=64             ; 4 Ic
XMKD ZK ZK VSS VSS sg13_lv_nmos w=2u l=2u ng=1
XMK IN ZK VSS VSS sg13_lv_nmos w=12u l=2u ng=6               ; 6 times XMKD

* WIRE LOADS
C_SG SG VSS 4f
C_SF SF VSS 4f
C_FG FG VSS 4f
.ends
