# ACAMP: build every netlist and layout from source, then sign off

export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

# xschem wants a writable HOME and the kit's xschemrc reads PWD, so a bare environment
# gets a HOME under build/ and the PWD of this folder
ifneq ($(shell test -n "$$HOME" && test -d "$$HOME" && test -w "$$HOME" && echo writable),writable)
export HOME := $(CURDIR)/build/home
endif
export PWD := $(CURDIR)
xschem_folder := $(shell mkdir -p "$(HOME)/.xschem" && echo made)

# parallel runs of sign-off and of the gm/ID sweep (make JOBS=2 on a shared machine)
JOBS ?= $(shell nproc 2>/dev/null || echo 2)

MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
PYTHON_EXE ?= python3

# CACE, pinned with the packages it imports, in a virtual environment of its own
CACE_VENV := build/cace_venv
CACE := $(CACE_VENV)/bin/cace
CACE_PYTHON := $(CACE_VENV)/bin/python
CACE_VERSION := 2.13.0
CACE_RUN = $(CACE) --no-progress-bar --nofail -j $(JOBS)

# cell names of the primitive regression set
REGRESSION_CELLS = $(shell echo 'source layout/cells/regression_cells.tcl; puts [join [lmap e $$regression_cells {lindex $$e 0}]]' | tclsh)

# the conveyor's testbenches
CCII_BENCHES := vxvy rx izix supply startup startup_slow vyrange ixrange zrange noise noise_half psrr nullor

# tools the flow calls, and the Debian package that brings each where one does
TOOLS := tclsh:tcl make:make patch:patch rsync:rsync git:git magic:magic netgen:netgen-lvs \
         klayout:klayout ngspice:ngspice xschem: signoff:

.PHONY: all deps layout netlist decks check-structure signoff cross-checks unit test clean gmid size size-check pictures results margins before-after cace-files cace-files-check cace-test datasheet datasheet-runs datasheet-page mc

all: deps layout netlist check-structure signoff

