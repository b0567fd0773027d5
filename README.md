# radixquant

radixquant sizes threshold-inverter quantizer (TIQ) comparators for the 3.3 V domain of SKY130 and builds converters from them. Every device is an `nfet_g5v0d10v5` or `pfet_g5v0d10v5`, and every block must hold its specification from 3.0 V to 3.6 V and from -40 °C to 125 °C. Each transistor is built from two hand-drawn leaf fingers (W = 1 µm, L = 1 µm), and an inverter is a row of fingers that share source and drain, so a switching threshold is set by whole finger counts.

| Block | Contents | Configuration | State |
|---|---|---|---|
| `tiq` | leaf fingers, nine fit inverters from 1:24 to 24:1, 14 proof inverters sized by the sizing tool | `signoff/tiq.toml` | signed off; sizing proof met at tt and, as stretch rows, at every corner |
| `flash3` | 3-bit TIQ flash converter: seven two-stage comparators and a NOR-ROM encoder that decodes its word lines from latched restoring inverters, with its LEF (`blocks/flash3/flash3.lef`), xschem symbol (`blocks/flash3/flash3.sym`) and behavioural Verilog model (`blocks/flash3/flash3.v`) | `signoff/flash3.toml` | signed off; every row met at every corner on the RC extraction, rows 1 to 4 also in 40 mismatch samples; datasheet in `doc/flash3_datasheet.md` |
| `strongarm` | clocked StrongARM sense amplifier with cross-quad input and latch pairs, dummies and tap rings, drawn from `blocks/strongarm/sizes.csv`, whose input pair the sizing tool picks from its offset prediction, with its LEF (`blocks/strongarm/strongarm.lef`), xschem symbol (`blocks/strongarm/strongarm.sym`) and behavioural Verilog model with an `offset_mv` parameter (`blocks/strongarm/strongarm.v`) | `signoff/strongarm.toml` | signed off on its RC extraction: predicted offset sigma 9.06 mV, 100-sample sigma 8.28 mV, ratio 0.915, offset without mismatch at most 0.55 mV, no wrong decision at 30 mV and 10 MHz at any corner, slowest decision 5.56 ns at 30 mV, guard-ring check passed; datasheet in `doc/strongarm_datasheet.md` |

The block descriptions are in `doc/`, one file a block (`doc/tiq.md`, `doc/flash3.md`, `doc/strongarm.md`) and one for the flash3 encoder cell (`doc/flash3_encoder.md`), with the review findings in `doc/design_review.rst`. The flash3 datasheet (`doc/flash3_datasheet.md`) is written by `make datasheet` from a copy of one sign-off's reports in `doc/flash3_run`, and the strongarm datasheet (`doc/strongarm_datasheet.md`) by `make strongarm-datasheet` from the copy in `doc/strongarm_run`. Their plots are written as SVG by a small Tcl writer (`tools/views/svg.tcl`), so no gnuplot is needed. What is not met or not built yet is listed in `signoff/pending`.

The sizing tool `tools/tiqsize/` turns a list of target thresholds into finger counts (Np, Nn). It fits a square-law threshold model to the fit inverters at every corner, snaps each target to whole fingers at tt, and checks the chosen inverters in ngspice. Its use and outputs are described in `doc/tiq.md` (Sizing tool). Its pair Monte Carlo, `tools/tiqsize/pelgrom.tcl`, fits the Pelgrom coefficients of both devices, and `tools/tiqsize/prediction.tcl` predicts the sense amplifier's offset sigma from the sensitivity of the offset to every device's threshold and picks its input pair (`doc/strongarm.md`, Pelgrom fit and Offset prediction).

    tclsh tools/tiqsize/tiqsize.tcl --out build/tiqsize blocks/tiq/targets_even.csv

The guard-ring check `tools/guardring/check.tcl` runs in Magic and prints `guard_ring = 1` only when one closed p-tap ring encloses every nfet and one closed n-tap ring every pfet, and otherwise names the first gap or device outside (`doc/strongarm.md`, Guard-ring check). Sign-off runs it on the strongarm layout as a command bench.

    tclsh tools/guardring/check.tcl build/strongarm/strongarm.gds strongarm

## Tools

| Tool | Version | Used for |
|---|---|---|
| ngspice | 45 | every bench |
| Magic | 8.3 | layout scripts, the flash3 and strongarm LEFs, extraction |
| netgen | 1.5 | LVS, through `signoff` |
| KLayout | 0.30 | DRC, through `signoff`; the strongarm layout picture, through its Python module (`$PYTHON_EXE`) |
| tclsh | 8.6, with tcllib | netlist scripts, tools and tests |
| Icarus Verilog | 13.0 | the testbenches of the flash3 and strongarm Verilog models (`iverilog -g2012`, `vvp`) |
| xschem | 3.4.7 | the flash3 and strongarm symbols, netlisted in batch mode by `tests/flash3_symbol.test` and `tests/strongarm_symbol.test` |
| SKY130 PDK | `sky130A` under `$PDK_ROOT` | models, Magic technology, DRC decks |
| `signoff` | on `PATH` | the project's sign-off |

Magic runs with the project's own `blocks/sky130.magicrc`, which loads only the kit's technology file. No device generator or kit cell is used.

## Use

On a fresh machine two commands do all the set-up and the work:

    make          # builds every block (make build), then signs each one off (make signoff)
    make test     # the unit tests: tclsh tests/all.tcl

`make build` and its block targets (`make tiq-build`, `make flash3-build`, `make strongarm-build`) size, build layouts and netlists and sign off nothing, so planted faults and CI build with them. The layouts and netlists are drawn from the committed fingers, comparator and sizes files. The tiq and flash3 targets size the tiq proof inverters and the seven flash3 comparators afresh, in one run of the sizing tool under `build/sizing/`, and the strongarm target picks the input pair afresh under `build/strongarm/pick/`, for sign-off to compare with the committed files.

