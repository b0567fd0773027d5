source [file join [file dirname [file normalize [info script]]] bench_files.tcl]
namespace eval staircase_table {
    variable corners {
        tt ss_cold_low ss_hot_low ff_cold_high sf_cold_low fs_hot_high
        tt_vdd_5.0 ss_cold_low_vdd_5.0 ss_hot_low_vdd_5.0 ff_cold_high_vdd_5.0 sf_cold_low_vdd_5.0 fs_hot_high_vdd_5.0
    }

    variable benches {steps supply}
    variable counts {delay_step glitches}
}

# figures and notes of one post.log
proc staircase_table::read_log {path} {
    variable counts
    bench_files::read_log staircase_table $path $counts
}

# corners that both benches ran, in table order
proc staircase_table::select {folder} {
    variable corners
    variable benches
    set present [dict create]
    foreach bench $benches {
        set base [file join $folder spec $bench]
        if {![file isdirectory $base]} {
            error "staircase_table: $base is not a folder"
        }
        dict set present $bench [lmap path [glob -nocomplain -types d -directory $base *] {file tail $path}]
    }

    set runs {}
    foreach run $corners {
        set held [lmap bench $benches {expr {$run in [dict get $present $bench] ? $bench : [continue]}}]
        set lacking [lmap bench $benches {expr {$bench in $held ? [continue] : $bench}}]
        if {[llength $lacking] == 0} {
            lappend runs $run
        } elseif {[llength $held]} {
            error "staircase_table: run $run is in spec/$held but not in spec/$lacking of $folder"
        }
    }
    if {[llength $runs] == 0} {
        error "staircase_table: no steps and supply runs in [file join $folder spec]"
    }
    return $runs
}

proc staircase_table::read_runs {folder runs} {
    variable benches
    set result [dict create]
    foreach run $runs {
        foreach bench $benches {
            set path [file join $folder spec $bench $run post.log]
            if {![file isfile $path]} {
                error "staircase_table: run $run has no $bench post.log ($path)"
            }
            dict set result $run $bench [dict merge [read_log $path] [dict create path $path]]
        }
    }
    return $result
}

proc staircase_table::figure {figures run bench name} {
    if {![dict exists $figures $run $bench figures $name]} {
        error "staircase_table: run $run: [dict get $figures $run $bench path] has no $name"
    }
    dict get $figures $run $bench figures $name
}

# the run with the greatest value of a figure, the earlier run on a tie
proc staircase_table::pick {figures runs bench name} {
    set best ""
    foreach run $runs {
        set value [figure $figures $run $bench $name]
        if {$best eq "" || $value > $best} {
            set best $value
            set chosen $run
        }
    }
    list $best $chosen
}

proc staircase_table::summary {figures runs label} {
    lassign [pick $figures $runs steps delay_ns] delay delay_run
    lassign [pick $figures $runs supply iavg_ma] current current_run
    list \
        [format "Worst delay%s: %.2f ns at %s, step %d." $label $delay $delay_run [figure $figures $delay_run steps delay_step]] \
        [format "Largest average current%s: %.4f mA at %s." $label $current $current_run]
}

proc staircase_table::table {figures runs} {
    variable benches
    set lines [list \
        "| Run | Worst delay (ns) | Step | Glitches | Average current (mA) | Static current (mA) | Switching (\u00b5A) |" \
        "|---|---|---|---|---|---|---|"]
    foreach run $runs {
        set cells [list $run]
        foreach {bench name pattern} {
            steps delay_ns %.2f steps delay_step %d steps glitches %d
            supply iavg_ma %.4f supply istatic_ma %.4f supply switching_ua %.3f
        } {
            lappend cells [format $pattern [figure $figures $run $bench $name]]
        }
        lappend lines "| [join $cells { | }] |"
    }

    # worst cases at 3.3 V, then at 5 V
    set low [lmap run $runs {expr {[string match *_vdd_5.0 $run] ? [continue] : $run}}]
    set high [lmap run $runs {expr {[string match *_vdd_5.0 $run] ? $run : [continue]}}]
    lappend lines ""
    if {[llength $low]} {
        lappend lines {*}[summary $figures $low ""]
    }
    if {[llength $high]} {
        lappend lines {*}[summary $figures $high " at 5 V"]
    }

    set notes {}
    foreach run $runs {
        foreach bench $benches {
            foreach note [dict get $figures $run $bench notes] {
                lappend notes "Note for $run: $note."
            }
        }
    }
    if {[llength $notes]} {
        lappend lines "" {*}$notes
    }
    join $lines \n
}

proc staircase_table::main {argv} {
    if {[llength $argv] != 1 || [string match -* [lindex $argv 0]]} {
        error "usage: staircase_table.tcl FOLDER"
    }
    set folder [lindex $argv 0]
    set runs [select $folder]
    table [read_runs $folder $runs] $runs
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {staircase_table::main $argv} text]} {
        puts stderr $text
        exit 1
    }
    puts $text
}
