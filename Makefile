MAGIC ?= magic
TCLSH ?= tclsh
MAGIC_BATCH = $(MAGIC) -dnull -noconsole -rcfile blocks/sky130.magicrc
SIGNOFF ?= signoff
CONFIGS = signoff/tiq.toml

TIQSIZE = $(TCLSH) tools/tiqsize/tiqsize.tcl
TIQSIZE_PACKAGE = $(addprefix tools/tiqsize/,pkgIndex.tcl model.tcl files.tcl spice.tcl)
TIQSIZE_SOURCES = $(TIQSIZE_PACKAGE) tools/tiqsize/tiqsize.tcl
TIQ_FINGERS = blocks/tiq/fingers_even.csv blocks/tiq/fingers_uneven.csv
TIQ_TARGETS = blocks/tiq/targets_even.csv blocks/tiq/targets_uneven.csv
TIQ_SOURCES = blocks/tiq/leaf.tcl blocks/tiq/inverter.tcl blocks/tiq/fit.tcl blocks/tiq/tile.tcl $(TIQ_FINGERS) $(TIQSIZE_PACKAGE)

.PHONY: all build tiq-build signoff test lock netlists fingers fit-table sizing-table sizing-runs clean

all: build signoff

build: tiq-build

tiq-build: build/tiq/tiq.gds build/tiq/tiq.spice build/tiq/sizing/fingers_even.csv

build/tiq/tiq.gds: $(TIQ_SOURCES) blocks/sky130.magicrc
	mkdir -p build/tiq
	rm -f build/tiq/*.mag build/tiq/tiq.gds
	$(MAGIC_BATCH) blocks/tiq/tile.tcl > build/tiq-layout.log 2>&1 || { tail -20 build/tiq-layout.log; exit 1; }
	test -s $@

build/tiq/tiq.spice: blocks/tiq/netlist.tcl blocks/tiq/fit.tcl $(TIQ_FINGERS) $(TIQSIZE_PACKAGE)
	$(TCLSH) blocks/tiq/netlist.tcl $@

# proof inverters sized at tt; sign-off compares them with the committed fingers files
build/tiq/sizing/fingers_even.csv build/tiq/sizing/fingers_uneven.csv &: $(TIQ_TARGETS) $(TIQSIZE_SOURCES) signoff/tiq.limits.toml
	$(TIQSIZE) --out build/tiq/sizing --corners tt $(TIQ_TARGETS)

# rewrites the committed netlists from their scripts
netlists:
	$(TCLSH) blocks/tiq/netlist.tcl

# rewrites the committed fingers files from a fresh sizing, then the netlist that reads them
fingers: build/tiq/sizing/fingers_even.csv
	cp build/tiq/sizing/fingers_even.csv build/tiq/sizing/fingers_uneven.csv blocks/tiq/
	$(TCLSH) blocks/tiq/netlist.tcl

# fit and check tables of the sizing tool at every corner; simulates, signs off nothing
sizing-table:
	$(TIQSIZE) --out build/tiqsize $(TIQ_TARGETS)
	$(TCLSH) tools/tiqsize/tables.tcl build/tiqsize

# ngspice runs of the tool against a sweep of every legal finger pair
sizing-runs:
	$(TCLSH) tools/tiqsize/count_runs.tcl --out build/count_runs

# thresholds of the fit inverters, schematic against extracted; simulates, signs off nothing
FIT_CORNERS = tt ss_cold_low ff_cold_high
comma = ,
empty =
space = $(empty) $(empty)
fit-table: tiq-build
	$(SIGNOFF) sim signoff/tiq.toml fit --corner $(subst $(space),$(comma),$(FIT_CORNERS)) --schematic --out build/tiq/fit_schematic > build/tiq/fit_schematic.txt
	$(SIGNOFF) sim signoff/tiq.toml fit --corner $(subst $(space),$(comma),$(FIT_CORNERS)) --out build/tiq/fit_extracted > build/tiq/fit_extracted.txt
	$(TCLSH) tools/fit_table/fit_table.tcl build/tiq/fit_schematic.txt build/tiq/fit_extracted.txt $(FIT_CORNERS)

signoff:
	@for config in $(CONFIGS); do $(SIGNOFF) run $$config || exit 1; done

test:
	$(TCLSH) tests/all.tcl

lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
