# Layout primitives

Each primitive is a Magic Tcl generator that paints its devices itself, so two devices can share one diffusion strip. There are six: the interdigitated pair, the common-centroid mirror, the many-fingered device, the unit-device array, the p+ substrate ring and the n-well ring. The generators take every rule value from layout/lib/rules.tcl, which holds the SG13G2 Layout Rules values once, under their rule names, and they share the strip, stack and ring geometry of layout/lib/draw.tcl. A generator checks all its parameters before it paints anything. A bad parameter stops it with a message that names the parameter, and no GDS is written.

## Interdigitated pair (diffpair.tcl)

The pair is one diffusion strip of sg13_hv_nmos or sg13_hv_pmos fingers. The gates run in the order ABBA, repeated, so both devices have the same centroid and share every source region. For two fingers a side the strip reads, left to right:

```
dummy | A | B | B | A | dummy
   DA    S   DB   S   DA
```

An exact centroid in one row needs an even number of fingers a side, so odd counts are refused. Dummy gates sit at both ends, with their gates tied to the source. The dummy next to each end therefore sits between DA and S and is always off, and further dummies are shorted to the source.

Sources and drains leave downwards on Metal1 stripes to three Metal2 tracks (S, DA, DB). The gates are contacted above the strip and rise to two Metal2 tracks (GA, GB). A pmos pair is drawn in its own n-well inside an n+ tap ring, whose Metal1 is the body terminal B. An nmos pair has its body in the substrate.

| Parameter | Meaning | Range |
|---|---|---|
| device | sg13_hv_nmos or sg13_hv_pmos | |
| w | W of one finger, um | 0.3 to 10 |
| l | L, um | 0.45 (nmos) or 0.40 (pmos) to 10 |
| fingers | fingers a side | even, 2 or more |
| dummies | dummy gates at each end | 1 or more |
| x, y | lower-left corner of the diffusion, um | on the 5 nm grid |

| Terminal | Layer | Net |
|---|---|---|
| GA, GB | Metal2, top | gates of A and B |
| S | Metal2, bottom | common source, dummy gates |
| DA, DB | Metal2, bottom | drains |
| B | Metal1, tap ring | n-well (pmos only) |

## Common-centroid mirror (mirror.tcl)

The mirror holds two devices of one type that share the gate G and the source S. A is the reference with drain DA, and B is the output with drain DB. The output has N times as many fingers as the reference, so a 1:N mirror is drawn from one finger size. The reference and output finger widths are separate parameters, so a mirror that is deliberately off by a few percent (0.95:1, say) can be drawn, as the Z-mirror fault of the conveyor needs. DA is not tied to G inside the cell, because the low-voltage cascode mirrors of the conveyor drive the gate from another node.

Each row is one diffusion strip with dummy gates at both ends, drawn like the pair. A 1:1 mirror with two fingers each reads ABBA, and at 1:4 the reference pair sits in the middle:

```
dummy | B | B | B | B | A | A | B | B | B | B | dummy
     S   DB   S   DB   S   DA   S   DB   S   DB   S
```

### Finger order

Neighbouring fingers share their source and drain regions, so every finger needs a source on one side and its own drain on the other. Fingers therefore come in pairs of one device around a shared drain, and a region between fingers of different devices is always S. Only a finger at a row end may share its drain with the end dummy instead, as in the pair, and that dummy then sits between the drain and S with its gate on S.

The order is exactly symmetric: one row reads the same backwards, and a 2d pattern of several rows is unchanged by a half turn about its centre. Both give A and B the same centroid in x and in y with no rounding. The pattern library (layout/lib/centroid.tcl) therefore chooses only which positions of the first half are A, tries every such choice (at most 50000), keeps those whose rows split into drain-sharing pairs, and picks one by three keys in turn:

