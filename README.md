# fogwake

fogwake is a 921 MHz low-noise amplifier macro on SKY130 (sky130A, 1.8 V devices) for the receiver of an irrigation sensor node. The node listens in short OOK windows across 915 to 927.75 MHz and sleeps between them, so the amplifier powers down to a fraction of a microampere and is back at full gain 2 us after enable.

The amplifier has three stages on a constant-gm bias and keeps every inductor off chip. Its loads are res_high_po resistors, and its coupling and bypass capacitors are MIM. A small sequencer shorts the large bias resistors with transmission gates while their capacitors charge. That lets the resistors be large enough to add almost no noise and still settle within the wake-up time.

```
 source 50R -- Lg (Q 40) -- rf_in -|Cdc|- g1 - M1 -+          +- R1 - vdd_rf
                                                   M2 - out1 -|Cc2|- g2 - M3 - out2 -|Ccf|- gf - M4 - rf_out -- lna_replica
               Ls (Q 8) to ground -- rf_src -- source of M1      (R3 load)       (sink M5)
 lna_bias: vb1 vbc vb2 vbf vbn -- through Rb1 Rb2 Rbf to g1 g2 gf;  fc shorts Rb1 Rbf;  en low pulls every gate off;  lp cuts mirror units
 fogwake_seq: clk 16 MHz, rst_n, en, lp -- fc, ready
 vdd_rf: R1, R3 and M4's drain, fed from vdd through 23 ohm and held by 40 pF of MIM to vss
```

## Blocks

| File | Block |
|---|---|
| spice/lna_input_stage.spice | cascode common-source input M1/M2 with the off-chip Ls at rf_src, R1 load of 90 ohm (180 ohm in lp), Cdc and Cex |
| spice/lna_gain_stage.spice | AC-coupled common source M3 with Cc2, a 47 ohm degeneration and a 220 ohm R3 load (440 ohm in lp) |
| spice/lna_follower.spice | AC-coupled NMOS follower M4 (body on its source) with sink M5 |
| spice/lna_bias.spice | beta multiplier with start-up, the bias copies with the mirror units that lp cuts off, the fast-charge gates and the power-down switches |
| spice/lna_replica.spice | the two mixer transconductors that load rf_out, schematic only |
| spice/fogwake_core.spice | the core, with the signal rail vdd_rf (eight 186 ohm segments from vdd, twenty 2 pF MIM units to vss) |
| layout/ | the drawn core, one klayout.db file a block as in spice/, every size taken from spice/ |
| rtl/fogwake_seq.sv | wake-up sequencer (fc for 12 cycles, ready at 28, again at each change of lp) |
| rtl/fogwake_core.sv, rtl/fogwake_top.sv | the core's Verilog blackbox and the top module that places it beside the sequencer |
| model/fogwake_model.py | the model of gain, noise and wake-up settling; model/model_bench.py runs it against the transistors |
| tb/ | the benches, one plain ngspice deck or command bench each, with their measurement scripts |
| tb/logic/ | the sequencer's self-checking Icarus testbench and its reset test |
| flow/ | the sequencer through the kit's stock OpenROAD flow on sky130hd |

## Ports

| Pin | Direction | Domain | Function |
|---|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V | analog supply and ground |
| rf_in | input | RF | pad side of Cdc, Lg connects here |
| rf_src | inout | RF | source of M1, Ls to ground connects here |
| rf_out | output | RF | follower output, DC-coupled to the mixer transconductors |
| en | input | vdd_dig | 1 active, 0 power-down |
| fc | input | vdd_dig | 1 shorts the bias resistors (from fogwake_seq) |
| lp | input | vdd_dig | 1 low-power mode, 0 full mode; change it only through fogwake_seq |

## Layout

`make gds` runs layout/fogwake_core.py, which writes build/gds/fogwake_core.gds (never committed). layout/ follows spice/ with one file a block, each with its draw function: lna_input_stage.py, lna_gain_stage.py, lna_follower.py, lna_bias.py and signal_rail.py for vdd_rf. fogwake_core.py holds the floorplan, the routing channel, the straps and the ports. The blocks share the few device-drawing functions in devices.py (MOS finger rows, taps and rings, the isolated p-well, MIM units, poly resistor segments, vias and labels) and read every size from spice/ by instance name through spice_sizes.py, so a circuit change reaches the drawing through `make gds`.

