fogwake two-tone IIP3, 920 and 922 MHz at -50 and -40 dBm per tone into two copies

.include spice/fogwake_core.spice
.include spice/lna_replica.spice
.include tb/lib/board.spice
.include tb/lib/digital_io.spice

* PARAMETERS
* The upper level must sit 10 dB under P1dB, taken as IIP3 - 9.6 dB, so -40 dBm serves an IIP3
* down to -20.4 dBm. At -50 dBm an IIP3 of 0 dBm puts IM3 at -100 dBc, far above the floor of
* this transient (near -145 dBc with the settings below).
.param f1=920meg f2=922meg
.param p_low=-50 p_high=-40
.param vs_low={sqrt(0.4*pow(10, p_low/10))}     ; open-circuit amplitude per tone, sqrt(8*50*P)
.param vs_high={sqrt(0.4*pow(10, p_high/10))}
.param t_window=500n                            ; one period of the 2 MHz spacing
.param t_stop={2*t_window}                      ; IM3 is read over the last window

* SUPPLIES
vvdd vdd 0 {vdd}
vdig vdd_dig 0 {vdd_dig}

* LOWER LEVEL
vtone1_l tone_l 0 sin(0 {vs_low} {f1})
vtone2_l src_l tone_l sin(0 {vs_low} {f2})
rsrc_l src_l port_l 50
xboard_l port_l rfl_in rfl_src 0 lna_board
xlow vdd 0 rfl_in rfl_src rfl_out enl fcl lpl fogwake_core
xload_l rfl_out 0 mixer_load
xdrv_enl en_pad enl vdd_dig 0 dig_buffer
xdrv_fcl fc_pad fcl vdd_dig 0 dig_buffer
xdrv_lpl lp_pad lpl vdd_dig 0 dig_buffer

* UPPER LEVEL
vtone1_h tone_h 0 sin(0 {vs_high} {f1})
vtone2_h src_h tone_h sin(0 {vs_high} {f2})
rsrc_h src_h port_h 50
xboard_h port_h rfh_in rfh_src 0 lna_board
xhigh vdd 0 rfh_in rfh_src rfh_out enh fch lph fogwake_core
xload_h rfh_out 0 mixer_load
xdrv_enh en_pad enh vdd_dig 0 dig_buffer
xdrv_fch fc_pad fch vdd_dig 0 dig_buffer
xdrv_lph lp_pad lph vdd_dig 0 dig_buffer

* CONTROL PINS
ven en_pad 0 {vdd_dig}
vfc fc_pad 0 0
* lp is high only where a row sets low_power = 1
.param low_power = 0
vlp lp_pad 0 {low_power*vdd_dig}

* TRANSIENT
* The step is held at 20 ps, a 54th of the 924 MHz period. A reltol of 1e-5 or less hands the
* step to the truncation-error control, and the uneven steps lift the IM3 floor to about -80 dBc.
* vntol and abstol sit far under their defaults, because the 1 uV node tolerance alone left a
* floor near -110 dBc.
.options reltol=1e-4 vntol=1e-10 abstol=1e-16
* KLU factors the two extracted copies faster than Sparse 1.3 and leaves the tolerances as they are
.options klu
.tran 20p {t_stop} 0 20p
* The lower copy's out1 and out2 give the intercept referred to the input at each stage
.save v(src_l) v(src_h) v(rfl_out) v(rfh_out) v(xlow.out1) v(xlow.out2)

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
run
wrdata iip3.txt v(src_l) v(src_h) v(rfl_out) v(rfh_out) v(xlow.out1) v(xlow.out2)
.endc

.end
