# The CCII+ conveyor

The conveyor copies the voltage on Y onto X and conveys the current forced into X to Z with the same sense. The follower is the four-transistor class-AB core of the VF-B cell (Design and Applications of CMOS Current Conveyors, section 4.1.2). MP1 and MN2 shift Y up and down by one gate voltage each, and the output pair MN4 and MP3 brings X back to Y. MP5 and MN6 bias the input followers with I_B, and the output pair carries I_Q = k I_B (k = 2). Its drain currents go to two low-voltage cascode mirrors (section 4.2.2 of the same dissertation), and Z carries i(MP3) - i(MN4), the current into X. Each follower has its body tied to its source. There is then no body effect in the voltage path, and Rx = 1/(gm3 + gm4). A constant-gm reference with an rppd R_B biases everything, which makes Rx follow R_B over temperature and corner.

![CCII+ schematic](ccii.svg) ![Constant-gm reference](ccii_ref.svg)

The schematic is xschem/ccii.sch with the reference as a block of its own, xschem/ccii_ref.sch, and `make pictures` exports both pictures. No size is typed into either. Each W, L and finger count is a tcleval() attribute that reads the sizes file of the sizing script (Sizing of the conveyor), so a size fault changes the netlist.

| Port | Direction | Function |
|---|---|---|
| VDD | supply | 3.3 V |
| VSS | supply | 0 V and the substrate |
| Y | input | high-impedance voltage input, biased near 1.65 V by the user |
| X | input/output | follows Y, low-impedance current input |
| Z | output | high-impedance current output, iz = +ix |

## Reference and start-up

MNR1 and MNR2 (K = 4) with the PMOS mirror MPR1, MPR2 form a beta multiplier whose current is set by R_B, six rppd units in series. The start-up circuit is two long diodes, MS1 and MS2, from VBP down to VBN. With the reference off, VBP sits near VDD and VBN near VSS, and the chain feeds current into MNR1 until the loop starts. Once the reference runs, the chain carries 13 nA at tt_27 and at most 0.14 uA (ff_125), from sizing/corners.tsv of `make size` at commit 717ebd0. The reference brings the drain of MPR1 out as a separate pin, RET, which the conveyor ties to VBN. The start-up bench breaks the loop there. It drives a test current into VBN, holds RET at the voltage of VBN and measures the current that MPR1 returns. An equilibrium is a crossing of the returned current with the test current, and the zero state counts as one more where the loop returns less than 1 % of the design current at no test current. Without MS1 and MS2 the loop returns only leakage there (4.5 pA at tt_27 in the startup_removed fault of the sign-off run below), so the zero state is an equilibrium even though a transient still starts from leakage. This is the case of DR3 in the Design review.

## Operating point

The table comes from sizing/oppoint.tsv of `make size` at commit 717ebd0, with X open and Y and Z at 1.65 V. ID, VDS and the margin VDS - VDSsat (magnitudes) are given at tt_27, and the least margin is taken over the 15 corners and the crossings ss_125_bcs and sf_125_bcs. The file lists all devices at all corners. The supply current at tt_27 is 72.4 uA, made of the reference (10.0 uA), the cascode bias (5.4 uA), the input followers (20.5 uA) and the output branch with its copy to Z (36.5 uA). Of the devices left out, MP8 and MN8 keep within 10 mV of the margins of MP7 and MN7 at every corner, the diode-connected ones are saturated by construction and the rest keep at least 0.73 V.

| Device | Role | ID (uA) | VDS (V) | Margin (V) | Least margin (V) | At |
|---|---|---|---|---|---|---|
| MN4 | output follower, pull-up | 18.24 | 0.699 | 0.576 | 0.486 | fs_m40 |
| MP3 | output follower, pull-down | 18.24 | 0.767 | 0.654 | 0.455 | sf_125_bcs |
| MP7 | PMOS mirror, input side | 18.24 | 0.442 | 0.216 | 0.173 | ss_m40 |
| MP9 | PMOS mirror cascode, input side | 18.24 | 0.509 | 0.358 | 0.088 | ff_125 |
| MN7 | NMOS mirror, input side | 18.24 | 0.487 | 0.220 | 0.185 | ss_m40 |
| MN9 | NMOS mirror cascode, input side | 18.24 | 0.395 | 0.260 | 0.022 | ff_125 |

