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
| spice/lna_gain_stage.spice | AC-coupled common source M3 with Cc2, a 47 ohm degeneration and a 220 ohm R3 load |
| spice/lna_follower.spice | AC-coupled NMOS follower M4 (body on its source) with sink M5 |
| spice/lna_bias.spice | beta multiplier with start-up, the bias copies, the fast-charge gates and the power-down switches |
| spice/lna_replica.spice | the two mixer transconductors that load rf_out, schematic only |
| spice/fogwake_core.spice | the core, with 20 pF of supply bypass in ten units, each behind its own 240 ohm |
| layout/fogwake_core.py | the drawn core, a klayout.db script that takes every size from spice/ |
| rtl/fogwake_seq.sv | wake-up sequencer (fc for 12 cycles, ready at 28) |

The board parts are Lg = 25.5 nH (0402 class, Q 40) and Ls = 1.8 nH (Q 8), in tb/lib/board.spice. The package assumed by the sp_package bench has 2 nH and 0.1 ohm bond wires on vdd and vss and 1 nH on rf_in, with the analog pad's 29 fF. The pad has no ESD, so the SoC must give rf_in its own protection.

## Ports

| Pin | Direction | Domain | Function |
|---|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V | analog supply and ground |
| rf_in | input | RF | pad side of Cdc, Lg connects here |
| rf_src | inout | RF | source of M1, Ls to ground connects here |
| rf_out | output | RF | follower output, DC-coupled to the mixer transconductors |
| en | input | vdd_dig | 1 active, 0 power-down |
| fc | input | vdd_dig | 1 shorts the bias resistors (from fogwake_seq) |

## Layout

`make gds` runs layout/fogwake_core.py, which writes build/gds/fogwake_core.gds (never committed). The core is one cell of 320 x 315 um. rf_in and rf_src leave at the left edge, with Cdc and M1 right behind the pad, and the signal runs left to right through the input stage, the gain stage and the follower, with rf_out at the right edge. A routing channel above the signal row carries g1, vbc, g2, gf, vbn and rf_out up to the bias, which sits behind its own substrate-tap ring. The ten bypass units and their resistors lie along the top, and met4 straps on both sides carry vdd and vss. M4, the copy of M4 in the bias and the NMOS of the gate across Rb1 sit in isolated p-wells in deep n-well. mn1 is interdigitated with the four mn2 units in one row with dummies, and every PMOS mirror unit sits in one row, in one orientation, with dummies. M1 has 100 fingers of 3 um contacted at both ends. The ports and the probed inner nets (g1, out1, g2, out2, gf, nrb, vb1, vbf) are labelled on metal.

signoff/fogwake_core.toml checks the drawn cell alone: Magic's and the kit's KLayout DRC, LVS, extraction and the core's gain at tt, ss_cold and ff_hot. It ends in SIGNOFF PASS, with the layout fault vdd_via_left_off caught by LVS. signoff/fogwake.toml lists fogwake_core with its layout, so every locked and own row runs on the extracted core. The leaf blocks stay listed as schematic cells, and lna_replica stays a schematic.

## Results

Every figure below comes from the extracted core with the schematic replica load, in the run `make signoff` (SIGNOFF OPEN for signoff/fogwake.toml, the open items being those in signoff/pending). signoff's values.csv marks these rows "schematic" because the replica is a schematic. Its run notes name lna_replica alone as simulated without layout.

| Row | Limit | tt | Worst corner | Margin |
|---|---|---|---|---|
| nf | at most 4.5 dB | 2.36 dB | 3.27 dB (ss_hot) | 1.23 dB |
| gain | at least 14 dB | 20.92 dB | 19.59 dB (ss_cold) | 5.59 dB |
| gain_mismatch | at least 14 dB | 20.38 dB (worst of 30) | | 6.38 dB |
| s11 | at most -8 dB | -16.97 dB | -13.03 dB (ff_cold) | 5.03 dB |
| mu | above 1 | 2.04 | 1.73 (ss_cold) | 0.73 |
| idd_active | at most 7.5 mA | 4.76 mA | | 2.74 mA |
| idd_active_mismatch | at most 7.5 mA | 5.25 mA (worst of 30) | | 2.25 mA |
| idd_pd | at most 1 uA | | 0.131 uA (ff_hot) | 0.87 uA |
| wake | at most 1 dB | 0.010 dB | 0.0105 dB (ff_cold) | 0.99 dB |
| function_tt | at least 14 dB | 20.94 dB | | 6.94 dB |
| function | at least 14 dB | 20.94 dB | 19.63 dB (ss_cold) | 5.63 dB |
| bias_start | at most 2 us | 0.109 us | 0.136 us (ss_cold) | 1.86 us |
| bias_start_mismatch | at most 2 us | 0.114 us (worst of 30) | | 1.89 us |
| nf_stretch | at most 3.5 dB (stretch) | 2.36 dB | | 1.14 dB |
| iip3 | at least -10 dBm (stretch) | -14.37 dBm | | missed by 4.37 dB |
| mu_package (own) | above 1 | 1.87 | 1.61 (ff_cold) | 0.61 |
| bias_running_state (own) | within 2 % | -0.002 % | 0.002 % (30 samples) | |
| wake_steady_drift (own) | at most 0.1 dB | 0.001 dB | 0.0016 dB (ss_hot) | |
| core_gain (drawn core alone) | at least 14 dB | 20.92 dB | 19.59 dB (ss_cold) | 5.59 dB |
| model_gain, logic_bench, logic_reset, flow_setup, flow_hold, flow_route | | not built | | listed in signoff/pending |

