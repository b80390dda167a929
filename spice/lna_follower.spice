.subckt lna_follower vdd vss out2 gf vbn rf_out

* COUPLING
* Ccf is 1.5 pF, over eight times the bootstrapped gate load of M4, top plate on gf as for Cc2
xccf gf out2 sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24

* FOLLOWER AND SINK
* M4 at 4 uA/um runs near weak inversion for a low gate-source drop. Its body is tied to rf_out
* in an isolated p-well, because with the body on vss gf needed 1.56 V at ss_cold.
xm4 vdd gf rf_out rf_out sky130_fd_pr__nfet_01v8 w=240 l=0.15 nf=80 ad=34.8 as=35.67 pd=23.2 ps=29.8
* M5 is a 20:1 copy of the sink in the bias, 0.9 mA at tt, at L 0.5 um for low leakage in power-down
xm5 rf_out vbn vss vss sky130_fd_pr__nfet_01v8 w=60 l=0.5 nf=20 ad=8.7 as=9.57 pd=5.8 ps=11.8

.ends lna_follower
