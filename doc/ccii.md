# The CCII+ conveyor

The conveyor copies the voltage on Y onto X and conveys the current forced into X to Z with the same sense. The follower is the four-transistor class-AB core of the VF-B cell (Design and Applications of CMOS Current Conveyors, section 4.1.2): MP1 and MN2 shift Y up and down by one gate voltage each, and the output pair MN4 and MP3 brings X back to Y. MP5 and MN6 bias the input followers with I_B. The output pair carries I_Q = k I_B (k = 2) and its drain currents go to two low-voltage cascode mirrors (section 4.2.2 of the same dissertation), so Z carries i(MP3) - i(MN4), which is the current into X. A constant-gm reference with an rppd R_B biases everything, so Rx = 1/(gm3 + gm4) follows R_B over temperature and corner. Every follower has its body on its own source, so there is no body effect in the voltage path.

![CCII+ schematic](ccii.svg)

![Constant-gm reference](ccii_ref.svg)

The pictures are exported by xschem in batch with `make pictures`. The schematic is xschem/ccii.sch with the reference as its own block, xschem/ccii_ref.sch. No size is typed into either. Every W, L and finger count is a tcleval() attribute that reads the sizes file of the sizing script (Sizing of the conveyor), so a size fault changes the netlist. `make netlist` writes the cell netlist with xschem in batch, and sign-off holds the committed xschem/ccii.spice to it.

| Port | Direction | Function |
|---|---|---|
| VDD | supply | 3.3 V |
| VSS | supply | 0 V and the substrate |
| Y | input | high-impedance voltage input, biased near 1.65 V by the user |
| X | input/output | follows Y, low-impedance current input |
| Z | output | high-impedance current output, iz = +ix |

## Reference and start-up

MNR1 and MNR2 (K = 4) with the PMOS mirror MPR1, MPR2 form a beta multiplier whose current is set by R_B, six rppd units in series. The start-up circuit is two long diodes, MS1 and MS2, from VBP down to VBN. With the reference off, VBP sits near VDD and VBN near VSS, so the chain feeds current into MNR1 and the loop starts. Once the reference runs, the chain sees less than two body-affected thresholds and carries 13 nA at tt and 27 C, and at most 0.14 uA (ff, 125 C).

The reference block brings the drain of MPR1 out as its own pin, RET, which the conveyor ties to VBN. The start-up bench breaks the loop there. It drives a test current into VBN, holds RET at the voltage of VBN and measures the current that MPR1 returns. An equilibrium is a crossing of the returned current with the test current, and the zero state counts as one more where the loop returns less than 1 % of the design current at no test current. Without MS1 and MS2 the loop returns only leakage there (4.5 pA at tt and 27 C), so the zero state is an equilibrium although the transient still starts from leakage, which is the case that DR3 of the design review describes.

## Operating point

From `make size` of this commit (sizing/oppoint.tsv), with X open and Y and Z at 1.65 V. Margin is VDS - VDSsat, in magnitudes. The least margin of each device is taken over the 15 corners of the specification and the two crossings ss_125_bcs and sf_125_bcs, and the corner where it falls is given beside it.

