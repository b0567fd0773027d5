# strongarm sense amplifier

`strongarm` is a clocked StrongARM latch on the 3.3 V devices, built from the leaf fingers of the `tiq` block (`nfet_g5v0d10v5` or `pfet_g5v0d10v5`, W = 1 µm, L = 1 µm). While CLK is low, four reset pfets hold the drains of the input pair and the two latch nodes at VDD. On the rising edge the tail turns on, the input pair discharges its drains at rates set by the input difference, and the n and p cross-coupled pairs regenerate. The decision is valid from the regeneration until CLK falls. An inverter of one n and one p finger buffers each latch node.

The layout is drawn from the same leaf fingers, with the input pair and both latch pairs as cross-quad checkerboards, a dummy at each end of every row, and tap rings around the nfets and the n-well, and the cell is signed off on its RC extraction. The sizing tool predicts its offset sigma from the sensitivity of the offset to each device's threshold and picks the input pair from that prediction (Offset prediction). A decision bench clocks the extracted cell at 10 MHz for the stretch row on wrong decisions and gives the delays and the supply charge per decision.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 3.3 V nominal and ground |
| CLK | input | high to evaluate, low to reset |
| INP, INN | input | differential input about a common mode of 1.4 V |
| OUTP, OUTN | output | buffered decision, OUTP high when INP > INN, both low during reset |

## Circuit

`blocks/strongarm/netlist.tcl` writes `blocks/strongarm/strongarm.spice` from the one row of `blocks/strongarm/sizes.csv`. Every device is written as `w=1 l=1 mult=N m=N`, because the kit's mismatch reads `mult` only. Side p of the latch sits above INP and side q above INN, and each device of side q mirrors its side-p partner.

| Device | Type | Fingers | Drain | Gate | Source |
|---|---|---|---|---|---|
| `xtail` | nfet | Nt | tail | CLK | VSS |
| `xinp`, `xinq` | nfet | Ni | p, q | INP, INN | tail |
| `xnlp`, `xnlq` | nfet | Nn | xp, xq | xq, xp | p, q |
| `xplp`, `xplq` | pfet | Np | xp, xq | xq, xp | VDD |
| `xrsp`, `xrsq` | pfet | 1 | p, q | CLK | VDD |
| `xrsxp`, `xrsxq` | pfet | 1 | xp, xq | CLK | VDD |
| `xbufpp`, `xbufnp` | pfet, nfet | 1 | OUTP | xp | VDD, VSS |
| `xbufpq`, `xbufnq` | pfet, nfet | 1 | OUTN | xq | VDD, VSS |

Bulks are tied to VSS (nfets) and VDD (pfets). When INP is above INN, p falls faster than q, so xp falls, xq rises, and the inverters set OUTP high.

## Sizes and common mode

| Ni | Nn | Np | Nt | Common mode |
|---|---|---|---|---|
| 2 | 2 | 2 | 4 | 1.4 V |

Ni = 2 is the pick of the sizing tool's offset prediction, the smallest input pair in steps of two fingers a side whose predicted sigma is at most 10 mV (9.06 mV, Offset prediction). Nn, Np, Nt and the common mode were chosen by the designer as described below, and the pick reads them from `sizes.csv`.

The other three sizes and the common mode were chosen from `make strongarm-size-table` at 79f98fd, which runs the `offset` bench in 100 samples at tt and the `settle` bench at every corner at 3.0 V and 3.6 V, for each row of `benches/strongarm/size_candidates.csv`. It took 2 min 15 s on six cores. Every candidate shares the same seeds, and a seed hands the same draws to the same device positions, so the rows differ by the circuit and not by the draws.

| Candidate | CM (V) | Ni | Nn | Np | Nt | Offset σ, 100 samples (mV) | Slowest decision at 1 mV (ns) | Where |
|---|---|---|---|---|---|---|---|---|
| chosen | 1.4 | 2 | 2 | 2 | 4 | 10.64 | 4.79 | fs_hot_high, 3.6 V |
| nn4 | 1.4 | 2 | 4 | 2 | 4 | 10.74 | 5.80 | fs_hot_high, 3.6 V |
| nn8 | 1.4 | 2 | 8 | 2 | 4 | 10.92 | 7.71 | fs_hot_high, 3.6 V |
| np1 | 1.4 | 2 | 2 | 1 | 4 | 10.68 | 4.26 | fs_hot_high, 3.6 V |
| np4 | 1.4 | 2 | 2 | 4 | 4 | 10.58 | 5.37 | fs_hot_high, 3.6 V |
| nt2 | 1.4 | 2 | 2 | 2 | 2 | 10.56 | 5.34 | fs_hot_high, 3.6 V |
| nt8 | 1.4 | 2 | 2 | 2 | 8 | 10.69 | 4.49 | fs_hot_high, 3.6 V |
| cm1.2 | 1.2 | 2 | 2 | 2 | 4 | 10.42 | 7.00 | fs_hot_high, 3.6 V |
| cm1.65 | 1.65 | 2 | 2 | 2 | 4 | 11.02 | 3.68 | ss_hot_low, 3.0 V |
| cm2.0 | 2.0 | 2 | 2 | 2 | 4 | 12.00 | 3.37 | ss_hot_low, 3.0 V |
| ni3 | 1.4 | 3 | 2 | 2 | 4 | 8.69 | 3.84 | fs_hot_high, 3.6 V |
| ni4 | 1.4 | 4 | 2 | 2 | 4 | 7.53 | 3.43 | ss_hot_low, 3.0 V |

The common mode is 1.4 V. A lower common mode gives the input pair less overdrive, which shrinks the latch's share of the offset and the offset from unequal capacitance on p and q. The planning probe at Ni = 4, Nn = 4 found 0.4 fF more on p than on q worth 23 mV of offset at 2.0 V, 15 mV at 1.65 V and 9.9 mV at 1.4 V (radixquant architecture, StrongARM sense amplifier (Release 3)). That matters for the layout, whose systematic offset must stay within 5 mV. The sigma falls from 12.00 mV at 2.0 V to 10.64 mV at 1.4 V. Going on to 1.2 V buys only 0.2 mV and slows the worst decision from 4.79 ns to 7.00 ns.

Nn = 2 is the smallest n latch that forms a common-centroid row of single-finger units. At 1.4 V the n latch adds little offset, so a larger one does not lower the sigma (10.74 mV at Nn = 4, 10.92 mV at Nn = 8). It only loads the latch nodes, which slows the decision to 5.80 ns and 7.71 ns. Np = 2 follows the same layout rule. Np = 1 decides 0.5 ns faster but cannot be split into a common-centroid row, and Np = 4 is 0.6 ns slower. Nt = 4 decides 0.55 ns faster than Nt = 2. Nt = 8 would save another 0.3 ns at twice the tail area.

