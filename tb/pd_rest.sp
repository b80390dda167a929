fogwake powered down with no input, the resting voltages across the devices on the input nodes
.include header.spice
.include mode.spice
.include cells.spice
.include $ROOT/tb/lib/board.spice
.include $ROOT/tb/lib/digital_io.spice

* SUPPLIES
vdd vdd 0 {vdd}
vdig vdd_dig 0 {vdd_dig}

* SOURCE, CORE AND LOAD
vs src 0 0
rs src port 50
xboard port rf_in rf_src 0 lna_board
xdut vdd 0 rf_in rf_src rf_out en fc lp fogwake_core
xload rf_out 0 mixer_load

* CONTROL PINS
* en is low from the operating point on, and the sequencer is idle, so fc stays low
ven en_pad 0 0
xen en_pad en vdd_dig 0 dig_buffer
vfc fc_pad 0 0
xfc fc_pad fc vdd_dig 0 dig_buffer
vlp lp_pad 0 {low_power*vdd_dig}
xlp lp_pad lp vdd_dig 0 dig_buffer

* TRANSIENT
* The rest is read from a transient, so a failed operating point shows as a drift
.tran 1n $STOP
.save $SAVES

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
run
wrdata pd_rest.txt $SAVES
.endc

.end