The core is one cell of 320 x 357 um. rf_in and rf_src leave at the left edge, with Cdc and M1 right behind the pad, and the signal runs left to right through the input stage, the gain stage and the follower, with rf_out at the right edge. A routing channel above the signal row carries g1, vbc, g2, gf, vbn and rf_out up to the bias, which sits behind its own substrate-tap ring. The twenty MIM units of vdd_rf and its feed resistors lie along the top. met4 straps carry vss on both sides, vdd on the left (to the bias and the feed resistors) and vdd_rf on the right (from the rail's MIM down to the signal row's supply bars). M4, the copy of M4 in the bias and the NMOS of the gate across Rb1 sit in isolated p-wells in deep n-well. mn1 is interdigitated with the four mn2 units in one row with dummies, and every PMOS mirror unit sits in one row, in one orientation, with dummies; the units that lp cuts off sit beside the units of the same branch that stay on, and their four small PMOS switches sit in the row of small devices above the channel. lp enters at the left edge beside en and fc. lp_r rises straight from the input stage and the gain stage to the bias, where their PMOS switches sit at the vdd ends of R1 and R3. M1 has 100 fingers of 3 um contacted at both ends. The ports and the probed inner nets (g1, out1, g2, out2, gf, nrb, vb1, vbf) are labelled on metal.

The split into one file a block draws the same core as the single script before it: scripts/layout_xor.py found no difference between the two GDS files on any layer, in the labels or in the cell names, and LVS, DRC and the extracted netlist (480 devices, 4681 fF of wiring) are unchanged. scripts/layout_xor.py compares any two GDS files this way, so a later change that should draw nothing new can be shown to draw nothing new. Since then the bias has lost the pull-down on g1 and the PMOS of the gate across Rb1 (R34 in doc/design_review.rst) and the gate on g2 (R45), and gained the low-power mode's restore, split mirror units and switches, so the extracted core has 519 devices and 4861 fF of wiring (`signoff run signoff/fogwake_core.toml` in the CI run of 7af91db).

signoff/fogwake_core.toml checks the drawn cell alone: Magic's and the kit's KLayout DRC, LVS, extraction, the LEF abstract and the core's gain at tt, ss_cold and ff_hot. It ends in SIGNOFF PASS, with the layout fault vdd_via_left_off caught by LVS. signoff/fogwake.toml lists fogwake_core with its layout, so every locked and own row runs on the extracted core. The leaf blocks stay listed as schematic cells, and lna_replica stays a schematic.

## Results

The datasheet, doc/datasheet.md, gives every row at every corner with the tables beside it. scripts/datasheet.py writes it, and the tables of this section between the generated markers, from one run's report, so the two cannot drift apart.

<!-- begin run (generated by scripts/datasheet.py; edit the generator, not this block) -->
Every figure here comes from `bash .ci/run` on a fresh clone of commit cf30add with an empty HOME on 8 cores (893 s), with make iip3-corners, ratings, esd-budget, lp-corners and plots on that checkout (the plots redrawn from those runs by the plotting script of 82b0e68) and make package-envelope at 4fb6a40, which changes only its script, on the extracted core with the schematic replica load, unless a table names another run.
<!-- end run -->
signoff's values.csv marks the analog rows "schematic" because the replica is a schematic; its run notes name lna_replica and the leaf blocks that the model simulates as the only parts without layout.

