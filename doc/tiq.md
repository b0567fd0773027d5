# tiq block

The `tiq` block holds the leaf fingers from which every radixquant transistor is built, the nine fit inverters whose switching thresholds calibrate the sizing tool, and 14 proof inverters that the tool has sized. Every device is a `nfet_g5v0d10v5` or `pfet_g5v0d10v5` finger with W = 1 µm and L = 1 µm. An inverter with Np p fingers and Nn n fingers is two rows of abutting fingers that share source and drain, so its threshold is set by the ratio Nn/Np.

## Leaf fingers

Both fingers are painted by `blocks/tiq/leaf.tcl` (diffusion, poly, contacts, local interconnect and metal 1). No kit cell or device generator is used, and Magic runs with `blocks/sky130.magicrc`, which loads only the kit's technology file.

| Cell | Device | Tap | Size (µm) |
|---|---|---|---|
| `tiq_nfinger` | `nfet_g5v0d10v5`, W = 1, L = 1 | p tap under the VSS rail | 1.79 × 2.08 |
| `tiq_pfinger` | `pfet_g5v0d10v5`, W = 1, L = 1 | n tap under the VDD rail, in its own n-well | 1.79 × 2.08, n-well 0.33 beyond |
| `tiq_pfinger_free` | as `tiq_pfinger`, with the source column left off the rail | as `tiq_pfinger` | as `tiq_pfinger` |

Each finger carries its source contact column on the left and its drain column on the right, both on metal 1. The source metal runs into the rail (except in `tiq_pfinger_free`, which the series stacks of the flash3 encoder use), and the drain metal and the gate poly run to the top edge of the cell, where the inverter joins them. The tap is 0.37 µm from the channel diffusion (diff/tap.15b) and sits under the rail along the whole finger, so every finger is tapped.

## Inverter rows

`tiq::inverter np nn` in `blocks/tiq/inverter.tcl` builds the cell `tiq_inv_<np>_<nn>`. The n row lies on the VSS rail, and the p row is mirrored onto the VDD rail above it. Fingers are placed at a 1.5 µm pitch and every second one is mirrored, so neighbours overlap on a shared source or drain column and facing gates are 0.5 µm apart. One poly bar between the rows joins all gates, with the input contact at its left end, and a metal 1 strap over the bar joins the drains. The cell is 4.76 µm high.

| Label | Layer | Net |
|---|---|---|
| `in` | metal 1 | gate bar, through a poly contact |
| `out` | metal 1 | drain strap |
| `VDD` | metal 1 | top rail and n tap |
| `VSS` | metal 1 | bottom rail and p tap |

The finger counts must be whole numbers from 1 to 24 with Np + Nn at most 25. Any other value is refused with an error that names it (for example `tiq::inverter: np + nn = 26 is above 25`), and no cell is left behind. The counts are checked before any cell is made, and a failure while drawing deletes the half-built cell.

## Layout

`blocks/tiq/tile.tcl` stacks 23 inverters, every second one mirrored, so that facing rows share a rail and an n-well. The nine fit inverters (1:24, 1:12, 1:6, 1:3, 1:1, 3:1, 6:1, 12:1 and 24:1) come first, then the seven even and the seven uneven proof inverters in the order of their fingers files. A finger pair that appears more than once is drawn as one cell and placed again. Metal 2 buses on the left join the VSS and VDD rails. `make tiq-build` writes `build/tiq/tiq.gds` and its Magic cells.

`blocks/tiq/netlist.tcl` writes the schematic netlist `blocks/tiq/tiq.spice` from the same lists, with one kit device a side and both `mult` and `m` set to the finger count. The kit's mismatch model reads `mult` only, so `m` alone would give a multi-finger device the mismatch of one finger. Before a netlist is written, `tiqsize::check_multipliers` reads it back and refuses a kit device whose `mult` and `m` are missing, differ or are not whole numbers, and an instance of one of the project's own subcircuits that carries `m`. The error names the file, the line number and the line. The flash3 netlist writer uses the same check. The netlist is committed, and sign-off compares it with the one rebuilt in `build/tiq/`.

| Port | Direction | Description |
|---|---|---|
| `in_<np>_<nn>` | input | gate of fit inverter Np:Nn, metal 1 |
| `out_<np>_<nn>` | output | drain of fit inverter Np:Nn, metal 1 |
| `in_even_<k>`, `in_uneven_<k>` | input | gate of proof inverter k of each set, metal 1 |
| `out_even_<k>`, `out_uneven_<k>` | output | drain of proof inverter k of each set, metal 1 |
| VDD | supply | 3.3 V nominal, metal 2 bus |
| VSS | supply | ground and substrate, metal 2 bus |

