.subckt gain_decoder VDD VSS GAIN1 GAIN0 SW1 SW1B SW2 SW2B SW3 SW3B

* PIN PULL-DOWNS
xpd1 GAIN1 VDD VSS VSS sg13_lv_nmos w=0.15u l=10u ng=1 ; 1.4 to 3.8 uA at VDD over corners
xpd0 GAIN0 VDD VSS VSS sg13_lv_nmos w=0.15u l=10u ng=1 ; same as xpd1

* ROUTED CELLS
x_0_ net5 net2 VDD VSS sg13g2_inv_1
x_1_ net3 net1 net2 VDD VSS sg13g2_nand2b_1
x_2_ net6 net2 net1 VDD VSS sg13g2_nor2_2
x_3_ net7 net2 net1 VDD VSS sg13g2_or2_1
x_4_ net4 net26 net2 VDD VSS sg13g2_nor2b_2
xinput1 net1 GAIN0 VDD VSS sg13g2_buf_2
xinput2 net2 GAIN1 VDD VSS sg13g2_buf_4
xplace15 SW3B net20 VDD VSS sg13g2_buf_8
xplace16 SW1 net22 VDD VSS sg13g2_buf_8
xplace17 SW1B net19 VDD VSS sg13g2_buf_8
xplace18 SW2 net23 VDD VSS sg13g2_buf_8
xplace19 SW3 net21 VDD VSS sg13g2_buf_8
xplace20 net19 net4 VDD VSS sg13g2_buf_4
xplace21 net20 net7 VDD VSS sg13g2_buf_2
xplace22 net21 net6 VDD VSS sg13g2_buf_4
xplace23 net22 net3 VDD VSS sg13g2_buf_2
xplace24 net23 net5 VDD VSS sg13g2_buf_2
xplace25 SW2B net25 VDD VSS sg13g2_buf_8
xplace26 net25 net2 VDD VSS sg13g2_buf_1
xplace27 net26 net1 VDD VSS sg13g2_buf_1

* WIRE LOADS
* Extracted by the flow from the routed layout, each net's total to VSS
cw_GAIN0 GAIN0 VSS 5.90f
cw_GAIN1 GAIN1 VSS 6.44f
cw_SW1 SW1 VSS 3.99f
cw_SW1B SW1B VSS 2.40f
cw_SW2 SW2 VSS 2.11f
cw_SW2B SW2B VSS 2.71f
cw_SW3 SW3 VSS 3.01f
cw_SW3B SW3B VSS 3.73f
cw_net1 net1 VSS 3.84f
cw_net19 net19 VSS 3.70f
cw_net2 net2 VSS 7.22f
cw_net20 net20 VSS 0.37f
cw_net21 net21 VSS 4.58f
cw_net22 net22 VSS 0.84f
cw_net23 net23 VSS 1.36f
cw_net25 net25 VSS 1.19f
cw_net26 net26 VSS 0.24f
cw_net3 net3 VSS 0.45f
cw_net4 net4 VSS 0.32f
cw_net5 net5 VSS 2.46f
cw_net6 net6 VSS 0.94f
cw_net7 net7 VSS 0.73f

.ends