## Layout

`blocks/strongarm/tile.tcl` draws the cell in Magic from the leaf fingers of the `tiq` block and the sizes in `sizes.csv`, and `make strongarm-build` writes `build/strongarm/strongarm.gds`. The picture is drawn by KLayout with the kit's layer colours (`make strongarm-picture`, `tools/views/layout_picture.py`).

![strongarm layout](strongarm_layout.png)

The cell is mirror-symmetric about a vertical axis, with side p on the left. Every row carries its fingers as separate islands 0.4 µm apart, so no diffusion is shared, and a dummy finger at each end. A dummy has its drain strapped to its rail and its gate tied to its source through local interconnect, so every terminal is on VSS, or on VDD in the n-well. Rows are listed from the bottom.

| Row | Devices | Fingers in the row | Arrangement |
|---|---|---|---|
| tail | `xtail` | 4 and 2 dummies | two fingers each side of the axis, gates on one poly bar with the CLK contact on the axis |
| input quad | `xinp`, `xinq` | 2 and 2 dummies in each of two rows | A B over B A |
| n latch quad | `xnlp`, `xnlq` | 2 and 2 dummies in each of two rows | A B over B A |
| n buffers | `xbufnp`, `xbufnq` | 2 and 2 dummies | one each side |
| reset (n-well) | `xrsp`, `xrsxp`, `xrsxq`, `xrsq` | 4 and 2 dummies | p and q next to the axis, xp and xq outside them, gates on one poly bar |
| p latch quad (n-well) | `xplp`, `xplq` | 2 and 2 dummies in each of two rows | A B over B A |
| p buffers (n-well) | `xbufpp`, `xbufpq` | 2 and 2 dummies | one each side |

In a quad, A is the side-p device and B its partner. The bottom row holds A left of the axis and B right of it, and the top row the reverse, so the centroid of each side is the centre of the quad and the mirror about the axis maps A onto B. The top row faces the bottom row across a routing channel of 2.84 µm.

Vertical metal 2 spines carry the split nets through the cell, each mirrored about the axis: p and q at 1.0 µm from the axis, xp and xq (and INP and INN in the input quad) at 6.2 µm, OUTP and OUTN at 7.0 µm. CLK runs on the axis from the tail row to the reset row, and the tail net rises over the outer source columns of the input pair. In each quad the fingers of a side that lie in the other half reach their spine by crossing the axis once. The input quad's drains cross with p on metal 3 and q on metal 1, and the n latch's sources cross the other way round, so each net has the same length of each metal. The latch nodes cross in the n latch with xq on metal 3 and in the p latch with xp on metal 3. There the bottom gate and the top drain of each side are one node, joined on metal 1 before they cross. The gates of the input quad cross on local interconnect, INP below INN.

A p-tap ring of 0.41 µm of tap, contacted along its middle and covered by local interconnect and metal 1, encloses the whole cell. The tap rails of the nfet rows join it as bars. The n-well holds an n-tap ring of the same build, 0.33 µm inside the well edge, and the pfet rows' rails join that ring. The p-tap ring keeps at least 0.79 µm from the n-tap ring, against the rule's 0.76 µm. The labels of the seven ports are on metal in the top cell, on the rings for VSS and VDD and on the spines for the others.

| Figure | Value |
|---|---|
| Area (sign-off's `strongarm.area_um2`) | 735.5 µm² |
| Outline of the p-tap ring | 19.22 µm × 37.03 µm |
| Devices in the extraction | 44 fingers, of which 12 are dummies |
| DRC, Magic's full rules and the kit's KLayout deck | no violation |
| LVS | 15 devices and 7 ports match, the dummies dropped |

`tile.tcl` draws a quad for two or four fingers a side. With four, each side of a row is one unit of two fingers that share the drain in the middle and hold the source on both outer diffusions, which the U2 fix allows for a multiple of 4. A quad is then a cross-quad of units, A A B B over B B A A in fingers, and not the interleaved A B A B over B A B A of single fingers that the plan names for four. Its centroid is common and its mirror swaps the sides in the same way, and the routing is that of two fingers a side on the same columns: the shared drain takes the single finger's outer column, and the gates of a unit are joined in poly past the finger tops. The input pair's two sources sit on tail risers, and the n latch's are strapped on metal 2 over the fingers. A wider quad moves the outer spines and both rings outward. At (4, 2, 2, 4), (2, 4, 2, 4), (2, 2, 4, 4), (4, 4, 2, 2), (4, 4, 4, 4), (4, 2, 4, 6) and (2, 2, 2, 8) the layout was clean in Magic's full DRC and in sign-off's `drc` and `lvs`, and the guard-ring check passed (scratch builds of the tile.tcl of bd4f405). On the RC extraction of (4, 2, 2, 4) the offset without mismatch was -0.547 mV at tt, -0.703 mV at ss_hot_low and -0.859 mV at fs_hot_high, with a prediction of 6.43 mV (`signoff sim signoff/strongarm.toml offset --samples 0` in the scratch build). The committed (2, 2, 2, 4) layout is unchanged by the units, to the last shape (KLayout's layout comparison of the GDS before and after). A `sizes.csv` with Ni, Nn or Np other than 2 or 4, or an odd Nt, stops the build with an error. `tests/strongarm_tile.test` builds the committed sizes, (4, 2, 2, 4) with the guard-ring check, and the two refused cases in a copy of the sources.

### Guard-ring check

`tools/guardring/check.tcl` is the project's own check of the rings, run in Magic: `tclsh tools/guardring/check.tcl ?--netlist NETLIST? LAYOUT ?CELL?`. It reads a GDS or `.mag` layout, flattens the cell and maps the layout onto a grid cut at every rectangle edge. From outside the cell's box it floods every cell that is not p-tap, with diagonal steps, so that two tap pieces touching only at a corner leave a gap. Every nfet diffusion must stay unreached, and exactly one p-tap piece may face the outside. The n-tap and the pfet diffusion are checked in the same way after the p-tap. Tap bars inside the ring, such as the finger rails, are allowed. The check prints `guard_ring = 1`, or a line that names the gap or the first device outside with its place in µm followed by `guard_ring = 0`. A missing or unreadable file, a missing cell, a cell without devices and a Magic error end with exit status 1 and no figure. With `--netlist` every port of the netlist's subcircuit must also be labelled in the layout, so that the rings judged belong to the circuit that sign-off simulates.

`tests/guardring.test` runs the check on small layouts in `tests/cases/`. Only the closed rings, the rings with bars across them, and the GDS of the bars case pass. A gap of one tap width in either ring, two tap pieces that touch only at a corner, a finger outside the ring and a layout without a ring give `guard_ring = 0`. A missing file, a garbled file, a missing subcell, a missing cell and a netlist port without a label end with status 1. On the built cell the check takes 0.6 s.

