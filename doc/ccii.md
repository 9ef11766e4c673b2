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

From `signoff run signoff/acamp.toml` of this commit, on the schematic netlist, at the 15 corners of the specification and with the 30-sample Monte Carlo at tt_27. The limits are the specification's. Every binding row is met, and each stays open only because the layout is not drawn yet, so nothing has been judged after extraction.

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

The start-up bench finds one equilibrium at every corner, and every ramp ends within 0.02 % of the corner's design current. On the 10 us ramp the reference reaches 0.9 of it after 7.8 us (sf_125) to 11.2 us (ss_m40). In the Monte Carlo at tt_27, iz_offset, the current into Z at Ix = 0, lies between -186 nA and +196 nA, against 2 nA without mismatch.

The three planted faults of the conveyor are caught on the schematic. follower_l_doubled (MP1 at L = 2 um) gives 27.3 mV of offset at tt_27, z_mirror_w_cut (MN8 5 % narrower) gives Iz/Ix of 0.973 to 0.974, and startup_removed gives started = 0 at every corner (two equilibria at tt_27).

The systematic offset away from tt and 27 C misses its stretch row by far. With X open, Vx - Vy is VSG of MP1 less VGS of MN2 at I_B, so it follows the NMOS and PMOS thresholds apart at the skewed corners and their different temperature coefficients (28.6 mV at tt_m40, -48.5 mV at tt_125). The trim of the sizing script nulls it at tt and 27 C only, and the architecture expects this of the core (The conveyor, Offset). No circuit change was tried for it in this design.

## Second methods

Rx at tt, 27 C is 1522.4 Ohm from the AC bench (rx_1k) and 1522.3 Ohm from the slope of the DC sweep (rx_slope). The operating point of the sizing run gives gm3 + gm4 = 662.7 uS, so 1/(gm3 + gm4) = 1508.9 Ohm, 0.9 % below the bench. A factor of two would stand out, and so would a follower body left on a rail, which adds gmb to the output conductance and lowers Rx by gmb/(gm + gmb).

The equilibrium that the loop-break sweep finds lies at the closed loop's own current. The crossing is at 4.997 uA at tt_27, 3.750 uA at ss_m40 and 7.354 uA at ff_125, where the operating point of the closed conveyor has 4.997 uA, 3.750 uA and 7.353 uA in MPR1. With the start-up circuit in place, the loop returns 0.61 uA at no test current at tt_27, and 0.107 uA at ss_m40, 2.9 times the 1 % threshold.

## Benches

The benches are xschem testbenches in xschem/tb/ccii. `make netlist` netlists them into build/, where sign-off holds the committed decks to them, and `make decks` writes the committed decks again. The supply is {vdd}, Y and Z are both held at mid-rail, {vdd/2}, X has 1 pF to ground, and a zero-volt source in series with Z measures the current into it.

| Bench | Analyses | Prints |
|---|---|---|
| vxvy | op, AC on Y | gain_1k, offset, offset_abs, bw |
| rx | AC current into X; DC sweep of the current into X over +-1 uA | rx_1k, rx_slope |
| izix | AC current into X; op at Ix = 0 | gain_1k, bw, iz_offset |
| supply | op | idd |
| startup | one transient with three conveyors on VDD ramps of 1 us, 10 us and 1 ms; a DC sweep of the reference alone with its loop broken; xschem/tb/ccii/startup.tcl reads both | iref_ratio_1u, iref_ratio_10u, iref_ratio_1m (reference current at the end of the ramp plus 200 us, over the corner's design current), t_start_1u, t_start_10u, t_start_1m, t_start, equilibria, started |

The design current of each corner is the reference current that the sizing run predicts there, written into the sizes file, so a conveyor that never starts cannot set its own threshold. started is 1 when every ramp ends at 0.9 of it or more and the loop has exactly one equilibrium.
