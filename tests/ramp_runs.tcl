# schematic runs at tt that the ramp-rate and slow-ramp tests share, each simulated once a test run
namespace eval ramp_runs {
    variable out build/tests/ramp_runs
    variable outcome
    if {![info exists outcome]} {
        array set outcome {}
    }
}

# ramp at its own rate and at half of it
proc ramp_runs::rates {} {
    run rates ramp --at vdd=3.3 --at rate=1e4,5e3
    variable out
    dict create full $out/rates/spec/ramp/tt_rate_10000.0_vdd_3.3 half $out/rates/spec/ramp/tt_rate_5000.0_vdd_3.3
}

# slow_ramp, which the slow-ramp test compares with the full-rate ramp
proc ramp_runs::slow {} {
    run slow slow_ramp --at vdd=3.3
    variable out
    return $out/slow/spec/slow_ramp/tt_vdd_3.3
}

# a run that failed fails every test that reads it, without running again
proc ramp_runs::run {name args} {
    variable out
    variable outcome
    if {![info exists outcome($name)]} {
        file delete -force $out/$name
        set status [catch {
            exec signoff sim signoff/flash3.toml {*}$args --schematic --corner tt --samples 0 -j 2 \
                --out $out/$name 2>@1
        } message]
        set outcome($name) [list $status $message]
    }
    lassign $outcome($name) status message
    if {$status && ![measured $message]} {
        error "ramp_runs: signoff sim of $name failed: $message"
    }
}

# Every row of the output was measured, met or missed. signoff sim exits 1 on a missed
# row, such as wrong_codes on the present encoder, and these tests read the figures only.
proc ramp_runs::measured {message} {
    set rows [regexp -all -inline -line {^row \S+, \S+} $message]
    if {[llength $rows] == 0} {
        return 0
    }
    foreach row $rows {
        if {![regexp {, (met|missed)$} $row]} {
            return 0
        }
    }
    return 1
}
