source [file join [file dirname [file normalize [info script]]] bench_files.tcl]
namespace eval bench_compare {
    # each bench with its copy from the earlier commit
    variable pairs {ramp ramp_old steps steps_old supply supply_old}
    variable counts {missing_codes code_reversals dnl_worst_step delay_step glitches}

    # agreement asked of each figure, new against old
    variable limits {transition 0.05 window 0.05 delay 0.1 current 0.5}

    # room for the six digits that the post logs print
    variable rounding 1e-9
}

# runs of ramp, which each of the other five benches must have, and no other
proc bench_compare::runs {folder} {
    variable pairs
    set sets [dict create]
    foreach bench $pairs {
        set base [file join $folder $bench]
        if {![file isdirectory $base]} {
            error "bench_compare: $base is not a folder"
        }
        dict set sets $bench [lsort -dictionary [lmap path [glob -nocomplain -types d -directory $base *] {file tail $path}]]
    }
    set runs [dict get $sets ramp]
    if {[llength $runs] == 0} {
        error "bench_compare: no runs in [file join $folder ramp]"
    }
    dict for {bench held} $sets {
        foreach run $runs {
            if {$run ni $held} {
                error "bench_compare: [file join $folder $bench] has no run $run"
            }
        }
        foreach run $held {
            if {$run ni $runs} {
                error "bench_compare: [file join $folder ramp] has no run $run of [file join $folder $bench]"
            }
        }
    }
    return $runs
}

# the figures of each bench's post log for one run, each log read once
proc bench_compare::read_run {folder run} {
    variable pairs
    variable counts
    set logs [dict create]
    foreach bench $pairs {
        set path [file join $folder $bench $run post.log]
        dict set logs $bench [dict create path $path figures \
            [dict get [bench_files::read_log bench_compare $path $counts] figures]]
    }
    return $logs
}

proc bench_compare::figure {logs bench name} {
    if {![dict exists $logs $bench figures $name]} {
        error "bench_compare: [dict get $logs $bench path] has no $name"
    }
    dict get $logs $bench figures $name
}

# new and old figures of one run, and their differences: transitions and window in mV,
# delay in ns, average current in percent of the old
proc bench_compare::compare {folder run} {
    set logs [read_run $folder $run]
    set row [dict create run $run]
    set steps {}
    foreach k {1 2 3 4 5 6 7} {
        lappend steps [expr {([figure $logs ramp t${k}_v] - [figure $logs ramp_old t${k}_v]) * 1e3}]
    }
    dict set row transitions $steps
    dict set row window [expr {[figure $logs ramp window_mv] - [figure $logs ramp_old window_mv]}]
    foreach name {missing_codes code_reversals} {
        dict set row $name [list [figure $logs ramp_old $name] [figure $logs ramp $name]]
    }
    set old [figure $logs steps_old delay_ns]
    set new [figure $logs steps delay_ns]
    dict set row delay [list $old $new [expr {$new - $old}]]
    dict set row glitches [list [figure $logs steps_old glitches] [figure $logs steps glitches]]
    set old [figure $logs supply_old iavg_ma]
    set new [figure $logs supply iavg_ma]
    if {$old <= 0} {
        error "bench_compare: [dict get $logs supply_old path] gives iavg_ma $old"
    }
    dict set row current [list $old $new [expr {($new / $old - 1) * 100}]]
    return $row
}

# what in a row lies past its limit, as text
proc bench_compare::findings {row} {
    variable limits
    variable rounding
    set run [dict get $row run]
    set found {}
    foreach value [dict get $row transitions] k {1 2 3 4 5 6 7} {
        if {abs($value) > [dict get $limits transition] + $rounding} {
            lappend found [format "T%d at %s moved by %.3f mV" $k $run $value]
        }
    }
    if {abs([dict get $row window]) > [dict get $limits window] + $rounding} {
        lappend found [format "the window at %s moved by %.3f mV" $run [dict get $row window]]
    }
    foreach name {missing_codes code_reversals glitches} words {{missing codes} reversals glitches} {
        lassign [dict get $row $name] old new
        if {$old != $new} {
            lappend found "$words at $run went from $old to $new"
        }
    }
    if {abs([lindex [dict get $row delay] 2]) > [dict get $limits delay] + $rounding} {
        lappend found [format "the worst delay at %s moved by %.3f ns" $run [lindex [dict get $row delay] 2]]
    }
    if {abs([lindex [dict get $row current] 2]) > [dict get $limits current] + $rounding} {
        lappend found [format "the average current at %s moved by %.3f%%" $run [lindex [dict get $row current] 2]]
    }
    return $found
}

