# flash3 converter

`flash3` is a 3-bit flash converter on the 3.3 V devices. Seven threshold-inverter comparators compare the input VIN with seven switching thresholds from 1.05 V to 2.00 V at tt, and the encoder cell `flash3_encoder` turns their thermometer code into the binary code D2 D1 D0. Comparator k is two identical inverters in series. The quantizer turns VIN into t_k, which is high below threshold k, and the balancing stage turns t_k into c_k, which is high above it. Because the balancing stage has the quantizer's own threshold, the comparator switches where the quantizer does, and no second threshold needs correcting. Only c_k leaves the comparator (Design review of the radixquant plan, R1). The encoder is described in its own document (flash3 encoder).

Every device is a leaf finger of the `tiq` block (`nfet_g5v0d10v5` or `pfet_g5v0d10v5`, W = 1 µm, L = 1 µm). The converter holds 166 device lines in its schematic, 28 in the comparators and 138 in the encoder.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD | supply | 3.3 V nominal, metal 2 bus |
| VSS | supply | ground and substrate, metal 2 bus |
| VIN | input | analog input, 0 V to VDD, metal 2 |
| D2, D1, D0 | output | binary code, CMOS levels on VDD, metal 1 |

The outputs swing to VDD, so a 1.8 V digital domain needs a level shifter outside this block.

## Comparators

The targets are seven equal steps from 1.05 V to 2.00 V (`blocks/flash3/targets.csv`, LSB 158.3 mV at tt). The sizing tool `tools/tiqsize` snaps each target to whole fingers with its tt fit and writes `blocks/flash3/fingers.csv`. `blocks/flash3/comparators.tcl` turns that file into `blocks/flash3/comparators.csv`, one row for each quantizer and one for each balancing stage, and both the layout and the netlist read only that file. `make flash3-build` repeats both steps. The sizing runs under `build/sizing/`, in the same run of the tool as the tiq proof inverters, and the conversion writes `build/flash3/comparators.csv`. Sign-off compares both results with the committed files.

| k | Target (V) | Np | Nn | Predicted (V) | Simulated (V) |
|---|---|---|---|---|---|
| 1 | 1.0500 | 1 | 8 | 1.0500 | 1.0497 |
| 2 | 1.2083 | 3 | 8 | 1.2067 | 1.2017 |
| 3 | 1.3667 | 10 | 11 | 1.3677 | 1.3635 |
| 4 | 1.5250 | 2 | 1 | 1.5304 | 1.5305 |
| 5 | 1.6833 | 4 | 1 | 1.6799 | 1.6839 |
| 6 | 1.8417 | 17 | 2 | 1.8387 | 1.8435 |
| 7 | 2.0000 | 20 | 1 | 2.0019 | 1.9993 |

Predicted and simulated thresholds are those of the sizing tool at tt, for a lone inverter. The span at ss, 3.0 V, -40 °C is the narrowest of the corners (Results), and these targets keep it above the 0.5 V of row 4.

## Layout

`blocks/flash3/tile.tcl`, run in Magic by `make flash3-build`, draws the comparators and the encoder and writes `build/flash3/flash3.gds` and the LEF `build/flash3/flash3.lef` (Views). The comparators stand in a column of seven rows of the tiq inverter height (4.76 µm), one comparator a row, with every second row mirrored so that facing rows share a rail and an n-well. Comparator k sits in row k - 1, level with the encoder slice that takes c_k, so every c_k runs straight across on metal 1 to its metal 2 track in the encoder.

| Item | Layout |
|---|---|
| comparator k | cell `flash3_comparator<k>`: quantizer `tiq_inv_<Np>_<Nn>` at the left, balancing stage one gate margin (1.2 µm) to its right, t_k on metal 1 between them |
| VIN | metal 2 track left of the column, with a via and a metal 1 stub into every quantizer input |
| VDD, VSS | metal 2 buses left of the column and the encoder's own buses, joined by every rail of the column |
| c_k, t_k, r_k | labelled in the top cell so that benches can probe them |
| D2..D0 | metal 1 pads over the encoder's output straps |
| ports | the labels VDD, VSS, VIN, D2, D1, D0 are Magic ports 1 to 6, in the order of the `.subckt` line; the labels of VDD, VSS and VIN cover the whole bus or track and those of D2..D0 their pads, so the GDS holds pin shapes (68/16 on metal 1, 69/16 on metal 2) |

The cell measures 129.40 µm by 38.45 µm (4975.4 µm², the stretch limit is 20,000 µm²). The widest comparator (k = 7, twenty p fingers a stage) sets the width of the column, so the c_k wires of the narrow comparators are up to 65 µm long. At DC that length costs nothing.

## Views

**LEF.** `make flash3-build` writes `build/flash3/flash3.lef` in the same Magic run as the GDS, with `lef write -hide` (`flash3::write_lef` in `tile.tcl`), and `blocks/flash3/flash3.lef` is a copy of it. It holds one macro, `flash3`, CLASS BLOCK, with SIZE 129.40 by 38.45 µm and ORIGIN 5.8 0.185: the size of the GDS. The paint ends at y = 0 and 38.08 µm, but the kit's GDS output grows the thick-oxide marker (75/20) 0.185 µm past the tap diffusion of the outer rails, so `tile.tcl` sets the LEF boundary (Magic's FIXED_BBOX) that far below and above the paint. Each pin's DIRECTION and USE come from the class and use of its Magic port, set in `tile.tcl` where the label is made. The places below are in the layout's coordinates, which the LEF's RECTs use too.

| Pin | DIRECTION | USE | Layer | Shape |
|---|---|---|---|---|
| VDD | INOUT | POWER | met2 | the converter's bus, x -5.80 to -4.80 µm, y 0 to 33.32 µm |
| VSS | INOUT | GROUND | met2 | the converter's bus, x -4.40 to -3.40 µm, y 0 to 33.32 µm |
| VIN | INPUT | ANALOG | met2 | the input track, x -2.60 to -2.20 µm, y 2.18 to 31.14 µm; ANTENNAGATEAREA 89 µm² |
| D2, D1, D0 | OUTPUT | SIGNAL | met1 | the output strap under each pad, 0.29 by 1.44 µm at x = 101.98, 112.48 and 122.98 µm, y 34.98 to 36.42 µm; ANTENNADIFFAREA 0.79 µm² |

Everything else lies under OBS: one rectangle each on nwell and li1, metal 1 over the whole cell (x -5.80 to 123.27 µm, y 0 to 38.08 µm) but for 0.28 µm around the three output pins, and metal 2 over the encoder's tracks, buses, straps and bit lines (x 65.11 to 120.34 µm). Magic's `-hide` obstructs each layer over the extent of the shapes that are left on it, so the metal 2 between the VIN track and the encoder, over the comparator column, where the cell has no metal 2, is open to a router, as are metal 3 and above over the whole cell. Magic writes no date and no path into the file, and two builds give the same bytes. Sign-off's `lef` check holds the LEF to the layout (size, each pin on its own net's metal, all metal under a PIN or OBS), and a `rebuilt` entry compares the committed copy with the built one.

**Symbol.** `blocks/flash3/flash3.sym` is an xschem symbol (xschem 3.4.7): `type=subcircuit`, `format="@name @pinlist @symname"`, `template="name=x1"`. Its box holds the name and the pin labels, with VDD at the top, VSS at the bottom, VIN at the left and D2, D1, D0 from the top down at the right. The pins stand in the file in the order of the `.subckt` line, VDD VSS VIN D2 D1 D0, which is the order of `@pinlist`, with the directions inout, inout, in, out, out, out. `spice_primitive=true` makes xschem write only the instance line and take the subcircuit from `blocks/flash3/flash3.spice`, which the deck includes. Without it xschem looks for a schematic `flash3.sch` and writes an empty `.subckt flash3` into the netlist.

`tests/flash3_symbol.test` checks the symbol. `tests/cases/flash3_symbol/top.sch` places it once as x1, with a pin named after each port on the symbol's pin of that name. xschem netlists it in batch mode (`xschem -n -s -q -x -r --no_rcload`), without a display, with the symbol's folder on `XSCHEM_LIBRARY_PATH` given by `--tcl`, and with HOME set to a folder under `build/tests/flash3_symbol/`, because xschem makes `~/.xschem` even when it reads no rc file. The instance line `x1 VDD VSS VIN D2 D1 D0 flash3` must list the ports of `.subckt flash3` in `blocks/flash3/flash3.spice` in their order. A copy with the pin lines of D2 and D0 swapped gives `x1 VDD VSS VIN D0 D1 D2 flash3`, which the comparison reports as a mismatch. A copy with only the two names swapped keeps the netlist of the case right, so a second test compares the pin names in the file's order with the `.subckt` line. When xschem writes no netlist, the test fails, even with a netlist of an earlier run in the same folder, because each run empties its folder first.

