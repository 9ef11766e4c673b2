# ACAMP

ACAMP is a positive second-generation current conveyor (CCII+) for the input stage of ECG and EEG front ends, on the IHP SG13G2 open PDK with thick-oxide devices at 3.3 V. A class-AB voltage follower copies Y onto X, and two low-voltage cascode mirrors convey the X current to Z. Two conveyors and an rppd gain network make a current-mode instrumentation amplifier. Every block is drawn from a small library of matched layout primitives written as Magic Tcl generators, which later blocks can reuse.

The conveyor is trimmed for low offset at the typical corner, where Vx - Vy is 0.015 mV on the schematic. Away from tt and 27 C the systematic offset follows the NMOS and PMOS thresholds apart and reaches 96.6 mV at sf_125, so the stretch row for the offset at every corner is open. Its random offset is 1.54 mV (sigma, 30 samples at tt_27).

What is built and what is still open is listed, a row each with its reason and figure, in signoff/pending, which CI prints on every run.

## Set-up and use

On a fresh machine, from a clone:

```
make          # installs what is missing, builds every netlist and layout, runs the structure check and sign-off
make test     # the same, plus the unit tests and the cross-checks of Rx and of the nullor equivalent
```

Both work with HOME unset, empty or not writable, in which case make gives the tools build/home as HOME, and without PWD. `make JOBS=2` caps the parallel runs of sign-off and of the gm/ID sweep on a shared machine. JOBS defaults to the number of cores.

The project needs the `signoff` command, the project's sign-off tool, together with Magic, Netgen, KLayout (with its Python module, taken from `$PYTHON_EXE` or else `python3`), ngspice, xschem (3.4 or later) and the ihp-sg13g2 kit under `$PDK_ROOT` (default /opt/pdk). `make` installs the Debian packages that are missing (Tcl, patch, rsync, git) and stops with a message where a tool is missing that no package provides. A run is signed off only where the last line of `signoff run` is `SIGNOFF PASS`. `SIGNOFF OPEN` means that everything that failed is on the open-items list, which is the state while blocks are still being built.

The figures of a sign-off run are in build/signoff/acamp/spec: table.md gives each row's worst, least and greatest figure and where it falls, and values.csv gives every figure at every corner. One bench at one corner runs without the rest, for example

```
signoff sim signoff/acamp.toml vxvy --corner tt_27
```

which prints its figures and the rows they bear on, and writes the same two files under build/signoff/acamp.sim.vxvy/spec. It runs the committed netlists, xschem/ccii.spice and the decks in xschem/tb/ccii, so after a change to a schematic `make decks` writes them again first. `--samples 0` leaves the Monte Carlo out, and `--at vdd=3.0` moves the supply.

A device is resized in sizing/size.tcl, never in the sizes file: change the budget or the choices at its top and run `make size`, which writes the sizes file, both corner tables and the conveyor's netlist. `make size-check` sizes again into build/size_check, and sign-off holds the committed files to that run, so a hand edit of the sizes file fails sign-off. doc/sizing.md, Resizing a device, gives an example.

| Target | Does |
|---|---|
| `make layout` | writes build/gds/CELL.gds for every regression cell |
| `make netlist` | types out the regression schematics into build/netlist/regression, and netlists the conveyor and its testbenches with xschem into build/netlist/ccii and build/netlist/tb/ccii |
| `make gmid` | gm/ID tables of sg13_hv_nmos and sg13_hv_pmos at every corner and temperature into build/gmid |
| `make size` | sizes the conveyor from the committed tables and writes the sizes file, its corner table and the conveyor's netlist |
| `make decks` | writes the committed netlists again from the schematics: xschem/ccii.spice and the decks in xschem/tb/ccii |
| `make size-check` | the same into build/size_check, which sign-off holds to the committed files |
| `make pictures` | exports the conveyor's schematics to doc/ccii.svg and doc/ccii_ref.svg |
| `make check-structure` | both, then the structure check (centroids, end dummies, rings) on every regression cell |
| `make signoff` | layout, netlists, tables and size check, then `signoff run signoff/acamp.toml -j $(JOBS)` |
| `make unit` | the tcltest suites under tests/ |
| `make cross-checks` | Rx from the DC slope against the AC bench, and the nodal solution of the nullor equivalent against the nullor and izix benches, on the figures of the last sign-off run |
| `make test` | unit tests, the structure check, sign-off and the cross-checks |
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
| xschem/tb/ccii | the conveyor's testbenches (vxvy, rx, izix, supply, startup, vyrange, ixrange, zrange, noise, psrr, nullor) and the decks netlisted from them |
| analysis | the cross-checks (rx_slope.tcl, nullor.tcl) with their reader of sign-off's figures (values.tcl), the noise budget of the conveyor (noise_budget.tcl) and the ngspice runner that it and the sizing script share (spice.tcl) |
| xschem/regression | schematic netlists of the regression set and the script that types them out |
| xschem/tb | testbench decks of the primitives, which sign-off runs on the extracted cells |
| signoff | sign-off configuration, the locked limits and the open items |
| doc | design notes and the design review |
| tests | tcltest suites, inputs in tests/cases, planted faults in tests/faults |

The primitives are described in doc/primitives.md, the structure check in doc/checks.md, the sizing in doc/sizing.md and the conveyor in doc/ccii.md.