<!-- begin results (generated by scripts/datasheet.py; edit the generator, not this block) -->
| Row | Limit | tt | Worst corner | Margin |
|---|---|---|---|---|
| nf | at most 4.5 dB | 2.696 dB | 3.437 dB (ss_hot) | 1.06 dB |
| gain | at least 14 dB | 21.34 dB | 20.96 dB (ff_hot) | 6.96 dB |
| gain_mismatch | at least 14 dB | 20.72 dB (worst of 30) |  | 6.72 dB |
| s11 | at most -8 dB | -15.76 dB | -10.82 dB (ff_cold) | 2.82 dB |
| mu | at least 1 | 1.992 | 1.688 (ss_cold) | 0.688 |
| idd_active | at most 7.5 mA | 6.034 mA |  | 1.47 mA |
| idd_active_mismatch | at most 7.5 mA | 6.739 mA (worst of 30) |  | 0.761 mA |
| idd_pd | at most 1 uA |  | 0.1863 uA (ff_hot) | 0.814 uA |
| wake | at most 1 dB | 0.008576 dB | 0.009588 dB (ff_cold) | 0.99 dB |
| function_tt | at least 14 dB | 21.35 dB |  | 7.35 dB |
| function | at least 14 dB | 21.35 dB | 20.96 dB (ff_hot) | 6.96 dB |
| bias_start | at most 2 us | 0.1336 us | 0.1692 us (ss_cold) | 1.83 us |
| bias_start_mismatch | at most 2 us | 0.1402 us (worst of 30) |  | 1.86 us |
| model_gain | at most 0.5 dB | 0.08255 dB | 0.3024 dB (ss_cold) | 0.198 dB |
| logic_bench | at most 0 | 0 |  | 0 |
| logic_reset | at most 0 | 0 |  | 0 |
| flow_setup | at least 0 ns | 48.26 ns |  | 48.3 ns |
| flow_hold | at least 0 ns | 0.1941 ns |  | 0.194 ns |
| flow_route | at most 0 | 0 |  | 0 |
| iip3 | at least -10 dBm (stretch) | -7.695 dBm |  | 2.31 dBm |
| nf_stretch | at most 3.5 dB (stretch) | 2.696 dB |  | 0.804 dB |
| bias_running_state (own) | at least -2 and at most 2 % | -0.00143 % | -0.00143 % (tt) | 2 % |
| bias_running_state_mismatch (own) | at least -2 and at most 2 % | -0.002201 % (worst of 30) |  | 2 % |
| stack_saturation (own) | at least 0 mV | 205.5 mV | 148.4 mV (ss_cold) | 148 mV |
| wake_steady_drift (own) | at most 0.1 dB | 0.0001835 dB | 0.0003691 dB (ss_cold) | 0.0996 dB |
| pd_gate_rest (own) | at most 0.5 | 0.02649 | 0.0349 (ff_hot) | 0.465 |
| mu_package (own) | at least 1 | 1.986 | 1.686 (ss_cold) | 0.686 |
| mu_package_vss (own) | at least 1 | 1.986 | 1.686 (ss_cold) | 0.686 |
| mu_package_3nh (own) | at least 1 | 1.987 | 1.686 (ss_cold) | 0.686 |
| package_peaking (own) | at most 1 dB | 0.3863 dB | 0.5073 dB (ff_hot) | 0.493 dB |
| s11_package (own) | at most -8 dB | -13.63 dB | -10.83 dB (ff_cold) | 2.83 dB |
| nf_model (own) | at most 4.5 dB | 2.658 dB | 3.315 dB (ss_hot) | 1.19 dB |
| flow_drc (own) | at most 0 | 0 |  | 0 |
| idd_lp (own) | at most 3 mA | 2.406 mA |  | 0.594 mA |
| idd_lp_mismatch (own) | at most 3 mA | 2.866 mA (worst of 30) |  | 0.134 mA |
| idd_pd_lp (own) | at most 1 uA | 0.008333 uA | 0.187 uA (ff_hot low_power=1) | 0.813 uA |
| gain_lp (own) | at least 14 dB | 23.45 dB | 21.01 dB (ss_cold low_power=1) | 7.01 dB |
| gain_lp_mismatch (own) | at least 14 dB | 21.93 dB (worst of 30) |  | 7.93 dB |
| nf_lp (own) | at most 4.5 dB | 2.942 dB | 4.314 dB (ss_hot low_power=1) | 0.186 dB |
| s11_lp (own) | at most -8 dB | -14.14 dB | -11.68 dB (ss_cold low_power=1) | 3.68 dB |
| mu_lp (own) | at least 1 | 1.367 | 1.286 (ss_hot low_power=1) | 0.286 |
| bias_start_lp (own) | at most 2 us | 0.1341 us | 0.1678 us (ss_cold low_power=1) | 1.83 us |
| bias_running_state_lp (own) | at least -2 and at most 2 % | -0.001862 % | -0.001862 % (tt low_power=1) | 2 % |
| stack_saturation_lp (own) | at least 0 mV | 270.9 mV | 198.4 mV (ss_cold low_power=1) | 198 mV |
| pd_gate_rest_lp (own) | at most 0.5 | 0.02649 | 0.0349 (ff_hot low_power=1) | 0.465 |
| mu_package_lp (own) | at least 1 | 1.367 | 1.286 (ss_hot low_power=1) | 0.286 |
| mu_package_vss_lp (own) | at least 1 | 1.367 | 1.286 (ss_hot low_power=1) | 0.286 |
| mu_package_3nh_lp (own) | at least 1 | 1.367 | 1.286 (ss_hot low_power=1) | 0.286 |
| package_peaking_lp (own) | at most 1 dB | 0.2561 dB | 0.3742 dB (ff_hot low_power=1) | 0.626 dB |
| s11_package_lp (own) | at most -8 dB | -10.5 dB | -8.421 dB (ss_cold low_power=1) | 0.421 dB |
| wake_lp (own) | at most 1 dB | 0.01609 dB | 0.01609 dB (tt low_power=1) | 0.984 dB |
| function_lp (own) | at least 14 dB | 23.47 dB | 21.04 dB (ss_cold low_power=1) | 7.04 dB |
| wake_steady_drift_lp (own) | at most 0.1 dB | 0.0005499 dB | 0.0009147 dB (ss_cold low_power=1) | 0.0991 dB |
| mode_change (own) | at most 1 dB | 0.01628 dB | 0.01628 dB (tt low_power=0) | 0.984 dB |
<!-- end results -->