## Benches

The benches are ngspice decks under `benches/flash3/`. The input is driven through 1 kΩ and each output drives 20 fF.

| Bench | Stimulus | Figures |
|---|---|---|
| `ramp` | a transient ramp from 0.1·VDD to 0.9·VDD at 10 mV/µs, then three ramps around each transition at 1, 0.1 and 0.01 mV/µs, each with a time step of at most 1 µs; with `staircase = 1`, a settled staircase across each transition in levels at most 10 µV apart | `missing_codes`, `code_reversals`, `dnl_lsb`, `inl_lsb`, `span_v`, `window_mv`, `t1_v`..`t7_v`, `lsb_mv`, signed `dnl_1`..`dnl_6` and `inl_1`..`inl_7`; with the staircase also `wrong_codes` and `wrong_codes_1`..`wrong_codes_7` |
| `ramp_dc` | a DC sweep from 0.1·VDD to 0.9·VDD in 1 mV steps, then a 0.01 mV sweep over 2 mV around each transition | the same figures |
| `slow_ramp` | a transient ramp at 1 mV/µs, then a 0.1 V/µs ramp from T1 - 1 LSB to T7 + 1 LSB of that pass | the same figures |
| `steps` | a staircase at 10 MS/s (100 ns a level, 1 ns edges) through the code centres, codes 0 1 2 3 4 5 6 7 0 7 6 5 4 3 2 1 0, time step at most 1 ns | `delay_ns`, `delay_step`, `glitches`, `delay_1`..`delay_16` |
| `supply` | a staircase at 10 MS/s from T1 - 1 LSB to T7 + 1 LSB in steps of LSB/8 (65 levels, 6.5 µs), time step at most 20 ns, then an operating point at each level | `iavg_ma`, `istatic_ma`, `switching_ua` |

`ramp` is the bench of the specification rows. A coarse pass runs from 0.1·VDD to 0.9·VDD at 10 mV/µs, so that it sees every code and places every transition to within one step of 10 mV. Three passes around each transition then find it, at 1, 0.1 and 0.01 mV/µs. Every pass has a time step of at most 1 µs. It starts from an operating point at the foot of pass 1's window, 6 mV or more below the coarse crossing, approaches its own foot at 1 mV/µs and keeps its points from there on. An operating point inside the encoder's hysteresis, about 0.6 mV at VIN (flash3 encoder description, Keeper), could lie on either branch or on the unstable state between them. The finest pass resolves T_k to 0.01 mV over a window of 0.2 mV to 0.7 mV. The deck parameter `rate` sets the coarse rate in V/s (1e4 by default), and each pass runs at a tenth of the pass before. The slowest comparator lags a 0.1 V/µs ramp by about 22 ns, which is 0.2 µV at 0.01 mV/µs, so the finest pass is quasi-static.

| Pass | Rate | Window |
|---|---|---|
| coarse | 10 mV/µs | 0.1·VDD to 0.9·VDD |
| 1 | 1 mV/µs | 6 mV either side of the input at which r_k, the restoring inverter at the head of word line k, falls through VDD/2 on the coarse pass |
| 2 | 0.1 mV/µs | from where pass 1 left code k - 1 to where it last arrived at code k, widened by 0.55 mV on each side |
| 3 | 0.01 mV/µs | from where pass 2 left code k - 1 to where it last arrived at code k, widened by 0.1 mV on each side |

r_k falls within one coarse step, and its crossing, taken with `meas` on the 0/1 vector of r_k below VDD/2, lies midway between the two points around it. Half a coarse step therefore reaches both points, and 1 mV more covers the lag and the settling of the coarse pass. On passes 2 and 3 the widening is half the step of the pass before and 0.05 mV. Where a pass never holds code k - 1, its left end is where the code first reached k, and where it never holds code k, its right end is where the code last rose from below k. These rules keep every wrong code that the pass before saw inside the next window, and a missing code (two comparators that switch within a few millivolts) places the passes of both transitions on the same change. A pass that does not start below code k and end at k or above runs once more over three times its window, and where that run misses the change too, the finer passes of that transition are left out, so that the figure script fails on their missing files. There are two reasons for that at 5 V. At T1 a pass at 0.1 mV/µs switches 0.07 mV to 0.16 mV below the input at which the 0.01 mV/µs pass switches (in the runs of `make bench-compare` at tt, ss_cold_low, ff_cold_high and sf_cold_low), and in a probe of an earlier form of the deck an operating point 0.12 mV below T7 at sf_cold_low lay on the branch above it. In the run of `make bench-compare` (Benches against the earlier decks) pass 3 of T1 ran again at four of the six corners at 5 V, pass 3 of T7 at ff_cold_high at both supplies, and pass 2 of T7 at fs_hot_high at 5 V. Every `meas` of the deck is first shown to have a crossing, because a failed `meas` voids the run under sign-off. `ramp_dc` is the DC form of the bench with one fine sweep of 2 mV around each transition, which `ramp` replaced (Ramp bench against the DC sweep). No row reads it, and since the encoder latches, its points inside the hysteresis are ill-posed, because the kit's mode solves every `.dc` point afresh.

The deck parameter `staircase = 1`, which only the project row `wrong_codes` sets, adds a settled staircase after pass 3 of each transition. It spans pass 3 from its first point off code k - 1 to its last point off code k (the two points around the change where none is off), with one level more on each side, in levels at most 10 µV apart. Each level is reached by a 10 ns edge and held 200 ns (deck parameter `hold`), and its code is read at its end only, so that the transit codes of the latch's regenerative edge are never read. The staircase starts from the operating point at the foot of pass 1's window and approaches its first level at 1 mV/µs. A held level can read otherwise than the ramp of pass 3 at the same input, so a staircase that does not start at code k - 1 runs again with four times as many levels below its span, and one that does not end at k with four times as many above it, up to three times. On the netlists of the keeper, runs with holds of 200 ns, 400 ns, 1 µs and 2 µs read the same codes at tt and fs_hot_high on the schematic. The other 62 `ramp` runs of sign-off run no staircase.

`benches/flash3/ramp_figures.tcl` computes the figures of all three benches from their data files (`--dc` for `ramp_dc`, `--slow` for `slow_ramp`). The code of a point is D2 D1 D0, each bit read against half of that point's supply. A code counts once it holds for 1 mV of input. On the transient passes that input is the ideal source node src, which rises strictly with time, and on the DC sweeps it is VIN. T_k is the VIN of the first point at which the counted code is at least k, so a missing code gives two equal transitions and a DNL of -1. The best-fit line T_k = a + b·k gives LSB = b, DNL_k = (T_(k+1) - T_k)/b - 1 and INL_k = (T_k - a - b·k)/b, and `dnl_lsb` and `inl_lsb` are the largest magnitudes. `code_reversals` counts falls of the counted code on the rising input. `window_mv` is the widest run of any code other than k - 1 and k between the midpoints of T_k and its neighbours. Where the run holds staircases, `wrong_codes_k` counts the levels of the staircase of transition k whose code is neither k - 1 nor k, with no hold, and `wrong_codes` is their sum. A staircase that does not run from k - 1 to k counts at least one wrong level, with a `note:` line, so that a missing code still gives every figure. A run without any staircase prints no `wrong_codes`, and one with staircases needs one beside the passes of every transition that has them. A missing, empty or garbled levels file, or a src that repeats or falls in it, fails the run. If a transition never comes, the script prints 99 for DNL and INL and 0 for the span, and a `note:` line that names the code. A file whose ordering input repeats or falls, that lacks a column, holds a line that is not a row of numbers, or is empty, fails the run. On the transient bench the passes are merged from the coarse pass down: the points of a coarser pass inside the span of a finer one, its ends included, give way to the finer pass's points. The finest pass must resolve every transition, so the first point of the run that sets T_k must lie in a pass 3 past that pass's first point, and the point before it is then a point of pass 3 too. A transition that lies on a coarser point fails the run with the span of its pass 3. The three pass files of a transition must all be there or all be absent, and they may be absent only where no transition needs them, which is where r_k never fell on the coarse pass. `ramp_dc` and `slow_ramp` keep their own files and need every one of them.

