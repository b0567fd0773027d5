# radixquant

radixquant sizes threshold-inverter quantizer (TIQ) comparators for the 3.3 V domain of SKY130 and builds converters from them. Every device is an `nfet_g5v0d10v5` or `pfet_g5v0d10v5`, and every block must hold its specification from 3.0 V to 3.6 V and from -40 °C to 125 °C. Each transistor is built from two hand-drawn leaf fingers (W = 1 µm, L = 1 µm), and an inverter is a row of fingers that share source and drain, so a switching threshold is set by whole finger counts.

| Block | Contents | Configuration | State |
|---|---|---|---|
| `tiq` | leaf fingers, nine fit inverters from 1:24 to 24:1 | `signoff/tiq.toml` | laid out; sizing tool not built |
| `flash3` | 3-bit TIQ flash converter with a NOR-ROM encoder | `signoff/flash3.toml` | not built |
| `strongarm` | clocked StrongARM sense amplifier | `signoff/strongarm.toml` | not built |

The block descriptions are in `doc/`, one file a block, with the review findings in `doc/design_review.rst`. What is not met or not built yet is listed in `signoff/pending`.

## Tools

| Tool | Version | Used for |
|---|---|---|
| ngspice | 45 | every bench |
| Magic | 8.3 | layout scripts, extraction |
| netgen | 1.5 | LVS, through `signoff` |
| KLayout | 0.30 | DRC, through `signoff` |
| tclsh | 8.6, with tcllib | netlist scripts, tools and tests |
| SKY130 PDK | `sky130A` under `$PDK_ROOT` | models, Magic technology, DRC decks |
| `signoff` | on `PATH` | the project's sign-off |

Magic runs with the project's own `blocks/sky130.magicrc`, which loads only the kit's technology file. No device generator or kit cell is used.

## Use

On a fresh machine two commands do all the set-up and the work:

    make          # builds every block (make build), then signs each one off (make signoff)
    make test     # the unit tests: tclsh tests/all.tcl

`make build` and its block targets (`make tiq-build`) build layouts and netlists and sign off nothing, so planted faults and CI build with them. `make fit-table` prints the fit-inverter thresholds, schematic against extracted. `make lock` copies the locked specification into `signoff/`.

## Sign-off

`signoff run signoff/NAME.toml` is the sign-off of a block. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is on the pending list, and `SIGNOFF FAIL` or `SIGNOFF ERROR` is a failure. The limits in `signoff/*.limits.toml` are locked copies of the specification and are never edited here.
