# strongarm sense amplifier

`strongarm` is a clocked StrongARM latch on the 3.3 V devices, built from the leaf fingers of the `tiq` block (`nfet_g5v0d10v5` or `pfet_g5v0d10v5`, W = 1 µm, L = 1 µm). While CLK is low, four reset pfets hold the drains of the input pair and the two latch nodes at VDD. On the rising edge the tail turns on, the input pair discharges its drains at rates set by the input difference, and the n and p cross-coupled pairs regenerate. The decision is valid from the regeneration until CLK falls. An inverter of one n and one p finger buffers each latch node.

The cell exists as a schematic netlist so far. Its layout, the guard-ring check, the offset prediction and the decision bench are later work and stand in `signoff/pending`.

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

Ni = 2 is an estimate. The pick of the input pair by the sizing tool's offset prediction will replace it. With the kit's coefficient, the input pair alone predicts 8.2 mV at Ni = 2 and 11.6 mV at Ni = 1, so Ni = 2 is the smallest pair that can meet the 10 mV target.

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

## Benches

Every bench drives the inputs about the 1.4 V common mode (`.param cm`), clocks CLK from 0 V to VDD between 100 ps and 150 ps, and loads OUTP and OUTN with 10 fF each. The transient step is 20 ps.

| Bench | Deck | Prints | Row |
|---|---|---|---|
| `offset` | `benches/strongarm/offset.sp` | `offset_mv`, `abs_offset_mv` | `offset_sigma`, `offset_nominal` |
| `settle` | `benches/strongarm/settle.sp` | `settle_ns` | none |
| `draws` | `benches/strongarm/draws.sp` | `pair_mv`, `nlatch_mv`, `platch_mv` | none |
| `pelgrom` | `tclsh tools/tiqsize/pelgrom.tcl` | the fit (Pelgrom fit) | `pelgrom_n`, `pelgrom_p` |

The `offset` bench finds the input-referred offset of one sample by bisection over fresh transients. `alter` sets the two input sources to ±vd/2 about the common mode, a transient runs one clock from reset, and the sign of OUTP - OUTN at its end picks the half. Each transient ends 7 ns after the clock edge starts. The `settle` bench sets that time. Its slowest decision at 1 mV takes 4.79 ns from the middle of the clock edge, at fs_hot_high and 3.6 V, so 2.2 ns are left. The bench first runs -80 mV and +80 mV. Both must decide their own way with OUTP - OUTN beyond 90% of VDD, or the bench prints no offset and the run is void. Ten halvings over ±80 mV then leave an interval of 0.16 mV, and `offset_mv` is its middle. The mismatch of a run holds across `alter`. The decision at the last steps may still be short of full swing at the end of the transient, and only its sign is used.

The `settle` bench applies 1 mV (`.param dv`) and prints the time from the middle of the clock edge until OUTP and OUTN are 90% of VDD apart. The `draws` bench reads the threshold shift (`delvto`) that the mismatch model gave each device of the input pair and the two latch pairs, and prints side p less side q in mV. It addresses devices by their schematic names, so it runs with `--schematic` only.

The tests run the decks under the kit's models outside sign-off (`tests/strongarm_deck.tcl`). `tests/strongarm_offset.test` places a source in series with INP. At ±79 mV the bench finds ∓79 mV within 0.16 mV, and at ±81 mV, a latch whose clock never rises, or outputs loaded with 1 pF, it prints no offset. `tests/strongarm_settle.test` holds `settle_ns` against the crossing read from the written waveform within 0.01 ns. `tests/strongarm_draws.test` checks that at one seed the input pair's difference halves from 2 to 8 fingers a side while the latch pairs' stay the same, which is the position-by-position draw of a seed.

## Pelgrom fit

