fogwake supply current, active and powered down
.include spice/fogwake_core.spice
.include spice/lna_replica.spice
.include tb/lib/board.spice
.include tb/lib/digital_io.spice

* SUPPLIES
* Only the analog supply vdd is measured; the pin drivers sit on vdd_dig
vdd vdd 0 {vdd}
vdig vdd_dig 0 {vdd_dig}

* SOURCE, CORE AND LOAD
vs src 0 0
rs src port 50
xboard port rf_in rf_src 0 lna_board
xdut vdd 0 rf_in rf_src rf_out en fc lp fogwake_core
xload rf_out 0 mixer_load

* CONTROL PINS
* en is high from the operating point and falls at 1 us; the sequencer is idle, so fc stays low
ven en_src 0 pwl(0 {vdd_dig} 1u {vdd_dig} 1.001u 0)
rens en_src en_pad 100
xen en_pad en vdd_dig 0 dig_buffer
vfc fc_pad 0 0
xfc fc_pad fc vdd_dig 0 dig_buffer
* lp is high only where a row sets low_power = 1
.param low_power = 0
vlp lp_pad 0 {low_power*vdd_dig}
xlp lp_pad lp vdd_dig 0 dig_buffer

.save i(vdd) v(en)
.control
tran 2n 5u
meas tran idd_active avg i(vdd) from=0.5u to=1u
meas tran idd_pd avg i(vdd) from=4u to=5u
let active_ma = -idd_active*1e3
let pd_ua = -idd_pd*1e6
echo "active_ma = $&active_ma"
echo "pd_ua = $&pd_ua"
.endc
.end
