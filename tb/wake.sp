fogwake wake-up with the sequencer in d_cosim, a -50 dBm 921 MHz tone into a waking copy
.include header.spice
.include mode.spice
.include cells.spice
.include $ROOT/tb/lib/board.spice
.include $ROOT/tb/lib/digital_io.spice

* PARAMETERS
.param f0=921meg
.param vs=2m           ; -50 dBm available from 50 ohm
.param t_en=100n       ; 50 % point of the enable edge
.param t_stop=2.1u

* SUPPLIES
vvdd vdd 0 {vdd}
vdig vdd_dig 0 {vdd_dig}

* CLOCK, RESET AND ENABLE
* The clock crosses mid-swing 1.5 ns before en, so the synchroniser waits for the next edge
vclk clk_src 0 pulse(0 {vdd_dig} {t_en - 1.5n - 0.5n - 62.5n} 1n 1n 30.25n 62.5n)
rclk clk_src clk 100
vrst rst_src 0 pwl(0 0 5n 0 6n {vdd_dig})
rrst rst_src rst_n 100
ven en_src 0 pwl(0 0 {t_en - 0.5n} 0 {t_en + 0.5n} {vdd_dig})
ren en_src en 100
vlp lp_src 0 {low_power*vdd_dig}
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

* WAKING COPY
* The running copy that gives the steady gain is in tb/wake_steady.sp, a short run of its own
xdrv_enw en enw vdd_dig 0 dig_buffer
xdrv_fcw fc fcw vdd_dig 0 dig_buffer
xdrv_lpw lp lpw vdd_dig 0 dig_buffer
vtone_w tone_w 0 sin(0 {vs} {f0})
rsrc_w tone_w src_w 50
xboard_w src_w rfw_in rfw_src 0 lna_board
xwake vdd 0 rfw_in rfw_src rfw_out enw fcw lpw fogwake_core
xload_w rfw_out 0 mixer_load

* TRANSIENT
* tb/wake_steady.sp carries the same options, step and xtrtol.
* KLU factored the two extracted copies of the earlier bench about twice as fast as Sparse 1.3.
* It breaks .noise, which this deck does not run.
.options klu
* Newton's current tolerance is 100 pA in place of 1 pA. On the two-copy bench this cut the
* iterations from 2.6 to 2.3 a time point at tt, and moved gain_steady_db by 0.002 dB.
.options abstol=100p
* 43 ps is the longest whole-picosecond step within a 25th of a 921 MHz period (43.4 ps). A step
* that divides the 2 ns from a clock crossing to the sequencer's output event exactly (40 ps
* does) lands a hair before that event and aborts the run with a timestep too small.
.tran 43p {t_stop} 0 43p
.save v(en) v(fc) v(ready) v(tone_w) v(rfw_out)
.save v(xwake.g1) v(xwake.xbias.vb1) v(xwake.gf) v(xwake.xbias.vbf)

.control
* ngspice drops trtol from 7 to 1 whenever an XSPICE device is present. Here those are the
* bridges and the sequencer, whose edges set breakpoints of their own, so 7 is restored.
* At 1 the run rejects about five times as many steps.
set xtrtol=7
set wr_singlescale
set wr_vecnames
option numdgt=12
run
wrdata wake.txt v(en) v(fc) v(ready) v(tone_w) v(rfw_out) v(xwake.g1) v(xwake.xbias.vb1) v(xwake.gf) v(xwake.xbias.vbf)
.endc

.end
