.subckt lna_replica rf_out drain vss

* MIXER TRANSCONDUCTORS
* One 48/0.15 um device for each mixer of the I/Q pair; the bench holds their drains
xmi drain rf_out vss vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=16 ad=6.96 as=7.83 pd=4.64 ps=10.7
xmq drain rf_out vss vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=16 ad=6.96 as=7.83 pd=4.64 ps=10.7

.ends lna_replica
