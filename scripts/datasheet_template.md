# fogwake datasheet

fogwake is a 921 MHz low-noise amplifier macro on sky130A 1.8 V devices for the receiver of a sensor node that listens in short OOK windows across 915 to 927.75 MHz. It has three stages on a constant-gm bias, keeps both matching inductors off chip, and powers down to a fraction of a microampere between windows. A small sequencer (fogwake_seq) shorts the large bias resistors while their capacitors charge, so the amplifier is back at full gain 2 us after enable.

{{run}} The core is extracted by Magic, capacitance only. The model figures come from the model bench of the same run.

## Block diagram

```
 source 50R -- Lg (Q 40) -- rf_in -|Cdc|- g1 - M1 -+          +- R1 - vdd_rf
                                                   M2 - out1 -|Cc2|- g2 - M3 - out2 -|Ccf|- gf - M4 - rf_out -- mixer transconductors
               Ls (Q 8) to ground -- rf_src -- source of M1      (R3 load)       (sink M5)
 lna_bias: vb1 vbc vb2 vbf vbn -- through Rb1 Rb2 Rbf to g1 g2 gf;  fc shorts Rb1 Rb2 Rbf;  en low pulls every gate off
 fogwake_seq: clk 16 MHz, rst_n, en, lp -- fc, ready
 vdd_rf: R1, R3 and M4's drain, fed from vdd through 23 ohm and held by 40 pF of MIM to vss
```

![layout](plots/layout.png)

The drawn core is 320 x 357 um. rf_in and rf_src leave at the left edge, rf_out at the right edge.

## Pins

| Pin | Direction | Domain | Function |
|---|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V | analog supply and ground |
| rf_in | input | RF | pad side of the 8 pF DC block, Lg connects here |
| rf_src | inout | RF | source of the input device, Ls to ground connects here |
| rf_out | output | RF | follower output, DC-coupled to the mixer transconductors, which it biases |
| en | input | vdd_dig | 1 active, 0 power-down |
| fc | input | vdd_dig | 1 shorts the bias resistors, from fogwake_seq |
| lp | input | vdd_dig | 1 low-power mode, 0 full mode |

Where each pin lies, from the LEF abstract that `make lef` writes with Magic from the drawn GDS (build/lef/fogwake_core.lef). Positions are in um along the named edge from the macro's lower left corner, and the macro is 320 x 356.91 um with its origin 10 um in from the left edge (LEF ORIGIN 10 0). Every other piece of metal in the LEF is obstruction.

{{pins}}

| fogwake_seq pin | Direction | Function |
|---|---|---|
| clk | input | 16 MHz clock |
| rst_n | input | asynchronous reset, active low |
| en | input | enable, asynchronous; low clears fc and ready at once |
| lp | input | low-power mode, synchronised; a change while en is high restarts fc and ready as at enable |
| fc | output | high for 12 clock cycles, from the third rising clock edge after en rises |
| ready | output | high from 28 cycles after fc rises while en stays high |

## Operating conditions

| Condition | Range |
|---|---|
| vdd | 1.62 to 1.98 V |
| vdd_dig (en, fc, sequencer) | equal to vdd. lp is squared up by an inverter on vdd, so with vdd_dig below vdd and lp held high in power-down the macro can draw more than the 1 uA power-down limit at ff_hot |
| Temperature | -40 to 85 C |
| Clock of fogwake_seq | 16 MHz. Without a clock fc and ready stay low and the bias settles only through its resistors, more slowly than with the clock and most slowly at ss_cold, with its high resistors and capacitors. No bench runs the core without its clock, so no settling time is given |
| Source | 50 ohm |
| Load | the gates of two 48/0.15 um transconductors, drains at 0.9 V |

The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, high resistors and capacitors), ss_hot (1.62 V, 85 C, high), ff_cold (1.98 V, -40 C, low) and ff_hot (1.98 V, 85 C, low). Gain is the voltage at the transconductors' gate over half the source's open-circuit voltage. NF is referred to a 50 ohm source at 290 K.

## Absolute maximum ratings

| Parameter | Rating |
|---|---|
| vdd to vss | 1.98 V, the top of the operating range, since every device is a 1.8 V device |
| en, fc, lp | vss to vdd_dig, with vdd_dig at most 1.98 V |
| Input power at rf_in | the available power of a 921 MHz tone from 50 ohm through the board's Lg, in the table below |
| ESD at rf_in | none on the die; the SoC must add its own, within the capacitance budget under ESD at rf_in |

