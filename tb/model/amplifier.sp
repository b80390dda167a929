fogwake model, gain and noise figure of the whole amplifier over the band
.include header.spice
.include cells.spice
.include $ROOT/tb/lib/board.spice
.include $ROOT/tb/lib/digital_io.spice

* SUPPLIES
vdd vdd 0 {vdd}
vdig vdd_dig 0 {vdd_dig}

* SOURCE
* The source resistor is noiseless and its noise at 290 K enters by the definition of F, as in
* the noise bench
vs src 0 dc 0 ac 1
rs src port 50 noisy=0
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
set wr_singlescale
set wr_vecnames
option numdgt=12
ac lin 52 915meg 927.75meg
let gain_db = db(2*v(rf_out))
noise v(rf_out) vs lin 52 915meg 927.75meg 1
setplot noise1
let nf_db = 10*log10(1 + inoise_spectrum^2 / (4 * 1.380649e-23 * 290 * 50))
let gain_db = ac1.gain_db
wrdata amplifier.txt gain_db nf_db
.endc
.end