`tests/ramp_figures.test` holds the script to hand-made sweeps, each in both the DC and the transient format (a missing code, a reversal, wrong-code runs of 1.1 mV and 0.9 mV, transitions above 2.8 V at 5 V, unequal DNL values in both orders, a missing column, an unparsed line, a missing fine sweep), to a transient pass with uneven steps, to recorded runs of the decoder that the review rejected (R1), to a DC and a transient recording of the schematic at tt, and to a hand fit of seven printed transitions. In the made-up transient folders the two coarser passes of a transition hold the points of its finest pass. Seven transient cases test the passes. In the first, pass 2 replaces a wrong code that pass 1 showed inside its span, and a 0.1 mV run of code 7 on pass 2 outside pass 3 becomes the window. Then transition 4 lies on the second point of pass 3 and on its last point, which are resolved, and on a point of pass 2 0.05 mV below pass 3 and 0.3 mV above it, which fail. A coarse pass that steps from code 4 to code 6, with no passes around T5, fails, and so does a transition whose pass 2 file is missing. On the DC recording of the R1 decoder the script reports five reversals, a DNL of 1.004 LSB and a `window_mv` of 12.54 mV, and on its transient recording, made again with the present bench by the folder's `generate.tcl`, five reversals, a DNL of 1.002 LSB and a `window_mv` of 11.64 mV. The hand fit agrees with the script to 1e-3 LSB. The made-up transient folders also hold a clean staircase for each transition, and the two recorded transient runs, which have none, are read through a copy with made-up clean staircases.

`tests/ramp_levels.test` holds the staircase figures to made-up runs (no wrong level, one, wrong levels on two transitions in both orders, staircases that start or end off k - 1 and k, skip a code or never leave k - 1, a staircase without passes, a run without any staircase, a missing, empty or garbled file and a src that falls or repeats) and to the seven staircases of a recorded RC run at tt of the encoder before the keeper (`tests/cases/ramp_levels_tt`), whose 41 wrong levels are code 0 inside transitions 2 to 7.

`tests/ramp_passes.test` runs the deck itself on a behavioural stand-in for the converter (`tests/cases/ramp_standin.sp`), whose comparators switch at given thresholds, smoothed over 2 µV, and whose r_k can fall a given input after its comparator. With thresholds at 1.05 V to 2.01 V every transition lies within 0.01 mV of its threshold and no pass runs again. With a code 4 only 0.3 mV wide the coarse pass and pass 1 step from code 3 to 5, pass 3 finds code 4, and T4 and T5 lie within 0.01 mV of 1.5303 V with one missing code, because 0.3 mV does not settle. With r_4 falling 1 mV after the code, at the edge of pass 1 for the worst step phase, T4 still lies within 0.01 mV of its threshold, and with r_4 falling 30 mV after it, outside pass 1 and its second run, the deck writes no finer passes for T4 and the run fails.

`tests/ramp_rate.test` runs `ramp` on the schematic at tt at its own rate and at half of it (`signoff sim ... --at rate=1e4,5e3`). Every T_k of the two runs agrees within 0.05 mV (in the test run at 791ff89 the largest difference was 0.010 mV, T4).

`slow_ramp` runs outside sign-off. `tests/slow_ramp.test` runs it and `ramp` on the schematic at tt and compares the transitions. Six lie within 2 mV, T7 among them at 1.999 mV in the test run at 791ff89, and T1 of the fast ramp lies 2.28 mV above T1 of the quasi-static one, because comparator 1, with a single p finger in its balancing stage, lags the ramp by about 22 ns. That comparison is a listed miss of the test.

`steps` and `supply` first find their own transitions, because these move with corner and supply. A transient ramp from 0.1·VDD to 0.9·VDD at 10 mV/µs with a time step of at most 1 µs gives T_k as the switching threshold of quantizer k, the source voltage at which its output t_k equals the input, taken with `meas`. t_k moves smoothly with the input there, so the straight line between two points 10 mV apart finds the threshold closely, and the comparator switches close to it because the balancing stage has the quantizer's threshold. In `make bench-compare` (below) the thresholds lay from 0.13 mV below to 0.78 mV above the `ramp` bench's T_k at the corners' own supplies, and from 0.56 mV below to 2.02 mV above at 5 V. The earlier decks took the input at which r_k crossed VDD/2 between points 5 mV apart, which lay from 2.14 mV below to 2.57 mV above T_k at the corners' own supplies and from 1.41 mV below to 1.67 mV above at 5 V. The LSB of the run is (T7 - T1)/6. A code centre is the midpoint of two neighbouring transitions, and T1 - LSB/2 and T7 + LSB/2 for codes 0 and 7. Each staircase is written into the source as a piecewise-linear vector with `alter`, and the transient starts from the operating point of its first level. `supply` then runs a `.dc` sweep of the source over the same 65 levels, which under the kit's mode is a fresh operating point at each level. All three decks save only the nodes that they write or measure, because storing every node of the RC extraction at every step made a `ramp` run about a fifth slower.

`benches/flash3/steps_figures.tcl` reads `steps.dat`. A bit is read against half of the row's supply, and a crossing is timed by linear interpolation between the two rows around it. At the end of every level the three bits are read and compared with the code expected for the level. A level that ends on a wrong code gives its step a delay of 100 ns, the length of the level, and a `note:` line, because a bit that settles after its level would otherwise be counted on the next level as a short delay (Design review of the radixquant plan, S1). Otherwise the delay of a step runs from the middle of its input edge to the last crossing of VDD/2 by any bit within the level, and a step with no crossing at all fails in the same way. `delay_ns` is the largest delay and `delay_step` its step, the first on a tie within 1e-6 ns. `glitches` counts the levels in which a bit crosses more often than the change of code needs. A crossing between rows more than 1 ns apart, the bench's largest step, is an error, as are a run that ends before 1.7 µs, a level without a row and the file faults of the ramp script. `benches/flash3/supply_figures.tcl` takes `iavg_ma` as the trapezoidal average of the current drawn from VDD over the 6.5 µs of the staircase and `istatic_ma` as the mean of the 65 operating-point currents, and prints their difference as `switching_ua`. A file that does not span exactly 0 to 6.5 µs, or an operating-point file without exactly 65 rows, is an error.

`tests/steps_figures.test` and `tests/supply_figures.test` hold the two scripts to made-up runs from `tests/cases/steps_cases.tcl`: steps with hand-computed delays, a bit that settles 3 ns after its level ends (it fails that step and leaves the next step its own delay), a bit that switches a level early, a glitch inside a level, the larger delay on an early and on a late step, two exact ties, a missing column, an unparsed line, an empty file, a file with a header only, a run that ends at 1.2 µs, levels with one row and with none, a run that starts late, and for `supply` a hand-computed average with triangular current pulses, an average below the static current, a short span and 64 operating points. A recorded `steps` run of the RC extraction at tt (`tests/cases/steps_tt_rc`, trimmed to 347 of its 1,898 rows with the same figures) gives 8.807 ns at step 10. `tests/cases/steps_late_bit.tcl` edits that recording so that d0 of step 10 (7 to 6) falls 3 ns into level 11, and the script then prints 100 ns for step 10 with its note.

## Extraction

The converter is signed off on Magic's extraction with wire resistance and capacitance (`parasitics = "rc"`). The encoder cell is signed off on its capacitance-only extraction (`parasitics = "c"`), because its rows are static and its currents tens of microamperes, and because its `encoder_sweep` run takes 2.6 times longer on the RC extraction. Every row of the converter, the encoder inside it included, is held on the RC extraction. Without the cell's wire resistance its bit-line low levels read 3 mV to 7 mV lower (0.1182 V against 0.1229 V at fs_hot_high, the sign-off of this tree against the one at cc99456), far inside the 0.3 V of the row. Its codes are the same, its settled sweeps again read no wrong level, and the latch's rising threshold on c4 lies within 1.8 mV of the RC one (1.72684 V against 1.72571 V at tt). The extracted converter holds 4,870 wire resistors (the RC extraction of the layout at cc99456). `[vars] parasitics` in `signoff/flash3.toml` names the converter's extraction, so `-D parasitics=c` gives the capacitance-only one for a comparison.

