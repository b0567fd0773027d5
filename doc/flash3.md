# flash3 converter

`flash3` is a 3-bit flash converter on the 3.3 V devices. Seven threshold-inverter comparators compare the input VIN with seven switching thresholds from 1.05 V to 2.00 V at tt, and the encoder cell `flash3_encoder` turns their thermometer code into the binary code D2 D1 D0. Comparator k is two identical inverters in series. The quantizer turns VIN into t_k, which is high below threshold k, and the balancing stage turns t_k into c_k, which is high above it. Because the balancing stage has the quantizer's own threshold, the comparator switches where the quantizer does, and no second threshold needs correcting. Only c_k leaves the comparator (Design review of the radixquant plan, R1). The encoder is described in its own document (flash3 encoder).

Every device is a leaf finger of the `tiq` block (`nfet_g5v0d10v5` or `pfet_g5v0d10v5`, W = 1 µm, L = 1 µm). The converter holds 98 device lines in its schematic, 28 in the comparators and 70 in the encoder.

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

`blocks/flash3/tile.tcl`, run in Magic by `make flash3-build`, draws the comparators and the encoder and writes `build/flash3/flash3.gds`. The comparators stand in a column of seven rows of the tiq inverter height (4.76 µm), one comparator a row, with every second row mirrored so that facing rows share a rail and an n-well. Comparator k sits in row k - 1, level with the encoder slice that takes c_k, so every c_k runs straight across on metal 1 to its metal 2 track in the encoder.

| Item | Layout |
|---|---|
| comparator k | cell `flash3_comparator<k>`: quantizer `tiq_inv_<Np>_<Nn>` at the left, balancing stage one gate margin (1.2 µm) to its right, t_k on metal 1 between them |
| VIN | metal 2 track left of the column, with a via and a metal 1 stub into every quantizer input |
| VDD, VSS | metal 2 buses left of the column and the encoder's own buses, joined by every rail of the column |
| c_k, t_k, r_k | labelled in the top cell so that benches can probe them |
| D2..D0 | metal 1 pads over the encoder's output straps |

The cell measures 115.92 µm by 38.45 µm (4457.1 µm², the stretch limit is 20,000 µm²). The widest comparator (k = 7, twenty p fingers a stage) sets the width of the column, so the c_k wires of the narrow comparators are up to 65 µm long. At DC that length costs nothing.

## Benches

The benches are ngspice decks under `benches/flash3/`. The input is driven through 1 kΩ and each output drives 20 fF.

| Bench | Stimulus | Figures |
|---|---|---|
| `ramp` | a DC sweep from 0.1·VDD to 0.9·VDD in 1 mV steps, then a 0.01 mV sweep over 2 mV around each transition | `missing_codes`, `code_reversals`, `dnl_lsb`, `inl_lsb`, `span_v`, `window_mv`, `t1_v`..`t7_v`, `lsb_mv`, signed `dnl_1`..`dnl_6` and `inl_1`..`inl_7` |
| `slow_ramp` | a DC pass, then a 0.1 V/µs transient ramp from T1 - 1 LSB to T7 + 1 LSB of that pass | the same figures |

Each fine sweep of `ramp` is centred on the 1 mV step in which r_k, the restoring inverter at the head of word line k, crosses VDD/2. The code changes in that step, so each transition lies near the middle of its fine sweep. In the 62 `ramp` runs of the sign-off at 0955a8c (Results), no transition lay more than 0.45 mV from the centre, so each was read at 0.01 mV for at least 0.55 mV on each side. c_k is no guide at 5 V, where it crosses VDD/2 up to 0.7 mV past the transition because the restoring inverter's threshold lies well below VDD/2.

`benches/flash3/ramp_figures.tcl` computes the figures of both benches from their data files. The code of a point is D2 D1 D0, each bit read against half of that point's supply. A code counts once it holds for 1 mV of input (10 ns on the transient ramp), and T_k is the first input at which the counted code is at least k, so a missing code gives two equal transitions and a DNL of -1. The best-fit line T_k = a + b·k gives LSB = b, DNL_k = (T_(k+1) - T_k)/b - 1 and INL_k = (T_k - a - b·k)/b, and `dnl_lsb` and `inl_lsb` are the largest magnitudes. `code_reversals` counts falls of the counted code on the rising input. `window_mv` is the widest run of any code other than k - 1 and k between the midpoints of T_k and its neighbours. If a transition never comes, the script prints 99 for DNL and INL and 0 for the span, and a `note:` line that names the code.

