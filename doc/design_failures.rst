Design failures
===============

Each note gives what failed, in which run, its cause and the fix. The runs are ``signoff sim signoff/fogwake.toml BENCH --corner CORNER`` on the schematic.

Follower stack out of headroom at ss_cold
-----------------------------------------

With M4 at 90 um and its body on vss, the op analysis at ss_cold put vbf at 1.59 V on a 1.62 V supply. The PMOS source of the vbf stack had 33 mV of V_SD and delivered 11 uA of its 19 uA. The body effect of M4 and of its copy, at a source near 0.7 V, added about 0.15 V to each gate-source drop.

We widened M4 to 240 um at about 4 uA/um, tied the bodies of M4 and of its copy to their sources in an isolated p-well, and raised Ccf to 1.5 pF. vbf is now 1.47 V at ss_cold with 0.15 V of V_SD, and 56 mV above V_dsat at the crossing with low passives.

Start-up kick held the loop at 8 percent
----------------------------------------

The first start-up device pulled current from vp into vn. In the startup bench at ss_cold the beta multiplier then settled at 5 mV across R_B against 63.5 mV in the running state, with the kick still on and its own drain and source both at 0.59 V. The kick had become a short between the two loop nodes, which made a stable low state. settle_us read 8 us because the final current was 92 percent below the running state of the op analysis, which is the check added for R10.

The kick now pulls vp to vss. The sense device is a 1/10 copy of mn1 against a pull-up of 1.4 uA at tt, so the kick lets go once the reference passes about a third of its value. settle_us is 0.10 us at ss_cold and 0.084 us at tt.

Start-up let go early and settled slowly
----------------------------------------

Before the fix above, the sense device was a 1/5 copy of mn1 against a pull-up of L 20 um, which is weaker than the present one. At ss_cold it turned the kick off with the reference at about a tenth of its running value, and the loop then charged the PMOS gates on vp (about 9 pF by their area) by itself. settle_us was 0.47 us at tt and 1.05 us at ss_cold, later than the earliest fall of fc at 0.81 us.

Fast-charge gate across Rb1 too weak at ss_cold
-----------------------------------------------

The wake bench at ss_cold gave a gain error of 0.44 dB, with g1 8.1 mV below vb1 when fc fell and 3.8 mV below at 1.9 us. The gate across Rb1 sits at about 0.83 V. There the PMOS with its body on vdd was off (3.6 MOhm) and the NMOS with its body on vss had 46 kOhm, so g1 followed vb1 with a time constant of about 0.4 us.

The NMOS of that gate now sits in an isolated p-well tied to vb1, which brings it to 2.1 kOhm at ss_cold. The gain error at ss_cold is 0.015 dB and g1 is within 0.03 mV of vb1 when fc falls.

Input match off at the slow corners
-----------------------------------

With Ls of 1.5 nH and Lg of 29 nH, S11 was -12.0 dB at tt, -7.4 dB at ss_cold and -7.8 dB at ss_hot. At tt the input was 38 + j17 ohm, so the resonance sat below the band. The high MIM corner and the lower gm1 at ss moved it to 32 + j30 ohm.

We set Ls to 1.8 nH, which raises the real part, and Lg to 25.5 nH, which centres the resonance at tt. S11 is now -20.4 dB at tt and no worse than -13.5 dB at any corner. The stage-1 gain fell by about 0.4 dB.

Startup bench began from the op analysis
----------------------------------------

The first startup deck ran its transient with uic after the op analysis. ngspice kept the op solution as the initial state, so the reference current was already at its running value at t = 0 while the supply source read 0 V. The transient now starts from its own operating point, where every source is at zero.

Wake bench aborted at ready
---------------------------

With a 40 ps step the wake bench stopped at 1.9755 us with a timestep too small. The sequencer's output event follows a clock crossing by exactly 2 ns (the input bridge and the cosimulation delay), which is 50 steps of 40 ps, so the analog step landed a hair before the event. The step was made 37 ps, which does not divide 2 ns, and is now 43 ps, which does not divide it either and is under a 25th of a period.

Drift case read 0.91 dB for a 1 dB step
---------------------------------------

When the running copy moved to its own 0.3 us run, its two windows (from 0.1 and 0.2 us) became adjacent. The drift case of tests/test_wake_measure.py still put its second gain step 10 ns before the later window, which is inside the earlier one, and read 0.906 dB for a planted 1 dB. The second step now falls in the 0.1 ns between the two windows, and the case reads 1.000 dB for either sign.