| Device | Role | ID at tt_27 (uA) | VDS at tt_27 (V) | VDSsat at tt_27 (V) | Margin at tt_27 (V) | Least margin (V) | At |
|---|---|---|---|---|---|---|---|
| MP1 | input follower, up | 9.96 | 2.301 | 0.114 | 2.187 | 1.991 | ff_125 |
| MN2 | input follower, down | 10.53 | 2.297 | 0.125 | 2.172 | 2.027 | ff_125 |
| MN4 | output follower, pull-up | 18.24 | 0.699 | 0.124 | 0.576 | 0.486 | fs_m40 |
| MP3 | output follower, pull-down | 18.24 | 0.767 | 0.113 | 0.654 | 0.455 | sf_125_bcs |
| MP5 | bias of MP1 | 9.96 | 0.999 | 0.187 | 0.813 | 0.738 | ss_m40 |
| MN6 | bias of MN2 | 10.53 | 1.003 | 0.126 | 0.877 | 0.824 | ss_m40 |
| MP7 | PMOS mirror, input side | 18.24 | 0.442 | 0.226 | 0.216 | 0.173 | ss_m40 |
| MP8 | PMOS mirror, to Z | 18.24 | 0.443 | 0.226 | 0.217 | 0.173 | ss_m40 |
| MP9 | PMOS mirror cascode, input side | 18.24 | 0.509 | 0.151 | 0.358 | 0.088 | ff_125 |
| MP10 | PMOS mirror cascode, to Z | 18.24 | 1.207 | 0.151 | 1.056 | 0.820 | ff_125 |
| MN7 | NMOS mirror, input side | 18.24 | 0.487 | 0.267 | 0.220 | 0.185 | ss_m40 |
| MN8 | NMOS mirror, to Z | 18.24 | 0.493 | 0.267 | 0.226 | 0.191 | ss_m40 |
| MN9 | NMOS mirror cascode, input side | 18.24 | 0.395 | 0.135 | 0.260 | 0.022 | ff_125 |
| MN10 | NMOS mirror cascode, to Z | 18.24 | 1.157 | 0.134 | 1.023 | 0.772 | ss_125_bcs |
| MPB | source of the NMOS cascode bias | 2.50 | 2.001 | 0.187 | 1.814 | 1.475 | ss_125_bcs |
| MNB | sink of the PMOS cascode bias | 2.94 | 1.901 | 0.128 | 1.773 | 1.476 | ss_125_bcs |
| MNR2 | reference, K = 4 | 4.96 | 2.370 | 0.109 | 2.261 | 2.185 | ss_125_bcs |
| MPR1 | reference mirror | 5.00 | 2.644 | 0.187 | 2.457 | 2.402 | ss_125_bcs |

The diode-connected devices (MNC, MPC, MNR1, MPR2, MS1, MS2) are saturated by construction and are left out.

The input cascodes of the two low-voltage mirrors are the weak point. MN9 keeps only 0.022 V at ff_125 (VDS 0.206 V against a VDSsat of 0.183 V), and less than 0.1 V at tt_125 (0.076 V), sf_125 (0.094 V), fs_125 (0.056 V), ss_125_bcs (0.095 V) and sf_125_bcs (0.078 V). MP9 keeps 0.088 V at ff_125. Both cascode gates come from diodes at a fixed 2.5 uA (MNC and MPC), so VCN and VCP do not rise with the VDSsat of the mirror devices when the output branch carries more current hot, and the mirror's lower device takes the room. Iz/Ix still lies between 1.00004 and 1.0001 at every corner, because MN7 and MN8 are 10 um long and their drain voltages stay close, but a cascode at the edge of triode leaves no room for a bias fault. The weakness is listed in the open items, and the revision of the conveyor mends the bias. The smallest margins elsewhere are those of the mirror devices MP7 and MP8 (0.173 V at ss_m40).

The supply current at tt and 27 C is 72.4 uA: the reference (10 uA), the cascode bias (5.4 uA), the input followers (20.5 uA) and the output branch with its copy to Z (36.5 uA).

## Results on the schematic

From `signoff run signoff/acamp.toml` of this commit, on the schematic netlist, at the 15 corners of the specification and with the 30-sample Monte Carlo at tt_27. The limits are the specification's, and the two own stretch rows noise_band_ecg and psrr_50 are the targets of the architecture for the users' medical standards. Every binding row is met, and each stays open only because the layout is not drawn yet, so nothing has been judged after extraction. A stretch row without a limit is printed for the datasheet and gives its smallest figure, or its largest where that is the worse.

| Row | Limit | Worst figure | Corner | Margin |
|---|---|---|---|---|
| vx_vy_gain | at least 0.98 V/V | 0.9871 | fs_m40 | 0.0071 |
| iz_ix_gain | 0.99 to 1.01 A/A | 1.0001 | fs_m40 | 0.0099 |
| rx | at most 3000 Ohm | 1757 Ohm | ss_125 | 1243 Ohm |
| offset_sigma | at most 2 mV | 1.54 mV | tt_27, 30 samples | 0.46 mV |
| iz_ix_sigma | at most 0.5 % | 0.125 % | tt_27, 30 samples | 0.375 % |
| supply_current | at most 150 uA | 109.8 uA | ff_125 | 40.2 uA |
| offset_typical | at most 2 mV | 0.015 mV | tt_27 | 1.985 mV |
| startup | 1 | 1 at every corner | all | |
| offset_corners (stretch) | at most 2 mV | 96.6 mV | sf_125 | missed, 13 of 15 corners |
| bw_voltage (stretch) | at least 5 MHz | 57.5 MHz | ss_125 | 52.5 MHz |
| bw_current (stretch) | at least 5 MHz | 9.29 MHz | ss_125 | 4.29 MHz |
| input_range (stretch) | none | 1.054 V | ss_125 | |
| noise (stretch) | none | 144.4 nV/rtHz | sf_125 | |
| noise_band (stretch) | none | 11.14 uVrms | sf_125 | |
| noise_band_ecg (own stretch) | at most 3.2 uVrms | 18.11 uVrms | ff_125 | missed, 15 of 15 corners |
| psrr_50 (own stretch) | at least 60 dB | 42.4 dB | ss_m40 | missed, 15 of 15 corners |

