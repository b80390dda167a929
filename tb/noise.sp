fogwake noise figure from a 50 ohm source at 290 K
.include spice/fogwake_core.spice
.include spice/lna_replica.spice
.include tb/lib/board.spice
.include tb/lib/digital_io.spice

* SUPPLIES
vdd vdd 0 {vdd}
vdig vdd_dig 0 {vdd_dig}

* SOURCE
* The source resistor is held at 290 K at every corner, so NF is referred to the standard source
vs src 0 dc 0 ac 1
rs src port 50 temp=16.85
xboard port rf_in rf_src 0 lna_board

* CORE AND LOAD
xdut vdd 0 rf_in rf_src rf_out en fc fogwake_core
xload rf_out 0 mixer_load

* CONTROL PINS
ven en_pad 0 {vdd_dig}
xen en_pad en vdd_dig 0 dig_buffer
vfc fc_pad 0 0
xfc fc_pad fc vdd_dig 0 dig_buffer

.control
noise v(rf_out) vs lin 52 915meg 927.75meg 1
setplot noise1
set filetype=ascii
write noise_spectra.raw
* F is the inverse of the share of the output noise that the source resistor makes
let f_factor = onoise_spectrum^2 / onoise_rs^2
let nf = 10*log10(f_factor)
let nf_max = vecmax(nf)
let nf_min = vecmin(nf)
echo "nf_max_db = $&nf_max"
echo "nf_min_db = $&nf_min"
.endc
.end
