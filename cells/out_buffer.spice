* SPDX-License-Identifier: Apache-2.0
.subckt out_buffer VDD VSS IN OUT IBN
xmf VDD IN OUT VSS sg13_lv_nmos w=22u l=0.2u ng=10          ; 15 fF input, inside the 20 fF budget

* SINK
* The 15x mirror also multiplies the reference noise, so the sink gate is
* fed through a 5 MHz low-pass.
xmb IBN IBN VSS VSS sg13_lv_nmos w=4.8u l=2u ng=1           ; 4 uA/um reference density
xrf IBN SINK VSS rppd w=0.5u l=38u b=0                      ; 20 kOhm
xmcf VSS SINK VSS VSS sg13_lv_nmos w=48u l=3u ng=4          ; 1.6 pF in inversion, short L for low channel noise
xms OUT SINK VSS VSS sg13_lv_nmos w=72u l=2u ng=12          ; 15x for 0.3 mA, long L for output resistance
csink SINK VSS 2f
.ends
