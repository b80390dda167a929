* fogwake_core as the schematic gives it: blocks as subcircuits
.subckt stage vdd vss g1 vbc out1
+ rf_src
xm1 x1 g1 rf_src vss sky130_fd_pr__nfet_01v8 w=300 l=0.15 nf=100 ad=43.5 as=44.37 pd=29 ps=35.6
xm2 out1 vbc x1 vss sky130_fd_pr__nfet_01v8 w=150 l=0.15 nf=50 ad=21.75 as=22.62 pd=14.5 ps=20.6
.ends stage
.subckt later vdd vss g2 out2 gf vbn rf_out
xm3 out2 g2 s3 vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=20 ad=6.96 as=7.656 pd=5.8 ps=11.18
xm4 vdd gf rf_out rf_out sky130_fd_pr__nfet_01v8 w=240 l=0.15 nf=80 ad=34.8 as=35.67 pd=23.2 ps=29.8
xm5 rf_out vbn vss vss sky130_fd_pr__nfet_01v8 w=60 l=0.5 nf=20 ad=8.7 as=9.57 pd=5.8 ps=11.8
.ends later
.subckt bias vdd vss vbc vbn
xpb1 vb1 vp vdd vdd sky130_fd_pr__pfet_01v8 w=192 l=1 nf=12 ad=27.84 as=32.48 pd=3.48 ps=36.06
xpb2 vb2 vp vdd vdd sky130_fd_pr__pfet_01v8 w=400 l=1 nf=25 ad=55.68 as=60.32 pd=6.96 ps=39.54
xpbf vbf vp vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=1 nf=5 ad=11.6 as=11.6 pd=1.45 ps=1.45
xm2c vbc vbc xc vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=3.58 ps=3.58
.ends bias
.subckt fogwake_core vdd vss rf_in rf_src rf_out en fc
xinput vdd_rf vss g1 vbc out1 rf_src stage
xgain vdd_rf vss g2 out2 gf vbn rf_out later
xbias vdd vss vbc vbn bias
.ends fogwake_core