The layout is 4534.0 µm² with 356.7 fF of extracted wiring (figures `tiq.area_um2` and `tiq.wiring_fF` of `signoff run signoff/tiq.toml` in `.ci/run` at commit 12ec141).

## Fit thresholds

`benches/tiq/fit.sp` finds the nine fit thresholds with one operating point and one short DC sweep. Each fit input is driven from a common offset node through a voltage-controlled source and a 0 V source. For the `op` the controlled source has a gain of 1, so every input follows its own output and each self-biased inverter settles where the output equals the input, at its switching threshold. The control script then sets the gain to 0 and each 0 V source to the op point of its inverter, and sweeps the offset node from −5 mV to +5 mV in 0.1 mV steps. The threshold `vm_<np>_<nn>` is the input at which the output equals the input in that sweep, interpolated linearly by `meas`. The proof inverters are not measured here, and their inputs sit at VSS so that they draw no current through the supply wiring of the extracted cell.

The kit's `ngbehavior=hsa`, which `signoff` writes into the start-up file of every run, solves a fresh operating point at every `.dc` point, so the former sweep from 0 V to VDD in 1 mV steps cost about eight Newton iterations for each of its 3301 points. The op only centres the sweep, and the reported threshold is always the crossing of the sweep. The post script `benches/tiq/fit_gap.tcl` reads the op points and the sweep that the deck writes (`op.dat` and `sweep.dat` in the run folder), takes every crossing with the sizing tool's own interpolation, and prints the worst gap between an op point and its crossing as `op_gap_mv`. The project row `fit_op_gap` of `signoff/tiq.toml` holds it to 0.1 mV at every corner, so sign-off runs the fit bench on the extracted netlist. The gap is a few microvolts (worst 0.0019 mV, at `ff_cold_high`), and the bench lists the figure under `as_printed` because `signoff` would otherwise read so small a value as one printed in the wrong unit.

The table was made by `make fit-table` at commit 46f9024. The extracted netlist uses `parasitics = "rc"`, and the shift is extracted less schematic. Figures are printed to five significant digits, so the shift resolves 0.1 mV.

| Np:Nn | tt schematic (V) | tt extracted (V) | shift (mV) | ss_cold_low schematic (V) | ss_cold_low extracted (V) | shift (mV) | ff_cold_high schematic (V) | ff_cold_high extracted (V) | shift (mV) |
|---|---|---|---|---|---|---|---|---|---|
| 1:24 | 0.9442 | 0.9443 | +0.08 | 1.0120 | 1.0120 | +0.00 | 0.9996 | 1.0002 | +0.59 |
| 1:12 | 1.0062 | 1.0061 | -0.10 | 1.0525 | 1.0524 | -0.10 | 1.0627 | 1.0628 | +0.10 |
| 1:6 | 1.0844 | 1.0841 | -0.30 | 1.1020 | 1.1018 | -0.20 | 1.1455 | 1.1454 | -0.10 |
| 1:3 | 1.1828 | 1.1825 | -0.30 | 1.1629 | 1.1627 | -0.20 | 1.2528 | 1.2524 | -0.40 |
| 1:1 | 1.3828 | 1.3821 | -0.70 | 1.2852 | 1.2849 | -0.30 | 1.4764 | 1.4754 | -1.00 |
| 3:1 | 1.6203 | 1.6188 | -1.50 | 1.4304 | 1.4297 | -0.70 | 1.7470 | 1.7444 | -2.60 |
| 6:1 | 1.7716 | 1.7709 | -0.70 | 1.5232 | 1.5230 | -0.20 | 1.9194 | 1.9180 | -1.40 |
| 12:1 | 1.9103 | 1.9099 | -0.40 | 1.6090 | 1.6089 | -0.10 | 2.0765 | 2.0755 | -1.00 |
| 24:1 | 2.0279 | 2.0280 | +0.10 | 1.6828 | 1.6830 | +0.20 | 2.2092 | 2.2090 | -0.20 |

The largest shift is −2.6 mV, for 3:1 at `ff_cold_high`. The shift comes from the wire and contact resistance of the paths that carry the crowbar current at the threshold (supply buses, rails, contacts and the drain strap). In the centred op every fit and proof inverter draws its crowbar current at once, so the extracted shift also holds the drop caused by the other inverters (Centred sweep against the full sweep). An extraction of the nine-inverter layout with capacitance only (`parasitics = "c"`, one `signoff sim signoff/tiq.toml fit --corner tt` run with the full sweep before the configuration was committed with `"rc"`) gave the schematic thresholds to all five printed digits, as a DC solution should.

### Centred sweep against the full sweep

