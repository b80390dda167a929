.subckt lna_gain_stage vdd vss out1 g2 out2

* COUPLING
* Cc2 is two 1.5 pF units, over five times the 0.23 pF that the gate of M3 presents with its Miller part
xcc2a out1 g2 sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24
xcc2b out1 g2 sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24

* GAIN DEVICE
* M3 at 1.2 mA at tt for gm3 near 18 mS
xm3 out2 g2 vss vss sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=40 ad=17.4 as=18.27 pd=11.6 ps=17.7

* LOAD
* R3 is four 560 ohm segments in parallel, 140 ohm, so gm3*R3 is near 2 and tracks the constant-gm bias
xr3a vdd out2 vss sky130_fd_pr__res_high_po w=5.73 l=8.59
xr3b vdd out2 vss sky130_fd_pr__res_high_po w=5.73 l=8.59
xr3c vdd out2 vss sky130_fd_pr__res_high_po w=5.73 l=8.59
xr3d vdd out2 vss sky130_fd_pr__res_high_po w=5.73 l=8.59

.ends lna_gain_stage
