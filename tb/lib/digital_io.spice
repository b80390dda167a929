* Pin drivers of the digital domain, on vdd_dig

* BUFFER
* Two inverters at the sizes of a sky130 high-density buf_2, so the analog pins see real edges and drive
.subckt dig_buffer in out vdd_dig vss
xn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xp1 mid in vdd_dig vdd_dig sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 nf=2 ad=0.19 as=0.38 pd=0.58 ps=3.76
xp2 out mid vdd_dig vdd_dig sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 nf=2 ad=0.29 as=0.58 pd=0.58 ps=4.58
.ends dig_buffer