The simulator runs under the HSPICE compatibility mode that `signoff` sets for this kit. In that mode ngspice solves a full operating point at every point of a DC sweep, and the DC form of `ramp` took 14 minutes a run on the RC extraction of 0955a8c. A transient is solved as usual, so `ramp` is a transient. The ramp decks select the KLU solver with `.option klu`. The encoder bench keeps the default solver, because its DC sweep of the extracted encoder with KLU took 3.5 minutes at tt and had not ended after 11 minutes at ss_cold_low, against 5 s at ss_cold_low with the default solver.

At tt and 3.3 V the two extractions give these figures of `ramp`. The c row is the tt run of `make ramp-compare` at 41b3225 and the rc row the tt run of the sign-off at 323f80a (the decks are the same in both).

| Extraction | T1 | T2 | T3 | T4 | T5 | T6 | T7 (V) | DNL | INL (LSB) | Window (mV) |
|---|---|---|---|---|---|---|---|---|---|---|
| c | 1.04977 | 1.20182 | 1.36351 | 1.53036 | 1.68371 | 1.84325 | 1.99910 | 0.0496 | 0.0369 | 0.06 |
| rc | 1.04900 | 1.20003 | 1.36229 | 1.52989 | 1.68290 | 1.84257 | 1.99906 | 0.0532 | 0.0390 | 0.08 |

The resistance lowers every transition, by at most 1.79 mV (T2), and raises the DNL by 0.004 LSB. On a quasi-static ramp it acts through the drop of the comparators' crowbar current along the rails.

## Ramp bench against the DC sweep

`make ramp-compare` runs `ramp` and `ramp_dc` on the capacitance-only extraction at every corner at 3.3 V and 5 V and in samples 1 to 5 at tt, and `benches/flash3/ramp_compare.tcl` prints the differences, transient minus DC, in mV. The simulations below are from `taskset -c 5,6,7 make ramp-compare JOBS=3` at 41b3225, with the encoder before its keeper. With the keeper the DC sweep is ill-posed inside the hysteresis (Benches), and the comparison was not run again. Its table step stopped there on the extra run without mismatch that `signoff sim` adds to the transient samples, and the table was printed from the same folders by the script of a5ed16a. The DC sweep reads a transition to its 0.01 mV step, and the transient pass to its own time step, so differences up to 0.01 mV are the DC step.

| Run | T1 | T2 | T3 | T4 | T5 | T6 | T7 (mV) | Window DC | Window transient | Window (mV) | Within 0.05 mV |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ff_cold_high_vdd_3.3 | 0.003 | -0.006 | -0.000 | 0.001 | 0.005 | 0.002 | 0.004 | 0.040 | 0.048 | 0.008 | yes |
| ff_cold_high_vdd_5.0 | -0.007 | 0.004 | -0.000 | -0.005 | -0.008 | 0.005 | 0.005 | 0.240 | 0.232 | -0.008 | yes |
| fs_hot_high_vdd_3.3 | 0.003 | 0.005 | 0.005 | 0.001 | -0.003 | -0.008 | 0.000 | 0.130 | 0.129 | -0.001 | yes |
| fs_hot_high_vdd_5.0 | 0.003 | -0.003 | 0.004 | 0.006 | -0.001 | 0.004 | -0.004 | 0.540 | 0.539 | -0.001 | yes |
| sf_cold_low_vdd_3.3 | 0.003 | -0.004 | -0.005 | -0.007 | 0.000 | 0.001 | 0.003 | 0.040 | 0.031 | -0.009 | yes |
| sf_cold_low_vdd_5.0 | 0.003 | 0.005 | -0.005 | 0.005 | 0.005 | -0.005 | 0.005 | 0.210 | 0.222 | 0.012 | yes |
| ss_cold_low_vdd_3.3 | 0.003 | -0.004 | 0.001 | -0.006 | 0.004 | -0.006 | 0.006 | 0.030 | 0.021 | -0.009 | yes |
| ss_cold_low_vdd_5.0 | 0.003 | -0.005 | -0.001 | 0.005 | 0.004 | 0.002 | -0.005 | 0.190 | 0.192 | 0.002 | yes |
| ss_hot_low_vdd_3.3 | 0.003 | 0.005 | -0.008 | 0.005 | 0.002 | 0.003 | 0.005 | 0.110 | 0.112 | 0.002 | yes |
| ss_hot_low_vdd_5.0 | -0.003 | 0.004 | 0.005 | -0.005 | -0.001 | 0.003 | -0.001 | 0.500 | 0.506 | 0.006 | yes |
| tt_vdd_3.3 | 0.003 | -0.007 | 0.001 | 0.005 | 0.005 | -0.002 | 0.005 | 0.060 | 0.062 | 0.002 | yes |
| tt_vdd_5.0 | -0.001 | -0.005 | 0.005 | 0.003 | 0.005 | -0.001 | -0.005 | 0.320 | 0.322 | 0.002 | yes |
| tt_vdd_3.3_sample_1 | 0.003 | -0.007 | 0.001 | -0.005 | 0.005 | 0.001 | -0.000 | 0.070 | 0.062 | -0.008 | yes |
| tt_vdd_3.3_sample_2 | 0.003 | -0.000 | 0.005 | 0.005 | 0.002 | 0.001 | 0.007 | 0.060 | 0.069 | 0.009 | yes |
| tt_vdd_3.3_sample_3 | 0.003 | 0.002 | 0.002 | -0.005 | 0.005 | -0.005 | 0.004 | 0.080 | 0.072 | -0.008 | yes |
| tt_vdd_3.3_sample_4 | -0.007 | -0.002 | -0.006 | 0.005 | 0.005 | 0.005 | 0.006 | 0.070 | 0.072 | 0.002 | yes |
| tt_vdd_3.3_sample_5 | 0.003 | -0.002 | -0.009 | 0.005 | 0.005 | 0.000 | 0.004 | 0.060 | 0.062 | 0.002 | yes |

Every transition agrees within 0.009 mV (T3 of sample 5) and every window within 0.012 mV (sf_cold_low at 5 V), so the transient bench gives the DC sweep's answers on this extraction.

## Benches against the earlier decks

`make bench-compare OLD=e619261` holds `ramp`, `steps` and `supply` against their decks and figure scripts at e619261, which it copies into `build/bench_compare/old`. `signoff/flash3_compare.toml` names both sets as benches, and the target runs all six in one `signoff sim` at the six corners, at each corner's own supply and at 5 V, so that old and new decks share one RC extraction. Two extractions number the wire pieces differently, and the chatter at T7 then differs between them (Results). Six stretch rows of that file, which gate nothing, make the sim run the earlier benches at both supplies, as the specification's rows do for the benches of this tree. `benches/flash3/bench_compare.tcl` prints the differences, new minus old, and names every figure past the agreement asked: 0.05 mV for a transition and for `window_mv`, the same missing codes, reversals and glitches, 0.1 ns for `delay_ns` and 0.5% for `iavg_ma`. The post logs print six digits, so a transition reads to 0.01 mV. The script fails on a missing or garbled post log, a missing figure, a run that one of the six benches lacks or holds alone and an earlier average current of 0, and `tests/bench_compare.test` holds it to made-up folders with every figure at its limit and just past it, the largest differences in the first and in the last run, and each of those faults. The table below is from `make bench-compare JOBS=6` at 2830e86 (the decks of 69168ff).

