# Layout primitives

Each primitive is a Magic Tcl generator that paints its devices itself, so two devices can share one diffusion strip. The generators take every rule value from layout/lib/rules.tcl, which holds the SG13G2 Layout Rules values once, under their rule names. A generator checks all its parameters before it paints anything. A bad parameter stops it with a message that names the parameter, and no GDS is written.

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

## p+ substrate ring (ring_psub.tcl)

A closed ring of contacted p+ diffusion under Metal1, drawn around a given inner box. The ring is thick-oxide by default, so it shares the ThickGateOx of the devices it surrounds. Then its width must be at least 0.32 um, because the ThickGateOx strip over it extends 0.27 um on both sides and must reach TGO.f (0.86 um). A thin-oxide ring needs only one contact with its enclosure, 0.30 um.

## Regression set

Each cell is a pair inside a p+ ring, 0.62 um away, with ports labelled on metal in the top cell. The schematics are typed out from the same parameter table by xschem/regression/netlist.tcl, which does not read the layout generators.

| Cell | Device | W, um | L, um | Fingers a side | Dummies an end | Area, um2 |
|---|---|---|---|---|---|---|
| dp_n_w2_l1_f2 | sg13_hv_nmos | 2 | 1 | 2 | 1 | 80.7 |
| dp_n_w5_l2_f4 | sg13_hv_nmos | 5 | 2 | 4 | 2 | 323.4 |
| dp_n_w0p3_l0p45_f2 | sg13_hv_nmos | 0.3 | 0.45 | 2 | 1 | 43.4 |
| dp_p_w2_l1_f2 | sg13_hv_pmos | 2 | 1 | 2 | 1 | 136.6 |
| dp_p_w5_l2_f4 | sg13_hv_pmos | 5 | 2 | 4 | 2 | 441.2 |
| dp_p_w0p3_l0p4_f4 | sg13_hv_pmos | 0.3 | 0.4 | 4 | 1 | 109.4 |

Every cell passes DRC (the kit's KLayout deck), LVS and extraction in `make signoff` (`signoff run signoff/acamp.toml`), and the areas are that run's CELL.area_um2 figures. Density and antenna rules are not run on these cells.

The fault poly_space_cut (tests/faults/poly_space_cut.patch) cuts the gate spacing to 0.16 um, below Gat.b, and sign-off must see DRC fail on it.

## Tests

tests/primitives.test runs every refusal of both generators (each limit and a case just past it, odd and zero finger counts, missing, garbled, off-grid and unknown parameters) and checks the message and that no GDS was written. It then draws an nmos pair with four fingers a side and a pmos pair with two, extracts them with Magic, and reads back the finger order, the dummies, the W and L of every finger and the centroids of A and B.
