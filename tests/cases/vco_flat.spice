* a flat vco as an extraction writes it, cut down to a few devices
.subckt vco vbp vbn b2 b1 b0 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 div_in vdd vss
X0 s0p vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.87 pd=6.58 as=0.87 ps=6.58
+ w=3 l=0.35
X1 a_120_n48# s3n xring_xd0_tail vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15 $ a comment
C0 s0p vss 2.1f
C1 a_120_n48# VSS 0.4f
C2 xring_xb0p_bottom0 s0p 12.5f
.ends