The input rating is the available power at which the first terminal pair of a device on the signal path reaches 1.98 V at its peak. `make ratings` (outside CI) runs the overload bench at every corner on the extracted core: a 921 MHz tone stepped from -30 to +10 dBm in 2 dB steps of 150 ns, with the peaks read over the last 20 ns of each step, and the crossing interpolated between the two steps that straddle it. The pairs held to 1.98 V are gate to drain, source and body and drain to source of every transistor with a terminal on rf_in, g1, rf_src, x1, out1, g2, out2, gf or rf_out. Junctions to the body are printed with their forward bias and are not held to 1.98 V. The bench runs three states at each corner: active in full mode, active in lp and powered down with lp low. Active in lp counts the same pairs as active in full mode. The lp switches on the loads and the bias mirrors have no terminal on those nodes, so the bench lists none of them. Powered down, only pairs with a terminal on rf_in, g1, rf_src or x1 count, because those are the nodes that the input drives while stage 1 is off.

{{ratings}}

Every corner:

{{ratings_corners}}

With en low the specification's power-down grounds every NMOS gate while the loads hold the drains of M2, M3 and M4 at the supply, and the pull-downs and the PMOS fast-charge switches on g2 and gf have their gates at the supply. These pairs rest at the supply with no input and are not counted in the power-down rating. One of them has a terminal on an input node: the cascode M2, whose drain-source rests at the supply less x1, and x1 floats within 0.07 V of ground. The last two lines of the table above give the input power at which it passes 1.98 V and its largest peak up to +10 dBm, which the junctions on x1 bound by holding x1 above about -0.5 V.

{{ratings_resting}}

## Board parts and package

| Part | Value |
|---|---|
| Lg | 24.9 nH, 0402 class, Q 40 at 921 MHz, from the source to rf_in |
| Ls | 2.4 nH, Q 8, from rf_src to ground |
| Bond wires assumed | 2 nH and 0.1 ohm on each of vdd and vss, 1 nH on rf_in |
| Lg behind that package | 23.9 nH, so the bond on rf_in completes it; the package rows hold at this value, and the ESD table under ESD at rf_in gives the value that centres S11 in each mode |
| Pad | the kit's analog pad, 29 fF to its isolated deep n-well, no ESD |

The pad has no ESD protection, so the SoC must give rf_in its own protection and keep its capacitance in the match. The resistive loads and the follower's drain sit on an inner rail, vdd_rf, which is fed from vdd through 23 ohm and held to vss by 40 pF of MIM on the die. Each stage's signal current then returns through that MIM, and only stage 1's, which leaves through Ls, crosses the bond wires. vdd_rf sits about 0.14 V below vdd at tt, from the 5.9 mA of the three stages through 23 ohm.

## ESD at rf_in

The SoC's ESD protection at rf_in adds capacitance at the die's rf_in, which the board's Lg must then absorb. `make esd-budget` (outside CI) adds 0 to 300 fF from rf_in to the die's vss and re-chooses Lg on a 0.1 nH grid for each case so that the worst S11 over the five corners is as low as it can be, on the bare board and behind the assumed package, in full mode and in lp. One board serves both modes, so each case gets one Lg, the one with the least worst S11 over the corners of both modes; lp lowers the real part of the input impedance, so it often sets that Lg. The Lg given is the part that is placed; behind the package the 1 nH bond on rf_in adds to it. The figures are from the sp, noise and sp_package decks on the extracted core at every corner, each at its own Lg.

{{esd}}

With the board's Lg of 24.9 nH and no added capacitance, the rows s11 and s11_lp (bare board) and s11_package and s11_package_lp (behind the assumed package, 23.9 nH) give S11 in each mode at its worst corner:

{{s11_modes}}

Behind the assumed package lp sets the budget. It lowers the real part of the input impedance, and the package alone takes most of its S11 margin at ss_cold, so with the assumed bonds an SoC that adds ESD at rf_in and uses lp gets S11 above the specification's -8 dB at the slow corners. The package envelope below shows that in lp the vss bond sets S11 at the slow corners; budgets with other bonds or with the ESD returned elsewhere than the die's vss have not been run.

## Every row at every corner

{{rows}}

Rows marked own are the project's, beside the specification's. The stretch rows iip3 and nf_stretch are met; the attempts that raised the intercept are recorded under R14 and R28 in doc/design_review.rst.

## Schematic against extracted at tt

