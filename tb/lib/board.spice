* Parts around the core on the board and in the receiver

* MATCHING INDUCTORS
* Lg is a 0402-class part with Q 40 and Ls a bond-and-trace model with Q 8, both at 921 MHz.
* Their series resistances are w0*L/Q at that frequency. Ls of 1.8 nH and Lg of 25.5 nH center
* the match at tt, so the MIM and gm1 spread of the slow and fast corners stay inside -8 dB.
.param lg=25.5n ls=1.8n
.param rlg={2*3.14159265*921e6*lg/40} rls={2*3.14159265*921e6*ls/8}

.subckt lna_board port rf_in rf_src vss
llg port lgm {lg}
rlg lgm rf_in {rlg}
lls rf_src lsm {ls}
rls lsm vss {rls}
.ends lna_board

* MIXER LOAD
* The I and Q transconductors, with their drains held at 0.9 V as the mixer's switches would
.subckt mixer_load rf_out vss
xrep rf_out drain vss lna_replica
vdrain drain vss 0.9
.ends mixer_load