The centred method was compared with the full sweep that it replaced (commit 386ea93), at the six corners of the limits file, on both netlists and for both benches that measure thresholds. `make method-table OLD_TREE=<built checkout of 386ea93> JOBS=3` at commit 46f9024 ran `signoff sim signoff/tiq.toml fit` and `sizing` at `tt,ss_cold_low,ss_hot_low,ff_cold_high,sf_cold_low,fs_hot_high`, with and without `--schematic`, in both checkouts on 3 cores, and `tools/fit_table/method_table.tcl` compared the runs, with fit thresholds from the run logs (six digits and more) and proof thresholds from the sweep files of each run. Differences are new less old.

| Bench | Netlist | Largest difference (mV) | Where |
|---|---|---|---|
| fit | schematic | −0.006 | 1:3 at `ff_cold_high` |
| sizing | schematic | −0.024 | 1:12 at `sf_cold_low` |
| fit | extracted | +1.039 | 1:24 at `ff_cold_high` |
| sizing | extracted | +3.601 | uneven 2 (2:17) at `ff_cold_high` |

On the schematic netlist every threshold agrees within 0.05 mV. The largest gaps there belong to the old proof deck, whose 2 mV step leaves more interpolation error than the 1 mV step of the old fit bench.

On the extracted netlist most thresholds do not agree within 0.05 mV, and the difference is physical. The 23 inverters share supply rails and buses that carry wiring resistance, so each threshold depends on the current that the other inverters draw. The full sweep held every input at the same voltage, and when one inverter crossed, most others were far from their own thresholds and drew little current. In the centred op every measured inverter sits at its own threshold at once and draws its peak crowbar current, which lifts the VSS rail and pulls the VDD rail down. Thresholds of the n-heavy inverters therefore rise and those of the p-heavy ones fall. The shift grows with the finger count and with the supply current of the corner, so it is largest at `ff_cold_high` and smallest at `ss_cold_low`. The fit bench holds the inputs of the 14 proof inverters at VSS, which leaves only the nine fit inverters conducting. At commit cd588ee, with the proof inverters self-biased as well, the largest fit difference was +1.234 mV, so most of the shift comes from the fit inverters themselves.

| Np:Nn | tt (mV) | ss_cold_low (mV) | ss_hot_low (mV) | ff_cold_high (mV) | sf_cold_low (mV) | fs_hot_high (mV) |
|---|---|---|---|---|---|---|
| 1:24 | +0.599 | +0.317 | +0.352 | +1.039 | +0.387 | +0.759 |
| 1:12 | +0.449 | +0.245 | +0.268 | +0.786 | +0.297 | +0.570 |
| 1:6 | +0.296 | +0.154 | +0.174 | +0.512 | +0.198 | +0.365 |
| 1:3 | +0.195 | +0.110 | +0.116 | +0.345 | +0.134 | +0.237 |
| 1:1 | +0.111 | +0.062 | +0.068 | +0.185 | +0.078 | +0.127 |
| 3:1 | −0.042 | −0.020 | −0.034 | −0.077 | −0.024 | −0.075 |
| 6:1 | −0.072 | −0.035 | −0.043 | −0.122 | −0.046 | −0.091 |
| 12:1 | −0.186 | −0.101 | −0.116 | −0.322 | −0.115 | −0.245 |
| 24:1 | −0.110 | −0.056 | −0.069 | −0.198 | −0.068 | −0.150 |

The proof inverters of the `sizing` bench move in the same way, by +3.60 mV (uneven 2, 2:17) to −2.01 mV (uneven 7, 18:1) at `ff_cold_high` and by +2.09 mV to −1.14 mV at tt. The tt fit on the extracted inverters moves from Vtn = 0.7623 V, r = 3.1706 to 0.7632 V, 3.1770, and the binding figures move from 5.95 mV to 5.99 mV (`even_error_mv`) and from 5.52 mV to 5.19 mV (`uneven_error_mv`).

To confirm the cause, six inverters were simulated one at a time on the extracted tt netlist of the proof run, with every other input at VSS so that no other inverter conducts. Each was measured with the centred method and with a plain `.dc` sweep of its input in 0.1 mV steps over 4 mV around that result (KLU, scripts outside the project). Alone, the two methods agreed within 0.005 mV, and the threshold lies apart from both benches' values, which differ only in how the other 22 inverters are biased.

