* a small core as the schematic gives it, blocks as subcircuits and the bias in its own file
.include overload_bias.spice
.subckt stage vdd vss rf_in rf_src g1 vbc out1
xcdc g1 rf_in sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
xm1 x1 g1 rf_src vss sky130_fd_pr__nfet_01v8 w=300 l=0.15 nf=100 ad=43.5 as=44.37 pd=29 ps=35.6
xm2 out1 vbc x1 vss sky130_fd_pr__nfet_01v8 w=150 l=0.15 nf=50 ad=21.75 as=22.62 pd=14.5 ps=20.6
.ends stage
.subckt later vdd vss out1 g2 out2 gf vbn rf_out
xm3 out2 g2 s3 vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=20 ad=6.96 as=7.656 pd=5.8 ps=11.18
xm4 vdd gf rf_out rf_out sky130_fd_pr__nfet_01v8 w=240 l=0.15 nf=80 ad=34.8 as=35.67 pd=23.2 ps=29.8
xm5 rf_out vbn vss vss sky130_fd_pr__nfet_01v8 w=60 l=0.5 nf=20 ad=8.7 as=9.57 pd=5.8 ps=11.8
.ends later
.subckt fogwake_core vdd vss rf_in rf_src rf_out en fc
xinput vdd_rf vss rf_in rf_src g1 vbc out1 stage
xgain vdd_rf vss out1 g2 out2 gf vbn rf_out later
xbias vdd vss en fc g1 g2 bias
.ends fogwake_core
