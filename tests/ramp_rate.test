package require tcltest
namespace import -force tcltest::*

source benches/flash3/ramp_figures.tcl

# the ramp bench at its own rate and at half of it, on the schematic at tt
set ramp_rate_out build/tests/ramp_rate
set ramp_rate_runs [dict create \
    full $ramp_rate_out/spec/ramp/tt_rate_1000.0_vdd_3.3 \
    half $ramp_rate_out/spec/ramp/tt_rate_500.0_vdd_3.3]

proc ramp_rate_gap {k} {
    set full [ramp_figures::measure [dict get $::ramp_rate_runs full] ramp]
    set half [ramp_figures::measure [dict get $::ramp_rate_runs half] ramp]
    expr {abs([dict get $full t${k}_v] - [dict get $half t${k}_v])}
}

test ramp-rate-run "ramp runs at tt on the schematic at 1 mV/us and at 0.5 mV/us" -body {
    file delete -force $ramp_rate_out
    exec signoff sim signoff/flash3.toml ramp --schematic --corner tt --samples 0 -j 2 \
        --at vdd=3.3 --at rate=1e3,500 --out $ramp_rate_out 2>@1
    lmap run {full half} {file isdirectory [dict get $ramp_rate_runs $run]}
} -result {1 1}

test ramp-rate-duration "the half-rate coarse pass lasts twice as long, 2.64 V at 0.5 mV/us" -body {
    lmap run {full half} {
        set path [file join [dict get $ramp_rate_runs $run] ramp_tran.dat]
        set last [lindex [split [string trim [bench_files::read_text ramp_rate $path]] \n] end]
        format %.3g [lindex [regexp -all -inline {\S+} $last] 0]
    }
} -result {0.00264 0.00528}

foreach k {1 2 3 4 5 6 7} {
    test ramp-rate-t$k "t${k}_v at half the rate lies within 0.05 mV of t${k}_v at the full rate" \
        -body [list expr "\[ramp_rate_gap $k\] <= 0.05e-3"] -result 1
}
