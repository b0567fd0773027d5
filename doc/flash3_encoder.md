# flash3 encoder

The cell `flash3_encoder` turns the seven balancing-stage outputs c1..c7 of the converter's comparators into the 3-bit code D2 D1 D0. Each c_k is high when the input is above threshold k. A restoring inverter gives r_k = NOT c_k and a second inverter s_k = NOT r_k. A weak keeper inverter drives r_k back from s_k, so the pair is a latch that the restoring inverter flips, and r_k and s_k switch together at one level of c_k, with hysteresis. Word line k is w_k = NOR2(r_k, s_(k+1)) for k = 1 to 6, and w_7 is s_7 itself. No c_k reaches a word line, only the latched r_k and s_k, so in every stable state of the cell at most one word line is high, and within transition k it is w_(k-1) or w_k. The quantizer outputs t_k never reach the decoder, because both edges of every word line must follow the steep c nodes (Design review of the radixquant plan, R1). The word lines drive a NOR ROM of three active-low bit lines with pseudo-NMOS pull-ups, and three output inverters restore D2, D1 and D0 to full CMOS levels.

Every device is a leaf finger of the `tiq` block (`nfet_g5v0d10v5` or `pfet_g5v0d10v5`, W = 1 µm, L = 1 µm), and the cell holds 138 of them.

## Ports

| Port | Direction | Description |
|---|---|---|
| c1..c7 | input | balancing-stage outputs, high above threshold k, metal 2 |
| D2, D1, D0 | output | binary code, CMOS levels on VDD, metal 1 |
| VDD | supply | 3.3 V nominal, metal 2 bus |
| VSS | supply | ground and substrate, metal 2 bus |

## Truth table and ROM

The ROM is programmed from the thermometer truth table of the reference (Kamate, Rajani and Mallaraddi, "Efficient Design Techniques of Flash ADC for High Speed and Ultra Low Power Applications", Design of Encoder, Table 2), not from its printed equations, which disagree with the table. `tools/fixtures/thermometer_table.tcl` copies the table from the text copy of the reference into `tests/fixtures/thermometer_table.tsv`, and the fixture's first line names that script. The script is run by hand and never in CI.

The table lists t7 first, and a 1 means the input is below that threshold. A row at level k (k zeros) is read as word line k, and bit j of its code places an n finger between bit line b_j and VSS with its gate on w_k. `flash3::read_table` in `blocks/flash3/table.tcl` refuses a fixture that does not hold exactly the eight thermometer codes with codes 0 to 7 once each, three output bits of 0 or 1, and each code equal to its level.

| Word line | Thermometer (t7..t1) | D2 D1 D0 | ROM fingers on |
|---|---|---|---|
| none | 1111111 | 000 | none |
| w1 | 1111110 | 001 | b0 |
| w2 | 1111100 | 010 | b1 |
| w3 | 1111000 | 011 | b1, b0 |
| w4 | 1110000 | 100 | b2 |
| w5 | 1100000 | 101 | b2, b0 |
| w6 | 1000000 | 110 | b2, b1 |
| w7 | 0000000 | 111 | b2, b1, b0 |

## Devices

| Stage | Devices | Fingers |
|---|---|---|
| restoring inverters r1..r7 | one p and one n finger each | 1:1 |
| inverters s1..s6 and s7 = w7 | one p and one n finger each | 1:1 |
| keepers, s_k to r_k | two series p fingers from VDD and six series n fingers from VSS, every gate on s_k | 2 and 6 in series |
| NOR2 w1..w6 | two parallel n fingers, two series p fingers | 1 each |
| ROM | one n finger for every 1 of the table, source on VSS | 12 |
| pull-ups | four series p fingers a bit line, gates on VSS | 4 in series |
| output inverters D2..D0 | one p and one n finger each | 1:1 |

The input r_k of each NOR2 drives the p finger on VDD and s_(k+1) the p finger on the output.

The pull-up is four series fingers with their gates on VSS. It holds every low level under a twelfth of the output inverter's threshold, and the three pull-ups together draw at most 86.7 µA (Results).

