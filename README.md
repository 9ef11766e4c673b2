# ACAMP

ACAMP is a positive second-generation current conveyor (CCII+) for the input stage of ECG and EEG front ends, on the IHP SG13G2 open PDK with thick-oxide devices at 3.3 V. A class-AB voltage follower copies Y onto X, and two low-voltage cascode mirrors convey the X current to Z. Two conveyors and an rppd gain network will make a current-mode instrumentation amplifier, and every block is drawn from a small library of matched layout primitives written as Magic Tcl generators.

## Results

The table gives the worst figure of each conveyor row of the specification over its corners. A binding row must be met for `SIGNOFF PASS`. A stretch row (stretch = true) is measured and printed, and listed in signoff/pending when missed, but it gates nothing. Every row is judged on the RC-extracted layout of the conveyor at the 15 corners and in the 30-sample Monte Carlo, and The CCII+ conveyor (Before and after extraction) sets each row beside its figure on the schematic.

<!-- begin results table, written by analysis/results.tcl -->

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| `vx_vy_gain` | at least 0.98 V/V | 0.99818 V/V | fs_m40 | met (binding, layout only) |
| `iz_ix_gain` | 0.99 to 1.01 A/A | 1.0002 A/A | fs_m40 | met (binding, layout only) |
| `rx` | at most 3000 Ohm | 2192 Ohm | ss_125 | met (binding, layout only) |
| `offset_sigma` | at most 2 mV | 609.2 uV | tt_27, sigma of 30 samples | met (binding, layout only) |
| `iz_ix_sigma` | at most 0.005 | 0.00084863 | tt_27, sigma/mean of 30 samples | met (binding, layout only) |
| `supply_current` | at most 150 uA | 103.9 uA | ff_125 | met (binding, layout only) |
| `offset_typical` | at most 2 mV | 673.5 uV | tt_27 | met (binding, layout only) |
| `startup` | at least 1 | 1 | tt_27 | met (binding, layout only) |
| `offset_corners` | at most 2 mV | 104.2 mV | sf_125 | missed (stretch, layout only) |
| `bw_voltage` | at least 5 MHz | 14.8 MHz | ss_125 | met (stretch, layout only) |
| `bw_current` | at least 5 MHz | 5.598 MHz | ss_125 | met (stretch, layout only) |
| `area` | at most 40000 um2 | 66050 um2 | the bounding box of ccii | missed (stretch, layout only) |
| `ix_low` | at most -50 uA | -34.52 uA | ss_m40 | missed (stretch, layout only) |
| `ix_high` | at least 50 uA | 18.74 uA | ss_m40 | missed (stretch, layout only) |
| `startup_slow` | at least 1 | 1 | tt_27 | met (stretch, layout only) |
| `noise_band_ecg` | at most 3.2 uV | 7.497 uV | ff_125 | missed (stretch, layout only) |
| `psrr_50` | at least 60 dB | 63.74 dB | fs_27 | met (stretch, layout only) |

Figures of `env HOME= bash .ci/run` at commit a635825 (table written by analysis/results.tcl).

<!-- end results table -->

We trim the conveyor for low offset at the typical corner, where the vxvy bench prints Vx - Vy = +15.04 uV on the schematic and -0.67 mV after extraction (offset_typical holds its magnitude). Away from tt and 27 C the systematic offset follows the NMOS and PMOS thresholds apart, and |Vx - Vy| (offset_corners) is above its stretch limit at 14 of the 15 corners. The random offset is offset_sigma, the sigma of Vx - Vy over 30 Monte Carlo samples at tt_27. noise_band_ecg is the conveyor's noise from 0.05 Hz to 150 Hz in half of the amplifier, and the revision of the conveyor brought it from 18.11 uV to 7.59 uV at the worst corner, 7.50 uV after extraction, still 2.3 times its limit (The CCII+ conveyor, Noise).

Everything that is built and everything still open is listed in signoff/pending, a row each with its reason and figure. CI prints that list on every run.

## Set-up

On a fresh machine, from a clone:

```
make          # installs what is missing, builds every netlist and layout, runs the structure check and sign-off
make test     # the same, plus the unit tests, the cross-checks of Rx and of the nullor equivalent, and the CACE datasheet at tt_27
```

Sign-off simulates every bench on the RC-extracted conveyor, which takes most of the time. On a clean clone of commit a68e697 with JOBS = 8 (nproc), `env HOME= bash .ci/run` (make test) took 40 min 34 s, with nothing else running on the machine. Sign-off's spec stage took 24.3 min of it and its faults 13.3 min. `env HOME= make` runs the same sign-off without the unit tests and cross-checks. JOBS sets the parallel runs of sign-off and of the gm/ID sweep and defaults to the number of cores. On a shared machine `make JOBS=2` caps them. Both commands also run in a bare environment. Where HOME is unset, empty or not writable, make points it at build/home for the tools, and make sets PWD itself.

