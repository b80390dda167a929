fogwake model, admittance of the bias block's schematic at g1, g2, gf and rf_out
.include header.spice
.include cells.spice
.include op_values.spice
.include $ROOT/tb/lib/digital_io.spice

* SUPPLIES AND PINS
vdd vdd 0 {vdd}
vdig vdd_dig 0 {vdd_dig}
ven en_pad 0 {vdd_dig}
xen en_pad en vdd_dig 0 dig_buffer
vfc fc_pad 0 0
xfc fc_pad fc vdd_dig 0 dig_buffer
* lp is high only where a row sets low_power = 1
.param low_power = 0
vlp lp_pad 0 {low_power*vdd_dig}
xlp lp_pad lp vdd_dig 0 dig_buffer

* ONE COPY FOR EACH NET
* rf_out is held at its running level through a choke, as the follower holds it; each copy takes
* a 1 A test current into one net, so that net's voltage is its impedance
vout out_level 0 {v_rf_out}
lout_g1 out_level out_g1 1
xbias_g1 vdd 0 en fc lp g1_g1 vbc_g1 g2_g1 gf_g1 vbn_g1 out_g1 lp_r_g1 lna_bias
itest_g1 0 g1_g1 dc 0 ac 1
lout_g2 out_level out_g2 1
xbias_g2 vdd 0 en fc lp g1_g2 vbc_g2 g2_g2 gf_g2 vbn_g2 out_g2 lp_r_g2 lna_bias
itest_g2 0 g2_g2 dc 0 ac 1
lout_gf out_level out_gf 1
xbias_gf vdd 0 en fc lp g1_gf vbc_gf g2_gf gf_gf vbn_gf out_gf lp_r_gf lna_bias
itest_gf 0 gf_gf dc 0 ac 1
lout_rf out_level out_rf 1
xbias_rf vdd 0 en fc lp g1_rf vbc_rf g2_rf gf_rf vbn_rf out_rf lp_r_rf lna_bias
itest_rf 0 out_rf dc 0 ac 1

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
ac lin 52 915meg 927.75meg
let y_g1 = 1/v(g1_g1)
let y_g2 = 1/v(g2_g2)
let y_gf = 1/v(gf_gf)
let y_rf_out = 1/v(out_rf)
let y_g1_re = real(y_g1)
let y_g1_im = imag(y_g1)
let y_g2_re = real(y_g2)
let y_g2_im = imag(y_g2)
let y_gf_re = real(y_gf)
let y_gf_im = imag(y_gf)
let y_rf_out_re = real(y_rf_out)
let y_rf_out_im = imag(y_rf_out)
wrdata bias_admittance.txt y_g1_re y_g1_im y_g2_re y_g2_im y_gf_re y_gf_im y_rf_out_re y_rf_out_im
.endc
.end