Bias residues read as instants
------------------------------

The wake bench printed v(g1) - v(vb1) and v(gf) - v(vbf) at single instants. Both nodes carry the 921 MHz tone, so a single reading mixed part of its swing with the offset. Each residue is now the mean over the eight whole tone periods that end at its instant.

Supply loop through the bond wires
----------------------------------

The sp_package bench puts 2 nH and 0.1 ohm on each supply. With the plain 20 pF MIM bypass mu fell to 0.014 near 560 MHz at tt, with port 2 on the die's ground. The bypass and the 4 nH of the two wires rang, and out1 and out2 follow vdd through R1 and R3, so the two stages closed a loop through the supply.

We swept an ideal series leg first (R from 5 to 25 ohm, C from 20 to 60 pF, with and without plain MIM beside it). Any plain MIM left in parallel brought the ring back, and a single leg of 20 pF with 20 to 25 ohm gave mu of 1.66 or more. Each bypass unit now has its own 240 ohm res_high_po in series, so the area is unchanged. mu_package is 1.86 or more at every corner on the schematic.

Supply loop through the ground bond
-----------------------------------

The damped bypass kept mu_package above 1.6 with 2 nH bonds, but the loop was still there. On the extracted core with 3 nH on both supplies mu fell to 0.82 near 600 MHz at ff_cold, with 3 nH on vss alone to 1.13, and 2 nH on both lifted S21 by 2.2 dB at tt against 0.01 nH bonds. We found the path with a scratch copy of the sp_package deck on the extracted netlist, taking one part of stage 1 at a time off the die's vss and onto the board's ground, with 3 nH on both supplies at ff_cold. M1's body alone raised mu to 1.34, vbc's MIM alone to 1.34, the pad's 29 fF to 1.00, and the wiring of g1, rf_src, x1, rf_in and out1 to the substrate to 1.71. All four together gave 2.46. So stage 1 sees the die's vss through every capacitance it has to the substrate, and the later stages' signal currents, which return through the vss bond, move that vss.

A separate ground pin for stage 1 did not help in the same deck: with its own 3 nH bond and no current of its own, mu went negative near 3 GHz, because M1's body and the cascode's gate then sit on an inductor. Filtering only R1's rail or only the later stages' rail left 0.8 to 1.7 dB of S21 peaking with 2 nH bonds.

The loads and the follower's drain now share one inner rail, vdd_rf, fed from vdd through eight 186 ohm res_high_po segments (23 ohm) and held to vss by twenty 2 pF MIM units in place of the damped bypass. Each stage's signal current circulates through that MIM on the die, and only stage 1's current, which leaves through Ls, crosses a bond. The feed resistor also damps the MIM against the bonds, so it needs no leg of its own. In the scratch deck at ff_cold, 12 ohm of feed gave mu 0.75 with 3 nH on both supplies, 15 ohm 1.22 and 23 ohm 2.16. Before M3 was resized the rail dropped 0.11 V at tt and cost 0.27 dB of gain there, most of it in stage 2 (the ac bench's stage 2 went from 4.39 to 4.14 dB), and the same scratch deck with the feed at 1 mohm gave back S21 to within 0.01 dB. With M3 at 2.3 mA the drop is about 0.14 V. The rows behind the package are in the datasheet.

IIP3 held by the beat of the two tones
--------------------------------------

Degenerating M3 by 25 ohm took 2.7 dB of gain but moved IIP3 only from -17.6 to -16.7 dBm, and a narrower M3 at higher overdrive did no better. Fourier amplitudes at each node of the iip3 bench showed why. Stage 1 puts its 2 MHz beat and its second harmonic on out1 at about -30 dBc, and Cc2 passed both to g2, where M3 mixed them with the tones back into 918 and 924 MHz. Degeneration lowers that second-order term only slowly.

Rb2 at 4.9 kohm, down from 52 kohm, shunts the beat at g2 by 9 dB and gave 1.3 dB. The rest came from more degeneration (47 ohm) with a larger load (220 ohm), which keeps gain. The second harmonic still reaches M3, which holds IIP3 at -14.1 dBm.

Two channel drops shorted at assembly
-------------------------------------