The machine needs the following. `make` installs what it can and stops with a message where a tool is missing that no package provides.

| Needed | Where it comes from |
|---|---|
| `signoff`, the project's sign-off tool | must be on the PATH before `make` |
| xschem 3.4 or later | must be installed before `make` |
| the ihp-sg13g2 kit | must be under `$PDK_ROOT` (default /opt/pdk) |
| Tcl with its standard library, patch, rsync, git | Debian packages tcl, tcllib, patch, rsync and git, installed by `make` where missing |
| ngspice, Magic, Netgen, KLayout | Debian packages ngspice, magic, netgen-lvs and klayout, installed by `make` where missing |
| KLayout's Python module, in `$PYTHON_EXE` or else python3 | installed by `make` with pip where missing |
| CACE 2.13.0 with the packages it imports (cace/requirements.txt) | installed by `make` with pip into the virtual environment build/cace_venv, from python3 |

Installing the Debian packages needs root, because make calls apt-get. Without root, have an administrator install the listed packages and the KLayout module first, and make then installs nothing.

A run is signed off only where the last line of `signoff run` is `SIGNOFF PASS`. With `SIGNOFF OPEN` everything that failed stands on the open-items list signoff/pending, and `signoff run` exits 0, as does make. This is the normal state while blocks are still being built. `SIGNOFF FAIL` exits 1, and `SIGNOFF ERROR` (a configuration that cannot be read) exits 2.

## Working on the conveyor

The figures of a sign-off run are in build/signoff/acamp/spec. There, table.md gives each row's worst, least and greatest figure and where it falls, and values.csv gives every figure at every corner. `make results` writes the table above again from values.csv. It names HEAD as the commit, with -dirty for changes to tracked files other than README.md, and `make test` as the command. For another run, give them with `tclsh analysis/results.tcl -commit ID -command TEXT`.

One bench at one corner runs without the rest, for example

```
signoff sim signoff/acamp.toml vxvy --corner tt_27
```

which prints its figures and the rows they bear on, and writes the same two files under build/signoff/acamp.sim.vxvy/spec. It runs the committed netlists (xschem/ccii.spice and the decks in xschem/tb/ccii), so after a change to a schematic run `make decks` first. `--samples 0` leaves the Monte Carlo out, and `--at vdd=3.0` moves the supply.

A bench can also be run from xschem's window. Every conveyor testbench in xschem/tb/ccii carries a corner block (tt, 27 C, 3.3 V through the kit's cornerMOShv and cornerRES libraries) that xschem writes into the netlist when the bench is netlisted from its window. Open it with `cd xschem && xschem tb/ccii/vxvy.sch`, and Netlist and then Simulate run the bench at tt_27. Netlists and results land in build/simulations, where the kit's .spiceinit is copied. For another corner, edit the text of the block. The decks that sign-off runs are netlisted by `make decks` with a switch that leaves the block out, so sign-off chooses the corner. The same attribute leaves the block out when CACE netlists the bench, and a second block, kept only in CACE's runs, takes the corner, temperature and supply from the datasheet's conditions and writes the result file.

A device is resized in sizing/size.tcl, never in the sizes file. Change the budget or the choices at its top and run `make size`, which writes the sizes file, both corner tables and the conveyor's netlist. `make size-check` sizes again into build/size_check, and sign-off holds the committed files to that run, so any change to the sizes file that size.tcl would not make fails sign-off. Sizing of the conveyor, section Resizing a device, gives an example.

