* SPDX-License-Identifier: Apache-2.0
.subckt tia_input VDD VSS IN S2DP S2DN SW1B SW1 SW2B SW3B SW3 IBP_TIA1
* INPUT SINK AND COMMON-GATE DEVICE
XRIN IN VSS VSS rppd w=2u l=26.4u b=0                ; 3.43 kOhm
XMN1A S2DP GA IN VSS sg13_lv_nmos w=5u l=0.13u ng=2    ; strong inversion keeps gm1 low

* SETTING 0 CURRENT
* At the lowest setting a 0.5 mA pp photocurrent swings both input devices by 0.25 mA either way, so
* three more common-gate devices, three more antiphase devices and a sink for the copies' current are
* switched in. The copies keep every device at its density, so GA and F hold their levels across the
* step and MN1B's slow gate filter sees no jump. Noise does not count there.
* The sink must take what the antiphase copies add, within 3 uA at every corner, or the servo moves by
* the difference at each step. A resistor on V(IN) missed by -9 to +25 uA. The sink mirrors the pair
* reference at L = 1 um, the length whose drain-voltage error best follows the short input devices'.
XMN1A0 S2DP GA A0S VSS sg13_lv_nmos w=15u l=0.13u ng=6   ; three more copies of MN1A
XSA0S A0S SW3 IN VSS sg13_lv_nmos w=20u l=0.13u ng=4    ; in the source, so S2DP and GA see no switch
XMPS0 NS X VDD VDD sg13_lv_pmos w=7.6u l=0.4u ng=4      ; twice the reference chain, as XMPRB
XMNS0 NS NS VSS VSS sg13_lv_nmos w=4u l=1u ng=1
XMS0 SK NS VSS VSS sg13_lv_nmos w=32.4u l=1u ng=8       ; 8.1 times XMNS0, the antiphase copies' current
* The sink returns to IN, not to A0S. XSA0S then carries the copies' current, and its drop keeps the
* copies a little under MN1A's density, which holds GA and F closer across the step.
XSS0 IN SW3 SK VSS sg13_lv_nmos w=5u l=0.13u ng=1       ; narrow, for little junction on IN

* REGULATION PAIR
XMPD IBP_TIA1 IBP_TIA1 VDD VDD sg13_lv_pmos w=8u l=0.2u ng=1
XRTF IBP_TIA1 TG VSS rppd w=0.5u l=96u b=0           ; 50 kOhm with CTF keeps the mirror's noise out of band
XCTF VDD TG VDD VDD sg13_lv_pmos w=40u l=25u ng=4      ; 11 pF
XMPT T TG VDD VDD sg13_lv_pmos w=768u l=0.2u ng=96     ; 96 x 20 uA
XMP2A D2A IN T T sg13_lv_pmos w=160u l=0.2u ng=32     ; wide, for a quiet pair at 0.96 mA a side, in a well on T
XMP2B D2B VREF T T sg13_lv_pmos w=160u l=0.2u ng=32

* PAIR REFERENCE
* VREF's filter returns to VSS. The booster holds IN on VREF, and IN feeds the photodiode and XRIN,
* which both return to VSS, so any supply ripple left on VREF becomes input current. The divider passes
* 0.4 of VDD, and above the antiphase gate filter's corner nothing else tracks it.
XMPR X X VDD VDD sg13_lv_pmos w=3.8u l=0.4u ng=2       ; near the pair's density at 10 uA, long for a steady copy
XRX X VREFR VSS rppd w=0.5u l=67.9u b=0                ; 35 kOhm
XRREF VREFR VSS VSS rppd w=0.5u l=53.7u b=0            ; 28.2 kOhm, IN near 0.44 of VDD less the pair's Vsg, 0.4 um up for XCRF's gate leakage at ff_hot
XRRF VREFR VREF VSS rppd w=0.5u l=385u b=0             ; 200 kOhm
XCRF VSS VREF VSS VSS sg13_lv_nmos w=200u l=10u ng=16   ; 20 pF, 40 kHz with XRRF, long L so it stays inverted near 0.3 V

* MIRROR LOAD
XMLB D2B D2B VSS VSS sg13_lv_nmos w=48u l=0.6u ng=8    ; L for a gain of 10 to 13, short enough to keep its pole out of band
XMLA D2A D2B VSS VSS sg13_lv_nmos w=48u l=0.6u ng=8

