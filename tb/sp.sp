fogwake s-parameters and stability
.include spice/fogwake_core.spice
.include spice/lna_replica.spice
.include tb/lib/board.spice
.include tb/lib/digital_io.spice

* SUPPLIES
vdd vdd 0 {vdd}
vdig vdd_dig 0 {vdd_dig}

* PORTS
* Port 1 is the source side of Lg; port 2 sees the follower output through a bench DC block
vp1 port 0 dc 0 ac 1 portnum 1 z0 50
xboard port rf_in rf_src 0 lna_board
xdut vdd 0 rf_in rf_src rf_out en fc lp fogwake_core
xload rf_out 0 mixer_load
cblock rf_out p2 1u
vp2 p2 0 dc 0 ac 0 portnum 2 z0 50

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

* BAND SWEEP FOR S11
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
.endc
.end