| Target | Does |
|---|---|
| `make layout` | writes build/gds/CELL.gds for every regression cell and the conveyor's layout build/gds/ccii.gds |
| `make netlist` | types out the regression schematics into build/netlist/regression, and netlists the conveyor and its testbenches with xschem into build/netlist/ccii and build/netlist/tb/ccii |
| `make gmid` | gm/ID tables of sg13_hv_nmos and sg13_hv_pmos at every corner and temperature into build/gmid |
| `make size` | sizes the conveyor from the committed tables and writes the sizes file, its corner table and the conveyor's netlist |
| `make decks` | writes the committed netlists again from the schematics (xschem/ccii.spice and the decks in xschem/tb/ccii) |
| `make size-check` | sizes again into build/size_check, which sign-off holds to the committed files |
| `make pictures` | exports the conveyor's schematics to doc/ccii.svg and doc/ccii_ref.svg and its floorplan to doc/ccii_layout.png |
| `make check-structure` | builds the layouts and the netlists (`make layout` and `make netlist`), then runs the structure check (centroids, end dummies, rings) on every regression cell and on the conveyor |
| `make margins` | operating point of the committed sizes at every corner, then the check that every device but the diodes keeps 0.1 V of VDS - VDSsat, with the VDS difference of each Z mirror's lower pair printed |
| `make signoff` | layout, netlists, tables and size check, then `signoff run signoff/acamp.toml -j $(JOBS)` |
| `make unit` | the tcltest suites under tests/ |
| `make cross-checks` | Rx from the DC slope against the AC bench and, at tt_27, against 1/(gm3 + gm4) of the sizing run, and the nodal solution of the nullor equivalent against the nullor and izix benches, on the figures of the last sign-off run; every check runs and the target fails if any failed |
| `make test` | unit tests, the structure check, sign-off, the margin check, the cross-checks, and the CACE datasheet on the schematic at tt_27 with its 30-run Monte Carlo (`make cace-test`) |
| `make datasheet` | the CACE datasheet at every corner on the schematic and on the RC-extracted layout, its comparison with sign-off at three points, the plots and the page doc/datasheet/README.md |
| `make mc` | 300 Monte Carlo runs at tt_27 through CACE, with sigma, its 95 % interval, histograms and the time taken, into doc/datasheet/mc_schematic.md (`MC_SOURCE=rcx` for the extracted netlist of `make datasheet`, into mc_rcx.md) |
| `make cace-files` | writes the datasheet cace/ccii.yaml and its corner library cace/corners.spice again from the specification; `make cace-files-check` writes them into build/cace/check, which sign-off holds to the committed files |
| `make results` | writes the results table of this README from the figures of the last sign-off run |
| `make before-after` | writes the table of The CCII+ conveyor that sets each row on the schematic beside the row after extraction |
| `make clean` | removes build/ |

## Folders

| Folder | Holds |
|---|---|
| layout/lib | rule table (rules.tcl), drawing helpers (draw.tcl), the mirror's finger order (centroid.tcl), the track packers of the array and the conveyor's channel (route.tcl), the KLayout step that adds EXTBlock to rppd cells (extblock.py) and the floorplan picture (picture.py) |
| layout/primitives | one generator a cell kind: diffpair.tcl, mirror.tcl, fingers.tcl, array.tcl, ring_psub.tcl, ring_nwell.tcl |
| layout/cells | the primitive regression set, and the conveyor's layout generator (ccii.tcl), which reads the sizes file |
| checks | the structure check (structure.py, KLayout Python) and the saturation-margin check (margins.tcl) |
| sizing | gm/ID sweep (gmid.tcl), table reader (tables.tcl), sizing script (size.tcl), sizes file reader (sizes.tcl), the committed tt, 27 C tables and the generated sizes file, corner table and operating-point table |
| xschem | the conveyor's schematics and symbols (ccii, ccii_ref), its committed netlist ccii.spice, the project's xschemrc and the batch netlist driver netlist.tcl |
| xschem/tb/ccii | the conveyor's testbenches (vxvy, rx, izix, supply, startup, startup_slow, vyrange, ixrange, zrange, noise, noise_half, psrr, nullor) and the decks netlisted from them |
| cace | the conveyor's CACE datasheet (ccii.yaml) and its corner library, both written by analysis/cace_datasheet.tcl, the pinned packages of the CACE environment, and the scripts CACE runs (sigma.py) or that draw the datasheet's plots (plots.py) |
| analysis | the cross-checks (rx_slope.tcl, nullor.tcl) with their reader of sign-off's figures (values.tcl), the results table (results.tcl), the table before and after extraction (before_after.tcl), the noise budget of the conveyor (noise_budget.tcl), the ngspice runner that it and the sizing script share (spice.tcl), and the CACE datasheet's generator, collector, comparison with sign-off, Monte Carlo statistics and page (cace.tcl, cace_datasheet.tcl, cace_results.tcl, cace_compare.tcl, cace_mc.tcl, cace_page.tcl) |
| xschem/regression | schematic netlists of the regression set and the script that types them out |
| xschem/tb | testbench decks of the primitives, which sign-off runs on the extracted cells |
| signoff | sign-off configuration, the locked limits and the open items |
| doc | design notes and the design review; doc/datasheet holds the generated datasheet |
| tests | tcltest suites, inputs in tests/cases, planted faults in tests/faults |

The design notes in doc describe the primitives (Layout primitives), the structure and margin checks (Structure and margin checks), the sizing (Sizing of the conveyor) and the conveyor (The CCII+ conveyor).