deps:
	@missing=""; \
	for pair in $(TOOLS); do \
	  tool=$${pair%%:*}; package=$${pair#*:}; \
	  command -v $$tool >/dev/null 2>&1 && continue; \
	  if [ -z "$$package" ]; then echo "deps: $$tool is not installed and no package provides it"; exit 1; fi; \
	  missing="$$missing $$package"; \
	done; \
	echo 'package require csv' | tclsh >/dev/null 2>&1 || missing="$$missing tcllib"; \
	if [ -n "$$missing" ]; then \
	  echo "deps: installing$$missing"; \
	  apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq $$missing || exit 1; \
	fi; \
	echo 'package require tcltest' | tclsh || { echo "deps: tclsh has no tcltest"; exit 1; }; \
	echo 'package require csv' | tclsh || { echo "deps: tclsh has no tcllib (package csv)"; exit 1; }; \
	test -f $(MAGICRC) || { echo "deps: no $(PDK) kit under $(PDK_ROOT)"; exit 1; }
	@$(PYTHON_EXE) -c 'import klayout.db' 2>/dev/null || $(PYTHON_EXE) -m pip install -q klayout || \
	  { echo "deps: $(PYTHON_EXE) has no klayout module"; exit 1; }
	@if [ "$$($(CACE) --version 2>/dev/null)" != "cace $(CACE_VERSION)" ]; then \
	  echo "deps: installing CACE $(CACE_VERSION) into $(CACE_VENV)"; \
	  rm -rf $(CACE_VENV); \
	  python3 -m venv $(CACE_VENV) || { echo "deps: python3 cannot make a virtual environment for CACE"; exit 1; }; \
	  $(CACE_VENV)/bin/pip install -q -r cace/requirements.txt || { echo "deps: CACE $(CACE_VERSION) did not install"; exit 1; }; \
	fi; \
	[ "$$($(CACE) --version 2>&1)" = "cace $(CACE_VERSION)" ] || { echo "deps: $(CACE) does not run as CACE $(CACE_VERSION)"; exit 1; }; \
	$(CACE_PYTHON) -c 'import matplotlib, yaml' || { echo "deps: the CACE environment has no matplotlib or PyYAML"; exit 1; }

layout:
	rm -rf build/gds
	$(MAGIC) layout/cells/regression.tcl </dev/null
	$(MAGIC) layout/cells/ccii.tcl </dev/null

netlist:
	rm -rf build/netlist/regression build/netlist/ccii build/netlist/tb/ccii
	tclsh xschem/regression/netlist.tcl build/netlist/regression
	tclsh xschem/netlist.tcl -subckt xschem/ccii.sch build/netlist/ccii/ccii.spice
	for bench in $(CCII_BENCHES); do \
	  tclsh xschem/netlist.tcl -deck xschem/tb/ccii/$$bench.sch build/netlist/tb/ccii/$$bench.spice || exit 1; \
	done

# the committed netlists, written again after a change to a schematic
decks:
	tclsh xschem/netlist.tcl -subckt xschem/ccii.sch xschem/ccii.spice
	for bench in $(CCII_BENCHES); do \
	  tclsh xschem/netlist.tcl -deck xschem/tb/ccii/$$bench.sch xschem/tb/ccii/$$bench.spice || exit 1; \
	done

check-structure: layout netlist
	$(PYTHON_EXE) checks/structure.py --gds build/gds --schematic build/netlist/regression $(REGRESSION_CELLS)
	$(PYTHON_EXE) checks/structure.py --gds build/gds --schematic build/netlist/ccii ccii

signoff: layout netlist gmid size-check cace-files-check
	signoff run signoff/acamp.toml -j $(JOBS)

unit: deps
	tclsh tests/all.tcl

test: unit check-structure signoff margins cross-checks cace-test

# Rx from the DC slope and the nullor equivalent, on the figures of the last sign-off run;
# every check runs and prints its result, and the target fails if any failed
cross-checks:
	@failed=""; \
	for check in rx_slope nullor; do \
	  tclsh analysis/$$check.tcl || failed="$$failed $$check"; \
	done; \
	if [ -n "$$failed" ]; then echo "cross-checks: failed:$$failed"; exit 1; fi; \
	echo "cross-checks: all passed"

# the conveyor's results table in README.md, from the figures of the last sign-off run
results:
	tclsh analysis/results.tcl -values build/signoff/acamp/spec/values.csv

# the conveyor's figures before and after extraction in doc/ccii.md, the extracted ones from the
# last sign-off run and the schematic ones from a run of the benches on the schematic:
#   signoff sim signoff/acamp.toml vxvy rx izix supply startup startup_slow vyrange ixrange zrange noise noise_half psrr nullor --schematic --out build/signoff_schematic -j 2
before-after:
	tclsh analysis/before_after.tcl -schematic build/signoff_schematic/spec/values.csv \
	  -extracted build/signoff/acamp/spec/values.csv

# gm/ID tables at every corner and temperature; tt at 27 C is committed, the rest stays in build/
gmid:
	rm -rf build/gmid
	tclsh sizing/gmid.tcl -set full -out build/gmid -work build/gmid_work -jobs $(JOBS)

# sizes from the committed tables: the sizes file, the corner table and the conveyor's netlist
size:
	tclsh sizing/size.tcl
	tclsh xschem/netlist.tcl -subckt xschem/ccii.sch xschem/ccii.spice

# the same into build/, which sign-off holds to the committed files
size-check:
	rm -rf build/size_check
	tclsh sizing/size.tcl -out build/size_check/ccii_sizes.tcl -corners build/size_check/corners.tsv \
	  -oppoint build/size_check/oppoint.tsv -work build/size_check/work

# saturation margins of every device but the diodes, on the operating point of the committed
# sizes at every corner of the sizing run
margins: netlist
	rm -rf build/margins
	tclsh sizing/size.tcl -from sizing/ccii_sizes.tcl -corners build/margins/corners.tsv \
	  -oppoint build/margins/oppoint.tsv -work build/margins/work
	tclsh checks/margins.tcl -oppoint build/margins/oppoint.tsv -netlist build/netlist/ccii/ccii.spice

# schematic pictures of the design notes, and the conveyor's floorplan from its GDS
pictures:
	for cell in ccii ccii_ref; do \
	  xschem -q -x -r --rcfile xschem/xschemrc --tcl "set dark_colorscheme 0" --svg \
	    --plotfile doc/$$cell.svg xschem/$$cell.sch </dev/null >/dev/null || exit 1; \
	done
	klayout -b -r layout/lib/picture.py -rd gds=build/gds/ccii.gds -rd out=doc/ccii_layout.png

clean:
	rm -rf build

# The conveyor's CACE datasheet (cace/ccii.yaml) on the benches under xschem/tb/ccii

# the committed datasheet and corner library, written again after a change to the specification
cace-files:
	tclsh analysis/cace_datasheet.tcl

# the same into build/, which sign-off holds to the committed files
cace-files-check:
	rm -rf build/cace/check
	tclsh analysis/cace_datasheet.tcl -out build/cace/check -root ..

# tt_27 on the schematic with the 30-run Monte Carlo; fails on a binding row or a result CACE did not give
cace-test: deps netlist
	rm -rf build/cace/test
	tclsh analysis/cace_datasheet.tcl -out build/cace/test -corners typical -docs build/cace/test/doc \
	  -runs build/cace/test/runs -library 0
	$(CACE_RUN) build/cace/test/ccii.yaml -s schematic --run-path build/cace/test/runs >build/cace/test/cace.log 2>&1 || \
	  { tail -n 40 build/cace/test/cace.log; echo "cace: CACE stopped"; exit 1; }
	tclsh analysis/cace_results.tcl -run build/cace/test/runs -source schematic -datasheet build/cace/test/ccii.yaml \
	  -out build/cace/test/schematic

# sign-off's benches of the comparison, on the schematic at the three points
COMPARE_BENCHES := vxvy izix rx supply noise noise_half

# Every parameter at every corner on the schematic and on the RC-extracted layout, the
# comparison with sign-off, the plots and the datasheet page under doc/datasheet/. The
# extracted netlist is sign-off's own, from a run of the supply bench.
datasheet: deps layout netlist
	$(MAKE) --no-print-directory datasheet-runs
	$(MAKE) --no-print-directory datasheet-page

# CACE on both netlists, each run collected and judged
datasheet-runs:
	rm -rf build/cace/runs build/cace/schematic build/cace/rcx build/cace/extract
	mkdir -p build/cace/netlist/rcx build/cace/runs doc/datasheet
	echo "commit $$(git rev-parse --short HEAD)$$(git status --porcelain --untracked-files=no | grep -q . && echo ' with changes')" \
	  >build/cace/runs/commit
	rm -rf doc/datasheet/cace
	signoff sim signoff/acamp.toml supply --corner tt_27 --samples 0 --out build/cace/extract >build/cace/extract.log 2>&1 || \
	  { tail -n 20 build/cace/extract.log; echo "datasheet: the extraction run failed"; exit 1; }
	cp build/cace/extract/netlists/ccii.spice build/cace/netlist/rcx/ccii.spice
	failed=""; \
	for source in schematic rcx; do \
	  $(CACE_RUN) cace/ccii.yaml -s $$source --run-path build/cace/runs/$$source >build/cace/$$source.log 2>&1 || \
	    { tail -n 40 build/cace/$$source.log; echo "datasheet: CACE stopped on $$source"; exit 1; }; \
	  tclsh analysis/cace_results.tcl -run build/cace/runs/$$source -source $$source -datasheet cace/ccii.yaml \
	    -out build/cace/$$source || failed="$$failed $$source"; \
	done; \
	for page in doc/datasheet/cace/*.md; do \
	  { echo "<!-- generated by CACE $(CACE_VERSION) under make datasheet; do not edit -->"; cat $$page; } >$$page.new && \
	  mv $$page.new $$page; \
	done; \
	if [ -n "$$failed" ]; then echo "datasheet: failed:$$failed"; exit 1; fi

# sign-off at the three points of the comparison, the comparison, the plots and the page, from
# the runs of datasheet-runs
datasheet-page:
	rm -rf build/cace/signoff
	mkdir -p build/cace/signoff
	failed=""; \
	for point in "tt_27" "ff_125" "tt_27 --at vdd=3.0"; do \
	  folder=build/cace/signoff/$$(echo $$point | tr -c 'a-z0-9_\n' '_'); \
	  signoff sim signoff/acamp.toml $(COMPARE_BENCHES) --schematic --samples 0 --corner $$point -j $(JOBS) \
	    --out $$folder >$$folder.log 2>&1; \
	  test -f $$folder/spec/values.csv || { tail -n 20 $$folder.log; echo "datasheet: sign-off's run at $$point wrote no figures"; exit 1; }; \
	done; \
	tclsh analysis/cace_compare.tcl -cace build/cace/schematic/results.csv \
	  $$(for values in build/cace/signoff/*/spec/values.csv; do echo -signoff $$values; done) \
	  -out doc/datasheet/comparison.md || failed="$$failed comparison"; \
	$(CACE_PYTHON) cace/scripts/plots.py --runs build/cace/schematic/runs.csv --runs build/cace/rcx/runs.csv \
	  --results build/cace/schematic/results.csv --results build/cace/rcx/results.csv --out doc/datasheet/plots || exit 1; \
	tclsh analysis/cace_page.tcl -results build/cace/schematic/results.csv -results build/cace/rcx/results.csv \
	  -config signoff/acamp.toml -compare doc/datasheet/comparison.md \
	  $$(for mc in doc/datasheet/mc_schematic.md doc/datasheet/mc_rcx.md; do test -f $$mc && echo -mc $$mc; done) \
	  -run "$$(cat build/cace/runs/commit)" -out doc/datasheet/README.md || exit 1; \
	if [ -n "$$failed" ]; then echo "datasheet: failed:$$failed"; exit 1; fi; \
	echo "datasheet: written into doc/datasheet"