* BOOSTER GAIN BELOW SETTING 3
* The booster's pole makes the input impedance rise towards 1 GHz, which peaks against the photodiode
* once the outputs no longer roll off, at settings 0 to 2. There the booster's gain is cut by a third,
* and at setting 0 by two thirds, which keeps the regulation loop's margin with four times the input
* devices' current.
* XRA1 carries about 25 uA from D2B to D2A, so its switch moves the pair's balance. XRSA1 and XCSA1
* slow the switch's gate to about 0.3 us, which keeps the step's output offset in a 100 ns window small.
XRA1 D2A A1 VSS rppd w=1u l=15.4u b=0                      ; 4 kOhm at settings 0 to 2
XSA1 A1 SA1G D2B VSS sg13_lv_nmos w=4u l=0.13u ng=1
XRSA1 SW1 SA1G VSS rppd w=0.5u l=192u b=0                  ; 100 kOhm
XCSA1 VSS SA1G VSS VSS sg13_lv_nmos w=14u l=14u ng=2       ; 3 pF
XRA0 D2A A0 VSS rppd w=1u l=7.7u b=0                       ; 2 kOhm more at setting 0
XSA0 A0 SW3 D2B VSS sg13_lv_nmos w=4u l=0.13u ng=1

* LEVEL SHIFT
XMPFS GA TG VDD VDD sg13_lv_pmos w=80u l=0.2u ng=10   ; 0.2 mA
XMFA VSS D2A GA GA sg13_lv_pmos w=64u l=0.13u ng=16

* ANTIPHASE DEVICE
XMN1B S2DN GB F VSS sg13_lv_nmos w=56u l=0.13u ng=8    ; gm matched to MN1A's through alpha, for balance at setting 3
XMN1B0 B0 GB0 F VSS sg13_lv_nmos w=168u l=0.13u ng=24    ; three more copies of MN1B at setting 0
XSB0 S2DN SW3B B0 VDD sg13_lv_pmos w=20u l=0.13u ng=4   ; in the drain, so only its junction is on S2DN
XMF VDD GA F VSS sg13_lv_nmos w=18u l=0.13u ng=4       ; copies GA onto F with a gain alpha near 0.48
XRF F VSS VSS rppd w=4u l=4.5u b=0                   ; 290 Ohm, sets MF's current near 0.7 mA
XRF0 F SF0 VSS rppd w=2u l=8.1u b=0                      ; 1.05 kOhm carries MN1B0's current, so F holds its level
XSF0 SF0 SW3 VSS VSS sg13_lv_nmos w=20u l=0.13u ng=4

* ANTIPHASE BIAS
XMPRB DREP X VDD VDD sg13_lv_pmos w=7.6u l=0.4u ng=4    ; twice the reference chain, so MN1B follows the IN sink
XMRB DREP DREP F VSS sg13_lv_nmos w=24.5u l=0.13u ng=3  ; replica of MN1B at its density
XRGB DREP GB VSS rppd w=0.5u l=385u b=0              ; 200 kOhm
XCGB VSS GB VSS VSS sg13_lv_nmos w=40u l=10u ng=4
* The setting-0 copies have a filter of their own. Their drain swings by about 0.8 V when they are
* switched, and the charge through their gate capacitance would kick MN1B's gate by several mV.
XRGB0 DREP GB0 VSS rppd w=0.5u l=385u b=0            ; 200 kOhm
XCGB0 VSS GB0 VSS VSS sg13_lv_nmos w=40u l=10u ng=4

* OUTPUT LOADS
XRLP VDD S2DP VSS rppd w=2u l=7.7u b=0                 ; 1 kOhm
XRLN VDD S2DN VSS rppd w=2u l=7.7u b=0

