fogwake overload, a 921 MHz tone stepped up in available power through the 50 ohm source
.include header.spice
.include cells.spice
.include $ROOT/tb/lib/board.spice
.include $ROOT/tb/lib/digital_io.spice

.param f0=921meg

* SUPPLIES
vdd vdd 0 {vdd}
vdig vdd_dig 0 {vdd_dig}

* SOURCE, CORE AND LOAD
* The bench writes the staircase of open-circuit amplitudes into the envelope
venvelope envelope 0 pwl($ENVELOPE)
btone tone 0 v = v(envelope) * sin({6.283185307179586 * f0} * time)
rs tone port 50
xboard port rf_in rf_src 0 lna_board
xdut vdd 0 rf_in rf_src rf_out en fc lp fogwake_core
xload rf_out 0 mixer_load

* CONTROL PINS
* en and lp hold their levels from the operating point on, and the sequencer is idle, so fc stays low
ven en_pad 0 $EN
xen en_pad en vdd_dig 0 dig_buffer
vfc fc_pad 0 0
xfc fc_pad fc vdd_dig 0 dig_buffer
vlp lp_pad 0 $LP
xlp lp_pad lp vdd_dig 0 dig_buffer

* TRANSIENT
* 43 ps is a 25th of a period, as in the wake bench
.options klu
.options abstol=100p
.tran 43p $STOP 0 43p
.save $SAVES

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
run
wrdata $TABLE $SAVES
.endc

.end
