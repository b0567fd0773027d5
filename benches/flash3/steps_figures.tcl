source [file join [file dirname [file normalize [info script]]] bench_files.tcl]
namespace eval steps_figures {
    variable columns {time src vin d2 d1 d0 vdd}

    # the staircase of steps.sp: the code of every level, in order
    variable codes {0 1 2 3 4 5 6 7 0 7 6 5 4 3 2 1 0}
    variable level_time 100e-9
    variable edge_time 1e-9

    # time points of ngspice land on the level ends to within this
    variable tolerance 1e-15

    # the largest time step of the bench, so a crossing between rows further apart is not timed
    variable resolution 1e-9
}

# rows of steps.dat as lists {time d2 d1 d0 vdd}
proc steps_figures::read_data {path} {
    variable columns
    lmap row [bench_files::rows steps_figures $path $columns time] {
        lmap name {time d2 d1 d0 vdd} {dict get $row $name}
    }
}

# bit b (0 for d2, 1 for d1, 2 for d0) of a point, read against half of its supply
proc steps_figures::bit {point b} {
    expr {[lindex $point $b+1] > [lindex $point 4] / 2.0}
}

proc steps_figures::code {point} {
    expr {4 * [bit $point 0] + 2 * [bit $point 1] + [bit $point 2]}
}

# times at which bit b crosses half the supply between consecutive points
proc steps_figures::crossings {path points b} {
    variable resolution
    set times {}
    set line_number 2
    foreach before [lrange $points 0 end-1] after [lrange $points 1 end] {
        incr line_number
        if {[bit $before $b] == [bit $after $b]} {
            continue
        }
        lassign $before t0
        lassign $after t1
        if {$t1 - $t0 > $resolution * 1.001} {
            error [format "steps_figures: %s lines %d and %d: %s crosses half the supply between rows %.4g s apart, more than the %.4g s step of the bench" \
                $path [expr {$line_number - 1}] $line_number [lindex {d2 d1 d0} $b] [expr {$t1 - $t0}] $resolution]
        }
        set v0 [expr {[lindex $before $b+1] - [lindex $before 4] / 2.0}]
        set v1 [expr {[lindex $after $b+1] - [lindex $after 4] / 2.0}]
        lappend times [expr {$t0 + ($t1 - $t0) * $v0 / ($v0 - $v1)}]
    }
    return $times
}

# the point at a time, interpolated between the rows around it
proc steps_figures::sample {points time} {
    variable tolerance
    set after [lsearch -bisect -real -index 0 $points $time]
    set row [lindex $points $after]
    if {$after < 0 || abs([lindex $row 0] - $time) <= $tolerance || $after == [llength $points] - 1} {
        return $row
    }
    set next [lindex $points $after+1]
    set fraction [expr {($time - [lindex $row 0]) / ([lindex $next 0] - [lindex $row 0])}]
    lmap a $row b $next {expr {$a + ($b - $a) * $fraction}}
}

# unformatted figures, with the reasons for failing values under notes
proc steps_figures::figures {path points} {
    variable codes
    variable level_time
    variable edge_time
    variable tolerance
    set notes {}

    set levels [llength $codes]
    set end_time [expr {$levels * $level_time}]
    set last_time [lindex $points end 0]
    if {$last_time < $end_time - $tolerance} {
        error [format "steps_figures: %s ends at %.4g s, before the staircase ends at %.4g s" $path $last_time $end_time]
    }
    set times [lmap point $points {lindex $point 0}]
    set crossings [lmap b {0 1 2} {crossings $path $points $b}]

    set delays {}
    set glitches 0
    for {set level 0} {$level < $levels} {incr level} {
        set start [expr {$level * $level_time}]
        set stop [expr {$start + $level_time}]
        set low [expr {$level == 0 ? -$tolerance : $start + $tolerance}]
        set high [expr {$stop + $tolerance}]
        if {[llength [lmap time $times {expr {$time > $low && $time <= $high ? 1 : [continue]}}]] == 0} {
            error [format "steps_figures: %s holds no row in level %d (%.4g s to %.4g s)" $path $level $start $stop]
        }
        set expected [lindex $codes $level]
        set previous [lindex $codes [expr {max($level - 1, 0)}]]

        # a bit that crosses more often than the change of code needs
        set last ""
        set glitched 0
        foreach b {0 1 2} weight {4 2 1} {
            set inside [lmap time [lindex $crossings $b] {expr {$time > $low && $time <= $high ? $time : [continue]}}]
            set needed [expr {($expected & $weight) != ($previous & $weight)}]
            if {[llength $inside] > $needed} {
                set glitched 1
            }
            if {[llength $inside] > 0} {
                set last [expr {$last eq "" ? [lindex $inside end] : max($last, [lindex $inside end])}]
            }
        }
        if {$glitched} {
            incr glitches
            lappend notes "level $level (code $expected) has more crossings than its change of code needs"
        }
        if {$level == 0} {
            continue
        }

        # the code at the end of the level decides before any crossing is timed
        set final [code [sample $points $stop]]
        set step_name "step $level ($previous to $expected)"
        if {$final != $expected} {
            lappend delays [expr {$level_time * 1e9}]
            lappend notes "$step_name ends its level on code $final"
        } elseif {$last eq ""} {
            lappend delays [expr {$level_time * 1e9}]
            lappend notes "$step_name has no bit crossing within its level"
        } else {
            lappend delays [expr {($last - $start - $edge_time / 2.0) * 1e9}]
        }
    }

    # a later step must be slower by more than rounding to be the worst
    set worst 1
    for {set step 1} {$step <= [llength $delays]} {incr step} {
        if {[lindex $delays $step-1] > [lindex $delays $worst-1] + 1e-6} {
            set worst $step
        }
    }

    set figures [dict create delay_ns [lindex $delays $worst-1] delay_step $worst glitches $glitches]
    for {set step 1} {$step <= [llength $delays]} {incr step} {
        dict set figures delay_$step [lindex $delays $step-1]
    }
    dict set figures notes $notes
    return $figures
}

proc steps_figures::measure {folder} {
    set path [file join $folder steps.dat]
    figures $path [read_data $path]
}

proc steps_figures::report {figures} {
    bench_files::report $figures
}

proc steps_figures::main {argv} {
    set folder [bench_files::folder steps_figures "steps_figures.tcl ?FOLDER?" $argv]
    report [measure $folder]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {steps_figures::main $argv} text]} {
        puts stderr $text
        exit 1
    }
    puts $text
}
