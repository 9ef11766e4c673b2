# Sizing of the conveyor

The CCII+ is sized from gm/ID tables of sg13_hv_nmos and sg13_hv_pmos and from noise and headroom choices, and then trimmed in simulation. The bias devices take their width from the tables at the gm/ID we chose for them. The core followers and the Z mirrors take theirs from a gate area, because flicker noise in the ECG band sets them, and every resistor takes its length from the voltage it must drop at its current. Two trims follow, both by bisection on ngspice runs of the whole conveyor at tt and 27 C: the length of the rppd units of R_B, for the reference current, and the finger width of the PMOS followers MP1 and MP3, for Vx = Vy. The result is the sizes file, sizing/ccii_sizes.tcl, which is the only place a size is kept, and only the sizing script writes it. The conveyor's xschem schematic reads it through tcleval() attributes, and the layout generators read it too.

```
make gmid     # tables at 15 corners and temperatures into build/gmid
make size     # sizes file, corner table and the conveyor's netlist, from the committed tt, 27 C tables
```

## Resizing a device

The sizes file says that it is generated, and it is never edited. A device is resized by changing the budget and choices at the top of sizing/size.tcl and running `make size`. The budget holds the currents of each branch (i_ref, i_b, k and i_cascode). The choices hold the length, table finger width and gm/ID of each group of bias devices, the gate area, length and finger count of the core and of the Z mirrors, the degeneration drops and the trim targets. `make size` writes the sizes file, the corner table sizing/corners.tsv, the operating-point table sizing/oppoint.tsv and the conveyor's netlist xschem/ccii.spice, all of which are committed together with the change to size.tcl.

For example, to give the NMOS Z mirror more degeneration we change `drop 0.12` in the `n` entry of `mirrors` to `drop 0.15`, run `make size`, read the new margins and currents in its printout and in the corner table, and run the benches (`make signoff`). A size typed into the sizes file would be thrown away by the next `make size`.

`make size-check` runs the same sizing into build/size_check, and sign-off holds the committed sizes file and both corner tables to what it gives (and the committed xschem/ccii.spice to the netlist that `make netlist` writes from them), so an edit of a generated file, or a change of size.tcl that was not followed by `make size`, fails sign-off as a stale generated file.

## Budget and choices

| Branch | Current at tt, 27 C | Devices |
|---|---|---|
| reference (constant gm, K = 4) | I_REF = 5 uA a side | MNR1, MNR2, MPR1, MPR2, R_B |
| follower bias | I_B = 10 uA | MP5 into MP1, MN2 into MN6 |
| output pair | I_Q = k I_B = 15 uA, k = 1.5 | MN4, MP3 |
| Z mirrors | I_Q | MP7 to MP10, MN7 to MN10 |
| cascode bias | I_CASCODE = 5 uA each | MPB into MNC, MNB from MPC |

| Group | L (um) | Set by | Choice |
|---|---|---|---|
| core MN2, MN4 | 5 | gate area for flicker noise | 720 um2 for MN2 in 16 fingers, MN4 k times the fingers |
| core MP1, MP3 | 2 | gate area, then the offset trim | 1260 um2 for MP1 in 90 fingers before the trim, MP3 k times the fingers |
| drain cascode MN2C | 1 | gm/ID at I_B | 14 |
| NMOS bias MNR1, MNR2, MN6, MNB | 4 | gm/ID of MNR1 at I_REF, the others whole multiples of it | 10 |
| PMOS bias MPR1, MPR2, MP5, MPB | 4 | gm/ID of MPR1 at I_REF, the others whole multiples of it | 8 |
| PMOS mirror MP7, MP8 | 3 | gate area | 360 um2 in 24 fingers |
| NMOS mirror MN7, MN8 | 4 | gate area | 144 um2 in 6 fingers |
| cascodes MN9, MN10, MP9, MP10 | 1 | as wide as their mirror | |
| cascode bias diodes MNC, MPC | 1 | a slice of the cascode at its current density | I_CASCODE / I_Q of the cascode's fingers |
| start-up MS1, MS2 | 10 | fixed | W = 0.5 um |

