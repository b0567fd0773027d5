source [file join [file dirname [file normalize [info script]]] ramp_figures.tcl]
namespace eval ramp_compare {
    variable transitions {1 2 3 4 5 6 7}

    # agreement asked of every transition and window, in volts, with room for rounding
    variable agreement 0.05e-3
    variable rounding 1e-12
}

proc ramp_compare::runs {folder} {
    if {![file isdirectory $folder]} {
        error "ramp_compare: $folder is not a folder"
    }
    set runs [lsort -dictionary [lmap path [glob -nocomplain -types d -directory $folder *] {file tail $path}]]
    if {[llength $runs] == 0} {
        error "ramp_compare: no runs in $folder"
    }
    return $runs
}

# figures of one run, with every transition and the window
proc ramp_compare::figures {folder run mode} {
    variable transitions
    set figures [ramp_figures::measure [file join $folder $run] $mode]
    foreach name [concat [lmap k $transitions {string cat t $k _v}] window_mv] {
        if {![dict exists $figures $name]} {
            error "ramp_compare: run $run in $folder has no $name ([join [dict get $figures notes] {, }])"
        }
    }
    return $figures
}

# one row a run: transient minus DC for every transition and the window, in volts
proc ramp_compare::compare {pairs} {
    variable transitions
    set rows {}
    foreach {dc_folder transient_folder} $pairs {
        # signoff sim adds the run without mismatch to the transient samples, because
        # rows without samples read that bench too, so only a DC run sets a row
        set runs [runs $dc_folder]
        set others [runs $transient_folder]
        set missing [lmap run $runs {expr {$run in $others ? [continue] : $run}}]
        if {[llength $missing]} {
            error "ramp_compare: $transient_folder has no run [join $missing {, }] of $dc_folder"
        }
        foreach run $runs {
            set dc [figures $dc_folder $run dc]
            set transient [figures $transient_folder $run ramp]
            set steps [lmap k $transitions {
                expr {[dict get $transient t${k}_v] - [dict get $dc t${k}_v]}
            }]
            set dc_window [expr {[dict get $dc window_mv] * 1e-3}]
            set transient_window [expr {[dict get $transient window_mv] * 1e-3}]
            lappend rows [dict create run $run steps $steps dc_window $dc_window \
                transient_window $transient_window window [expr {$transient_window - $dc_window}]]
        }
    }
    return $rows
}

# the first of the largest magnitudes as {value run k}
proc ramp_compare::largest {rows} {
    set transition {0.0 {} {}}
    set window {0.0 {}}
    foreach row $rows {
        foreach step [dict get $row steps] k $::ramp_compare::transitions {
            if {abs($step) > abs([lindex $transition 0])} {
                set transition [list $step [dict get $row run] $k]
            }
        }
        if {abs([dict get $row window]) > abs([lindex $window 0])} {
            set window [list [dict get $row window] [dict get $row run]]
        }
    }
    list $transition $window
}

proc ramp_compare::agrees {row} {
    variable agreement
    variable rounding
    foreach value [concat [dict get $row steps] [dict get $row window]] {
        if {abs($value) > $agreement + $rounding} {
            return 0
        }
    }
    return 1
}

proc ramp_compare::table {rows} {
    set lines [list \
        "| Run | T1 | T2 | T3 | T4 | T5 | T6 | T7 (mV) | Window DC | Window transient | Window (mV) | Within 0.05 mV |" \
        "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    foreach row $rows {
        set cells [list [dict get $row run]]
        foreach value [concat [dict get $row steps] [dict get $row dc_window] [dict get $row transient_window] [dict get $row window]] {
            lappend cells [format %.3f [expr {$value * 1e3}]]
        }
        lappend cells [expr {[agrees $row] ? "yes" : "no"}]
        lappend lines "| [join $cells { | }] |"
    }
    lassign [largest $rows] transition window
    lassign $transition value run k
    if {$run eq ""} {
        lappend lines "" "Every transition is the same in both benches."
    } else {
        lappend lines "" [format "Largest transition difference: %.3f mV (T%d, %s)." [expr {$value * 1e3}] $k $run]
    }
    lassign $window value run
    if {$run eq ""} {
        lappend lines "Every window is the same in both benches."
    } else {
        lappend lines [format "Largest window difference: %.3f mV (%s)." [expr {$value * 1e3}] $run]
    }
    join $lines \n
}

proc ramp_compare::main {argv} {
    if {[llength $argv] == 0 || [llength $argv] % 2 != 0} {
        error "usage: ramp_compare.tcl DC_FOLDER TRANSIENT_FOLDER ?DC_FOLDER TRANSIENT_FOLDER ...?"
    }
    table [compare $argv]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {ramp_compare::main $argv} text]} {
        puts stderr $text
        exit 1
    }
    puts $text
}