The sizing tool fits its own Pelgrom coefficients (`tools/tiqsize/pelgrom.tcl`). One deck holds diode-connected nfet and pfet pairs at 1, 2, 4, 8 and 16 fingers a side, each at 1 µA a finger, because separate decks with the same seed would repeat one set of draws at every area. The deck reads the kit's `tt_mm` section, whose include files it names one by one, because ngspice reads the section through `.lib` in 3.7 s a run against 0.2 s. Seeds 1 to 200 each run one `op`, and the gate differences go into `samples.csv`. The sample sigma of every area and a least-squares fit through the origin of σ = A·sqrt(2)/sqrt(W·L·N) give A_n and A_p. The tool reads the kit's coefficient at run time from `sw_mm_vth0_*` in the kit's global parameters and `mismatch_factor` of `tt_mm`, and checks that the threshold shift is the only random term of both devices. Under sign-off it also reads the netlist of the cell and refuses any kit device other than the two fitted fingers.

`make pelgrom` or the `pelgrom` bench of `signoff run signoff/strongarm.toml` at 79f98fd gave these figures. The run took 21 s on two cores.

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

## Results

All figures are from `signoff run signoff/strongarm.toml` at 79f98fd on the schematic.

| Corner | Offset without mismatch (mV) |
|---|---|
| tt | +0.078 |
| ss_cold_low | -0.078 |
| ss_hot_low | -0.078 |
| ff_cold_high | +0.078 |
| sf_cold_low | +0.078 |
| fs_hot_high | +0.078 |

The schematic is exactly symmetric, so its offset without mismatch is the middle of the last interval on either side of zero. The goal `systematic_offset_mv` is for the extracted latch and waits for the layout.

In 100 samples at tt (seeds 1 to 100) the offset sigma is 10.64 mV against the row's 12.5 mV. The mean is -1.31 mV, and the samples span -28.52 mV to +24.45 mV. The input pair's drawn threshold difference in the same samples has a sigma of 9.80 mV, 1.19 times the kit's 8.2 mV. The n latch's has 7.82 mV (0.95 times) and the p latch's 12.20 mV (1.02 times), from `signoff sim signoff/strongarm.toml draws --schematic --corner tt --samples 100`. The 100-sample sigma is thus above what the kit's coefficient gives for the input pair alone mainly because these seeds drew a wide input pair. A `draws` run is therefore reported beside every offset sigma.

One sample of the `offset` bench (12 transients of 7.1 ns) took 0.76 s to 0.79 s on one core, of which about 0.2 s is loading the models.

## Sign-off

`signoff/strongarm.toml` includes the locked limits, names the schematic as the cell (`layout = ""`), and holds the `offset`, `settle`, `draws` and `pelgrom` benches, the project rows `pelgrom_n`, `pelgrom_p` and `offset_nominal` with their goals, and `strongarm.spice` as a rebuilt view. Until the cell has a layout, sign-off measures a row on the schematic as its item `ROW/schematic`, and the goals on the fit read `spec.pelgrom_n.schematic` and `spec.pelgrom_p.schematic`.

| Check | State |
|---|---|
| lock | pass |
| drc, lvs, pex, lef | not applicable, no layout yet |
| rebuilt | pass, `blocks/strongarm/strongarm.spice` |
| spec | open. `offset_sigma` is met on the schematic (10.64 mV) and pending for the layout. `offset_predicted` is pending for the prediction. The stretch rows `pelgrom_n` (1.082), `pelgrom_p` (1.006) and `offset_nominal` (0.078 mV) are met, and `wrong_decisions` has no `decide` bench yet. |
| goals | open. `pelgrom_an_ratio` and `pelgrom_ap_ratio` pass. `offset_over_prediction` and `systematic_offset_mv` are pending. |
| faults | not applicable, none built yet |

The run at 79f98fd ends in `SIGNOFF OPEN`. It took 66 s on two cores (`taskset -c 0,1`), of which 65 s were the spec check: 106 runs of the `offset` bench and one of the `pelgrom` bench.

`.ci/run` on a clean clone of 1132a08 (empty HOME, `taskset -c 0,1`, nothing else simulating) ended green in 11 min 2 s. `make test` passed 618 tests with the one listed miss `slow-ramp-t1`, tiq and flash3 ended in `SIGNOFF PASS` (flash3 spec check 452 s), and strongarm in `SIGNOFF OPEN` with a spec check of 63 s. The same run at 27489b0, before the block, took 9 min 42 s.
