fogwake running copy from its operating point with a -50 dBm 921 MHz tone, the steady gain of the wake bench
.include header.spice
.include mode.spice
.include cells.spice
.include $ROOT/tb/lib/board.spice
.include $ROOT/tb/lib/digital_io.spice

* PARAMETERS
.param f0=921meg
.param vs=2m           ; -50 dBm available from 50 ohm
.param t_stop=0.3u

* SUPPLIES
vvdd vdd 0 {vdd}
vdig vdd_dig 0 {vdd_dig}
vlp lp_s 0 {low_power*vdd_dig}

* RUNNING COPY
* en is high and fc low from t = 0, so the operating point is the running one
xdrv_ens vdd_dig ens vdd_dig 0 dig_buffer
xdrv_fcs 0 fcs vdd_dig 0 dig_buffer
xdrv_lps lp_s lps vdd_dig 0 dig_buffer
vtone_s tone_s 0 sin(0 {vs} {f0})
rsrc_s tone_s src_s 50
xboard_s src_s rfs_in rfs_src 0 lna_board
xsteady vdd 0 rfs_in rfs_src rfs_out ens fcs lps fogwake_core
xload_s rfs_out 0 mixer_load

* TRANSIENT
* The options, the step and xtrtol are those of the waking run in tb/wake.sp
.options klu
.options abstol=100p
.tran 43p {t_stop} 0 43p
.save v(tone_s) v(rfs_out)

.control
* This deck has no XSPICE device, so ngspice keeps trtol at 7 by itself. xtrtol is set as in
* the waking run so that the two stay alike if one is added.
set xtrtol=7
set wr_singlescale
set wr_vecnames
option numdgt=12
run
wrdata wake_steady.txt v(tone_s) v(rfs_out)
.endc

.end