1. Most neighbours of different devices, along the rows and the columns.
2. Least spread mismatch, the difference between the mean squared distances of A and B from the centre, so that a quadratic gradient shifts both devices alike.
3. The alphabetically first order, read row by row from the bottom, which makes the choice deterministic.

1:1 with two fingers each gives ABBA, with four each ABBAABBA. At 1:4 with two reference fingers, ABBBBBBBBA and BBBBAABBBB tie on the first key and the second wins on spread. The 2d 1:3 mirror with two reference fingers in two rows reads ABBB below and BBBA above. The schematic typer calls the same library to learn which dummy sits beside which drain.

Every channel is centred on its row's centre line, so A and B keep one y-centroid when wref and wout differ. A region between fingers of different widths steps inside its contact column (the wider side reaches Act.c, 0.23 um, past its gate), and the contact spans the narrower width less Cnt.c. Half the width difference must therefore lie on the 5 nm grid. A dummy takes the width of the finger beside it.

| Refused request | Why | Example |
|---|---|---|
| odd reference count in one row | a symmetric row of even length holds even counts only | fingers 3, ratio 1, pattern row |
| counts that cannot pair up | no symmetric order gives every finger its own drain | fingers 1, ratio 4, pattern row |
| odd counts in a 2d pattern of even size | the half turn pairs every finger with one of its device | fingers 1, ratio 3, pattern 2d, rows 2 |
| rows that do not divide the fingers | the columns would not be a whole number | fingers 2, ratio 3, rows 3 |
| more than 50000 candidates | the search would run too long | fingers 10, ratio 10 |
| (wref - wout)/2 off the grid | the channels cannot share a centre line | wref 2, wout 1.995 |

A "cannot centre" message also names a pattern that works for the same counts (the row or 2d with up to eight rows), or asks for an even number of reference fingers.

Sources and drains leave downwards on Metal1 stripes to three Metal2 tracks (S nearest the strip, then DA and DB), and all gates rise to one Metal2 track G. In a 2d pattern every row has its own four tracks, and the tracks of each net are joined by a vertical Metal1 strap left of the array. A pmos mirror sits in one n-well inside an n+ tap ring around all rows, whose Metal1 is B.

| Parameter | Meaning | Range |
|---|---|---|
| device | sg13_hv_nmos or sg13_hv_pmos | |
| wref, wout | W of one reference and of one output finger, um | 0.3 to 10, (wref - wout)/2 on the grid |
| l | L, um | 0.45 (nmos) or 0.40 (pmos) to 10 |
| fingers | reference fingers | 1 or more |
| ratio | N of a 1:N mirror | 1 or more |
| pattern | row or 2d | |
| rows | rows of the 2d pattern | 2 or more, default 2 |
| dummies | dummy gates at each end of every row | 1 or more |
| x, y | lower-left corner of the bottom row's diffusion, um | on the 5 nm grid |

| Terminal | Layer | Net |
|---|---|---|
| G | Metal2, above the bottom row | gates of A and B |
| S | Metal2, below the bottom row | common source, dummy gates |
| DA, DB | Metal2, below the bottom row | reference and output drains |
| B | Metal1, tap ring | n-well (pmos only) |

## Many-fingered device (fingers.tcl)

This generator draws one sg13_hv_nmos or sg13_hv_pmos device with many fingers, for a device of the conveyor that has no partner to match. The fingers are split over one or more rows of shared diffusion, with the larger counts in the bottom rows, so seven fingers in three rows give 3, 2 and 2. Each row runs dummy, fingers, dummy, and its regions alternate between source and drain, starting with the source at the left. A row of three fingers reads:

```
dummy | F | F | F | dummy
      S   D   S   D
```

Each dummy has its gate tied to the region outside it, which is on the same net as the region inside it. Gate, source and drain of a dummy are then one net, so it carries no current and LVS drops it. An odd count ends in a drain, as above, and the right dummy sits on D. With an even count both dummies sit on S.

