# fogwake

fogwake is a 921 MHz low-noise amplifier macro on SKY130 (sky130A, 1.8 V devices) for the receiver of an irrigation sensor node. The node listens in short OOK windows across 915 to 927.75 MHz and sleeps between them, so the amplifier powers down to a fraction of a microampere and is back at full gain 2 us after enable.

The amplifier has three stages on a constant-gm bias and keeps every inductor off chip. Its loads are res_high_po resistors, and its coupling and bypass capacitors are MIM. A small sequencer shorts the large bias resistors with transmission gates while their capacitors charge. That lets the resistors be large enough to add almost no noise and still settle within the wake-up time.

```
 source 50R -- Lg (Q 40) -- rf_in -|Cdc|- g1 - M1 -+          +- R1 - vdd
                                                   M2 - out1 -|Cc2|- g2 - M3 - out2 -|Ccf|- gf - M4 - rf_out -- lna_replica
               Ls (Q 8) to ground -- rf_src -- source of M1      (R3 load)       (sink M5)
 lna_bias: vb1 vbc vb2 vbf vbn -- through Rb1 Rb2 Rbf to g1 g2 gf;  fc shorts Rb1 Rb2 Rbf;  en low pulls every gate off
 fogwake_seq: clk 16 MHz, rst_n, en -- fc, ready
```

## Blocks

| File | Block |
|---|---|
| spice/lna_input_stage.spice | cascode common-source input M1/M2 with the off-chip Ls at rf_src, R1 load of 90 ohm, Cdc and Cex |
| spice/lna_gain_stage.spice | AC-coupled common source M3 with Cc2 and a 140 ohm R3 load |
| spice/lna_follower.spice | AC-coupled NMOS follower M4 (body on its source) with sink M5 |
| spice/lna_bias.spice | beta multiplier with start-up, the bias copies, the fast-charge gates and the power-down switches |
| spice/lna_replica.spice | the two mixer transconductors that load rf_out, schematic only |
| spice/fogwake_core.spice | the core, with wire load estimates and 20 pF of supply bypass |
| rtl/fogwake_seq.sv | wake-up sequencer (fc for 12 cycles, ready at 28) |

The board parts are Lg = 25.5 nH (0402 class, Q 40) and Ls = 1.8 nH (Q 8), in tb/lib/board.spice.

## Ports

| Pin | Direction | Domain | Function |
|---|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V | analog supply and ground |
| rf_in | input | RF | pad side of Cdc, Lg connects here |
| rf_src | inout | RF | source of M1, Ls to ground connects here |
| rf_out | output | RF | follower output, DC-coupled to the mixer transconductors |
| en | input | vdd_dig | 1 active, 0 power-down |
| fc | input | vdd_dig | 1 shorts the bias resistors (from fogwake_seq) |

## Results

Every figure below comes from the schematic with estimated wire loads, in the run `signoff run signoff/fogwake.toml` (SIGNOFF OPEN, the open items being those in signoff/pending). The core is not drawn yet, so no figure is from an extracted layout.

| Row | Figure | Limit | tt | Worst corner | From |
|---|---|---|---|---|---|
| nf | noise.nf_max_db | at most 4.5 dB | 1.87 dB | 2.67 dB (ss_hot) | schematic |
| gain | ac.gain_min_db | at least 14 dB | 23.71 dB | 22.25 dB (ss_cold) | schematic |
| gain_mismatch | ac.gain_min_db | at least 14 dB | 22.09 dB (worst of 30) | | schematic |
| s11 | sp.s11_max_db | at most -8 dB | -20.36 dB | -13.49 dB (ff_cold) | schematic |
| mu | sp.mu_min | above 1 | 2.80 | 2.23 (ss_cold) | schematic |
| idd_active | idd.active_ma | at most 7.5 mA | 5.03 mA | | schematic |
| idd_active_mismatch | idd.active_ma | at most 7.5 mA | 5.37 mA (worst of 30) | | schematic |
| idd_pd | idd.pd_ua | at most 1 uA | | 0.128 uA (ff_hot) | schematic |
| wake | wake.gain_error_db | at most 1 dB | 0.016 dB | 0.018 dB (ff_cold) | schematic with the sequencer |
| function_tt | wake.gain_steady_db | at least 14 dB | 23.73 dB | | schematic with the sequencer |
| function | wake.gain_steady_db | at least 14 dB | 23.73 dB | 22.29 dB (ss_cold) | schematic with the sequencer |
| bias_start | startup.settle_us | at most 2 us | 0.084 us | 0.101 us (ss_cold) | schematic |
| bias_start_mismatch | startup.settle_us | at most 2 us | 0.091 us (worst of 30) | | schematic |
| nf_stretch | noise.nf_max_db | at most 3.5 dB (stretch) | 1.87 dB | | schematic |
| iip3 | iip3.iip3_dbm | at least -10 dBm (stretch) | not measured | | no bench yet |
| bias_running_state (own) | startup.final_error_pct | within 2 % | -0.002 % | 0.006 % (30 samples) | schematic |
| wake_steady_drift (own) | wake.steady_drift_db | at most 0.1 dB | 0.002 dB | 0.007 dB (ss_hot) | schematic with the sequencer |
| model_gain, logic_bench, logic_reset, flow_setup, flow_hold, flow_route | | | not built | | listed in signoff/pending |

`make typical` prints the tt column again from fresh runs.

## Set-up and use

Two commands do all the set-up on a fresh machine:

```
make typical   # the whole amplifier at tt, every bench, then the table of rows
make test      # unit tests of our measurement scripts, then the whole sign-off
```

The project needs `signoff`, the sign-off command of these machines, with ngspice, Icarus Verilog and the sky130A PDK under $PDK_ROOT. The Makefile builds a Python environment in build/venv with numpy, scipy, scikit-rf, matplotlib and pytest. Only a last line of SIGNOFF PASS from `signoff run signoff/fogwake.toml` is signed off. A last line of SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which `make test` prints.

| Target | Runs |
|---|---|
| `make ac`, `sp`, `noise`, `idd`, `startup`, `wake` | one bench at tt |
| `make signoff` | `signoff run` and the pending list |
| `make crossing` | the bias, ac and start-up benches once at the crossings of the corner ranges (outside CI) |
| `make idd-corners` | the supply currents at every corner (outside CI) |

## Benchmark

Measured on this machine (8 cores), not a timed test:

| Run | Wall time |
|---|---|
| `signoff run signoff/fogwake.toml`, whole, with the planted fault | 70 s |
| `signoff sim signoff/fogwake.toml wake --corner tt`, schematic | 58 s |

## Documents

- doc/design_review.rst: the review table with the result of each run.
- doc/design_failures.rst: the design failures met so far, with cause and fix.