`tests/ramp_figures.test` holds the script to hand-made sweeps (a missing code, a reversal, wrong-code runs of 1.1 mV and 0.9 mV, transitions above 2.8 V at 5 V, unequal DNL values in both orders, a missing column, an unparsed line, a missing fine sweep), to a recorded sweep of the decoder that the review rejected (R1), and to a hand fit of seven printed transitions. On that R1 recording the script reports five reversals, a DNL of 1.004 LSB and a `window_mv` of 12.54 mV. The hand fit agrees with the script to 1e-3 LSB.

`slow_ramp` runs outside sign-off. `tests/slow_ramp.test` runs it and `ramp` on the schematic at tt and compares the transitions. Six lie within 2 mV, and T1 of the transient ramp lies 2.25 mV above T1 of the DC sweep, because comparator 1, with a single p finger in its balancing stage, lags the ramp by about 22 ns. That comparison is a listed miss of the test.

## Extraction

The converter is signed off on Magic's extraction with wire capacitance (`parasitics = "c"`), and the encoder cell alone with resistance as well. The simulator runs under the HSPICE compatibility mode that `signoff` sets for this kit, and in that mode ngspice solves every point of a DC sweep from a fresh operating point, about 30 Newton iterations a point. With the 4,198 wire resistors of the RC extraction, one `ramp` run at tt took 14 minutes on one core (signoff sim with `parasitics = "rc"`), against about one minute with capacitance only, so the 68 runs of a sign-off could not fit in CI. At DC the capacitance changes nothing, and the resistance acts only through the drop of the comparators' crowbar current along the rails.

That drop was measured once at tt with both extractions of the layout of 0955a8c, by `signoff sim` of the `ramp` bench at 3.3 V, the rc run with a copy of `signoff/flash3.toml` whose converter has `parasitics = "rc"`:

| Extraction | T1 | T2 | T3 | T4 | T5 | T6 | T7 (V) | DNL | INL (LSB) | Window (mV) |
|---|---|---|---|---|---|---|---|---|---|---|
| c | 1.04977 | 1.20183 | 1.36351 | 1.53036 | 1.68371 | 1.84325 | 1.99910 | 0.0496 | 0.0368 | 0.06 |
| rc | 1.04896 | 1.20002 | 1.36228 | 1.52989 | 1.68289 | 1.84258 | 1.99904 | 0.0532 | 0.0391 | 0.07 |

The RC extraction moves no transition by more than 1.81 mV (T2), and the DNL by 0.004 LSB.

## Results

Rows 1 to 4 of the specification are met at every corner and in all 40 mismatch samples, and both window goals are met. The figures below are from `signoff run signoff/flash3.toml` at 0955a8c on the extracted netlist, run by `.ci/run` on a clean clone, and tabled by `tclsh benches/flash3/ramp_table.tcl` on its output folder (what `make ramp-table` does after `make signoff`).

| Corner | T1 | T2 | T3 | T4 | T5 | T6 | T7 (V) | LSB (mV) | DNL | INL (LSB) | Span (V) | Window (mV) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.0498 | 1.2018 | 1.3635 | 1.5304 | 1.6837 | 1.8433 | 1.9991 | 159.0 | 0.050 | 0.037 | 0.949 | 0.06 |
| ss_cold_low | 1.0802 | 1.1745 | 1.2735 | 1.3754 | 1.4693 | 1.5675 | 1.6646 | 97.7 | 0.044 | 0.033 | 0.584 | 0.01 |
| ss_hot_low | 0.9625 | 1.1138 | 1.2701 | 1.4289 | 1.5733 | 1.7213 | 1.8632 | 150.7 | 0.059 | 0.066 | 0.901 | 0.07 |
| ff_cold_high | 1.1085 | 1.2737 | 1.4546 | 1.6443 | 1.8194 | 2.0007 | 2.1767 | 179.4 | 0.079 | 0.040 | 1.068 | 0.06 |
| sf_cold_low | 0.9581 | 1.0597 | 1.1671 | 1.2782 | 1.3806 | 1.4878 | 1.5938 | 106.3 | 0.044 | 0.029 | 0.636 | 0.02 |
| fs_hot_high | 1.1247 | 1.3407 | 1.5694 | 1.8037 | 2.0173 | 2.2376 | 2.4500 | 222.1 | 0.055 | 0.053 | 1.325 | 0.19 |