Both stretch rows are met. Stage 2 set the intercept, and M3 runs at about 2.3 mA on 48 um. The attempts are recorded under R14 and R28 in doc/design_review.rst. The signal rail vdd_rf (R24 and R30) keeps the amplifier stable behind bonds of up to 3 nH, and `make package-envelope` gives the largest bond at each corner in each mode in the datasheet. The own row stack_saturation holds the least V_DS - V_dsat of M1 and M2 above zero, as the input stack must stay saturated at 1.62 V, slow and cold.

NF is referred to a 50 ohm source at 290 K by its definition, F = 1 + v_n^2 / (4 k T0 Rs), with the source resistor noiseless (note in doc/design_failures.rst).

### Low-power mode

lp high selects a low-power mode for links with margin to spare. The beta multiplier and the vbc branch run as in full mode, and lp cuts off mirror units: M1's copy keeps 6 of 12 units, vb2 4 of 25, the follower's 4 of 10 and its vbf copy 2 of 5. At tt the op bench gives M1 1.34 mA against 2.56 mA and the follower 0.35 mA against 0.87 mA, while M3 carries 0.50 mA against 2.24 mA, more than 4/25, at the larger V_DS that out2's higher level in lp gives it (V_DS - V_dsat 1.43 V against 0.89 V). PMOS switches open two of the four segments of R1 and of R3, so out1 and out2 keep their levels and stage 2 gains more than in full mode. The supply current at tt is 2.41 mA against 6.03 mA. The targets of the mode are own rows at low_power = 1 in signoff/fogwake.toml and stand in the table above. Their worst figures are NF 4.31 dB at ss_hot (the thinnest margin, 0.19 dB), S11 -11.68 dB at ss_cold on the bare board and -8.42 dB behind the package, gain 21.0 dB at ss_cold, mu 1.29 at ss_hot and 2.87 mA in the worst of 30 mismatch samples at tt. Switching R_B instead lost the match at ss_cold, and doc/design_failures.rst keeps that and the other attempts.

A change of lp while enabled goes through fogwake_seq, which pulses fc and holds ready low as at enable. The own rows wake_lp and mode_change hold the gain within 1 dB of the new mode's steady gain 2 us after an enable into lp and after a change in either direction, at tt and ss_cold in CI. `make lp-corners` runs them at every corner, and the datasheet gives that run.

### Ratings and ESD

`make ratings` steps a 921 MHz tone from -30 to +10 dBm at rf_in on the extracted core at every corner and finds the available power at which the first terminal pair of a device on the signal path reaches 1.98 V. Active in full mode that is -5.7 dBm at ss_cold, set by the NMOS of the fast-charge gate on gf, and M1's gate-source at -2.2 to -2.3 dBm at the other corners. Active in lp M1's gate-source comes first at tt and the slow corners (-1.8 to -2.2 dBm), but at the fast corners M3's gate-drain reaches 1.98 V at -13.6 dBm (ff_cold) and -13.7 dBm (ff_hot, the worst corner): in lp out2 rests about 0.95 V above g2 at ff_cold, since R3 doubles while M3 keeps 4/25 of its current. No limit of the specification covers the rating, and the datasheet's absolute maximum table gives each state at its worst corner. Powered down, counting the pairs on the nodes that the input drives while stage 1 is off, it is M1's gate-drain at -1.7 dBm (ff_hot, the worst corner). In power-down no gate on those nodes rests more than 0.035 of the supply from another terminal of its device, in either mode, which the own rows pd_gate_rest and pd_gate_rest_lp hold in CI. The cascode's drain-source rests at the supply by the specification's power-down and passes 1.98 V with any input at ff_cold, and the datasheet gives it beside the rating.