### Extraction

Sign-off extracts the cell with resistance (`parasitics = "rc"`): 2,270 resistors and 204 capacitors. `make strongarm-caps` reads the wiring capacitance of each latch node from that netlist with `tools/views/node_caps.tcl`, which sums every capacitor with one terminal on a net and writes `doc/strongarm_caps.md`. The figures below are from the extraction at 97deede.

| Net | Capacitance (fF) | Partner | Capacitance (fF) | Difference (fF) |
|---|---|---|---|---|
| p | 5.536 | q | 5.637 | -0.101 |
| xp | 14.626 | xq | 14.546 | +0.080 |

The biggest terms of the p and q difference are the couplings that the crossings leave unequal: p to xq against q to xp (-0.062 fF), p to INP against q to INN (-0.039 fF) and p to xp against q to xq (-0.029 fF). The planning probe put 4.6 mV of offset on 0.1 fF of load on p alone at tt, and 1.95 mV on 0.1 fF on xp (radixquant architecture, StrongARM sense amplifier, Layout). As loads, the two differences would thus give a few millivolts, while the extracted cell's offset without mismatch is at most 0.547 mV (Results). Most of each difference is coupling between the two sides' nodes and to the inputs rather than load to a supply, which that probe does not model, and no run here separates the two effects.

A hand estimate of p from the drawn shapes and the kit's coefficients in Magic's tech file checks the size of these figures. The spine on metal 2 is 18.48 µm long and 0.3 µm wide: 5.54 µm² at 17.5 aF/µm² is 0.10 fF, its 37.6 µm of edge at 37.76 aF/µm another 1.42 fF, and its crossings of metal 1 rails and wires, about 0.88 µm² at 133.86 aF/µm², 0.12 fF. The CLK spine runs beside it for 17.9 µm at 0.7 µm, which at 50 aF/µm / (0.7 + 0.3) gives 0.90 fF. The metal 1 of the drain, source and reset columns and their wires, about 5.6 µm² with 31 µm of edge, adds 0.14 fF and 1.26 fF, and the metal 3 of the crossing 0.25 fF. The sum is 4.2 fF against the extraction's 5.54 fF, which also counts the couplings between the crossing wires and to the neighbouring latch nodes that the estimate leaves out.

## Benches

Every bench drives the inputs about the 1.4 V common mode (`.param cm`), clocks CLK from 0 V to VDD in 50 ps, and loads OUTP and OUTN with 10 fF each. The single-clock benches start the edge at 100 ps and step at most 20 ps.

| Bench | Deck | Prints | Row |
|---|---|---|---|
| `offset` | `benches/strongarm/offset.sp` | `offset_mv`, `abs_offset_mv`; at tt without mismatch its post also prints the prediction and the fit | `offset_sigma`, `offset_nominal`, `offset_predicted`, `pelgrom_n`, `pelgrom_p` |
| `decide` | `benches/strongarm/decide.sp` | `wrong_decisions`, `delay_30mv_ns`, `wrong_1mv`, `delay_1mv_ns`, `charge_fc` | `wrong_decisions` (stretch) |
| `settle` | `benches/strongarm/settle.sp` | `settle_ns` | none |
| `draws` | `benches/strongarm/draws.sp` | `pair_mv`, `nlatch_mv`, `platch_mv` | none |
| `pair_draws` | `tclsh benches/strongarm/pair_draws.tcl` | `pair_mv`, `pair_fingers` | none |
| `guardring` | `tclsh tools/guardring/check.tcl` | `guard_ring` | `guard_ring` |

The `offset` bench finds the input-referred offset of one sample by bisection over fresh transients. `alter` sets the two input sources to ±vd/2 about the common mode, a transient runs one clock from reset, and the sign of OUTP - OUTN at its end picks the half. Each transient ends 7 ns after the clock edge starts. The `settle` bench set that time on the schematic, whose slowest decision at 1 mV takes 4.79 ns from the middle of the clock edge, at fs_hot_high and 3.6 V. On the RC extraction the same bench gives 8.78 ns at fs_hot_high, 8.15 ns at ss_hot_low and 6.31 ns at tt (`signoff sim signoff/strongarm.toml settle --samples 0` on the layout of 5358279), because the drawn drains add junction and wiring capacitance that the schematic lacks. The transient then ends before the slowest decisions at 1 mV reach full swing, and the last halvings read the sign of a partial swing (0.64 mV of OUTP - OUTN at the eleventh step at fs_hot_high). A copy of the deck with the transient ended 11 ns after the edge gave the same offsets to the last digit at the six corners and in 20 samples at tt, on the same extraction, so the 7 ns stay and the sign-off time with them. The bench first runs -80 mV and +80 mV. Both must decide their own way with OUTP - OUTN beyond 90% of VDD, or the bench prints no offset and the run is void. Ten halvings over ±80 mV then leave an interval of 0.16 mV, and `offset_mv` is its middle. The mismatch of a run holds across `alter`. The decision at the last steps may still be short of full swing at the end of the transient, and only its sign is used.

### Decision bench

The `decide` bench clocks the cell at 10 MHz. CLK rises at 50 ns and every 100 ns after, in 50 ps, and falls 50 ns later. The input difference is +30 mV for the first clock (`.param dv`) and changes sign in the middle of each reset, in 1 ns. Each decision is read 1 ns before CLK falls. It is right when OUTP - OUTN has the sign of the input and exceeds 90% of VDD, so a decision short of full swing counts as wrong. `wrong_decisions` counts the wrong ones of 20 clocks. The delay of a right decision runs from the middle of the CLK edge to the first crossing of half the supply by the output that rises, and `delay_30mv_ns` is the slowest of the 20. A second transient repeats two clocks at 1 mV, for `wrong_1mv` and `delay_1mv_ns`. `charge_fc` is the charge drawn from VDD over the 20 periods from the first rising edge, divided by 20, so it holds every evaluation and the reset after it. A transient that ends before its last period prints no figure, and where every decision is wrong no delay is printed.

Between the edges the step may grow to 1 ns. A voltage source of 0 V with a corner every 0.2 ns for 12 ns after each rising edge (`vgrid`) holds the step to 0.2 ns through every decision, because ngspice steps to each corner of a source. ngspice's own step control is not enough there. On the schematic at tt, 1 ns steps gave 2.43 ns at 1 mV against 2.80 ns at 10 ps steps, and `.options trtol=1` gave 2.67 ns. The grid gives 2.78 ns. One RC run takes about 11 s on one core (67 s of CPU for the six corners).