* GAIN SEGMENTS
* Switches sit between the two halves of each segment, so their junctions stay off S2DP and S2DN.
* The segments load the difference of S2DP and S2DN and not their common mode, so at setting 1 a
* current error between the input devices shows about six times larger as common mode on S2D.
* Segment 2's switch is therefore split in two, and its midpoint MCM, which sits at the outputs'
* common mode, is held to VSS by a capacitor: a split termination, which at 100 MHz loads the
* common mode about as much as the difference.
XRG1P S2DP G1P VSS rppd w=2u l=5.6u b=0                 ; 728 Ohm a half, on at settings 0 to 2
XSW1 G1P SW1B G1N VDD sg13_lv_pmos w=5u l=0.13u ng=1
XRG1N G1N S2DN VSS rppd w=2u l=5.6u b=0
XRG2P S2DP G2P VSS rppd w=2u l=1.9u b=0                 ; 247 Ohm a half, on at settings 0 and 1
XSW2A G2P SW2B MCM VDD sg13_lv_pmos w=20u l=0.13u ng=4  ; twice the old switch, so the halves in series keep its resistance
XSW2B MCM SW2B G2N VDD sg13_lv_pmos w=20u l=0.13u ng=4
XRG2N G2N S2DN VSS rppd w=2u l=1.9u b=0
XRG3P S2DP G3P VSS rppd w=2u l=1.3u b=0                 ; 169 Ohm a half, on at setting 0
XSW3 G3P SW3B G3N VDD sg13_lv_pmos w=20u l=0.13u ng=4
XRG3N G3N S2DN VSS rppd w=2u l=1.3u b=0
* At setting 0 the capacitor is switched off, because the common-mode load there raises the
* compression at 0.5 mA pp above its limit at ss_cold. A keeper holds its plate at MCM meanwhile,
* so it does not jump on the step back into setting 1.
XSCM MCM SW3 CMC VDD sg13_lv_pmos w=40u l=0.13u ng=8    ; 48 to 68 Ohm beside the capacitor's 80 Ohm at 100 MHz
XCMCM VSS CMC VSS VSS sg13_lv_nmos w=200u l=10u ng=16  ; 20 pF, inverted at the outputs' 0.9 to 1.1 V
XRKC MCM CMC VSS rppd w=0.5u l=192u b=0                ; 100 kOhm
* The keepers hold MCM at the outputs' common mode while the switches are off. They are small PMOS
* devices held on, drawn beside the switch halves, because wiring on G2P and G2N loads S2DP and S2DN
* at setting 3 almost as much as wiring on the outputs themselves. They carry the capacitor's gate
* leakage, 0.2 uA at tt and 0.8 uA at ff_hot.
XKP G2P VSS MCM VDD sg13_lv_pmos w=0.5u l=2u ng=1       ; 47 to 62 kOhm, about 110 kOhm across the outputs at setting 3
XKN MCM VSS G2N VDD sg13_lv_pmos w=0.5u l=2u ng=1

* PEAKING CONTROL
* A cross-coupled pair whose sources are held by capacitors gives a negative capacitance across the
* outputs, which moves the output pole out. The gain code switches the capacitors in at setting 3
* only, where the loads are high and the pole is lowest.
XMXP S2DP S2DN XP VSS sg13_lv_nmos w=4u l=0.13u ng=2     ; 40 uA, zero near gm/C at 2.5 GHz
XMXN S2DN S2DP XN VSS sg13_lv_nmos w=4u l=0.13u ng=2
XRXP XP VSS VSS rppd w=0.5u l=28.8u b=0                  ; 15 kOhm
XRXN XN VSS VSS rppd w=0.5u l=28.8u b=0
XSXP1 XP SW1B CP1 VSS sg13_lv_nmos w=2u l=0.13u ng=1
XCXP1 VDD CP1 VDD VDD sg13_lv_pmos w=2u l=0.8u ng=1      ; 25 fF each, 50 fF a side at setting 3
XSXN1 XN SW1B CN1 VSS sg13_lv_nmos w=2u l=0.13u ng=1
XCXN1 VDD CN1 VDD VDD sg13_lv_pmos w=2u l=0.8u ng=1
XSXP2 XP SW1B CP2 VSS sg13_lv_nmos w=2u l=0.13u ng=1
XCXP2 VDD CP2 VDD VDD sg13_lv_pmos w=2u l=0.8u ng=1
XSXN2 XN SW1B CN2 VSS sg13_lv_nmos w=2u l=0.13u ng=1
XCXN2 VDD CN2 VDD VDD sg13_lv_pmos w=2u l=0.8u ng=1
* Each plate is held at its source node while its switch is off, so it carries no charge into XP or XN
* at the step into setting 3. The hold is long, so the plates stay out of band at settings 0 to 2.
XHXP1 CP1 SW1 XP VSS sg13_lv_nmos w=0.5u l=4u ng=1
XHXN1 CN1 SW1 XN VSS sg13_lv_nmos w=0.5u l=4u ng=1
XHXP2 CP2 SW1 XP VSS sg13_lv_nmos w=0.5u l=4u ng=1
XHXN2 CN2 SW1 XN VSS sg13_lv_nmos w=0.5u l=4u ng=1
.ends
