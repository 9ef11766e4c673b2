# Sizing of the conveyor

The CCII+ is sized from gm/ID tables of sg13_hv_nmos and sg13_hv_pmos, and then trimmed in simulation. The tables give each device its width at the gm/ID we chose for it, looked up at its own drain voltage. Two trims follow, both by bisection on ngspice runs of the whole conveyor at tt and 27 C: the length of the rppd units of R_B, for the reference current, and the finger width of the PMOS followers MP1 and MP3, for Vx = Vy. The result is the sizes file, sizing/ccii_sizes.tcl, which is the only place a size is kept, and only the sizing script writes it. The conveyor's xschem schematic reads it through tcleval() attributes, and the layout generators read it too. The trims simulate the netlist that xschem writes from the schematic, so they see the real reference and mirrors.

```
make gmid     # tables at 15 corners and temperatures into build/gmid
make size     # sizes file, corner table and the conveyor's netlist, from the committed tt, 27 C tables
```

## Resizing a device

The sizes file says that it is generated, and it is never edited. A device is resized by changing the budget and choices at the top of sizing/size.tcl and running `make size`. The budget holds the currents of each branch (i_ref, i_b, k and i_cascode), and the choices hold the length, table finger width and gm/ID of each group of devices, with the planned mirror headroom and the trim targets. `make size` writes the sizes file, the corner table sizing/corners.tsv, the operating-point table sizing/oppoint.tsv and the conveyor's netlist xschem/ccii.spice, all of which are committed together with the change to size.tcl.

For example, to run the NMOS mirror MN7, MN8 at a lower gm/ID we change `mirror_n {l 10 finger 10 gm_id 6}` to `gm_id 5`, run `make size`, read the new margins and currents in its printout and in the corner table, and run the benches (`make signoff`). A size typed into the sizes file would be thrown away by the next `make size`.

`make size-check` runs the same sizing into build/size_check, and sign-off holds the committed sizes file and both corner tables to what it gives (and the committed xschem/ccii.spice to the netlist that `make netlist` writes from them), so an edit of a generated file, or a change of size.tcl that was not followed by `make size`, fails sign-off as a stale generated file.

## Budget and choices

| Branch | Current at tt, 27 C | Devices |
|---|---|---|
| reference (constant gm, K = 4) | I_REF = 5 uA a side | MNR1, MNR2, MPR1, MPR2, R_B |
| follower bias | I_B = 10 uA | MP5 into MP1, MN2 into MN6 |
| output pair | I_Q = k I_B = 20 uA, k = 2 | MN4, MP3 |
| Z mirrors | I_Q | MP7 to MP10, MN7 to MN10 |
| cascode bias | 2.5 uA each | MPB into MNC, MNB from MPC |

