package require math::optimize

namespace eval tiqsize {
    variable max_fingers 24
    variable max_total 25
    variable snap_window_mv 1.0
    variable target_limit_mv 15.0
    # fit start and restart limits
    variable fit_start {0.7 -0.8 3.0}
    variable fit_restarts 8
    variable fit_iterations 4000
}

# a fit is a dict of corner, vdd, vtn, vtp and r; r is beta_n / beta_p of one finger
proc tiqsize::threshold {fit np nn} {
    set vdd [dict get $fit vdd]
    set vtn [dict get $fit vtn]
    set vtp [dict get $fit vtp]
    set root [expr {sqrt([dict get $fit r] * $nn / double($np))}]
    expr {($vtn + ($vdd + $vtp) / $root) / (1.0 + 1.0 / $root)}
}

proc tiqsize::check_pair {np nn} {
    variable max_fingers
    variable max_total
    foreach name {np nn} value [list $np $nn] {
        # plain decimal only, since Tcl reads 0x3 as hex and 010 as octal
        if {![regexp {^-?(0|[1-9][0-9]*)$} $value]} {
            error "tiqsize: $name = $value is not an integer"
        }
        if {$value < 1} {
            error "tiqsize: $name = $value is below 1"
        }
        if {$value > $max_fingers} {
            error "tiqsize: $name = $value is above $max_fingers"
        }
    }
    if {$np + $nn > $max_total} {
        error "tiqsize: np + nn = [expr {$np + $nn}] is above $max_total"
    }
}

proc tiqsize::legal_pairs {} {
    variable max_fingers
    variable max_total
    set pairs {}
    for {set np 1} {$np <= $max_fingers} {incr np} {
        for {set nn 1} {$nn <= $max_fingers && $np + $nn <= $max_total} {incr nn} {
            lappend pairs [list $np $nn]
        }
    }
    return $pairs
}

# lowest and highest threshold that the finger limits allow
proc tiqsize::reach {fit} {
    variable max_fingers
    list [threshold $fit 1 $max_fingers] [threshold $fit $max_fingers 1]
}

proc tiqsize::range_text {fit} {
    lassign [reach $fit] low high
    format "%.4f V to %.4f V" $low $high
}

# Kr = r Nn / Np that puts the threshold on the target
proc tiqsize::invert {fit target} {
    lassign [reach $fit] low high
    if {$target < $low || $target > $high} {
        error [format "tiqsize: target %s V at %s is outside the reachable range %s" \
            $target [dict get $fit corner] [range_text $fit]]
    }
    set vdd [dict get $fit vdd]
    set root [expr {($vdd + [dict get $fit vtp] - $target) / ($target - [dict get $fit vtn])}]
    expr {$root * $root}
}

# closest legal ratio in log, then the fewest fingers within the snap window of it
proc tiqsize::snap {fit target} {
    variable snap_window_mv
    variable target_limit_mv
    set goal [expr {log([invert $fit $target] / [dict get $fit r])}]
    set ranked {}
    foreach pair [legal_pairs] {
        lassign $pair np nn
        set distance [expr {abs(log(double($nn) / $np) - $goal)}]
        lappend ranked [list $np $nn $distance [threshold $fit $np $nn]]
    }
    set ranked [lsort -real -index 2 $ranked]
    set best [lindex $ranked 0 3]
    set choice {}
    foreach row $ranked {
        lassign $row np nn distance predicted
        if {abs($predicted - $best) * 1000.0 > $snap_window_mv} {
            continue
        }
        if {$choice eq "" || $np + $nn < [lindex $choice 0] + [lindex $choice 1]} {
            set choice $row
        }
    }
    lassign $choice np nn distance predicted
    set miss [expr {($predicted - $target) * 1000.0}]
    if {abs($miss) > $target_limit_mv} {
        error [format "tiqsize: target %s V at %s snaps to (%d, %d) at %.4f V, %.1f mV away, more than %s mV (reachable range %s)" \
            $target [dict get $fit corner] $np $nn $predicted $miss $target_limit_mv [range_text $fit]]
    }
    dict create np $np nn $nn predicted $predicted target_error_mv $miss
}

# every target is snapped before any row is returned, so one refusal returns nothing
proc tiqsize::size {fit targets} {
    set rows {}
    foreach target $targets {
        lappend rows [snap $fit $target]
    }
    return $rows
}

proc tiqsize::worst_gap {gaps} {
    if {[llength $gaps] == 0} {
        error "tiqsize: no gaps to take the worst of"
    }
    set worst 0.0
    foreach gap $gaps {
        if {![string is double -strict $gap]} {
            error "tiqsize: gap '$gap' is not a number"
        }
        set worst [expr {max($worst, abs($gap))}]
    }
    return $worst
}

proc tiqsize::squared_error {points vdd corner a b c} {
    set fit [dict create corner $corner vdd $vdd vtn [expr {exp($a)}] vtp [expr {-exp($b)}] r [expr {exp($c)}]]
    set sum 0.0
    foreach point $points {
        lassign $point np nn vm
        set sum [expr {$sum + ([threshold $fit $np $nn] - $vm) ** 2}]
    }
    return $sum
}

# least squares over log(vtn), log(-vtp) and log(r), which holds vtn > 0, vtp < 0 and r > 0;
# nelderMead is restarted from its own result until the error stops falling
proc tiqsize::fit {corner vdd points} {
    variable fit_start
    variable fit_restarts
    variable fit_iterations
    if {[llength $points] < 3} {
        error "tiqsize: a fit at $corner needs three thresholds or more, got [llength $points]"
    }
    lassign $fit_start vtn vtp r
    set x [list [expr {log($vtn)}] [expr {log(-$vtp)}] [expr {log($r)}]]
    set best Inf
    set settled 0
    for {set i 0} {$i < $fit_restarts} {incr i} {
        set result [math::optimize::nelderMead [list tiqsize::squared_error $points $vdd $corner] $x \
            -ftol 1e-12 -maxiter $fit_iterations -scale {0.1 0.1 0.1}]
        set x [dict get $result x]
        set next [dict get $result y]
        if {$best - $next <= 1e-15} {
            set settled 1
            break
        }
        set best $next
    }
    if {!$settled} {
        error "tiqsize: the fit at $corner did not settle in $fit_restarts restarts"
    }
    lassign $x a b c
    set fit [dict create corner $corner vdd $vdd vtn [expr {exp($a)}] vtp [expr {-exp($b)}] r [expr {exp($c)}]]
    set residuals {}
    foreach point $points {
        lassign $point np nn vm
        lappend residuals [expr {([threshold $fit $np $nn] - $vm) * 1000.0}]
    }
    dict set fit residual_mv [worst_gap $residuals]
    return $fit
}

namespace eval tiqsize {
    # np nn of the fit inverters, which span every ratio that snap can choose
    variable fit_pairs {
        {1 24} {1 12} {1 6} {1 3} {1 1} {3 1} {6 1} {12 1} {24 1}
    }
}

# {tag np nn} of each fit inverter, tagged np_nn
proc tiqsize::fit_inverters {} {
    variable fit_pairs
    lmap pair $fit_pairs {
        lassign $pair np nn
        list ${np}_$nn $np $nn
    }
}