The pad has no ESD, so the SoC adds its own at rf_in. `make esd-budget` re-chooses Lg for 0 to 300 fF added there, one Lg a case for both modes, as one board serves both. On the bare board full mode holds S11, NF and mu at every corner with 300 fF and lp with 100 fF; at 150 fF lp's NF reaches 4.54 dB at ss_hot. Behind the assumed package full mode holds 100 fF and lp none: 50 fF already gives S11 -7.75 dB at ss_cold in lp with the best Lg. The datasheet has the tables of both modes, each figure from those two runs, and `make package-envelope` gives the largest bonds of each mode.

### Model

The model (model/fogwake_model.py) computes the input loop, Gm, the stage gains, the Cc2 and Ccf dividers and the follower into the replica, each noise term with M1's gate resistance and induced gate noise, and the wake-up settling of each bias network. Its device data come from op, noise and ac runs of the leaf schematics at the same corner, and each RF net's wiring capacitance from the extracted core. In the same run:

<!-- begin model (generated by scripts/datasheet.py; edit the generator, not this block) -->
| Corner | Gain, model (dB) | Gain, transistors (dB) | Largest difference in band (dB) | NF, model (dB) | NF, model without induced gate noise (dB) | NF, transistors (dB) |
|---|---|---|---|---|---|---|
| tt | 21.42 | 21.34 | 0.0826 | 2.66 | 2.62 | 2.7 |
| ss_cold | 21.48 | 21.18 | 0.302 | 2.49 | 2.45 | 2.61 |
| ss_hot | 21.65 | 21.41 | 0.241 | 3.31 | 3.26 | 3.44 |
| ff_cold | 20.98 | 21 | 0.027 | 2.12 | 2.11 | 2.11 |
| ff_hot | 20.95 | 20.96 | 0.0111 | 2.8 | 2.78 | 2.8 |
<!-- end model -->

M1's gate resistance, from its 100 drawn fingers of 3 um contacted at both ends, is 0.80 ohm. The model predicts no wake-up error at 2 us from the bias networks' time constants and the charge rule, and the wake deck on the leaf schematics gives under 0.01 dB (datasheet, Model against transistors).

### Sequencer

fc and ready come from the synchroniser's second flop alone, so fc rises on the third clock edge after en, falls on the fifteenth, and ready rises on the thirty-first. lp has a two-flop synchroniser of its own, cleared by rst_n alone, so it is already valid when en's synchroniser releases. A change of lp while enabled restarts the sequence as at enable: fc rises and ready falls on the third clock edge after lp moves, fc stays high for 12 cycles, and ready rises 28 cycles after fc. An enable straight into lp is an ordinary enable, and a change while en is low does nothing.

The self-checking testbench (tb/logic/fogwake_seq_tb.sv) compares fc and ready with a cycle model inside the testbench at every clock edge and at every move of en, lp or rst_n. It covers en pulses shorter than a clock, en toggling during the count, reset during the count, a stopped clock, long enables, and lp moving while enabled, while disabled, during fc, during the wait for ready, just before en rises, together with en and during reset. In `signoff sim signoff/fogwake.toml logic --corner tt` at commit f8217ab it ran 13553 cycles and 2628 event checks with no mismatch. An RTL simulation cannot show metastability; only that structure is checked there, and a clear of lp's synchroniser by en would give the same waveforms in it. The reset test (tb/logic/fogwake_seq_reset_tb.sv) samples eight copies after reset, with en and lp each low or high and the clock running or stopped, and through a change of lp enabled and disabled, 1300 times: no unknown output. The logic bench also elaborates the top module rtl/fogwake_top.sv, so a port-name slip between the core's blackbox and the sequencer fails it. flow/run.sh takes fogwake_seq through the stock ORFS flow on sky130hd at 16 MHz with a 5 % derate and CORNERS = slow fast (ss_100C_1v60 and ff_n40C_1v95), and the kit's KLayout DRC deck then runs on one thread on a copy of the routed GDS with its pins copied onto drawing metal (own row flow_drc). The slack and the violations are rows of the table above. The routed GDS stays in build/.

