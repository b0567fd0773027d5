# tiq block

The `tiq` block holds the leaf fingers from which every radixquant transistor is built, and the nine fit inverters whose switching thresholds calibrate the sizing tool. Every device is a `nfet_g5v0d10v5` or `pfet_g5v0d10v5` finger with W = 1 µm and L = 1 µm. An inverter with Np p fingers and Nn n fingers is two rows of abutting fingers that share source and drain, so its threshold is set by the ratio Nn/Np.

## Leaf fingers

Both fingers are painted by `blocks/tiq/leaf.tcl` (diffusion, poly, contacts, local interconnect and metal 1). No kit cell or device generator is used, and Magic runs with `blocks/sky130.magicrc`, which loads only the kit's technology file.

| Cell | Device | Tap | Size (µm) |
|---|---|---|---|
| `tiq_nfinger` | `nfet_g5v0d10v5`, W = 1, L = 1 | p tap under the VSS rail | 1.79 × 2.08 |
| `tiq_pfinger` | `pfet_g5v0d10v5`, W = 1, L = 1 | n tap under the VDD rail, in its own n-well | 1.79 × 2.08, n-well 0.33 beyond |

Each finger carries its source contact column on the left and its drain column on the right, both on metal 1. The source metal runs into the rail, and the drain metal and the gate poly run to the top edge of the cell, where the inverter joins them. The tap is 0.37 µm from the channel diffusion (diff/tap.15b) and sits under the rail along the whole finger, so every finger is tapped.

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

`blocks/tiq/tile.tcl` stacks the nine fit inverters (1:24, 1:12, 1:6, 1:3, 1:1, 3:1, 6:1, 12:1 and 24:1), every second one mirrored, so that facing rows share a rail and an n-well. Metal 2 buses on the left join the VSS and VDD rails. `make tiq-build` writes `build/tiq/tiq.gds` and its Magic cells, and `blocks/tiq/netlist.tcl` writes the schematic netlist `blocks/tiq/tiq.spice` (one kit device a side with `m` set to the finger count). The netlist is committed, and sign-off compares it with the one rebuilt in `build/tiq/`.

| Port | Direction | Description |
|---|---|---|
| `in_<np>_<nn>` | input | gate of fit inverter Np:Nn, metal 1 |
| `out_<np>_<nn>` | output | drain of fit inverter Np:Nn, metal 1 |
| VDD | supply | 3.3 V nominal, metal 2 bus |
| VSS | supply | ground and substrate, metal 2 bus |

The layout is 1787.1 µm² (figure `tiq.area_um2` of `signoff run signoff/tiq.toml`).

## Fit thresholds

`benches/tiq/fit.sp` ties the nine inputs to one swept source, each through its own source, and runs one DC sweep from 0 V to VDD in 1 mV steps. The threshold `vm_<np>_<nn>` is the input at which the output equals the input, interpolated linearly by `.meas`. The table was made by `make fit-table` at commit 11da6f8. The extracted netlist uses `parasitics = "rc"`, and the shift is extracted less schematic. Figures are printed to five significant digits, so the shift resolves 0.1 mV.

| Np:Nn | tt schematic (V) | tt extracted (V) | shift (mV) | ss_cold_low schematic (V) | ss_cold_low extracted (V) | shift (mV) | ff_cold_high schematic (V) | ff_cold_high extracted (V) | shift (mV) |
|---|---|---|---|---|---|---|---|---|---|
| 1:24 | 0.9442 | 0.9435 | -0.79 | 1.0120 | 1.0116 | -0.40 | 0.9996 | 0.9987 | -0.92 |
| 1:12 | 1.0062 | 1.0053 | -0.90 | 1.0526 | 1.0520 | -0.60 | 1.0627 | 1.0614 | -1.30 |
| 1:6 | 1.0844 | 1.0835 | -0.90 | 1.1020 | 1.1014 | -0.60 | 1.1455 | 1.1442 | -1.30 |
| 1:3 | 1.1828 | 1.1819 | -0.90 | 1.1629 | 1.1624 | -0.50 | 1.2528 | 1.2515 | -1.30 |
| 1:1 | 1.3828 | 1.3818 | -1.00 | 1.2852 | 1.2848 | -0.40 | 1.4764 | 1.4749 | -1.50 |
| 3:1 | 1.6203 | 1.6190 | -1.30 | 1.4304 | 1.4297 | -0.70 | 1.7470 | 1.7446 | -2.40 |
| 6:1 | 1.7716 | 1.7710 | -0.60 | 1.5232 | 1.5230 | -0.20 | 1.9194 | 1.9181 | -1.30 |
| 12:1 | 1.9103 | 1.9102 | -0.10 | 1.6090 | 1.6090 | +0.00 | 2.0764 | 2.0760 | -0.40 |
| 24:1 | 2.0279 | 2.0280 | +0.10 | 1.6828 | 1.6830 | +0.20 | 2.2092 | 2.2090 | -0.20 |

The largest shift is -2.4 mV, for 3:1 at `ff_cold_high`. The shift comes from the wire and contact resistance of the paths that carry the crowbar current at the threshold (supply buses, rails, contacts and the drain strap). An extraction of the same layout with capacitance only (`parasitics = "c"`, one `signoff sim signoff/tiq.toml fit --corner tt` run before the configuration was committed with `"rc"`) gave the schematic thresholds to all five printed digits, as a DC sweep should.

At tt the fit inverters reach 0.944 V to 2.028 V, the range that the sizing tool may assign. At `ss_cold_low` the same ratios reach only 1.012 V to 1.683 V.

## Sign-off

`signoff/tiq.toml` includes the locked limits and configures drc, lvs, pex (with wire resistance), the `fit` bench, the rebuilt netlist and one planted fault.

| Check | State |
|---|---|
| lock | pass |
| drc | pass, KLayout deck and Magic's full rules |
| lvs | pass, 18 devices and 20 ports |
| pex | pass, 106.6 fF of wiring |
| rebuilt | pass, `blocks/tiq/tiq.spice` |
| faults | pass, `poly_spacing` caught by drc (poly.2) |
| spec | open, `sizing_even` and `sizing_uneven` wait for the sizing tool |

The fault `tests/faults/poly_spacing.patch` moves the gate of `tiq_nfinger` 0.2 µm towards its drain, so that facing gates of a row are 0.1 µm apart, and is built with `make tiq-build`. The sizing rows and their stretch rows at the other corners have no bench until the sizing tool exists, and stay in `signoff/pending`.

At commit a38353f, a whole `signoff run signoff/tiq.toml` took 7.4 s of wall time on two cores (`taskset -c 0,1` on an 8-core machine) and 8.6 s on all eight. `.ci/run` on a clean clone with an empty HOME took 12.4 s on the same two cores.
