MAGIC ?= magic
TCLSH ?= tclsh
PYTHON_EXE ?= python3
MAGIC_BATCH = $(MAGIC) -dnull -noconsole -rcfile blocks/sky130.magicrc
SIGNOFF ?= signoff
JOBS ?= $(shell nproc)
CONFIGS = signoff/tiq.toml signoff/flash3.toml signoff/strongarm.toml

TIQSIZE = $(TCLSH) tools/tiqsize/tiqsize.tcl
TIQSIZE_PACKAGE = $(addprefix tools/tiqsize/,pkgIndex.tcl model.tcl files.tcl spice.tcl)
TIQSIZE_SOURCES = $(TIQSIZE_PACKAGE) tools/tiqsize/tiqsize.tcl
TIQ_FINGERS = blocks/tiq/fingers_even.csv blocks/tiq/fingers_uneven.csv
TIQ_TARGETS = blocks/tiq/targets_even.csv blocks/tiq/targets_uneven.csv
TIQ_SOURCES = blocks/tiq/leaf.tcl blocks/tiq/inverter.tcl blocks/tiq/fit.tcl blocks/tiq/tile.tcl $(TIQ_FINGERS) $(TIQSIZE_PACKAGE)

FLASH3_TABLE = tests/fixtures/thermometer_table.tsv
FLASH3_ENCODER = blocks/flash3/encoder.tcl blocks/flash3/table.tcl $(FLASH3_TABLE) $(TIQSIZE_PACKAGE)
FLASH3_LAYOUT = blocks/flash3/encoder_tile.tcl blocks/flash3/cells.tcl blocks/flash3/rom.tcl blocks/tiq/leaf.tcl blocks/tiq/inverter.tcl $(FLASH3_ENCODER)
FLASH3_CONVERTER = blocks/flash3/tile.tcl blocks/flash3/comparators.csv blocks/flash3/comparators.tcl $(FLASH3_LAYOUT)

STRONGARM_NETLIST = blocks/strongarm/netlist.tcl blocks/strongarm/sizes.csv $(TIQSIZE_PACKAGE)

.PHONY: all build tiq-build flash3-build strongarm-build strongarm-picture strongarm-caps strongarm-size-table strongarm-study strongarm-snapshot strongarm-verilog strongarm-datasheet strongarm-mc strongarm-crossings pelgrom signoff test lock netlists fingers fit-table mismatch-table solver-table method-table encoder-table ramp-table verilog staircase-table datasheet ramp-compare bench-compare crossings mc500 sizing-table sizing-runs clean

all: build signoff

build: tiq-build flash3-build strongarm-build

tiq-build: build/tiq/tiq.gds build/tiq/tiq.spice build/sizing/fingers_even.csv