The start-up bench finds one equilibrium at every corner, and every ramp ends within 0.02 % of the corner's design current. On the 10 us ramp the reference reaches 0.9 of it after 7.8 us (sf_125) to 11.2 us (ss_m40). In the Monte Carlo at tt_27, iz_offset, the current into Z at Ix = 0, lies between -186 nA and +196 nA, against 2 nA without mismatch.

The three planted faults of the conveyor are caught on the schematic. follower_l_doubled (MP1 at L = 2 um) gives 27.3 mV of offset at tt_27, z_mirror_w_cut (MN8 5 % narrower) gives Iz/Ix of 0.973 to 0.974, and startup_removed gives started = 0 at every corner (two equilibria at tt_27).

The systematic offset away from tt and 27 C misses its stretch row by far. With X open, Vx - Vy is VSG of MP1 less VGS of MN2 at I_B, so it follows the NMOS and PMOS thresholds apart at the skewed corners and their different temperature coefficients (28.6 mV at tt_m40, -48.5 mV at tt_125). The trim of the sizing script nulls it at tt and 27 C only, and the architecture expects this of the core (The conveyor, Offset). No circuit change was tried for it in this design.

## Ranges

The table gives the ranges at every corner, from `signoff sim signoff/acamp.toml vyrange ixrange zrange psrr rx -j 3 --samples 0` of this commit on the schematic netlist. The Vy range is where the incremental gain dVx/dVy stays within 1 % of its value at mid-rail. The X-current range is where the incremental Iz/Ix stays within 0.99 to 1.01, with Y at mid-rail. The Z range is where the incremental Iz/Ix stays within 0.99 to 1.01 and the output resistance stays at 90 MOhm or more, a hundred times the amplifier's R2, whichever edge comes first. The amplifier's outputs are the Z nodes, so the Z range is its output swing.

| Corner | Vy low (V) | Vy high (V) | Span (V) | Ix low (uA) | Ix high (uA) | Rz at mid-rail (MOhm) | Z low (V) | Z high (V) |
|---|---|---|---|---|---|---|---|---|
| tt_27 | 0.998 | 2.190 | 1.191 | -166.8 | 158.9 | 376 | 0.659 | 2.464 |
| tt_m40 | 0.942 | 2.182 | 1.240 | -148.7 | 163.1 | 359 | 0.566 | 2.404 |
| tt_125 | 1.103 | 2.202 | 1.099 | -195.0 | 164.2 | 386 | 0.851 | 2.486 |
| ss_m40 | 0.968 | 2.139 | 1.171 | -131.9 | 142.9 | 403 | 0.543 | 2.419 |
| ss_27 | 1.022 | 2.151 | 1.130 | -148.0 | 139.9 | 421 | 0.633 | 2.475 |
| ss_125 | 1.119 | 2.173 | 1.054 | -172.5 | 144.6 | 434 | 0.815 | 2.517 |
| ff_m40 | 0.916 | 2.220 | 1.304 | -169.5 | 188.9 | 316 | 0.595 | 2.388 |
| ff_27 | 0.976 | 2.221 | 1.245 | -190.6 | 183.8 | 330 | 0.694 | 2.454 |
| ff_125 | 1.087 | 2.222 | 1.135 | -222.0 | 189.3 | 338 | 0.896 | 2.443 |
| sf_m40 | 1.019 | 2.258 | 1.239 | -150.1 | 159.8 | 363 | 0.571 | 2.410 |
| sf_27 | 1.074 | 2.266 | 1.191 | -168.0 | 156.0 | 382 | 0.665 | 2.472 |
| sf_125 | 1.178 | 2.278 | 1.100 | -195.7 | 160.9 | 392 | 0.858 | 2.493 |
| fs_m40 | 0.865 | 2.105 | 1.240 | -147.3 | 166.8 | 354 | 0.561 | 2.397 |
| fs_27 | 0.921 | 2.113 | 1.192 | -165.8 | 162.5 | 370 | 0.654 | 2.457 |
| fs_125 | 1.026 | 2.124 | 1.098 | -194.3 | 167.3 | 379 | 0.845 | 2.477 |

