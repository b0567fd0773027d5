package require tcltest
namespace import -force tcltest::*

source benches/flash3/ramp_figures.tcl

source tests/ramp_runs.tcl

proc ramp_rate_gap {k} {
    set runs [ramp_runs::rates]
    set full [ramp_figures::measure [dict get $runs full] ramp]
    set half [ramp_figures::measure [dict get $runs half] ramp]
    expr {abs([dict get $full t${k}_v] - [dict get $half t${k}_v])}
}

test ramp-runs-measured "a sim whose rows were all measured counts as run, whether met or missed" -body {
    list [ramp_runs::measured "row dnl, met on the schematic: 0.05 LSB\nrow wrong_codes, missed on the schematic: 34 levels"] \
        [ramp_runs::measured "row dnl, met: 0.05 LSB\nrow span, not measured: 1 of 1 runs gave no value"] \
        [ramp_runs::measured "SIGNOFF ERROR: the topics are block"]
} -result {1 0 0}

test ramp-rate-run "ramp runs at tt on the schematic at 10 mV/us and at 5 mV/us" -body {
    set runs [ramp_runs::rates]
    lmap run {full half} {file isdirectory [dict get $runs $run]}
} -result {1 1}

test ramp-rate-duration "the half-rate coarse pass lasts twice as long, 2.64 V at 5 mV/us" -body {
    set runs [ramp_runs::rates]
    lmap run {full half} {
        set path [file join [dict get $runs $run] ramp_tran.dat]
        set last [lindex [split [string trim [bench_files::read_text ramp_rate $path]] \n] end]
        format %.3g [lindex [regexp -all -inline {\S+} $last] 0]
    }
} -result {0.000264 0.000528}

foreach k {1 2 3 4 5 6 7} {
    test ramp-rate-t$k "t${k}_v at half the rate lies within 0.05 mV of t${k}_v at the full rate" \
        -body [list expr "\[ramp_rate_gap $k\] <= 0.05e-3"] -result 1
}