| Inverter | Alone, centred (V) | Alone, plain sweep (V) | Full sweep, 386ea93 (V) | Centred, cd588ee (V) |
|---|---|---|---|---|
| 1:24 | 0.943526 | 0.943526 | 0.943718 | 0.944427 |
| 1:1 | 1.381839 | 1.381840 | 1.382033 | 1.382187 |
| 3:1 | 1.618899 | 1.618900 | 1.618883 | 1.618843 |
| 24:1 | 2.028199 | 2.028200 | 2.028141 | 2.027921 |
| uneven 2 (2:17) | 1.041987 | 1.041990 | 1.042471 | 1.044561 |
| uneven 7 (18:1) | 1.981905 | 1.981900 | 1.981220 | 1.980077 |

The last column was taken before the fit bench held the proof inputs at VSS (commit 46f9024), which moved the extracted 1:24 threshold at tt from 0.944427 V to 0.944309 V. Neither bench measures an extracted inverter alone. For all six the full sweep comes closer to the inverter alone, because fewer neighbours conduct near any one crossing.

### Mismatch

`make mismatch-table` runs the `fit` bench at tt over 40 fixed-seed mismatch samples, once on the schematic netlist and once on the extracted one, and prints the standard deviation (with n − 1) of each threshold. `tools/fit_table/mismatch_table.tcl` reads every sample's run log and also checks each sigma against the one that `signoff sim` prints for the same samples. The schematic netlist carries each side of an inverter as one device with `mult` and `m` equal to its finger count, and the extracted netlist lists every finger as its own device, so the two views draw different random numbers and only their sigmas can be compared. A sigma over 40 samples carries about 11% sampling error, so each pair should agree within 30%. The table below comes from `make mismatch-table JOBS=8` at commit 2676d5b, with the centred sweep (runs in `build/tiq/mismatch_schematic` and `build/tiq/mismatch_extracted`, 51 s on 8 cores). The same target with the full sweep, on the files of commit 1581a71, took 12 min 37 s on 8 cores and gave the same sigmas to 0.01 mV.

| Np:Nn | Schematic σ(Vm) (mV) | Extracted σ(Vm) (mV) | Ratio |
|---|---|---|---|
| 1:24 | 2.12 | 1.97 | 1.08 |
| 1:12 | 2.76 | 2.62 | 1.05 |
| 1:6 | 3.57 | 3.12 | 1.15 |
| 1:3 | 4.36 | 3.89 | 1.12 |
| 1:1 | 7.69 | 7.33 | 1.05 |
| 3:1 | 6.11 | 5.24 | 1.17 |
| 6:1 | 3.81 | 4.10 | 0.93 |
| 12:1 | 2.56 | 3.03 | 0.85 |
| 24:1 | 2.45 | 2.84 | 0.86 |

Every pair agrees within 30%. The largest schematic-to-extracted ratio is 1.17 (3:1) and the smallest 0.85 (12:1), both inside the sampling error of two independent draws. The 1:1 inverter has the widest spread, because both of its devices are single fingers. For comparison, the same 40 schematic samples were run once on a copy of `tiq.spice` with `mult` removed (`m` alone, the form of the netlist before it carried `mult`, through a configuration in `build/` that differs from `signoff/tiq.toml` only in its schematic). Every multi-finger inverter then spread by 6.0 mV to 9.8 mV, and the ratio to the extracted sigma rose to 4.30 for 1:24 and 3.46 for 24:1. Only 1:1, whose devices are single fingers, gave the same 7.69 mV as above.

### Solver

The `fit` and `sizing` benches run with ngspice's KLU solver (`[spice] options` in `signoff/tiq.toml`, from the `solver` entry of its `[vars]`). `make solver-table` runs the `fit` bench at the three corners of `make fit-table` with the default solver (`-D solver=`) and with KLU, one after the other, and compares the thresholds to the six digits of the run logs and the analysis times that ngspice reports. The figures below come from one `make solver-table` run (`JOBS=3`, 8 cores) on the files of commit 1581a71, with the full sweep, and have not been made again with the centred sweep.

| View | Largest threshold difference (mV) | tt default / KLU (s) | ss_cold_low default / KLU (s) | ff_cold_high default / KLU (s) | Time ratio |
|---|---|---|---|---|---|
| schematic | 0.000 | 2.1 / 2.3 | 1.8 / 2.0 | 2.4 / 3.1 | 0.77 to 0.91 |
| extracted (RC) | 0.000 | 335.3 / 115.9 | 301.2 / 112.7 | 372.8 / 136.5 | 2.67 to 2.89 |

Every threshold of both views is the same to 10 µV with either solver, so KLU was adopted. It cuts the extracted bench to about 0.36 of its time. On the schematic, which has no wiring resistors, it is slightly slower.

