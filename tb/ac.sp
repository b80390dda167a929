fogwake ac gain to the replica gate
.include spice/fogwake_core.spice
.include spice/lna_replica.spice
.include tb/lib/board.spice
.include tb/lib/digital_io.spice

* SUPPLIES
vdd vdd 0 {vdd}
vdig vdd_dig 0 {vdd_dig}

* SOURCE
* Vs is the open-circuit source voltage, 1 V in ac, so the gain to the replica gate over Vs/2 is 2*v(rf_out)
vs src 0 dc 0 ac 1
rs src port 50
xboard port rf_in rf_src 0 lna_board

* CORE AND LOAD
xdut vdd 0 rf_in rf_src rf_out en fc lp fogwake_core
xload rf_out 0 mixer_load

* CONTROL PINS
ven en_pad 0 {vdd_dig}
xen en_pad en vdd_dig 0 dig_buffer
vfc fc_pad 0 0
xfc fc_pad fc vdd_dig 0 dig_buffer
* lp is high only where a row sets low_power = 1
.param low_power = 0
vlp lp_pad 0 {low_power*vdd_dig}
xlp lp_pad lp vdd_dig 0 dig_buffer

.control
op
let idd_op_ma = -i(vdd)*1e3
echo "op: idd $&idd_op_ma mA, out1 $&v(xdut.out1) V, out2 $&v(xdut.out2) V, rf_out $&v(rf_out) V"
ac lin 81 900meg 940meg
let gain = db(2*v(rf_out))
meas ac gain_min_db min gain from=915meg to=927.75meg
meas ac gain_max_db max gain from=915meg to=927.75meg
let stage1 = db(2*v(xdut.out1))
let cc2_divider = db(v(xdut.g2)/v(xdut.out1))
let stage2 = db(v(xdut.out2)/v(xdut.g2))
let follower = db(v(rf_out)/v(xdut.out2))
meas ac stage1_db find stage1 at=921meg
meas ac cc2_divider_db find cc2_divider at=921meg
meas ac stage2_db find stage2 at=921meg
meas ac follower_db find follower at=921meg

* GAIN CURVE
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata ac_gain.txt gain
.endc
.end