| Resistor | Drop at its current | Width (um) |
|---|---|---|
| RNR1, R6, RNB under the NMOS bias devices | 0.12 V | 0.5 |
| RPR1, RPR2, R5, RPB over the PMOS bias devices | 0.3 V | 0.5 |
| R7, R8, RN7, RN8 under the Z mirrors | 0.12 V at I_Q | 2 |
| RCN under MNC | 0.47 V at I_CASCODE | 0.5 |
| RCP over MPC | 0.45 V at I_CASCODE | 0.5 |

The bias devices are looked up at VDS = 1 V, near where they run. The tables have no body effect, and the bias devices stand on their degeneration, so they run at a little more VGS than the tables give at the same current. Their width is set at the table's gm/ID and current density, which the sizing test holds to the simulation within 3 %. An rppd length is (R - 2 x 70 Ohm um / w) (w + 0.006 um) / 260 Ohm, from the kit's sheet resistance and end resistance at typical. The drop across RCN and RCP sets the VDS of the mirror devices, and the NMOS values put MN7's least margin (cold) and MN9's (hot) both near 0.12 V. The mirrors' degeneration and its trade against noise, current bandwidth and X-current range are in The CCII+ conveyor, section Noise.

The start-up circuit is two long diodes (W = 0.5 um, L = 10 um each) from VBP down to VBN. With the reference off, VBP sits near VDD and VBN near VSS, so the chain pushes current into MNR1's diode and the loop starts. Once it runs, the chain carries at most 0.16 nA (ff, 125 C).

## Sizes

Written by `make size` at commit f32420a. Widths are per finger, and the gate area of all devices is 7521 um2.

| Device | Kind | W (um) | Fingers | L (um) | Total W (um) |
|---|---|---|---|---|---|
| MN2 | hv_nmos | 9.000 | 16 | 5 | 144.00 |
| MN4 | hv_nmos | 9.000 | 24 | 5 | 216.00 |
| MP1 | hv_pmos | 7.245 | 90 | 2 | 652.05 |
| MP3 | hv_pmos | 7.245 | 135 | 2 | 978.08 |
| MN2C | hv_nmos | 8.385 | 2 | 1 | 16.77 |
| MNR1, MNB | hv_nmos | 7.615 | 2 | 4 | 15.23 |
| MNR2 | hv_nmos | 7.615 | 8 | 4 | 60.92 |
| MN6 | hv_nmos | 7.615 | 4 | 4 | 30.46 |
| MPR1, MPR2, MPB | hv_pmos | 6.980 | 4 | 4 | 27.92 |
| MP5 | hv_pmos | 6.980 | 8 | 4 | 55.84 |
| MP7, MP8 | hv_pmos | 5.000 | 24 | 3 | 120.00 |
| MP9, MP10 | hv_pmos | 5.000 | 24 | 1 | 120.00 |
| MPC | hv_pmos | 5.000 | 8 | 1 | 40.00 |
| MN7, MN8 | hv_nmos | 6.000 | 6 | 4 | 36.00 |
| MN9, MN10 | hv_nmos | 6.000 | 6 | 1 | 36.00 |
| MNC | hv_nmos | 6.000 | 2 | 1 | 12.00 |
| MS1, MS2 | hv_nmos | 0.500 | 1 | 10 | 0.50 |

| Resistor | W (um) | L (um) | R at tt, 27 C |
|---|---|---|---|
| RNR1, RNB | 0.5 | 46.165 | 24 kOhm |
| R6 | 0.5 | 22.810 | 12 kOhm |
| RPR1, RPR2, RPB | 0.5 | 116.225 | 60 kOhm |
| R5 | 0.5 | 57.840 | 30 kOhm |
| R7, R8, RN7, RN8 | 2 | 61.185 | 8 kOhm |
| RCN | 0.5 | 182.395 | 94 kOhm |
| RCP | 0.5 | 174.610 | 90 kOhm |
| R_B | 0.5 | 6 units of 13.165 | 41.4 kOhm |

Fingers stay below 10 um, the widest the kit's devices take. `make size` prints the results of both trims. R_B came out at 13.165 um a unit, 0.14 % off the reference current after 7 runs. The PMOS follower fingers started at 7.000 um and the trim moved them to 7.245 um, leaving Vx - Vy = +0.0150 mV after 9 runs.

## Operating point at every corner

