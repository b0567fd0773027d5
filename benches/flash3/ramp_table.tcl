source [file join [file dirname [file normalize [info script]]] bench_files.tcl]
namespace eval ramp_table {
    variable corners {
        tt ss_cold_low ss_hot_low ff_cold_high sf_cold_low fs_hot_high
        tt_vdd_5.0 ss_cold_low_vdd_5.0 ss_hot_low_vdd_5.0 ff_cold_high_vdd_5.0 sf_cold_low_vdd_5.0 fs_hot_high_vdd_5.0
    }

    variable counts {missing_codes code_reversals}
    variable dnl_limit 0.5
}

# figures and notes of one post.log
proc ramp_table::read_log {path} {
    variable counts
    bench_files::read_log ramp_table $path $counts
}

# {group number} of a mismatch sample, or nothing for a corner
proc ramp_table::sample {run} {
    if {[regexp {^(.+)_sample_([0-9]+)$} $run -> group number]} {
        return [list $group [scan $number %d]]
    }
    return {}
}

# the named runs, or every run in the folder, as corners and samples in table order
proc ramp_table::select {folder runs} {
    variable corners
    set base [file join $folder spec ramp]
    if {![file isdirectory $base]} {
        error "ramp_table: $base is not a folder"
    }
    if {[llength $runs] == 0} {
        set present [lmap path [glob -nocomplain -types d -directory $base *] {file tail $path}]
        set named [lmap corner $corners {expr {$corner in $present ? $corner : [continue]}}]
        set sampled [lmap run $present {expr {[llength [sample $run]] ? $run : [continue]}}]
    } else {
        foreach run $runs {
            if {![file isdirectory [file join $base $run]]} {
                error "ramp_table: run $run is not in $base"
            }
        }
        set named [lmap run $runs {expr {[llength [sample $run]] ? [continue] : $run}}]
        set sampled [lmap run $runs {expr {[llength [sample $run]] ? $run : [continue]}}]
    }
    if {[llength $named] + [llength $sampled] == 0} {
        error "ramp_table: no ramp runs in $base"
    }

    # groups in corner order, then samples by number
    set keys [lmap run [lsort -unique $sampled] {
        lassign [sample $run] group number
        set rank [lsearch -exact $corners $group]
        list [expr {$rank < 0 ? [llength $corners] : $rank}] $group $number $run
    }]
    set keys [lsort -integer -index 2 $keys]
    set keys [lsort -dictionary -index 1 $keys]
    set keys [lsort -integer -index 0 $keys]
    dict create corners $named samples [lmap key $keys {lindex $key 3}]
}

proc ramp_table::read_run {folder runs} {
    set result [dict create]
    foreach run $runs {
        set path [file join $folder spec ramp $run post.log]
        if {![file isfile $path]} {
            error "ramp_table: run $run has no post.log ($path)"
        }
        dict set result $run [dict merge [read_log $path] [dict create path $path]]
    }
    return $result
}

proc ramp_table::figure {figures run name} {
    if {![dict exists $figures $run figures $name]} {
        error "ramp_table: run $run: [dict get $figures $run path] has no $name"
    }
    dict get $figures $run figures $name
}

# a figure that a note may leave out prints as an empty cell
proc ramp_table::optional {figures run name pattern} {
    if {![dict exists $figures $run figures $name] && [llength [dict get $figures $run notes]]} {
        return ""
    }
    format $pattern [figure $figures $run $name]
}

proc ramp_table::notes {figures runs} {
    set lines {}
    foreach run $runs {
        foreach note [dict get $figures $run notes] {
            lappend lines "Note for $run: $note."
        }
    }
    return $lines
}

proc ramp_table::corners {figures runs} {
    set lines [list \
        "| Run | T1 (V) | T2 (V) | T3 (V) | T4 (V) | T5 (V) | T6 (V) | T7 (V) | LSB (mV) | DNL (LSB) | INL (LSB) | Span (V) | Window (mV) | Missing codes | Reversals |" \
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    foreach run $runs {
        set cells [list $run]
        foreach k {1 2 3 4 5 6 7} {
            lappend cells [optional $figures $run t${k}_v %.4f]
        }
        lappend cells [optional $figures $run lsb_mv %.1f]
        foreach {name pattern} {dnl_lsb %.3f inl_lsb %.3f span_v %.3f window_mv %.2f missing_codes %d code_reversals %d} {
            lappend cells [format $pattern [figure $figures $run $name]]
        }
        lappend lines "| [join $cells { | }] |"
    }
    set notes [notes $figures $runs]
    if {[llength $notes]} {
        lappend lines "" {*}$notes
    }
    join $lines \n
}

# the sample with the greatest value of a figure, or the least with -1, the lower number on a tie
proc ramp_table::pick {figures runs name {sense 1}} {
    set best ""
    foreach run $runs {
        set value [figure $figures $run $name]
        set number [lindex [sample $run] 1]
        if {$best eq "" || $sense * ($value - $best) > 0 || ($value == $best && $number < $chosen)} {
            set best $value
            set chosen $number
        }
    }
    list $best $chosen
}

proc ramp_table::samples {figures runs} {
    variable dnl_limit
    set lines [list \
        "| Group | Samples | Worst DNL (LSB) | Sample | Worst INL (LSB) | Sample | Least span (V) | Sample | Worst window (mV) | Sample | Missing codes | Reversals | DNL at most $dnl_limit LSB |" \
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    set groups [dict create]
    foreach run $runs {
        dict lappend groups [lindex [sample $run] 0] $run
    }
    dict for {group members} $groups {
        set missing 0
        set reversals 0
        set passing 0
        foreach run $members {
            incr missing [figure $figures $run missing_codes]
            incr reversals [figure $figures $run code_reversals]
            incr passing [expr {[figure $figures $run dnl_lsb] <= $dnl_limit}]
        }
        set cells [list $group [llength $members]]
        foreach {name sense pattern} {dnl_lsb 1 %.3f inl_lsb 1 %.3f span_v -1 %.3f window_mv 1 %.2f} {
            lassign [pick $figures $members $name $sense] value number
            lappend cells [format $pattern $value] $number
        }
        lappend cells $missing $reversals $passing
        lappend lines "| [join $cells { | }] |"
    }
    set notes [notes $figures $runs]
    if {[llength $notes]} {
        lappend lines "" {*}$notes
    }
    join $lines \n
}

proc ramp_table::main {argv} {
    if {[llength $argv] < 1 || [string match -* [lindex $argv 0]]} {
        error "usage: ramp_table.tcl FOLDER ?RUN ...?"
    }
    set folder [lindex $argv 0]
    set chosen [select $folder [lrange $argv 1 end]]
    set corners [dict get $chosen corners]
    set samples [dict get $chosen samples]
    set figures [read_run $folder [concat $corners $samples]]
    set parts {}
    if {[llength $corners]} {
        lappend parts [corners $figures $corners]
    }
    if {[llength $samples]} {
        lappend parts [samples $figures $samples]
    }
    join $parts \n\n
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {ramp_table::main $argv} text]} {
        puts stderr $text
        exit 1
    }
    puts $text
}
