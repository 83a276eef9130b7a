* Schematic form: one instance for each device, fingers in ng
.subckt stage VDD VSS IN OUT
XMT T TG VDD VDD sg13_lv_pmos w=20u l=0.2u ng=5
XMP2A D2A IN T VDD sg13_lv_pmos w=15u l=0.2u ng=3
XMP2B D2B VREF T VDD sg13_lv_pmos w=15u l=0.2u ng=3
XMLA D2A D2B VSS VSS sg13_lv_nmos w=12u l=0.6u ng=2
XMLB D2B D2B VSS VSS sg13_lv_nmos w=12u l=0.6u ng=2
XMC VDD TG VDD VDD sg13_lv_pmos w=40u l=25u ng=4
XRB OUT VSS VSS rppd w=2u l=7.7u b=0
.ends

* Two devices with the same terminals, whose fingers cannot be told apart
.subckt twins VDD VSS A B G
XMA A G B VSS sg13_lv_nmos w=2u l=0.13u ng=1
XMB B G A VSS sg13_lv_nmos w=4u l=0.13u ng=2
.ends