Y may move from 1.178 V to 2.105 V at every corner. The low edge rises with temperature and is highest at sf_125, where the slow NMOS of MN6 and the NMOS mirror need the most gate voltage. The high edge is lowest at fs_m40, set by MP5 and the PMOS mirror. X takes at least 131.9 uA out and 139.9 uA in before Iz/Ix leaves 1 %, about seven times the quiescent I_Q, because the output pair works in class AB. The X-current sweeps start at Ix = 0 and run outwards. At -40 C ngspice needs its transient fallback for a few points beyond the edges (near -160 uA and between 200 uA and 300 uA at tt_m40, where X collapses towards a rail), which sign-off notes. The edges are the first crossings from Ix = 0, so points beyond them do not move them.

Rz at mid-rail lies between 316 MOhm and 434 MOhm, well above the 90 MOhm that the amplifier's gain window needs (DR8). Away from mid-rail Rz falls before Iz/Ix does, so the Rz condition sets both Z edges. Iz/Ix alone stays within 1 % from 0.31 V to 3.02 V at tt_27, but Rz falls to about 0.4 MOhm there, below R2. The Z range common to all corners is 0.896 V (ff_125) to 2.388 V (ff_m40), or 0.75 V below mid-rail and 0.74 V above it, which the amplifier's output swing and output DC budget must share.

Earlier runs on the same schematic with a fixed threshold of 0.98 on the incremental gain, rather than 1 % below the mid-rail value of 0.9875, found 1.025 V to 2.150 V at tt_27. Our bench with that threshold gives 1.010 V to 2.172 V at tt_27, and 1.191 V to 2.087 V in common over tt_27, ss_m40, ff_125, sf_125 and fs_m40 against 1.20 V to 2.075 V. The edges agree within 1.5 %, where the gain falls by about 0.2 % for every 10 mV. The X-current edges (-166.8 uA and +158.9 uA) and the Z edges (0.659 V and 2.464 V) agree with those runs to the printed digits.

## Supply rejection

From the same run, with 1 V of AC on VDD of one conveyor and on VSS of another, Y held at mid-rail.

| Figure | Worst | Corner | Best | Corner |
|---|---|---|---|---|
| psrr_50, VDD to X at 50 Hz | 42.4 dB | ss_m40 | 45.0 dB | ff_125 |
| psrr_1k, VDD to X at 1 kHz | 42.4 dB | ss_m40 | 45.0 dB | ff_125 |
| psrr_vss_50, VSS to X at 50 Hz | 43.1 dB | ff_125 | 45.9 dB | ss_27 |

The rejection is flat from 1 Hz to beyond 1 kHz, so it is set by conductances, not capacitances. The supply reaches X through the drain of MN2, which sits on VDD, and through the drain of MN4, which sits on DP and follows VDD through the diode of the PMOS mirror. The own stretch row psrr_50 asks for 60 dB and is missed by about 18 dB at every corner. The revision of the conveyor adds drain cascodes on MN2 and MN4 for it (R3.4 of the design review).

## Second methods

Rx at tt, 27 C is 1522.4 Ohm from the AC bench (rx_1k) and 1522.3 Ohm from the slope of the DC sweep (rx_slope). analysis/rx_slope.tcl compares the two at every corner from sign-off's spec/values.csv and fails outside 0.5 %, which catches a factor of two or a slope of the wrong sign. It runs in `make test` after sign-off. On the schematic the largest difference is -0.0062 % (ss_m40). The operating point of the sizing run gives gm3 + gm4 = 662.7 uS, so 1/(gm3 + gm4) = 1508.9 Ohm, 0.9 % below the bench. A factor of two would stand out, and so would a follower body left on a rail, which adds gmb to the output conductance and lowers Rx by gmb/(gm + gmb).

