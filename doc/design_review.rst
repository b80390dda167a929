Design review
=============

The plan was reviewed before design work by working concrete cases through it. Each fault found is kept here with the run that covers it. Results are from the schematic with estimated wire loads, in the whole run ``signoff run signoff/fogwake.toml`` unless a row names another run. R10 and R11 came from a second reading of the plan against the specification.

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
     - tests/test_wake_measure.py steps a synthetic 921 MHz tone by +0.5 dB and by -0.5 dB. Both print 0.5 dB (pass). The model's error is not built yet and is listed in signoff/pending.
   * - R2
     - g1 is charged through the fc switch by the vb1 branch current. With a capacitor on vb1 and N = 120 it is 46 mV short at 1.9 us at ss_cold.
     - blocks wake at ss_cold
     - no capacitor on vb1, a 1/50 copy of M1, charge rule on the vb1 current
     - wake bench, g1 - vb1 as a mean over eight tone periods: tt 0.002 mV at fc fall and -0.18 mV at 1.9 us, ss_cold 0.030 mV and -0.13 mV (pass). The first circuit missed this at ss_cold, see the note on the fast-charge gate.
   * - R3
     - An NMOS switch across Rbf stops conducting near 0.8 V, while gf must reach about 1.4 V.
     - costs margin
     - transmission gates across Rb1, Rb2 and Rbf on fc and fc_b restored on vdd
     - wake bench, gf - vbf: tt -0.043 mV at fc fall and -0.018 mV at ready, ss_cold -0.038 mV and -0.001 mV (pass)
   * - R4
     - The gain budget left out the Cc2 and Ccf dividers, the Lg and Ls losses and the follower's body effect.
     - costs margin, blocks model_gain if the model uses the budget
     - Cc2 and Ccf sized against their gate loads, R1 at 90 ohm, the model to take each transfer from block runs
     - ac bench: v(g2)/v(out1) is -0.64 dB at tt and -0.77 dB at ff_cold; v(rf_out)/v(out2) is -0.95 dB at tt and -0.92 dB at ff_cold, because M4 now has its body on its source. Gain 23.71 dB at tt. The model bench is not built yet.
   * - R5
     - The M1 noise term carried a factor of 2, and the stage-2 term left out the Cc2 divider and the load's own noise.
     - wrong terms for the model
     - both terms corrected in the plan
     - noise bench at tt, F - 1 at 921 MHz per device: M1 0.141 (plan 0.08, the card's induced gate noise is in it), M3 and R3 0.136 (plan 0.13), Lg and Ls losses 0.089 (plan 0.11), R1 0.096 (plan 0.07), M4 and M5 0.055 (plan 0.03), M2 0.010 (plan 0.03), Rb1 0.003 (plan 0.005). Total 0.533, NF 1.86 dB (plan 0.51, 1.8 dB). Cdc, wire and gate resistance make no noise in simulation. The model's terms are not built yet.
   * - R6
     - M1 with long fingers contacted at one end has about 9 ohm of gate resistance, which no simulation sees.
     - costs margin on silicon
     - fingers of 3 um contacted at both ends
     - M1 is 100 fingers of 3 um in spice/lna_input_stage.spice. The model term and the drawn finger count are not built yet.
   * - R7
     - The extracted wake bench over 5.1 us of tone is close to the CI time-out.
     - risks CI
     - en at 0.1 us, a steady copy in place of a late window, a step of 37 ps, only the needed nodes saved
     - wake bench at tt on the schematic: 58 s for 2.1 us with a waking and a running copy. The whole signoff run takes 70 s on 8 cores. The extracted run is not built yet.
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

Cases worked and found to hold in the first review: stack headroom at ss_cold outside the crossing, S11 over the corners, mu, power-down current, charge injection when fc opens, and the sequencer under short en pulses, toggling, reset and a missing clock. Of these, the power-down current (0.128 uA at ff_hot), S11 and mu have been simulated. The sequencer cases have not been run, because its bench is not built yet.
