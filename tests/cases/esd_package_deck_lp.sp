* run at tt, 1.8 V, 27 C
.param vdd=1.8
.param vdd_dig=1.8
.param low_power=1.0
.include cells.spice
.param lg=25.5n ls=1.8n
.param rlg={2*3.14159265*921e6*lg/40} rls={2*3.14159265*921e6*ls/8}
.subckt lna_board port rf_in rf_src vss lbond=0
llg port lgm {lg - lbond}
rlg lgm rf_in {rlg * (lg - lbond) / lg}
lls rf_src lsm {ls}
rls lsm vss {rls}
.ends lna_board
vp1 port 0 dc 0 ac 1 portnum 1 z0 50
xboard port pin rf_src 0 lna_board lbond={lbond_rf}
xpackage pin rf_in vdd_board vdd vss lna_package
xdut vdd vss rf_in rf_src rf_out en fc lp fogwake_core
vs src 0 dc 0 ac 1
rs src port_n 50 noisy=0
xboard_n port_n pin_n rf_src_n 0 lna_board lbond={lbond_rf}
xdut_n vdd_n vss_n rf_in_n rf_src_n rf_out_n en fc lp fogwake_core
.param low_power = 0
vlp lp_pad 0 {low_power*vdd_dig}
.control
set wr_singlescale
noise v(rf_out_n, vss_n) vs lin 52 915meg 927.75meg 1
sp dec 100 10meg 5.1g
.endc
.param vdd=1.8
.param vdd_dig=1.8
.param low_power=1.0
.end