# 300 Monte Carlo runs at tt_27, sigma with its 95 % interval, histograms and the time taken;
# MC_SOURCE=rcx runs them on the extracted netlist of make datasheet
MC_SAMPLES ?= 300
MC_SOURCE ?= schematic
mc: deps netlist
	rm -rf build/cace/mc
	tclsh analysis/cace_datasheet.tcl -out build/cace/mc -corners typical -only mc -samples $(MC_SAMPLES) \
	  -docs build/cace/mc/doc -runs build/cace/mc/runs -library 0
	start=$$(date +%s); \
	$(CACE_RUN) build/cace/mc/ccii.yaml -s $(MC_SOURCE) --run-path build/cace/mc/runs >build/cace/mc/cace.log 2>&1 || \
	  { tail -n 40 build/cace/mc/cace.log; echo "mc: CACE stopped"; exit 1; }; \
	seconds=$$(( $$(date +%s) - start )); \
	tclsh analysis/cace_results.tcl -run build/cace/mc/runs -source $(MC_SOURCE) -datasheet build/cace/mc/ccii.yaml \
	  -out build/cace/mc/$(MC_SOURCE) && \
	tclsh analysis/cace_mc.tcl -results build/cace/mc/$(MC_SOURCE)/results.csv -config signoff/acamp.toml \
	  -seconds $$seconds -jobs $(JOBS) -plots plots/mc$(MC_SAMPLES)_$(MC_SOURCE)_ -out doc/datasheet/mc_$(MC_SOURCE).md && \
	$(CACE_PYTHON) cace/scripts/plots.py --results build/cace/mc/$(MC_SOURCE)/results.csv --histograms-only \
	  --prefix mc$(MC_SAMPLES)_$(MC_SOURCE)_ --out doc/datasheet/plots