The delays and the charge were compared once with a second run at a tenth of the step (`tran 2p` with a largest step of 19 ps throughout, a copy of the deck in `signoff sim` on the same extraction). A largest step of exactly 20 ps stopped with ngspice's "timestep too small" at a corner of the input source, hence 19 ps. The reference run took 126 s a corner.

| Corner | Delay at 30 mV (ns) | Tenth step | Delay at 1 mV (ns) | Tenth step | Charge (fC) | Tenth step |
|---|---|---|---|---|---|---|
| tt | 4.036 | 4.039 | 5.722 | 5.730 | 327.97 | 327.13 |
| ss_hot_low | 5.109 | 5.112 | 7.670 | 7.671 | 302.57 | 302.39 |
| fs_hot_high | 5.557 | 5.560 | 8.635 | 8.640 | 391.36 | 390.95 |

The bench is within 0.15% of the reference on every delay and 0.26% on the charge.

The charge was also compared with a hand calculation from the switched capacitance at tt. The waveform of the RC run shows p, q and the winning latch node going from VDD to 0 V in every decision, the losing latch node dipping to 2.06 V before its pfet restores it, the tail node precharging to 0.61 V to 0.91 V during reset, and one output rising to VDD. The node capacitances below add the extraction's wiring (`tools/views/node_caps.tcl`) to the devices. A drain or source diffusion of one finger (0.395 µm², 2.79 µm) gives 0.41 fF (nfet) and 0.46 fF (pfet) averaged over a 3.3 V swing, from the kit's junction coefficients, and a gate gives C_ox·W·(L - 2·dlc) of 2.58 fF (nfet) and 2.67 fF (pfet) when inverted, with 0.55 fF and 0.39 fF of overlap. A gate on xp counts in proportion to the part of the swing over which its channel is inverted: about 75% for the buffer nfet, 70% for the pfets whose source is VDD, and 30% for the n latch, whose source q is also at VDD during reset. The tail swings only 0.76 V, so its diffusions count at 90% of their zero-bias 0.54 fF.

| Node | Wiring (fF) | Devices (fF) | Total (fF) | Swing (V) | Charge (fC) |
|---|---|---|---|---|---|
| p | 5.54 | 4 n and 1 p diffusions, 5 overlaps: 3.40 | 8.94 | 3.3 | 29.5 |
| q | 5.64 | the same: 3.40 | 9.04 | 3.3 | 29.8 |
| winning latch node | 14.63 | 2 n and 3 p diffusions 2.21, 6 gates 11.92 | 28.76 | 3.3 | 94.9 |
| tail | 4.90 | 8 n diffusions 3.92, 8 overlaps 2.20 | 11.02 | 0.76 | 8.4 |
| reset phase | | | | | 162.6 |
| rising output | 4.10 | 10 fF load, 2 diffusions 0.87, buffer overlaps twice 1.88 | 16.85 | 3.3 | 55.6 |
| losing latch node | 14.55 | as the winning node | 28.68 | 1.24 | 35.6 |
| evaluation phase | | | | | 91.2 |

The simulated charge over clocks 2 and 3 splits into 174 fC while CLK is low and 155 fC while it is high. In the reset phase no path joins VDD to VSS, so that charge is capacitive, and the hand calculation is 7% under it. In the evaluation the capacitive part is 91 fC, and the remaining 64 fC flows from VDD to VSS through the p latch and the losing side's buffer while the latch regenerates, which a capacitance sum does not hold. The hand calculation of the whole, 254 fC, is thus 77% of the 328 fC of the bench.

`tests/strongarm_decide.test` runs the bench on the schematic at tt. The wrong decisions, the slowest delays and the charge agree with figures read again from the written waveforms within 0.005 ns and 0.2%, and the delays and the charge at 19 ps steps throughout are within 1% of the bench's. An input of the wrong sign at the fourth clock gives one wrong decision and no delay for that clock. 5 mV at the first or at the last clock makes that clock's delay the printed slowest. Swapped inputs give 20 and 2 wrong decisions, a clock held low the same, and neither prints a delay. A transient ended at 1 µs prints no figure, and a netlist without the cell fails the run.

The `settle` bench applies 1 mV (`.param dv`) and prints the time from the middle of the clock edge until OUTP and OUTN are 90% of VDD apart. The `draws` bench reads the threshold shift (`delvto`) that the mismatch model gave each device of the input pair and the two latch pairs, and prints side p less side q in mV. It addresses devices by their schematic names, so it runs with `--schematic` only. The `pair_draws` command reads the input pair's figure on any netlist. It finds the input-pair fingers by the base name of their gate net (INP or INN, before the `__` of an extracted piece), writes a deck that instantiates the cell first and alone, so that a seed gives it the offset bench's draws, reads every finger's `delvto` with one `op`, and prints the mean of the INP fingers less the mean of the INN fingers. At seed 7 on the schematic it agrees with `draws` to 1e-6 mV (`tests/strongarm_pair_draws.test`).

The tests run the decks under the kit's models outside sign-off (`tests/strongarm_deck.tcl`). `tests/strongarm_offset.test` places a source in series with INP. At ±79 mV the bench finds ∓79 mV within 0.16 mV, and at ±81 mV, a latch whose clock never rises, or outputs loaded with 1 pF, it prints no offset. `tests/strongarm_settle.test` holds `settle_ns` against the crossing read from the written waveform within 0.01 ns. `tests/strongarm_draws.test` checks that at one seed the input pair's difference halves from 2 to 8 fingers a side while the latch pairs' stay the same, which is the position-by-position draw of a seed.

## Pelgrom fit

The sizing tool fits its own Pelgrom coefficients (`tools/tiqsize/pelgrom.tcl`), which the offset prediction uses. One deck holds diode-connected nfet and pfet pairs at 1, 2, 4, 8 and 16 fingers a side, each at 1 µA a finger, because separate decks with the same seed would repeat one set of draws at every area. The deck reads the kit's `tt_mm` section, whose include files it names one by one, because ngspice reads the section through `.lib` in 3.7 s a run against 0.2 s. Seeds 1 to 200 each run one `op`, and the gate differences go into `samples.csv`. The sample sigma of every area and a least-squares fit through the origin of σ = A·sqrt(2)/sqrt(W·L·N) give A_n and A_p. The tool reads the kit's coefficient at run time from `sw_mm_vth0_*` in the kit's global parameters and `mismatch_factor` of `tt_mm`, and checks that the threshold shift is the only random term of both devices. Under sign-off it also reads the netlist of the cell and refuses any kit device other than the two fitted fingers.