The schematic column is the same sources without the drawn wiring (`signoff sim signoff/fogwake.toml BENCH --corner tt --schematic`, run by `make datasheet`). Cex is sized for the drawn gate wiring, so the schematic's match is off centre on purpose.

{{schematic}}

## Model against transistors

The model (model/fogwake_model.py) takes device data from op, noise and ac runs of the leaf blocks' schematics and each RF net's wiring capacitance from the extracted core, and the transistor columns come from the whole amplifier's ac and noise runs on the extracted core in the same bench. The model's NF carries M1's gate resistance from the drawn finger count (100 fingers of 3 um, 0.80 ohm with both ends contacted) and M1's induced gate noise with its correlation to the drain noise, which the kit's cards do not hold.

{{model}}

Predicted and simulated wake-up error at 2 us. The prediction takes the charge rule while fc is high and each gate's Rb C decay after it, and leaves out charge injection. The simulation is the wake deck on the leaf schematics with the sequencer.

{{wake_model}}

## Behind the package

sp_package bench: the bond wires, the pad and the board's Lg less 1 nH, at every corner. The same bench runs the band again with 0.01 nH on both supplies, then 3 nH on vss with 0.01 nH on vdd, then 3 nH on both. The own rows hold mu above 1 in each case (mu_package, mu_package_vss, mu_package_3nh), S11 at most -8 dB behind the assumed package (s11_package), and the change of S21 that the 2 nH bonds make at most 1 dB (package_peaking).

{{package}}

The same bench in lp (rows mu_package_lp, mu_package_vss_lp, mu_package_3nh_lp, package_peaking_lp and s11_package_lp):

{{package_lp}}

Envelope from `make package-envelope` (outside CI), in each mode: the largest bond up to which mu stays above 1 from 10 MHz to 5 GHz and S11 at most -8 dB in band, with the other supply bond at 0.01 nH or at the same value, swept over 0.01, 0.5, 1, 1.5, 2, 3, 4, 5, 6, 8 and 10 nH with the rest of the package as above.

{{envelope}}

## Linearity

Two tones at 920 and 922 MHz, -50 and -40 dBm each, IM3 read at 918 and 924 MHz (iip3 bench, tt):

{{iip3}}

Over the corners, from `make iip3-corners` on the same core (outside CI; the stretch row holds tt only):

{{iip3_corners}}

## Low-power mode

lp high cuts off part of each bias mirror and doubles R1 and R3 through PMOS switches, so the amplifier draws less than half of the full mode's current. Every row held in lp stands here beside the full-mode row of the same figure, full mode first in each cell. A cell with one side "not run" is at a corner that the other mode's row does not hold.

{{lp_rows}}

Wake-up and mode change at every corner, from `make lp-corners` (outside CI). The wake bench enables straight into lp; the mode_change bench starts in the mode that low_power gives and changes to the other, so 0 is full mode into lp and 1 is lp into full mode, and the steady gain is that of the new mode:

{{lp_corners}}

## Supply current

The operating-point column is the ac bench's operating point at each corner. The idd rows hold the transient average at tt (active) and at ff_hot (power-down); `make idd-corners` gives the average at every corner outside CI.

{{current}}

Power-down current with the sequencer idle is the idd_pd row above, at ff_hot.

## Operating point for bring-up

op bench: the core at its operating point with the board, the load and en high, at every corner. Each branch is the sum over the drawn fingers of that device in the extracted core. The bias core is the rest of the vdd current, since every load on vdd_rf carries M2, M3 or M4. The headroom rows are the least V_DS - V_dsat over the fingers (own row stack_saturation holds it above 0).

{{op}}

## Wake-up

wake bench: en rises at 0.1 us just after a clock edge, a -50 dBm 921 MHz tone runs throughout, and the sequencer runs in ngspice's d_cosim. Times are from the enable edge. The steady gain comes from a copy that starts in its running state (en high, fc low) in a 0.3 us run of its own, with the same step and tolerances, read over 0.2 to 0.3 us; its drift from the window before is the own row wake_steady_drift. The 1 dB time comes from sliding windows of 16 tone periods (17.4 ns) against that steady gain.

{{wake}}

![wake-up](plots/wake_envelope.png)

## Curves

![gain and NF](plots/gain_nf.png)

![S11 and mu](plots/s11_mu.png)

![two tones](plots/two_tone.png)

The plots are made by `make plots` from fresh runs; each names its runs in its caption.