## Keeper

Two static thresholds on one node cannot decode a transition. If w_(k-1) and w_k read c_k at two different thresholds, no word line is high between them and the code is 0, and where they overlap both are high and the ROM gives the OR of two codes (3 OR 4 is 7). Where two or three bits change, as from 3 to 4, no static decoder can help, because its outputs cross VDD/2 at different levels of c_k. The latch makes the decode a jump: below its upper threshold the cell holds code k - 1, and above it code k, with no level in between at which a stable state gives another code.

The restoring inverter must overpower the keeper in both directions at every corner. Its n finger pulls r_k down against the keeper's p stack, and its p finger, about three times weaker than an n finger, pulls r_k up against the n stack, which is therefore three times as long. With two and six fingers the lower threshold stays at least 0.54 V above VSS and the upper one at least 1.38 V below VDD at every corner (table below). On the schematic a shorter keeper of two and two held r_k high at tt and never let it fall, and one of four and four put the lower threshold 0.18 V above VSS at sf_cold_low.

The thresholds of c4 below were found with the other inputs at the thermometer code of transition 4, on a transient ramp of c4 from 0 to VDD and back in 66 µs with steps of at most 2 ns, on the RC extraction of the layout at b0a0694 (the netlist of a `signoff sim signoff/flash3.toml encoder` run there).

| Corner | Rising c4 (V) | Falling c4 (V) |
|---|---|---|
| tt | 1.728 | 0.948 |
| ss_cold_low | 1.618 | 0.612 |
| ss_hot_low | 1.612 | 0.938 |
| ff_cold_high | 1.848 | 0.989 |
| sf_cold_low | 1.483 | 0.543 |
| fs_hot_high | 1.987 | 1.248 |

At VIN the hysteresis is 0.57 mV at T4 at tt on the schematic (rising 1.530593 V, falling 1.530025 V, on a transient ramp of 0.1 mV/µs through 1 kΩ up and back). A `.dc` sweep or an operating point inside it is ill-posed under the kit's mode, which solves every point afresh, so it can land on either branch or on the unstable state between them. The benches therefore reach every level of a transition by a transient from below it.

## Layout

`blocks/flash3/encoder_tile.tcl` holds the procedures that draw the cell. `blocks/flash3/tile.tcl`, run in Magic by `make flash3-build`, draws it together with the converter that holds it and writes `build/flash3/flash3_encoder.gds`, `build/flash3/flash3.gds` and their Magic cells. The cell is eight slices of the tiq inverter height (4.76 µm), stacked with every second slice mirrored so that facing rows share a rail and an n-well.

| Slice | Contents |
|---|---|
| 1 to 6 | restoring inverter r_k, inverter s_k, keeper `flash3_keeper`, NOR2 `flash3_nor2`, ROM row of word line k |
| 7 | restoring inverter r_7, inverter s_7 = w_7, keeper, ROM row of word line 7 |
| 8 | for each bit, the pull-up `flash3_pullup` and its output inverter |

The restoring, s_k and output inverters are the tiq cell `tiq_inv_1_1`. `flash3_keeper`, `flash3_nor2` and `flash3_pullup` are drawn by `blocks/flash3/cells.tcl` from the leaf fingers. The upper fingers of a series stack are `tiq_pfinger_free` and `tiq_nfinger_free`, fingers whose source column is left off the rail, and each overlaps the drain column of the finger below it. The keeper's six n fingers run from x = 0, and its two p fingers stand over the last two, so that both stacks end in one output column. `blocks/flash3/rom.tcl` places each ROM row from the fixture: a poly word line under the slice's middle runs past all three bit columns, and an n finger with a via to its bit line is placed wherever the fixture sets that bit. The ROM finger of a bit sits under the last pull-up finger, so one straight metal 2 bit line joins all the ROM drains of that bit to the pull-up output in slice 8.

