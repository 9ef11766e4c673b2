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

# cell names of the primitive regression set
REGRESSION_CELLS = $(shell echo 'source layout/cells/regression_cells.tcl; puts [join [lmap e $$regression_cells {lindex $$e 0}]]' | tclsh)

# the conveyor's testbenches
CCII_BENCHES := vxvy rx izix supply startup startup_slow vyrange ixrange zrange noise noise_half psrr nullor

# tools the flow calls, and the Debian package that brings each where one does
TOOLS := tclsh:tcl make:make patch:patch rsync:rsync git:git magic:magic netgen:netgen-lvs \
         klayout:klayout ngspice:ngspice xschem: signoff:

.PHONY: all deps layout netlist decks check-structure signoff cross-checks unit test clean gmid size size-check pictures results margins before-after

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

signoff: layout netlist gmid size-check
	signoff run signoff/acamp.toml -j $(JOBS)

unit: deps
	tclsh tests/all.tcl

test: unit check-structure signoff margins cross-checks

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
