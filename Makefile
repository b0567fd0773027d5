MAGIC ?= magic
TCLSH ?= tclsh
MAGIC_BATCH = $(MAGIC) -dnull -noconsole -rcfile blocks/sky130.magicrc
SIGNOFF ?= signoff
CONFIGS = signoff/tiq.toml

TIQ_SOURCES = blocks/tiq/leaf.tcl blocks/tiq/inverter.tcl blocks/tiq/fit.tcl blocks/tiq/tile.tcl

.PHONY: all build tiq-build signoff test lock netlists fit-table clean

all: build signoff

build: tiq-build

tiq-build: build/tiq/tiq.gds build/tiq/tiq.spice

build/tiq/tiq.gds: $(TIQ_SOURCES) blocks/sky130.magicrc
	mkdir -p build/tiq
	rm -f build/tiq/*.mag build/tiq/tiq.gds
	$(MAGIC_BATCH) blocks/tiq/tile.tcl > build/tiq-layout.log 2>&1 || { tail -20 build/tiq-layout.log; exit 1; }
	test -s $@

build/tiq/tiq.spice: blocks/tiq/netlist.tcl blocks/tiq/fit.tcl
	$(TCLSH) blocks/tiq/netlist.tcl $@

# rewrites the committed netlists from their scripts
netlists:
	$(TCLSH) blocks/tiq/netlist.tcl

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