| Run | T1 | T2 | T3 | T4 | T5 | T6 | T7 (mV) | Window (mV) | Missing codes | Reversals | Worst delay (ns) | Glitches | Average current (mA) | Agrees |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ff_cold_high | 0.010 | 0.030 | 0.010 | 0.010 | 0.000 | 0.000 | -0.100 | 0.000 | 0 to 0 | 0 to 0 | 5.706 to 5.704 (-0.002) | 0 to 0 | 0.42766 to 0.42788 (+0.051%) | no |
| ff_cold_high_vdd_5.0 | 0.010 | 0.010 | 0.000 | 0.000 | 0.000 | 0.000 | 0.030 | -0.020 | 0 to 0 | 0 to 0 | 3.939 to 3.940 (+0.001) | 0 to 0 | 1.10555 to 1.10686 (+0.118%) | yes |
| fs_hot_high | 0.010 | 0.000 | -0.010 | 0.000 | 0.000 | 0.010 | 0.000 | 0.000 | 0 to 0 | 0 to 0 | 8.564 to 8.569 (+0.005) | 0 to 0 | 0.32907 to 0.32898 (-0.028%) | yes |
| fs_hot_high_vdd_5.0 | 0.000 | 0.010 | -0.010 | 0.000 | 0.000 | 0.000 | 0.000 | -0.004 | 0 to 0 | 0 to 0 | 6.027 to 6.043 (+0.016) | 0 to 0 | 0.77379 to 0.77362 (-0.023%) | yes |
| sf_cold_low | 0.006 | -0.010 | 0.000 | 0.000 | 0.000 | 0.000 | 0.050 | 0.010 | 0 to 0 | 0 to 0 | 10.129 to 10.093 (-0.036) | 0 to 0 | 0.17387 to 0.17386 (-0.002%) | yes |
| sf_cold_low_vdd_5.0 | 0.000 | -0.010 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0 to 0 | 0 to 0 | 4.120 to 4.197 (+0.076) | 0 to 0 | 0.99704 to 0.99695 (-0.009%) | yes |
| ss_cold_low | 0.000 | -0.010 | 0.000 | 0.000 | -0.010 | -0.010 | 0.060 | 0.011 | 0 to 0 | 0 to 0 | 11.639 to 11.855 (+0.217) | 0 to 0 | 0.14629 to 0.14637 (+0.050%) | no |
| ss_cold_low_vdd_5.0 | 0.010 | 0.000 | 0.000 | 0.010 | 0.000 | 0.000 | 0.000 | 0.005 | 0 to 0 | 0 to 0 | 4.426 to 4.420 (-0.006) | 0 to 0 | 0.90942 to 0.91014 (+0.079%) | yes |
| ss_hot_low | 0.009 | 0.000 | 0.010 | 0.000 | 0.010 | 0.000 | 0.010 | -0.001 | 0 to 0 | 0 to 0 | 12.749 to 12.752 (+0.003) | 0 to 0 | 0.15994 to 0.15953 (-0.256%) | yes |
| ss_hot_low_vdd_5.0 | 0.000 | 0.000 | 0.010 | 0.000 | 0.000 | 0.000 | 0.000 | 0.002 | 0 to 0 | 0 to 0 | 6.288 to 6.300 (+0.012) | 0 to 0 | 0.69715 to 0.69621 (-0.134%) | yes |
| tt | -0.010 | 0.000 | 0.010 | 0.000 | 0.000 | 0.010 | -0.080 | 0.000 | 0 to 0 | 0 to 0 | 8.806 to 8.706 (-0.101) | 0 to 0 | 0.25783 to 0.25788 (+0.020%) | no |
| tt_vdd_5.0 | -0.010 | 0.010 | 0.000 | 0.000 | 0.000 | 0.000 | -0.240 | -0.008 | 0 to 0 | 0 to 0 | 4.661 to 4.667 (+0.006) | 0 to 0 | 0.88257 to 0.88254 (-0.003%) | no |

Every code count, every glitch count, every window and every average current agrees. Three kinds of figure do not.

**T7 in four runs.** The finest pass of T7 leaves code 6 at the same input in both decks, within 0.011 mV in all four runs. T7 is where code 7 first settles, and on the RC extraction of the encoder before its keeper the code could pass through a window of code 0 of 0.05 mV to 0.3 mV, or chatter between 0 and 7, before it did (Design review findings, E1). Whether it did so depended on the run and not on the deck. A probe ran one 0.01 mV/µs pass over T7 at tt on the RC extraction of a `signoff sim` at e619261, from operating points 0.1, 0.2, 0.3, 0.5 and 0.75 mV below 1.99898 V, and found the code-0 window from 0.2 mV and from 0.75 mV (where the old fine pass started) and not from the other three.

| Run | Leaves code 6, old (V) | Leaves code 6, new (V) | T7 old (V) | T7 new (V) |
|---|---|---|---|---|
| tt | 1.998983 | 1.998984 | 1.99906 | 1.99898 |
| ff_cold_high | 2.176193 | 2.176197 | 2.17630 | 2.17620 |
| ss_cold_low | 1.664673 | 1.664677 | 1.66467 | 1.66473 |
| tt_vdd_5.0 | 3.327829 | 3.327840 | 3.32811 | 3.32787 |

**The worst delay at ss_cold_low and at tt.** The staircase levels sit on code centres computed from each deck's own transitions, and the delay of the slowest step is steep in where its levels sit: at ss_cold_low step 10 (code 7 to 6, 49 mV of overdrive) it moves by about 0.6 ns for each millivolt. The old ramp placed the transitions up to 2.57 mV from the `ramp` bench's T_k and the new one up to 0.78 mV (Benches). A probe set the seven transitions of the `steps` deck of 6d19378 to the `ramp` bench's T_k of the same extraction, in place of its seven `meas` lines, on the extraction of the earlier `make bench-compare` at 6d19378:

| Corner | Old deck (ns) | New deck (ns) | Levels on the `ramp` bench's T_k (ns) |
|---|---|---|---|
| tt | 8.807 | 8.706 | 8.669 |
| ss_cold_low | 11.639 | 11.855 | 11.702 |
| ss_hot_low | 12.749 | 12.753 | 12.720 |
| ff_cold_high | 5.706 | 5.704 | 5.705 |
| sf_cold_low | 10.129 | 10.093 | 10.018 |
| fs_hot_high | 8.564 | 8.569 | 8.523 |

Neither deck puts its levels exactly on the transitions, and both lie within 0.16 ns of the probe. The new delays lie at or above the probe's at every corner, because the new thresholds lie above T_k but for two that lie less than 0.13 mV below, and the old ones lie on both sides of it. Row 5 holds the worst delay under 50 ns, and it stays at ss_hot_low, 12.75 ns, with both decks.

**switching_ua**, which no row reads, moved by up to 0.76 µA (ss_cold_low at 5 V), because levels 8 and 56 of `supply` sit on T1 and T7 as each deck finds them, where the current of the comparator in its balanced state peaks (Results). With the new decks the average current lies below the static current in six of the twelve runs.

The old decks are therefore replaced, and they stay at e619261 for this target.

The time steps of the new `supply` staircase (20 ns) were checked against a run with a step ten times smaller, `signoff sim signoff/flash3.toml supply --corner tt --samples 0 --at tmax=2n` with the decks of 6d19378. It gave `iavg_ma` of 0.257828 mA at 3.3 V and 0.882546 mA at 5 V, against 0.257883 mA and 0.882538 mA with the 20 ns step in `make bench-compare`, on another extraction of the same layout. The `steps` staircase keeps its 1 ns step, because its delays move with the step (Results).

## Results

Every row of the specification and every project row is met on the RC extraction at every corner, rows 1 to 4 also in all 40 mismatch samples, and both window goals are met. The figures below are from the sign-off that `make signoff CONFIGS=signoff/flash3.toml` ran at cc99456, whose reports are kept in `doc/flash3_run`. The ramp figures were tabled by `make ramp-table` and the staircase figures by `make staircase-table` on its output folder.

| Corner | T1 | T2 | T3 | T4 | T5 | T6 | T7 (V) | LSB (mV) | DNL | INL (LSB) | Span (V) | Window (mV) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.0491 | 1.2002 | 1.3625 | 1.5301 | 1.6831 | 1.8427 | 1.9991 | 159.1 | 0.053 | 0.040 | 0.950 | 0.00 |
| ss_cold_low | 1.0798 | 1.1737 | 1.2730 | 1.3753 | 1.4690 | 1.5673 | 1.6647 | 97.8 | 0.047 | 0.036 | 0.585 | 0.00 |
| ss_hot_low | 0.9619 | 1.1127 | 1.2695 | 1.4289 | 1.5730 | 1.7210 | 1.8632 | 150.9 | 0.057 | 0.068 | 0.901 | 0.00 |
| ff_cold_high | 1.1076 | 1.2712 | 1.4529 | 1.6437 | 1.8180 | 1.9993 | 2.1763 | 179.6 | 0.089 | 0.045 | 1.069 | 0.00 |
| sf_cold_low | 0.9577 | 1.0587 | 1.1665 | 1.2780 | 1.3803 | 1.4875 | 1.5938 | 106.4 | 0.051 | 0.032 | 0.636 | 0.00 |
| fs_hot_high | 1.1237 | 1.3384 | 1.5679 | 1.8034 | 2.0166 | 2.2370 | 2.4499 | 222.3 | 0.059 | 0.056 | 1.326 | 0.00 |

