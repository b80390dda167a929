* Parts around the core on the board and in the receiver

* MATCHING INDUCTORS
* Lg is a 0402-class part with Q 40 and Ls a bond-and-trace model with Q 8, both at 921 MHz.
* Their series resistances are w0*L/Q at that frequency. Ls of 2.4 nH and Lg of 24.9 nH keep the
* match inside -8 dB at every corner in both modes, behind the package too. Re(Zin) = gm1*Ls/C_t is
* lowest at ss_cold in lp, and with Ls of 1.8 nH S11 there was -6.6 dB behind the package.
.param lg=24.9n ls=2.4n
.param rlg={2*3.14159265*921e6*lg/40} rls={2*3.14159265*921e6*ls/8}

* Behind the package the part is smaller by the bond wire on rf_in (lbond), at the same Q
.subckt lna_board port rf_in rf_src vss lbond=0
llg port lgm {lg - lbond}
rlg lgm rf_in {rlg * (lg - lbond) / lg}
lls rf_src lsm {ls}
rls lsm vss {rls}
.ends lna_board

* MIXER LOAD
* The I and Q transconductors, with their drains held at 0.9 V as the mixer's switches would
.subckt mixer_load rf_out vss
xrep rf_out drain vss lna_replica
vdrain drain vss 0.9
.ends mixer_load

* PACKAGE
* Bond wires of 2 nH and 0.1 ohm on each supply and 1 nH on rf_in, with the 29 fF of the
* analog pad to its deep n-well, taken here to the die's ground. The board's Lg is given as
* lna_board with lbond = lbond_rf, so the loop inductance stays as in the unpackaged benches.
.param lbond_rf=1n lbond_vdd=2n lbond_vss=2n rbond_supply=0.1
.subckt lna_package pin rf_in vdd_board vdd vss
lbond_rf pin rf_in {lbond_rf}
cpad rf_in vss 29f
lbond_vdd vdd_board vdd_wire {lbond_vdd}
rbond_vdd vdd_wire vdd {rbond_supply}
lbond_vss vss vss_wire {lbond_vss}
rbond_vss vss_wire 0 {rbond_supply}
.ends lna_package