Sources and drains leave downwards on Metal1 stripes to two Metal2 tracks below each row (S nearest the row, then D), and the gates rise to a Metal2 track G above it. Vertical Metal1 straps left of the rows join the tracks of each net over all rows, S nearest the rows, then D and G. The straps keep M1.e apart, so that Metal3 wires can rise from all three side by side. A pmos device is drawn in its own n-well inside an n+ tap ring, whose Metal1 is B, and an nmos device has its body in the substrate.

| Parameter | Meaning | Range |
|---|---|---|
| device | sg13_hv_nmos or sg13_hv_pmos | |
| w | W of one finger, um | 0.3 to 10 |
| l | L, um | 0.45 (nmos) or 0.40 (pmos) to 10 |
| fingers | fingers of the device | 1 or more |
| rows | rows of diffusion | 1 to the number of fingers, default 1 |
| x, y | lower-left corner of the bottom row's diffusion, um | on the 5 nm grid |

| Terminal | Layer | Net |
|---|---|---|
| S | Metal1 strap, nearest the rows | source |
| D | Metal1 strap, left of S | drain |
| G | Metal1 strap, outermost | gate |
| B | Metal1, tap ring | n-well (pmos only) |

The generator also returns the Via1 centres on each strap (vias) and the finger count of each row from the bottom (rows).

## Unit-device array (array.tcl)

The array is a grid of identical units, each one sg13_hv_nmos, one sg13_hv_pmos or one rppd resistor. A map tells which unit belongs to which device. It is a Tcl list of rows, top row first, of device letters A to Z, and rings of dummy units surround it, so every unit of a device sees the same neighbours. The map {ABBA BAAB} with one dummy ring reads:

```
- - - - - -
- A B B A -
- B A A B -
- - - - - -
```

A transistor unit is one gate on its own diffusion, source left, drain right and the gate contact above. The devices are independent, so D<X>, G<X> and S<X> are separate nets for every letter X, and a dummy has its gate, source and drain on the body net (VSS for nmos, B for pmos). A pmos array sits in its own n-well inside an n+ tap ring, as in the pair.

An rppd unit is a vertical poly body, w wide and l long, between two contacted poly heads with square contacts, whose edge lies exactly Rppd.c (0.20 um) from the SalBlock edge because the deck checks Rppd.c both ways. The third terminal of every rppd is the substrate VSS, and dummy resistors have both ends on VSS. One unit at the typical corner is

R = 260 ohm x l / (w + 0.012 um) + 2 x 35 ohm um / w

from the kit's sheet resistance, its width offset and its head resistance. The regression unit (w 0.5 um, l 3.665 um) gives 1861 + 140 = 2001 ohm. An ngspice operating point at 27 C with the kit's res_typ library and 1 V across one such rppd unit (b=0), and across four in series, gives 2001.3 ohm and 8004.6 ohm. Magic writes no EXTBlock (111/0) around rppd, and without it neither the kit's deck nor Magic's GDS reader finds a resistor. An rppd array therefore asks draw::cell to run layout/lib/extblock.py in KLayout once the GDS is written, which adds EXTBlock over every resistor body and its heads, grown by Rppd.d.

Every unit leaves on Metal1 into the routing channel above or below its row, where every net has one Metal2 track. Tracks are packed left edge first (layout/lib/route.tcl), so short nets share a track. Terminal nets, and every net that reaches more than one channel, get a vertical Metal1 strap beside the array: gates, sources and P ends on the left, drains and N ends on the right, and the body on both sides, outermost. Straps keep the wide-metal space M1.e (0.22 um), because the body straps are joined to a ring by wide Metal1. The straps are the terminals.

With connect series, the units of a device are joined end to end from P<X> to N<X> in snake order: along the first row that holds the letter from left to right, along the next such row from right to left, and so on. A short dynamic programme picks which head of each unit is its entry so that as many links as possible stay inside one channel, and a link that cannot gets a strap. With connect parallel, the only choice for transistors, all units of a device share its nets.

