fogwake mode change while enabled, lp switched through the sequencer, a -50 dBm 921 MHz tone into a running copy
.include header.spice
.include mode.spice
.include cells.spice
.include $ROOT/tb/lib/board.spice
.include $ROOT/tb/lib/digital_io.spice

* PARAMETERS
* low_power is the mode before the change
.param f0=921meg
.param vs=2m           ; -50 dBm available from 50 ohm
.param t_lp=975n       ; 50 % point of the lp edge
.param t_stop=2.975u

* SUPPLIES
vvdd vdd 0 {vdd}
vdig vdd_dig 0 {vdd_dig}

* CLOCK, RESET, ENABLE AND MODE
* en is high from t = 0, so the copy starts in the running state of the first mode. The sequencer
* makes its enable pulse from the reset release, with fc falling on the 15th clock edge at 0.91 us.
* lp moves 1.5 ns after the 16th crossing, so the synchroniser waits for the next edge as en does in
* the wake bench. ready is then still low and the change restarts its count. Waiting for the enable's
* ready at 1.91 us made the run 1 us longer.
vclk clk_src 0 pulse(0 {vdd_dig} {t_lp - 1.5n - 0.5n - 15*62.5n} 1n 1n 30.25n 62.5n)
rclk clk_src clk 100
vrst rst_src 0 pwl(0 0 5n 0 6n {vdd_dig})
rrst rst_src rst_n 100
ven en_src 0 {vdd_dig}
ren en_src en 100
vlp lp_src 0 pwl(0 {low_power*vdd_dig} {t_lp - 0.5n} {low_power*vdd_dig} {t_lp + 0.5n} {(1 - low_power)*vdd_dig})
rlp lp_src lp 100

* SEQUENCER
* Equal thresholds keep the bridges from passing an unknown level, which Icarus would count as a second clock edge
.model to_logic adc_bridge in_low={vdd_dig/2} in_high={vdd_dig/2}
.model to_analog dac_bridge out_low=0 out_high={vdd_dig} t_rise=1n t_fall=1n
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/fogwake_seq.vvp"]
abridge_in [clk rst_n en lp] [clk_d rst_n_d en_d lp_d] to_logic
aseq [clk_d rst_n_d en_d lp_d] [fc_d ready_d] sequencer
abridge_out [fc_d ready_d] [fc ready] to_analog
* ready goes to the receiver's logic, here one buffer input
xready ready ready_rx vdd_dig 0 dig_buffer

* SWITCHING COPY
* The running copy in the new mode, which gives the steady gain, is tb/wake_steady.sp in a run of its own
xdrv_enc en enc vdd_dig 0 dig_buffer
xdrv_fcc fc fcc vdd_dig 0 dig_buffer
xdrv_lpc lp lpc vdd_dig 0 dig_buffer
vtone_c tone_c 0 sin(0 {vs} {f0})
rsrc_c tone_c src_c 50
xboard_c src_c rfc_in rfc_src 0 lna_board
xchange vdd 0 rfc_in rfc_src rfc_out enc fcc lpc fogwake_core
xload_c rfc_out 0 mixer_load

* TRANSIENT
* The options, the step and xtrtol are those of the wake bench in tb/wake.sp
.options klu
.options abstol=100p
.tran 43p {t_stop} 0 43p
.save v(en) v(lp) v(lpc) v(fc) v(ready) v(tone_c) v(rfc_out)
.save v(xchange.g1) v(xchange.xbias.vb1) v(xchange.gf) v(xchange.xbias.vbf)

.control
set xtrtol=7
set wr_singlescale
set wr_vecnames
option numdgt=12
run
wrdata mode_change.txt v(en) v(lp) v(lpc) v(fc) v(ready) v(tone_c) v(rfc_out) v(xchange.g1) v(xchange.xbias.vb1) v(xchange.gf) v(xchange.xbias.vbf)
.endc

.end