The first assembly of the core failed LVS twice, with each block clean and matched on its own. The rf_out drop of the follower rose at the same x as the bias's gf drop fell, and the two met2 runs overlapped between their tracks, which put Ccf's top plate on rf_out. The layout script now orders the channel tracks so that a rising drop always takes a lower track than any falling drop above it, and refuses a loop. Then vdd and g1 merged, because the signal row's vdd bar was carried left onto the strap across the via landing of the input stage's g1 pin. The row now reaches the supply straps from its right end only.

Input match moved by the drawn gate wiring
------------------------------------------

On the first extracted core S11 was -13.2 dB at tt and -8.3 dB at ss_cold, against -20.3 dB and -13.7 dB on the schematic, and NF at ss_hot rose from 3.36 dB to 4.07 dB. The extraction puts about 37 fF from g1 to ground and 55 fF from g1 to rf_src (36.6 fF of it the plate-to-plate term beside Cex) on the gate, so C_t grew by 8 percent and the resonance fell below the band. We swept Cex on the extracted core at ff_cold, ss_cold and ss_hot: 18.0 um gave a worst S11 of -12.5 dB, 17.5 um -13.0 dB and 17.0 um -11.8 dB. Cex is now 17.5 um. The schematic alone is therefore no longer centred, and its figures are not the ones signed off.

Noise source read at 317 K
--------------------------

Lg's loss, 3.69 ohm at 300 K in series with the 50 ohm source at 290 K, is 0.0764 of F - 1 by definition, and the model gave that, while the noise bench at tt on the schematic gave 0.0699. The bench held the source resistor at 290 K with ``temp=16.85`` on the instance. A two-resistor deck showed that ngspice-45 takes a resistor's noise temperature as its instance temp plus 300.15 K, whatever the circuit temperature, so the source sat at 317 K at every corner and every NF read low by the ratio 317/290 on F - 1. The noise, sp_package and model benches now make the source noiseless and take F = 1 + v_n^2 / (4 k T0 Rs), with v_n the noise referred to the source's open-circuit voltage (ngspice's inoise_spectrum) and T0 290 K. noise_post.py takes each device's share against that same 290 K source. On the extracted core NF at ss_hot is now 3.48 dB where it read 3.27 dB, and 2.52 dB at tt where it read 2.36 dB. Earlier NF figures in this folder (R5, R13, R14 and R22 of the review table, and the notes above) were read with the 317 K source.

Model gain 0.5 dB high at tt
----------------------------

The first model, with each device as gm, gds, gmb and its capacitances, read 21.45 dB at tt against 20.92 dB on the extracted core. Against the schematic's own stage figures, stage 2 was 0.23 dB high because the degenerated drain current left out gds3 times the source's swing, and stage 1 was high because x1 swings by 1.5 V, so M1's gds feeds back about 9 percent of its current, and BSIM4's charge partition gives a source current that a plain Cgs does not. Stage 2 now carries the gds3 term, and M1, M2 and M3 enter as their terminal admittances measured over the band at their operating points (tb/model/device_noise.sp). The schematic model then agrees with the schematic's ac run within 0.01 dB at tt and 0.02 dB at ss_cold.

Model and extraction apart at the slow corners
----------------------------------------------

With those admittances the model stays within 0.11 dB of the extracted core at tt and the fast corners but 0.39 dB at ss_cold. The stage 1 gain drops 0.69 dB from schematic to extraction at ss_cold and only 0.10 dB at tt. The extraction draws M1 as 100 devices of 3 um, while the schematic has one device of 300 um with nf=100, and the kit's card scales its corner threshold shift with the instance width (a 7/w term in delvto). At a fixed bias at ss_cold the 100 single fingers carry 10 percent less current than the one device of nf=100 (0.345 against 0.382 mA with 0.75 V on the gate and 0.25 V on the drain), and they are the same at tt. The model takes its device data from the schematic, as it must once the core is flat, so this difference stays in its error. It is inside the 0.5 dB of model_gain at every corner.

Power-down gates on g1 at the full supply
-----------------------------------------

In power-down the pull-down on g1 had its gate at en_b with its drain on g1, and the PMOS of the fast-charge gate across Rb1 had its gate at fc_b with its source on g1. Both rested the full supply from gate to g1 at every corner. The pd_rest bench on that core read 1.0 of the supply at all five corners, and the overload bench found the powered-down input rating at -17.5 dBm at tt and at or below -30 dBm at ff_cold and ff_hot, set by those two pairs. Active at the fast corners, the same PMOS set the input rating at -5.8 dBm (ff_cold), ahead of M1.