| Parameter | Meaning | Range |
|---|---|---|
| unit | sg13_hv_nmos, sg13_hv_pmos or rppd | |
| w | W of one transistor or width of one resistor body, um | 0.3 to 10 (MOS), 0.5 to 10 (rppd) |
| l | L of one transistor or length of one resistor body, um | 0.45 (nmos) or 0.4 (pmos) to 10, 0.5 to 50 (rppd) |
| map | rows of device letters A to Z, top row first, all of one length | not empty |
| dummies | rings of dummy units around the map | 1 or more |
| connect | parallel or series (rppd only) | default parallel |
| widths | pairs of letter and W, um, for letters drawn narrower than w (transistors only) | 0.3 to w, (w - W)/2 on the grid, default none |
| x, y | lower-left corner of the bounding box, um | on the 5 nm grid |

A letter named in widths is drawn on its row's channel centre line, as in the mirror, so that a mirror with a cut output (the conveyor's Z-mirror fault) can be drawn as an array. The least rppd width is Rppd.a and the least length Rppd.e. The upper rppd limits are our own.

| Terminal | Layer | Net |
|---|---|---|
| G<X>, S<X> | Metal1 strap, left | gate and source of transistor device X |
| D<X> | Metal1 strap, right | drain of transistor device X |
| P<X>, N<X> | Metal1 strap, left and right | first and last end of resistor device X |
| VSS | Metal1 straps, both sides | body of nmos and rppd dummies |
| B | Metal1, tap ring | n-well of a pmos array |

The generator also returns the Via1 centres on its straps (vias), the letter and centre of every unit (placement), and for a series array the unit centres of each device from P to N (chains), so that a structure check can compute centroids from the layout's own numbers.

## p+ substrate ring (ring_psub.tcl)

A closed ring of contacted p+ diffusion under Metal1, drawn around a given inner box. The ring is thick-oxide by default, so it shares the ThickGateOx of the devices it surrounds. Then its width must be at least 0.32 um, because the ThickGateOx strip over it extends 0.27 um on both sides and must reach TGO.f (0.86 um). A thin-oxide ring needs only one contact with its enclosure, 0.30 um.

## n-well ring (ring_nwell.tcl)

The n-well ring is a closed ring of contacted n+ diffusion under Metal1 in its own NWell, around a given inner box. The NWell encloses the tap on both sides (NW.e1, 0.62 um, for thick oxide), so it reaches into the box, and devices inside must keep NW.d1 and NW.f1 (0.62 um) from it. The generator therefore returns a smaller box free for devices, 1.24 um inside the inner box for a thick-oxide ring, together with the outer box of the well and the least spaces to p+ ties (ptap_space) and n+ diffusion (nactiv_space) outside.

