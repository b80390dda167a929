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

* WIRE LOAD ESTIMATES
* Until the core is drawn, each RF net carries about 0.1 fF/um of metal over its planned route
cw_rf_in rf_in vss 40f
cw_rf_src rf_src vss 30f
cw_g1 g1 vss 15f
cw_out1 out1 vss 25f
cw_g2 g2 vss 15f
cw_out2 out2 vss 25f
cw_gf gf vss 10f
cw_rf_out rf_out vss 30f

* SUPPLY BYPASS
* Ten 2 pF units, 20 pF across the supply at the stages
xcbyp1 vdd vss sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
xcbyp2 vdd vss sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
xcbyp3 vdd vss sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
xcbyp4 vdd vss sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
xcbyp5 vdd vss sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
xcbyp6 vdd vss sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
xcbyp7 vdd vss sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
xcbyp8 vdd vss sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
xcbyp9 vdd vss sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
xcbyp10 vdd vss sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47

.ends fogwake_core