The proof deck of the `sizing` bench first had a 0 V source from the sweep node to each of its 23 inputs. With KLU that deck needed six times the Newton iterations of the default solver near both ends of its sweep (0.66 V to 1.04 V: 2,518 iterations for 20 points against 162), and a whole tt run took 183 s against 71 s. The full-sweep deck of commit 386ea93 therefore tied every input to the sweep node itself. The centred deck again drives every input through its own sources, but its sweep never leaves the thresholds. At tt on the extracted netlist it took 1,146 Newton iterations with either solver, in 9.1 s with KLU against 13.6 s with the default solver (analysis time).

The table gives each deck at tt, before (commit 386ea93) and after (commit cd588ee). Every deck was run alone on one core with `rusage totiter time` added to its control script. Iterations count the op and the whole sweep. The wall time of the tool's decks is mostly the loading of the kit's combined library, which takes about 6 s for each run.

| Deck at tt | Iterations, full sweep | Iterations, centred | Analysis, full sweep (s) | Analysis, centred (s) | Wall, full sweep (s) | Wall, centred (s) |
|---|---|---|---|---|---|---|
| tool fit, 9 inverters | 24,614 | 1,007 | 0.95 | 0.11 | 7.1 | 7.0 |
| tool check, 14 inverters | 25,029 | 1,006 | 1.51 | 0.11 | 13.8 | 7.2 |
| finger grid of `make sizing-runs`, 300 inverters | 31,411 | 1,007 | 139.3 | 4.0 | 153.3 | 13.7 |
| `fit` bench, schematic | 26,113 | 1,007 | 10.6 | 0.2 | 11.1 | 0.9 |
| `fit` bench, extracted | 27,145 | 991 | 272.1 | 7.9 | 275.2 | 11.0 |
| `sizing` proof, extracted | 8,786 | 1,146 | 44.6 | 9.1 | 46.4 | 12.4 |

The full-sweep `fit` and proof decks swept 0 V to VDD in 1 mV steps and 0.2·VDD to 0.8·VDD in 2 mV steps. The op took 8 iterations in the tool's fit deck at tt, and each point of a centred sweep about ten.

## Sizing tool

`tools/tiqsize/` is a Tcl package (`package require tiqsize`, with the folder on `auto_path`) with a command-line entry. It reads a target file (a `target_v` column, one row per comparator) and writes the finger counts that put each inverter's threshold on its target at tt.

    tclsh tools/tiqsize/tiqsize.tcl ?--out DIR? ?--limits FILE? ?--corners NAME,...? ?--jobs N? ?TARGETS.csv ...?

| Option | Default | Meaning |
|---|---|---|
| `--out` | `build/tiqsize` | folder of the outputs and of one run folder per ngspice run |
| `--limits` | `signoff/tiq.limits.toml` | limits file whose `[[corner]]` tables give process, VDD and temperature |
| `--corners` | every corner of the limits file | the corners to fit and check; tt must be among them when targets are given |
| `--jobs` | the core count from `nproc` | ngspice processes at once |

Every deck holds the lines of the corner's process section of `libs.tech/combined/sky130.lib.spice`, with each included file named by its full path, because ngspice reads a section through `.lib` about twenty times slower (3.7 s against 0.2 s a run). It runs in batch mode with `set num_threads=1` and the kit's `ngbehavior=hsa`. The resistor and capacitor corners do not apply, because the decks hold transistors only. An inverter is one kit device a side with `w=1 l=1 mult=N m=N`. Its input is driven from a common offset node through a voltage-controlled source (`etie_<tag>`) and a 0 V source (`vin_<tag>`), as in the fit bench (Fit thresholds). Each deck first solves one `op` with every input following its own output, writes the op points to `op.dat`, holds every input at its op point and sweeps the offset node from −5 mV to +5 mV in 0.1 mV steps into `sweep.dat`. Vm is the input at which the output first falls through the input in that sweep, interpolated linearly between sweep points. An op point more than 0.1 mV from its crossing, or a sweep with no crossing inside its 10 mV, stops the tool.

1. **Fit.** At each corner one deck finds the thresholds of the nine fit inverters. Vtn, Vtp and the ratio r = βn/βp of one finger are fitted by least squares to the square-law threshold Vm = (Vtn + (VDD + Vtp)/sqrt(Kr)) / (1 + 1/sqrt(Kr)), with Kr = r·Nn/Np. The search is `math::optimize::nelderMead` over log(Vtn), log(-Vtp) and log(r), so Vtn > 0, Vtp < 0 and r > 0 hold for every trial point. It is restarted from its own result until the squared error stops falling, and a fit that has not settled after eight restarts is an error.
2. **Invert.** The tt fit gives sqrt(Kr) = (VDD + Vtp - Vth)/(Vth - Vtn). A target outside the predicted thresholds of (1, 24) and (24, 1) is refused.
3. **Snap.** Among the 300 legal pairs (Np and Nn from 1 to 24, Np + Nn at most 25) the pair nearest Kr/r in log(Nn/Np) is found. The pair with the fewest fingers whose predicted threshold lies within 1 mV of that pair's is chosen. A target whose chosen pair is predicted more than 15 mV away is refused.
4. **Check.** At each corner one deck finds the threshold of every chosen inverter, and it is compared with the prediction of that corner's fit.