No corner has a missing code or a reversal. In the 40 mismatch samples at tt the worst DNL is 0.163 LSB (sample 22), the worst INL 0.113 LSB (sample 25), the least span 0.941 V (sample 30) and the widest window 0.08 mV, again with no missing code and no reversal.

| Row | Limit | Worst | Where |
|---|---|---|---|
| 1, missing codes | at most 0 | 0 | every corner and sample |
| 1, reversals | at most 0 | 0 | every corner and sample |
| 2, DNL | at most 0.5 LSB | 0.079 LSB | ff_cold_high |
| 2, DNL in 40 samples | at most 0.5 LSB | 0.163 LSB | tt, sample 22 |
| 3, INL | at most 0.5 LSB | 0.066 LSB | ss_hot_low |
| 4, span | at least 0.5 V | 0.584 V | ss_cold_low |
| goal, window | at most 0.5 mV | 0.19 mV | fs_hot_high |
| goal, window in 40 samples | at most 0.5 mV | 0.08 mV | tt, sample 3 |

At 5 V (stretch rows, which gate nothing) every corner has all eight codes in order, with a worst DNL of 0.124 LSB (ff_cold_high and sf_cold_low), a worst INL of 0.067 LSB and a least span of 1.879 V. T7 lies between 3.16 V and 3.55 V there. The window reaches 0.50 mV at ss_hot_low and 0.54 mV at fs_hot_high, both at 5 V, which no goal covers. Rows 5 and 6, with their 5 V stretch rows, wait for the `steps` and `supply` benches and stand in `signoff/pending`.

Of the views that the plan lists, the LEF, the xschem symbol, the behavioural Verilog model and the datasheet are not built yet. The last three stand in `signoff/pending`. The LEF has no row there, because the `lef` check has nothing to judge until a LEF is handed over.

## Faults

| Fault | Planted by | Caught by |
|---|---|---|
| quantizer of comparator 4 at (4, 1) in place of (2, 1) | `tests/faults/comparator4_quantizer_pfet.patch` on `comparators.csv` | `spec:missing_codes` |
| output of comparator 4 strapped to VSS | `tests/faults/comparator4_output_short.patch` on `tile.tcl` | `lvs` |
| every ROM row one word low | `tests/faults/rom_word_offset.patch` on `table.tcl` | `spec:encoder_codes` |

Each is built with `make flash3-build`. With the quantizer of comparator 4 at (4, 1), comparators 4 and 5 switch within a few millivolts, and code 4 never settles. In between, word lines 3 and 5 are both active, and their OR gives code 7. A `signoff sim` of `ramp` at tt on the extracted layout of a patched copy held code 7 for 3.9 mV and gave one missing code, one reversal and a DNL of 1.81 LSB.

## Sign-off time

| Run | Cores | Wall time | Processor time |
|---|---|---|---|
| first whole `signoff run signoff/flash3.toml` on this machine | 8 | 13 min 38 s | 77.4 min |
| the same, scaled to two cores | 2 | about 39 min | |
| `.ci/run` on a clean clone at 0955a8c, limited to two cores with `taskset -c 0,1` | 2 | 48 min 16 s | 87.5 min |

Nearly all of the flash3 time goes to the 68 `ramp` runs of about one minute each: 6 corners and 40 samples at 3.3 V, 6 corners and 10 samples at 5 V, and 6 for the pfet fault. In the two-core run of `.ci/run`, `make build` and `make test` took about 1.5 minutes, the tiq sign-off 6.6 minutes, and the flash3 sign-off 40.5 minutes (34.6 minutes of spec rows and 5.8 minutes of faults). Together with tiq the sign-offs take more than 45 minutes on two cores, and `.ci/run` stays within its 60 minutes with 12 minutes to spare.