## Results on the schematic

Figures from here on are from the sign-off run of commit 717ebd0 (`make test`) on the schematic netlist, at the 15 corners and with the 30-sample Monte Carlo at tt_27, unless another run is named. Where a figure needs a bench changed, we copy run.sp and cells.spice of `signoff sim signoff/acamp.toml BENCH --corner CORNER --samples 0` at that commit into a folder of our own with the kit's .spiceinit, make the edit that the text names and run `ngspice -b`. Rows are cited by name, and their limits are the specification's.

| Row | Worst | At | Margin |
|---|---|---|---|
| vx_vy_gain | 0.9871 V/V | fs_m40 | 0.0071 V/V |
| iz_ix_gain | 1.0001 A/A | fs_m40 | 0.0099 A/A |
| rx | 1757 Ohm | ss_125 | 1243 Ohm |
| offset_sigma | 1.54 mV | tt_27, 30 samples | 0.46 mV |
| iz_ix_sigma | 0.125 % | tt_27, 30 samples | 0.375 % |
| supply_current | 109.8 uA | ff_125 | 40.2 uA |
| offset_typical | Vx - Vy = -14.7 uV | tt_27 | 1.985 mV |
| startup | started = 1 | all corners | |
| offset_corners (stretch) | Vx - Vy = -96.6 mV | sf_125 | missed at 13 of 15 corners |
| bw_voltage (stretch) | 57.5 MHz | ss_125 | 52.5 MHz |
| bw_current (stretch) | 9.29 MHz | ss_125 | 4.29 MHz |
| noise_band_ecg (own stretch) | 18.11 uVrms | ff_125 | missed at all 15 corners |
| psrr_50 (own stretch) | 42.4 dB | ss_m40 | missed at all 15 corners |

On the 10 us ramp the reference reaches 0.9 of the design current after 7.8 us (sf_125) to 11.2 us (ss_m40), and every ramp ends at 0.9999 to 1.0001 of it. In the Monte Carlo, iz_offset (the current into Z at Ix = 0) lies between -186 nA and +196 nA, against 2 nA without mismatch. The planted faults are caught on the schematic: follower_l_doubled (MP1 at L = 2 um) gives Vx - Vy = +27.3 mV at tt_27, z_mirror_w_cut (MN8 5 % narrower) gives Iz/Ix of 0.973 to 0.974, and startup_removed gives started = 0 with two equilibria at all corners.

## Ranges

The table gives tt_27 and the corner where each edge is tightest. `signoff sim signoff/acamp.toml vyrange ixrange zrange --samples 0` prints all 15 corners, and the benches table below defines the edges.

| Edge | tt_27 | Tightest | At |
|---|---|---|---|
| Vy low (V) | 0.998 | 1.178 | sf_125 |
| Vy high (V) | 2.190 | 2.105 | fs_m40 |
| Ix low (uA) | -166.8 | -131.9 | ss_m40 |
| Ix high (uA) | 158.9 | 139.9 | ss_27 |
| Rz at mid-rail (MOhm) | 376 | 316 | ff_m40 |
| Z low (V) | 0.659 | 0.896 | ff_125 |
| Z high (V) | 2.464 | 2.388 | ff_m40 |

MN6 and the NMOS mirror set the low Vy edge, and MP5 and the PMOS mirror the high one. X takes more than six times the nominal I_Q (20 uA) either way, because the output pair works in class AB. At the -40 C corners ngspice reaches some ixrange points only through its transient fallback, which sign-off notes, but a copy of the deck whose sweeps stop at the last step inside each edge needs no fallback. Those points therefore lie beyond the edges.

