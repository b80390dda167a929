.include lna_input_stage.spice
.include lna_gain_stage.spice
.include lna_follower.spice
.include lna_bias.spice

.subckt fogwake_core vdd vss rf_in rf_src rf_out en fc

* SIGNAL PATH
xinput vdd vss rf_in rf_src g1 vbc out1 lna_input_stage
xgain vdd vss out1 g2 out2 lna_gain_stage
xfollow vdd vss out2 gf vbn rf_out lna_follower

* BIAS
xbias vdd vss en fc g1 vbc g2 gf vbn rf_out lna_bias

* SUPPLY BYPASS
* Ten 2 pF units across the supply, each behind its own 240 ohm, so the bypass is one 20 pF leg
* with 24 ohm in series. Plain MIM rang with 2 nH bond wires near 560 MHz, and because the
* resistive loads make vdd a signal node, stages 1 and 2 closed a loop through it (mu 0.01).
xcbyp1 vdd byp1 sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
xrbyp1 byp1 vss vss sky130_fd_pr__res_high_po w=5.73 l=3
xcbyp2 vdd byp2 sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
xrbyp2 byp2 vss vss sky130_fd_pr__res_high_po w=5.73 l=3
xcbyp3 vdd byp3 sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
xrbyp3 byp3 vss vss sky130_fd_pr__res_high_po w=5.73 l=3
xcbyp4 vdd byp4 sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
xrbyp4 byp4 vss vss sky130_fd_pr__res_high_po w=5.73 l=3
xcbyp5 vdd byp5 sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
xrbyp5 byp5 vss vss sky130_fd_pr__res_high_po w=5.73 l=3
xcbyp6 vdd byp6 sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
xrbyp6 byp6 vss vss sky130_fd_pr__res_high_po w=5.73 l=3
xcbyp7 vdd byp7 sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
xrbyp7 byp7 vss vss sky130_fd_pr__res_high_po w=5.73 l=3
xcbyp8 vdd byp8 sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
xrbyp8 byp8 vss vss sky130_fd_pr__res_high_po w=5.73 l=3
xcbyp9 vdd byp9 sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
xrbyp9 byp9 vss vss sky130_fd_pr__res_high_po w=5.73 l=3
xcbyp10 vdd byp10 sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
xrbyp10 byp10 vss vss sky130_fd_pr__res_high_po w=5.73 l=3

.ends fogwake_core