From sizing/corners.tsv of `make size` at commit f32420a, with X open and Y and Z held at 1.65 V. The 15 corners of the specification run rppd at typ for tt, sf and fs, at wcs for ss and at bcs for ff. The last two rows are the crossings of DR5 in the Design review, ss and sf at 125 C with rppd at bcs, where the reference current is highest for a slow NMOS. The margin is the least VDS - VDSsat over every device that is not a diode, with the device that has it. sizing/oppoint.tsv holds every device at every corner, and `make margins` judges it.

| Corner | Idd (uA) | I_Q (uA) | I_REF (uA) | Rx (Ohm) | gm/ID MN4 / MP3 | Vx - Vy (mV) | DN / VDD - DP (V) | Least margin (V) |
|---|---|---|---|---|---|---|---|---|
| tt_m40 | 61.0 | 13.04 | 4.354 | 1712 | 18.2 / 26.6 | 31.49 | 0.924 / 0.991 | 0.128 (MN7) |
| tt_27 | 70.3 | 15.05 | 5.007 | 1840 | 15.3 / 20.8 | 0.02 | 0.921 / 0.973 | 0.146 (MN7) |
| tt_125 | 88.0 | 18.89 | 6.257 | 1965 | 11.7 / 15.2 | -55.93 | 0.931 / 0.951 | 0.168 (MN9) |
| ss_m40 | 54.0 | 11.52 | 3.857 | 1915 | 18.6 / 26.8 | 38.77 | 0.958 / 1.033 | 0.125 (MN7) |
| ss_27 | 62.2 | 13.32 | 4.440 | 2059 | 15.6 / 20.9 | 6.66 | 0.953 / 1.012 | 0.143 (MN7) |
| ss_125 | 77.9 | 16.71 | 5.547 | 2198 | 11.9 / 15.3 | -50.08 | 0.959 / 0.984 | 0.180 (MN7) |
| ff_m40 | 69.8 | 14.95 | 4.977 | 1516 | 17.8 / 26.3 | 26.29 | 0.889 / 0.952 | 0.131 (MN7) |
| ff_27 | 80.3 | 17.23 | 5.720 | 1630 | 15.0 / 20.6 | -4.52 | 0.889 / 0.937 | 0.149 (MN7) |
| ff_125 | 100.6 | 21.63 | 7.154 | 1739 | 11.5 / 15.1 | -59.64 | 0.904 / 0.921 | 0.121 (MN9) |
| sf_m40 | 61.7 | 13.21 | 4.403 | 1694 | 18.0 / 26.7 | -17.72 | 0.952 / 0.967 | 0.129 (MN7) |
| sf_27 | 71.1 | 15.23 | 5.061 | 1822 | 15.2 / 20.9 | -48.45 | 0.949 / 0.949 | 0.147 (MN7) |
| sf_125 | 89.0 | 19.11 | 6.326 | 1947 | 11.6 / 15.3 | -103.40 | 0.960 / 0.928 | 0.186 (MP9) |
| fs_m40 | 60.3 | 12.86 | 4.304 | 1731 | 18.5 / 26.4 | 81.84 | 0.895 / 1.016 | 0.127 (MN7) |
| fs_27 | 69.5 | 14.86 | 4.951 | 1859 | 15.6 / 20.6 | 49.64 | 0.892 / 0.998 | 0.144 (MN7) |
| fs_125 | 86.9 | 18.65 | 6.187 | 1984 | 11.9 / 15.1 | -7.25 | 0.900 / 0.974 | 0.145 (MN9) |
| ss_125_bcs | 104.6 | 22.43 | 7.459 | 1748 | 10.9 / 14.6 | -56.18 | 1.022 / 1.046 | 0.200 (MN7) |
| sf_125_bcs | 103.9 | 22.31 | 7.392 | 1726 | 11.1 / 14.9 | -106.80 | 0.994 / 0.960 | 0.185 (MP9) |

The greatest supply current is 100.6 uA at ff_125 (row supply_current), and the greatest Rx is 2198 Ohm at ss_125 (row rx). DN and VDD - DP, the mirror gates with their degeneration, are highest at ss_125_bcs (1.022 V and 1.046 V), which is where the headroom for Y is least. These are operating-point predictions, and the rows themselves are measured by the conveyor's benches. The reference current of each corner also goes into the sizes file, where the start-up bench reads it as the design current of that corner. The systematic offset away from tt and 27 C is analysed in The CCII+ conveyor, section Offset over corners.

