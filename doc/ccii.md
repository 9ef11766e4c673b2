# The CCII+ conveyor

The conveyor copies the voltage on Y onto X and conveys the current forced into X to Z with the same sense. The follower is the four-transistor class-AB core of the VF-B cell (Design and Applications of CMOS Current Conveyors, section 4.1.2). MP1 and MN2 shift Y up and down by one gate voltage each, and the output pair MN4 and MP3 brings X back to Y. MP5 and MN6 bias the input followers with I_B = 10 uA, and the output pair carries I_Q = k I_B with k = 1.5. Its drain currents go to two low-voltage cascode mirrors (section 4.2.2 of the same dissertation), and Z carries i(MP3) - i(MN4), the current into X. Each follower has its body tied to its source, so there is no body effect in the voltage path and Rx = 1/(gm3 + gm4). A constant-gm reference with an rppd R_B biases everything, which makes Rx follow R_B over temperature and corner.

The conveyor is built for ECG and EEG front ends, so flicker noise in the 0.05 Hz to 150 Hz band and rejection of the 50 Hz on the supply shape it as much as the rows of the specification do. Three things serve that. MN2 has a drain cascode, MN2C, whose gate sits on A, so neither MN2's drain nor, through the mirror, MN4's drain follows VDD. Every bias source and both Z mirrors have rppd source degeneration, which cuts their current noise. The core devices are long and large for their flicker noise.

![CCII+ schematic](ccii.svg) ![Constant-gm reference](ccii_ref.svg)

The schematic is xschem/ccii.sch with the reference as a block of its own, xschem/ccii_ref.sch, and `make pictures` exports both pictures. No size is typed into either. Each W, L, finger count and rppd length is a tcleval() attribute that reads the sizes file of the sizing script (Sizing of the conveyor), so a size fault changes the netlist.

| Port | Direction | Function |
|---|---|---|
| VDD | supply | 3.3 V |
| VSS | supply | 0 V and the substrate |
| Y | input | high-impedance voltage input, biased near 1.65 V by the user |
| X | input/output | follows Y, low-impedance current input |
| Z | output | high-impedance current output, iz = +ix |

## Bias

MNR1 and MNR2 (K = 4) with the PMOS mirror MPR1, MPR2 form a beta multiplier whose current is set by R_B, six rppd units in series. The NMOS bias devices (MNR1, MN6, MNB) sit on 0.12 V of degeneration at their current and the PMOS ones (MPR1, MPR2, MP5, MPB) on 0.3 V. One drop for each family keeps its mirror ratios. The NMOS drop is small on purpose. MNR1's resistor subtracts from R_B in the loop, and at 0.3 V the loop was left with 22 % of R_B, so weak that ngspice's operating point at the cold corners was not the circuit's equilibrium (R5.4 in the Design review). At 0.12 V the rx bench on the schematic converges at every corner without homotopy, and rx_slope agrees with rx within 0.004 %.

The cascode gates come from diodes that are slices of the cascodes themselves, MNC of MN9 and MPC of MP9, at the cascodes' current density. Their VGS therefore follows the cascodes' over process and temperature, and the resistors under them (RCN, RCP) set the VDS of the mirror devices. MPB feeds MNC and MNB draws from MPC, 5 uA each.

