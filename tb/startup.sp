fogwake bias start-up from a supply ramp and enable
.include spice/fogwake_core.spice
.include spice/lna_replica.spice
.include tb/lib/board.spice
.include tb/lib/digital_io.spice

* SUPPLIES
* The op analysis takes the dc values, and the transient starts from the pwl values at zero
vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})
vdig vdd_dig 0 dc {vdd_dig} pwl(0 0 1u {vdd_dig})

* SOURCE, CORE AND LOAD
vs src 0 0
rs src port 50
xboard port rf_in rf_src 0 lna_board
xdut vdd 0 rf_in rf_src rf_out en fc lp fogwake_core
xload rf_out 0 mixer_load

* CONTROL PINS
* en rises at 2 us, once the supply is up
ven en_src 0 dc {vdd_dig} pwl(0 0 2u 0 2.002u {vdd_dig})
ren en_src en_pad 100
xen en_pad en vdd_dig 0 dig_buffer
vfc fc_pad 0 0
xfc fc_pad fc vdd_dig 0 dig_buffer
* lp is high only where a row sets low_power = 1
.param low_power = 0
vlp lp_pad 0 {low_power*vdd_dig}
xlp lp_pad lp vdd_dig 0 dig_buffer

* RUNNING STATE
* Placed near the running state so that the op analysis leaves the zero-current state of the loop
.nodeset v(xdut.xbias.vn)=0.77 v(xdut.xbias.vp)={vdd-1.05} v(xdut.xbias.nrb)=0.08

.save v(en) v(xdut.xbias.nrb)
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
op
wrdata startup_op.txt v(xdut.xbias.nrb)
tran 5n 10.2u 0 5n
wrdata startup.txt v(en) v(xdut.xbias.nrb)
.endc
.end