Rz at mid-rail stays well above the 90 MOhm that the amplifier's gain window needs (Design review, DR8). Away from mid-rail Rz falls before Iz/Ix does, so the Rz condition sets both Z edges. A copy of the zrange deck at tt_27 that measures the edges on Iz/Ix alone finds 0.309 V and 3.022 V, where Rz is down to 0.41 MOhm and 0.38 MOhm, below R2. The Z range common to all corners is the amplifier's output swing, which its signal and output DC must share.

## Noise

The noise bench holds two conveyors. The first has X open and gives vn_1k and vn_band (0.5 Hz to 150 Hz) referred to Y. The second sits in the amplifier half circuit, with X returned to mid-rail through R1/2 = 7.5 kOhm and 1 F in series and Z loaded by R2 = 0.9 MOhm, and gives vn_half (0.05 Hz to 150 Hz). At tt_27 vn_1k (row noise) is 119.3 nV/rtHz, vn_band (row noise_band) 9.21 uVrms and vn_half 14.64 uVrms. The greatest are 144.4 nV/rtHz and 11.14 uVrms at sf_125, and vn_half is worst at ff_125 (results table). noise_band_ecg holds vn_half because only this circuit sees the current noise of the Z mirrors. The 1 F keeps the systematic offset out of R1/2, since -96.6 mV at sf_125 would drive 10.7 uA through 7.5 kOhm plus Rx and push Z into a rail. In the amplifier R1 carries none of it, because both conveyors have the same systematic offset.

Both resistors are noiseless (noisy=0), which leaves vn_half as the noise of the conveyor alone. With noisy=0 removed from RX2 and RZ2 in a copy of the noise deck at tt_27, vn_half squared rises from 214.4123 uV2 to 214.4316 uV2, by 0.0193 uV2. To calculate it, we drive 1 A of AC across each resistor in a copy of the half circuit and divide v(Z) by the Y-to-Z gain of 98.28 V/V. That gives 7595 Ohm for R1/2 and 9136 Ohm for R2, flat from 0.05 Hz to 150 Hz, and 4kT/R times the square of each over 149.95 Hz gives 0.0191 uV2 and 0.0002 uV2, together 0.0193 uV2.

The noise is flicker noise, and the flicker sources carry 99.95 % of vn_half squared at tt_27 in the per-source summary that the budget run below writes (build/noise_budget/tt_27/integrated.raw). Note that the input-referred vectors named _idid in that file hold each device's output-referred total, so the share is summed from the _flicker vectors, which give the same 99.95 % input- and output-referred. A copy of the noise deck that integrates the X-open conveyor from 0.05 Hz gives 11.03 uVrms, 1.20 times vn_band. Two conveyors as the amplifier give 20.7 uVrms at tt_27, taken as the root sum of squares of two vn_half figures, against the 4.5 uVrms that IEC 60601-2-25 (Particular requirements for electrocardiographs) leaves the amplifier. noise_band_ecg misses its limit by 4.6 times at tt_27 and 5.7 times at ff_125, where vn_half is 1.24 times its tt_27 figure.

`tclsh analysis/noise_budget.tcl` at commit 717ebd0, given the values of the sign-off run, simulates the half circuit at the 15 corners and reads each device's input-referred integrated noise from ngspice's per-device summary. At each corner the shares add up to vn_half squared within 0.01 %. The table groups its devices.

| Group | tt_27 (uV2) | tt_27 (%) | ff_125 (uV2) | ff_125 (%) |
|---|---|---|---|---|
| bias chain MNR1, MN6 | 73.01 | 34.1 | 92.11 | 28.1 |
| PMOS mirror MP7, MP8 | 72.58 | 33.9 | 138.26 | 42.2 |
| core NMOS MN2, MN4 | 34.25 | 16.0 | 45.17 | 13.8 |
| NMOS mirror MN7, MN8 | 20.06 | 9.4 | 32.49 | 9.9 |
| core PMOS MP1, MP3 | 10.01 | 4.7 | 13.49 | 4.1 |
| MPR1, MP5 and the other 18 devices | 4.50 | 2.1 | 6.40 | 2.0 |
| total | 214.41 | | 327.92 | |