`make pelgrom` gives these figures, and so does the post of the `offset` bench at tt, which runs the same 200 seeds beside the sensitivities (`signoff run signoff/strongarm.toml` at 79f98fd, again at 5912425, where the fit moved into the post, and at 97deede on the RC extraction, where the post still predicts on the schematic). Under sign-off the post runs on the one core that sign-off gives each run, and the 200 runs take about 40 s there.

| Type | Fingers a side | σ(ΔVgs) (mV) | Fit (mV) | Kit (mV) |
|---|---|---|---|---|
| nfet | 1 | 13.08 | 12.55 | 11.60 |
| nfet | 2 | 8.55 | 8.88 | 8.20 |
| nfet | 4 | 5.91 | 6.28 | 5.80 |
| nfet | 8 | 4.20 | 4.44 | 4.10 |
| nfet | 16 | 3.01 | 3.14 | 2.90 |
| pfet | 1 | 16.49 | 17.07 | 16.97 |
| pfet | 2 | 12.31 | 12.07 | 12.00 |
| pfet | 4 | 9.18 | 8.53 | 8.49 |
| pfet | 8 | 6.28 | 6.03 | 6.00 |
| pfet | 16 | 4.23 | 4.27 | 4.24 |

| Coefficient | Fit (mV·µm) | Kit (mV·µm) | Ratio | Goal |
|---|---|---|---|---|
| A_n | 8.875 | 8.2 | 1.082 | 0.8 to 1.2 |
| A_p | 12.067 | 12.0 | 1.006 | 0.8 to 1.2 |

The planning probe gave 12.98 mV at one nfet finger a side and 6.02 mV at four, from 300 samples of a separate deck. The fit was also repeated from `samples.csv` by an independent script, which gave the same A_n and A_p to four decimals. The nfet's 8% excess is about three times the spread expected of a 200-sample fit. At seed 5 the gate difference of a pair equals its drawn `delvto` difference within 0.3%, so the excess lies in the draws of these seeds and not in the bias point. `tests/pelgrom.test` recovers a known A from made-up sigmas, gets the same fit with the areas in either column order, matches a hand calculation, and refuses a missing or garbled samples file and a netlist with a device the fit does not cover.

## Offset prediction

The kit's only mismatch term for these devices is a threshold shift, so the input-referred offset sigma is predicted from the sensitivity S_i of the offset to the threshold of each device i:

σ_os² = Σ_i (S_i · A_i / sqrt(W·L·mult_i))²

A_i is the fitted A_n or A_p of the device's type, and W·L·mult_i is its area in µm². `tools/tiqsize/prediction.tcl` measures S_i on the schematic without mismatch. One deck holds sixteen copies of the cell, written as a subcircuit with a source in series with every gate. One copy has no source set, and each of the others has 5 mV on the gate of one device. The offset bench's search runs on all sixteen copies on the same transients, with 19 halvings in place of 10, so each offset is resolved to 0.3 µV. A threshold shift of +d acts as a gate source of -d, so S_i is minus the shift of the offset per mV of gate source, and S is +1 on `xinp` and -1 on `xinq`. The deck takes 12 s on one core.

The tool writes its own search for several cells at once, with the range, clock, loads, step and end checks of `benches/strongarm/offset.sp`. The test `prediction-search-bench` holds the two together: at seed 1 a cell under the tool's search and the offset bench give the same offset to the last digit (11.953 mV). `prediction-search-cells` runs three cells with sources of 30 mV on INP, 50 mV on INN and 81 mV on INP in one deck, and finds -30 mV and +50 mV within 0.16 mV and no offset for the third.

The sensitivities at the committed sizes (2, 2, 2, 4), tt and a 1.4 V common mode, from the post of the `offset` bench in the sign-offs at 5912425 and 97deede, which gave the same figures to the last digit (`doc/strongarm_run` holds the second), are given below. The threshold column is a second simulation by `make strongarm-study` at bca51a9, in which the kit's `delvto` of the device is changed by 5 mV with `alter` in place of the gate source. It agrees within 7% on every device whose term counts. The gate source underestimates the kit's threshold shift by 2.2% on the input pair and by 5% to 7% on the latches, because the kit's models of both devices degrade the mobility with Vgsteff + 2·Vth (mobmod = 0), so a threshold shift also moves the mobility and a gate source does not. The test `prediction-samples-sensitivities` holds the two within 10% of each other and checks the signs, the mirror symmetry of the two sides and the exact S of the input pair.

| Devices | Role | Fingers | S, gate source | S, threshold | σ(Vth) (mV) | Term (mV) |
|---|---|---|---|---|---|---|
| `xinp`, `xinq` | input pair | 2 | +1.0001, -1.0000 | +1.0220, -1.0221 | 6.276 | 6.276 |
| `xnlp`, `xnlq` | n latch | 2 | +0.0844, -0.0843 | +0.0884, -0.0884 | 6.276 | 0.529 |
| `xplp`, `xplq` | p latch | 2 | +0.1315, -0.1315 | +0.1404, -0.1404 | 8.533 | 1.122 |
| `xrsp`, `xrsq` | reset of p and q | 1 | +0.0079, -0.0078 | +0.0077, -0.0078 | 12.067 | 0.095 |
| `xrsxp`, `xrsxq` | reset of xp and xq | 1 | +0.0153, -0.0152 | +0.0145, -0.0145 | 12.067 | 0.184 |
| `xbufpp`, `xbufpq` | buffer pfets | 1 | +0.0143, -0.0142 | +0.0150, -0.0150 | 12.067 | 0.172 |
| `xbufnp`, `xbufnq` | buffer nfets | 1 | +0.0001, -0.0001 | +0.0001, -0.0001 | 8.875 | 0.001 |
| `xtail` | tail | 4 | 0.0000 | -0.0001 | 4.438 | 0.000 |

At a 1.4 V common mode the p latch matters more than the n latch, the reverse of the planning probe at 2.0 V. The buffer pfets on the latch nodes count as much as the reset pfets, and the buffer nfets and the tail not at all.

### Prediction at the committed sizes

The post prints `predicted_mv`, the share of the input pair (`predicted_pair_mv`), the share of everything else (`predicted_rest_mv`), the fit and every S_i. By hand from those figures, with A_n = 8.875 mV·µm and A_p = 12.067 mV·µm, each mirrored pair of terms adds twice the square of one term:

| Devices | Term (mV) | Two squares (mV²) |
|---|---|---|
| input pair | 1.0000 × 8.875 / √2 = 6.276 | 78.77 |
| n latch | 0.0843 × 6.276 = 0.529 | 0.560 |
| p latch | 0.1315 × 12.067 / √2 = 1.122 | 2.518 |
| reset of p and q | 0.0079 × 12.067 = 0.095 | 0.018 |
| reset of xp and xq | 0.0152 × 12.067 = 0.184 | 0.068 |
| buffer pfets | 0.0142 × 12.067 = 0.172 | 0.059 |
| buffer nfets, tail | under 0.002 | 0.000 |
| sum | | 81.99 |

