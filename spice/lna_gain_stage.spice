.subckt lna_gain_stage vdd vss out1 g2 out2 lp_r

* COUPLING
* Cc2 is two 1.5 pF units, over ten times the gate of M3 with its Miller part, so the divider costs 0.35 dB at tt.
* Top plates go on g2, so the bottom plate's substrate capacitance loads the low-impedance out1.
xcc2a g2 out1 sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24
xcc2b g2 out1 sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24

* GAIN DEVICE
* M3 at 48 um carries about 2.2 mA at tt, so its overdrive is high and stage 2 is linear enough for the intercept
xm3 out2 g2 s3 vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=20 ad=6.96 as=7.656 pd=5.8 ps=11.18

* DEGENERATION
* Four 186 ohm units in parallel, about 47 ohm. Stage 2 sets the IIP3, so it gives up gain here.
xrs3a s3 vss vss sky130_fd_pr__res_high_po w=5.73 l=2
xrs3b s3 vss vss sky130_fd_pr__res_high_po w=5.73 l=2
xrs3c s3 vss vss sky130_fd_pr__res_high_po w=5.73 l=2
xrs3d s3 vss vss sky130_fd_pr__res_high_po w=5.73 l=2

* LOAD
* R3 is four 880 ohm segments in parallel, 220 ohm, which wins back part of that gain and tracks the constant-gm bias.
* In lp the PMOS opens two of them, as for R1.
xr3a vdd out2 vss sky130_fd_pr__res_high_po w=5.73 l=14.2
xr3b vdd out2 vss sky130_fd_pr__res_high_po w=5.73 l=14.2
xr3c r3s out2 vss sky130_fd_pr__res_high_po w=5.73 l=14.2
xr3d r3s out2 vss sky130_fd_pr__res_high_po w=5.73 l=14.2
xsw3 r3s lp_r vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=0.15 nf=12 ad=8.7 as=10.15 pd=3.48 ps=14.06

.ends lna_gain_stage
