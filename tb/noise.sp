fogwake noise figure from a 50 ohm source at 290 K
.include spice/fogwake_core.spice
.include spice/lna_replica.spice
.include tb/lib/board.spice
.include tb/lib/digital_io.spice

* SUPPLIES
vdd vdd 0 {vdd}
vdig vdd_dig 0 {vdd_dig}

* SOURCE
* The source resistor is noiseless, and its noise at 290 K enters by the definition of F below.
* ngspice-45 takes a resistor's noise temperature as its temp value plus 300.15 K, so an
* instance temp of 16.85 put the source at 317 K and read NF low.
vs src 0 dc 0 ac 1
rs src port 50 noisy=0
xboard port rf_in rf_src 0 lna_board

* CORE AND LOAD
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
noise v(rf_out) vs lin 52 915meg 927.75meg 1
setplot noise1
set filetype=ascii
write noise_spectra.raw
* F = 1 + v_n^2 / (4 k T0 Rs), with v_n the noise referred to the source's open-circuit voltage
let f_factor = 1 + inoise_spectrum^2 / (4 * 1.380649e-23 * 290 * 50)
let nf = 10*log10(f_factor)
let nf_max = vecmax(nf)
let nf_min = vecmin(nf)
echo "nf_max_db = $&nf_max"
echo "nf_min_db = $&nf_min"

* NF CURVE
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata noise_nf.txt nf
.endc
.end
