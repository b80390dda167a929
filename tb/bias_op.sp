fogwake bias headroom at the operating point
.include spice/fogwake_core.spice
.include spice/lna_replica.spice
.include tb/lib/board.spice
.include tb/lib/digital_io.spice

* SUPPLIES, SOURCE, CORE AND LOAD
vdd vdd 0 {vdd}
vdig vdd_dig 0 {vdd_dig}
vs src 0 0
rs src port 50
xboard port rf_in rf_src 0 lna_board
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

* PMOS SOURCE HEADROOM
* V_SD - V_dsat of every mirror output; a negative value is a source out of saturation
let mp2_mv = (v(vdd) - v(xdut.xbias.vn) - @m.xdut.xbias.xmp2.msky130_fd_pr__pfet_01v8[vdsat]) * 1e3
let pb1_mv = (v(vdd) - v(xdut.xbias.vb1) - @m.xdut.xbias.xpb1.msky130_fd_pr__pfet_01v8[vdsat]) * 1e3
let pbc_mv = (v(vdd) - v(xdut.vbc) - @m.xdut.xbias.xpbc.msky130_fd_pr__pfet_01v8[vdsat]) * 1e3
let pb2_mv = (v(vdd) - v(xdut.xbias.vb2) - @m.xdut.xbias.xpb2.msky130_fd_pr__pfet_01v8[vdsat]) * 1e3
let pbf_mv = (v(vdd) - v(xdut.xbias.vbf) - @m.xdut.xbias.xpbf.msky130_fd_pr__pfet_01v8[vdsat]) * 1e3
let pbn_mv = (v(vdd) - v(xdut.vbn) - @m.xdut.xbias.xpbn.msky130_fd_pr__pfet_01v8[vdsat]) * 1e3
let vdsat_pbf_mv = @m.xdut.xbias.xpbf.msky130_fd_pr__pfet_01v8[vdsat] * 1e3
echo "mp2_headroom_mv = $&mp2_mv"
echo "pb1_headroom_mv = $&pb1_mv"
echo "pbc_headroom_mv = $&pbc_mv"
echo "pb2_headroom_mv = $&pb2_mv"
echo "pbf_headroom_mv = $&pbf_mv"
echo "pbn_headroom_mv = $&pbn_mv"
echo "pbf_vdsat_mv = $&vdsat_pbf_mv"

* FOLLOWER AND STACK
let rf_out_mv = v(rf_out) * 1e3
let rf_out_error_mv = (v(rf_out) - v(xdut.xbias.vtc)) * 1e3
let vds1_mv = v(xdut.xinput.x1) * 1e3
let iref_ua = @m.xdut.xbias.xmp1.msky130_fd_pr__pfet_01v8[id] * 1e6
let idd_ma = -i(vdd) * 1e3
echo "rf_out_mv = $&rf_out_mv"
echo "rf_out_minus_transconductor_bias_mv = $&rf_out_error_mv"
echo "vds1_mv = $&vds1_mv"
echo "iref_ua = $&iref_ua"
echo "idd_op_ma = $&idd_ma"
.endc
.end