| Target | What it does |
|---|---|
| `make fingers` | rewrites the committed fingers files, `blocks/flash3/comparators.csv`, `blocks/strongarm/sizes.csv`, the netlists and the flash3 and strongarm LEFs from a fresh sizing and pick |
| `make netlists` | rewrites the committed netlists (`tiq.spice`, `flash3_encoder.spice`, `flash3.spice`, `strongarm.spice`) from their scripts |
| `make fit-table` | prints the fit-inverter thresholds, schematic against extracted |
| `make mismatch-table` | prints σ of every fit-inverter threshold over 40 fixed-seed samples at tt, schematic against extracted |
| `make solver-table` | runs the fit bench with the default solver and with KLU, and prints both thresholds and analysis times |
| `make method-table OLD_TREE=DIR` | runs the fit and sizing benches here and in a built checkout of another commit, and prints the threshold differences |
| `make encoder-table` | prints the encoder codes, bit-line low levels and bubble codes of the extracted encoder at every corner |
| `make ramp-table` | prints the ramp figures of every corner and mismatch group of the last `signoff run signoff/flash3.toml` |
| `make verilog` | copies the reports of the last flash3 sign-off of `make signoff` (or of `SIGNOFF_FOLDER`) into `doc/flash3_run` and writes the Verilog model `blocks/flash3/flash3.v` from them |
| `make staircase-table` | prints the step delays and supply currents of every corner of the last `signoff run signoff/flash3.toml`, with the worst of each supply |
| `make datasheet` | copies the reports of the flash3 sign-off in `SIGNOFF_FOLDER` (`build/signoff/flash3` by default) into `doc/flash3_run` and writes the flash3 datasheet and its plots into `doc/` from that copy; simulates nothing |
| `make ramp-compare` | runs the transient `ramp` bench and the DC sweep `ramp_dc` on the capacitance-only extraction at every corner at 3.3 V and 5 V and in five samples at tt, and prints their differences |
| `make bench-compare OLD=COMMIT` | runs `ramp`, `steps` and `supply` beside their decks and figure scripts at COMMIT (e619261 by default) on the RC extraction at every corner at its own supply and at 5 V, and prints their differences; simulates, signs off nothing |
| `make crossings` | runs the flash3 `ramp` once at each of the 28 crossings of process, supply and temperature at its own supply and writes `doc/flash3_crossings.md` with the margin of every figure, then `make strongarm-crossings`; simulates, signs off nothing |
| `make strongarm-crossings` | runs the strongarm `offset` and `decide` benches once at each of the 28 crossings on the RC extraction and writes `doc/strongarm_crossings.md`; simulates, signs off nothing |
| `make mc500` | runs the `ramp` bench in 500 mismatch samples at tt and at ss_cold_low on the extracted layout, and writes the Monte Carlo report and its DNL histogram into `doc/`; the extracted run of `make mismatch-table` is made first where it has not finished |
| `make strongarm-mc` | runs the strongarm `offset` and `pair_draws` benches in 500 mismatch samples at tt and at ss_cold_low on the RC extraction, and writes `doc/strongarm_mc500.md` with the offset sigma against the prediction and the input pair's drawn spread; simulates for about half an hour on four cores, signs off nothing |
| `make sizing-table` | runs the sizing tool at every corner and prints its fit and check tables |
| `make sizing-runs` | counts the tool's ngspice runs against a sweep of every legal finger pair |
| `make pelgrom` | runs the sizing tool's pair Monte Carlo (200 seeds at tt) and prints the fitted Pelgrom coefficients against the kit's |
| `make strongarm-study` | runs 300 schematic samples of the strongarm at the two sizes of `benches/strongarm/study_sizes.csv`, both in one deck a seed, holds each sigma within 10% of the prediction, and writes `doc/strongarm_study.md`; signs off nothing |
| `make strongarm-picture` | draws `doc/strongarm_layout.png` from the built strongarm layout with KLayout (`tools/views/layout_picture.py`); simulates nothing |
| `make strongarm-caps` | extracts the strongarm layout with `signoff extract` and writes the wiring capacitance of p, q, xp and xq with their couplings to `doc/strongarm_caps.md` (`tools/views/node_caps.tcl`); signs off nothing |
| `make strongarm-snapshot` | copies the reports, the prediction files and the figures of every `offset` and `decide` run of the strongarm sign-off in `STRONGARM_FOLDER` (`build/signoff/strongarm` by default) into `doc/strongarm_run`, which the Verilog model, the datasheet and the test of the planted prediction fault read; simulates nothing |
| `make strongarm-verilog` | writes the strongarm Verilog model `blocks/strongarm/strongarm.v` from `doc/strongarm_run`; simulates nothing |
| `make strongarm-datasheet` | writes `doc/strongarm_datasheet.md` and its offset histogram `doc/strongarm_offset.svg` from `doc/strongarm_run`; simulates nothing |
| `make strongarm-size-table` | runs the strongarm `offset` bench in 100 samples at tt and the `settle` bench at every corner at 3.0 V and 3.6 V for each candidate of `benches/strongarm/size_candidates.csv`, and prints the table; simulates, signs off nothing |
| `make lock` | copies the locked specification into `signoff/` |

## Sign-off

`signoff run signoff/NAME.toml` is the sign-off of a block. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is on the pending list, and `SIGNOFF FAIL` or `SIGNOFF ERROR` is a failure. The limits in `signoff/*.limits.toml` are locked copies of the specification and are never edited here.
