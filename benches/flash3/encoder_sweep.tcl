source [file join [file dirname [file normalize [info script]]] bench_files.tcl]
namespace eval encoder_sweep {
    variable transitions {1 2 3 4 5 6 7}
    variable ramp_columns {time ck d2 d1 d0 vdd}
    variable level_columns {level_end ck d2 d1 d0 vdd}
    variable undecided 1e-6
    # the ramp must reach both rails to this
    variable rail_tolerance 1e-6
}

proc encoder_sweep::ramp_path {folder k} {
    file join $folder encoder_sweep_ramp_$k.dat
}

proc encoder_sweep::levels_path {folder k} {
    file join $folder encoder_sweep_levels_$k.dat
}

# code on D2 D1 D0, each output against half of its row's supply
proc encoder_sweep::code {path row} {
    variable undecided
    set half [expr {[dict get $row vdd] / 2.0}]
    set code 0
    foreach name {d2 d1 d0} {
        set offset [expr {[dict get $row $name] - $half}]
        if {abs($offset) <= $undecided} {
            error "encoder_sweep: $path: $name is [dict get $row $name] V at c_k [dict get $row ck] V, within 1 uV of half the supply"
        }
        set code [expr {2 * $code + ($offset > 0)}]
    }
    return $code
}

# rows with their codes, checked to run from code k - 1 to code k
proc encoder_sweep::read_run {path columns k what} {
    set rows [bench_files::rows encoder_sweep $path $columns ck]
    set codes [lmap row $rows {code $path $row}]
    set first [lindex $codes 0]
    set last [lindex $codes end]
    if {$first != $k - 1 || $last != $k} {
        error "encoder_sweep: $path: the $what of transition $k runs from code $first to code $last, not from [expr {$k - 1}] to $k"
    }
    dict create rows $rows codes $codes
}

# largest rise of c_k from one row to the next
proc encoder_sweep::largest_step {rows} {
    set largest 0.0
    set previous ""
    foreach row $rows {
        set ck [dict get $row ck]
        if {$previous ne "" && $ck - $previous > $largest} {
            set largest [expr {$ck - $previous}]
        }
        set previous $ck
    }
    return $largest
}

# c_k of the first and last rows whose code is neither k - 1 nor k, or of the two rows
# around the change where every row is right
proc encoder_sweep::region {run k} {
    set rows [dict get $run rows]
    set codes [dict get $run codes]
    set first [lsearch -exact -not $codes [expr {$k - 1}]]
    set last [expr {[llength $codes] - 1}]
    while {[lindex $codes $last] == $k} {
        incr last -1
    }
    lsort -real [list [dict get [lindex $rows $first] ck] [dict get [lindex $rows $last] ck]]
}

# wrong levels of one transition, and the c_k over which they are wrong: each level stands
# for the c_k from halfway to the level below to halfway to the level above
proc encoder_sweep::transition {folder k} {
    variable ramp_columns
    variable level_columns
    variable rail_tolerance
    set ramp_path [ramp_path $folder $k]
    set levels_path [levels_path $folder $k]
    set ramp [read_run $ramp_path $ramp_columns $k ramp]
    set levels [read_run $levels_path $level_columns $k staircase]

    # the ramp over 0 .. VDD
    set ramp_rows [dict get $ramp rows]
    set start [dict get [lindex $ramp_rows 0] ck]
    set end [lindex $ramp_rows end]
    if {abs($start) > $rail_tolerance || abs([dict get $end ck] - [dict get $end vdd]) > $rail_tolerance} {
        error "encoder_sweep: $ramp_path: the ramp of transition $k runs from $start V to [dict get $end ck] V, not from 0 to the [dict get $end vdd] V supply"
    }

    # the staircase over the ramp's region
    lassign [region $ramp $k] bottom top
    set level_rows [dict get $levels rows]
    set foot [dict get [lindex $level_rows 0] ck]
    set head [dict get [lindex $level_rows end] ck]
    if {$foot > $bottom || $head < $top} {
        error "encoder_sweep: $levels_path: the staircase of transition $k from $foot V to $head V does not cover the ramp's region from $bottom V to $top V"
    }

    set codes [dict get $levels codes]
    set wrong 0
    set width 0.0
    set lowest ""
    set highest ""
    set count [llength $codes]
    for {set index 1} {$index < $count - 1} {incr index} {
        set code [lindex $codes $index]
        if {$code == $k - 1 || $code == $k} {
            continue
        }
        incr wrong
        set below [dict get [lindex $level_rows [expr {$index - 1}]] ck]
        set above [dict get [lindex $level_rows [expr {$index + 1}]] ck]
        set width [expr {$width + ($above - $below) / 2.0}]
        set ck [dict get [lindex $level_rows $index] ck]
        if {$lowest eq ""} {
            set lowest $ck
        }
        set highest $ck
    }
    dict create wrong $wrong width $width lowest $lowest highest $highest levels $count \
        ramp_step [largest_step $ramp_rows] level_step [largest_step $level_rows]
}

# unformatted figures in print order, then notes
proc encoder_sweep::figures {folder} {
    variable transitions
    set results [dict create]
    foreach k $transitions {
        dict set results $k [transition $folder $k]
    }

    set figures [dict create wrong_codes 0]
    set notes {}
    set ramp_step 0.0
    set level_step 0.0
    dict for {k result} $results {
        dict incr figures wrong_codes [dict get $result wrong]
        dict set figures wrong_codes_$k [dict get $result wrong]
        set ramp_step [expr {max($ramp_step, [dict get $result ramp_step])}]
        set level_step [expr {max($level_step, [dict get $result level_step])}]
        if {[dict get $result wrong] > 0} {
            lappend notes [format "transition %d: %d of %d levels wrong, from c_k = %.5f V to %.5f V" \
                $k [dict get $result wrong] [dict get $result levels] [dict get $result lowest] [dict get $result highest]]
        }
    }
    dict for {k result} $results {
        dict set figures wrong_width_mv_$k [expr {[dict get $result width] * 1e3}]
    }
    dict set figures ramp_step_mv [expr {$ramp_step * 1e3}]
    dict set figures level_step_mv [expr {$level_step * 1e3}]
    dict set figures notes $notes
    return $figures
}

proc encoder_sweep::main {argv} {
    bench_files::report [figures [bench_files::folder encoder_sweep "encoder_sweep.tcl ?FOLDER?" $argv]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {encoder_sweep::main $argv} text]} {
        puts stderr $text
        exit 1
    }
    puts $text
}
