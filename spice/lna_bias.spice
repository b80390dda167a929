.subckt lna_bias vdd vss en fc lp g1 vbc g2 gf vbn rf_out lp_r

* LEVEL RESTORE
* en, fc and lp arrive on vdd_dig and are squared up on vdd
xien_n en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.23 ps=1.23
xien_p en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
xier_n en_r en_b vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.23 ps=1.23
xier_p en_r en_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
xifb_n fc_b fc vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.23 ps=1.23
xifb_p fc_b fc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
xifr_n fc_r fc_b vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.23 ps=1.23
xifr_p fc_r fc_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
xilb_n lp_b lp vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.23 ps=1.23
xilb_p lp_b lp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
xilr_n lp_r lp_b vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.23 ps=1.23
xilr_p lp_r lp_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58

* BETA MULTIPLIER
* A PMOS unit is 16/1 um and carries Iref/10, about 4.5 uA at tt, with V_dsat near 0.07 V at ss_cold
xmp1 vp vp vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=1 nf=10 ad=23.2 as=27.84 pd=2.9 ps=35.48
xmp2 vn vp vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=1 nf=10 ad=23.2 as=27.84 pd=2.9 ps=35.48
* K = 4 as four separate copies of mn1, L 1 um for matching
xmn1 vn vn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=0.58 ps=11.16
xmn2a vp vn nrb vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=0.58 ps=11.16
xmn2b vp vn nrb vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=0.58 ps=11.16
xmn2c vp vn nrb vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=0.58 ps=11.16
xmn2d vp vn nrb vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=0.58 ps=11.16
* R_B of 1.94 kohm sets Iref near 45 uA at tt
xrb nrb vss vss sky130_fd_pr__res_high_po w=1.41 l=7.2

* START-UP
* The kick pulls vp to ground, never across to vn. A kick from vp to vn shorts the loop
* and holds it at about 8 % of its current at ss_cold.
xsu_pu st en_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1 ps=1
* A 1/10 copy of mn1 outpulls the 1.4 uA pull-up once Iref passes about a third of its value (tt)
xsu_sense st vn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
xsu_kick vp st vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58

* VB1
* Twelve units, 54 uA at tt, into a 1/50 cascoded copy of M1 and M2, so M1 carries about 2.6 mA
* (2.56 mA at tt in the op bench on the extracted core).
* No capacitor here, because g1 is charged from this branch while fc is high.
* In lp the six _hi units are cut off and M1 runs at half its current. At 7/12 the lp current reached
* 3.10 mA in one of the 30 mismatch samples, mostly through this 1/50 copy.
xpb1 vb1 vp vdd vdd sky130_fd_pr__pfet_01v8 w=96 l=1 nf=6 ad=13.92 as=18.56 pd=1.74 ps=34.32
xpb1_hi vb1_hi vp vdd vdd sky130_fd_pr__pfet_01v8 w=96 l=1 nf=6 ad=13.92 as=18.56 pd=1.74 ps=34.32
* Each PMOS switch sits between its units and the node and is on with lp_r low. Off, it leaves the
* units' drains at vdd with no current; on, it takes only the units' own headroom.
xsw_vb1 vb1 lp_r vb1_hi vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58
xm2r vb1 vbc x1r vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=3.58 ps=3.58
xm1r x1r vb1 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=0.58 ps=7.16
* Rb1 of 110 kohm adds F - 1 of about 0.005
xrb1 vb1 g1 vss sky130_fd_pr__res_high_po w=0.35 l=110

* VBC
* A copy of M2 over 5.3 kohm puts V_DS1 near 0.3 V at tt and 0.22 V at ss_cold
xpbc vbc vp vdd vdd sky130_fd_pr__pfet_01v8 w=192 l=1 nf=12 ad=27.84 as=32.48 pd=3.48 ps=36.06
xm2c vbc vbc xc vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=3.58 ps=3.58
xrc xc vss vss sky130_fd_pr__res_high_po w=1.41 l=22
xcbc vbc vss sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47