The start-up circuit is two long diodes, MS1 and MS2, from VBP down to VBN. With the reference off, VBP sits near VDD and VBN near VSS, and the chain feeds current into MNR1 until the loop starts. Once the reference runs, the chain carries at most 0.16 nA (ff_125, sizing/corners.tsv). The start-up bench reads the reference current from node voltages only, so it runs on the extracted conveyor as on the schematic. Each conveyor's V(RS) is divided by the resistance of a replica of the R_B chain drawn in the bench, which carries the corner and temperature of rppd. The startup bench, which the row holds, ramps one conveyor in 10 us and starts another at full supply from the zero state (VBN held at 0 V in the operating point by .ic), and counts the distinct states that the two settle in (DR3 in the Design review). A conveyor still moving at the end proves no equilibrium and counts as not started. The bench startup_slow, held by a stretch row of its own, ramps in 1 us and in 1 ms and starts a third conveyor with the loop fully on. The split keeps the row's bench at two conveyors for 0.42 ms, which the fault startup_removed simulates at every corner. With the start-up circuit removed the zero state stays on the extracted conveyor, and the count is two, at ten corners. At tt_125, sf_125, fs_125 and ss_m40 a conveyor is still leaving the zero state from leakage 420 us in, which counts as not started, and at ff_125 it leaves within the window, so the fault shows at 14 corners (post script of this commit on the fault's runs of commit a8d0fc7).

## Operating point

The table comes from sizing/oppoint.tsv of `make size` at commit f32420a, with X open and Y and Z at 1.65 V. ID, VDS and the margin VDS - VDSsat (magnitudes) are at tt_27, and the least margin is taken over the 15 corners and the crossings ss_125_bcs and sf_125_bcs. The diodes (MNR1, MPR2, MNC, MPC, MS1, MS2) are left out, since gate on drain keeps them saturated. The supply current at tt_27 is 70.3 uA.

| Device | Role | ID (uA) | VDS (V) | Margin (V) | Least margin (V) | At |
|---|---|---|---|---|---|---|
| MN9 | NMOS cascode, input | 15.05 | 0.460 | 0.326 | 0.121 | ff_125 |
| MN7 | NMOS mirror, input | 15.05 | 0.342 | 0.146 | 0.125 | ss_m40 |
| MN8 | NMOS mirror, output | 15.05 | 0.347 | 0.151 | 0.130 | ss_m40 |
| MP7 | PMOS mirror, input | 15.05 | 0.329 | 0.173 | 0.155 | ss_m40 |
| MP8 | PMOS mirror, output | 15.05 | 0.330 | 0.173 | 0.156 | ss_m40 |
| MP9 | PMOS cascode, input | 15.05 | 0.524 | 0.399 | 0.166 | ff_125 |
| MN2 | input follower, NMOS | 10.06 | 0.556 | 0.423 | 0.185 | ff_125 |
| MP3 | output pair, pull-down | 15.05 | 0.729 | 0.621 | 0.405 | sf_125_bcs |
| MP5 | follower source | 10.02 | 0.729 | 0.536 | 0.422 | ss_125_bcs |
| MN4 | output pair, pull-up | 15.05 | 0.676 | 0.544 | 0.443 | fs_m40 |
| MN6 | follower sink | 10.06 | 0.906 | 0.725 | 0.634 | ss_125_bcs |
| MN10 | NMOS cascode, output | 15.05 | 1.183 | 1.050 | 0.833 | ss_125_bcs |
| MP10 | PMOS cascode, output | 15.05 | 1.200 | 1.075 | 0.867 | ss_125_bcs |
| MPB | source of the NMOS cascode bias | 5.01 | 1.739 | 1.547 | 1.130 | ss_125_bcs |
| MNR2 | reference, K = 4 | 5.00 | 1.792 | 1.661 | 1.334 | ss_125_bcs |
| MNB | sink of the PMOS cascode bias | 5.05 | 1.841 | 1.660 | 1.334 | ss_125_bcs |
| MN2C | drain cascode of MN2 | 10.06 | 1.719 | 1.577 | 1.507 | fs_m40 |
| MPR1 | reference mirror | 5.01 | 2.113 | 1.920 | 1.642 | ss_125_bcs |
| MP1 | input follower, PMOS | 10.02 | 2.275 | 2.167 | 1.956 | ff_125 |

Every device keeps at least 0.1 V, and `make margins` holds that in CI (Structure and margin checks, section Saturation margins). The NMOS mirror and its input cascode share the tightest pair. VDS of MN7 plus VDS of MN9 is VGS of MN7, so the cold corners squeeze MN7 and the hot ones MN9, and RCN sits where both keep 0.12 V.

## Results on the schematic

Sign-off now judges every row on the extracted layout, and Before and after extraction sets each row's figures on both netlists side by side. Figures from here on are from the sign-off run of commit f32420a (`make test`) on the schematic netlist, at the 15 corners and with the 30-sample Monte Carlo at tt_27, unless another run is named. Where a figure needs a bench changed, we copy run.sp and cells.spice of `signoff sim signoff/acamp.toml BENCH --corner CORNER --samples 0` into a folder of our own with the kit's .spiceinit, make the edit that the text names and run `ngspice -b`. Rows are cited by name, and their limits are the specification's. The last column gives the figure of the previous schematic, from the sign-off run of commit 717ebd0.

| Row | Worst | At | Margin | Before the revision |
|---|---|---|---|---|
| vx_vy_gain | 0.99821 V/V | fs_m40 | 0.0182 V/V | 0.9871 |
| iz_ix_gain | 1.0002 A/A | fs_m40 | 0.0098 A/A | 1.0001 |
| rx | 2207 Ohm | ss_125 | 793 Ohm | 1757 Ohm |
| offset_sigma | 0.730 mV | tt_27, 30 samples | 1.270 mV | 1.54 mV |
| iz_ix_sigma | 0.144 % | tt_27, 30 samples | 0.356 % | 0.125 % |
| supply_current | 100.6 uA | ff_125 | 49.4 uA | 109.8 uA |
| offset_typical | Vx - Vy = +15.0 uV | tt_27 | 1.985 mV | -14.7 uV |
| startup | started = 1 | all corners | | 1 |
| offset_corners (stretch) | Vx - Vy = -103.4 mV | sf_125 | missed at 14 of 15 corners | -96.6 mV |
| bw_voltage (stretch) | 20.7 MHz | ss_125 | 15.7 MHz | 57.5 MHz |
| bw_current (stretch) | 6.03 MHz | ss_125 | 1.03 MHz | 9.29 MHz |
| noise_band_ecg (own stretch) | 7.59 uVrms | ff_125 | missed at all 15 corners | 18.11 uVrms |
| psrr_50 (own stretch) | 64.0 dB | fs_27 | 4.0 dB | 42.4 dB |

Every binding row keeps at least 20 % of its range to spare at its worst corner. The sizes file gives 7521 um2 of gate area for all devices, against the 10000 um2 that keeps the area row in reach after layout. On the 10 us ramp every reference starts, and the planted faults of the conveyor are caught on the schematic except one. follower_l_doubled (MP1 at L = 4 um) gives Vx - Vy = 17.5 mV at tt_27, startup_removed gives started = 0 at all corners, and mpb_doubled (MPB with 8 fingers) takes MN9 to 0.019 V of margin at ff_125, which `make margins` fails. z_mirror_w_cut (MN8 5 % narrower) gives Iz/Ix of 0.9917 to 0.9921 and is no longer caught, because the degeneration sets the mirror ratio more than the widths do. It stays listed in signoff/pending.

## Ranges

The table gives tt_27 and the corner where each edge is tightest. `signoff sim signoff/acamp.toml vyrange ixrange zrange --samples 0` prints all 15 corners.

| Edge | tt_27 | Tightest | At | Before |
|---|---|---|---|---|
| Vy low (V) | 1.036 | 1.215 | sf_125 | 1.178 |
| Vy high (V) | 2.185 | 2.091 | fs_m40 | 2.105 |
| Ix low (uA) | -43.4 | -34.1 | ss_m40 | -131.9 |
| Ix high (uA) | 33.3 | 16.6 | ss_m40 | 139.9 |
| Rz at mid-rail (MOhm) | 317 | 252 | ff_m40 | 316 |
| Z low (V) | 0.653 | 0.853 | ff_125 | 0.896 |
| Z high (V) | 2.464 | 2.379 | ff_m40 | 2.388 |

The X-current range is the price of the mirrors' degeneration. A current of 50 uA into X adds 0.4 V of drop across RN7 at its 8 kOhm, which the NMOS mirror and its cascode no longer have, and the PMOS side loses the same. The architecture asks for at least -50 uA and +50 uA (R4.2 in the Design review), which this revision does not give. The rows ix_low and ix_high now hold these bounds at every corner, so the shortfall stands in signoff/pending with its figures. The trade is in the noise section below. For the amplifier the range is ample, since 5 mV across R1 = 15 kOhm is 0.33 uA. At the -40 C corners ngspice reaches some ixrange points beyond the edges only through its transient fallback, which sign-off notes.

## Noise

The noise bench has X open and gives vn_1k and vn_band (0.5 Hz to 150 Hz) referred to Y. The noise_half bench puts the conveyor in the amplifier half circuit, with X returned to mid-rail through R1/2 = 7.5 kOhm and 1 F in series and Z loaded by R2 = 0.9 MOhm, and gives vn_half (0.05 Hz to 150 Hz). Both resistors are noiseless. noise_band_ecg holds vn_half because only this circuit sees the current noise of the Z mirrors. At tt_27 vn_half is 6.33 uVrms, against 14.64 uVrms before the revision, and it is worst at ff_125 with 7.59 uVrms against 18.11 uVrms. Two conveyors as the amplifier give 8.95 uVrms at tt_27 as a root sum of squares, against the 4.5 uVrms that IEC 60601-2-25 (Particular requirements for electrocardiographs) leaves the amplifier. noise_band_ecg misses its 3.2 uVrms by 2.0 times at tt_27 and 2.4 times at ff_125.

`tclsh analysis/noise_budget.tcl` simulates the half circuit and reads each device's input-referred integrated noise from ngspice's per-device summary. At each corner the shares add up to vn_half squared within 0.01 %. Before the revision is its run at commit 717ebd0, after is its run on the figures of the sign-off run of commit f32420a. The table groups the devices.

| Group | Before, tt_27 (uV2) | After, tt_27 (uV2) | After, tt_27 (%) | After, ff_125 (uV2) |
|---|---|---|---|---|
| NMOS mirror MN7, MN8 (and RN7, RN8 after) | 20.06 | 15.02 | 37.5 | 22.54 |
| reference MNR1, MNR2, MPR1, MPR2 and their resistors | 73.01 (MNR1 and MN6) | 12.87 | 32.1 | 16.27 |
| PMOS mirror MP7, MP8 (and R7, R8 after) | 72.58 | 8.06 | 20.1 | 13.43 |
| core NMOS MN2, MN4 | 34.25 | 2.28 | 5.7 | 2.91 |
| core PMOS MP1, MP3 | 10.01 | 1.04 | 2.6 | 1.37 |
| the other devices | 4.50 | 0.79 | 2.0 | 1.07 |
| total | 214.41 | 40.05 | | 57.57 |

The Z mirrors now carry 58 % and the reference 32 %, so the next gains must come from them. Both are bought with headroom or bandwidth. We ran the trade with sizes from sizing/size.tcl at other mirror choices and `signoff sim signoff/acamp.toml noise ixrange izix --samples 0`, before the NMOS bias drop was cut from 0.3 V to 0.12 V, which lowers every noise figure by about 3 %. Only the chosen row and the 0.25 V row keep 0.1 V of margin everywhere, since the cascode bias was not re-centred for the others, which leave MN9 under it at ff_125.

| Z-mirror drop at I_Q | Mirror gate area, PMOS and NMOS (um2) | vn_half worst (uVrms) | Ix range worst (uA) | bw_current worst (MHz) |
|---|---|---|---|---|
| 0.01 V | 360 and 144 | 14.21 | not run | 7.82 |
| 0.06 V | 480 and 384 | 8.31 | -55.7 to +39.6 | 5.57 |
| 0.08 V | 360 and 240 | 8.39 | -46.2 to +27.7 | 6.35 |
| 0.12 V (chosen) | 360 and 144 | 7.80 | -33.0 to +16.4 | 6.02 |
| 0.25 V and 0.3 V | 120 and 120 | 7.06 | -20.1 to +9.9 | 6.76 |

Without degeneration the mirrors give 115.4 uV2 at tt_27 instead of 22.7 uV2. More drop costs X-current range and more area costs current bandwidth, since the mirror pole is set by the degeneration resistance and the gate area together. A drop of 0.06 V, which still misses +50 uA at ss_m40, leaves vn_half at 8.31 uVrms. The reference's share falls only with longer devices, whose area grows as the square of the length at a fixed gm/ID. We put our best figure, 6.33 uVrms at tt_27 and 7.59 uVrms at ff_125, in the noise_band_ecg row of signoff/pending.

## Supply into Z

In the amplifier the output is the current at Z, and VDD reaches it through the PMOS Z mirror. The psrr bench holds Z at 1.65 V and prints the current into Z per volt on VDD at 50 Hz as psrr_z_50, without a bound until the amplifier sets one. The gates of MP8 and MP10 move with VDD, so the ripple current is VDD times the output conductance of the degenerated cascode. At tt_27 on the schematic the operating point gives ro8 = 4.44 MOhm, gm8 + gmb8 = 228 uS, R8 = 7.94 kOhm, ro10 = 3.45 MOhm and gm10 + gmb10 = 332 uS. That makes 12.5 MOhm under MP10 and 14.3 GOhm at Z, or 70 pA/V. The bench gives 67.6 pA/V at -2.7 degrees (an op and AC deck of our own on xschem/ccii.spice, tt_27). Over the corners the psrr bench gives 41 pA/V (fs_m40) to 328 pA/V (ff_125) on the schematic, rising with temperature as ro falls, and 98 pA/V (ff_27) to 274 pA/V (sf_125) after extraction (Before and after extraction). At 27 C and below extraction adds about 30 pA/V, which a coupling of some 0.1 pF from VDD to Z would give at 50 Hz. We have not traced it. The NMOS side sees no VDD at its terminals. Its output resistance of 0.32 GOhm sets Rz and not this row.

## Offset over corners

With X open, Vx - Vy is VSG of MP1 less VGS of MN2 at I_B. The trim nulls it at tt_27 only, and away from there it runs from +81.8 mV (fs_m40) to -103.4 mV (sf_125). We split it by simulating MP1 and MN2 alone at every corner of the design just before the NMOS bias drop moved to 0.12 V, which moves no offset by more than 0.8 mV, each at its in-circuit drain voltage and current, and the split adds up to the vxvy figure within 0.5 mV at all 15 corners.

| Corner | Offset (mV) | Temperature part (mV) | Reference current part (mV) | Process part (mV) |
|---|---|---|---|---|
| tt_m40 | +31.6 | +29.0 | +2.7 | 0.0 |
| tt_125 | -56.1 | -52.1 | -4.1 | 0.0 |
| ss_m40 | +39.5 | +29.0 | +5.5 | +5.2 |
| sf_27 | -48.5 | 0.0 | -0.1 | -48.3 |
| sf_125 | -103.6 | -52.1 | -4.6 | -47.0 |
| fs_m40 | +81.9 | +29.0 | +2.7 | +50.3 |

Two parts dominate. At sf and fs the NMOS and PMOS thresholds move apart by about 48 mV, nearly independent of temperature. At a fixed 10 uA VSG of MP1 falls by 1.42 mV/K and VGS of MN2 by 0.93 mV/K, because the wide PMOS at gm/ID near 21 sits further below its zero-temperature-coefficient point than the NMOS at 15. The reference current, which grows from 8.6 uA to 12.6 uA in the followers from -40 C to 125 C, adds 3 mV to 7 mV through the followers' different 1/(gm/ID).

We weighed three changes. Matching the two temperature coefficients cannot work, because at equal VGS the PMOS stays 0.35 to 0.55 mV/K steeper over a sixtyfold range of NMOS current density, and the process part is untouched. A replica of the follower pair that sets the bias corrects only the followers, while the output pair is a second NMOS and PMOS pair in the same translinear loop, so it removes about half. It also needs the follower current to swing two to five times and adds the replica's own mismatch. A loop round the input stage removes all three parts, so we tried it. A PMOS pair (200 um/4 um, 20 fingers a side) compares X with Y at 10 uA from a copy of MP5 and R5, loads into an NMOS cascode mirror on VCN and drives a new node G that takes the gates of MP1 and MN2. An NMOS gate capacitor of 30 um/20 um on G sets the dominant pole. The netlist is doc/offset_loop.spice, and its figures come from the same `signoff sim` commands with it in place of xschem/ccii.spice.

| Figure | Limit | Conveyor | With the loop |
|---|---|---|---|
| offset_corners | 2 mV | 103.6 mV (sf_125) | 0.34 mV (ff_125) |
| offset_sigma | 2 mV | 0.763 mV | 0.609 mV |
| rx | 3000 Ohm | 1528 to 2207 Ohm | 0.39 to 1.30 Ohm |
| supply_current | 150 uA | 53.6 to 100.7 uA | 61.3 to 115.0 uA |
| noise_band_ecg | 3.2 uVrms | 5.79 to 7.80 uVrms | 5.31 to 7.63 uVrms |
| psrr_50 | 60 dB | 64.8 to 69.3 dB | 127.9 to 153.7 dB |
| bw_voltage | 5 MHz | 20.6 to 30.2 MHz | 6.42 to 8.77 MHz |
| bw_current | 5 MHz | 6.02 to 8.11 MHz | 6.91 to 9.24 MHz |
| iz_ix_gain | 0.99 to 1.01 | 1.0001 to 1.0002 | 1.0001 to 1.0003 |
| gate area | 10000 um2 | 7521 um2 | about 10160 um2 |

The loop meets offset_corners at every corner, but it is not adopted. Vx/Vy peaks by 1.08 to 1.21 times near 5 MHz and keeps only 1.4 MHz of bw_voltage to spare at ss_125. The gate area passes the 10000 um2 budget. At ss_m40, ss_27, sf_m40 and fs_m40 ngspice finds the operating point only through its transient fallback, and X becomes a node of a feedback loop, which changes the block that the amplifier was designed round. The conveyor column of this study is the design just before the NMOS bias drop moved to 0.12 V. The row offset_corners stays listed after this first attempt.

## Cross-checks

analysis/rx_slope.tcl and analysis/nullor.tcl run in `make test` after sign-off and read its spec/values.csv. The first holds rx_slope to rx within 0.5 % at every corner, and the largest difference is -0.0036 % (ss_27). It caught the reference fault R5.4, where rx_slope fell 19.7 % short of rx at ss_m40 before the NMOS bias drop was cut. After extraction a DC sweep was not enough. At ss_m40 ngspice reached some of its three points only through gmin stepping or its transient fallback, each left V(x) a few tens of uV apart, and rx_slope missed rx by 0.57 %. The bench now holds IX at -1, 0 and +1 uA for 30 us each in one transient and reads V(x) at the end of each hold, so each level follows from the last by time steps. A hold that still moves by 1e-4 of the slope over its last 5 us gives no figure. The transient starts from IX = 0, because ngspice's transient fallback for the operating point takes a source's value at time 0. On the extracted netlist the difference is then -0.06 % at ss_m40 and -0.01 % at sf_m40 (single-corner runs of `signoff sim ... rx`). The script also holds rx at tt_27 within 5 % of its hand value 1/(gm3 + gm4) of MN4 and MP3 at the sizing run's operating point, 1840 Ohm in the corner table of the sizing run, against 1827 Ohm after extraction (-0.69 %), so a factor of 2 in the design or the bench shows. `make cross-checks` runs both scripts, prints each one's result, and fails if either fails. The nullor bench checks the conveyor's sense and gain against its nullor equivalent (Design and Applications of CMOS Current Conveyors, sections 3.2.2 and 3.3), and analysis/nullor.tcl holds all 15 corners within its bounds, the worst ratio to the nodal solution being 0.99944 at sf_125.

The sizing test compares gm from the committed tt_27 tables with the simulated gm at tt_27. MN2C, on the tables' length grid with its body on its source, agrees within 0.1 %. MNR1 and MPR1 stand on their degeneration above their bodies, which the tables lack, so their gm/ID is compared at the simulated current density, 9.98 against 9.88 and 8.01 against 7.93.

## Benches

The benches are xschem testbenches in xschem/tb/ccii. `make netlist` netlists them into build/, where sign-off holds the committed decks to them, and `make decks` writes the committed decks again. The supply is {vdd}, Y and Z are held at mid-rail ({vdd/2}), X has 1 pF to ground and a zero-volt source in series with Z measures the current into it. The design current of the start-up bench is the reference current that the sizing run predicts at each corner, written into the sizes file. Each bench also runs from xschem's Simulate at tt, 27 C and 3.3 V, with a corner block of the schematic that `make decks` and `make netlist` leave out of the decks that sign-off runs, and that CACE's netlists leave out too (Datasheet).

| Bench | Analyses | Prints |
|---|---|---|
| vxvy | op, AC on Y | gain_1k, offset (Vx - Vy), offset_abs, bw |
| rx | AC current into X, and -1, 0 and +1 uA held in turn in a transient | rx_1k, rx_slope |
| izix | AC current into X, op at Ix = 0 | gain_1k, bw, iz_offset |
| supply | op | idd |
| startup | a VDD ramp of 10 us, and a start at full supply from the zero state | iref ratio and start time, equilibria, started |
| startup_slow | VDD ramps of 1 us and 1 ms, and a start at full supply with the loop fully on | iref ratio and start time of each ramp, equilibria, started |
| vyrange | DC sweep of Y from 0.6 V to 2.7 V | low, high, span, where dVx/dVy leaves 1 % of its mid-rail value |
| ixrange | DC sweeps of the current into X from 0 to +-400 uA | ix_low, ix_high, where the incremental Iz/Ix leaves 0.99 to 1.01 |
| zrange | DC sweeps of Z from rail to rail with Ix at -1 uA, +1 uA and 0 | rz_mid, z_low, z_high, where Iz/Ix leaves 0.99 to 1.01 or Rz falls below 90 MOhm |
| noise | .noise with X open | vn_1k, vn_band |
| noise_half | .noise in the amplifier half circuit | vn_half |
| psrr | AC on VDD of one conveyor and on VSS of another, Z held at 1.65 V | psrr_50, psrr_1k, psrr_vss_50, psrr_vss_1k, psrr_z_50 |
| nullor | AC through 10 kOhm into X with 100 kOhm on Z, and Rx, Rz and Cz in the same terminations | vz_vs, rx_1k, rz_1k, cz |

Every bench but the two start-up benches starts its operating point with gmin stepping (`.options noopiter`), because plain Newton takes some extractions of the conveyor to a false operating point, with X at 43.5 V in the vxvy bench at ff_m40 in one and 0.27 A into Z in the zrange bench at fs_125 in another (own:study:op_fallback). On the netlist of the clean-clone run of a635825, sign-off's decks of those benches print every one of their 690 figures (225 runs with the Monte Carlo samples) to the same 7 digits with and without noopiter, but for the two that plain Newton missed at zrange fs_125. The noise, psrr and nullor benches run ngspice at its default tolerances, because a reltol of 1e-6 left the operating point of the revised conveyor to the transient fallback at several corners, which charged the half circuit's 1 F wrongly. The extracted conveyor has some 20,000 nodes, on which ngspice's Sparse solver took 6.5 minutes for one operating point of the vxvy bench and KLU 6 seconds, so sign-off sets KLU for every bench. KLU has no noise analysis, so the two noise benches turn Sparse back on. They add 1 TOhm from every node to ground, without which Sparse finds the matrix singular at the wires that Magic extracts with no DC path. Each noise analysis solves the operating point of every conveyor in its deck again, so the half circuit has a bench of its own. The bands are swept in 0.5 Hz steps, since ngspice integrates a power law between points, and the figures on the schematic moved by less than 0.002 % against the 0.05 Hz steps of before. The zrange bench runs at reltol 1e-4, because at 1e-6 no homotopy found the operating point of the extracted conveyor, and rz_mid on the schematic moved by at most 0.05 %. The start-up bench adds 10 TOhm from every node to ground (rshunt), which keeps the .ic of the zero start in the operating point at -40 C, and runs Gear integration with trtol=1 (the default is 7). Gear takes the 1 us ramp past a time step that the trapezoidal rule makes too small, and the shorter steps of trtol=1 take the extracted conveyor through the 10 us ramp, where the default stopped on a too small time step near 9 us.

## Layout

layout/cells/ccii.tcl draws the whole conveyor in Magic, start-up and reference included, and `make layout` writes build/gds/ccii.gds. It reads every size from the sizes file that the schematic reads, and it carries its own netlist of the conveyor, written apart from the schematic, so LVS compares two descriptions and a size fault in the sizes file changes both views. A lone device is drawn by the finger generator, a group of matched devices by the unit-array generator, and each block stands in its rings. The blocks form two rows about one routing channel, PMOS above and NMOS below, with the resistor arrays filling both rows (Layout primitives).

![Floorplan of the conveyor](ccii_layout.png)

`make pictures` exports the picture from the GDS with KLayout (layout/lib/picture.py). Each row is placed outwards from one vertical axis, so MP1 and MP3 stand on either side of it at the channel, and MN2 and MN4 below them. No two core devices can share a well, because each has its body on its own source. MP1 sits in an n-well on A and MP3 in one on X. MN2 (on B), MN4 (on X) and MN2C (on D2) sit in isolated p-wells over nBuLay, each inside a p+ ring on its body, an n-well ring on VDD and a p+ ring on VSS.

| Block | Devices | Drawn as | Rings |
|---|---|---|---|
| mp1 | MP1 | 90 fingers in 3 rows | n-well on A |
| mp3 | MP3 | 135 fingers in 4 rows | n-well on X |
| pm | MP7, MP8 | array, 2 rows of 24 units | n-well on VDD |
| pc | MP9, MP10, MPC | array, 2 rows of 28 units | n-well on VDD |
| pb | MPR1, MPR2, MP5, MPB | array, 2 rows of 10 units | n-well on VDD |
| mn2 | MN2 | 16 fingers in 2 rows | isolated p-well on B |
| mn4 | MN4 | 24 fingers in 3 rows | isolated p-well on X |
| mn2c | MN2C | 2 fingers | isolated p-well on D2 |
| nm | MN7, MN8 | array, 2 rows of 6 units | p+ on VSS |
| nc | MN9, MN10, MNC | array, 2 rows of 7 units | p+ on VSS |
| nb | MNR1, MNR2, MN6, MNB | array, 1 row of 16 units | p+ on VSS |
| ms1, ms2 | MS1, MS2 | one finger each | p+ on VSS |
| rz | R7, R8, RN7, RN8 | rppd array, 6 units each | p+ on VSS |
| rp | RPR1, RPR2, RPB | rppd array, 12 units each | p+ on VSS |
| rn | RNR1, RNB | rppd array, 4 units each | p+ on VSS |
| r5, r6, rcn, rcp, rb | R5, R6, RCN, RCP, R_B | rppd arrays of 6, 2, 16, 16 and 6 units | p+ on VSS |

The Z mirrors and the bias families are unit arrays rather than the mirror generator's strips, because each device has a degeneration resistor of its own and so a source of its own, which a strip of shared source regions cannot give. Every array has a ring of dummy units and every row of fingers a dummy at each end, and the dummies sit on the body or on the neighbouring region with their gates, so LVS drops them. The maps give each device of an array its centroid at the array's centre, because the second half of the units in reading order is the first half turned by 180 degrees. The matched groups are the reference pair with its bias copies (nb), the reference's PMOS mirror with its copies (pb), the two Z mirrors and their cascodes (nm, nc, pm, pc) and the resistors of the same families (rz, rp, rn). Arrays keep to at most two rows of units and devices to four rows of fingers, so that every part of every diffusion lies within the 20 um of LU.a and LU.b from its ring. The bias family nb, whose 7.6 um units are the tallest NMOS units, takes one row: its ring's inner box is 33.0 um high, so no point inside lies farther than 16.5 um from the ring.

An rppd longer than about 12 um is cut into equal series units, whose lengths add up to the schematic's within 0.01 %, which LVS compares. Each unit brings two heads of 35 Ohm um / w, so the extracted resistors are a little higher than the schematic's, from 1.2 % (R6, two units) to 2.6 % (RPR1, RPR2 and RPB, twelve units) at the typical corner by the unit formula of Layout primitives. R_B is six units in the schematic too, but RNR1 subtracts from R_B in the loop of the beta multiplier, so its three extra heads raise the reference current by 4.3 % at tt_27 (the start-up bench's iref ratio, 1.0425 after extraction against 0.9993 on the schematic, at commit a635825), and the supply current with it. LVS holds the lengths within 1 %, which leaves no room to shorten the units by the 0.28 um that a pair of heads is worth.

Every signal net has one Metal2 track in the channel, and Metal3 wires rise to it from the Metal1 straps of the blocks. Tracks are packed from the left, and where a wire from the top row would cross one from the bottom row in the same column, the top row's net takes the higher track (layout/lib/route.tcl). VDD and VSS run on 2 um Metal2 rails above and below the rows, joined by 2 um Metal3 rails at the ends, and each block's supply wires leave on its side away from the channel. The conveyor draws at most 101 uA, far below what a 2 um rail carries. The rails keep 0.48 um apart and the tracks 0.24 um (Mn.e), the space the kit's deck asks next to wires wider than 0.39 um. VDD, VSS, Y, X and Z are ports labelled on Metal2, and every other net is labelled on its track with its name in the schematic, a net of the reference as xref_NET.

The tracks of a matched pair do not have equal lengths, since each net's track spans its own pins. The wiring capacitance of each net, the sum of the capacitors on it in the netlist that sign-off extracted in `env HOME= bash .ci/run` at commit a635825, shows how far apart the pairs lie.

| Pair | Wiring capacitance (fF) |
|---|---|
| P7, P8 (drains of MP7, MP8) | 244, 262 |
| SP7, SP8 (sources of MP7, MP8) | 149, 139 |
| N7, N8 (drains of MN7, MN8) | 73, 75 |
| SN7, SN8 (sources of MN7, MN8) | 92, 79 |
| xref_SR1, xref_SR2 (sources of MPR1, MPR2) | 243, 255 |

The differences, at most 18 fF, move the mirror poles by a few per cent and do not enter the DC match. The layout covers 66,046 um2, against the 40,000 um2 of the area row, which it misses. The unit arrays give every finger its own diffusion and a ring of dummy units, which doubles a small group, and the rows are ragged. The gate area is 7521 um2.

## Before and after extraction

The table sets every row of the conveyor at its worst corner on the schematic and after RC extraction. The extracted figures are those of `env HOME= bash .ci/run` on a clean clone of commit a635825, whose spec stage ran whole while its fault stage stopped on a patch that no longer applied, and the schematic figures come from the command in the Makefile's before-after target, run on the same benches. The binding rows all hold after extraction. In that run the zrange bench gave no z_low or z_high at fs_125, because with 1 uA into X its sweep settled at a false operating point that sinks 0.27 A at Z. With gmin stepping, with which the benches now start, the same netlist gives 0.836 V and 2.545 V there (own:study:op_fallback). Wiring capacitance takes bw_voltage from 20.7 to 14.8 MHz and adds 0.28 pF to Cz at ss_125. The series units of the bias resistors raise the reference current by 4.3 % (Layout), and the supply current with it. Vx - Vy at tt_27 moves from +15 uV to -0.67 mV, well inside offset_typical, and we have not traced the move yet. offset_sigma falls by 17 %, within two standard errors of a 30-sample sigma (26 %), and iz_ix_sigma by 41 %, beyond them. The extracted netlist draws the mismatch of every finger and resistor unit on its own, and we have not checked yet whether that accounts for the drop. With 300 runs of each netlist (Datasheet) offset_sigma falls by 8 %, within the sampling error, and iz_ix_sigma by 17 %, beyond it.

<!-- before_after: begin -->

| Row | Kind | Bound | Schematic | Where | Extracted | Where | Change |
|---|---|---|---|---|---|---|---|
| `vx_vy_gain` | binding | at least 0.98 V/V | 0.99821 V/V | fs_m40 | 0.99818 V/V | fs_m40 | -3.41e-5 V/V |
| `iz_ix_gain` | binding | 0.99 to 1.01 A/A | 1.0002 A/A | fs_m40 | 1.0002 A/A | fs_m40 | +1e-6 A/A |
| `rx` | binding | at most 3000 Ohm | 2207 Ohm | ss_125 | 2192 Ohm | ss_125 | -15.2 Ohm |
| `offset_sigma` | binding | at most 2 mV | 730.2 uV | tt_27, sigma of 30 samples | 609.2 uV | tt_27, sigma of 30 samples | -121.1 uV |
| `iz_ix_sigma` | binding | at most 0.005 | 0.0014374 | tt_27, sigma/mean of 30 samples | 0.00084863 | tt_27, sigma/mean of 30 samples | -0.00058873 |
| `supply_current` | binding | at most 150 uA | 100.6 uA | ff_125 | 103.9 uA | ff_125 | +3.256 uA |
| `offset_typical` | binding | at most 2 mV | 15.04 uV | tt_27 | 673.5 uV | tt_27 | +658.4 uV |
| `startup` | binding | at least 1 | 1 | tt_27 | 1 | tt_27 | 0 |
| `offset_corners` | stretch | at most 2 mV | 103.4 mV (missed) | sf_125 | 104.2 mV (missed) | sf_125 | +755.2 uV |
| `bw_voltage` | stretch | at least 5 MHz | 20.65 MHz | ss_125 | 14.8 MHz | ss_125 | -5.852 MHz |
| `bw_current` | stretch | at least 5 MHz | 6.033 MHz | ss_125 | 5.598 MHz | ss_125 | -435.6 kHz |
| `area` | stretch | at most 40000 um2 | not measured |  | 66050 um2 (missed) | the bounding box of ccii |  |
| `noise` | stretch | none | 4.335e-8 V/rtHz to 5.548e-8 V/rtHz | fs_m40 to sf_125 | 4.353e-8 V/rtHz to 5.573e-8 V/rtHz | fs_m40 to sf_125 | least +1.785e-10 V/rtHz, greatest +2.47e-10 V/rtHz |
| `noise_band` | stretch | none | 3.128 uV to 4.043 uV | fs_m40 to sf_125 | 3.138 uV to 4.058 uV | fs_m40 to sf_125 | least +9.597 nV, greatest +15.87 nV |
| `input_range` | stretch | none | 1.015 V to 1.25 V | ss_125 to ff_m40 | 971.4 mV to 1.209 V | ss_125 to ff_m40 | least -43.66 mV, greatest -41.54 mV |
| `vy_low` | own | none | 911.9 mV to 1.215 V | fs_m40 to sf_125 | 928 mV to 1.238 V | fs_m40 to sf_125 | least +16.03 mV, greatest +23.41 mV |
| `vy_high` | own | none | 2.091 V to 2.247 V | fs_m40 to sf_125 | 2.073 V to 2.219 V | fs_m40 to sf_125 | least -17.9 mV, greatest -28.14 mV |
| `ix_low` | own | at most -50 uA | -34.06 uA (missed) | ss_m40 | -34.52 uA (missed) | ss_m40 | -462.2 nA |
| `ix_high` | own | at least 50 uA | 16.62 uA (missed) | ss_m40 | 18.74 uA (missed) | ss_m40 | +2.127 uA |
| `rz_mid` | own | none | 252.2 MOhm to 364.9 MOhm | ff_m40 to ss_125 | 274.5 MOhm to 387.6 MOhm | ff_m40 to ss_125 | least +22.3 MOhm, greatest +22.73 MOhm |
| `z_low` | own | none | 552.8 mV to 853.1 mV | ss_m40 to ff_125 | not measured |  |  |
| `z_high` | own | none | 2.379 V to 2.566 V | ff_m40 to ss_125 | not measured |  |  |
| `startup_slow` | own | at least 1 | 1 | tt_27 | 1 | tt_27 | 0 |
| `noise_band_ecg` | own | at most 3.2 uV | 7.587 uV (missed) | ff_125 | 7.497 uV (missed) | ff_125 | -89.9 nV |
| `psrr_50` | own | at least 60 dB | 64.03 dB | fs_27 | 63.74 dB | fs_27 | -0.2866 dB |
| `psrr_1k` | own | none | 64.03 dB to 67.94 dB | fs_27 to sf_m40 | 63.74 dB to 67.65 dB | fs_27 to sf_m40 | least -0.2906 dB, greatest -0.2959 dB |
| `psrr_vss_50` | own | none | 57.76 dB to 59.2 dB | sf_125 to fs_27 | 57.6 dB to 59.1 dB | sf_125 to fs_27 | least -0.1612 dB, greatest -0.1007 dB |
| `psrr_z_50` | own | none | 4.084e-11 A/V to 3.282e-10 A/V | fs_m40 to ff_125 | 9.921e-11 A/V to 2.745e-10 A/V | ff_27 to sf_125 | least +5.836e-11 A/V, greatest -5.376e-11 A/V |
| `rx_slope` | own | none | 1522 Ohm to 2207 Ohm | ff_m40 to ss_125 | 1505 Ohm to 2192 Ohm | ff_m40 to ss_125 | least -17.28 Ohm, greatest -15.19 Ohm |
| `nullor_vz_vs` | own | none | -8.6457 V/V to -8.2402 V/V | ff_m40 to ss_125 | -8.6622 V/V to -8.2487 V/V | ff_m40 to ss_125 | least -0.016487 V/V, greatest -0.008501 V/V |
| `nullor_rx` | own | none | 1564 Ohm to 2131 Ohm | ff_m40 to ss_125 | 1543 Ohm to 2119 Ohm | ff_m40 to ss_125 | least -21.67 Ohm, greatest -12 Ohm |
| `nullor_rz` | own | none | 27.85 MOhm to 373.7 MOhm | sf_125 to ss_27 | 16.56 MOhm to 398.5 MOhm | sf_125 to ss_27 | least -11.29 MOhm, greatest +24.84 MOhm |
| `nullor_cz` | own | none | 50.83 fF to 59.82 fF | ff_m40 to sf_125 | 329.3 fF to 357.7 fF | ff_m40 to sf_125 | least +278.5 fF, greatest +297.9 fF |

Schematic figures from `build/signoff_schematic/spec/values.csv` and extracted figures from `build/signoff/acamp/spec/values.csv`, at commit a635825 (table written by analysis/before_after.tcl).

<!-- before_after: end -->

## Datasheet

The conveyor's datasheet is a CACE datasheet, cace/ccii.yaml, that CACE 2.13.0 runs from the virtual environment `make deps` makes in build/cace_venv. Each parameter runs one of the benches above, and CACE netlists the bench schematic itself, so a bench is drawn once for xschem, sign-off and CACE. Beside its interactive corner block every bench that CACE runs carries a second code block. Both blocks test CACE's placeholder for the run folder in their spice_ignore attribute, which CACE replaces by an absolute path before it netlists. So the CACE block stays out of xschem's own netlists and of sign-off's decks, and the corner block stays out of CACE's netlists. The CACE block loads cace/corners.spice at the run's process, sets the temperature, vdd and the ngspice seed from CACE's conditions, and echoes the bench's figures into CACE's result file after the bench's own control script has run. Where the condition curves is 1 it also writes the curves of the plots, which the Monte Carlo runs leave out.

analysis/cace_datasheet.tcl writes the datasheet and the corner library from signoff/acamp.toml and the limits file (`make cace-files`), and sign-off holds both committed files to a fresh write. A result takes its limit from the rows whose figure it is, the tightest where two rows share a figure. The corner library pairs each process with the rppd corner of the specification's corners, and the 15 corners are the product of the conditions corner and temperature at 3.3 V. A sibling parameter NAME_vdd runs tt_27 at 3.0 V and 3.6 V. The Monte Carlo parameters run at tt with the kit's mismatch sections, and iteration N takes the seed N, as sign-off's sample N does, so the two runs draw the same samples.

| Parameter | Bench | Results |
|---|---|---|
| vx_vy_gain | vxvy | offset, offset_abs, gain_1k, bw, gain_dc (slope of a 20 mV DC sweep of Y about mid-rail) |
| rx | rx | rx_1k, rx_slope |
| iz_ix_gain | izix | iz_offset, gain_1k, bw, gain_dc (slope of a DC sweep of Ix over +-2 uA) |
| supply_current | supply | idd |
| noise | noise | vn_1k, vn_band |
| noise_half | noise_half | vn_half |
| psrr | psrr | psrr_50, psrr_1k, psrr_vss_50, psrr_vss_1k, psrr_z_50 |
| offset_mc | vxvy | offset of each run, offset_sigma (cace/scripts/sigma.py) |
| iz_ix_mc | izix | gain_1k of each run, iz_ix_sigma |

CACE marks a result Fail wherever a stretch row is missed and knows no corner list, so its exit status does not judge the conveyor. analysis/cace_results.tcl does. It reads every run folder, holds the netlist of each run to one model section, temperature and supply (those of the run's conditions), wants a verdict from CACE for every result, computes the Monte Carlo sigmas again from the runs and holds CACE's to them, and judges the binding rows at their own corners. It writes build/cace/SOURCE/results.csv and runs.csv, from which analysis/cace_page.tcl and cace/scripts/plots.py write doc/datasheet/README.md and its plots.

`make test` runs the datasheet on the schematic at tt_27 with the 30-run Monte Carlo (`make cace-test`, whose CACE step took 13 s with 4 jobs in a run of ours). `make datasheet` runs all 16 parameters at all their conditions on both netlists, 179 runs each. The extracted netlist is sign-off's own, from a run of the supply bench. At commit 6b08ca8 both netlists met all 115 checks, with every binding row held at every corner and at both supply points. That run of `make datasheet-runs` took 69 min 46 s with JOBS = 3 on a machine busy with other runs; at 4416aa9 the whole target took 15 min 21 s with JOBS = 8 and the machine to itself. Against the first run, at f94fc55, the schematic figures are the same to every printed digit, but the extracted ones moved at the cold corners, by up to 2.3e-4 in gain_dc at sf_m40 and 1 Ohm in rx at ss_m40 (own:study:op_fallback). The full datasheet is not part of CI, because it would take the run from about 41 to about 58 of its 60 minutes.

The comparison (doc/datasheet/comparison.md) sets CACE's figures on the schematic beside sign-off's at tt_27, at ff_125 (the greatest supply current) and at tt_27 and 3.0 V. Every compared figure comes from the same bench as sign-off's and is held within 1e-4, and the DC slopes gain_dc and rx_slope, which are other measurements, are held within 2 % of the AC rows. All 36 figures pass, the worst same-bench difference being +4.0e-6 (iz_ix_gain at ff_125) and the worst of the DC slopes -2.25e-5 (rx_slope at 3.0 V). The Monte Carlo agrees exactly as well. With sign-off's seeds CACE's 30 runs give offset_sigma 0.7302 mV and iz_ix_sigma 0.1438 % on the schematic, sign-off's figures in Before and after extraction, and 0.6092 mV and 0.08488 % on the extraction of `make datasheet`, against sign-off's 0.6092 mV and 0.08486 % on its own extraction of the same layout.

`make mc` runs the two Monte Carlo parameters 300 times at tt_27 and gives each sigma with its 95 % interval from the chi-square quantiles (doc/datasheet/mc_schematic.md and mc_rcx.md). On the schematic it took 59 s with 8 jobs at commit 2aab2c2, and on the extracted netlist of `make datasheet` (`MC_SOURCE=rcx`) 22 min 35 s with 8 jobs at commit 6748a1e, with edits to the design notes in the tree.

| Row | Netlist | sigma of 300 runs | 95 % interval | 30 runs |
|---|---|---|---|---|
| offset_sigma | schematic | 0.6331 mV | 0.5861 to 0.6882 mV | 0.7302 mV |
| offset_sigma | extracted | 0.5850 mV | 0.5416 to 0.6359 mV | 0.6092 mV |
| iz_ix_sigma | schematic | 0.1328 % | 0.1230 to 0.1444 % | 0.1438 % |
| iz_ix_sigma | extracted | 0.1101 % | 0.1019 to 0.1197 % | 0.08488 % |

Both rows hold with their whole intervals, at under a third of the offset limit and a quarter of the Iz/Ix limit. After extraction offset_sigma lies 8 % under the schematic's, against the 17 % of 30 samples (Before and after extraction), and the two intervals overlap over most of their width. iz_ix_sigma falls by 17 % after extraction against the 41 % of 30 samples, and the two intervals do not overlap, so a real drop remains, which we have not traced.

## Open points

- The layout covers 66,046 um2 against the 40,000 um2 of the area row. Interdigitated strips for the matched groups, in place of unit arrays, and resistors of fewer and longer units would take the most off (Layout).
- The series units of the rppd resistors raise the extracted reference current by 4.3 % at tt_27 through RNR1. Sizing the resistors as whole units, with their heads, would make the schematic carry the same shift.
- The tracks of the matched pairs are not balanced, and their wiring capacitances differ by up to 18 fF (Layout).
- After extraction Vx - Vy at tt_27 moves to -0.67 mV and iz_ix_sigma falls by 17 % in 300 runs, and neither is traced yet (Before and after extraction, Datasheet).
- noise_band_ecg is missed by 2.4 times at ff_125, and the X-current range is narrower than the architecture's 50 uA either way. Both follow from the mirrors' degeneration (Noise).
- A current step of 0.1 I_Q into X with 1 pF on X overshoots by 45 % at tt_27 (R5.2), against the 25 % of the architecture's step bench, which is not built yet. The followers drive the large gates of MN4 and MP3 through their 1/gm, which makes X inductive. In a deck of our own (a 1.5 uA pulse into the X of the conveyor's netlist with 1 pF on X, Y and Z at 1.65 V) the conveyor of commit 717ebd0 overshoots by 16 %, this one by 45 %. Shorter core devices help only in part. With MP1 and MP3 at L = 1 um (sizes from size.tcl, the rest unchanged) the overshoot is 29 %, vn_half 7.87 uVrms and psrr_50 63.1 dB at their worst corners, and with MN2 and MN4 also at L = 3 um it is 33 %, 7.18 uVrms and 57.5 dB, because the shorter MN2 passes more of VDD (`signoff sim signoff/acamp.toml noise psrr --samples 0` on those sizes).
- psrr_vss_50 lies between 57.6 dB (sf_125) and 59.1 dB (fs_27) after extraction, under the 60 dB that psrr_50 holds for VDD (R5.5).
- offset_corners is missed after one attempt (Offset over corners).
