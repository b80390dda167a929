Design review
=============

The plan was reviewed before design work by working concrete cases through it. Each fault found is kept here with the run that covers it. R1 to R11 give results from the schematic with estimated wire loads, in the whole run ``signoff run signoff/fogwake.toml`` of that time, unless a row names another run. R10 and R11 came from a second reading of the plan against the specification. R12 to R18 came from a review of the first landing and R19 to R23 from a reading of the package, linearity, layout and model plans. R24 to R29 came from running the drawn core behind bond wires, at large inputs, through its sequencer and on a loaded machine, R30 to R35 from a reading of the plan's package, linearity, ratings, low-power and views sections and from runs with the board parts moved, R36 to R39 from a review of the supply-loop landing, R40 to R44 from a reading of the layout-and-views, ratings and low-power work before it began, and R45 from the overload bench in lp. Each names its own run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 24 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - R1
     - A wake error that settles from below prints a negative figure, and a row with only a maximum fails a figure met by being negative. The same holds for the model's gain error.
     - blocks wake and model_gain
     - gain_error_db is the magnitude of window minus steady gain
     - tests/test_wake_measure.py steps a synthetic 921 MHz tone by +0.5 dB and by -0.5 dB. Both print 0.5 dB (pass). The model bench's gain_error_db is the largest magnitude of model less transistors across the band; tests/test_model.py checks it with the larger difference of either sign in either order (pass).
   * - R2
     - g1 is charged through the fc switch by the vb1 branch current. With a capacitor on vb1 and N = 120 it is 46 mV short at 1.9 us at ss_cold.
     - blocks wake at ss_cold
     - no capacitor on vb1, a 1/50 copy of M1, charge rule on the vb1 current
     - wake bench, g1 - vb1 as a mean over eight tone periods: tt 0.002 mV at fc fall and -0.18 mV at 1.9 us, ss_cold 0.030 mV and -0.13 mV (pass). The first circuit missed this at ss_cold, see the note on the fast-charge gate.
   * - R3
     - An NMOS switch across Rbf stops conducting near 0.8 V, while gf must reach about 1.4 V.
     - costs margin
     - transmission gates across Rb1, Rb2 and Rbf on fc and fc_b restored on vdd; since R45 g2 has none, as Rb2 is 4.9 kohm
     - wake bench, gf - vbf: tt -0.043 mV at fc fall and -0.018 mV at ready, ss_cold -0.038 mV and -0.001 mV (pass)
   * - R4
     - The gain budget left out the Cc2 and Ccf dividers, the Lg and Ls losses and the follower's body effect.
     - costs margin, blocks model_gain if the model uses the budget
     - Cc2 and Ccf sized against their gate loads, R1 at 90 ohm, the model to take each transfer from block runs
     - ac bench: v(g2)/v(out1) is -0.64 dB at tt and -0.77 dB at ff_cold; v(rf_out)/v(out2) is -0.95 dB at tt and -0.92 dB at ff_cold, because M4 now has its body on its source. Gain 23.71 dB at tt. The model bench computes each transfer from block runs: at tt on the extracted core (``make signoff``) stage 1 18.49 dB, Cc2 divider -0.61 dB, stage 2 4.37 dB, Ccf divider and follower -1.17 dB, against 18.40, -0.63, 4.39 and -1.19 dB from the ac bench.
   * - R5
     - The M1 noise term carried a factor of 2, and the stage-2 term left out the Cc2 divider and the load's own noise.
     - wrong terms for the model
     - both terms corrected in the plan
     - noise bench at tt, F - 1 at 921 MHz per device: M1 0.141 (plan 0.08; this is channel noise only, see R15), M3 and R3 0.136 (plan 0.13), Lg and Ls losses 0.089 (plan 0.11), R1 0.096 (plan 0.07), M4 and M5 0.055 (plan 0.03), M2 0.010 (plan 0.03), Rb1 0.003 (plan 0.005). Total 0.533, NF 1.86 dB (plan 0.51, 1.8 dB). Cdc, wire and gate resistance make no noise in simulation. These shares were read with the source at 317 K; the model's terms against the shares with the source at 290 K are under R15.
   * - R6
     - M1 with long fingers contacted at one end has about 9 ohm of gate resistance, which no simulation sees.
     - costs margin on silicon
     - fingers of 3 um contacted at both ends
     - M1 is 100 fingers of 3 um in spice/lna_input_stage.spice, drawn contacted at both ends. The model bench counts M1's fingers in the extracted core (100 of 3 um) and takes the poly sheet resistance from the kit's Magic tech file (48.2 ohm/sq): 0.80 ohm, F - 1 of 0.0125 at tt, 0.05 dB of NF. ``make signoff``: the model's NF is 2.50 dB at tt and 3.33 dB at ss_hot with the term, held by the own row nf_model (at most 4.5 dB, pass). The planted fault r3_decimal_slip is caught by that row. A finger-count slip on M1 itself (nf=10, 80 ohm) was tried first and could not be drawn: the input stage's floorplan assumes M1 longer than M2, and the drawing with ten fingers of 30 um shorted g1 to rf_in in LVS.
   * - R7
     - The extracted wake bench over 5.1 us of tone is close to the CI time-out.
     - risks CI
     - en at 0.1 us, a steady copy in place of a late window, a step of 37 ps (43 ps since R29), only the needed nodes saved
     - wake bench at tt on the schematic: 58 s for 2.1 us with a waking and a running copy. On the extracted core, in ``make signoff``: 509 s at tt and 554 s at ss_cold, with the other corners and benches sharing the 8 cores. The whole of ``make signoff`` takes 10.8 min.
   * - R8
     - At the crossing of ss, -40 C and 1.62 V with low resistors the PMOS source under the vbf stack falls out of saturation.
     - costs margin at a crossing
     - every PMOS source at 0.12 V or less V_dsat at ss_cold, the follower stack on body-tied devices
     - ``make crossing``: at ss_cold with low passives the vbf source has V_SD - V_dsat of 56 mV with V_dsat 83 mV, and rf_out sits 4.9 mV above the transconductor copy's gate. Every other PMOS source has over 390 mV (pass). At ss_cold its V_dsat is 71 mV.
   * - R9
     - Under a constant-gm bias the current goes as 1/(mu R_B^2), so ff_hot draws far more than tt.
     - cosmetic
     - per-corner current table, gm1 and the match checked at ss_cold
     - ``make idd-corners``: 5.03 mA at tt, 3.40 mA at ss_cold, 4.57 mA at ss_hot, 5.37 mA at ff_cold and 7.29 mA at ff_hot. Only the tt figure is held to 7.5 mA. The whole run gives S11 of -13.71 dB at ss_cold (pass).
   * - R10
     - A start-up branch that lets go early leaves the loop at a few percent of its current. The current is then steady and settle_us passes, although the amplifier is dead.
     - blocks bias_start_mismatch
     - startup_post takes settle_us as the later of settling to its own value at 8 us and to the running-state value of the same sample, solved by an op analysis from a nodeset
     - tests/test_startup_measure.py plants a waveform stuck at 30 % and at 150 % of the running value; both give 8 us (pass). The first start-up circuit did stick at 8 % at ss_cold and was caught this way, see the start-up note. The case is kept as the rows bias_running_state and bias_running_state_mismatch of signoff/fogwake.toml (final current within 2 % of the running state): at most 0.006 % at every corner and over the 30 samples (pass).
   * - R11
     - Steady gain taken from 3.0 to 3.1 us after en is still moving while g1 decays through Rb1, so part of a wake error is hidden.
     - blocks wake
     - gain_steady_db comes from a second copy in the same transient that starts from its operating point with en high and fc low, compared in the same 1.9 to 2.0 us window
     - wake bench: the steady copy moves 0.002 dB between its 0.9 us and 1.9 us windows at tt and at most 0.007 dB (ss_hot), against the row wake_steady_drift of signoff/fogwake.toml (at most 0.1 dB). tests/test_wake_measure.py checks the drift figure in both directions (pass).

   * - R12
     - With 2 nH and 0.1 ohm bond wires on vdd and vss the plain 20 pF MIM bypass rang near the band. The resistive loads make vdd a signal node, so stages 1 and 2 closed a loop through it.
     - blocks stability on silicon
     - each of the ten 2 pF bypass units sits behind its own 240 ohm res_high_po, one 20 pF leg with 24 ohm in series
     - sp_package bench (port 2 on the die's ground, as the mixer sees rf_out), own row mu_package of at least 1 at every corner. Before the fix mu was 0.014 near 560 MHz at tt. After it, in the whole run on the schematic: 2.16 at tt, 1.86 at ss_cold and ss_hot, 2.50 at ff_cold and 2.63 at ff_hot (pass). A sweep of series R from 5 to 25 ohm and of leg size from 20 to 60 pF is in the note on the supply loop.
   * - R13
     - The benches put Lg straight onto rf_in, without the pad and the bond wire.
     - costs margin
     - the package bench carries 1 nH on rf_in, the pad's 29 fF and the board's Lg less 1 nH
     - sp_package bench on the extracted core (``signoff sim signoff/fogwake.toml sp_package`` at each corner, after Cex was resized): S11 -9.9 dB at tt, -9.9 dB at ss_cold, -10.4 dB at ss_hot, -7.6 dB at ff_cold and -7.9 dB at ff_hot; S21 12.1 to 17.0 dB and NF 1.44 to 3.00 dB. Behind the package the fast corners sit above -8 dB, because the pad's 29 fF moves the match; no row holds these figures, and they are printed for the datasheet. On the schematic with wire estimates, before the layout, S11 was -14.4 dB at tt and -9.9 dB at ff_cold.
   * - R14
     - Two tones at 920 and 922 MHz gave IIP3 near -17 dBm at tt, 7 dB short of the -10 dBm stretch row, with 9.7 dB of gain above the 14 dB row.
     - misses a stretch row
     - M3 degenerated by 47 ohm with a 220 ohm load, Rb2 at 4.9 kohm
     - iip3 bench at tt (two levels, -50 and -40 dBm per tone; tests/test_iip3_measure.py). Attempts on the schematic, each with ``signoff sim`` at tt, ss_cold and ss_hot: (1) 25 ohm degeneration, 140 ohm load: -16.7 dBm, gain 19.8 dB (ss_cold 18.6), NF 3.28 dB at ss_hot. (2) M3 at 60 and 40 um without degeneration: -17.5 and -17.1 dBm. (3) Rb2 cut from 52 to 4.9 kohm: -15.3 dBm. (4) 47 ohm with 220 ohm: -14.1 dBm, gain 21.0 dB (ss_cold 19.9, worst mismatch sample 20.2), NF 3.36 dB at ss_hot (kept). (5) 61 ohm with 275 ohm: -13.3 dBm but NF 3.45 dB at ss_hot, too close to its 3.5 dB bound. R1 at 64 ohm gave -14.8 dBm with NF 4.40 dB at ss_hot. The stretch row stays unmet: -14.08 dBm on the schematic and -14.37 dBm on the extracted core (``make signoff``), see the note on the two-tone beat. ``make iip3-corners`` on the extracted core: -14.37 dBm at tt, -16.10 at ss_cold, -14.13 at ss_hot, -14.78 at ff_cold and -12.31 at ff_hot, with the IM3 slope between 2.999 and 3.015 and at least 14.3 dB between the upper level and P1dB. Then, extracted at tt with the intercept by stage (the total is set where it first falls): (6) 21 vb2 units (M3 near 1.9 mA), M3 at 60 um in 20 fingers with a 3 um one-finger copy: -9.24 dBm (out2 -8.83), gain 21.14 dB at ss_cold, NF 3.22 dB at ss_hot, idd 5.90 mA. (7) as (6) with 13 vb1 units, M1 at 8 percent more current, on the schematic: -9.14 dBm, idd 6.11 mA, and no gain in the intercept for the current. (8) 25 vb2 units and M3 at 48 um with a 2.4 um copy: -7.67 dBm (out1 -1.69, out2 -7.11), gain 20.97 dB at ss_cold, NF 3.30 dB at ss_hot, idd 5.90 mA (kept). Attempts (6) to (8) ran before the rail of R24; with it, (8) gives -8.12 dBm, see R28.
   * - R15
     - This table said that M1's 0.141 share of F - 1 holds the card's induced gate noise. The cards use tnoimod = 1, which has no gate current noise rising with frequency.
     - wrong claim
     - R5 now says channel noise only
     - Nothing in the simulated NF shows induced gate noise. The model bench computes it with delta = 2 gamma, gamma measured from M1's drain noise at its operating point (1.82 against gd0 at tt), and c = -0.395j in its current directions, a sign that tests/test_model.py pins by the optimum source admittance of van der Ziel's model. ``make signoff``: NF with and without the term is 2.50 and 2.46 dB at tt, 3.33 and 3.27 dB at ss_hot, 1.83 and 1.81 dB at ff_cold. The term is small because Cex makes most of C_t, so the source's Q is set by more than M1's own Cgs. Against the noise bench's per-device shares at tt on the schematic (F - 1 at 921 MHz, source at 290 K, the schematic noise run of ``make datasheet``), model first: M1 channel 0.147 and 0.145, M3 0.126 and 0.122, R1 0.099 and 0.098, R3 0.092 and 0.086, Rs3 0.086 and 0.080, Lg 0.076 and 0.076, M4 0.042 and 0.062, M5 0.030 and 0.044, Ls 0.025 and 0.025, M2 0.008 and 0.009, Rb1 0.004 and 0.003, Rb2 0.002 and 0.001; in all 0.738 and 0.755. The model's follower terms are a third low, and it adds gate resistance 0.016 and induced gate noise 0.002, which the bench cannot see.
   * - R16
     - vb1 has no capacitor, and the edge of en_b kicks it below ground when en rises.
     - cosmetic on the schematic
     - none while no row moves
     - wake bench prints vb1_min_v, the least v(vb1) after en (tests/test_wake_measure.py, both orders of two dips). Whole run on the schematic: -0.36 V at tt, -0.33 V at ss_cold, -0.26 V at ss_hot, -0.50 V at ff_cold and -0.39 V at ff_hot, for a few ns. The wake error stays at most 0.009 dB at every corner.
   * - R17
     - ``signoff run`` by itself failed 12 items: the posts need the Python environment and the wake bench the compiled sequencer.
     - cosmetic
     - the README runs the sign-off through ``make signoff``
     - README, run from a fresh clone in CI through ``make test``.
   * - R18
     - The planted fault's patch applied only with fuzz.
     - risks the fault check
     - the patch is made again against the current file
     - tests/test_fault_patches.py runs ``patch --dry-run -F0`` on every planted fault (pass).
   * - R19
     - Once the core is drawn, every row runs one flat extracted netlist, so a model built on the leaf schematics misses the layout's losses.
     - blocks model_gain after layout
     - device data from the leaf schematics, which stay listed as cells, and each RF net's capacitance from the extracted netlist
     - model bench in ``make signoff``: device data and terminal admittances from op, noise and ac runs of the leaf schematics, wiring capacitance of g1, rf_in, rf_src, x1, out1, g2, s3, out2, gf and rf_out from the extracted core in $SIGNOFF_NETLIST (couplings across Cdc, Cex, Cc2, Ccf and M4's gate-source added to those parts), and the whole amplifier's ac and noise on the extracted core. The bench names each source on its log. model_gain: 0.11 dB at tt, 0.39 dB at ss_cold, 0.32 dB at ss_hot, 0.11 dB at ff_cold and 0.09 dB at ff_hot (pass). The slow corners carry most of the error, see the note on the model and extraction.
   * - R20
     - A circuit fault that patches spice/ leaves the drawing unchanged, so it would not be caught on the extracted core.
     - blocks CI after layout
     - layout/ takes every size from spice/ by instance name (layout/spice_sizes.py), and each circuit fault has build = "make gds"
     - ``make signoff``: cc2_decimal_slip is caught on the extracted core by spec:gain, 2.76 dB at ff_cold and at most 4.63 dB at the five corners (pass). ``make signoff`` also catches r3_decimal_slip (R3's segments a factor of ten short) on the extracted core by the own row nf_model: the model's NF reads 4.63 to 7.99 dB at the five corners (pass).
   * - R21
     - Under a layout fault only nets labelled in the top cell can be probed, and a crash is no catch.
     - blocks the layout fault on those rows
     - plain labels on g1, out1, g2, out2, gf, nrb, vb1 and vbf; the layout fault is aimed at LVS
     - ``make signoff``: vdd_via_left_off (the signal row's vdd bar drawn onto its strap without the via stack) is caught by LVS of signoff/fogwake_core.toml, which finds the three stages on a supply island (pass). The wake and startup benches read vb1, vbf and nrb from the extracted core by those labels.
   * - R22
     - The linearity trade was guarded by NF at tt, while ss_hot reads higher.
     - costs margin on nf
     - the trade is guarded by NF at ss_hot at most 3.5 dB on the schematic, and gain came from M3's degeneration first
     - noise bench at ss_hot after the trade: 3.36 dB on the schematic with wire estimates (pass), 3.27 dB on the extracted core after the match was recentred. Both were read with the source at 317 K. With the source at 290 K by definition (``make signoff``), the extracted core gives 3.48 dB at ss_hot, 1.02 dB inside the row.
   * - R23
     - Extraction does not see the isolated wells' junctions to deep n-well.
     - cosmetic
     - estimate from the drawn areas with the kit's p-well to deep n-well diode at each node's bias, less the 0.12 fF/um2 overlap capacitance that Magic already extracts
     - ngspice at tt with sky130_fd_pr__model__parasitic__diode_pw2dn: the M4 well (235 um2, 89 um perimeter, rf_out at 0.65 V against vdd) gives 87.7 fF, of which Magic holds 28 fF, so 60 fF is missing between rf_out and vdd. The wells of the Rb1 gate (19.4 um2, vb1) and of the M4 copy (16.4 um2, vtc) miss 8.4 fF and 6.8 fF on DC nodes. With 59.5 fF added from rf_out to vdd on the extracted core at tt, gain moves from 20.918 to 20.905 dB and mu from 2.04 to 1.91; no row is held with the estimate.
   * - R24
     - The supply bonds close a loop around the amplifier. With 2 nH on both supplies S21 rose by 2.2 dB at tt against 0.01 nH bonds, and with 3 nH on both mu fell to 0.82 at ff_cold near 600 MHz, with S11 at -5.7 dB. The datasheet put the fast corners' packaged S11 down to the pad's 29 fF, which no run supports.
     - unstable in a plausible package; wrong claim
     - R1, R3 and M4's drain on an inner rail, vdd_rf, fed from vdd through 23 ohm and held by 40 pF of MIM to vss in place of the damped bypass, so each stage's signal current returns through the MIM on the die; the pad claim is gone from the datasheet, which states the envelope
     - sp_package bench on the extracted core at every corner (``signoff sim signoff/fogwake.toml sp_package``, and ``make signoff``), own rows: mu_package_3nh (3 nH and 0.1 ohm on both supplies) 1.71 at ss_cold and 1.77 at ff_cold; package_peaking (largest change of S21 magnitude in band between 2 nH and 0.01 nH) 0.62 dB at ff_hot, 0.45 dB at tt; s11_package -8.30 dB at ss_cold (pass, 0.30 dB inside). ``make package-envelope`` gives the largest bond at each corner in the datasheet: vdd alone 10 nH or more everywhere; vss alone 4 nH at tt, 3 nH at the fast corners and 1.5 to 2 nH at the slow corners, where S11 rather than mu sets it; both together 2 to 4 nH.
   * - R25
     - No maximum input is known: 0 dBm at 921 MHz puts 2.39 V across M1's gate and source at tt.
     - reliability; missing from the datasheet
     - measured, active and powered down, at every corner, and stated in the datasheet's absolute maximum table; no limiter was added
     - ``make ratings`` (tb/overload_bench.py at every corner on the extracted core, outside CI): a 921 MHz tone from -30 to +10 dBm in 2 dB steps of 150 ns. Active, M1's gate-source reaches 1.98 V first at every corner: -2.76 dBm at tt, -2.34 at ss_cold, -2.65 at ss_hot, -2.66 at ff_cold and -2.93 dBm at ff_hot, the worst. At those levels the junction of the Rb1 gate's p-well to g1 is forward biased by about 0.8 V (tt). Powered down, M1's gate-drain or gate-source: -1.68 dBm at tt, -1.21 at ss_cold, -1.22 at ss_hot, -1.80 at ff_cold, -1.85 dBm at ff_hot, the worst. tests/test_stress.py, test_overload_bench.py and test_ratings.py: a known sine, the crossing interpolated, two pairs in both orders, the power-down filter, an unsettled level, and missing or garbled tables, which fail.
   * - R26
     - fc_q and ready_q took en_meta, the synchroniser's first flop, so the first stage fed three flops and fc could last 11 or 13 cycles when en_meta resolved late.
     - a synchroniser that can diverge
     - fc and ready come from en_sync and the registered count, so en_meta feeds en_sync alone; the sequence moves one clock edge later (fc rises on the third edge after en, falls on the fifteenth, ready rises on the thirty-first)
     - logic bench (``signoff sim signoff/fogwake.toml logic``): 0 failures over 7422 cycles and 1897 event checks, with the cycle model at the new latency, and the old RTL against that model gives 443 mismatches; reset test 0 unknown outputs in 1000 samples; seq_count_off_by_one caught with 107 mismatches. An RTL simulation gives every flop a clean 0 or 1 at each edge, with no setup window or resolution time, so it cannot show metastability; only the structure, en_meta feeding en_sync alone, is checked there.
   * - R27
     - No DRC was run on the routed sequencer's GDS.
     - an unrun check
     - the flow bench runs sky130A's KLayout deck (sky130A_mr.drc, front-end, back-end and grid groups) on one thread on a copy of the routed GDS whose pin shapes are copied onto drawing metal, because the flow writes the top-level pins on datatype 16 only
     - flow bench: drc_violations 0 (own row flow_drc); a missing or unparsed report, a missing rule group or a failed KLayout fails the bench (tests/test_flow_measure.py, with a planted layout that gives known markers). The flow and DRC together took 68 s.
   * - R28
     - IIP3 was -14.4 dBm at tt on the extracted core, held by stage 2, with 2.7 mA of the 7.5 mA limit unspent.
     - misses a stretch row
     - M3 at 48 um in 20 fingers on 25 units of the vb2 mirror (about 2.2 mA), with a one-finger copy of 2.4 um so that the copy matches M3's fingers
     - iip3 bench, which now prints the intercept referred to the input at out1, out2 and rf_out. Attempts (6) to (8) are under R14. With the rail of R24, extracted at tt: IIP3 -8.12 dBm (out1 -2.30, out2 -7.65, rf_out -8.12 dBm), so the stretch row is met; idd 6.14 mA at tt, gain 20.79 dB at ss_cold and 20.78 dB in the worst of 30 mismatch samples, NF 3.38 dB at ss_hot.
   * - R29
     - The extracted wake bench took 8.5 to 9 minutes a corner against its 20 minute time-out, and a loaded CI machine timed it out at all five corners.
     - CI fails on a loaded machine
     - KLU, a 43 ps step (the longest under a 25th of a period), trtol back at 7 (ngspice drops it to 1 when XSPICE devices are present) and a 100 pA current tolerance; the windows, the step rule and the steady copy stay, and the time-out is 30 minutes
     - extracted, paired runs on an idle machine: 435 s to 247 s at tt and 418 s to 269 s at ss_cold, 1.8 and 1.55 times faster, not the four times aimed at (listed in signoff/pending). gain_steady_db moved by 0.009 dB at tt and 0.012 dB at ss_cold. Evaluating the 862 MOSFETs of the two extracted copies is about 70 percent of the time, at two Newton iterations or more on each of the 48,800 steps, which sets a floor near 2.5 times. CI times are in the README. After R37 the running copy runs alone for 0.3 us (windows from 0.1 and 0.2 us) after the waking copy's 2.1 us. Two paired runs at each corner against the bench at 58ac1ae, each pair started together on the shared machine (load average 1.0 to 7.9): 137 s against 467 s and 134 s against 464 s at tt, 189 s against 664 s and 166 s against 638 s at ss_cold, at least 3.4 times faster, so the pending row is removed. The older bench ran on alone for its last five to eight minutes, under whatever load came then. gain_steady_db reads 0.002 dB lower at tt and 0.004 dB lower at ss_cold than from the copy that ran 2 us beside the waking one. In runs of tb/wake_steady.sp stretched to 1 us, the input network rings out within 10 ns, and the gain then creeps up by 0.0016 dB from 0.1 to 0.9 us at tt and by 0.0032 dB at ss_cold. With the tone at -70 dBm the creep at ss_cold is 0.00006 dB, so it comes with the tone's power and is not left over from the operating point.
   * - R30
     - Both fixes first planned for the supply loop act on vdd, but the ground bond weighs most: at ff_cold 3 nH on vdd with 0.3 nH on vss gave mu 2.44, 3 nH on vss with 0.01 nH on vdd 1.13.
     - blocks mu_package_3nh
     - the path was found first, then the fix of R24 was chosen by runs
     - scratch copy of the sp_package deck on the extracted core at ff_cold with 3 nH on both supplies, each part of stage 1 moved from the die's vss to the board's ground in turn: M1's body mu 1.34, vbc's MIM 1.34, the pad 1.00, stage 1's wiring to the substrate 1.71, all four 2.46. A separate stage-1 ground behind its own 3 nH went unstable near 3 GHz, and filtering R1's rail alone or the later stages' alone left 0.8 to 1.7 dB of peaking. With vdd_rf, own row mu_package_vss (3 nH on vss, 0.01 nH on vdd) is 1.71 at ss_cold and 1.97 at ff_cold (pass).
   * - R31
     - idd_lp at most 3.0 mA contradicts "about half" once the full mode rises toward 6.5 mA.
     - blocks idd_lp as first planned
     - lp keeps the reference and cuts off mirror units: 6 of M1's 12, 4 of vb2's 25, 4 of the follower's 10 and 2 of vbf's 5 (op bench at tt, CI run of cf30add: M1 1.34 mA, M3 0.50 mA, which is more than 4/25 at its larger V_DS in lp, the follower 0.35 mA); the beta multiplier and the vbc branch run as in full mode. R1 and R3 double through PMOS switches (R32). M1 at 7/12 missed the mismatch run (design failure note on the lp current)
     - ``bash .ci/run`` on a fresh clone of 7af91db (8 cores): own row idd_lp 2.406 mA at tt, idd_lp_mismatch 2.076 to 2.866 mA over 30 samples (limit 3.0 mA), full mode 6.034 mA. With M1 at 7/12 a whole ``signoff run signoff/fogwake.toml`` at a0220f9 reached 3.098 mA in one sample
   * - R32
     - With the loads unchanged, lp costs about 4 dB of gain and puts NF near 5 dB at ss_hot.
     - blocks nf_lp
     - R1 and R3 each lose two of their four segments in lp through a PMOS at the vdd end (xsw1 120 um, xsw3 60 um), so out1 and out2 keep their levels and stage 2 gains more in lp than in full mode; M1 at half its current and the follower at 4/10 after the noise breakdown (design failure notes). The board's Ls went from 1.8 to 2.4 nH and Lg from 25.5 to 24.9 nH (R44)
     - noise breakdown on the added-device netlist at ss_hot with the follower at 3/10: 28 percent of the output noise in M5, 24 in M4, 17 in M3, 27 in M1, NF 4.32 dB. In the CI run of 7af91db: nf_lp 4.314 dB at ss_hot (worst, limit 4.5), 2.942 dB at tt; gain_lp 21.01 dB at ss_cold (worst), 21.93 dB worst of the 30 mismatch samples at tt; full mode nf 3.437 dB at ss_hot, gain 20.96 dB at ff_hot
   * - R33
     - Switching R_B halves V_DS1 in lp and may leave the start-up's kick on.
     - M1 and M2 out of saturation at ss_cold
     - R_B is not switched: the mirror units are, so V_DS1 (set by the vbc branch, which keeps its current) and the start-up are as in full mode. Switching R_B was tried first and lost the match (design failure note)
     - own rows in lp in the CI run of 7af91db: stack_saturation_lp 198.4 mV at ss_cold (least, M1), bias_start_lp 0.168 us at ss_cold (latest), bias_running_state_lp within 0.002 percent at every corner. Before lp the op bench (tb/op_bench.py) printed V_DS - V_dsat of M1 and M2 over their drawn fingers at every corner, held above zero by the own row stack_saturation: in full mode the least is 148 mV for M1 at ss_cold (``signoff sim signoff/fogwake.toml op`` at each corner).
   * - R34
     - In power-down at the fast corners g1's pull-down and the PMOS of the fast-charge gate across Rb1 rest at the full supply from gate to g1.
     - blocks the power-down rating
     - the pull-down on g1 is gone and g1 follows vb1, which its own switch grounds, through Rb1; the PMOS of the gate across Rb1 is gone, because its well on vdd rests the full supply against g1 whatever its gate does, and the NMOS in its p-well on vb1 carries the fast charge alone. The PMOS switches on g2 and gf keep their gates at fc_b, since g2 and gf are not driven while stage 1 is off, and their pairs are printed beside the power-down rating. Redrawn in layout/lna_bias.py and extracted (478 devices, LVS match)
     - before the change: own row pd_gate_rest read 1.0 of the supply at every corner and the powered-down rating was -17.5 dBm at tt and at or below -30 dBm at ff_cold and ff_hot, set by those two devices; active at the fast corners the PMOS set the rating (-5.8 dBm at ff_cold). After it: pd_gate_rest at most 0.035 (ff_hot, M1's gate against x1), the power-down rating of R25, and on the extracted core idd_pd 0.129 uA at ff_hot, bias_start 0.161 us at ss_cold, the wake error 0.0073 dB at ss_cold and 0.0105 dB at ff_cold with g1 within 0.04 mV of vb1 when fc falls at ss_cold (``signoff sim`` at those corners); every row in the CI run that the README names.
   * - R35
     - The pad has no ESD and the datasheet states no capacitance budget for the protection that the SoC must add.
     - an SoC with ordinary ESD loses the match
     - the datasheet gives, for 0, 50, 100, 150 and 300 fF added from rf_in to the die's vss, the Lg to fit with the worst S11, NF and mu over the corners, bare and behind the package, and the largest capacitance that holds all three; the core's pad stays without ESD, which the SoC adds
     - ``make esd-budget`` (scripts/esd_budget.py, outside CI) on the extracted core at every corner, Lg chosen on a 0.1 nH grid for the least worst-corner S11. Bare board: 0 fF 25.8 nH, S11 -13.55 dB; 150 fF 22.2 nH, -10.57 dB; 300 fF 20.0 nH, -8.33 dB (all at ss_cold), NF at most 3.74 dB (ss_hot), mu at least 1.71, so up to 300 fF holds. tests/test_esd_budget.py: the minimax choice with corners in both orders and a tie, the budget stopping at each limit, missing or garbled sweeps and missing corners, which fail.
   * - R36
     - The documents lagged the design: doc/plots were drawn before the signal rail and the resized M3, the README's model, schematic-against-extracted and planted-fault tables carried the run before while its results table carried the new one, and the datasheet's IIP3 over the corners was from before the rail.
     - wrong figures in the documents a user reads first
     - scripts/datasheet.py writes the README's tables (between generated markers) and the datasheet from one run's report, values.csv and bench logs, and each names the run (``make datasheet RUN_NAME=...``); the IIP3 over the corners is a table generated from ``make iip3-corners``
     - tests/test_datasheet.py on known reports: the worst corner of a lower and an upper bound in both orders, a missed row, samples, the stage loss, each fault with what caught it, a fault not caught, a report and a configuration that disagree, every marker filled and none unfilled, the op table and the IIP3 logs, and missing or garbled inputs, which fail (pass). ``make iip3-corners`` on the present core (the split draws the same GDS): -8.12 dBm at tt, -11.03 at ss_cold, -8.87 at ss_hot, -7.38 at ff_cold, -5.82 at ff_hot; the stretch row holds tt only. ``make plots`` on the present core, each caption naming its runs. The figures of README and datasheet come from the run that both name.
   * - R37
     - The wake bench's steady copy ran the whole 2.1 us beside the waking copy although only its own two windows are read.
     - CI time grows with every mode
     - the wake bench is one command bench (tb/wake_bench.py) that writes tb/wake.sp and tb/wake_steady.sp through the sign-off header and netlist and runs them one after the other; the running copy runs 0.3 us alone, with the same options, step and xtrtol, and the steady gain and drift come from its windows from 0.2 and 0.1 us; the waking copy keeps its windows, step and figures
     - paired runs against the bench at 58ac1ae (results under R29): at least 3.4 times faster at tt and ss_cold against the aim of 2.5, so signoff/pending is empty. tests/test_wake_bench.py checks that both decks keep the same options, step and sources. Figures of the waking copy unchanged to the printed digit in fc, ready and wake_1db_us; gain_error_db 0.0067 dB at tt and 0.0055 dB at ss_cold.
   * - R38
     - Behind the assumed package S11 is -8.30 dB at ss_cold, 0.30 dB inside its own row, and any ESD capacitance that the SoC adds takes that margin, so an ESD table taken on the bare board alone would promise a match that the packaged part lacks.
     - an SoC with ESD in the package loses the match
     - the ESD table is taken bare and behind the package with the board's Lg re-chosen for each case (R35); the datasheet states that behind the assumed package no ESD capacitance fits, and keeps the rows at the stated 24.5 nH
     - ``make esd-budget`` behind the package (board part of Lg, the 1 nH bond adds to it): 0 fF 23.5 nH, S11 -8.90 dB; 50 fF 22.2 nH, -7.72 dB; 100 fF -6.72 dB; 150 fF 20.3 nH, -5.88 dB; 300 fF 18.3 nH, -4.03 dB, all worst at ss_cold; with 300 fF mu falls to 0.74 at ff_cold, the ESD current returning through the vss bond. The packaged budget is 0 fF. With the datasheet's 24.5 nH the own row s11_package reads -8.49 dB at ss_cold on the present core, where the centred 23.5 nH gives -8.90 dB. Budgets with shorter ground bonds or with the ESD returned elsewhere were not run.
   * - R39
     - The specification's power-down grounds every NMOS gate while the loads hold the drains of M2, M3 and M4 at vdd_rf, so those pairs rest at the supply by design.
     - an ask that cannot be met without breaking the specification's power-down
     - the power-down arrangement is judged on the nodes that the input drives (rf_in's side of Cdc, g1, rf_src and M1's drain); the pairs of M2, M3 and M4 stay as the specification's power-down sets them
     - overload bench in power-down at every corner (``make ratings``), each pair's rest and peak in its run folder; the pairs resting at the supply are printed beside the rating in the datasheet
   * - R40
     - A power-down row worded over every pair of a device on rf_in, g1, rf_src or x1 fails at every corner, because M2's gate vbc rests 1.98 V from its drain at ff_hot.
     - blocks the row as first worded
     - own row pd_gate_rest (tb/pd_rest_bench.py, every corner in CI): the largest resting voltage from a gate to another terminal of its device, where one of the two is on rf_in, g1, rf_src or x1, as a fraction of the supply, at most 0.5
     - ``signoff sim signoff/fogwake.toml pd_rest`` at every corner on the extracted core: 0.026 at tt, 0.0002 at ss_cold, 0.027 at ss_hot, 0.004 at ff_cold and 0.035 at ff_hot, each M1's gate against x1. x1 rests at 0.000 to 0.069 V, below the 0.06 to 0.14 V first estimated. tests/test_pd_rest_bench.py: known rests, pairs off the input nodes left out, the largest in either order, and a pair still moving, no pair or no supply, which fail.
   * - R41
     - A power-down rating over every pair of M1 to M5 and the switches reads the bench's lowest level, since six pairs rest at the supply by the specification.
     - wrong claim
     - the power-down rating counts the pairs with a terminal on rf_in, g1, rf_src or x1 and prints the others beside it. One pair on x1 also rests at the supply by the specification's power-down: the cascode's drain-source (out1 at vdd_rf, x1 near ground). It is printed beside the rating with the input power at which it passes 1.98 V and its largest peak, and it does not set the rating
     - ``make ratings``: the cascode's drain-source passes 1.98 V at -10.8 dBm at tt, -4.5 at ss_cold, -4.0 at ss_hot, -18.7 at ff_hot and at or below -30 dBm at ff_cold, where it rests at 1.971 V, and peaks at 2.08 to 2.45 V up to +10 dBm, because the junctions on x1 hold x1 above about -0.5 V. tests/test_overload_bench.py: the cascode never sets the power-down rating in either order of its nets and a run without it fails.
   * - R42
     - The low-power work's wake-type benches at five corners would take CI past 20 minutes on 8 cores and 40 on 2.
     - risks CI
     - wake_lp is the wake bench at low_power=1 and mode_change a command bench of the same structure (a switching copy with the sequencer, the new mode's steady copy in its own 0.3 us run), both in CI at tt and ss_cold and at every corner in ``make lp-corners``. lp moves at 0.975 us, after the enable pulse's fc, so the switching run is 2.975 us; waiting for the enable's ready made it 1 us longer
     - ``bash .ci/run`` on a fresh clone of 7af91db: 993 s on 8 cores; the 2-core time is in the README. wake_lp 0.016 dB at tt and 0.013 dB at ss_cold; mode_change 0.016 dB into lp and 0.009 dB out of it at tt, 0.012 and 0.007 dB at ss_cold. mode_change runs took 4.0 to 4.5 min each on the extracted core, four at once
   * - R43
     - Nothing checked the Verilog blackbox against the macro, because signoff reads no verilog key of an analog configuration.
     - a check that cannot fail
     - rtl/fogwake_core.sv with vdd and vss as inout ports, rtl/fogwake_top.sv beside fogwake_seq, and a ``*.PININFO`` line under the .subckt line that gives each port's direction and the supply pins once, read by the LEF script and the test
     - tests/test_blackbox_ports.py against spice/fogwake_core.spice (pass), and on copies with a port left out, ground left out, a wrong direction, a supply as input, a renamed, swapped or extra port, supplies under an ifdef, an unmarked or non-empty module and a missing or garbled ``*.PININFO``, each of which fails. The logic bench elaborates fogwake_top with Icarus and lints it with Verilator (tests/test_logic_measure.py plants a renamed port, an added port, an implicit wire, an open input, output or supply and a width slip, each failing). The lef check of signoff/fogwake_core.toml passes on the LEF that make lef writes.
   * - R44
     - lp lowers Re(Zin) by about 1.5, so the ESD budget and the packaged S11 measured in full mode only would not hold in lp.
     - wrong claim for lp
     - sp_package runs in lp too (own rows mu_package_lp, mu_package_vss_lp, mu_package_3nh_lp, package_peaking_lp, s11_package_lp). With Ls 1.8 nH s11_package_lp was -6.6 dB at ss_cold on the added-device netlist, so the board moved to Ls 2.4 nH and Lg 24.9 nH. The ESD target runs every setup and capacitance in full mode and in lp, with one Lg a case for both modes as one board serves both, from decks that ``signoff sim`` makes with low_power given as 0 or 1; every case echoes lp's source, and a level that does not fit its mode fails. The datasheet gives the ESD budget, the packaged S11 at every corner and the worst S11 with its margin, bare and packaged, for each mode
     - tests/test_esd_budget.py (the mode column, a missing or unknown mode, an lp level of the other mode, the parameters that signoff appends after the control block) and tests/test_datasheet.py (each mode's tables, a missing mode). The target's deck preparation in lp at tt on the schematic: its sp deck at Lg 25.5 nH with no added capacitance gives S11 -8.136 dB with lp's source at 1.8 V, as signoff's own lp run of the sp bench (-8.1361 dB). CI run of 7af91db: s11_lp -11.68 dB at ss_cold (worst, margin 3.68 dB) bare and s11_package_lp -8.42 dB at ss_cold behind the package (margin 0.42 dB); full mode s11 -10.82 dB and s11_package -10.83 dB, both at ff_cold. The ESD budget of each mode from ``make esd-budget`` is in the datasheet
   * - R45
     - The overload bench in lp gave an active input rating of -16.2 dBm on the schematic, set by the PMOS of the fast-charge gate on g2, whose gate rests at the supply while g2 rests at 0.77 V in lp.
     - wrong claim for lp; a rating 14 dB below full mode
     - g2 has no fast-charge gate: Rb2 is 4.9 kohm and with Cc2 settles g2 in about 15 ns (design failure note)
     - overload bench at tt on the extracted core without the gate (M1 still at 7/12 in lp): -2.32 dBm active, -2.35 dBm active in lp, -1.51 dBm powered down (``signoff sim signoff/fogwake.toml overload --corner tt``); wake 0.0074 dB at ss_cold and 0.0094 dB at ff_cold. ``make ratings`` on the extracted core of cf30add, every corner: active in lp, M1's gate-source first at -2.22 dBm at tt, -1.81 at ss_cold and -2.00 at ss_hot, but at the fast corners M3's gate-drain at -13.55 dBm (ff_cold) and -13.72 dBm (ff_hot), 11 dB below full mode there. In lp at ff_cold out2 rests 0.95 V above g2 (0.38 V in full mode), since R3 doubles while M3 keeps 4/25 of its current, and the larger swing of the higher gain adds to it. The repair holds at tt and the slow corners only; the fast-corner rating in lp stands in the datasheet's absolute maximum table, as no limit of the specification covers it. Active in full mode the same run gives -2.19 to -2.30 dBm at four corners and -5.71 dBm at ss_cold, set there by the NMOS of the fast-charge gate on gf (gate at fc_r, gf resting 1.45 V from it), where the run at d93e431 gave M1's gate-source first at -2.34 dBm. The overload bench at ss_cold on a clone of d93e431 (``signoff sim signoff/fogwake.toml overload --corner ss_cold``) shows that pair resting at the same -1.45 V but peaking at 1.939 V at most, against 1.992 V now: at -6 dBm gf swings 0.528 V against 0.483 V. The board of R44 (Ls 2.4 nH, Lg 24.9 nH) centres the match at ss_cold (S11 -21.3 dB against -13.9 dB) and full-mode gain there is 0.37 dB higher, which together bring about that 9 percent; no run separates the two

Cases worked and found to hold in the first review: stack headroom at ss_cold outside the crossing, S11 over the corners, mu, power-down current, charge injection when fc opens, and the sequencer under short en pulses, toggling, reset and a missing clock. Of these, the power-down current (0.128 uA at ff_hot), S11 and mu have been simulated. The sequencer cases are run by the logic bench (tb/logic/fogwake_seq_tb.sv against a cycle model inside the testbench: en pulses shorter than a clock, en toggling during the count, reset during the count, a stopped clock and long enables, 7422 cycles and 1897 checks at asynchronous events since R26): no mismatch in ``make signoff``, and the planted off-by-one count is caught with 107 mismatches. With lp in the bench (R33's sequencer work), the CI run of cf30add: 13553 cycles and 2628 event checks, no mismatch, and the planted count caught with 224 mismatches.