Along the middle of a slice, metal 1 takes r_k from the restoring inverter to the s_k inverter, s_k on to the keeper, and the keeper's output on to the NOR2 input a. The keeper's output is r_k too, and a metal 2 strap over the s_k inverter joins it to the restoring inverter's output. Input c_k comes from a short metal 2 track left of the slices, with a via and a metal 1 stub into the restoring inverter. s_k leaves through a via on the s_k inverter's output column in the row that faces slice k - 1, drops on metal 2 into the facing row of that slice and runs along it to the NOR2 input b. Each word line leaves its NOR2 on metal 2 over the other row, because input b sits between the NOR2 output and the ROM, and w_7 runs from its drop via to the ROM row in the same way. Metal 2 buses at the far left join the VSS and VDD rails.

`blocks/flash3/netlist.tcl` writes the schematic netlist `blocks/flash3/flash3_encoder.spice` from the same fixture, with every kit device as `mult=1 m=1`. The netlist is committed, and sign-off compares it with the one rebuilt in `build/flash3/`. The bit lines are labelled `b2`, `b1` and `b0` in the top cell, so benches can probe them as `v(xdut.b0)` on both netlists.

The cell is 2248.9 µm² with 272.3 fF of extracted wiring and 1,526 wiring resistors (figures `flash3_encoder.area_um2` and `flash3_encoder.wiring_fF` of the sign-off at cc99456, and the resistors of its RC netlist).

## Encoder bench

`benches/flash3/encoder.sp` sweeps a source from 0 to 127 in one DC sweep and drives c_k from bit k - 1 of it, so every word of the seven inputs is applied, with each output loaded by 20 fF. It writes the outputs, the three bit lines, the supply current and VDD to `encoder.dat`. The figure script `benches/flash3/encoder_codes.tcl` runs after the deck. An output above VDD/2 is a 1, below it a 0, and one within 1 µV of VDD/2 is an error. A missing column, an unparsed line, a missing word or an empty file is an error too, and then no figure is printed.

| Figure | Meaning |
|---|---|
| `code_0` .. `code_7` | code at each valid thermometer code |
| `code_errors` | valid codes whose output differs from the fixture |
| `bubble_<t7..t1>` | code at each of the 36 words one bit from a valid code that are not valid themselves |
| `bitline_low_v` | highest level of any bit line that the fixture holds low, over the valid codes |
| `rom_current_ua` | largest supply current over the valid codes |
| `output_margin_v` | smallest distance of any output from VDD/2 over the valid codes |

Two project rows in `signoff/flash3.toml` hold the extracted encoder at every corner with this bench: `encoder_codes` (`code_errors` at most 0) and `encoder_bitline_low` (`bitline_low_v` at most 0.3 V, a quarter of the lowest threshold of the output inverter). The bubble figures gate nothing. Its words are all at full levels, where the latches have one state each, so a DC sweep serves.

## Sweep bench

`benches/flash3/encoder_sweep.sp` holds the cell inside each transition. For transition k the inputs below k are at VDD and those above it at 0, and c_k alone is swept over 0 .. VDD, with each output loaded by 20 fF. A quasi-static transient ramp of c_k at 10 V/s with steps of at most 0.09 mV first finds the region from the first point whose code is not k - 1 to the last point whose code is not k. A staircase of 0.1 mV levels then covers that region and one level more on each side. Each level is reached by a 1 ns edge and held 1 µs, and its code is read 1 ns before the next edge, so that a transit code during the latch's regenerative edge is never read. The staircase starts from the operating point at c_k = 0 and approaches its foot at 10 mV/µs, never from an operating point inside the hysteresis. Near its fold the latch can take several hundred nanoseconds to leave after a 0.1 mV level, which sets the hold, and copies with a 2 µs hold gave the same code at every level, at tt and ss_cold_low on the RC extraction of an encoder without the keeper and at tt and fs_hot_high on the schematic of this one.