The equilibrium that the loop-break sweep finds lies at the closed loop's own current. The crossing is at 4.997 uA at tt_27, 3.750 uA at ss_m40 and 7.354 uA at ff_125, where the operating point of the closed conveyor has 4.997 uA, 3.750 uA and 7.353 uA in MPR1. With the start-up circuit in place, the loop returns 0.61 uA at no test current at tt_27, and 0.107 uA at ss_m40, 2.9 times the 1 % threshold.

The output resistance of Z at mid-rail is 375.93 MOhm at tt_27 both from the slope of the zrange sweep and from an AC run at 1 Hz, and the nullor bench's rz_1k, taken with X on 10 kOhm and Z on 100 kOhm, gives 375.89 MOhm.

### Nullor equivalent

The nullor bench checks the conveyor's sense and gain against its nullor equivalent (Design and Applications of CMOS Current Conveyors, sections 3.2.2 and 3.3). In the CCII+ equivalent a nullator from Y to Xi holds Xi at Vy, and a norator from Xi to M takes all the current that enters X. That current leaves M through a resistor R, so V(M) = R ix. A second nullator copies V(M) onto P, where an equal R carries ix to ground, so the norator from Z to P must draw ix out of the external circuit into Z. The current into Z is then +ix. With Rx between Xi and X and with Rz parallel to Cz from Z to ground, a source vs driving X through Rs with Y at AC ground and RL on Z gives vz/vs = -(RL // Zz)/(Rs + Rx), which is -100 kOhm/11.52 kOhm = -8.676 at tt_27.

The bench drives X from vs through Rs = 10 kOhm with Y at mid-rail and loads Z with RL = 100 kOhm to mid-rail. A second conveyor in the same terminations takes an AC current into X for Rx, and a third takes an AC current into Z for Rz and Cz. All three return X through 10 kOhm and Z through 100 kOhm, so they sit at the same operating point, which matters because the offset moves Z by up to 0.84 V. Cz is read at 100 kHz, where its admittance exceeds 1/Rz at every corner and the mirror poles near 10 MHz have not yet bent it.

analysis/nullor.tcl solves the nullor circuit by nodal analysis, reducing the admittance matrix as section 3.3.2 of the dissertation does, with the bench's own Rx, Rz and Cz. It holds the measured vz/vs to the prediction within 2 %, because the specification lets Iz/Ix stray by 1 % from the nullor's exact +1 and Rx and Rz come from conveyors of their own. It also holds measured over predicted to Iz/Ix of the izix bench within 0.1 %. Both comparisons are on signed values, so a conveyor of the wrong sense fails the first. The script runs in `make test` after sign-off, and takes the extracted figures too once the layout exists. From `signoff sim signoff/acamp.toml nullor izix --samples 0` of this commit:

| Corner | vz/vs | Rx (Ohm) | Rz (MOhm) | Cz (fF) | Predicted | Measured/predicted | Iz/Ix |
|---|---|---|---|---|---|---|---|
| tt_27 | -8.6771 | 1522.4 | 375.9 | 35.78 | -8.6765 | 1.000078 | 1.000078 |
| fs_m40 | -8.6783 | 1517.0 | 148.1 | 35.24 | -8.6770 | 1.000148 | 1.000096 |
| sf_125 | -8.6457 | 1535.8 | 38.95 | 51.50 | -8.6465 | 0.999908 | 1.000051 |

The measured vz/vs lies farthest from the nullor at fs_m40, and the ratio lies farthest from Iz/Ix at sf_125, where the offset drives 8.4 uA through Rs, so Z sits 0.84 V below mid-rail and Rz falls to 39 MOhm. Note that the first comparison is close to an identity, since the three conveyors share one operating point. It confirms the sign and size of the current transfer with an Rx measured on its own.

## Noise

The noise bench holds two conveyors. The first has X open with 1 pF and Z held at mid-rail, and gives vn_1k and vn_band (0.5 Hz to 150 Hz) referred to Y. The second sits in the amplifier half circuit, with X returned to mid-rail through R1/2 = 7.5 kOhm and Z loaded by R2 = 0.9 MOhm. It gives vn_half (0.05 Hz to 150 Hz), the figure that noise_band_ecg holds, because only this circuit sees the current noise of the Z mirrors.