### Wake-up

The wake bench (tb/wake_bench.py) writes two decks through the sign-off header and netlist and runs them one after the other. tb/wake.sp runs the waking copy for 2.1 us with the sequencer in ngspice's d_cosim: en rises at 0.1 us just after a clock edge, and the gain window is 1.9 to 2.0 us after en. tb/wake_steady.sp runs a copy that starts in its running state (en high, fc low) for 0.3 us with the same options, step and sources; its window from 0.2 us gives the steady gain, and its drift from the window before it is the own row wake_steady_drift. The datasheet's Wake-up table gives fc's edges, ready and the time to within 1 dB at every corner.

Both decks include mode.spice, which tb/decks.py writes from $SIGNOFF_LOW_POWER, and drive the core's lp pin from it, as tb/wake.sp also drives the sequencer's. The own rows wake_lp, function_lp and wake_steady_drift_lp therefore run the same bench with lp high from the start, an enable straight into lp.

The mode-change bench (tb/mode_change_bench.py) has the same structure. tb/mode_change.sp starts a copy enabled and running in the mode given by low_power, with the sequencer released from reset and enabled at the start, so the sequencer makes its enable pulse on a copy that is already at its running state. Its fc falls at 0.91 us, and lp moves to the other mode at 0.975 us, 1.5 ns after a clock crossing, on the sequencer's input and through a buffer on the core's pin. ready is then still low, so the change restarts its count, and the run ends 2.0 us after the lp edge. The steady gain of the new mode comes from tb/wake_steady.sp with mode_after.spice in place of mode.spice. The bench prints the gain error of the 100 ns window ending 2 us after the lp edge, fc's edges and ready's rise from the lp edge, the time to within 1 dB and g1 - vb1 and gf - vbf at fc's fall. It fails when ready is high at the lp edge or rises before the new fc pulse ends, when fc does not pulse, or when any edge is missing. That ready falls when lp moves after ready is the logic bench's to show. The own row mode_change holds the gain error to 1 dB from either mode, where low_power is the mode before the change.

### Planted faults

Each fault is a patch applied to a copy of the project by signoff's faults check; its first lines say that it is a deliberate test bug.

<!-- begin faults (generated by scripts/datasheet.py; edit the generator, not this block) -->
| Fault | What it does | Caught by |
|---|---|---|
| seq_count_off_by_one | The fast-charge flop compares the count with <= where < was meant, so fc stays high for 13 clock cycles instead of 12. | spec:logic_bench, 224 (at most 0) at tt |
| cc2_decimal_slip | The coupling capacitor Cc2 is entered with its sides a factor of ten short (2.724 um for 27.24 um), a slip of the decimal point when typing the size. | spec:gain, 7.104888 dB (at least 14) at ff_cold |
| lp_vb2_units_swapped | The finger counts of the vb2 mirror's two parts are swapped, so 21 units stay on in lp and only 4 are switched. | spec:idd_lp, 3.80304 mA (at most 3) at tt low_power=1 |
| r3_decimal_slip | The four segments of R3 are entered a factor of ten short (1.42 um for 14.2 um), a slip of the decimal point. | spec:nf_model, 6.28061 dB (at most 4.5) at ss_hot |
| vdd_via_left_off | The signal row's supply bar is drawn out onto the right-hand vdd_rf strap, but the via stack up to the strap is left off. | lvs:fogwake_core, 42 nets in the layout, 41 in the schematic |
<!-- end faults -->

### Schematic against extracted at tt

The ac bench's stage figures at tt on the schematic (`make datasheet`, with the same sources and no drawn wiring) and on the extracted core of the run above:

<!-- begin stages (generated by scripts/datasheet.py; edit the generator, not this block) -->
| Net | Stage | Schematic (dB) | Extracted (dB) | Loss (dB) |
|---|---|---|---|---|
| out1 | stage 1 | 17.89 | 18.02 | -0.13 |
| g2 | Cc2 divider | -0.20 | -0.31 | 0.11 |
| out2 | stage 2 | 4.98 | 4.92 | 0.06 |
| rf_out | Ccf and follower | -0.92 | -1.24 | 0.31 |
<!-- end stages -->

