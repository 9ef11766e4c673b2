# Structure and margin checks

LVS and extraction judge devices and wires, so they cannot tell whether a matched pair is still centred, whether its rows still end in dummies, or whether the guard ring around it is closed. A dummy is dropped as a shorted device and a ring is only a wire. We check these three things with our own KLayout script, checks/structure.py, on every regression cell and on every block that is drawn from the primitives.

```
make check-structure
$PYTHON_EXE checks/structure.py --gds build/gds --schematic build/netlist/regression mr_n_1to4
```

## How it works

The script extracts the nets of the flat layout with KLayout's LayoutToNetlist, naming each net from the labels on Metal1 to Metal5. Every gate (Activ under GatPoly) is a MOS finger, and every PolyRes body is a resistor unit. For each finger it probes the net of the gate and of the diffusion on both sides. The device kind follows from the layers (NWell for PMOS, ThickGateOx for the 3.3 V devices, nSD and SalBlock for the resistor kinds).

The schematic netlist gives the groups. Parallel devices with the same drain, gate and source nets form one group, and resistors in series through nets that are not ports form one chain. A device whose gate is on its source is a dummy, as is a resistor with both ends on one net. Each layout finger is matched to exactly one group by its nets. An unlabelled layout net may stand for any schematic net that is not a port, so internal nodes of a block need no label.

Groups of one device kind and one channel length form a matched set when their drawn fingers interleave (their extents overlap), when they share a source that is not their body (the tail of a pair), or when they share both source and gate (a mirror). The last two rules catch a pair drawn side by side (A A B B), whose centroids are a whole device apart. Three checks follow.

| Check | Passes when |
|---|---|
| centroid | within each matched set, the gate-area centroids of all groups lie less than half a drawing grid (2.5 nm) apart in x and in y |
| end dummies | in every row that holds matched fingers, the fingers next to the first and the last matched finger are dummies, no farther out than the row's largest pitch plus one grid |
| rings | every NMOS finger lies inside the hole of a closed p+ tap ring outside the n-well, every PMOS finger inside a closed n+ tap ring in its own n-well, and every NMOS finger over nBuLay inside a closed n+ tap ring whose n-well meets that nBuLay; each ring has contacts on all four sides (corners do not count) and is tied to a labelled net, which for the p+ ring and the PMOS ring must be the body net of the devices inside |

A row is a set of fingers of one family whose extents across the row overlap and which lie no more than 2 um apart along it, ordered along it. The unit array's rows, the 2d mirror's rows and the pair's strip all come out as rows this way, and in the conveyor two blocks side by side keep rows of their own.

A finger or resistor with every terminal on one net is a dummy even where the schematic does not list it, since LVS drops it too. The finger generator's dummies and the conveyor's are of this kind. A labelled net matches the schematic net of its name, and a net inside an instance (xref/RS) is labelled as the flat extracted netlist names it (xref_RS).

The script prints one line per cell and a reason line for each failure, then `structure: N cells, N passed, N failed`, and exits 1 if any cell fails. A missing or unreadable GDS, a missing schematic, a schematic line it cannot parse, a cell with no transistor or resistor and a finger that matches no schematic device are all failures. So is any crash of the script.

## Results on the regression set

All 17 regression cells pass in the sign-off run of commit 717ebd0 (`make test`, which runs `make check-structure`). Every matched set has its centroids on exactly one point (worst distance 0.0000 um), every matched row ends in dummies, and the rings found are one p+ ring a cell, the n-well ring of each PMOS cell and both rings of iso_n.

Two planted faults show that the check sees what sign-off cannot. Drawing the regression mirrors without their p+ ring (ring_deleted) fails the four NMOS mirrors with "no closed p+ ring around the NMOS fingers". Leaving the right-hand dummy out of every row of a unit array (dummy_deleted) fails ar_n_cc and ar_r_cc with "no end dummy right of the matched fingers". Both are run by `signoff run` as faults whose command is `make check-structure`.

The conveyor passes too, in its own run of `make check-structure`: 1069 fingers and resistor units, 9 matched sets with their centroids on one point, 15 rows ended by dummies and 19 rings. tests/structure.test draws it and cuts two things out of copies of its GDS. Without the end dummy left of the PMOS Z mirror's first finger it fails with "no end dummy left of the matched fingers", and without the p+ ring round the NMOS Z mirror with "no closed p+ ring around the NMOS fingers (32 of them, ...)".

## Second method for the centroid

We compare the script's centroids with a calculation from the finger centres on mr_n_1to3_2d, the two-row 1:3 mirror. The script prints only the worst distance, so its centroids here come from running its own steps (read_schematic, Extraction, find_elements, assign, matched_sets and centroid) on the cell that `make layout` draws at commit 717ebd0. Its fingers are 1 um wide and 1 um long, all of one area, at x centres 0.84, 2.22, 3.60, 4.98, 6.36 and 7.74 um along both rows, the rows centred at y = 0.5 um and 4.13 um. The order is D A B B B D in the lower row and D B B B A D in the upper.