MNR1 alone is the largest share (49.73 uV2 at tt_27). As a second method we estimate it from the PSP 103 flicker expression in saturation, with the drain-end charge set to zero and the source charge q_s in EKV form, which gives S_vg(1 Hz) = q^2 phi_t (1 + q_s) / (2 q_s NF Cox^2) x [NFA ln(1 + 2 q_s) + NFB x 2 q_s N1], with N1 = Cox n phi_t / q and NF = 2. NFA = 1.528e24 and NFB = 6.18e7 are NFALW and NFBLW of the kit's sg13_hv_nmos card scaled to one finger (WE = 8.56 um, LE = 0.904 um) and by the LINTNOI term, Cox is 4.65 mF/m2, n = 1.34 follows from the largest gm/ID at L = 1 um in the committed tt_27 table (28.96 /V), and q_s = 0.66 from gm/ID = 17.4. That gives 2.64e-11 V2/Hz. ID = 5.009 uA and gm = 87.34 uS come from an operating point in the copy of the half circuit, where 1 A of AC across MNR1 gives 5892 Ohm at Y, flat over the band. The estimate 5892^2 x gm^2 x 2.64e-11 x ln(3000) is 56.0 uV2, 13 % above the budget. The budget's 49.73 uV2 through the same transfer means a drain density of 1.79e-19 A2/Hz against our 2.01e-19 A2/Hz. The difference therefore lies in the simplified charge relations and not in the gain.

## Cross-checks

analysis/rx_slope.tcl and analysis/nullor.tcl run in `make test` after sign-off and read its spec/values.csv. The first holds rx_slope to rx within 0.5 % at every corner, and the largest difference in the sign-off run is -0.0062 % (ss_m40). The sizing test of the same `make test` prints 1/(gm3 + gm4) = 1508.9 Ohm from the simulated gm of the output pair at tt_27, 0.9 % below rx, where a follower body left on a rail would add gmb and stand out. rz_mid of zrange and rz_1k of the nullor bench agree within 0.01 % at tt_27. The loop-break sweep of the start-up bench crosses at 4.997 uA at tt_27, 3.750 uA at ss_m40 and 7.354 uA at ff_125 (startup_loop.txt of the sign-off run), where sizing/oppoint.tsv has 4.997 uA, 3.750 uA and 7.353 uA in MPR1. With the start-up circuit in place the loop returns 0.61 uA at no test current at tt_27, and 0.107 uA at ss_m40, which is 2.8 times the 1 % threshold.

The nullor bench checks the conveyor's sense and gain against its nullor equivalent (Design and Applications of CMOS Current Conveyors, sections 3.2.2 and 3.3). A source vs drives X through Rs = 10 kOhm with Y at AC ground and RL = 100 kOhm on Z, so the equivalent gives vz/vs = -(RL // Zz)/(Rs + Rx). Two more conveyors in the same terminations take an AC current into X for Rx and into Z for Rz and Cz, and all three sit at one operating point. Cz is read at 100 kHz, where its admittance exceeds 1/Rz at every corner and the mirror poles near 10 MHz have not yet bent it. analysis/nullor.tcl solves the equivalent by nodal analysis (section 3.3.2) with these Rx, Rz and Cz, holds the measured vz/vs to it within 2 % and holds measured over predicted to Iz/Ix of the izix bench within 0.001, all on signed values, so a conveyor of the wrong sense fails. At tt_27 it gets -8.6771 measured against -8.6765 predicted (Rx 1522.4 Ohm, Rz 375.9 MOhm, Cz 35.78 fF), a ratio of 1.000078 where Iz/Ix is 1.000078. The ratio lies farthest from 1 at fs_m40 (1.000148) and farthest from Iz/Ix at sf_125 (-1.43e-4), and the script prints all corners. At sf_125 X sits 96.6 mV below Y, and 96.6 mV / (10 kOhm + 1559 Ohm) = 8.36 uA flows from the source into X, with rx of that corner. It leaves Z through RL // Rz and puts Z 0.83 V below mid-rail, where Rz falls to 39 MOhm. The first comparison is close to an identity, since the three conveyors share one operating point, but it confirms the sign and size of the current transfer with an Rx measured separately.

