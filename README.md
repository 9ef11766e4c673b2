# ACAMP

ACAMP is a low-offset positive second-generation current conveyor (CCII+) for the input stage of ECG and EEG front ends, on the IHP SG13G2 open PDK with thick-oxide devices at 3.3 V. A class-AB voltage follower copies Y onto X, and two low-voltage cascode mirrors convey the X current to Z. Two conveyors and an rppd gain network make a current-mode instrumentation amplifier. Every block is drawn from a small library of matched layout primitives written as Magic Tcl generators, which later blocks can reuse.

So far the library holds all five primitives: the interdigitated pair, the common-centroid mirror, the unit-device array of transistors or rppd resistors, the p+ substrate ring and the n-well ring with its nBuLay isolation. They are signed off as a regression set of 17 cells, and the matching of the pair and mirror cells is measured on their extracted layouts. The conveyor is sized from gm/ID tables of both devices and drawn in xschem, with every size read from the sizes file of the sizing script. Its benches run in sign-off at the 15 corners of the specification and in Monte Carlo, and all eight binding rows are met on the schematic. Its layout and the amplifier are not built yet. signoff/pending lists everything that is still open.

## Set-up and use

On a fresh machine, from a clone:

```
make          # installs what is missing, builds every netlist and layout, runs sign-off
make test     # the same, plus the unit tests and the structure check
```

The project needs the `signoff` command, the project's sign-off tool, together with Magic, Netgen, KLayout (with its Python module, taken from `$PYTHON_EXE` or else `python3`), ngspice, xschem (3.4 or later, with a writable $HOME for its .xschem folder) and the ihp-sg13g2 kit under `$PDK_ROOT` (default /opt/pdk). `make` installs the Debian packages that are missing (Tcl, patch, rsync, git) and stops with a message where a tool is missing that no package provides. A run is signed off only where the last line of `signoff run` is `SIGNOFF PASS`. `SIGNOFF OPEN` means that everything that failed is on the open-items list, which is the state while blocks are still being built.

| Target | Does |
|---|---|
| `make layout` | writes build/gds/CELL.gds for every regression cell |
| `make netlist` | types out the regression schematics into build/netlist/regression, and netlists the conveyor and its testbenches with xschem into build/netlist/ccii and build/netlist/tb/ccii |
| `make gmid` | gm/ID tables of sg13_hv_nmos and sg13_hv_pmos at every corner and temperature into build/gmid |
| `make size` | sizes the conveyor from the committed tables and writes the sizes file, its corner table and the conveyor's netlist |
| `make size-check` | the same into build/size_check, which sign-off holds to the committed files |
| `make pictures` | exports the conveyor's schematics to doc/ccii.svg and doc/ccii_ref.svg |
| `make check-structure` | both, then the structure check (centroids, end dummies, rings) on every regression cell |
| `make signoff` | layout, netlists, tables and size check, then `signoff run signoff/acamp.toml` |
| `make unit` | the tcltest suites under tests/ |
| `make test` | unit tests, the structure check and sign-off |
| `make clean` | removes build/ |

## Layout

| Folder | Holds |
|---|---|
| layout/lib | rule table (rules.tcl), drawing helpers (draw.tcl), the mirror's finger order (centroid.tcl), the array's track packer (route.tcl) and the KLayout step that adds EXTBlock to rppd cells (extblock.py) |
| layout/primitives | one generator a cell kind: diffpair.tcl, mirror.tcl, array.tcl, ring_psub.tcl, ring_nwell.tcl |
| layout/cells | the primitive regression set, and the conveyor's primitive parameters read from the sizes file (ccii_params.tcl) |
| checks | the structure check (structure.py, KLayout Python) |
| sizing | gm/ID sweep (gmid.tcl), table reader (tables.tcl), sizing script (size.tcl), sizes file reader (sizes.tcl), the committed tt, 27 C tables and the generated sizes file, corner table and operating-point table |
| xschem | the conveyor's schematics and symbols (ccii, ccii_ref), its committed netlist ccii.spice, the project's xschemrc and the batch netlist driver netlist.tcl |
| xschem/tb/ccii | the conveyor's testbenches (vxvy, rx, izix, supply, startup) and the decks netlisted from them |
| xschem/regression | schematic netlists of the regression set and the script that types them out |
| xschem/tb | testbench decks of the primitives, which sign-off runs on the extracted cells |
| signoff | sign-off configuration, the locked limits and the open items |
| doc | design notes and the design review |
| tests | tcltest suites, inputs in tests/cases, planted faults in tests/faults |

The primitives are described in doc/primitives.md, the structure check in doc/checks.md, the sizing in doc/sizing.md and the conveyor in doc/ccii.md.
