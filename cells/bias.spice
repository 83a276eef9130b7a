* SPDX-License-Identifier: Apache-2.0
.subckt bias VDD VSS IBP_TIA1 IBP_TIA2 IBN_GAIN1 IBN_GAIN2 IBN_BUFP IBN_BUFN

* BETA MULTIPLIER
XMN1 vbn vbn VSS VSS sg13_lv_nmos w=2u l=2u ng=1 ; 2 uA/um at tt, moderate inversion, L=2u keeps drain feedback low
XMN2 vbp vbn src VSS sg13_lv_nmos w=8u l=2u ng=4 ; K=4 copy of XMN1
XR1 src VSS VSS rppd w=0.5u l=44.3u b=0 ; about 23 kOhm, sets 4 uA at tt
XMP1 vbp vbp VDD VDD sg13_lv_pmos w=6u l=4u ng=3 ; unit PMOS, 0.7 uA/um at tt
XMP2 vbn vbp VDD VDD sg13_lv_pmos w=6u l=4u ng=3 ; unit PMOS

* NMOS CASCODE REFERENCE
XMP3 vbn2 vbp VDD VDD sg13_lv_pmos w=6u l=4u ng=3 ; unit PMOS, 4 uA into the reference
XMC0 vbn2 vcn xr VSS sg13_lv_nmos w=8u l=1u ng=2 ; wide for a low saturation voltage at the 0.35 V pin floor
XMB0 xr vbn2 VSS VSS sg13_lv_nmos w=4u l=2u ng=1 ; gate on the cascode drain, so its drain sits where the output sinks sit
XMP4 vcn vbp VDD VDD sg13_lv_pmos w=4u l=4u ng=2 ; 2/3 of the unit current for the cascode gate
XMCB vcn vcn rbx VSS sg13_lv_nmos w=4u l=1u ng=1 ; one XMC0 finger, near its density
XRB rbx VSS VSS rppd w=0.5u l=100u b=0 ; about 52 kOhm, holds the sink drains near 0.14 V at tt

* The sink drains follow I times R of the core, which rises with temperature
* as the saturation voltage of the weakly inverted sinks does.

* SOURCED OUTPUTS
XMO4 IBN_GAIN1 vbp VDD VDD sg13_lv_pmos w=30u l=4u ng=15 ; 5 units, L=4u for output resistance
XMO5 IBN_GAIN2 vbp VDD VDD sg13_lv_pmos w=30u l=4u ng=15 ; 5 units
XMO6 IBN_BUFP vbp VDD VDD sg13_lv_pmos w=30u l=4u ng=15 ; 5 units
XMO7 IBN_BUFN vbp VDD VDD sg13_lv_pmos w=30u l=4u ng=15 ; 5 units

* SUNK OUTPUTS
XMB1 sink1 vbn2 VSS VSS sg13_lv_nmos w=20u l=2u ng=5 ; 5 copies of XMB0
XMC1 IBP_TIA1 vcn sink1 VSS sg13_lv_nmos w=40u l=1u ng=10 ; 5 copies of XMC0
XMB2 sink2 vbn2 VSS VSS sg13_lv_nmos w=20u l=2u ng=5 ; 5 copies of XMB0
XMC2 IBP_TIA2 vcn sink2 VSS sg13_lv_nmos w=40u l=1u ng=10 ; 5 copies of XMC0

* START-UP
XMSU detect VSS VDD VDD sg13_lv_pmos w=0.3u l=30u ng=1 ; weak pull-up, 0.2 to 0.6 uA standing
XMSD detect vbn VSS VSS sg13_lv_nmos w=2u l=2u ng=1 ; copy of XMN1, sinks 10 times the pull-up once the core runs
XMSI vbp detect VSS VSS sg13_lv_nmos w=1u l=1u ng=1 ; pulls vbp down while vbn is low

* WIRE LOADS
Cvbp vbp VSS 20f ; runs along the seven sourced outputs
Cvbn vbn VSS 5f
Csrc src VSS 3f
Cvbn2 vbn2 VSS 10f
Cvcn vcn VSS 10f
Cxr xr VSS 2f
Crbx rbx VSS 3f
Csink1 sink1 VSS 2f
Csink2 sink2 VSS 2f
Cdetect detect VSS 2f
Cgain1 IBN_GAIN1 VSS 20f ; output routes of a few hundred um
Cgain2 IBN_GAIN2 VSS 20f
Cbufp IBN_BUFP VSS 20f
Cbufn IBN_BUFN VSS 20f
Cptia1 IBP_TIA1 VSS 20f
Cptia2 IBP_TIA2 VSS 20f
.ends bias