The figure script `benches/flash3/encoder_sweep.tcl` counts every level whose code (each output against half the supply) is neither k - 1 nor k. It prints `wrong_codes`, `wrong_codes_1` .. `wrong_codes_7` and the width `wrong_width_mv_1` .. `wrong_width_mv_7` of c_k over which the settled code is wrong. A missing, empty or garbled file, a c_k that falls or repeats, a ramp short of 0 .. VDD, a ramp or staircase that does not run from code k - 1 to code k, a staircase that does not cover the ramp's region, or an output within 1 µV of half the supply is an error, and then no figure is printed. The project row `encoder_wrong_codes` holds `wrong_codes` at 0 at every corner on the cell's capacitance-only extraction, on which all three encoder rows are signed off (flash3 converter description, Extraction). `tests/encoder_sweep.test` holds the script to made-up runs and to transition 4 of a recorded tt run of an encoder that decodes w_(k-1) from c_k directly, in which the settled code is 0 over 90.9 mV of c_k.

`wrong_codes` was 0 at all six corners on the RC extraction of the cell in the sign-off at cc99456: every level of every transition reads k - 1 or k, and at transition 4 the code steps from 3 to 4 between two levels 0.1 mV apart.

| Corner | Last level of code 3 at transition 4 (V) | First level of code 4 (V) |
|---|---|---|
| tt | 1.72571 | 1.72581 |
| ss_cold_low | 1.61519 | 1.61529 |
| ss_hot_low | 1.60957 | 1.60967 |
| ff_cold_high | 1.84650 | 1.84660 |
| sf_cold_low | 1.48168 | 1.48178 |
| fs_hot_high | 1.98358 | 1.98368 |

## Results

The table was made by `make encoder-table` at commit b0a0694, on the RC extraction of the cell then, which runs `signoff sim signoff/flash3.toml encoder` on the extracted netlist at every corner. The eight valid codes match the fixture at every corner.

| Corner | Codes 0 to 7 | code_errors | bitline_low_v (V) | rom_current_ua (µA) | output_margin_v (V) |
|---|---|---|---|---|---|
| tt | 01234567 | 0 | 0.0828 | 54.2 | 1.650 |
| ss_cold_low | 01234567 | 0 | 0.0613 | 45.1 | 1.500 |
| ss_hot_low | 01234567 | 0 | 0.0827 | 33.4 | 1.500 |
| ff_cold_high | 01234567 | 0 | 0.0903 | 86.7 | 1.799 |
| sf_cold_low | 01234567 | 0 | 0.0552 | 45.1 | 1.500 |
| fs_hot_high | 01234567 | 0 | 0.1229 | 60.0 | 1.799 |

The ROM current is largest at code 7, where all three bit lines are low, so it is about three times the current of one pull-up.

### Bit-line low level

The worst low level is 0.1229 V at fs_hot_high. The output inverter is the tiq cell `tiq_inv_1_1`, whose extracted threshold `vm_1_1` lies between 1.1795 V (sf_cold_low) and 1.5954 V (fs_hot_high) (`signoff sim signoff/tiq.toml fit`, extracted, every corner, commit ec63231). At every corner the low level is under a twelfth of that threshold.

| Corner | bitline_low_v (V) | `vm_1_1` (V) | Ratio |
|---|---|---|---|
| tt | 0.0828 | 1.3820 | 16.7 |
| ss_cold_low | 0.0613 | 1.2849 | 21.0 |
| ss_hot_low | 0.0827 | 1.2880 | 15.6 |
| ff_cold_high | 0.0903 | 1.4753 | 16.3 |
| sf_cold_low | 0.0552 | 1.1795 | 21.4 |
| fs_hot_high | 0.1229 | 1.5954 | 13.0 |

A hand calculation at tt treats the ROM finger as a square-law device in triode and the four-finger stack as one p device of W/L = 1/4 in saturation, with the sizing tool's tt fit (Vtn = 0.7621 V, Vtp = -0.8069 V, r = kn/kp = 3.1404, from the tiq block description, Sizing tool). Setting the two currents equal gives

V_low = (VDD - Vtn) - sqrt((VDD - Vtn)² - (VDD + Vtp)²/(4r)) = 2.5379 - sqrt(6.4409 - 0.4948) = 0.0994 V.