Stage 1 gains 0.13 dB on the extracted core, because Cex is sized for the drawn gate wiring and the schematic's match is off centre (S11 -7.85 dB at tt on the schematic, -15.76 dB extracted), which outweighs out1's wiring and its coupling to x1. The Cc2 divider loses to g2's capacitance to vss from its own wiring and its route up to Rb2 in the bias. Stage 2 loses to out2's wiring and its coupling to M3's source. The follower loses most, to the capacitance from rf_out to vdd across M4's isolated well and from gf to rf_out. The isolated well of M4 has a further 60 fF to vdd that extraction does not see; with it added at tt the gain drops by 0.013 dB (R23 in doc/design_review.rst).

## Views

An SoC places the macro from these views. Each is made from the sources, and only the Verilog files are committed.

| View | Made by | File | Use |
|---|---|---|---|
| GDS | `make gds` | build/gds/fogwake_core.gds | the drawn core, one flat cell fogwake_core, for the SoC's GDS merge |
| LEF abstract | `make lef` | build/lef/fogwake_core.lef | placement and routing: each pin on its own metal, every other piece of metal as obstruction, SIZE 320 by 356.91 um with ORIGIN 10 0 |
| Verilog blackbox | committed | rtl/fogwake_core.sv | the core in the SoC netlist, with vdd and vss as inout ports (no ifdef) |
| Top module | committed | rtl/fogwake_top.sv | fogwake_core beside fogwake_seq, fc from the sequencer to the core, en and lp shared |
| Extracted netlist | `signoff extract signoff/fogwake_core.toml fogwake_core` | build/extracted/fogwake_core.spice | the flat netlist with wiring capacitance that every row simulates, with the schematic's port order and net names |
| Touchstone | `make touchstone` | build/touchstone/fogwake_CORNER.s2p, fogwake_CORNER_package.s2p | S-parameters at every corner, bare and behind the assumed package, for the board's and the mixer's simulations |

Magic writes the LEF from the drawn GDS with layout/lef.tcl. Each pin's direction and use come from the `*.PININFO` line under the .subckt line of spice/fogwake_core.spice (I input, O output, B inout, P power, G ground), which the LEF script and the blackbox's test both read, so there is one list of pin types. signoff/fogwake_core.toml lists the LEF, so its lef check judges size, pins and cover in CI. `python scripts/lef_pins.py` prints each pin's edge, position and metal from the LEF, and the datasheet's pin table comes from it. The vdd and vss pins are the 4 x 4 um top ends of the left-hand met4 straps; the rest of each strap is obstruction, so the SoC joins its supplies there.

signoff reads no verilog key of an analog configuration. tests/test_blackbox_ports.py compares the blackbox's ports (names, order, directions and supply pins) with the .subckt line and its `*.PININFO`, which LVS and the lef check tie to the layout, and it fails on a copy with a port left out, renamed or turned round. The logic bench elaborates the top module with Icarus and lints it with Verilator, so a port-name slip between the core and the sequencer fails that bench.

## Set-up and use

Two commands do all the set-up on a fresh machine:

```
make typical   # every bench at tt, then the table of rows
make test      # unit tests of our measurement scripts and the model, then the whole sign-off
```

The project needs `signoff`, the sign-off command of these machines, with ngspice and its d_cosim Icarus library, Icarus Verilog, Verilator, Magic, Netgen, KLayout, OpenROAD with OpenROAD-flow-scripts under $FLOW_HOME, and the sky130A PDK under $PDK_ROOT. The Makefile builds a Python environment in build/venv with numpy, scipy, scikit-rf, matplotlib, pytest and klayout. Run the sign-off through `make signoff`, which draws the core, writes its LEF and compiles the sequencer first and puts the Python environment on the path of the benches' scripts. Only a last line of SIGNOFF PASS from `signoff run` is signed off. signoff/pending lists what is still open, and `make signoff` prints it.