The square root of the sum is 9.055 mV, which is the printed `predicted_mv` of 9.0551 mV. The input pair alone gives 8.875 mV and everything else 1.795 mV.

### Pick of the input pair

`tclsh tools/tiqsize/prediction.tcl pick` reads Nn, Np and Nt from `blocks/strongarm/sizes.csv`, runs the Pelgrom fit, and measures the sensitivities of the candidates Ni = 2, 4, 6 and so on up to 32 in turn, because S changes with Ni (the n latch has 0.084 at Ni = 2 and 0.114 at Ni = 4). It stops at the first candidate whose prediction is at most 10 mV and writes `sizes.csv`, `candidates.csv` and `sensitivities.csv`. The step of two fingers a side is the unit of the input pair's layout, a two-row checkerboard with one finger of each side in each row. `make strongarm-build` runs the pick into `build/strongarm/pick`, and sign-off compares its `sizes.csv` with the committed one as a rebuilt view. Ni = 2 gives 9.055 mV, so the pick is (2, 2, 2, 4). In sign-off the prediction is made at the committed sizes only, by the post of the `offset` bench, on the netlist that sign-off gives the bench.

`tests/prediction.test` checks the pick on made-up sensitivities with the fit of `tests/cases/pelgrom_exact.csv` (8.2 and 12 mV·µm). A candidate Ni = 2 of 10.001 mV moves the pick to Ni = 4 (8.149 mV), and one of 9.999 mV is picked, each with the candidates given in either order. A missing or garbled sensitivity, a device given twice, a candidate off the pair unit and a set in which no candidate reaches 10 mV all fail with a message. `prediction-sigma-hand` holds the sum of squares against a hand calculation (10.1607 mV).

### Checks of the model

The sample-by-sample test `prediction-samples-model` (`tests/prediction_samples.test`) runs 60 schematic samples at tt, seeds 1 to 60, at the committed sizes. In each sample one `op` reads the `delvto` of every device before the search, and the predicted offset is the sum of S_i times the device's shift from its value without mismatch. Against the simulated offsets the RMS difference must stay under 15% of their sigma and the slope of a fit through the origin within 0.9 to 1.1. The test gave a sigma of 11.058 mV, an RMS difference of 0.298 mV (2.7% of the sigma) and a slope of 1.0265. The same samples predicted from the input pair alone give 18.4% and fail, so the check sees the latch terms at this common mode. `prediction::model_check` has its own cases just past and just inside both limits, and a garbled, short or missing samples file fails.

The planted case of the fourth review (U1) is `tests/faults/prediction_sigmas.patch`, which adds the terms as sigmas instead of squares. `prediction-fault-sigmas` applies it to a copy of the tool and predicts from the sensitivities and fit samples of the named sign-off in `doc/strongarm_run`, now the RC run at 97deede. The prediction rises to 16.756 mV, and the ratio to that run's 100-sample sigma of 8.285 mV falls to 0.494, outside 0.75 to 1.25. An unpatched copy gives back the run's 9.0551 mV and a ratio of 0.915. Against the schematic run at 5912425 (10.641 mV) the same patch gave 0.635.

### Study of 300 samples

`make strongarm-study` runs seeds 1 to 300 on the schematic at two sizes, the committed (2, 2, 2, 4) and (4, 2, 2, 4), with both cells in one deck a seed so that each draws from its own instance positions. It holds each 300-sample sigma within 10% of its prediction and writes `doc/strongarm_study.md`. The run at bca51a9 took 43 s on eight cores.

| Size | Predicted (mV) | σ, 300 samples (mV) | Ratio | Input pair drawn over the fit | Input pair drawn over the kit |
|---|---|---|---|---|---|
| 2, 2, 2, 4 | 9.055 | 9.748 | 1.076 | 1.027 | 1.112 |
| 4, 2, 2, 4 | 6.432 | 6.076 | 0.945 | 0.930 | 1.006 |

Both sizes are within 10%. The ratios follow the spread that the input pair happened to draw. The schematic's first 100 seeds are those of the schematic sign-off at 5912425, with a sigma of 10.64 mV, and over seeds 1 to 100 its input pair drew 9.80 mV, the figure of the `draws` bench. The sample-by-sample check over 300 samples gives an RMS difference of 2.6% and slopes of 1.025 and 1.023, which is about the 2.2% by which the gate source underestimates the input pair's threshold term.

## Results

All figures are from `signoff run signoff/strongarm.toml` at 482afd1 on the RC extraction (`make signoff`, reports in `doc/strongarm_run`), unless a line names another run. The run at 5358279, before the LEF, gave every figure to the last digit, and the run at 97deede, before the `decide` bench, the same offsets, because the layout and the seeds are the same.

| Corner | Offset without mismatch (mV) |
|---|---|
| tt | -0.234 |
| ss_cold_low | -0.078 |
| ss_hot_low | -0.391 |
| ff_cold_high | -0.234 |
| sf_cold_low | -0.078 |
| fs_hot_high | -0.547 |

The worst is 0.547 mV at fs_hot_high, against the goal `systematic_offset_mv` of 5 mV. The schematic gave ±0.078 mV at every corner, the middle of the last interval on either side of zero.

At tt without mismatch the prediction is 9.055 mV against the row's 10 mV. In 100 samples at tt (seeds 1 to 100) the offset sigma is 8.285 mV against the row's 12.5 mV, 0.915 times the prediction, inside the locked goal's 0.75 to 1.25. The mean is +0.63 mV, and the samples span -20.70 mV to +22.42 mV. The input pair's drawn threshold difference in the same 100 samples has a sigma of 8.05 mV, 0.98 times the kit's 8.2 mV and 0.91 times the fit's 8.875 mV, from `signoff sim signoff/strongarm.toml pair_draws --corner tt --samples 100` at ad2f91a, whose layout and netlist are those of 97deede. The ratio thus follows the spread that the input pair happened to draw, as in the study of 300 samples.

The same seeds gave 10.64 mV on the schematic, with the input pair drawn at 9.80 mV. A seed hands its draws to the instances in netlist order, and the extraction lists every finger and every dummy as its own instance in another order, so the RC cell and the schematic draw different samples from the same seeds.