With `isolate yes` it also paints nBuLay (Magic's dnwell, GDS 32/0) under the box and the whole tap. From the bottom up we then have the p substrate, the nBuLay as a buried n plate, and the NWell ring rising from the surface into that plate. Together they form a closed n tub, and the p region inside is an isolated p-well whose only contact is a p+ tie placed in the free box. The ring's Metal1 goes to the highest supply, so both junctions of the tub stay reverse-biased and the p-well can sit anywhere between VSS and VDD. That is what lets MN2 and MN4 of the conveyor have their bodies on their sources. Note that the substrate ties outside no longer reach the p-well, so every n+ diffusion inside needs a p+ tie inside the ring within 20 um (LU.b).

The nBuLay must overlap the NWell in an unbroken ring at least nmosi.d (0.62 um) wide and enclose every diffusion of the isolated p-well by nmosi.b (1.24 um). We keep it inside the outer NWell edge, as the kit's isolation box does. For thick oxide this costs nothing, and for thin oxide it raises the least width to 0.37 um.

| oxide | isolate | Least width, um | Free box inset, um | Set by |
|---|---|---|---|---|
| thick | no | 0.32 | 1.24 | TGO.f, NW.e1, NW.d1, NW.f1 |
| thick | yes | 0.32 | 1.24 | as above, nmosi.b and nmosi.d are met |
| thin | no | 0.30 | 0.55 | Cnt.a with Cnt.c, NW.e, NW.d |
| thin | yes | 0.37 | 0.63 | nmosi.b with NW.e and nmosi.c |

With isolation the outside spaces also keep NBL.f (0.50 um) and NBL.e (1.00 um) from the nBuLay edge. Other wells keep NW.b1 (1.8 um), NBL.c (3.2 um) and NBL.d (2.2 um) from the ring. Note that the kit's deck derives nBuLay under any NWell wider than about 3 um, so a thick ring of 1.76 um or more gets nBuLay rules even without isolation, and the spaces above cover that case.

| Parameter | Meaning | Default |
|---|---|---|
| x0, y0, x1, y1 | inner box, um, on the 5 nm grid | |
| width | width of the tap and its Metal1, um | |
| oxide | thick or thin | thick |
| isolate | yes adds the nBuLay | no |

The cell iso_n puts the ring to work. It holds one sg13_hv_nmos (two 1 um fingers around a shared drain, L = 1 um) with a p+ tie strip below the diffusion, 0.43 um away so that its pSD stays pSD.j1 (0.40 um) from the gates. Both sources run down on Metal1 onto the tie, so the body is on the source. A thick-oxide n-well ring of the least width over nBuLay surrounds it on VDD, and a p+ substrate ring on VSS sits at ptap_space around the well. Its schematic is `XM D G S S sg13_hv_nmos w=2u l=1u ng=2` with the ports D G S VDD VSS. VDD and VSS reach no device in either netlist, and sign-off's LVS still compares each as a net of its own. Drawn without the nBuLay, the tie puts S on the substrate, and LVS fails with "the ports S and VSS are shorted".

## Matching

We characterise the matching of the pair and mirror cells on their extracted layouts with six testbenches under xschem/tb, plain ngspice decks that signoff runs at every corner and, for the sigma rows, in the 30-sample Monte Carlo at tt_27. Their rows in signoff/acamp.toml are stretch rows, printed but gating nothing.

| Bench | Cell | Forced | Printed |
|---|---|---|---|
| pair_vgs_n | dp_n_w5_l2_f4 | 10 uA into DA and DB, each side diode-connected | vgs_diff = V(GA) - V(GB), vgs, gm_id |
| pair_vgs_p | dp_p_w5_l2_f4 | 10 uA out of DA and DB, each side diode-connected | vgs_diff, vsg, gm_id |
| mirror_ratio_n | mr_n_1to1 | 15 uA into DA, G on DA, DB held at V(DA) | ratio = I(DB)/I(DA), vgs, gm_id |
| mirror_ratio_p | mr_p_1to1 | 8 uA out of DA, G on DA, DB held at V(DA) | ratio, vsg, gm_id |
| mirror_ratio_n_0p95 | mr_n_0p95 | as mirror_ratio_n | as mirror_ratio_n |
| mirror_ratio_p_0p95 | mr_p_0p95 | as mirror_ratio_p | as mirror_ratio_p |

The output current is taken in the sense of the reference, so a working 1:1 mirror prints +1. gm_id is that of side A or the reference, from a 2 % step of its current. The mirror currents put the devices (W = 4 um, L = 1 um a device) at the density of the conveyor's mirrors, with gm/ID = 7.3 for the nmos and 5.4 for the pmos at tt_27. A copy of the mirror_ratio_p deck at 10 uA gives 4.8. The pairs run at 10 uA a side in moderate inversion (gm/ID = 11.2 and 7.0). The decks tighten reltol to 1e-6 because the solver error alone is large at the default. Copies of the pair decks of the sign-off run with their .options line removed give up to 5.3 uV of vgs_diff (pair_vgs_p at ss_m40, against 25 pV with the line).

The kit's mismatch library draws, for every instance and so for every finger of an extracted cell, a threshold shift of 7 mV um (nmos) or 4.5 mV um (pmos) over sqrt(W L), a current-factor shift of 0.5 % um or 0.4 % um over sqrt(W L), and 3 nm on each of W and L. Each is the sigma of one device, so a pair's difference spreads sqrt(2) times more. With W L the area of one device and sigma(dbeta/beta) the current-factor spread of the difference,

    sigma(dVGS) = sqrt(2 A_VT^2 / (W L) + (sigma(dbeta/beta) / (gm/ID))^2)
    sigma(dI/I) = sqrt((gm/ID)^2 2 A_VT^2 / (W L) + sigma(dbeta/beta)^2)

For the nmos pair (W L = 40 um2) the threshold term is sqrt(2) x 7 / sqrt(40) = 1.565 mV and the current factor adds 0.14 mV at gm/ID = 11.2, so 1.572 mV. For the nmos mirror (W L = 4 um2) the threshold term is 4.95 mV, or 3.62 % at gm/ID = 7.31, and the current factor adds 0.49 %, so 3.65 %.

| Figure | Estimate | Without sqrt(2) | 30 samples | Ratio | 600 samples | Ratio |
|---|---|---|---|---|---|---|
| sigma of pair_vgs_n.vgs_diff | 1.572 mV | 1.11 mV | 1.129 mV | 0.72 | 1.530 mV | 0.97 |
| sigma of pair_vgs_p.vgs_diff | 1.027 mV | 0.73 mV | 1.032 mV | 1.00 | 0.997 mV | 0.97 |
| sigma/mean of mirror_ratio_n.ratio | 3.65 % | 2.58 % | 4.17 % | 1.14 | 3.72 % | 1.02 |
| sigma/mean of mirror_ratio_p.ratio | 1.76 % | 1.25 % | 1.80 % | 1.02 | 1.82 % | 1.04 |

A 30-sample sigma has a relative standard error of about 13 %, so it should lie within 0.74 to 1.26 times the estimate, which catches a factor of 2 but only just a missing sqrt(2). The 600 samples (two draws of 300, standard error about 3 %) settle it: every figure lies within 4 % of its estimate, and an estimate without the sqrt(2) would lie near 0.7 of them. The nmos pair's 30-sample figure (0.72) is a low draw outside the expected band. The figure is fixed by the seeds, so it stays at 0.72 from run to run, 3 % above the row's lower bound. The sigma rows hold the 30-sample figure within 0.7 to 1.3 times the estimate. Our offset and gain budgets take their mismatch from this area law, so a cell that matches worse fails the row, and a figure far below it would mean that the mismatch models were not applied.

| Row | Bound | Worst corner | Value |
|---|---|---|---|
| pair_n_vgs_corners | -0.2 mV to 0.2 mV | ff_125 | -1.3 uV |
| pair_p_vgs_corners | -0.2 mV to 0.2 mV | ff_125 | 1.8 uV |
| mirror_n_ratio | 0.995 to 1.005 | ff_125 | 0.999997 |
| mirror_p_ratio | 0.995 to 1.005 | ff_125 | 0.999988 |
| mirror_n_0p95_ratio | 0.94525 to 0.95475 | ff_m40 | 0.9716 (missed, all 15 corners outside) |
| mirror_p_0p95_ratio | 0.94525 to 0.95475 | ff_m40 | 0.9537 |

The ratio rows allow 0.5 % either side of 1 and of 0.95, because Iz/Ix must stay within 0.99 to 1.01 and is the mean of two mirror ratios, so 0.5 % in one mirror already uses half of that row. The systematic VGS difference of a pair may be a tenth of the conveyor's 2 mV offset rows. With DB held at DA the 1:1 mirrors see only wiring and leakage, not channel-length modulation, which the conveyor's cascodes take care of. The small systematic VGS difference of the pairs grows only at 125 C and has the sign of leakage through the off end dummies, whose drains are DA at both ends of the strip.

The nmos 0.95:1 cell misses its row at every corner, reading 0.962 at tt_27 and from 0.972 at -40 C to 0.955 at 125 C, while the pmos cell meets it. The extracted netlist carries the drawn 1.9 um and 2 um fingers, so the cut reaches the layout, but the kit's sg13_hv_nmos model turns a 5 % width cut at 2 um fingers into only 2.8 % to 4.5 % of current. For the Z-mirror fault of the conveyor this means that a 5 % cut of an nmos output at this finger width moves Iz/Ix by about 1.4 % to 2.2 % rather than 2.5 %. A ratio that must hold to 0.5 % in an nmos mirror needs wider fingers or a ratio set by finger count. The row stays open.

The corner values, the gm/ID figures and the 30-sample figures come from the sign-off run of commit 717ebd0 (`make test`). The 600 samples come from `signoff sim signoff/acamp.toml pair_vgs_n pair_vgs_p mirror_ratio_n mirror_ratio_p --samples 300 --corner tt_27` at the same commit after `make layout`, run once with the default seeds and once with `--seed 2`, and pooled as the root mean square of the two sigmas. A copied deck is run.sp and cells.spice of a bench folder of that sign-off run, edited as the text says and run with `ngspice -b` beside the kit's .spiceinit.

## Regression set

Each cell is a primitive with its ports labelled on metal in the top cell, inside a p+ ring 0.62 um away that is VSS. The schematics are typed out from the same parameter table by xschem/regression/netlist.tcl, which reads nothing of the layout but the mirror's finger order. The schematic of a finger cell lists the device alone, because its end dummies are shorted and LVS drops them. The structure check accepts such a finger without a schematic entry.

| Cell | Primitive | Parameters | Area, um2 |
|---|---|---|---|
| dp_n_w2_l1_f2 | diffpair | device sg13_hv_nmos w 2 l 1 fingers 2 dummies 1 | 80.7 |
| dp_n_w5_l2_f4 | diffpair | device sg13_hv_nmos w 5 l 2 fingers 4 dummies 2 | 323.4 |
| dp_n_w0p3_l0p45_f2 | diffpair | device sg13_hv_nmos w 0.3 l 0.45 fingers 2 dummies 1 | 43.4 |
| dp_p_w2_l1_f2 | diffpair | device sg13_hv_pmos w 2 l 1 fingers 2 dummies 1 | 136.6 |
| dp_p_w5_l2_f4 | diffpair | device sg13_hv_pmos w 5 l 2 fingers 4 dummies 2 | 441.2 |
| dp_p_w0p3_l0p4_f4 | diffpair | device sg13_hv_pmos w 0.3 l 0.4 fingers 4 dummies 1 | 109.4 |
| mr_n_1to1 | mirror | device sg13_hv_nmos wref 2 wout 2 l 1 fingers 2 ratio 1 pattern row dummies 1 | 75.2 |
| mr_n_1to4 | mirror | device sg13_hv_nmos wref 1 wout 1 l 1 fingers 2 ratio 4 pattern row dummies 1 | 112.6 |
| mr_n_1to3_2d | mirror | device sg13_hv_nmos wref 1 wout 1 l 1 fingers 2 ratio 3 pattern 2d rows 2 dummies 1 | 121.9 |
| mr_n_0p95 | mirror | device sg13_hv_nmos wref 2 wout 1.9 l 1 fingers 2 ratio 1 pattern row dummies 1 | 75.2 |
| mr_p_1to1 | mirror | device sg13_hv_pmos wref 2 wout 2 l 1 fingers 2 ratio 1 pattern row dummies 1 | 129.8 |
| mr_p_1to4 | mirror | device sg13_hv_pmos wref 1 wout 1 l 1 fingers 2 ratio 4 pattern row dummies 1 | 186.5 |
| mr_p_1to3_2d | mirror | device sg13_hv_pmos wref 1 wout 1 l 1 fingers 2 ratio 3 pattern 2d rows 2 dummies 1 | 188.4 |
| mr_p_0p95 | mirror | device sg13_hv_pmos wref 2 wout 1.9 l 1 fingers 2 ratio 1 pattern row dummies 1 | 129.8 |
| iso_n | iso_nmos | w 1 l 1 isolate yes | 87.4 |
| ar_n_cc | unit_array | unit sg13_hv_nmos w 2 l 1 map {ABBA BAAB} dummies 1 | 357.4 |
| ar_r_cc | unit_array | unit rppd w 0.5 l 3.665 map {ABBA BAAB} dummies 1 connect series | 329.3 |
| ar_n_cc_1p9 | unit_array | unit sg13_hv_nmos w 2 l 1 map {ABBA BAAB} dummies 1 widths {B 1.9} | 357.4 |
| fg_n_w2_l1_f5 | fingers | device sg13_hv_nmos w 2 l 1 fingers 5 rows 1 | 88.2 |
| fg_n_w1_l0p45_f6_r2 | fingers | device sg13_hv_nmos w 1 l 0.45 fingers 6 rows 2 | 71.1 |
| fg_p_w2_l1_f7_r3 | fingers | device sg13_hv_pmos w 2 l 1 fingers 7 rows 3 | 238.3 |
| fg_p_w0p5_l10_f1 | fingers | device sg13_hv_pmos w 0.5 l 10 fingers 1 rows 1 | 285.3 |

The cells down to ar_r_cc pass DRC (the kit's main and extended KLayout decks), LVS and extraction in the sign-off run of commit 717ebd0 (`make test`), and their areas are that run's CELL.area_um2 figures. The last five cells, added with the finger generator and the array's widths, pass DRC and LVS in `signoff run signoff/acamp.toml --only drc,lvs -j 2` after `make layout`, which also gives their areas, and the structure check of `make check-structure`. Extraction was not part of that run. Density and antenna rules are not run on these cells.

The fault poly_space_cut (tests/faults/poly_space_cut.patch) cuts the gate spacing of every strip to 0.16 um, below Gat.b, and sign-off must see DRC fail on it.

## Tests

| Suite | Covers |
|---|---|
| tests/primitives.test | every refusal of the pair and the p+ ring, and the read-back of a generated nmos and pmos pair (finger order, dummies, W and L of every finger, centroids) |
| tests/mirror.test | the pattern library on its own (orders, symmetry, drain pairing, counts in both orders, refusals), every refusal of the mirror, and the read-back of the DABBAD row, of the two widths of a 0.95:1 mirror and of the x and y centroids of a 2d mirror with unequal widths |
| tests/fingers.test | every refusal of the finger generator, the row split with one and with two extra fingers, the region nets of odd and even rows, the read-back of five fingers in two rows (every finger between S and D, every dummy on one net) and the typed-out schematics |
| tests/array.test | every refusal of the array, those of widths included, the track packer and the choice of entry heads with inputs in both orders, the read-back of nmos, pmos and series rppd arrays and of an nmos array with a narrower letter (every unit on its nets and of its width, dummies on the body, resistors end to end), centroids from the placement in both orders, the typed-out schematics and the EXTBlock step's refusals |
| tests/ring_nwell.test | every refusal of the n-well ring, its returned boxes and spaces against the rule table, and the read-back of iso_n with and without isolation (body on S and apart from VSS, ring on VDD, or body on the substrate) |
| tests/regression.test | the regression list, the configuration and the typed-out schematics agree |

Each refusal is checked for its message and for no GDS written. Magic extracts no rppd from a cell that it has just written to GDS, so the array tests read their files back before they extract.