The extracted bench gives 0.0828 V at tt (0.0827 V in the recorded run of the encoder before the keeper, which the tests read), so the hand calculation is 20% high, inside the 30% allowed. Its parameters were fitted near the switching threshold, where both devices are in saturation, and the calculation was not refined further. The tests `encoder-bench-hand-low` and `encoder-bench-hand-against-extracted` repeat the calculation and the comparison against a recorded extracted tt run.

### Single bubbles

A single bubble turns on one word line or two at once, not always that of the nearest valid code, and the NOR ROM then gives the OR of their codes. The bubble-tolerant encoder of later work will use a Gray-coded ROM. The codes below are reported and gate nothing. They are the same at every corner.

| Word (t7..t1) | One bit from | tt | ss_cold_low | ss_hot_low | ff_cold_high | sf_cold_low | fs_hot_high |
|---|---|---|---|---|---|---|---|
| 1111101 | 0, 2 | 2 | 2 | 2 | 2 | 2 | 2 |
| 1111011 | 0 | 3 | 3 | 3 | 3 | 3 | 3 |
| 1111010 | 1, 3 | 3 | 3 | 3 | 3 | 3 | 3 |
| 1111001 | 3 | 3 | 3 | 3 | 3 | 3 | 3 |
| 1110111 | 0 | 4 | 4 | 4 | 4 | 4 | 4 |
| 1110110 | 1 | 5 | 5 | 5 | 5 | 5 | 5 |
| 1110100 | 2, 4 | 6 | 6 | 6 | 6 | 6 | 6 |
| 1110010 | 4 | 5 | 5 | 5 | 5 | 5 | 5 |
| 1110001 | 4 | 4 | 4 | 4 | 4 | 4 | 4 |
| 1101111 | 0 | 5 | 5 | 5 | 5 | 5 | 5 |
| 1101110 | 1 | 5 | 5 | 5 | 5 | 5 | 5 |
| 1101100 | 2 | 7 | 7 | 7 | 7 | 7 | 7 |
| 1101000 | 3, 5 | 7 | 7 | 7 | 7 | 7 | 7 |
| 1100100 | 5 | 7 | 7 | 7 | 7 | 7 | 7 |
| 1100010 | 5 | 5 | 5 | 5 | 5 | 5 | 5 |
| 1100001 | 5 | 5 | 5 | 5 | 5 | 5 | 5 |
| 1011111 | 0 | 6 | 6 | 6 | 6 | 6 | 6 |
| 1011110 | 1 | 7 | 7 | 7 | 7 | 7 | 7 |
| 1011100 | 2 | 6 | 6 | 6 | 6 | 6 | 6 |
| 1011000 | 3 | 7 | 7 | 7 | 7 | 7 | 7 |
| 1010000 | 4, 6 | 6 | 6 | 6 | 6 | 6 | 6 |
| 1001000 | 6 | 7 | 7 | 7 | 7 | 7 | 7 |
| 1000100 | 6 | 6 | 6 | 6 | 6 | 6 | 6 |
| 1000010 | 6 | 7 | 7 | 7 | 7 | 7 | 7 |
| 1000001 | 6 | 6 | 6 | 6 | 6 | 6 | 6 |
| 0111111 | 0 | 7 | 7 | 7 | 7 | 7 | 7 |
| 0111110 | 1 | 7 | 7 | 7 | 7 | 7 | 7 |
| 0111100 | 2 | 7 | 7 | 7 | 7 | 7 | 7 |
| 0111000 | 3 | 7 | 7 | 7 | 7 | 7 | 7 |
| 0110000 | 4 | 7 | 7 | 7 | 7 | 7 | 7 |
| 0100000 | 5, 7 | 7 | 7 | 7 | 7 | 7 | 7 |
| 0010000 | 7 | 7 | 7 | 7 | 7 | 7 | 7 |
| 0001000 | 7 | 7 | 7 | 7 | 7 | 7 | 7 |
| 0000100 | 7 | 7 | 7 | 7 | 7 | 7 | 7 |
| 0000010 | 7 | 7 | 7 | 7 | 7 | 7 | 7 |
| 0000001 | 7 | 7 | 7 | 7 | 7 | 7 | 7 |
