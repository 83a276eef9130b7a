.subckt dc_servo VDD VSS IN OUTP OUTN SW3 SW3B IBP
* SETTING 0 SINK
* At the lowest setting the servo's plant is the segments' low differential resistance, so an extra
* 0.1 mA through IN, with a sixfold servo output (XMPS0) switched in to carry it, raises the servo's
* transconductance there without a DC step on MN1A. Noise does not count at that setting.
XRS0 IN XS0 VSS rppd w=1u l=12.7u b=0                  ; 3.3 kOhm
XSS0 XS0 SW3 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2

* DC SERVO SENSE
* The resistors keep the amplifier's gate capacitance off the receiver's outputs.
XRSP OUTP SP VSS rppd w=0.5u l=385u b=0              ; 200 kOhm
XRSN OUTN SN VSS rppd w=0.5u l=385u b=0

* DC SERVO AMPLIFIER
XMLD IBP IBP VDD VDD sg13_lv_pmos w=2u l=1u ng=1
XMST ST IBP VDD VDD sg13_lv_pmos w=0.4u l=2u ng=1   ; 2 uA
XMSA SO SN ST VDD sg13_lv_pmos w=2u l=4u ng=1
XMSB SM SP ST VDD sg13_lv_pmos w=2u l=4u ng=1
XMSM1 SM SM VSS VSS sg13_lv_nmos w=2u l=16u ng=1
XMSM2 SO SM VSS VSS sg13_lv_nmos w=2u l=16u ng=1

* DC SERVO FILTER
* The amplifier's output resistance and this RC set the servo's one dominant pole. The cap is an NMOS
* at about 0.35 V, whose gate leakage is near 1 nA where a PMOS to VDD leaks 50 to 190 nA.
XRSF SO SG VSS rppd w=0.5u l=962u b=0                   ; 500 kOhm
XCI VSS SG VSS VSS sg13_lv_nmos w=60u l=28u ng=6        ; 18 pF

* DC SERVO SOURCE
* An NMOS current mirrored into IN keeps the filter node at an NMOS gate voltage, inside the amplifier's
* output range. The servo senses the receiver's outputs, so a stage turned off by a high IN shows no
* error and lets the servo fall back to mid-range.
XMNS SD SG VSS VSS sg13_lv_nmos w=16u l=1u ng=4          ; 0.5 mA at 0.9 V, ss_cold
XMPSD SD SD SS VDD sg13_lv_pmos w=40u l=1u ng=8
XRSD VDD SS VSS rppd w=4u l=1.3u b=0                     ; degeneration
XMPS IN SD SSO VDD sg13_lv_pmos w=40u l=1u ng=8         ; 1 to 1, so the diode's noise is not multiplied
XRSO VDD SSO VSS rppd w=4u l=1.3u b=0
XMPS0 PS0 SD SSO0 VDD sg13_lv_pmos w=240u l=1u ng=48    ; setting 0 only, six times XMPS
XRSO0 VDD SSO0 VSS rppd w=24u l=1.3u b=0
XSPS0 IN SW3B PS0 VDD sg13_lv_pmos w=20u l=0.13u ng=4   ; in the drain, so IN sees only this switch

* WIRE LOADS
C_SG SG VSS 4f
.ends