| Group | Fingers (x, y) in um | Centroid from the finger centres | Centroid from the script |
|---|---|---|---|
| A (reference) | (2.22, 0.5), (6.36, 4.13) | (4.290, 2.315) | (4.290, 2.315) |
| B (output) | (3.60, 0.5), (4.98, 0.5), (6.36, 0.5), (2.22, 4.13), (3.60, 4.13), (4.98, 4.13) | (25.74 / 6, 2.315) = (4.290, 2.315) | (4.290, 2.315) |

The two agree to the nanometre.

The tests do the same on a layout that must fail. In the test case pair_shift_b_5nm, a row D A B B A D of 0.5 um by 1 um gates at a 1.1 um pitch, the two B fingers are drawn 5 nm to the right. Every gate has the same area, so each centroid is the mean of its finger centres.

| Group | Finger centres x in um | Centroid x from the finger centres | Script |
|---|---|---|---|
| A | 1.950, 5.250 | 3.600 | |
| B | 3.055, 4.155 | 3.605 | |
| B - A | | 0.005 | "centroids of XMA and XMB differ by (0.0050, 0.0000) um" |

With a 3 nm shift the difference is 0.003 um and the case fails, with 2 nm it is 0.002 um and passes, as the check's half-grid bound says.

## LU.b and wide-metal spacing

The kit's rules LU.b (N+ Activ in the p-well within 20 um of a p+ tie) and the wide-metal spacings (M1.e to M5.e and the TopMetal2 rule) are part of the kit's KLayout deck, which sign-off's drc runs on every cell, and they are judged there only. We do not measure them again with scripts of our own, because every check that sign-off makes is left to sign-off (ACAMP architecture, Primitives). The deck's LU.b flags an N+ diffusion only when no part of it lies within 20 um of a tie, while the rule bounds every part, so the conveyor's floorplan chooses the rows of each block to keep every part within 20 um (The CCII+ conveyor, Layout).

## Tests

tests/structure.test runs the check on 35 small layouts that tests/cases/structure_cases.py draws with klayout.db at test time. They cover a good pair, a ring with a one-grid gap, a ring contacted on three sides, unlabelled or on the drain net, a missing dummy at either end, a dummy one or two grids too far out, centroids 2, 3 and 5 nm apart with the groups given in both orders and three groups with the worst pair first or last, a pair drawn side by side, PMOS and isolated NMOS cells with and without their n-well ring, a PMOS well apart from its ring's well, an rppd array with and without its dummies, and every kind of bad input.

## Saturation margins

Sign-off judges the conveyor by its rows, and a mirror device near triode can still pass them, so we check the bias of every device ourselves. checks/margins.tcl reads the operating-point table of the sizing run (every MOS device at the 15 corners and the crossings ss_125_bcs and sf_125_bcs, X open, Y and Z at 1.65 V) and fails when any device has VDS - VDSsat below 0.1 V. Diode-connected devices are left out, because gate on drain keeps them saturated. The script finds them in the conveyor's netlist, where a device whose drain net is its gate net is a diode, and it fails when the table and the netlist do not name the same devices.

```
make margins
tclsh checks/margins.tcl -oppoint FILE -netlist FILE ?-least 0.1?
```

`make margins` runs the corners of sizing/size.tcl on the committed sizes file into build/margins and checks them against the netlist of `make netlist`. It prints every margin below the floor, then `margins: least V, DEVICE at CORNER`, then `margins: PASS` or `margins: FAIL` with the count, and exits 1 on a failure. A missing or garbled file, a missing column, a row that is no number and a table with only diodes all fail. `make test` runs it, and the fault mpb_doubled (MPB with twice its fingers) must fail it.

On the sizes of commit f32420a the least margin is 0.121 V, on MN9 at ff_125. With mpb_doubled VCN rises, and MN9 falls to 0.019 V at ff_125 and below 0.1 V at five corners.

The margins are the simulator's own VDS and VDSsat of each device. We checked one device by hand at tt_27. The node voltages give VDS of MN9 as DN - N7 = 0.9210 V - 0.4614 V = 0.4597 V, against 0.460 V in the table. VDSsat lies near 2 ID/gm in moderate inversion, which gives 0.125 V for MN9 (gm/ID 16.0) against the model's 0.134 V, and 0.223 V for MN7 against 0.196 V. A factor of two or a sign would stand out.

The script also prints, without a bound, the VDS difference of the lower pair of each Z mirror (MN7 - MN8 and MP7 - MP8, -pairs) at every corner, a figure of the mirrors' systematic error. As sized it is -5.1 to -7.1 mV for the NMOS pair and -0.5 to -1.0 mV for the PMOS pair. At tt_27 the node voltages of an op run of our own on xschem/ccii.spice (Z held at 1.65 V) give (N7 - SN7) - (N8 - SN8) = 0.34184 V - 0.34751 V = -5.67 mV and (SP7 - P7) - (SP8 - P8) = -0.67 mV, against -5.7 mV and -0.7 mV printed. With MN10 at twice its fingers the NMOS pair parts by -36.3 mV at tt_27.

tests/margins.test covers margins of 0.099 V and 0.101 V, two devices with unequal margins in both orders for the least and for the judged set, a diode that is left out even below the floor, a device in the table but not in the netlist and the other way round, a device named twice in the netlist, a netlist without MOS devices, and a missing, empty or garbled table, a missing column and a short row. For the pairs it covers both orders of a pair, a pair device without a row at one corner, an odd list and a table without VDS.