Both resistors are noiseless (noisy=0), so vn_half is the conveyor's own noise. With them noisy it rises by 0.012 uV2 of 214 uV2 at tt_27. The 7.5 kOhm returns through 1 F, because the systematic offset (up to 97 mV at the corners) would otherwise drive up to 13 uA through it and push Z into a rail. In the amplifier both conveyors have the same offset and R1 carries none of it. At 0.05 Hz the capacitor adds 3.2 Ohm to about 9 kOhm. The bands are swept linearly in 0.05 Hz steps, because a decade sweep stops at its last point below 150 Hz. ngspice's inoise_total is in V rms, and integrating inoise_spectrum squared from the same run gives the same figure.

From `signoff sim signoff/acamp.toml noise --samples 0` of this commit, on the schematic:

| Figure | tt_27 | Least | Greatest |
|---|---|---|---|
| vn_1k | 119.3 nV/rtHz | 103.5 (fs_m40) | 144.4 (sf_125) |
| vn_band | 9.21 uVrms | 8.00 (fs_m40) | 11.14 (sf_125) |
| vn_half | 14.64 uVrms | 12.55 (fs_m40) | 18.11 (ff_125) |

The noise is flicker noise (99.95 % of the power at tt_27), and it grows with temperature. From 0.05 Hz the X-open figure is 1.20 times vn_band. Two conveyors as the amplifier give 20.7 uVrms at tt_27, against the 4.5 uVrms of IEC 60601-2-25 (Particular requirements for electrocardiographs), so noise_band_ecg misses its 3.2 uVrms by 4.6 times at tt_27 and 5.7 times at ff_125. The worst vn_half is 1.24 times its tt_27 figure. These figures agree with an independent set of ngspice runs on the same schematic within 0.5 % (119 nV/rtHz, 9.2 uVrms, 14.6 uVrms and 20.6 uVrms for the amplifier).

### Budget

`tclsh analysis/noise_budget.tcl` simulates the half circuit at every corner and reads each device's input-referred integrated noise from the per-device summary of ngspice's noise analysis, grouped by schematic name. The device shares add up to inoise_total squared, and the total matches vn_half squared from the bench within 0.01 % at every corner. The tool fails where the shares stray from the total by more than 0.1 % or the total from the bench by more than 1 %.

| Device | tt_27 (uV2) | tt_27 (%) | ff_125, worst (uV2) | ff_125 (%) |
|---|---|---|---|---|
| MNR1 | 49.73 | 23.2 | 61.51 | 18.8 |
| MP8 | 36.44 | 17.0 | 69.40 | 21.2 |
| MP7 | 36.14 | 16.9 | 68.86 | 21.0 |
| MN6 | 23.28 | 10.9 | 30.60 | 9.3 |
| MN2 | 22.97 | 10.7 | 30.37 | 9.3 |
| MN4 | 11.27 | 5.3 | 14.80 | 4.5 |
| MN8 | 10.04 | 4.7 | 16.26 | 5.0 |
| MN7 | 10.03 | 4.7 | 16.23 | 5.0 |
| MP1 | 6.47 | 3.0 | 8.75 | 2.7 |
| MP3 | 3.54 | 1.7 | 4.75 | 1.4 |
| MPR1 | 3.14 | 1.5 | 4.34 | 1.3 |
| MP5 | 1.34 | 0.6 | 2.04 | 0.6 |
| the other 18 | 0.03 | 0.0 | 0.02 | 0.0 |
| total | 214.41 | | 327.92 | |

The other 18 are the cascodes MP9, MP10, MN9 and MN10, the cascode bias, MNR2, MPR2, the start-up diodes and R_B. At tt_27 the Z mirrors (MP7, MP8, MN7, MN8) carry 43 % of the power and the devices referred to Y carry 57 %. The NMOS bias chain MNR1 and MN6 carries 34 %, MN2 and MN4 16 %, and MP1 and MP3 5 %. At ff_125 the mirrors' share grows to 52 %, mostly the PMOS mirror. The cascodes add nothing.

### Hand estimate of MNR1

MNR1 at tt_27 runs in moderate inversion, so we take the PSP 103 flicker expression (number fluctuation with correlated mobility, integrated along the channel) in saturation. The drain-end charge is set to zero, alpha to the slope factor n, and the velocity-saturation factor to 1. The source charge is written in EKV form, q_s, with N_s/N1 = 2 q_s. This gives

S_vg(1 Hz) = q^2 phi_t (1 + q_s) / (2 q_s NF Cox^2) x [NFA ln(1 + 2 q_s) + NFB x 2 q_s N1], with N1 = Cox n phi_t / q and EF = 1.