No corner has a missing code or a reversal, and no corner has a window of a wrong code. The staircases of the row `wrong_codes` read only k - 1 and k across every transition at every corner. In the 40 mismatch samples at tt the worst DNL is 0.156 LSB (sample 32), the worst INL 0.114 LSB (sample 14), the least span 0.942 V (sample 9) and the widest window 0.05 mV (sample 23), again with no missing code and no reversal. That window is a single point of the finest pass at T2 that fell inside the latch's regenerative edge and read code 3 for about a nanosecond, and samples run no staircase.

| Row | Limit | Worst | Where |
|---|---|---|---|
| 1, missing codes | at most 0 | 0 | every corner and sample |
| 1, reversals | at most 0 | 0 | every corner and sample |
| 2, DNL | at most 0.5 LSB | 0.089 LSB | ff_cold_high |
| 2, DNL in 40 samples | at most 0.5 LSB | 0.156 LSB | tt, sample 32 |
| 3, INL | at most 0.5 LSB | 0.068 LSB | ss_hot_low |
| 4, span | at least 0.5 V | 0.585 V | ss_cold_low |
| 5, delay | at most 50 ns | 14.41 ns | ss_hot_low, step 10 |
| 6, supply current | at most 2 mA | 0.428 mA | ff_cold_high |
| project, `wrong_codes` | at most 0 levels | 0 | every corner |
| project, `encoder_wrong_codes` | at most 0 levels | 0 | every corner |
| project, `encoder_codes` | at most 0 codes | 0 | every corner |
| project, `encoder_bitline_low` | at most 0.3 V | 0.1229 V | fs_hot_high |
| goal, window | at most 0.5 mV | 0.00 mV | every corner |
| goal, window in 40 samples | at most 0.5 mV | 0.05 mV | tt, sample 23 |

At 5 V (stretch rows, which gate nothing) every corner and each of the 10 samples at tt has all eight codes in order, with a worst DNL of 0.136 LSB (ff_cold_high and sf_cold_low), a worst INL of 0.072 LSB (sf_cold_low) and a least span of 1.879 V (ss_cold_low). T7 lies between 3.16 V and 3.55 V there, and no run has a window of a wrong code.

| Run | Worst delay (ns) | Step | Glitches | Average current (mA) | Static current (mA) | Switching (µA) |
|---|---|---|---|---|---|---|
| tt | 10.20 | 10 | 1 | 0.2579 | 0.2586 | -0.659 |
| ss_cold_low | 13.55 | 10 | 2 | 0.1465 | 0.1466 | -0.070 |
| ss_hot_low | 14.41 | 10 | 1 | 0.1597 | 0.1596 | 0.059 |
| ff_cold_high | 7.19 | 10 | 2 | 0.4279 | 0.4279 | 0.069 |
| sf_cold_low | 11.58 | 10 | 2 | 0.1740 | 0.1738 | 0.164 |
| fs_hot_high | 9.95 | 10 | 1 | 0.3291 | 0.3288 | 0.284 |
| tt_vdd_5.0 | 6.00 | 10 | 1 | 0.8825 | 0.8821 | 0.397 |
| ss_cold_low_vdd_5.0 | 5.79 | 10 | 1 | 0.9096 | 0.9109 | -1.319 |
| ss_hot_low_vdd_5.0 | 7.56 | 10 | 0 | 0.6962 | 0.6956 | 0.629 |
| ff_cold_high_vdd_5.0 | 5.11 | 10 | 1 | 1.1066 | 1.1067 | -0.075 |
| sf_cold_low_vdd_5.0 | 5.38 | 10 | 1 | 0.9961 | 0.9960 | 0.089 |
| fs_hot_high_vdd_5.0 | 7.04 | 10 | 0 | 0.7735 | 0.7729 | 0.627 |

Every step of every run ends its level on the expected code. The glitches are on the two full-scale steps, level 8 (code 7 to 0) and level 9 (code 0 to 7), where all seven latches flip within a few nanoseconds of each other, and one output crosses VDD/2 more often than the change needs before the level's delay ends. No other level has a glitch. The slowest step is step 10 (code 7 to 6) at every corner, where the input falls from the centre of code 7 to that of code 6 and comparator 7, with its single n finger in the balancing stage, pulls c_7 down. The delay is longest at ss_hot_low (14.41 ns), under a third of the 50 ns limit, and shorter at 5 V, where the LSB and with it the overdrive of every step is about twice as large. The supply current is almost all crowbar current of the comparators whose thresholds lie near the input, so it follows the transitions and the supply. It is largest at ff_cold_high (0.428 mA at 3.6 V and 1.106 mA at 5 V).

`switching_ua` compares the two current methods of the `supply` run. The staircase crosses the seven transitions once, and each code change charges from VDD the node c_k of its comparator with the gate it drives (about 12 fF of wiring in the extraction and an estimated 10 fF of device capacitance), one output with its 20 fF load, and a word and a bit line of the encoder (about 6 fF each). About 60 fF at VDD for each of the 7 changes over 6.5 µs is C·V·f = 7 × 60 fF × 3.3 V / 6.5 µs = 0.21 µA at 3.3 V and 0.32 µA at 5 V. The measured differences, -1.32 µA to 0.63 µA, are of that size. The average lies below the static mean at four of the twelve runs (by 1.32 µA, 0.15%, at ss_cold_low at 5 V), so `iavg_ma` does not lie above `istatic_ma` at every corner. The levels step by LSB/8 from T1 - 1 LSB, so levels 8 and 56 sit exactly at T1 and T7 of the run, and levels 16 to 48 within a few millivolts of the inner transitions. At such a level the operating point is the comparator near its balanced state, at its peak crowbar current, and the transient, arriving from one side, does not reach it within 100 ns. In the sign-off at b2f1c07, before the keeper, level 56 (T7) at ss_cold_low drew 179.2 µA as an operating point and 150.5 µA on average in the transient, and level 48 (1.5673 V, where the ramp bench put T6) 239.9 µA against 214.4 µA. These two levels alone took 0.83 µA from the average, more than the switching charge adds, and every level further from a transition drew in its last 50 ns the current of its operating point within 0.1 µA. Under the kit's mode an operating point near a transition can also land inside the hysteresis of a latch. Row 6 is met by a factor of 4.7 either way.

The time steps of both staircases were checked once against runs with a step ten times smaller, made at tt on the RC extraction by `signoff sim signoff/flash3.toml steps --corner tt --at tmax=0.1n` and `signoff sim signoff/flash3.toml supply --corner tt --at tmax=0.5n` with the decks of b2f1c07. The worst delay was 8.842 ns at 3.3 V and 5.005 ns at 5 V with the 0.1 ns step, against 8.807 ns and 4.660 ns in the sign-off, and no step delay moved by more than 0.36 ns (step 1 at 3.3 V). `iavg_ma` was 0.257815 mA and 0.882518 mA with the 0.5 ns step, against 0.257831 mA and 0.882566 mA with the bench's 5 ns step.

No corner at either supply has a window of a wrong code, and the settled staircases read only k - 1 and k. Wrong codes inside a transition, and their cause, are described in the design review (Design review findings, E1).

The flash3 datasheet gives the figures of one sign-off: the margin of every row, the transitions, delay and supply current at every corner at both supplies, the spread over the mismatch samples, the area and plots of the transfer curve and of DNL and INL at tt. `make datasheet` writes it from a copy of that sign-off's reports, and its first line names the commit and date of the sign-off.

## Monte Carlo

Row 2 asks a best-fit DNL within 0.5 LSB in 90% of Monte Carlo runs, and sign-off holds all 40 fixed-seed samples at tt. `make mc500` runs `ramp` in 500 samples at tt and at ss_cold_low, the corner with the smallest LSB, and `tools/views/mc500.tcl` writes the flash3 Monte Carlo report (`doc/flash3_mc500.md`) with a DNL histogram. The committed report comes from the two `signoff sim` commands that the target runs, made in a clone at b626d4c under `taskset -c 2-7` with `-j 6` (55 min for tt and 59 min for ss_cold_low, with `.ci/run` and the crossings on the other cores). That was the encoder before its keeper, and the report has not been made again since. Every one of the 500 samples met every ramp row and the window goal at both corners. The worst DNL was 0.206 LSB at tt and 0.350 LSB at ss_cold_low, both in sample 199, and the least span at ss_cold_low 0.573 V (sample 71).

