.subckt lna_input_stage vdd vss rf_in rf_src g1 vbc out1 lp_r

* DC BLOCK AND GATE-SOURCE CAPACITOR
* Cdc is four 2 pF units, 8 pF, so the gate bias never sees the board. Bottom plates on rf_in
* keep their substrate capacitance off g1, where it would add to C_t.
xcdc1 g1 rf_in sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
xcdc2 g1 rf_in sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
xcdc3 g1 rf_in sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
xcdc4 g1 rf_in sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
* Cex tops the gate up to C_t near 1.1 pF, where Ls of 2.4 nH on the board centres Re(Zin) between ss_cold in lp
* and the fast corners in full mode.
* It is sized for the drawn core, whose wiring adds about 90 fF at g1 (17.5 um; 20.2 um on the schematic).
xcex g1 rf_src sky130_fd_pr__cap_mim_m3_1 w=17.5 l=17.5

* INPUT DEVICE AND CASCODE
* Diffusion strips are 0.29 um between fingers; with an even finger count the sources take both ends
* M1 carries 2.7 mA at tt for gm1 near 38 mS; 100 fingers of 3 um keep the gate resistance under 1 ohm
xm1 x1 g1 rf_src vss sky130_fd_pr__nfet_01v8 w=300 l=0.15 nf=100 ad=43.5 as=44.37 pd=29 ps=35.6
* M2 at half the width of M1 keeps the node x1 small and V_DS1 near 0.3 V
xm2 out1 vbc x1 vss sky130_fd_pr__nfet_01v8 w=150 l=0.15 nf=50 ad=21.75 as=22.62 pd=14.5 ps=20.6

* LOAD
* R1 is four 360 ohm segments of 5.73 um width in parallel, 90 ohm, so the stage gain 2*Gm*R1 is near 20 dB.
* In lp the PMOS opens two of them, and the doubled R1 holds out1's level and the stage gain at 7/12 of the current.
* At 120 um it adds about 15 ohm to its pair in full mode.
xr1a vdd out1 vss sky130_fd_pr__res_high_po w=5.73 l=5.06
xr1b vdd out1 vss sky130_fd_pr__res_high_po w=5.73 l=5.06
xr1c r1s out1 vss sky130_fd_pr__res_high_po w=5.73 l=5.06
xr1d r1s out1 vss sky130_fd_pr__res_high_po w=5.73 l=5.06
xsw1 r1s lp_r vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=0.15 nf=24 ad=17.4 as=18.85 pd=6.96 ps=17.54

.ends lna_input_stage
