.include lna_input_stage.spice
.include lna_gain_stage.spice
.include lna_follower.spice
.include lna_bias.spice

.subckt fogwake_core vdd vss rf_in rf_src rf_out en fc lp
*.PININFO vdd:P vss:G rf_in:I rf_src:B rf_out:O en:I fc:I lp:I

* SIGNAL PATH
xinput vdd_rf vss rf_in rf_src g1 vbc out1 lp_r lna_input_stage
xgain vdd_rf vss out1 g2 out2 lp_r lna_gain_stage
xfollow vdd_rf vss out2 gf vbn rf_out lna_follower

* BIAS
xbias vdd vss en fc lp g1 vbc g2 gf vbn rf_out lp_r lna_bias

* SIGNAL RAIL
* The loads and the follower's drain sit on vdd_rf, which hangs from vdd through 23 ohm and is held
* by 40 pF of MIM to vss. Each stage's signal current then circulates through that MIM on the die, and
* the bond wires carry only stage 1's, so they close no loop around the amplifier. With the loads on vdd
* and a damped bypass across it, 3 nH on each supply bond gave mu 0.82 at ff_cold.
* Eight 186 ohm segments in parallel; the 5.9 mA of M1, M3 and M4 at tt drops about 0.14 V
xrrf1 vdd vdd_rf vss sky130_fd_pr__res_high_po w=5.73 l=2
xrrf2 vdd vdd_rf vss sky130_fd_pr__res_high_po w=5.73 l=2
xrrf3 vdd vdd_rf vss sky130_fd_pr__res_high_po w=5.73 l=2
xrrf4 vdd vdd_rf vss sky130_fd_pr__res_high_po w=5.73 l=2
xrrf5 vdd vdd_rf vss sky130_fd_pr__res_high_po w=5.73 l=2
xrrf6 vdd vdd_rf vss sky130_fd_pr__res_high_po w=5.73 l=2
xrrf7 vdd vdd_rf vss sky130_fd_pr__res_high_po w=5.73 l=2
xrrf8 vdd vdd_rf vss sky130_fd_pr__res_high_po w=5.73 l=2
* Twenty 2 pF units, top plates on vdd_rf
xcrf1 vdd_rf vss sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
xcrf2 vdd_rf vss sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
xcrf3 vdd_rf vss sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
xcrf4 vdd_rf vss sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
xcrf5 vdd_rf vss sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
xcrf6 vdd_rf vss sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
xcrf7 vdd_rf vss sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
xcrf8 vdd_rf vss sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
xcrf9 vdd_rf vss sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
xcrf10 vdd_rf vss sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
xcrf11 vdd_rf vss sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
xcrf12 vdd_rf vss sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
xcrf13 vdd_rf vss sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
xcrf14 vdd_rf vss sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
xcrf15 vdd_rf vss sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
xcrf16 vdd_rf vss sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
xcrf17 vdd_rf vss sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
xcrf18 vdd_rf vss sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
xcrf19 vdd_rf vss sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
xcrf20 vdd_rf vss sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47

.ends fogwake_core