The stretch row iip3 stays unmet. Stage 2 sets it, and the attempts that traded gain for linearity are recorded under R14 in doc/design_review.rst. `make iip3-corners` on the extracted core gave -14.37 dBm at tt, -16.10 at ss_cold, -14.13 at ss_hot, -14.78 at ff_cold and -12.31 at ff_hot, in 44.5 min.

### Schematic against extracted at tt

The schematic column is the same sources without the drawn wiring (`signoff sim signoff/fogwake.toml BENCH --corner tt --schematic`). Cex is sized for the drawn core, so the schematic's match is off centre on purpose.

| Figure | Schematic | Extracted |
|---|---|---|
| gain (ac) | 21.62 dB | 20.92 dB |
| NF | 2.29 dB | 2.36 dB |
| S11 | -8.66 dB | -16.97 dB |
| mu | 2.52 | 2.04 |
| mu_package | 2.22 | 1.87 |
| idd active | 4.76 mA | 4.76 mA |
| wake error, steady gain | 0.008 dB, 21.63 dB | 0.010 dB, 20.94 dB |

The 0.70 dB of gain lost in the layout splits by net as the ac bench's stage figures show:

| Net | Stage | Schematic | Extracted | Loss | Cause |
|---|---|---|---|---|---|
| out1 | stage 1 | 18.50 dB | 18.40 dB | 0.10 dB | the match with the extracted gate wiring, out1's wiring and its 34 fF to x1 |
| g2 | Cc2 divider | -0.48 dB | -0.63 dB | 0.15 dB | g2's 34 fF to vss, from its own wiring and its route up to Rb2 in the bias |
| out2 | stage 2 | 4.49 dB | 4.39 dB | 0.10 dB | out2's wiring and its 27 fF to M3's source |
| rf_out | follower | -0.88 dB | -1.19 dB | 0.31 dB | 98 fF from rf_out to vdd across M4's isolated well and 33 fF from gf to rf_out |

The isolated well of M4 misses another 60 fF to vdd that extraction does not see. With it added at tt the gain drops by 0.013 dB (R23 in doc/design_review.rst).

## Set-up and use

Two commands do all the set-up on a fresh machine:

```
make typical   # the whole amplifier at tt, every bench, then the table of rows
make test      # unit tests of our measurement scripts, then the whole sign-off
```

The project needs `signoff`, the sign-off command of these machines, with ngspice and its d_cosim Icarus library, Icarus Verilog, Magic, Netgen, KLayout and the sky130A PDK under $PDK_ROOT. The Makefile builds a Python environment in build/venv with numpy, scipy, scikit-rf, matplotlib, pytest and klayout. Run the sign-off through `make signoff`, which draws the core and compiles the sequencer first and puts the Python environment on the path of the benches' scripts. Only a last line of SIGNOFF PASS from `signoff run` is signed off. A last line of SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which `make signoff` prints.

| Target | Runs |
|---|---|
| `make ac`, `sp`, `sp_package`, `noise`, `idd`, `startup`, `wake`, `iip3` | one bench at tt, on the extracted core |
| `make gds` | the drawn core, build/gds/fogwake_core.gds |
| `make signoff` | both configurations whole, then the pending list |
| `make crossing` | the bias, ac and start-up benches once at the crossings of the corner ranges, on the schematic (outside CI) |
| `make idd-corners` | the supply currents at every corner (outside CI) |
| `make iip3-corners` | the two-tone bench at every corner (outside CI) |

## Benchmark

Measured on this machine (8 cores), not a timed test:

| Run | Wall time |
|---|---|
| `make signoff`, both configurations with both planted faults | 10.8 min |
| wake bench on the extracted core, inside that run | 509 s at tt, 554 s at ss_cold |
| iip3 bench on the extracted core, inside that run | 445 s |
| `signoff sim signoff/fogwake.toml wake --corner tt --schematic` | 44 s |

## Documents

- doc/design_review.rst: the review table with the result of each run.
- doc/design_failures.rst: the design failures met so far, with cause and fix.