| Group | L (um) | gm/ID (1/V) | Looked up at |
|---|---|---|---|
| core MN2, MN4 (and the reference NMOS at MN4's density) | 1 | 18 | MN2 at VDS = VDD - Vy + VGS2 = 2.29 V, MN4 at VDD - VSG7 - Vy = 0.68 V |
| core MP1, MP3 | 1 | same gate voltage as MN2 | VSD = Vy + VSG1 = 2.29 V |
| PMOS sources MP5, MPR1, MPR2, MPB | 4 | 8 | VSD of MP5 = VDD - Vy - VSG1 = 1.01 V |
| NMOS mirror MN7, MN8 | 10 | 6 | 0.5 V, the planned mirror headroom |
| PMOS mirror MP7, MP8 | 4 | 6 | 0.5 V |
| cascodes MN9, MN10, MP9, MP10 | 1 | at I_Q in the mirror's width | 0.5 V |

The tables start at VDS = 0.5 V, which is also the headroom we plan for the lower device of each mirror, so the mirrors are looked up at the edge of the table. The cascode gate sits one mirror VDS plus the cascode's VGS above the rail, with 0.1 V more for the body effect on the cascode, and is made by a diode at 2.5 uA whose length is the shortest of 1, 2, 4 and 10 um that gives a width between 0.5 um and one table finger.

The start-up circuit is two long diodes (W = 0.5 um, L = 10 um each) from VBP down to VBN. With the reference off, VBP sits near VDD and VBN near VSS, so the chain pushes current into MNR1's diode and the loop starts. Once it runs, the chain sees 1.77 V at tt, 27 C across two body-affected thresholds and carries at most 0.14 uA (ff, 125 C), under 2 % of the reference current (sizing/oppoint.tsv and sizing/corners.tsv of `make size` at commit 717ebd0).

## Sizes

Written by `make size` at commit 717ebd0. Widths are per finger.

| Device | Kind | W (um) | Fingers | L (um) | Total W (um) |
|---|---|---|---|---|---|
| MN2 | hv_nmos | 8.620 | 4 | 1 | 34.48 |
| MN4 | hv_nmos | 8.620 | 8 | 1 | 68.96 |
| MP1 | hv_pmos | 8.330 | 18 | 1 | 149.94 |
| MP3 | hv_pmos | 8.330 | 36 | 1 | 299.88 |
| MNR1 | hv_nmos | 8.620 | 2 | 1 | 17.24 |
| MNR2 | hv_nmos | 8.620 | 8 | 1 | 68.96 |
| MN6 | hv_nmos | 8.620 | 4 | 1 | 34.48 |
| MNB | hv_nmos | 8.620 | 1 | 1 | 8.62 |
| MP5 | hv_pmos | 6.980 | 8 | 4 | 55.84 |
| MPR1, MPR2 | hv_pmos | 6.980 | 4 | 4 | 27.92 |
| MPB | hv_pmos | 6.980 | 2 | 4 | 13.96 |
| MN7, MN8 | hv_nmos | 7.140 | 6 | 10 | 42.84 |
| MN9, MN10 | hv_nmos | 7.140 | 6 | 1 | 42.84 |
| MNC | hv_nmos | 1.125 | 1 | 10 | 1.12 |
| MP7, MP8 | hv_pmos | 9.715 | 6 | 4 | 58.29 |
| MP9, MP10 | hv_pmos | 9.715 | 6 | 1 | 58.29 |
| MPC | hv_pmos | 0.675 | 1 | 2 | 0.68 |
| MS1, MS2 | hv_nmos | 0.500 | 1 | 10 | 0.50 |
| R_B | rppd | 0.5 | 6 in series | 3.730 | 12.2 kOhm at tt, 27 C |

Fingers stay below 10 um, the widest the kit's devices take, and a device whose table width would give wider fingers gets more of them. R_B is 6 x 2034 Ohm from the rppd unit formula (Layout primitives, Unit-device array).

`make size` prints the results of both trims. R_B came out at 3.730 um a unit, 0.19 % off the reference current after 9 runs. The tables gave 9.345 um for the PMOS follower fingers and the trim moved them to 8.330 um, leaving Vx - Vy = -0.0147 mV after 10 runs. The difference is the effect of DR1 in the Design review: MN2 runs at 2.29 V and MN4 at 0.68 V, and MP3's drain sits lower still, so a sizing from tables alone leaves millivolts of offset.

## Operating point at every corner

From sizing/corners.tsv of `make size` at commit 717ebd0, with X open and Y and Z held at 1.65 V. The 15 corners of the specification run rppd at typ for tt, sf and fs, at wcs for ss and at bcs for ff. The last two rows are the crossings of DR5 in the Design review, ss and sf at 125 C with rppd at bcs, where the reference current is highest for a slow NMOS. The margin is the least VDS - VDSsat over MP5, MN6, MN4, MP3, the four mirror devices and their four cascodes, with the device that has it.

| Corner | Idd (uA) | I_Q (uA) | I_REF (uA) | Start-up chain (uA) | Rx (Ohm) | gm/ID MN4 / MP3 | Vx - Vy (mV) | VGS MN7 / VSG MP7 (V) | Least margin (V) |
|---|---|---|---|---|---|---|---|---|---|
| tt_m40 | 60.04 | 14.82 | 4.222 | 0.001 | 1478 | 22.09 / 23.56 | 28.60 | 0.883 / 0.959 | 0.182 (MP7) |
| tt_27 | 72.39 | 18.24 | 5.009 | 0.013 | 1509 | 17.93 / 18.41 | -0.01 | 0.882 / 0.951 | 0.216 (MP7) |
| tt_125 | 94.21 | 24.22 | 6.435 | 0.069 | 1542 | 13.30 / 13.47 | -48.52 | 0.895 / 0.938 | 0.076 (MN9) |
| ss_m40 | 52.74 | 12.94 | 3.750 | 0.000 | 1664 | 22.57 / 23.89 | 36.15 | 0.917 / 0.998 | 0.173 (MP7) |
| ss_27 | 63.62 | 15.96 | 4.435 | 0.002 | 1697 | 18.28 / 18.65 | 6.88 | 0.913 / 0.986 | 0.204 (MP7) |
| ss_125 | 82.31 | 21.09 | 5.636 | 0.029 | 1741 | 13.58 / 13.66 | -42.56 | 0.919 / 0.965 | 0.126 (MN9) |
| ff_m40 | 69.71 | 17.33 | 4.855 | 0.015 | 1295 | 21.49 / 23.07 | 22.94 | 0.850 / 0.923 | 0.193 (MN7) |
| ff_27 | 84.29 | 21.35 | 5.805 | 0.049 | 1319 | 17.45 / 18.05 | -5.00 | 0.853 / 0.920 | 0.209 (MN9) |
| ff_125 | 109.8 | 28.33 | 7.490 | 0.136 | 1349 | 12.95 / 13.21 | -52.48 | 0.872 / 0.916 | 0.022 (MN9) |
| sf_m40 | 60.25 | 14.90 | 4.240 | 0.000 | 1471 | 21.91 / 23.71 | -21.05 | 0.910 / 0.931 | 0.180 (MP7) |
| sf_27 | 72.42 | 18.27 | 5.012 | 0.007 | 1506 | 17.80 / 18.55 | -49.03 | 0.909 / 0.923 | 0.214 (MP7) |
| sf_125 | 93.86 | 24.15 | 6.407 | 0.053 | 1545 | 13.22 / 13.58 | -96.64 | 0.921 / 0.909 | 0.094 (MN9) |
| fs_m40 | 59.89 | 14.76 | 4.209 | 0.003 | 1484 | 22.27 / 23.39 | 79.23 | 0.856 / 0.986 | 0.184 (MP7) |
| fs_27 | 72.49 | 18.24 | 5.018 | 0.021 | 1510 | 18.04 / 18.26 | 50.01 | 0.855 / 0.979 | 0.216 (MN7) |
| fs_125 | 94.75 | 24.34 | 6.479 | 0.088 | 1537 | 13.37 / 13.35 | 0.66 | 0.867 / 0.968 | 0.056 (MN9) |
| ss_125_bcs | 102.8 | 26.34 | 7.055 | 0.021 | 1473 | 12.76 / 13.01 | -42.67 | 0.968 / 1.015 | 0.095 (MN9) |
| sf_125_bcs | 105.3 | 27.08 | 7.190 | 0.047 | 1418 | 12.80 / 13.24 | -96.84 | 0.947 / 0.935 | 0.078 (MN9) |

The greatest supply current is 109.8 uA at ff_125 (row supply_current), and the greatest Rx is 1741 Ohm at ss_125 (row rx). The mirror gates are highest at ss_125_bcs (0.968 V and 1.015 V), which is where the headroom for Y is least. The least margin, on the NMOS mirror's input cascode MN9, is an open point of the design (The CCII+ conveyor, Open points). These are operating-point predictions, and the rows themselves are measured by the conveyor's benches. The reference current of each corner also goes into the sizes file, where the start-up bench reads it as the design current of that corner.

Note that I_Q runs 9 % under k I_B at tt and 27 C. MN4 sits at a much lower VDS than MN2, so the translinear loop MP1, MN2, MN4, MP3 does not give exactly k times the bias current. The trim sets Vx = Vy, not I_Q, and Rx and the supply current above are taken at the current that flows.

The systematic offset moves by tens of millivolts away from tt and 27 C. With X open, Vx - Vy is the difference between VSG of MP1 and VGS of MN2 at I_B, so it follows the NMOS and PMOS thresholds apart (sf and fs) and their different temperature coefficients (-0.47 mV/K at tt, from tt_m40 to tt_125 in the table). The trim can null it at one corner only. The specification holds it binding at tt and 27 C and as the stretch row offset_corners elsewhere, which this design does not meet.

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
| Rx at tt, 27 C | 1/(gm3 + gm4) with gm from the table at the simulated node voltages, against the simulated gm | 1508.6 Ohm | 1508.9 Ohm | 0.02 % |
| Vx - Vy at tt, 27 C | recorded in the sizes file against a fresh run of the committed sizes | -0.0147 mV | -0.0147 mV | 0 |

The table rows come from the cross-check tests of the gm/ID tables, the last two from the sizing tests, both printed by `make test` at commit 717ebd0. The AC runs see the whole device, overlaps and drain-side currents included, so they also check the overlap sum that the tables add to Cgg. The tables alone also check Rx at the design point. Looked up with gmid::vgs_for and gmid::at of sizing/tables.tcl in the committed tt, 27 C tables (10 um fingers), they give gm/ID of 17.6 for MN4 (VDS 0.68 V) and 18.1 for MP3 (VSD 0.75 V) at I_Q = 20 uA, and Rx = 1/(352 uS + 361 uS) = 1.40 kOhm. The simulated 1.51 kOhm is 8 % higher, which is the 9 % shortfall of I_Q less the small rise of gm/ID at the lower current.

## Tests

tests/gmid.test covers the table reader (a missing file, a garbled field, a NaN, a short row, no header, an unknown or missing column, a repeated point), the lookups at and just past each edge of VGS, VDS and the gm/ID and ID/W ranges, the worst value over two tables given in both orders, the sweep's output reader and the sweep script's refusals and failed ngspice runs. tests/sizing.test covers the single source (a width changed in a copy of the sizes file changes both the netlist and the layout parameters), bad sizes files, a missing table, a gm/ID target and a bias current outside the tables, the corner picks in both orders, and the trimmed offset.