* VB2
* Twenty-five units into a 1/20 copy of M3, one finger of M3's 2.4 um width so that the two match.
* Four stay on in lp, where R3 doubles and stage 2 still gains more than in full mode.
xpb2 vb2 vp vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=1 nf=4 ad=9.28 as=13.92 pd=1.16 ps=33.74
xpb2_hi vb2_hi vp vdd vdd sky130_fd_pr__pfet_01v8 w=336 l=1 nf=21 ad=48.72 as=48.72 pd=6.09 ps=6.09
xsw_vb2 vb2 lp_r vb2_hi vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58
xm3r vb2 vb2 s3r vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 nf=1 ad=0.696 as=0.696 pd=2.98 ps=2.98
* Five units of M3's degeneration in series, twenty times its resistance, so the copy keeps the 1:20 ratio
xrs3ra s3r s3r1 vss sky130_fd_pr__res_high_po w=5.73 l=2
xrs3rb s3r1 s3r2 vss sky130_fd_pr__res_high_po w=5.73 l=2
xrs3rc s3r2 s3r3 vss sky130_fd_pr__res_high_po w=5.73 l=2
xrs3rd s3r3 s3r4 vss sky130_fd_pr__res_high_po w=5.73 l=2
xrs3re s3r4 vss vss sky130_fd_pr__res_high_po w=5.73 l=2
* Rb2 of 4.9 kohm shunts the 2 MHz beat of two tones that stage 1 puts on g2 through Cc2. At 52 kohm
* the beat passed to M3 and mixed back into band, which cost 1.3 dB of IIP3.
xrb2 vb2 g2 vss sky130_fd_pr__res_high_po w=0.35 l=4

* VBF
* Five units into a 1/40 copy of M4 stacked on half a transconductor, so rf_out sits at the
* transconductor gate bias. The copy of M4 has its body on its source like M4 (isolated p-well),
* which keeps vbf near 1.47 V at ss_cold and leaves this PMOS 0.15 V of V_SD.
* Two stay on in lp, as the follower keeps 4/10, so rf_out moves little between modes.
xpbf vbf vp vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=1 nf=2 ad=4.64 as=9.28 pd=0.58 ps=33.16
xpbf_hi vbf_hi vp vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=1 nf=3 ad=6.96 as=6.96 pd=0.87 ps=0.87
xsw_vbf vbf lp_r vbf_hi vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58
xm4r vbf vbf vtc vtc sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=0.58 ps=7.16
xmtr vtc vtc vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=8 ad=3.48 as=4.35 pd=2.32 ps=7.9
xrbf vbf gf vss sky130_fd_pr__res_high_po w=0.35 l=55

* VBN
* Ten units into a 1/20 copy of M5, so the follower runs at about 0.9 mA. Four stay on in lp,
* because the follower's noise at rf_out grows faster than its current falls and sets the NF there.
xpbn vbn vp vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=1 nf=4 ad=9.28 as=13.92 pd=1.16 ps=33.74
xpbn_hi vbn_hi vp vdd vdd sky130_fd_pr__pfet_01v8 w=96 l=1 nf=6 ad=13.92 as=18.56 pd=1.74 ps=34.32
xsw_vbn vbn lp_r vbn_hi vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58
xm5r vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=3.58 ps=3.58
xcbn vbn vss sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47

* FAST CHARGE
* The NMOS across Rb1 sits in an isolated p-well tied to vb1. With its body on vss it was
* 46 kohm at ss_cold, and g1 lagged vb1 by 8 mV when fc fell. It has no PMOS beside it, because
* a PMOS with its well on vdd rests the full supply from its gate or its well to g1 in power-down.
xtg1n vb1 fc_r g1 vb1 sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16
* g2 has no gate, as Rb2 of 4.9 kohm with Cc2 settles in about 15 ns. The PMOS that was there rested
* vdd - g2 from its gate to g2 (1.03 V in lp at tt), and the lp input rating fell to -16 dBm on it.
* gf sits near 1.4 V, where the PMOS carries the charge
xtgfn vbf fc_r gf vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58
xtgfp vbf fc_b gf vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=4.58 ps=4.58

* POWER-DOWN
* L 0.5 um switches keep their own leakage low at ff_hot
xpd_vp vp en_r vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
xpd_vn vn en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
xpd_st st en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
* g1 has no switch of its own and follows the grounded vb1 through Rb1, so no gate on g1 rests at the supply
xpd_vb1 vb1 en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
xpd_vbc vbc en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
xpd_vb2 vb2 en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
xpd_g2 g2 en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
xpd_vbf vbf en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
xpd_vtc vtc en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
xpd_gf gf en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
xpd_vbn vbn en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
* rf_out low turns the mixer transconductors off too
xpd_out rf_out en_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58

.ends lna_bias
