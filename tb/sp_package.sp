fogwake s-parameters, stability and noise behind the package
.include spice/fogwake_core.spice
.include spice/lna_replica.spice
.include tb/lib/board.spice
.include tb/lib/digital_io.spice

* SUPPLIES
* Each supply reaches the die through a 2 nH, 0.1 ohm bond wire
vdd vdd_board 0 {vdd}
vdig vdd_dig 0 {vdd_dig}

* S-PARAMETER COPY
* Port 1 is the source side of Lg; port 2 sees rf_out against the die's ground, as the mixer would
vp1 port 0 dc 0 ac 1 portnum 1 z0 50
xboard port pin rf_src 0 lna_board lbond={lbond_rf}
xpackage pin rf_in vdd_board vdd vss lna_package
xdut vdd vss rf_in rf_src rf_out en fc lp fogwake_core
xload rf_out vss mixer_load
cblock rf_out p2 1u
vp2 p2 vss dc 0 ac 0 portnum 2 z0 50

* NOISE COPY
* The source resistor is noiseless and its noise at 290 K enters by the definition of F, as in
* the noise bench
vs src 0 dc 0 ac 1
rs src port_n 50 noisy=0
xboard_n port_n pin_n rf_src_n 0 lna_board lbond={lbond_rf}
xpackage_n pin_n rf_in_n vdd_board vdd_n vss_n lna_package
xdut_n vdd_n vss_n rf_in_n rf_src_n rf_out_n en fc lp fogwake_core
xload_n rf_out_n vss_n mixer_load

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
set wr_singlescale
set wr_vecnames
option numdgt=12

* NOISE FIGURE
noise v(rf_out_n, vss_n) vs lin 52 915meg 927.75meg 1
setplot noise1
let nf = 10*log10(1 + inoise_spectrum^2 / (4 * 1.380649e-23 * 290 * 50))
let nf_max = vecmax(nf)
echo "nf_max_db = $&nf_max"

* WIDE SWEEP FOR MU
sp dec 100 10meg 5.1g
let s11r = real(s_1_1)
let s11i = imag(s_1_1)
let s12r = real(s_1_2)
let s12i = imag(s_1_2)
let s21r = real(s_2_1)
let s21i = imag(s_2_1)
let s22r = real(s_2_2)
let s22i = imag(s_2_2)
wrdata sparams_wide.txt s11r s11i s12r s12i s21r s21i s22r s22i

* BAND SWEEP FOR S11 AND S21
sp lin 52 915meg 927.75meg
let s11r = real(s_1_1)
let s11i = imag(s_1_1)
let s12r = real(s_1_2)
let s12i = imag(s_1_2)
let s21r = real(s_2_1)
let s21i = imag(s_2_1)
let s22r = real(s_2_2)
let s22i = imag(s_2_2)
wrdata sparams_band.txt s11r s11i s12r s12i s21r s21i s22r s22i

* NEAR-ZERO SUPPLY BONDS
* The same band with 0.01 nH on each supply, so the gain that the bonds add by feedback shows
alterparam lbond_vdd=0.01n
alterparam lbond_vss=0.01n
reset
sp lin 52 915meg 927.75meg
let s11r = real(s_1_1)
let s11i = imag(s_1_1)
let s12r = real(s_1_2)
let s12i = imag(s_1_2)
let s21r = real(s_2_1)
let s21i = imag(s_2_1)
let s22r = real(s_2_2)
let s22i = imag(s_2_2)
wrdata sparams_band_short.txt s11r s11i s12r s12i s21r s21i s22r s22i

* 3 NH ON VSS ALONE
alterparam lbond_vss=3n
reset
sp dec 100 10meg 5.1g
let s11r = real(s_1_1)
let s11i = imag(s_1_1)
let s12r = real(s_1_2)
let s12i = imag(s_1_2)
let s21r = real(s_2_1)
let s21i = imag(s_2_1)
let s22r = real(s_2_2)
let s22i = imag(s_2_2)
wrdata sparams_wide_vss.txt s11r s11i s12r s12i s21r s21i s22r s22i

* 3 NH ON BOTH SUPPLIES
alterparam lbond_vdd=3n
reset
sp dec 100 10meg 5.1g
let s11r = real(s_1_1)
let s11i = imag(s_1_1)
let s12r = real(s_1_2)
let s12i = imag(s_1_2)
let s21r = real(s_2_1)
let s21i = imag(s_2_1)
let s22r = real(s_2_2)
let s22i = imag(s_2_2)
wrdata sparams_wide_3nh.txt s11r s11i s12r s12i s21r s21i s22r s22i

.endc
.end
