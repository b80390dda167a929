* the same core as extraction writes it: flat, several fingers a device, drain and source in either order
.subckt fogwake_core vdd vss rf_in rf_src rf_out en fc
X0 xinput_x1 g1 rf_src vss sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=0.15
X1 rf_src g1 xinput_x1 vss sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=0.15
X2 out1 vbc xinput_x1 vss sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=0.15
X3 xgain_s3 g2 out2 vss sky130_fd_pr__nfet_01v8 ad=0.348 pd=2.69 as=0.348 ps=2.69 w=2.4 l=0.15
X4 rf_out gf vdd_rf rf_out sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=0.15
X5 rf_out vbn vss vss sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=0.5
X6 g1 xbias_fc_r xbias_vb1 xbias_vb1 sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=4 l=0.15
X7 xbias_vb1 xbias_fc_r g1 xbias_vb1 sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=4 l=0.15
X8 xbias_vb1 xbias_fc_b g1 vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=2.58 as=0.58 ps=2.58 w=2 l=0.15
X9 g1 xbias_en_b vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=1.58 as=0.29 ps=1.58 w=1 l=0.5
X10 vss xbias_en_b g2 vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=1.58 as=0.29 ps=1.58 w=1 l=0.5
X11 xbias_en_b en vss vss sky130_fd_pr__nfet_01v8 ad=0.19 pd=1.23 as=0.19 ps=1.23 w=0.65 l=0.15
X12 xbias_en_b en vdd vdd sky130_fd_pr__pfet_01v8 ad=0.29 pd=1.58 as=0.29 ps=1.58 w=1 l=0.15
X13 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=1.58 as=0.29 ps=1.58 w=1 l=0.15
X14 g1 rf_in sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
C0 g1 vss 12.5f
.ends
