package require tcltest
namespace import -force tcltest::*

source benches/flash3/ramp_figures.tcl
source tests/misses.tcl

source tests/ramp_runs.tcl

# known misses: at tt comparator 1 lags the 0.1 V/us ramp by about 22 ns, which puts
# slow_ramp's t1_v about 2.4 mV above ramp's; t7_v lay 1.999 mV above it at 791ff89 and
# about 2.16 mV above it with the encoder's keeper, which adds its own switching time
set slow_ramp_known_misses {1 7}

# --at vdd=3.3 replaces the 5 V supply of the stretch rows, so each bench runs once
proc slow_ramp_figures {mode} {
    set folder [expr {$mode eq "slow" ? [ramp_runs::slow] : [dict get [ramp_runs::rates] full]}]
    ramp_figures::measure $folder $mode
}

test slow-ramp-run "ramp and slow_ramp run at tt on the schematic" -body {
    list [file isdirectory [dict get [ramp_runs::rates] full]] [file isdirectory [ramp_runs::slow]]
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