The report also predicts σ(T_k) at tt from the 40-sample σ(Vm) of the nine extracted fit inverters (tiq block description, Mismatch) with a square-law model of threshold mismatch scaled to each quantizer's finger counts. The fit fixes only r·An² + Ap² (18.92 mV·µm as a root), which sets every prediction. All seven comparators lie within 0.97 to 1.08 of the prediction, against the 30% asked.

## Corner crossings

Before the corners count as closed, the specification asks that the shortest bench run once at every crossing of its ranges. For `flash3` these are the 20 combinations of process (tt, ss, ff, sf, fs), supply (3.0 V, 3.6 V) and temperature (-40 °C, 125 °C), each with the passives of its process in the limits (high at ss and sf, low at ff and fs, typical at tt), and the 8 combinations of ss and ff with the passives flipped. Five of the 28 are corners of the limits already (ss_cold_low, ss_hot_low, ff_cold_high, sf_cold_low and fs_hot_high). `signoff/flash3_crossings.toml` includes the locked limits and adds the other 23 as corners named by process, supply and temperature, such as `tt_3v0_m40`, `sf_3v6_125` and `ff_3v0_m40_flipped`. It holds the converter on its RC extraction and the `ramp` bench as `signoff/flash3.toml` does.

`make crossings` runs `ramp` with one `signoff sim` for each supply, on the 14 crossings of that supply, `JOBS` runs at a time:

    signoff sim signoff/flash3_crossings.toml ramp --corner CROSSINGS --samples 0 --at vdd=3.0 -j JOBS --out build/crossings/vdd_3.0

`--at vdd` puts every row at the crossing's own supply, so each crossing runs once, and the 5 V runs of the stretch rows are left out. `--samples 0` leaves out the mismatch rows. `build/crossings/run.txt` records the commit, both commands, the core count and the elapsed seconds, and `tools/views/crossings.tcl` then writes `doc/flash3_crossings.md` from the runs. Its first line names the commit and the commands. For each crossing it gives rows 1 to 4 and `window_mv` with their margins, positive inside the limit, against the locked limits and the window goal of `signoff/flash3.toml`, both read from those files. It also gives the worst crossing of each figure, whether every crossing meets every row, and the run time. `signoff sim` exits with 1 when a row is missed, and the target then writes the report before it fails. The target is not part of `make` or of CI.

The script fails on a run without `post.log` or without one of the six figures, a run at a supply other than its corner's, a corner that the configuration lacks, a crossing run twice, a folder without runs, and a missing or garbled `run.txt`. `tests/crossings.test` holds it to hand-made run folders: figures at, just inside and just past every limit, a miss of 0.0001 LSB that the table rounds to a margin of -0.000, unequal figures with every worst on the first and on the last crossing, a tie, a note, and each failure above. It also checks that every crossing has exactly one corner with the right passives and that the two lists of the target hold exactly those corners.

All 28 crossings were run, with the encoder before its keeper, by `taskset -c 7 make crossings JOBS=1` in a clone at e6c0682, in 21 min 4 s on one core, and the flash3 corner crossings report (`doc/flash3_crossings.md`) holds every figure with its margin. Every crossing meets rows 1 to 4 and the window goal. The least margin is that of row 4 at ss_cold_low, 0.585 V against 0.5 V, the corner that the limits keep for it, and the widest window is 0.24 mV at ff, 3.6 V, 125 °C, a crossing that is no corner of the limits.

The res and cap corners select only the kit's resistor and capacitor models. The extracted converter holds plain wire resistors and capacitors (Extraction), which no corner scales, so every flipped crossing gave the figures of its unflipped one to all six printed digits. The limits pair the slow corners with high wire resistance and capacitance, and `signoff` does not carry that pairing into the extracted wiring, so `signoff/pending` holds a row for it that begins with 'tool:'. What stands in is the comparison of the two extractions (Extraction): all of the wire resistance moves a transition by at most 1.79 mV and the DNL by 0.004 LSB at tt, so a wire corner of a few tens of percent moves them by a fraction of that.

## Verilog model

`blocks/flash3/flash3.v` is a behavioural model of the converter for digital simulation. Module `flash3` has the ports of the netlist in the same order (Ports). VDD and VSS are declared only when `USE_POWER_PINS` is defined, and VIN is a `real` port that carries the input in volts, so the model must be compiled in SystemVerilog mode (`iverilog -g2012`).

| Parameter | Unit | Taken from |
|---|---|---|
| T1..T7 | V | `t1_v`..`t7_v` of the `ramp` run at tt |
| DELAY_NS | ns | the largest `delay_ns` of the six `steps` runs at 3.3 V, the worst case of row 5 |

The code on D2 D1 D0 is the number of transitions at or below VIN. Every change of VIN re-evaluates the code, and the outputs take the new code DELAY_NS later, so an input pulse shorter than the delay still reaches the outputs. The outputs are unknown for the first DELAY_NS of a simulation. The model ignores the supply, the corner, the temperature and mismatch, and it has no hysteresis: its transitions are those of a rising input, and the encoder's latches switch about 0.6 mV lower on a falling one. The committed model is written from the sign-off at cc99456 (Results), whose reports are kept in `doc/flash3_run`, and carries T1 = 1.04908 V to T7 = 1.9991 V and a delay of 14.4068 ns (ss_hot_low).

`make verilog` copies the reports of a sign-off (`build/signoff/flash3`, or the folder given as `SIGNOFF_FOLDER`) into `doc/flash3_run` with `tools/views/snapshot.tcl`, and `tools/views/verilog.tcl` writes the model from that snapshot. The sign-off must have been made by `make signoff`, which writes the `run.txt` that names its commit and date. The first line of the model names both. The script fails if `run.txt` names no clean commit or no date, if a transition is missing or the seven do not rise, if a corner has no delay, or if a report holds a line that is not a figure.

`tests/flash3_verilog.test` runs the script on a hand-made snapshot and on faulty copies of it, and runs an Icarus testbench against the committed model. The testbench expects the transitions and delay of the committed model. It drives a rising and a falling ramp from 0.1·VDD to 0.9·VDD in 0.5 mV steps, each transition and a point 1 µV below it, and the staircase of `steps` through the code centres, and compares 10,593 codes, each read 1 ns after the delay. On each of the 16 staircase steps the outputs must hold until 1 ps before the delay and show the new code 1 ps after it. Copies of the model with T4 1 mV higher or T7 1 mV lower give wrong codes, and copies with the delay 2 ps longer or shorter fail every step.

## Faults

| Fault | Planted by | Caught by |
|---|---|---|
| quantizer of comparator 4 at (4, 1) in place of (2, 1) | `tests/faults/comparator4_quantizer_pfet.patch` on `comparators.csv` | `spec:missing_codes` |
| output of comparator 4 strapped to VSS | `tests/faults/comparator4_output_short.patch` on `tile.tcl` | `lvs` |
| every ROM row one word low | `tests/faults/rom_word_offset.patch` on `table.tcl` | `spec:encoder_codes` |

Each is built with `make flash3-build`. With the quantizer of comparator 4 at (4, 1), comparators 4 and 5 switch within a few millivolts, and code 4 never settles. In between, word lines 3 and 5 are both active, and their OR gives code 7. A `signoff sim` of the DC sweep that is now `ramp_dc`, at tt on the extracted layout of a patched copy of 0955a8c, held code 7 for 3.9 mV and gave one missing code, one reversal and a DNL of 1.81 LSB.

No fault of the specification aims at rows 5 and 6. The rule that a step fails when its code is wrong at the end of its level is held by the figure tests of `steps` (Benches), one of which runs a recorded waveform of the extracted converter with one bit made late.

## Sign-off time

