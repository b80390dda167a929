* fogwake_core as extraction writes it: flat, fingers in either orientation
.subckt fogwake_core vdd vss rf_in rf_src rf_out en fc
X0 xinput_x1 g1 rf_src vss sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=0.15
X1 rf_src g1 xinput_x1 vss sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=0.15
X2 out1 vbc xinput_x1 vss sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=0.15
X3 xgain_s3 g2 out2 vss sky130_fd_pr__nfet_01v8 ad=0.348 pd=2.69 as=0.348 ps=2.69 w=2.4 l=0.15
X4 rf_out gf vdd_rf rf_out sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=0.15
X5 rf_out vbn vss vss sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=0.5
X6 rf_out xbias_en_b vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=2.58 as=0.58 ps=2.58 w=2 l=0.5
X7 g1 xbias_en_b vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=1.58 as=0.29 ps=1.58 w=1 l=0.5
X8 xbias_vb1 xbias_vp vdd vdd sky130_fd_pr__pfet_01v8 ad=2.32 pd=16.29 as=2.32 ps=16.29 w=16 l=1
X9 xbias_vbf xbias_vp vdd vdd sky130_fd_pr__pfet_01v8 ad=2.32 pd=16.29 as=2.32 ps=16.29 w=16 l=1
X10 xbias_vb2 xbias_vp vdd vdd sky130_fd_pr__pfet_01v8 ad=2.32 pd=16.29 as=2.32 ps=16.29 w=16 l=1
X11 vbc vbc xbias_xc vss sky130_fd_pr__nfet_01v8 ad=0.87 pd=6.58 as=0.87 ps=6.58 w=3 l=0.15
X12 vbn vbn vss vss sky130_fd_pr__nfet_01v8 ad=0.87 pd=3.58 as=0.87 ps=3.58 w=3 l=0.5
X13 out1 vdd_rf vss sky130_fd_pr__res_high_po_5p73 l=5.06
C0 g1 vss 12.5f
.ends
