* The cells of bench sp_package
* fogwake_core, extracted by Magic
.subckt fogwake_core vdd vss rf_in rf_src rf_out en fc lp
r1 rf_in vss 1k
.ends
* lna_replica
.subckt lna_replica rf_out drain vss
r1 rf_out vss 1k
.ends