| Corner | Wrong decisions at 30 mV | Delay at 30 mV (ns) | Delay at 1 mV (ns) | Charge per decision (fC) | Supply current at 10 MHz (µA) |
|---|---|---|---|---|---|
| tt | 0 | 4.04 | 5.72 | 328.0 | 3.28 |
| ss_cold_low | 0 | 4.28 | 5.77 | 276.2 | 2.76 |
| ss_hot_low | 0 | 5.11 | 7.67 | 302.6 | 3.03 |
| ff_cold_high | 0 | 3.21 | 4.55 | 357.0 | 3.57 |
| sf_cold_low | 0 | 3.04 | 4.29 | 279.2 | 2.79 |
| fs_hot_high | 0 | 5.56 | 8.64 | 391.4 | 3.91 |

The `decide` bench decides all 20 clocks right at every corner, against the stretch row's limit of none wrong, and both clocks at 1 mV. The slowest decision is at fs_hot_high, 5.56 ns at 30 mV and 8.64 ns at 1 mV, well inside the 50 ns of the evaluation phase at 10 MHz. The charge is largest there too, at 3.6 V.

One RC sample of the `offset` bench (12 transients of 7.1 ns) took 5.8 s on one idle core before the bench was signed off on the extraction, against 0.76 s to 0.79 s on the schematic. The corner runs take about as long. One RC run of the `decide` bench takes about 11 s.

## Long runs

`make strongarm-mc` runs the `offset` and `pair_draws` benches in 500 mismatch samples on the RC extraction at tt (3.3 V) and at ss_cold_low (3.0 V), and writes `doc/strongarm_mc500.md` with `tools/views/strongarm_mc.tcl`. Both benches see the same draws in a sample, so the input pair's drawn threshold difference stands beside each offset. The prediction is the `predicted_mv` of the run's own offset post at tt, and both corners are held to the bars that the specification states at tt. The run at 4fc572b took 28 min 23 s on four cores.

| Figure | tt | ss_cold_low |
|---|---|---|
| Offset σ, 500 samples (mV) | 8.48 ± 0.27 | 8.29 ± 0.26 |
| σ over the prediction of 9.055 mV | 0.936 ± 0.030 | 0.915 ± 0.029 |
| Mean (mV) | +0.45 ± 0.38 | +0.50 ± 0.37 |
| Input pair drawn σ (mV) | 8.18 ± 0.26 | 8.18 ± 0.26 |
| Drawn σ over the kit's 8.20 mV | 0.997 ± 0.032 | 0.997 ± 0.032 |
| Largest offset (mV) | -24.92, sample 324 | -24.30, sample 324 |

Over 500 samples the input pair draws the kit's spread within its sampling error, and the offset sigma is 0.936 of the prediction at tt. The 100 samples of sign-off gave 0.915 with the pair drawn at 0.98 of the kit's spread. The prediction is thus about 7% high, close to the 8% by which the fitted A_n exceeds the kit's coefficient (Pelgrom fit).

`make crossings` runs the converter's crossings and then `make strongarm-crossings`, which runs the `offset` and `decide` benches once at each of the 28 crossings of process, supply (3.0 V, 3.6 V) and temperature (-40 °C, 125 °C), and at ss and ff with the kit's resistor and capacitor models flipped, on the RC extraction without mismatch (`signoff/strongarm_crossings.toml`). `tools/views/crossings.tcl` writes `doc/strongarm_crossings.md` from the benches and rows of the configuration. `offset` is the shortest bench that a row reads, and it prints no offset where ±80 mV does not decide at full swing, so a crossing that stops deciding shows there. `decide` carries the stretch row on wrong decisions at about 10 s a run. The run at 54340a7 took 2 min 48 s on three cores.

Every crossing decides, with no wrong decision at 30 mV or at 1 mV. The largest offset without mismatch is 0.547 mV at tt_3v0_125, ff_3v0_125, ff_3v6_125, sf_3v0_125 and fs_hot_high, against the 5 mV of the goal. The slowest decision is that of fs_hot_high, 5.56 ns at 30 mV and 8.64 ns at 1 mV, and the largest charge 399 fC a decision at ff_3v6_125. The crossings with flipped resistor and capacitor models give the figures of their unflipped partners exactly, because those models leave the extracted wiring alone (the `tool:` row `radixquant:flash3:wire_corners` in `signoff/pending` holds the same for the converter).

## Views

| View | File | Written by |
|---|---|---|
| schematic netlist | `blocks/strongarm/strongarm.spice` | `blocks/strongarm/netlist.tcl` from `sizes.csv` |
| layout | `build/strongarm/strongarm.gds` | `make strongarm-build` (`blocks/strongarm/tile.tcl`) |
| LEF | `blocks/strongarm/strongarm.lef` | the same Magic run, a copy of `build/strongarm/strongarm.lef` |
| symbol | `blocks/strongarm/strongarm.sym` | drawn in xschem's format |
| Verilog model | `blocks/strongarm/strongarm.v` | `make strongarm-verilog` (`tools/views/strongarm_verilog.tcl`) from `doc/strongarm_run` |
| datasheet | `doc/strongarm_datasheet.md`, `doc/strongarm_offset.svg` | `make strongarm-datasheet` (`tools/views/strongarm_datasheet.tcl`) from `doc/strongarm_run` |

The LEF is written with `lef write -hide` after the GDS, because the ports that it needs would otherwise add pin shapes and a boundary to the GDS. It holds one macro of class BLOCK, 19.65 µm × 37.46 µm, which is the painted box grown by 0.215 µm on every side, as far as the kit's GDS output grows the thick-oxide marker past the tap ring. Everything that is not a pin is under OBS. Each pin covers the whole wire of its port, because Magic's point labels alone gave INP a metal 2 pin 0.34 µm tall. Sign-off's `lef` check passes, and fails with "the port OUTN has no PIN" when that pin is cut from the built file (`signoff run signoff/strongarm.toml --only lef,rebuilt,drc,lvs` at e2bfc9a).

| Pin | Direction | Use | Layer | Shape (µm) |
|---|---|---|---|---|
| VDD | INOUT | POWER | met1 | top band of the n-tap ring, -8.36 to 8.36 at 35.01 to 35.42 |
| VSS | INOUT | GROUND | met1 | bottom band of the p-tap ring, -9.61 to 9.61 at -0.41 to 0 |
| CLK | INPUT | CLOCK | met2 | clock spine on the axis, 2.15 to 23.89 |
| INP | INPUT | ANALOG | met2 | input riser at -6.2, 6.05 to 7.05 |
| INN | INPUT | ANALOG | met2 | input riser at 6.2, 6.05 to 7.55 |
| OUTP | OUTPUT | SIGNAL | met2 | output spine at -7.0, 19.55 to 34.29 |
| OUTN | OUTPUT | SIGNAL | met2 | output spine at 7.0, 19.55 to 34.29 |