The pull-down on g1 is gone, and g1 now follows vb1, which its own switch grounds, through Rb1. The PMOS across Rb1 is gone too, because it was nearly off near 0.7 V and its well on vdd rests the full supply against g1 whatever its gate does. The NMOS in its isolated p-well carries the fast charge alone, and the wake bench gives g1 within 0.04 mV of vb1 when fc falls at ss_cold. pd_rest now reads at most 0.035 of the supply (ff_hot, M1's gate against x1).

Low-power mode by R_B alone lost the match at ss_cold
-----------------------------------------------------

The first low-power circuit raised R_B by a switched series segment (and the vbc resistor with it) and doubled R1, as the plan first suggested. The runs were on the full-mode extraction with the new devices added unwired (``signoff sim`` with low_power=1). With R_B 1.5 times larger the supply current at tt was 3.40 mA, above the 3.0 mA target. At 2.7 times the R_B segment it was 2.95 mA, S11 was -8.25 dB at ss_cold and NF 3.91 dB at ss_hot. The constant-gm loop sits deeper in moderate inversion at the lower current, so the current spread grows: at ss_cold it fell to 2.02 mA and M1 to 0.83 mA, and Re(Zin) with it.

The reference now stays as it is in full mode, and lp cuts off mirror units instead, so every corner keeps the full mode's spread and V_DS1, and the start-up is unchanged.

Low-power mode with the follower starved
----------------------------------------

The first cut of mirror units kept half of M1 and cut M3 to 7/25 and the follower to 3/10. The supply current was 2.66 mA at tt, but NF at ss_hot was 4.32 dB. The noise breakdown at 921 MHz put 28 percent of the output noise in the sink M5, 24 percent in the follower M4 and 17 percent in M3, against 27 percent in M1. The follower's output noise rises faster than its current falls (the sink's noise current grows as its gm, and the follower's output impedance as 1/gm4).

The follower then kept half its current, R3 doubled with R1 so that stage 2 gains more in lp than in full mode, and M3 dropped to 4/25, with M1 at 7/12. With the same added-device netlist the supply current was 2.73 mA at tt, NF 3.53 dB at ss_hot and S11 -9.54 dB at ss_cold.

Low-power current over the mismatch samples
-------------------------------------------

With M1 at 7/12, M3 at 4/25 and the follower at 4/10, the drawn core drew 2.62 mA at tt in lp, but one of the 30 mismatch samples of the idd bench drew 3.10 mA (``signoff run signoff/fogwake.toml`` at a0220f9, row idd_lp_mismatch, values from 2.25 to 3.10 mA). In lp the branch currents sit deeper in moderate inversion, where gm/I is higher, so the Vt mismatch of the small copies (M1's 1/50 copy of 6 um, M3's of 2.4 um) moves them further than in full mode. On the added-device netlist the spread of M1's current over the samples was 6.7 percent (one sigma), against 4.8 for the follower's.

M1 now runs at half its current in lp (six of the twelve vb1 units switched). On the drawn core with one unit moved in its extraction, the samples then ran from 2.07 to 2.85 mA, with NF 4.31 dB at ss_hot and S11 -8.42 dB behind the package at ss_cold, both inside their rows. Cutting the follower or M3 further costs more NF for each milliampere.

A PMOS gate on g2 set the lp input rating
-----------------------------------------

The overload bench in lp on the schematic gave an active input rating of -16.2 dBm against -2.4 dBm in full mode. The PMOS of the fast-charge gate across Rb2 had its gate at fc_b, the supply, while g2 rests at 0.77 V in lp (1.03 V in full mode), so its gate-source pair rested at 1.03 V and any swing on g2 took it past 1.98 V.

Rb2 has been 4.9 kohm since the intercept work, and with Cc2 it settles g2 in about 15 ns, so g2 needs no fast-charge gate. Both devices of that gate are gone. Without them, and with M1 still at 7/12 in lp, the wake bench on the extracted core gave a gain error of 0.0074 dB at ss_cold and 0.0094 dB at ff_cold in full mode and 0.014 dB at tt in lp, and the overload bench at tt gave ratings of -2.32 dBm active, -2.35 dBm active in lp and -1.51 dBm powered down.