## gm/ID tables

sizing/gmid.tcl sweeps VGS from 0.10 V to 2.50 V in 50 mV steps at VDS of 0.5 V to 2.5 V in 0.5 V steps, for L of 0.45 um (nmos) or 0.40 um (pmos), 0.5, 0.7, 1, 2, 4 and 10 um, and finger widths of 2 um and 10 um, with the body on the source. One ngspice run holds every length and width of one device at one corner and temperature, with its own run folder and the kit's .spiceinit, and writes one table of 3430 points with ID, gm, gds, Cgg, fT, gm/ID and ID/W. The PMOS table holds magnitudes. ID is the model's own drain current, because the source current carries ngspice's 1 pA absolute tolerance and is tens of percent off in weak inversion. Cgg adds the overlap capacitances, which PSP keeps out of its own cgg.

`make gmid` writes all 30 tables (two devices, tt, ss, ff, sf and fs at -40, 27 and 125 C), and CI runs the whole set. The two tables that sizing reads, tt at 27 C, are committed under sizing/tables and sign-off holds them equal to the ones just built. The others stay in build/gmid.

## Cross-checks

| Quantity | Method | First | Second | Difference |
|---|---|---|---|---|
| ID, nmos L 1 W 2, VDS 1.0 V, VGS 0.8 V | table against an op run | 4.36343 uA | 4.363434 uA | 0.0001 % |
| gm, same point | table against a 1 Hz AC run | 39.4805 uS | 39.48051 uS | 0.0000 % |
| gds, same point | table against AC with the drain driven | 421.049 nS | 421.0487 nS | 0.0001 % |
| Cgg, same point | table against -Im(I(Vg))/omega | 7.00959 fF | 7.009588 fF | 0.0000 % |
| ID, pmos L 1 W 2, VSD 1.0 V, VSG 1.0 V | table against an op run | 4.1424 uA | 4.142402 uA | 0.0000 % |
| gm, same point | table against AC | 21.8096 uS | 21.80961 uS | 0.0001 % |
| gds, same point | table against AC | 48.1738 nS | 48.17381 nS | 0.0000 % |
| Cgg, same point | table against AC | 7.02107 fF | 7.021072 fF | 0.0000 % |
| gm of MN2C at tt, 27 C | table at the simulated VGS and VDS, against the simulated gm | 141.5 uS | 141.6 uS | 0.07 % |
| gm/ID of MNR1 at tt, 27 C | table at the simulated current density, against the simulation | 9.98 | 9.88 | 1.0 % |
| gm/ID of MPR1 at tt, 27 C | table at the simulated current density, against the simulation | 8.01 | 7.93 | 0.9 % |
| Vx - Vy at tt, 27 C | recorded in the sizes file against a fresh run of the committed sizes | +0.0150 mV | +0.0150 mV | 0 |

The table rows come from the cross-check tests of the gm/ID tables, the last four from the sizing tests, the first eight printed by `make test` at commit 717ebd0 and the last four at commit f32420a. The AC runs see the whole device, overlaps and drain-side currents included, so they also check the overlap sum that the tables add to Cgg. The core devices and the mirrors sit at lengths that the tables do not hold (2, 3 and 5 um), so their sizes rest on gate area and on the simulation, and Rx is held by the rx row and by rx_slope.

## Tests

tests/gmid.test covers the table reader (a missing file, a garbled field, a NaN, a short row, no header, an unknown or missing column, a repeated point), the lookups at and just past each edge of VGS, VDS and the gm/ID and ID/W ranges, the worst value over two tables given in both orders, the sweep's output reader and the sweep script's refusals and failed ngspice runs. tests/sizing.test covers the single source (a width changed in a copy of the sizes file changes both the netlist and the layout parameters), bad sizes files, a missing table, a gm/ID target outside the tables, a budget whose cascode current is no multiple of I_REF, a mirror whose fingers hold no whole cascode-bias slice, a finger wider than the kit takes, the rppd length against its hand figure and just past its 1 um floor, the gate area, a core area that the fingers do not divide, the corner picks in both orders, and the trimmed offset.
