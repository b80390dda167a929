* Ports of the core with the low-power pin, for the blackbox test's planted slips
.subckt fogwake_core vdd vss rf_in rf_src rf_out en fc lp
*.PININFO vdd:P vss:G rf_in:I rf_src:B rf_out:O en:I fc:I lp:I
.ends fogwake_core
