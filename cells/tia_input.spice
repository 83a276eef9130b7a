.subckt tia_input VDD VSS IN S2DP S2DN SW1B SW2B SW3B IBP_TIA1
* INPUT SINK AND COMMON-GATE DEVICE
XRIN IN VSS VSS rppd w=2u l=6.6u b=0                 ; 860 Ohm, MN1B's current plus 17 uA for the servo
XMN1A S2DP D2A IN VSS sg13_lv_nmos w=60u l=0.25u ng=12  ; 6 uA/um, short enough for the input pole

* REGULATION PAIR
XMPD IBP_TIA1 IBP_TIA1 VDD VDD sg13_lv_pmos w=4u l=0.5u ng=1
XRTF IBP_TIA1 TG VSS rppd w=0.5u l=96u b=0           ; 50 kOhm with CTF keeps the mirror's noise out of band
XCTF VDD TG VDD VDD sg13_lv_pmos w=40u l=25u ng=4      ; 11 pF
XMPT T TG VDD VDD sg13_lv_pmos w=480u l=0.5u ng=96     ; 120 x 20 uA
XMP2A D2A IN T VDD sg13_lv_pmos w=200u l=0.13u ng=40   ; short L for fT, gm/I near 11
XMP2B D2B F T VDD sg13_lv_pmos w=200u l=0.13u ng=40

* PAIR LOADS
* Each load is a resistor over a diode near MN1A's current density, so D2A sits one MN1A Vgs above IN.
XRA D2A RPA VSS rppd w=2u l=2.25u b=0                 ; sets IN near 0.34 V
XMRA RPA RPA VSS VSS sg13_lv_nmos w=240u l=0.25u ng=48
XRB D2B RPB VSS rppd w=2u l=2.25u b=0
XMRB RPB RPB VSS VSS sg13_lv_nmos w=240u l=0.25u ng=48

* CROSS-COUPLED ANTIPHASE DEVICE
* The pair compares IN with F, MN1B's source, and MF copies D2A onto F. So MN1B is driven at its gate
* from IN through the pair and at its source from MN1A's gate, and MN1A at its gate from F. MN1B is
* wider than MN1A because its gate-source signal is the smaller one.
XMN1B S2DN D2B F VSS sg13_lv_nmos w=140u l=0.25u ng=28
XMF VDD D2A F VSS sg13_lv_nmos w=140u l=0.25u ng=28
XRF F VSS VSS rppd w=4u l=4.5u b=0                     ; 290 Ohm, 1.2 mA

* OUTPUT LOADS
XRLP VDD S2DP VSS rppd w=4u l=7.7u b=0                 ; 500 Ohm
XRLN VDD S2DN VSS rppd w=4u l=7.7u b=0

* GAIN SEGMENTS
* Switches sit between the two halves of each segment, so their junctions stay off S2DP and S2DN.
XRG1P S2DP G1P VSS rppd w=2u l=2.0u b=0
XSW1 G1P SW1B G1N VDD sg13_lv_pmos w=10u l=0.13u ng=2
XRG1N G1N S2DN VSS rppd w=2u l=2.0u b=0
XRG2P S2DP G2P VSS rppd w=2u l=0.8u b=0
XSW2 G2P SW2B G2N VDD sg13_lv_pmos w=20u l=0.13u ng=4
XRG2N G2N S2DN VSS rppd w=2u l=0.8u b=0
XRG3P S2DP G3P VSS rppd w=4u l=0.75u b=0
XSW3 G3P SW3B G3N VDD sg13_lv_pmos w=40u l=0.13u ng=8
XRG3N G3N S2DN VSS rppd w=4u l=0.75u b=0

* WIRE LOADS
.ends