| Output | Contents |
|---|---|
| `fit.csv` | `corner,vdd_v,temp_c,vtn_v,vtp_v,r,residual_mv`, with the worst fit residual of each corner |
| `fingers_<set>.csv` | `index,target_v,np,nn,predicted_v,simulated_v,error_mv,target_error_mv` at tt, one file for each target file (`targets_even.csv` gives `fingers_even.csv`, `targets.csv` gives `fingers.csv`) |
| `check.csv` | `set,corner,index,np,nn,predicted_v,simulated_v,error_mv` at every corner |
| `runs/fit_<corner>/`, `runs/check_<corner>/` | `deck.sp`, `.spiceinit`, `ngspice.log`, `op.dat` and `sweep.dat` of each run |

`error_mv` is the simulated threshold less the predicted one, and `target_error_mv` is the predicted threshold less the target. The tool removes the outputs of an earlier run before it reads anything, and writes new ones only after every step has passed. A run that stops for any reason therefore leaves no `fit.csv`, `check.csv` or fingers file. It stops with one line on standard error and exit status 1 in these cases:

| Case | Message |
|---|---|
| target outside the reach | `tiqsize: target 2.10 V at tt is outside the reachable range 0.9409 V to 2.0333 V` |
| snapped pair too far from the target | `tiqsize: target <V> V at tt snaps to (<np>, <nn>) at <V> V, <mV> mV away, more than 15 mV (reachable range ...)` |
| target file missing, garbled, empty or not a number | the file, the line and the fault |
| ngspice not on `PATH` | `tiqsize: ngspice is not on PATH` |
| ngspice error or non-zero exit | `tiqsize: ngspice failed in <run folder>: <first error line>` |
| no op points or no sweep written | `tiqsize: ngspice wrote no op points in <run folder>` (or `no sweep`) |
| op point more than 0.1 mV from its crossing | `tiqsize: the op point <V> V is <mV> mV from the crossing <V> V, more than 0.1 mV for out_<tag> in <sweep file>` |
| sweep without a crossing, or an op or sweep file with missing columns or an unparsed line | the file, the output and the line |

The two target sets of the block are `blocks/tiq/targets_even.csv` (1.00 V to 1.90 V in 0.15 V steps) and `blocks/tiq/targets_uneven.csv` (0.97, 1.04, 1.30, 1.42, 1.71, 1.88 and 1.98 V). Their fingers files are committed in `blocks/tiq/` and listed as `[[rebuilt]]` views, so a change in the models or the tool that moves a finger count fails sign-off until `make fingers` has been run. The centred sweep moved no finger count. It moved `target_error_mv` by 0.01 mV in rows 1 and 2 of `fingers_uneven.csv` and row 7 of `blocks/flash3/fingers.csv`, and these files were rebuilt with `make fingers` at commit e289130.

### Fit and check over corners

The fit of each corner and the worst gap between the checked and the predicted threshold of each set were made by `make sizing-table` at commit e289130 on the schematic decks of the tool.

| Corner | VDD (V) | T (°C) | Vtn (V) | Vtp (V) | r | Worst residual (mV) |
|---|---|---|---|---|---|---|
| tt | 3.3 | 27 | 0.7621 | -0.8069 | 3.1404 | 5.34 |
| ss_cold_low | 3.0 | -40 | 0.9010 | -1.0339 | 3.0888 | 2.09 |
| ss_hot_low | 3.0 | 125 | 0.6666 | -0.7053 | 2.5650 | 4.24 |
| ff_cold_high | 3.6 | -40 | 0.7985 | -0.8409 | 3.4894 | 8.66 |
| sf_cold_low | 3.0 | -40 | 0.7661 | -1.0734 | 3.1984 | 2.70 |
| fs_hot_high | 3.6 | 125 | 0.7123 | -0.4809 | 2.9079 | 8.61 |

| Corner | fingers_even (mV) | fingers_uneven (mV) |
|---|---|---|
| tt | 5.07 | 5.07 |
| ss_cold_low | 2.31 | 2.31 |
| ss_hot_low | 4.28 | 4.28 |
| ff_cold_high | 8.53 | 8.43 |
| sf_cold_low | 2.82 | 2.82 |
| fs_hot_high | 7.88 | 7.67 |