# the first of the largest magnitudes of each kind as {value run ?k?}
proc bench_compare::largest {rows} {
    set transition {0.0 {} {}}
    set window {0.0 {}}
    set delay {0.0 {}}
    set current {0.0 {}}
    foreach row $rows {
        set run [dict get $row run]
        foreach value [dict get $row transitions] k {1 2 3 4 5 6 7} {
            if {abs($value) > abs([lindex $transition 0])} {
                set transition [list $value $run $k]
            }
        }
        foreach name {window delay current} value [list [dict get $row window] [lindex [dict get $row delay] 2] [lindex [dict get $row current] 2]] {
            if {abs($value) > abs([lindex [set $name] 0])} {
                set $name [list $value $run]
            }
        }
    }
    dict create transition $transition window $window delay $delay current $current
}

# a figure for the table, without the minus sign of a value that rounds to zero
proc bench_compare::number {pattern value} {
    regsub {^-(0\.0+)$} [format $pattern $value] {\1} text
    regsub {^([+-])(0\.0+)$} $text {+\2} text
    return $text
}

proc bench_compare::table {rows} {
    set lines [list \
        "| Run | T1 | T2 | T3 | T4 | T5 | T6 | T7 (mV) | Window (mV) | Missing codes | Reversals | Worst delay (ns) | Glitches | Average current (mA) | Agrees |" \
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    set found {}
    foreach row $rows {
        set cells [list [dict get $row run]]
        foreach value [dict get $row transitions] {
            lappend cells [number %.3f $value]
        }
        lappend cells [number %.3f [dict get $row window]]
        foreach name {missing_codes code_reversals} {
            lappend cells [join [dict get $row $name] " to "]
        }
        lassign [dict get $row delay] old new step
        lappend cells [format "%.3f to %.3f (%s)" $old $new [number %+.3f $step]]
        lappend cells [join [dict get $row glitches] " to "]
        lassign [dict get $row current] old new percent
        lappend cells [format "%.5f to %.5f (%s%%)" $old $new [number %+.3f $percent]]
        set row_found [findings $row]
        lappend cells [expr {[llength $row_found] ? "no" : "yes"}]
        lappend lines "| [join $cells { | }] |"
        lappend found {*}$row_found
    }

    set largest [largest $rows]
    lassign [dict get $largest transition] value run k
    lappend lines ""
    if {$run eq ""} {
        lappend lines "Every transition is the same in both benches."
    } else {
        lappend lines [format "Largest transition difference: %.3f mV (T%d, %s)." $value $k $run]
    }
    foreach name {window delay current} words {window {worst delay} {average current}} format {"%.3f mV" "%.3f ns" "%.3f%%"} {
        lassign [dict get $largest $name] value run
        if {$run eq ""} {
            lappend lines "The $words is the same in both benches at every run."
        } else {
            lappend lines [format "Largest %s difference: $format (%s)." $words $value $run]
        }
    }
    if {[llength $found]} {
        lappend lines "" "Past the agreement asked:"
        foreach item $found {
            lappend lines "- $item"
        }
    } else {
        lappend lines "" "Every figure agrees within what is asked."
    }
    join $lines \n
}

proc bench_compare::main {argv} {
    if {[llength $argv] != 1} {
        error "usage: bench_compare.tcl SPEC_FOLDER"
    }
    set folder [lindex $argv 0]
    table [lmap run [runs $folder] {compare $folder $run}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {bench_compare::main $argv} text]} {
        puts stderr $text
        exit 1
    }
    puts $text
}
