package require tcltest
namespace import -force tcltest::*

source benches/flash3/ramp_figures.tcl
source tests/misses.tcl

# --at vdd=3.3 replaces the 5 V supply of the stretch rows, so the ramp bench runs once
set slow_ramp_out build/tests/slow_ramp
set slow_ramp_runs [dict create \
    ramp $slow_ramp_out/spec/ramp/tt_vdd_3.3 \
    slow $slow_ramp_out/spec/slow_ramp/tt_vdd_3.3]

# known miss: at tt comparator 1 lags the 0.1 V/us ramp by about 22 ns, which puts
# slow_ramp's t1_v about 2.3 mV above ramp's
set slow_ramp_known_misses {1}

proc slow_ramp_figures {mode} {
    ramp_figures::measure [dict get $::slow_ramp_runs $mode] $mode
}

test slow-ramp-run "ramp and slow_ramp run at tt on the schematic" -body {
    file delete -force $slow_ramp_out
    exec signoff sim signoff/flash3.toml ramp slow_ramp --schematic --corner tt --samples 0 -j 2 \
        --at vdd=3.3 --out $slow_ramp_out 2>@1
    lmap mode {ramp slow} {file isdirectory [dict get $slow_ramp_runs $mode]}
} -result {1 1}

test slow-ramp-codes "the slow ramp at tt has every code in order" -body {
    set figures [slow_ramp_figures slow]
    list [dict get $figures missing_codes] [dict get $figures code_reversals]
} -result {0 0}

proc slow_ramp_gap {k} {
    set slow [dict get [slow_ramp_figures slow] t${k}_v]
    set ramp [dict get [slow_ramp_figures ramp] t${k}_v]
    expr {abs($slow - $ramp)}
}

foreach k {1 2 3 4 5 6 7} {
    set description "slow_ramp's t${k}_v lies within 2 mV of ramp's"
    if {$k in $slow_ramp_known_misses} {
        misses::listed_miss slow-ramp-t$k $description [format {
            set gap [slow_ramp_gap %d]
            dict create pass [expr {$gap <= 2e-3}] figure [format "%%.2f mV against 2 mV" [expr {$gap * 1e3}]]
        } $k]
        continue
    }
    test slow-ramp-t$k $description -body [list expr "\[slow_ramp_gap $k\] <= 2e-3"] -result 1
}