The fit is poorest at the two 3.6 V corners, and the check gaps follow the fit residuals. Against the full sweep of commit 12ec141 only r at `ff_cold_high` moved, by one in the last digit.

### Second methods

The tool's centred sweep with its own interpolation gave 1.620265 V for 3:1 at tt. Test `tiqsize-vm-sweep` compares it with ngspice's own `meas` on a plain `.dc` sweep of the same inverter from 1.60 V to 1.64 V in 0.1 mV steps, and passes within 0.05 mV. The centred decks were also compared with the full sweep they replaced (Centred sweep against the full sweep). One inversion is compared with a hand calculation in test `tiqsize-invert-hand`. With Vtn = 0.75 V, Vtp = -0.85 V, r = 3.0 and VDD = 3.3 V, a 1.40 V target needs Kr = 2.6095, the nearest legal ratio is (8, 7), and that pair is predicted at 1.3988 V.

The snap step was also compared with a centred sweep of every legal pair at tt (`make sizing-runs` at commit e289130, thresholds from the grid deck).

| Target (V) | Tool Np, Nn | Tool Vm (V) | Tool gap (mV) | Grid Np, Nn | Grid Vm (V) | Grid gap (mV) |
|---|---|---|---|---|---|---|
| 1.00 | (1, 13) | 0.9983 | -1.68 | (1, 13) | 0.9983 | -1.68 |
| 1.15 | (5, 19) | 1.1468 | -3.17 | (4, 15) | 1.1488 | -1.22 |
| 1.30 | (7, 11) | 1.2944 | -5.62 | (2, 3) | 1.3031 | +3.11 |
| 1.45 | (11, 8) | 1.4492 | -0.81 | (11, 8) | 1.4492 | -0.81 |
| 1.60 | (11, 4) | 1.6009 | +0.94 | (11, 4) | 1.6009 | +0.94 |
| 1.75 | (11, 2) | 1.7531 | +3.06 | (11, 2) | 1.7531 | +3.06 |
| 1.90 | (23, 2) | 1.9023 | +2.31 | (23, 2) | 1.9023 | +2.31 |

For five of the seven even targets the tool picks the pair that the grid finds nearest. At 1.15 V and 1.30 V the square-law fit ranks a neighbouring ratio first, and the tool's pair lands 3.2 mV and 5.6 mV from the target where the grid's best lands 1.2 mV and 3.1 mV away. Both are well inside 15 mV, and the difference is the fit's own residual (5.3 mV at tt), not a fault in the snap step.

### Run count

`make sizing-runs` (`tools/tiqsize/count_runs.tcl`) counts every ngspice start through a shim placed first on `PATH`. It sizes the seven even targets at all six corners with the tool, then finds the threshold of all 300 legal pairs at every corner, one deck a corner. The figures below are from that run at commit e289130 on 3 cores (`taskset -c 2,3,4 make sizing-runs`).

| Approach | ngspice runs | Inverters swept | Wall time (s) | Jobs | Cores |
|---|---|---|---|---|---|
| tiqsize (fit and check) | 12 | 96 | 33.4 | 3 | 3 |
| Finger grid (one deck a corner) | 6 | 1800 | 39.2 | 3 | 3 |

The tool needs 12 runs, the goal, and sweeps 16 inverters a corner. The grid needs fewer runs because each corner is one large deck, but it sweeps 19 times as many inverters. With the centred sweep the tool's runs are mostly the loading of the kit's library (about 6 s a run), so the grid now takes little longer than the tool. With the full sweep of commit 12ec141 the same run took 12.8 s and 94.0 s on 6 cores. With one pair to a deck the grid would be 1800 runs. The grid and the tool's own check deck agree on the tool's pairs within 0.04 mV, the rounding of `simulated_v` in the fingers file.

## Proof

`tools/tiqsize/prove.tcl` is the `sizing` bench of `signoff/tiq.toml`, a command bench that `signoff` runs on the extracted `tiq` netlist at every corner. Its deck includes the header and netlist that `signoff` supplies and drives each of the 23 inputs from the common offset node through its own sources, as the tool's decks do (Sizing tool). One op of the self-biased inverters and one sweep of ±5 mV in 0.1 mV steps give every threshold, and the bench exits non-zero when an op point lies more than 0.1 mV from its crossing. It fits Vtn, Vtp and r to the nine extracted fit inverters with the tool's own fit, predicts each proof inverter from the finger counts of the committed fingers files (the counts that the layout is drawn from and that lvs holds to the netlist), and compares the prediction with the simulated threshold.