| Target | Runs |
|---|---|
| `make ac`, `sp`, `sp_package`, `noise`, `idd`, `startup`, `op`, `pd_rest`, `wake`, `iip3`, `model`, `logic`, `flow` | one bench at tt, on the extracted core |
| `make gds` | the drawn core, build/gds/fogwake_core.gds |
| `make lef` | the core's LEF abstract, build/lef/fogwake_core.lef |
| `make signoff` | both configurations whole, then the pending list |
| `make datasheet` | the schematic runs at tt, then doc/datasheet.md and the README's generated tables from the last `make signoff`, `make iip3-corners`, `make package-envelope`, `make ratings`, `make esd-budget` and `make lp-corners` (RUN_NAME names that run in both) |
| `make plots` | the plots in doc/plots from fresh runs (outside CI) |
| `make touchstone` | build/touchstone/fogwake_CORNER.s2p and fogwake_CORNER_package.s2p at every corner (outside CI) |
| `make flow-only` | the sequencer through the flow in build/flow |
| `make crossing` | the bias, ac and start-up benches once at the crossings of the corner ranges, on the schematic (outside CI) |
| `make idd-corners` | the supply currents at every corner (outside CI) |
| `make iip3-corners` | the two-tone bench at every corner (outside CI) |
| `make package-envelope` | the largest supply bonds for mu above 1 and S11 at most -8 dB, at every corner in each mode (outside CI) |
| `make ratings` | the overload bench, active in each mode and powered down, at every corner, and build/ratings/ratings.csv for the datasheet's absolute maximum ratings (outside CI) |
| `make esd-budget` | S11, NF and mu with 0 to 300 fF added at rf_in and Lg re-chosen, bare and behind the package, in full mode and in lp, at every corner (outside CI) |
| `make lp-corners` | the wake bench in lp and the mode-change bench from either mode, at every corner, and build/lp-corners/summary.csv (outside CI) |

## Benchmark

Measured on this machine, not a timed test. Each .ci/run ran on a fresh clone of commit cf30add with an empty HOME. The 8-core run ran alone. The 2-core run, pinned to cores 0 and 1 (taskset -c 0,1), ran while `make ratings` and `make esd-budget` used cores 2 to 7. The bench times are read from the file times of each run folder.

| Run | Wall time |
|---|---|
| `bash .ci/run`, 8 cores | 893 s (14.9 min) |
| spec and faults of signoff/fogwake.toml inside it | 633 s and 106 s |
| `bash .ci/run`, 2 cores (taskset -c 0,1) | 2146 s (35.8 min) |
| spec and faults of signoff/fogwake.toml inside it | 1861 s and 134 s |
| wake bench a corner, 8-core run | 141 to 159 s in full mode, 193 to 195 s in lp (tt and ss_cold), against its 30 minute time-out |
| mode_change bench a run, 8-core run | 247 to 263 s, against its 30 minute time-out; 209 to 219 s in the 2-core run |
| iip3 bench at tt | 436 s in the 8-core run and 409 s in the 2-core run, against its 30 minute time-out |
| model bench a corner, 8-core run | 28 to 36 s |
| pd_rest bench a corner, 8-core run | 2 to 3 s |
| wake bench in paired runs against the bench at 58ac1ae, started together | tt 137 s and 134 s against 467 s and 464 s; ss_cold 189 s and 166 s against 664 s and 638 s |
| `make iip3-corners` | 33.4 min, one corner after another on one core, beside the other targets |
| `make plots` | 11.2 min, beside `make package-envelope` and `make lp-corners` |
| `make package-envelope` | 4.2 min, both modes |
| `make ratings` | 35.3 min, three corners at a time on one core each, beside the 2-core CI run |
| `make esd-budget` | 26.8 min, three simulations at a time, in both modes |
| `make lp-corners` | 25.8 min, two runs at a time (LP_JOBS=2) on two cores |
| `make typical` | not timed here; its benches run side by side, so it takes about as long as the longest, the iip3 bench |

The wake bench runs its waking copy for 2.1 us and its running copy alone for 0.3 us (R37 in doc/design_review.rst), at least 3.4 times faster than the bench at 58ac1ae in the paired runs, so signoff/pending is empty. The iip3 bench's 436 s is 0.24 of its time-out, the nearest of any bench to a quarter.

## Documents

- doc/datasheet.md: the datasheet, generated from the whole extracted run.
- doc/design_review.rst: the review table with the result of each run.
- doc/design_failures.rst: the design failures met so far, with cause and fix.
- doc/plots: the datasheet's curves and the layout, made by `make plots`.