| Quantity | Value | From |
|---|---|---|
| W, L, NF | 17.24 um, 1 um, 2 | netlist |
| LE, WE of a finger | 0.904 um, 8.56 um | L + LVARO(1 + LVARL) - 2 LAP, W/NF - 2 WOT |
| NFA, NFB | 1.528e24, 6.18e7 (1/(V m^4)) | NFALW = 1.42e25 and NFBLW = 5.743e8, scaled by 1 um2/(WE LE) and (1 - 2 LINTNOI/LE)^-ALPNOI = 0.833; NFCLW below zero clips NFC to 0 |
| Cox | 4.65 mF/m2 | 3.9 eps0 / 7.43 nm |
| ID, gm | 5.009 uA, 87.34 uS (gm/ID 17.4) | operating point |
| n | 1.337 | 1/(phi_t x 28.9), the largest gm/ID at L = 1 um in the gm/ID table |
| q_s | 0.658 (inversion coefficient 1.09) | gm/ID = 1/(n phi_t (1 + q_s)) |

The NFB term adds 6 % to the NFA term. S_vg(1 Hz) is 2.64e-11 V2/Hz (5.14 uV/rtHz), so S_Id = gm^2 S_vg = 2.01e-19 A2/Hz, where the model's own flicker density gives 1.79e-19 A2/Hz. To refer it to Y we inject 1 A of AC current across MNR1 in the half circuit. That gives 579.1 kV at Z, and Y gives 98.28 V/V, so the transfer is 5892 Ohm, flat from 1 Hz to 100 Hz. The constant-gm loop moves the currents of MP5 and MN6 together, so only about half of MNR1's gate voltage (5892 Ohm x gm = 0.51) reaches Y. The estimate is 5892^2 x 2.01e-19 x ln(150/0.05) = 56.0 uV2, against 49.7 uV2 in the budget, 13 % high. The model's density in the same product gives 49.72 uV2, so the difference lies in the simplified charge relations, not in the gain.

## Benches

The benches are xschem testbenches in xschem/tb/ccii. `make netlist` netlists them into build/, where sign-off holds the committed decks to them, and `make decks` writes the committed decks again. The supply is {vdd}, Y and Z are both held at mid-rail, {vdd/2}, X has 1 pF to ground, and a zero-volt source in series with Z measures the current into it.

| Bench | Analyses | Prints |
|---|---|---|
| vxvy | op, AC on Y | gain_1k, offset, offset_abs, bw |
| rx | AC current into X; DC sweep of the current into X over +-1 uA | rx_1k, rx_slope |
| izix | AC current into X; op at Ix = 0 | gain_1k, bw, iz_offset |
| supply | op | idd |
| startup | one transient with three conveyors on VDD ramps of 1 us, 10 us and 1 ms; a DC sweep of the reference alone with its loop broken; xschem/tb/ccii/startup.tcl reads both | iref_ratio_1u, iref_ratio_10u, iref_ratio_1m (reference current at the end of the ramp plus 200 us, over the corner's design current), t_start_1u, t_start_10u, t_start_1m, t_start, equilibria, started |
| vyrange | DC sweep of Y from 0.6 V to 2.7 V | low, high, span (edges where dVx/dVy leaves 1 % of its mid-rail value; may fail) |
| ixrange | DC sweep of the current into X over +-400 uA | ix_low, ix_high (edges where the incremental Iz/Ix leaves 0.99 to 1.01; may fail) |
| zrange | DC sweeps of Z from rail to rail with Ix at -1 uA, +1 uA and 0 | rz_mid, z_low, z_high (edges where Iz/Ix leaves 0.99 to 1.01 or Rz falls below 90 MOhm; may fail) |
| noise | .noise of X referred to Y with X open; .noise of Z referred to Y in the amplifier half circuit | vn_1k, vn_band, vn_half |
| psrr | AC on VDD of one conveyor and on VSS of another | psrr_50, psrr_1k, psrr_vss_50, psrr_vss_1k |
| nullor | AC, a source through 10 kOhm into X and 100 kOhm on Z; Rx, Rz and Cz in the same terminations | vz_vs, rx_1k, rz_1k, cz |

The design current of each corner is the reference current that the sizing run predicts there, written into the sizes file, so a conveyor that never starts cannot set its own threshold. started is 1 when every ramp ends at 0.9 of it or more and the loop has exactly one equilibrium.