build/tiq/tiq.gds: $(TIQ_SOURCES) blocks/sky130.magicrc
	mkdir -p build/tiq
	rm -f build/tiq/*.mag build/tiq/tiq.gds
	$(MAGIC_BATCH) blocks/tiq/tile.tcl > build/tiq-layout.log 2>&1 || { tail -20 build/tiq-layout.log; exit 1; }
	test -s $@

build/tiq/tiq.spice: blocks/tiq/netlist.tcl blocks/tiq/fit.tcl $(TIQ_FINGERS) $(TIQSIZE_PACKAGE)
	$(TCLSH) blocks/tiq/netlist.tcl $@

flash3-build: build/flash3/flash3_encoder.gds build/flash3/flash3.gds build/flash3/flash3.lef \
	build/flash3/flash3.spice build/sizing/fingers.csv build/flash3/comparators.csv

# one Magic run draws the encoder cell and the converter that holds it, and writes the converter's LEF
build/flash3/flash3.gds build/flash3/flash3_encoder.gds build/flash3/flash3.lef &: $(FLASH3_CONVERTER) blocks/sky130.magicrc
	mkdir -p build/flash3
	rm -f build/flash3/*.mag build/flash3/flash3.gds build/flash3/flash3_encoder.gds build/flash3/flash3.lef
	$(MAGIC_BATCH) blocks/flash3/tile.tcl > build/flash3-layout.log 2>&1 || { tail -20 build/flash3-layout.log; exit 1; }
	test -s build/flash3/flash3.gds
	test -s build/flash3/flash3_encoder.gds
	test -s build/flash3/flash3.lef

build/flash3/flash3.spice build/flash3/flash3_encoder.spice &: blocks/flash3/netlist.tcl blocks/flash3/comparators.tcl blocks/flash3/comparators.csv $(FLASH3_ENCODER)
	$(TCLSH) blocks/flash3/netlist.tcl build/flash3

# both stages of each comparator from the fresh sizing; sign-off compares it with the committed file
build/flash3/comparators.csv: build/sizing/fingers.csv blocks/flash3/comparators.tcl $(TIQSIZE_PACKAGE)
	mkdir -p build/flash3
	$(TCLSH) blocks/flash3/comparators.tcl build/sizing/fingers.csv $@

strongarm-build: build/strongarm/strongarm.gds build/strongarm/strongarm.lef build/strongarm/strongarm.spice build/strongarm/pick/sizes.csv

# one Magic run draws the latch and writes its GDS, then its LEF
STRONGARM_LAYOUT = blocks/strongarm/tile.tcl blocks/tiq/leaf.tcl blocks/tiq/inverter.tcl $(STRONGARM_NETLIST)
build/strongarm/strongarm.gds build/strongarm/strongarm.lef &: $(STRONGARM_LAYOUT) blocks/sky130.magicrc
	mkdir -p build/strongarm
	rm -f build/strongarm/*.mag build/strongarm/strongarm.gds build/strongarm/strongarm.lef
	$(MAGIC_BATCH) blocks/strongarm/tile.tcl > build/strongarm-layout.log 2>&1 || { tail -20 build/strongarm-layout.log; exit 1; }
	test -s build/strongarm/strongarm.gds
	test -s build/strongarm/strongarm.lef

build/strongarm/strongarm.spice: $(STRONGARM_NETLIST)
	$(TCLSH) blocks/strongarm/netlist.tcl $@

# the pick of the input pair from a fresh Pelgrom fit and sensitivities; sign-off compares its
# sizes.csv with the committed one
PREDICTION_SOURCES = tools/tiqsize/prediction.tcl tools/tiqsize/pelgrom.tcl tools/fit_table/mismatch_table.tcl tools/fit_table/run_logs.tcl $(STRONGARM_NETLIST)
build/strongarm/pick/sizes.csv: $(PREDICTION_SOURCES)
	$(TCLSH) tools/tiqsize/prediction.tcl pick --out build/strongarm/pick --jobs $(JOBS) > build/strongarm/pick.txt || { cat build/strongarm/pick.txt; exit 1; }

# offset sigma in 100 samples at tt and slowest decision at 1 mV of every candidate in
# benches/strongarm/size_candidates.csv; simulates, signs off nothing
strongarm-size-table:
	$(TCLSH) benches/strongarm/size_table.tcl benches/strongarm/size_candidates.csv build/strongarm/size_table --jobs $(JOBS)

# 300 schematic samples of the sizes in benches/strongarm/study_sizes.csv, all in one deck a seed,
# against the offset prediction; writes doc/strongarm_study.md, signs off nothing
strongarm-study:
	$(TCLSH) benches/strongarm/study.tcl benches/strongarm/study_sizes.csv build/strongarm/study doc/strongarm_study.md --jobs $(JOBS)

# picture of the built layout for the block description, drawn by KLayout with the kit's layer colours
strongarm-picture: build/strongarm/strongarm.gds
	$(PYTHON_EXE) tools/views/layout_picture.py build/strongarm/strongarm.gds $(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp doc/strongarm_layout.png 560

# wiring capacitance of the latch nodes read from the RC extraction, which signoff extract writes;
# simulates, signs off nothing
strongarm-caps: build/strongarm/strongarm.gds
	$(SIGNOFF) extract signoff/strongarm.toml strongarm
	{ printf 'Written by make strongarm-caps (tools/views/node_caps.tcl) from the RC extraction build/extracted/strongarm.spice of commit %s.\n\n' "$$(git rev-parse --short HEAD)"; \
		$(TCLSH) tools/views/node_caps.tcl build/extracted/strongarm.spice p/q xp/xq --mirror INP/INN --mirror OUTP/OUTN; } > doc/strongarm_caps.md

# the sizing tool's pair Monte Carlo and Pelgrom fit at tt; simulates, signs off nothing
pelgrom:
	$(TCLSH) tools/tiqsize/pelgrom.tcl --out build/pelgrom --jobs $(JOBS)

# tiq proof inverters and flash3 comparators sized at tt in one run, so the tt fit is
# simulated once; sign-off compares the results with the committed fingers files
SIZING_TARGETS = $(TIQ_TARGETS) blocks/flash3/targets.csv
build/sizing/fingers_even.csv build/sizing/fingers_uneven.csv build/sizing/fingers.csv &: $(SIZING_TARGETS) $(TIQSIZE_SOURCES) signoff/tiq.limits.toml
	$(TIQSIZE) --out build/sizing --corners tt $(SIZING_TARGETS)

# rewrites the committed netlists from their scripts
netlists:
	$(TCLSH) blocks/tiq/netlist.tcl
	$(TCLSH) blocks/flash3/netlist.tcl
	$(TCLSH) blocks/strongarm/netlist.tcl

# rewrites the committed fingers, comparator and strongarm sizes files from a fresh sizing and pick,
# then the netlists and the LEFs of the layouts that read them
fingers: build/sizing/fingers_even.csv build/flash3/comparators.csv build/strongarm/pick/sizes.csv
	cp build/sizing/fingers_even.csv build/sizing/fingers_uneven.csv blocks/tiq/
	cp build/sizing/fingers.csv blocks/flash3/
	cp build/strongarm/pick/sizes.csv blocks/strongarm/
	$(TCLSH) blocks/flash3/comparators.tcl
	$(TCLSH) blocks/tiq/netlist.tcl
	$(TCLSH) blocks/flash3/netlist.tcl
	$(TCLSH) blocks/strongarm/netlist.tcl
	$(MAKE) --no-print-directory build/flash3/flash3.lef build/strongarm/strongarm.lef
	cp build/flash3/flash3.lef blocks/flash3/
	cp build/strongarm/strongarm.lef blocks/strongarm/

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

# sigma of every fit-inverter threshold over the fixed-seed samples at tt, schematic against extracted
MISMATCH_SAMPLES = 40
MISMATCH_EXTRACTED = build/tiq/mismatch_extracted
MISMATCH_EXTRACTED_RUN = $(SIGNOFF) sim signoff/tiq.toml fit --corner tt --samples $(MISMATCH_SAMPLES) -j $(JOBS) --out $(MISMATCH_EXTRACTED) > $(MISMATCH_EXTRACTED).txt
mismatch-table: tiq-build
	$(SIGNOFF) sim signoff/tiq.toml fit --corner tt --samples $(MISMATCH_SAMPLES) -j $(JOBS) --schematic --out build/tiq/mismatch_schematic > build/tiq/mismatch_schematic.txt
	$(MISMATCH_EXTRACTED_RUN)
	$(TCLSH) tools/fit_table/mismatch_table.tcl build/tiq/mismatch_schematic $(MISMATCH_EXTRACTED)

# fit thresholds and analysis times with the default solver against KLU, one after the other
solver-table: tiq-build
	$(SIGNOFF) sim signoff/tiq.toml fit --corner $(subst $(space),$(comma),$(FIT_CORNERS)) -j $(JOBS) -D solver= --schematic --out build/tiq/solver_schematic_default > build/tiq/solver_schematic_default.txt
	$(SIGNOFF) sim signoff/tiq.toml fit --corner $(subst $(space),$(comma),$(FIT_CORNERS)) -j $(JOBS) --schematic --out build/tiq/solver_schematic_klu > build/tiq/solver_schematic_klu.txt
	$(SIGNOFF) sim signoff/tiq.toml fit --corner $(subst $(space),$(comma),$(FIT_CORNERS)) -j $(JOBS) -D solver= --out build/tiq/solver_extracted_default > build/tiq/solver_extracted_default.txt
	$(SIGNOFF) sim signoff/tiq.toml fit --corner $(subst $(space),$(comma),$(FIT_CORNERS)) -j $(JOBS) --out build/tiq/solver_extracted_klu > build/tiq/solver_extracted_klu.txt
	@echo "Schematic"
	@$(TCLSH) tools/fit_table/solver_table.tcl build/tiq/solver_schematic_default build/tiq/solver_schematic_klu $(FIT_CORNERS)
	@echo
	@echo "Extracted"
	@$(TCLSH) tools/fit_table/solver_table.tcl build/tiq/solver_extracted_default build/tiq/solver_extracted_klu $(FIT_CORNERS)

# thresholds of the fit and sizing benches in this checkout against a built checkout of another
# commit (OLD_TREE), schematic and extracted, at every corner
METHOD_CORNERS = tt ss_cold_low ss_hot_low ff_cold_high sf_cold_low fs_hot_high
METHOD_RUNS = fit_schematic fit_extracted sizing_schematic sizing_extracted
method-table: tiq-build
	@test -d "$(OLD_TREE)" || { echo "method-table: OLD_TREE must name a built checkout"; exit 1; }
	rm -rf build/tiq/method_old build/tiq/method_new
	for run in $(METHOD_RUNS); do \
		view=$$(case $$run in *_schematic) echo --schematic;; esac); \
		(cd $(OLD_TREE) && $(SIGNOFF) sim signoff/tiq.toml $${run%_*} --corner $(subst $(space),$(comma),$(METHOD_CORNERS)) \
			-j $(JOBS) $$view --out $(CURDIR)/build/tiq/method_old/$$run) || exit 1; \
		$(SIGNOFF) sim signoff/tiq.toml $${run%_*} --corner $(subst $(space),$(comma),$(METHOD_CORNERS)) \
			-j $(JOBS) $$view --out build/tiq/method_new/$$run || exit 1; \
	done
	$(TCLSH) tools/fit_table/method_table.tcl build/tiq/method_old build/tiq/method_new $(METHOD_CORNERS)

# encoder codes, bit-line low level and bubble codes on the extracted encoder at every corner
ENCODER_CORNERS = tt ss_cold_low ss_hot_low ff_cold_high sf_cold_low fs_hot_high
encoder-table: flash3-build
	rm -rf build/flash3/encoder_extracted
	$(SIGNOFF) sim signoff/flash3.toml encoder --corner $(subst $(space),$(comma),$(ENCODER_CORNERS)) --out build/flash3/encoder_extracted > build/flash3/encoder_extracted.txt
	$(TCLSH) benches/flash3/encoder_table.tcl build/flash3/encoder_extracted $(ENCODER_CORNERS)

# ramp figures of every corner and mismatch group of the last flash3 sign-off run; simulates nothing
ramp-table:
	$(TCLSH) benches/flash3/ramp_table.tcl build/signoff/flash3

# snapshot of the reports of a flash3 sign-off in doc/flash3_run, then the Verilog model written from it;
# simulates nothing
SIGNOFF_FOLDER ?= build/signoff/flash3
verilog:
	$(TCLSH) tools/views/snapshot.tcl $(SIGNOFF_FOLDER) doc/flash3_run
	$(TCLSH) tools/views/verilog.tcl doc/flash3_run blocks/flash3/flash3.v

# step delays and supply currents of every corner at 3.3 V and 5 V of the last flash3
# sign-off run; simulates nothing
staircase-table:
	$(TCLSH) benches/flash3/staircase_table.tcl build/signoff/flash3

# snapshot of the reports of a strongarm sign-off in doc/strongarm_run, which tests/prediction_fault.test
# reads; simulates nothing
STRONGARM_FOLDER ?= build/signoff/strongarm
strongarm-snapshot:
	$(TCLSH) tools/views/snapshot.tcl $(STRONGARM_FOLDER) doc/strongarm_run

# the Verilog model written from the snapshot in doc/strongarm_run, which make strongarm-snapshot
# takes; simulates nothing
strongarm-verilog:
	$(TCLSH) tools/views/strongarm_verilog.tcl doc/strongarm_run blocks/strongarm/strongarm.v

# datasheet and offset histogram of the strongarm sign-off in doc/strongarm_run, written into doc
# from the snapshot that make strongarm-snapshot takes; simulates nothing
strongarm-datasheet:
	$(TCLSH) tools/views/strongarm_datasheet.tcl doc/strongarm_run doc

# datasheet of one flash3 sign-off: its reports are copied into doc/flash3_run, and the datasheet
# and its plots are written into doc from that copy; simulates nothing
SIGNOFF_FOLDER ?= build/signoff/flash3
datasheet:
	$(TCLSH) tools/views/snapshot.tcl $(SIGNOFF_FOLDER) doc/flash3_run
	$(TCLSH) tools/views/datasheet.tcl doc/flash3_run doc

# transient ramp against the DC sweep on the capacitance-only extraction, at every corner at 3.3 V
# and 5 V and in five samples at tt; simulates, signs off nothing
RAMP_CORNERS = tt ss_cold_low ss_hot_low ff_cold_high sf_cold_low fs_hot_high
RAMP_COMPARE = build/flash3/ramp_compare
ramp-compare: flash3-build
	$(SIGNOFF) sim signoff/flash3.toml ramp ramp_dc --corner $(subst $(space),$(comma),$(RAMP_CORNERS)) --samples 0 --at vdd=3.3,5.0 -D parasitics=c -j $(JOBS) --out $(RAMP_COMPARE)/corners > $(RAMP_COMPARE)_corners.txt
	$(SIGNOFF) sim signoff/flash3.toml ramp ramp_dc --corner tt --samples 5 --at vdd=3.3 -D parasitics=c -j $(JOBS) --out $(RAMP_COMPARE)/samples > $(RAMP_COMPARE)_samples.txt
	$(TCLSH) benches/flash3/ramp_compare.tcl $(RAMP_COMPARE)/corners/spec/ramp_dc $(RAMP_COMPARE)/corners/spec/ramp $(RAMP_COMPARE)/samples/spec/ramp_dc $(RAMP_COMPARE)/samples/spec/ramp

# ramp, steps and supply against the same benches of an earlier commit (OLD), whose decks and
# figure scripts are copied into build/bench_compare/old, at every corner at its own supply and
# at 5 V, old and new on the extraction of one signoff sim; simulates, signs off nothing
OLD ?= e619261
BENCH_COMPARE = build/bench_compare
BENCH_COMPARE_FILES = ramp.sp steps.sp supply.sp bench_files.tcl ramp_figures.tcl steps_figures.tcl supply_figures.tcl
bench-compare: flash3-build
	rm -rf $(BENCH_COMPARE)
	mkdir -p $(BENCH_COMPARE)/old
	for file in $(BENCH_COMPARE_FILES); do git show $(OLD):benches/flash3/$$file > $(BENCH_COMPARE)/old/$$file || exit 1; done
	$(SIGNOFF) sim signoff/flash3_compare.toml ramp ramp_old steps steps_old supply supply_old \
		--corner $(subst $(space),$(comma),$(RAMP_CORNERS)) --samples 0 -j $(JOBS) --out $(BENCH_COMPARE)/runs > $(BENCH_COMPARE)/runs.txt
	$(TCLSH) benches/flash3/bench_compare.tcl $(BENCH_COMPARE)/runs/spec > $(BENCH_COMPARE)/table.md
	cat $(BENCH_COMPARE)/table.md

# ramp once at every crossing of process, supply and temperature, each at its own supply and without
# samples or 5 V runs, then doc/flash3_crossings.md from the runs; simulates, signs off nothing
CROSSINGS_3V0 = tt_3v0_m40 tt_3v0_125 ss_cold_low ss_hot_low ff_3v0_m40 ff_3v0_125 sf_cold_low sf_3v0_125 \
	fs_3v0_m40 fs_3v0_125 ss_3v0_m40_flipped ss_3v0_125_flipped ff_3v0_m40_flipped ff_3v0_125_flipped
CROSSINGS_3V6 = tt_3v6_m40 tt_3v6_125 ss_3v6_m40 ss_3v6_125 ff_cold_high ff_3v6_125 sf_3v6_m40 sf_3v6_125 \
	fs_3v6_m40 fs_hot_high ss_3v6_m40_flipped ss_3v6_125_flipped ff_3v6_m40_flipped ff_3v6_125_flipped
crossings_sim = $(SIGNOFF) sim signoff/flash3_crossings.toml ramp --corner $(subst $(space),$(comma),$(strip $(2))) \
	--samples 0 --at vdd=$(1) -j $(JOBS) --out build/crossings/vdd_$(1)
CROSSINGS_SIM_3V0 = $(call crossings_sim,3.0,$(CROSSINGS_3V0))
CROSSINGS_SIM_3V6 = $(call crossings_sim,3.6,$(CROSSINGS_3V6))

# signoff sim exits with 1 when a crossing misses a row, so both supplies run and the report is
# written before the target fails; the sense amplifier's crossings run after the converter's either way
crossings: flash3-build
	rm -rf build/crossings
	mkdir -p build/crossings
	@commit=$$(git rev-parse HEAD); \
	if [ -n "$$(git status --porcelain --untracked-files=no)" ]; then commit="$$commit with uncommitted changes"; fi; \
	started=$$(date +%s); \
	status=0; \
	echo '$(CROSSINGS_SIM_3V0)'; \
	$(CROSSINGS_SIM_3V0) > build/crossings/vdd_3.0.txt || status=1; \
	echo '$(CROSSINGS_SIM_3V6)'; \
	$(CROSSINGS_SIM_3V6) > build/crossings/vdd_3.6.txt || status=1; \
	printf 'commit %s\ncommand %s\ncommand %s\ncores %s\nelapsed %s\n' "$$commit" '$(CROSSINGS_SIM_3V0)' '$(CROSSINGS_SIM_3V6)' \
		$(JOBS) $$(( $$(date +%s) - started )) > build/crossings/run.txt; \
	$(TCLSH) tools/views/crossings.tcl build/crossings doc/flash3_crossings.md || status=1; \
	if [ $$status -ne 0 ]; then echo "crossings: a row was missed or a run failed, see build/crossings/vdd_*.txt" >&2; touch build/crossings/missed; fi
	$(MAKE) --no-print-directory strongarm-crossings || touch build/crossings/missed
	test ! -e build/crossings/missed

# offset and decide once at each crossing on the RC extraction of the sense amplifier, then
# doc/strongarm_crossings.md. signoff sim exits with 1 at every crossing, where the rows taken at
# tt have no figure, so the report judges the crossings; it is written before the target fails on a miss.
STRONGARM_CROSSINGS = build/strongarm_crossings
strongarm_crossings_sim = $(SIGNOFF) sim signoff/strongarm_crossings.toml offset decide --corner $(subst $(space),$(comma),$(strip $(2))) \
	--samples 0 --at vdd=$(1) -j $(JOBS) --out $(STRONGARM_CROSSINGS)/vdd_$(1)
STRONGARM_CROSSINGS_SIM_3V0 = $(call strongarm_crossings_sim,3.0,$(CROSSINGS_3V0))
STRONGARM_CROSSINGS_SIM_3V6 = $(call strongarm_crossings_sim,3.6,$(CROSSINGS_3V6))
strongarm-crossings: strongarm-build
	rm -rf $(STRONGARM_CROSSINGS)
	mkdir -p $(STRONGARM_CROSSINGS)
	@commit=$$(git rev-parse HEAD); \
	if [ -n "$$(git status --porcelain --untracked-files=no)" ]; then commit="$$commit with uncommitted changes"; fi; \
	started=$$(date +%s); \
	echo '$(STRONGARM_CROSSINGS_SIM_3V0)'; \
	$(STRONGARM_CROSSINGS_SIM_3V0) > $(STRONGARM_CROSSINGS)/vdd_3.0.txt || echo "strongarm-crossings: signoff sim exited with $$? at 3.0 V"; \
	echo '$(STRONGARM_CROSSINGS_SIM_3V6)'; \
	$(STRONGARM_CROSSINGS_SIM_3V6) > $(STRONGARM_CROSSINGS)/vdd_3.6.txt || echo "strongarm-crossings: signoff sim exited with $$? at 3.6 V"; \
	printf 'commit %s\ncommand %s\ncommand %s\ncores %s\nelapsed %s\n' "$$commit" '$(STRONGARM_CROSSINGS_SIM_3V0)' '$(STRONGARM_CROSSINGS_SIM_3V6)' \
		$(JOBS) $$(( $$(date +%s) - started )) > $(STRONGARM_CROSSINGS)/run.txt; \
	verdict=$$($(TCLSH) tools/views/crossings.tcl $(STRONGARM_CROSSINGS) doc/strongarm_crossings.md) || exit 1; \
	echo "$$verdict"; \
	case "$$verdict" in "Every crossing"*) ;; *) echo "strongarm-crossings: see doc/strongarm_crossings.md" >&2; exit 1 ;; esac

# ramp in 500 mismatch samples at tt and at ss_cold_low on the extracted layout, each corner's
# run.txt, and the report with its DNL histogram in doc; simulates for hours, signs off nothing.
# The fit-inverter sigmas of the prediction come from the extracted mismatch-table run, which is
# made first where it has not finished (signoff sim writes spec/table.md last). signoff sim exits
# with 1 when a sample misses a row, so both corners run and the report is written before the target fails.
MC500 = build/mc500
MC500_SAMPLES = 500
MC500_CORNERS = tt:3.3 ss_cold_low:3.0
mc500: flash3-build tiq-build
	test -f $(MISMATCH_EXTRACTED)/spec/table.md || $(MISMATCH_EXTRACTED_RUN)
	mkdir -p $(MC500)
	@status=0; \
	for entry in $(MC500_CORNERS); do \
		corner=$${entry%%:*}; \
		command="$(SIGNOFF) sim signoff/flash3.toml ramp --corner $$corner --samples $(MC500_SAMPLES) --at vdd=$${entry#*:} --out $(MC500)/$$corner -j $(JOBS)"; \
		commit=$$(git rev-parse HEAD); \
		if [ -n "$$(git status --porcelain --untracked-files=no)" ]; then commit="$$commit with uncommitted changes"; fi; \
		echo "$$command"; \
		cores=$$(nproc); [ $$cores -le $(JOBS) ] || cores=$(JOBS); \
		started=$$(date +%s); \
		$$command > $(MC500)/$$corner.txt || status=1; \
		printf 'commit %s\ncommand %s\ncores %s\nseconds %s\n' "$$commit" "$$command" "$$cores" "$$(($$(date +%s) - started))" > $(MC500)/$$corner/run.txt; \
	done; \
	$(TCLSH) tools/views/mc500.tcl $(MC500) $(MISMATCH_EXTRACTED) doc || exit 1; \
	if [ $$status -ne 0 ]; then echo "mc500: a sample missed a row or a run failed, see $(MC500)/*.txt" >&2; exit 1; fi

# offset and the input pair's drawn thresholds in 500 mismatch samples at tt and at ss_cold_low on
# the RC extraction, each corner's run.txt, and the report in doc; simulates for half an hour, signs
# off nothing. signoff sim exits with 1 at ss_cold_low, where the rows taken at tt have no figure,
# so the report judges the samples itself; it is written before the target fails on a miss.
STRONGARM_MC = build/strongarm_mc
STRONGARM_MC_SAMPLES = 500
STRONGARM_MC_CORNERS = tt:3.3 ss_cold_low:3.0
strongarm-mc: strongarm-build
	rm -rf $(STRONGARM_MC)
	mkdir -p $(STRONGARM_MC)
	@commit=$$(git rev-parse HEAD); \
	if [ -n "$$(git status --porcelain --untracked-files=no)" ]; then commit="$$commit with uncommitted changes"; fi; \
	cores=$$(nproc); [ $$cores -le $(JOBS) ] || cores=$(JOBS); \
	for entry in $(STRONGARM_MC_CORNERS); do \
		corner=$${entry%%:*}; \
		command="$(SIGNOFF) sim signoff/strongarm.toml offset pair_draws --corner $$corner --samples $(STRONGARM_MC_SAMPLES) --at vdd=$${entry#*:} --out $(STRONGARM_MC)/$$corner -j $(JOBS)"; \
		echo "$$command"; \
		started=$$(date +%s); \
		$$command > $(STRONGARM_MC)/$$corner.txt || echo "strongarm-mc: signoff sim exited with $$? at $$corner, see $(STRONGARM_MC)/$$corner.txt"; \
		printf 'commit %s\ncommand %s\ncores %s\nseconds %s\n' "$$commit" "$$command" "$$cores" "$$(($$(date +%s) - started))" > $(STRONGARM_MC)/$$corner/run.txt; \
	done
	$(TCLSH) tools/views/strongarm_mc.tcl $(STRONGARM_MC) doc/strongarm_mc500.md

# run.txt names the commit and time of each sign-off for the datasheet and the Verilog model;
# a tree with uncommitted changes is marked, because no commit then holds what was signed off
signoff:
	@for config in $(CONFIGS); do \
		commit=$$(git rev-parse HEAD); \
		if [ -n "$$(git status --porcelain --untracked-files=no)" ]; then commit="$$commit with uncommitted changes"; fi; \
		started=$$(date -u '+%Y-%m-%d %H:%M UTC'); \
		$(SIGNOFF) run $$config || exit 1; \
		name=$$(basename $$config .toml); \
		printf 'commit %s\ndate %s\ncommand signoff run %s\n' "$$commit" "$$started" "$$config" > build/signoff/$$name/run.txt; \
	done

test:
	$(TCLSH) tests/all.tcl

lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
