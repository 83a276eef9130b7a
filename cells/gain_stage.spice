* SPDX-License-Identifier: Apache-2.0
.subckt gain_stage VDD VSS INP INN OUTP OUTN IBN1 IBN2
* PAIR, LOADS AND PMOS SOURCES
xmb1 IBN1 IBN1 VSS VSS sg13_lv_nmos w=4u l=0.5u ng=2        ; 5 uA/um reference density
xmt TAIL IBN1 VSS VSS sg13_lv_nmos w=280u l=0.5u ng=140     ; 70x for 1.4 mA, wide for the low input common mode
xm1a OUTN INP TAIL VSS sg13_lv_nmos w=16u l=0.13u ng=8      ; widest pair inside the 40 fF input budget
xm1b OUTP INN TAIL VSS sg13_lv_nmos w=16u l=0.13u ng=8      ; twin of xm1a
xrla VDD OUTN VSS rppd w=2u l=3.715u b=0                    ; 515 Ohm for 6 dB
xrlb VDD OUTP VSS rppd w=2u l=3.715u b=0                    ; twin of xrla
xrsa OUTN CMS VSS rppd w=1u l=20u b=0                       ; 5 kOhm sense, 10x the load
xrsb CMS OUTP VSS rppd w=1u l=20u b=0                       ; twin of xrsa
xmpa OUTN PGATE VDD VDD sg13_lv_pmos w=100u l=0.3u ng=50    ; wide to stay saturated inside a 0.21 V drop
xmpb OUTP PGATE VDD VDD sg13_lv_pmos w=100u l=0.3u ng=50    ; twin of xmpa

* COMMON-MODE REFERENCE AND AMPLIFIER
xmb2 IBN2 IBN2 VSS VSS sg13_lv_nmos w=2u l=1u ng=1          ; long L keeps the 1x copies close
xmr VCMREF IBN2 VSS VSS sg13_lv_nmos w=2u l=1u ng=1         ; 1x into the replica
xrr VDD VCMREF VSS rppd w=2u l=84u b=0                      ; 0.24 V at 20 uA, load width so it tracks the load
xmct CTAIL IBN2 VSS VSS sg13_lv_nmos w=4u l=1u ng=2          ; 2x for a 40 uA amplifier tail
xmia MIRROR CMS CTAIL VSS sg13_lv_nmos w=4u l=0.5u ng=2     ; 20 uA each
xmib PGATE VCMREF CTAIL VSS sg13_lv_nmos w=4u l=0.5u ng=2   ; twin of xmia
xmla MIRROR MIRROR VDD VDD sg13_lv_pmos w=8u l=0.3u ng=4    ; current density of the PMOS sources
xmlb PGATE MIRROR VDD VDD sg13_lv_pmos w=8u l=0.3u ng=4     ; twin of xmla
xmc VDD PGATE VDD VDD sg13_lv_pmos w=10u l=2u ng=2          ; 0.2 pF sets the dominant pole

* WIRE LOADS
ctail TAIL VSS 3f
ccms CMS VSS 2f
cref VCMREF VSS 3f
cctail CTAIL VSS 2f
cmirror MIRROR VSS 2f
cpgate PGATE VSS 3f
.ends