## Benches

The benches are xschem testbenches in xschem/tb/ccii. `make netlist` netlists them into build/, where sign-off holds the committed decks to them, and `make decks` writes the committed decks again. The supply is {vdd}, Y and Z are held at mid-rail ({vdd/2}), X has 1 pF to ground and a zero-volt source in series with Z measures the current into it. The design current of the start-up bench is the reference current that the sizing run predicts at each corner, written into the sizes file, so a conveyor that never starts cannot set its own threshold. Each bench also runs from xschem's Simulate at tt, 27 C and 3.3 V. For that run xschem adds a corner block of the schematic, which `make decks` and `make netlist` leave out of the decks that sign-off runs, and the netlists land in build/simulations.

| Bench | Analyses | Prints |
|---|---|---|
| vxvy | op, AC on Y | gain_1k, offset (Vx - Vy), offset_abs, bw |
| rx | AC current into X, DC sweep of it over +-1 uA | rx_1k, rx_slope |
| izix | AC current into X, op at Ix = 0 | gain_1k, bw, iz_offset |
| supply | op | idd |
| startup | VDD ramps of 1 us, 10 us and 1 ms, DC sweep of the reference with its loop broken | iref ratio and start time of each ramp, equilibria, started (1 when every ramp ends at 0.9 of the design current or more and there is exactly one equilibrium) |
| vyrange | DC sweep of Y from 0.6 V to 2.7 V | low, high, span, where dVx/dVy leaves 1 % of its mid-rail value |
| ixrange | DC sweeps of the current into X from 0 to +-400 uA | ix_low, ix_high, where the incremental Iz/Ix leaves 0.99 to 1.01 |
| zrange | DC sweeps of Z from rail to rail with Ix at -1 uA, +1 uA and 0 | rz_mid, z_low, z_high, where Iz/Ix leaves 0.99 to 1.01 or Rz falls below 90 MOhm |
| noise | .noise with X open and in the amplifier half circuit | vn_1k, vn_band, vn_half |
| psrr | AC on VDD of one conveyor and on VSS of another | psrr_50, psrr_1k, psrr_vss_50, psrr_vss_1k |
| nullor | AC through 10 kOhm into X with 100 kOhm on Z, and Rx, Rz and Cz in the same terminations | vz_vs, rx_1k, rz_1k, cz |

## Open points

- The layout is not drawn yet, and the rows are judged on the schematic only.
- MN9 keeps the least margin of the design, and under 0.1 V at tt_125, sf_125, fs_125 and both crossings too. VCN and VCP come from diodes at a fixed 2.5 uA (MNC and MPC), so they do not rise with VDSsat of the mirror devices when the output branch carries more current hot. Iz/Ix still lies between 1.00004 and 1.0001 because MN7 and MN8 are 10 um long, but a cascode at the edge of triode leaves no room for a bias fault. The revision of the conveyor mends the bias.
- offset_corners is missed. With X open, Vx - Vy is VSG of MP1 less VGS of MN2 at I_B. Away from tt_27 it follows the NMOS and PMOS thresholds apart and their different temperature coefficients (+28.6 mV at tt_m40, -48.5 mV at tt_125). The trim nulls it at tt_27 only, as the architecture expects of this core (ACAMP architecture, Offset), and no circuit change was tried for it.
- noise_band_ecg is missed, mostly through the bias chain and the PMOS mirror.
- psrr_50 is missed by 15.0 dB (ff_125) to 17.6 dB (ss_m40). psrr_1k equals psrr_50 to the printed digits at all 15 corners, which means conductances set the rejection. VDD reaches X through the drain of MN2 and through that of MN4, which follows VDD through the diode of the PMOS mirror. The revision adds drain cascodes on MN2 and MN4 (Design review, R3.4). From VSS (psrr_vss_50) the rejection lies between 43.1 dB (ff_125) and 45.9 dB (ss_27).