The two rows of settled codes added runs to the sign-off. `make signoff CONFIGS=signoff/flash3.toml` at cc99456 took 925 s for the spec rows and 121 s for the faults on eight cores. The `run.sp` of its tt folders, run again by hand on one core each (`OMP_NUM_THREADS=1`, cores 5 to 7 at once, nothing else simulating), took 23.6 s for `ramp` at tt, 39.2 s for the same run with its staircases (`tt_staircase_1`, a run of the row `wrong_codes`) and 602 s for `encoder_sweep` at tt on the RC extraction of the cell, whose seven ramps of c_k over 0 .. VDD in 0.09 mV steps are nearly all of its time. On this machine `.ci/run` at 7993883 then took 75 min 6 s on two cores (flash3 spec 3,321 s), against 17 minutes before the two rows, and its tiq sign-off took 52 s against 27 s, so the machine ran at about half its earlier speed. The encoder cell is therefore signed off on its capacitance-only extraction (Extraction), on which `encoder_sweep` at tt took 236 s, the same way. Six `encoder_sweep` runs and six staircase runs then add about 27 minutes of processor time to the sign-off. The timings below were made before the keeper.

The three staircase and ramp benches were timed side by side with the decks of e619261. The `run.sp` of each tt folder of a `make bench-compare` run at 791ff89, with the decks of 6d19378, was run again with its `.spiceinit`, old and new at once on cores 4 and 5, three times, swapping the cores each time, on an otherwise idle machine.

| Bench | e619261 (s) | 6d19378 (s) | New against old |
|---|---|---|---|
| `ramp` | 16.43, 16.79, 17.11 | 8.07, 7.59, 7.57 | 0.46 |
| `steps` | 12.79, 13.83, 13.81 | 11.51, 11.77, 11.18 | 0.85 |
| `supply` | 17.09, 17.00, 15.21 | 11.55, 10.23, 10.13 | 0.65 |

In the new `ramp` run at tt the coarse pass took 1.75 s of analysis (1,080 Newton iterations) and the 21 passes around the transitions 6.2 s (3,277 iterations), of which the operating points at their starts took about a fifth. The aim was a run of at most 20 s where the old deck took 47 s, a ratio of 0.43, and 0.46 falls just short of it. Widening pass 1 by 0.5 mV in place of 1 mV, or a coarse step of 20 mV, each saved about 0.3 s in side-by-side runs with an earlier form of this deck, within the spread of the timings, and neither was kept. In `steps` the ramp took 1.45 s and the staircase 8.5 s (6,218 iterations, against 6,226 with the old deck). The staircase keeps its 1 ns step over 1.7 µs, so `steps` stays at 0.85 of its old time, short of the aim of 25 s of 35 s to 42 s (0.6 to 0.7). In `supply` the staircase at a 20 ns step took 4.3 s (3,131 iterations, against 4,826 at 5 ns) and the 65 operating points 2.6 s.

On the same two cores, one run after the other, `.ci/run` on a clean clone took 9 min 52 s at 69168ff against 17 min 14 s at e619261, and the flash3 `spec` check 438 s against 833 s. The earlier runs in the table below were made when one run of the old `ramp` deck took 32 s to 47 s, against 16.8 s in the timings above.

| Run | Cores | Wall time | Processor time |
|---|---|---|---|
| `make bench-compare JOBS=6` (one `signoff sim` of six benches, 72 runs and one RC extraction) at 2830e86 under `taskset -c 2-7` | 6 | 2 min 57 s | 16.6 min |
| `.ci/run` on a clean clone at 69168ff, empty HOME, under `taskset -c 0,1`, nothing else simulating (flash3: spec 438 s, faults 77 s; tiq: spec 26 s, faults 9 s) | 2 | 9 min 52 s | |
| `.ci/run` on a clean clone at e619261, the same way, right after it (flash3: spec 833 s, faults 121 s; tiq: spec 24 s, faults 8 s) | 2 | 17 min 14 s | |
| one `ramp` run at tt and 3.3 V on the capacitance-only extraction, ngspice alone | 1 | 10.1 s | |
| one `ramp` run at tt and 3.3 V on the RC extraction, ngspice alone | 1 | 32.1 s | |
| one `steps` run at tt and 3.3 V on the RC extraction, ngspice alone | 1 | 36.3 s | |
| one `steps` run at ss_hot_low, the same | 1 | 39.6 s | |
| one `supply` run at tt and 3.3 V on the RC extraction, ngspice alone | 1 | 34.2 s | |
| one `supply` run at ff_cold_high, the same | 1 | 42.5 s | |
| one `signoff sim` of `ramp` at ss_3v0_m40_flipped, its RC extraction included, on core 7 | 1 | 48 s | |
| `make crossings JOBS=1` (28 `ramp` runs and two RC extractions) in a clone at e6c0682 under `taskset -c 7`, with the 500-sample Monte Carlo on six other cores | 1 | 21 min 4 s | |
| `.ci/run` on a clean clone at b626d4c under `taskset -c 0,1`, with the 500-sample Monte Carlo on six other cores (flash3: spec 1,831 s, faults 247 s) | 2 | 36 min 51 s | |
| `signoff run signoff/flash3.toml -j 5` at b2f1c07 under `taskset -c 2-6`, with `.ci/run` on cores 0 and 1 (spec 1,317 s, faults 314 s) | 5 | 27 min 13 s | |
| `make` (build, then both sign-offs) at 9f0963d under `taskset -c 2-7`, with `.ci/run` on cores 0 and 1 (flash3: spec 649 s, faults 105 s) | 6 | 13 min 12 s | |
| `.ci/run` on a clean clone at cff1ae8 under `taskset -c 0,1`, with `make` at 9f0963d on the other six cores from its 28th minute (flash3: spec 2,187 s, faults 199 s) | 2 | 42 min 26 s | |
| `signoff run signoff/flash3.toml -j 3` at 323f80a under `taskset -c 5,6,7` | 3 | 17 min 48 s | 45.9 min |
| the same, scaled to two cores | 2 | about 27 min | |
| `signoff run signoff/flash3.toml -j 3` at b9653d7 under `taskset -c 5,6,7` | 3 | 16 min 21 s | 41.1 min |
| `.ci/run` on a clean clone at 0955a8c (DC `ramp` on the capacitance-only extraction), under `taskset -c 0,1` | 2 | 48 min 16 s | 87.5 min |
| `.ci/run` on a clean clone at 2676d5b, empty HOME, under `taskset -c 0,1` (flash3: spec 1,340 s, faults 193 s; tiq: spec 50 s, faults 12 s) | 2 | 27 min 47 s | |
| `.ci/run` on a clean clone at 7201a8d (same code as 2676d5b), empty HOME, under `taskset -c 0,1` (flash3: spec 2,114 s, faults 351 s; tiq: spec 44 s, faults 11 s) | 2 | 43 min 14 s | |

The two single runs were timed by running the `run.sp` of a run folder (of `signoff sim` for c and of the sign-off for rc) again with its `.spiceinit`, each on its own core (cores 5 and 6) at the same time. Both use KLU. The four staircase runs were timed in the same way at once on cores 2 to 5 from the run folders of the sign-off at b2f1c07. In a second run of the two tt folders with `rusage` after each analysis, `steps` took 4.7 s of analysis time in its quasi-static ramp and 14.6 s in the 1.7 µs staircase at a 1 ns step, and `supply` 4.4 s in the ramp, 12.0 s in the 6.5 µs staircase at a 5 ns step and 4.7 s in its 65 operating points. The rest of each run, about 15 s, goes to reading the kit's models and the netlist. The 24 staircase runs (6 corners at 3.3 V and at 5 V for each bench) add about 15 minutes of processor time to the 68 `ramp` runs. Before them, nearly all of the flash3 time went to the 68 `ramp` runs: 6 corners and 40 samples at 3.3 V, 6 corners and 10 samples at 5 V, and 6 for the pfet fault. In the three-core sign-off above the spec rows took 14.4 minutes and the faults 3.4 minutes. The two-core figure assumes that the work divides evenly over the cores. `.ci/run` at 2676d5b took 27 min 47 s on two cores, of which the flash3 spec check took 22 min 20 s and its faults 3 min 13 s. A second `.ci/run` of the same code at 7201a8d, with no other simulation on the machine, took 43 min 14 s, with 35 min 14 s in the flash3 spec check, so the speed of this machine varied by a factor of about 1.6 between the two. Both are more than the 20 minutes that the change to transient benches aimed at. A `ramp` run on the RC extraction takes 32 s, where the probe that led to the transient bench gave 6.7 s for the coarse pass alone. On this machine the coarse pass took 15.5 s (6,314 Newton iterations, the probe's count, about 2.5 ms an iteration with KLU and 48 s without it, each alone on one core) and the seven fine passes about 11 s. The passes and their steps are those of the bench, and the 62 runs of the rows are those of the limits, so nothing in the sign-off was shortened to meet the time.