In the centred op all 23 inverters conduct their peak crowbar current at once, which moves the extracted thresholds against those of the full sweep by up to 3.6 mV (Centred sweep against the full sweep).

| Figure | Meaning |
|---|---|
| `vtn_v`, `vtp_v`, `r`, `fit_residual_mv` | the fit of the corner on the extracted fit inverters |
| `even_error_mv` | worst absolute gap between simulated and predicted threshold of the seven even proof inverters |
| `uneven_error_mv` | the same for the seven uneven proof inverters |

The bench also writes `proof/proof.csv` (`inverter,np,nn,predicted_v,simulated_v,error_mv`) in its run folder. It exits non-zero when ngspice fails, when an op or sweep line cannot be parsed, when a sweep has no crossing, when an op point lies more than 0.1 mV from its crossing or when a port of the cell is no known inverter. The rows `sizing_even` and `sizing_uneven` bind at tt, and the same figures at every corner are stretch rows. The table is from `taskset -c 2,3,4 signoff run signoff/tiq.toml -j 3` at commit e289130.

| Corner | Vtn (V) | Vtp (V) | r | Fit residual (mV) | even_error_mv | uneven_error_mv |
|---|---|---|---|---|---|---|
| tt | 0.7632 | -0.8048 | 3.1770 | 5.26 | 5.99 | 5.19 |
| ss_cold_low | 0.9015 | -1.0326 | 3.1185 | 2.09 | 2.78 | 2.34 |
| ss_hot_low | 0.6671 | -0.7043 | 2.5820 | 4.17 | 4.90 | 4.44 |
| ff_cold_high | 0.8010 | -0.8376 | 3.5546 | 8.62 | 9.99 | 8.37 |
| sf_cold_low | 0.7667 | -1.0719 | 3.2336 | 2.67 | 3.39 | 2.85 |
| fs_hot_high | 0.7137 | -0.4784 | 2.9406 | 8.50 | 9.00 | 8.06 |

Both binding rows are met at tt with 9 mV or more to spare, and both stretch rows are met at every corner (worst 9.99 mV at `ff_cold_high`).

The fault `tests/faults/vtp_sign.patch` flips the sign of the Vtp term in the threshold equation of the tool. The fit then drives Vtp to its bound at 0 V, the worst fit residual at tt grows to 104 mV, and `sizing_even` fails with 70.11 mV at tt.

## Sign-off

`signoff/tiq.toml` includes the locked limits and configures drc, lvs, pex (with wire resistance), the `fit` and `sizing` benches with KLU (Solver), the project row `fit_op_gap`, three rebuilt views and two planted faults.

| Check | State |
|---|---|
| lock | pass |
| drc | pass, KLayout deck and Magic's full rules |
| lvs | pass, 46 devices and 48 ports |
| pex | pass, 356.7 fF and 5644 resistors of wiring |
| spec | pass, `sizing_even` 5.99 mV and `sizing_uneven` 5.19 mV at tt, `fit_op_gap` 0.0019 mV at `ff_cold_high` |
| rebuilt | pass, `blocks/tiq/tiq.spice`, `fingers_even.csv` and `fingers_uneven.csv` |
| faults | pass, `poly_spacing` caught by drc (poly.2) and `vtp_sign` caught by `spec:sizing_even` |

The run ends in `SIGNOFF PASS`. Sign-off runs the `fit` bench on the extracted netlist at every corner for the row `fit_op_gap`. The fault `tests/faults/poly_spacing.patch` moves the gate of `tiq_nfinger` 0.2 µm towards its drain, so that facing gates of a row are 0.1 µm apart, and is built with `make tiq-build`. The fault `vtp_sign` needs no build, because the proof bench reads the tool's source.

`signoff run signoff/tiq.toml` at commit e289130, after `make build`, took 48 s of wall time on 3 cores (`taskset -c 2,3,4`, `-j 3`), of which the spec check (the `fit` and `sizing` benches at six corners) took 35 s and the faults 13 s. On 2 cores (`taskset -c 2,3`, `-j 2`) it took 60 s, with 48 s for the spec check and 12 s for the faults. The full sweep of commit 386ea93 took 156 s on the same 3 cores (spec 110 s, faults 45 s), without the `fit` bench. In `.ci/run` at commit 2676d5b (clean clone, empty HOME, `taskset -c 0,1`, two cores) the tiq sign-off gave a spec check of 50 s and faults of 12 s, and the whole `.ci/run`, with the flash3 sign-off, took 27 min 47 s. A second `.ci/run` of the same code (7201a8d) gave 44 s and 11 s for tiq and 43 min 14 s in all (flash3 converter description, Sign-off time).