The symbol has VDD on top, VSS at the bottom, CLK, INP and INN on the left and OUTP and OUTN on the right, with its pins in the order of the `.subckt` line. `tests/strongarm_symbol.test` netlists a one-instance schematic with xschem in batch mode and holds the instance line against the `.subckt` line. A copy with INP and INN swapped gives a mismatch, a copy with only their names swapped fails the pin order, and xschem writing no netlist fails. `tests/strongarm_tile.test` holds the built LEF's pins against the netlist's ports with their directions and uses, at the committed sizes and at four fingers a side.

The Verilog model samples INP - INN on the rising CLK edge and, `delay_ns` later, sets OUTP if the difference in mV exceeds `offset_mv`, or else OUTN. A falling edge sets both outputs low at once and drops a decision still pending. The cell's outputs fall through half the supply 1.12 ns after the middle of the falling edge at tt, in all 20 clocks (the `decide` deck run outside sign-off under `tests/strongarm_deck.tcl` on the RC extraction of 5358279, with its waveform written, which gave the sign-off's 327.97 fC). The model of the committed run has `offset_mv` = -0.234375 mV, the offset without mismatch at tt, and `delay_ns` = 5.557 ns, the slowest 30 mV delay of the six corners, at fs_hot_high. An instance can take its own `offset_mv`, for example a Monte Carlo sample's. At 1 mV the cell is slower than the model, up to 8.64 ns at fs_hot_high. `tests/strongarm_verilog.test` clocks the model in Icarus Verilog at 10 MHz with INP - INN 0.5 mV either side of its offset at a 1.4 V common mode, and checks each decision 1 ps before and 1 ps after `delay_ns` and both outputs low in reset. Copies with the offset moved by +1 mV or by -1 mV give 10 wrong decisions each, and copies with the outputs swapped, the delay 2 ps long or short, no reset or no cancelled decision fail too. The generator fails on a run.txt with uncommitted changes, a corner without its delay, a garbled or non-positive value, and picks the slowest corner wherever it stands in the file.

## Sign-off

`signoff/strongarm.toml` includes the locked limits and names the built layout and the schematic netlist as the cell, extracted with resistance. It holds the `offset`, `decide`, `settle`, `draws`, `pair_draws` and `guardring` benches, the project rows `pelgrom_n`, `pelgrom_p`, `offset_nominal` and `guard_ring` with their goals, `strongarm.spice`, `sizes.csv` and `strongarm.lef` as rebuilt views, and the ring-gap fault. The post of the `offset` bench, `tclsh tools/tiqsize/prediction.tcl post --schematic blocks/strongarm/strongarm.spice`, runs at tt without mismatch only. There it runs the Pelgrom fit and the sensitivity deck on the schematic at the committed sizes, whichever netlist the bench simulates, and prints `predicted_mv` with the fit's figures, which `offset_predicted`, `pelgrom_n` and `pelgrom_p` read. In every other run of the bench it prints no figure.

The guard-ring check runs once, at tt, as the command bench `guardring` with `--netlist "$SIGNOFF_NETLIST"`. Sign-off takes figures from a command bench only when the command has read the cell's netlist, and the check uses it to require a label for every port. Sign-off also takes no fault on a goal, so the figure is held by the binding project row `guard_ring` (at least 1) and by the goal of the same name. The fault `pring_gap` (`tests/faults/pring_gap.patch`, built with `make strongarm-build`) cuts a gap of one tap width through the left side of the p-tap ring, and the check then prints `guardring: gap in the p-tap ring near (-9.55, 1.705) um` and `guard_ring = 0`.

| Check | State |
|---|---|
| lock | pass |
| drc | pass, no violation in the kit's deck |
| lvs | pass, 15 devices and 7 ports |
| pex | pass, RC |
| lef | pass, 7 pins, everything else under OBS |
| rebuilt | pass, `blocks/strongarm/strongarm.spice`, `blocks/strongarm/sizes.csv` and `blocks/strongarm/strongarm.lef` |
| spec | pass. `offset_predicted` 9.055 mV, `offset_sigma` 8.285 mV and the project row `guard_ring` 1 are met. The stretch rows `pelgrom_n` (1.082), `pelgrom_p` (1.006), `offset_nominal` (0.547 mV) and `wrong_decisions` (0 at every corner) are met. |
| goals | pass. `offset_over_prediction` 0.915, `systematic_offset_mv` 0.547 mV, `guard_ring` 1, `pelgrom_an_ratio` 1.082 and `pelgrom_ap_ratio` 1.006. |
| faults | pass. `pring_gap` fails `guard_ring`. |

The run at 482afd1 ends in `SIGNOFF PASS` with nine checks passed. It took 3 min 34 s on four cores (`taskset -c 0,1,6,7 make signoff CONFIGS=signoff/strongarm.toml`) while another run used four more, of which the spec check took 207 s. The run at 5358279 took 1 min 54 s on eight cores, the spec check 109 s for the 106 runs of `offset`, the six of `decide` and the guard-ring check. The run at 97deede, without `decide`, took 3 min 0 s on six cores of an otherwise idle host. The same configuration at ad2f91a, whose checks differ only in the pending list, took 7 min 54 s on two cores (`taskset -c 0,1 make signoff CONFIGS=signoff/strongarm.toml`), of which the spec check took 405 s for 106 runs of the `offset` bench on the RC extraction (the one at tt with the post) and the guard-ring check, and the ring-gap fault 68 s. That run ended in `SIGNOFF FAIL` on the lock check alone, for two project rows that the locked pending list does not take, and the rows were removed for 97deede.

`.ci/run` on a clean clone of d26e7cc, with the `decide` bench, the LEF and the views (empty HOME, `taskset -c 0,1`, nothing else simulating), ended green in 18 min 49 s against the 60-minute limit. `make test` passed 929 tests with the one listed miss `slow-ramp-t1`, and the strongarm spec check took 366 s for the 106 runs of `offset`, the six of `decide` and the guard-ring check, with its fault 5 s (tiq spec 36 s, flash3 spec 515 s). Before the decision bench, a clean clone of a0f5eed ended green in 23 min 24 s, against 11 min 26 s for the schematic-only cell at 53621be. `make test` passed 779 tests with the one listed miss `slow-ramp-t1`. The strongarm spec check took 414 s and its fault 5 s, because the copy's build had nothing to remake. The flash3 spec check, which this change leaves alone, took 734 s against 454 s at 53621be, so the host was slower than in that run.

The planted prediction fault stays the unit test `prediction-fault-sigmas`, which reads the sensitivities, fit samples and 100-sample sigma of the named run in `doc/strongarm_run`. Against this run's 8.285 mV the patched copy's 16.756 mV gives a ratio of 0.494, outside 0.75 to 1.25, and the unpatched copy's 9.055 mV gives 0.915.
