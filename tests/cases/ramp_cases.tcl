# writes the ramp, slow-ramp and comparison case folders beside this file, each from
# its transitions and the fine points that differ from a clean converter's, and the
# single-file cases of the transient format
set here [file dirname [file normalize [info script]]]
set columns {v-sweep vin d2 d1 d0 vdd}
set transient_columns {time src vin d2 d1 d0 vdd}
set low 1.381417517e-08

proc line {fields} {
    join [lmap field $fields {format " %-16s" $field}] ""
}

proc row {scale vin code vdd} {
    set outputs [lmap weight {4 2 1} {expr {$code & $weight ? $vdd : $::low}}]
    line [lmap value [list $scale $vin {*}$outputs $vdd] {format %.9e $value}]
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_lines {path lines} {
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# the data files take no comment line, so each folder names its generator in a note
proc write_note {folder} {
    write_lines [file join $folder README] [list \
        "Written by tests/cases/ramp_cases.tcl, run from the repository root with" \
        "`tclsh tests/cases/ramp_cases.tcl`. The data files are made up, not simulated."]
}

proc write_file {path points vdd} {
    set lines [list [line $::columns]]
    foreach {vin code} $points {
        lappend lines [row $vin $vin $code $vdd]
    }
    write_lines $path $lines
}

# the same points as a transient pass at rate V/s from its first input, with vin on src
proc transient_row {time vin code vdd} {
    set outputs [lmap weight {4 2 1} {expr {$code & $weight ? $vdd : $::low}}]
    line [lmap value [list $time $vin $vin {*}$outputs $vdd] {format %.12e $value}]
}

proc write_transient_file {path points vdd rate} {
    set lines [list [line $::transient_columns]]
    set start [lindex $points 0]
    foreach {vin code} $points {
        lappend lines [transient_row [expr {($vin - $start) / $rate}] $vin $code $vdd]
    }
    write_lines $path $lines
}

# a settled staircase from its first input, one row a level, with the codes given
proc write_levels {path start codes vdd} {
    set lines [list [line $::transient_columns]]
    set level 0
    foreach code $codes {
        lappend lines [transient_row [expr {($level + 1) * 1.01e-6}] [expr {$start + $level * 1e-5}] $code $vdd]
        incr level
    }
    write_lines $path $lines
}

# the three passes of a transition in the transient format and its staircase; the made-up
# coarser passes hold the points of the finest, and the staircase is clean, so that the
# passes are tested alone
proc write_passes {folder k points vdd} {
    foreach name [list ramp_tran_${k}_1.dat ramp_tran_${k}_2.dat ramp_tran_$k.dat] {
        write_transient_file [file join $folder $name] $points $vdd 10
    }
    set below [expr {$k - 1}]
    write_levels [file join $folder ramp_levels_$k.dat] [lindex $points 0] [list $below $below $k $k] $vdd
}

# a clean converter: coarse points between the fine sweeps and three fine points
# across each centre, with the code given by the transitions below each point
proc code {vin transitions} {
    set code 0
    foreach transition $transitions {
        if {$transition <= $vin} {
            incr code
        }
    }
    return $code
}

proc clean {transitions centres vdd} {
    set start [expr {0.1 * $vdd}]
    set stop [expr {0.9 * $vdd}]
    set inputs [list $start [expr {($start + [lindex $centres 0]) / 2}]]
    foreach centre [lrange $centres 0 end-1] next [lrange $centres 1 end] {
        lappend inputs [expr {($centre + $next) / 2}]
    }
    lappend inputs [expr {([lindex $centres end] + $stop) / 2}] $stop
    set coarse {}
    foreach vin $inputs {
        lappend coarse $vin [code $vin $transitions]
    }
    set fines {}
    foreach centre $centres {
        set points {}
        foreach vin [list [expr {$centre - 2e-3}] $centre [expr {$centre + 2e-3}]] {
            lappend points $vin [code $vin $transitions]
        }
        lappend fines $points
    }
    list $coarse $fines
}

# a case: name, supply, transitions, {k points ...} fine sweeps that replace the clean
# ones, and the fine-sweep centres where they are not the transitions
proc write_case {name vdd transitions {changes {}} {centres {}}} {
    if {$centres eq ""} {
        set centres $transitions
    }
    lassign [clean $transitions $centres $vdd] coarse fines
    foreach {k points} $changes {
        lset fines $k-1 $points
    }
    set folder [file join $::here ramp_$name]
    file delete -force $folder
    file mkdir $folder
    write_note $folder
    write_file [file join $folder ramp.dat] $coarse $vdd
    write_transient_file [file join $folder ramp_tran.dat] $coarse $vdd 1e3
    foreach points $fines k {1 2 3 4 5 6 7} {
        write_file [file join $folder ramp_$k.dat] $points $vdd
        write_passes $folder $k $points $vdd
    }
    return $folder
}

# a slow ramp at 0.1 V/us from 1 V, from the same points in rising order
proc write_transient {name transitions {changes {}}} {
    lassign [clean $transitions $transitions 3.3] coarse fines
    foreach {k points} $changes {
        lset fines $k-1 $points
    }
    set points {}
    foreach {vin code} [concat {*}$fines] {
        lappend points [list $vin $code]
    }
    set lines [list [line $::transient_columns]]
    foreach point [lsort -real -index 0 $points] {
        lassign $point vin code
        lappend lines [transient_row [expr {($vin - 1.0) / 0.1e6}] $vin $code 3.3]
    }
    set folder [file join $::here slow_ramp_$name]
    file delete -force $folder
    file mkdir $folder
    write_note $folder
    write_lines [file join $folder slow_ramp.dat] $lines
}

set even {1.05 1.21 1.37 1.53 1.69 1.85 2.01}

# codes
write_case missing_code 3.3 {1.05 1.21 1.45 1.45 1.69 1.85 2.01} {
    3 {1.448 2 1.45 4 1.452 4}
    4 {1.4485 2 1.4505 4 1.4525 4}
}
write_case reversal 3.3 $even {
    4 {1.528 3 1.53 4 1.5315 3 1.533 4 1.535 4}
}
write_case window_1.1 3.3 $even {
    3 {1.368 2 1.3689 5 1.37 3 1.372 3}
}
write_case window_0.9 3.3 $even {
    3 {1.368 2 1.3691 5 1.37 3 1.372 3}
}
write_case no_code7 3.3 {1.05 1.21 1.37 1.53 1.69 1.85} {} $even
write_case five_volt 5.0 {1.29 1.60 1.95 2.32 2.65 3.00 3.33}

write_transient window_9ns $even {
    3 {1.368 2 1.3691 5 1.37 3 1.372 3}
}

# worst step
write_case dnl_first 3.3 {1.05 1.29 1.45 1.61 1.77 1.93 2.13}
write_case dnl_last 3.3 {1.05 1.25 1.41 1.57 1.73 1.89 2.13}

# garbled folders
set folder [write_case missing_column 3.3 $even]
write_lines [file join $folder ramp_3.dat] [list [line {v-sweep vin d2 d0 vdd}] \
    [line {1.368000000e+00 1.368000000e+00 1.381417517e-08 1.381417517e-08 3.300000000e+00}]]
write_lines [file join $folder ramp_tran_3.dat] [list [line {time src vin d2 d0 vdd}] \
    [line {0.000000000000e+00 1.368000000000e+00 1.368000000000e+00 1.381417517000e-08 1.381417517000e-08 3.300000000000e+00}]]

set folder [write_case unparsed_line 3.3 $even]
foreach name {ramp.dat ramp_tran.dat} {
    set channel [open [file join $folder $name] a]
    puts $channel "Warning: singular matrix"
    close $channel
}

set folder [write_case missing_fine 3.3 $even]
file delete [file join $folder ramp_5.dat] [file join $folder ramp_tran_5.dat]

set folder [write_case partial_passes 3.3 $even]
file delete [file join $folder ramp_tran_3_2.dat]

# a transient case whose passes of transition 4 are given as {pass points ...}, pass 3 the finest
proc write_placed {name passes} {
    set folder [write_case $name 3.3 $::even]
    foreach {pass points} $passes {
        set file [expr {$pass == 3 ? "ramp_tran_4.dat" : "ramp_tran_4_$pass.dat"}]
        write_transient_file [file join $folder $file] $points 3.3 10
    }
    foreach name [glob -directory $folder ramp.dat ramp_?.dat] {
        file delete $name
    }
    return $folder
}

# transition 4 on the second point of the finest pass, on its last point, on the
# coarser pass's point just below the finest pass, and just above it
write_placed pass_edge_low {
    1 {1.5297 3 1.5303 4 1.5306 4} 2 {1.5297 3 1.5303 4 1.5306 4} 3 {1.5299 3 1.53 4 1.5301 4}
}
write_placed pass_edge_high {
    1 {1.5297 3 1.5303 4 1.5306 4} 2 {1.5297 3 1.5303 4 1.5306 4} 3 {1.5298 3 1.5299 3 1.53 4}
}
write_placed pass_below {
    1 {1.5297 3 1.52995 4 1.5306 4} 2 {1.5297 3 1.52995 4 1.5306 4} 3 {1.53 4 1.5301 4 1.5302 4}
}
write_placed pass_above {
    1 {1.5297 3 1.5303 4 1.5306 4} 2 {1.5297 3 1.5303 4 1.5306 4} 3 {1.5298 3 1.5299 3 1.53 3}
}

# a wrong code of pass 1 inside the span of pass 2, which pass 2 replaces, and a 0.1 mV
# run of code 7 on pass 2 outside the finest pass, which stays at pass 2's step
write_placed passes_nested {
    1 {1.527 3 1.528 3 1.529 0 1.530 4 1.531 4 1.532 4}
    2 {1.5285 3 1.5286 3 1.5287 7 1.5288 3 1.5289 3 1.5295 3 1.5300 4 1.5305 4}
    3 {1.5296 3 1.5298 3 1.5299 3 1.53 4 1.5302 4}
}

# a coarse pass that steps from code 4 to code 6, with no passes around T5
set folder [write_case coarse_skips_code 3.3 $even]
set lines [split [string trim [read_text [file join $folder ramp_tran.dat]]] \n]
write_lines [file join $folder ramp_tran.dat] [lsearch -all -inline -not $lines "*1.770000000000e+00*"]
foreach name [glob -directory $folder ramp_tran_5*.dat ramp_levels_5.dat ramp.dat ramp_?.dat] {
    file delete $name
}

# uneven transient steps, finest at each transition as ngspice takes them, and in the
# third window a run of code 5 over the last 0.9 mV below the transition. The bound is
# 9.5e-4 because the offset 9e-4 is computed a hair above 9e-4.
proc uneven {centre transitions {wrong 0}} {
    set offsets {2e-8 5e-8 1e-7 3e-7 1e-6 3e-6 1e-5 3e-5}
    for {set i 1} {$i <= 10} {incr i} {
        lappend offsets [expr {$i * 1e-4 - 3e-5}] [expr {$i * 1e-4}]
    }
    set points {}
    foreach offset [lreverse $offsets] {
        set vin [expr {$centre - $offset}]
        lappend points $vin [expr {$offset <= $wrong ? 5 : [code $vin $transitions]}]
    }
    lappend points $centre [code $centre $transitions]
    foreach offset $offsets {
        set vin [expr {$centre + $offset}]
        lappend points $vin [code $vin $transitions]
    }
    return $points
}

set folder [write_case uneven 3.3 $even]
foreach centre $even k {1 2 3 4 5 6 7} {
    set points [uneven $centre $even [expr {$k == 3 ? 9.5e-4 : 0}]]
    write_passes $folder $k $points 3.3
    file delete [file join $folder ramp_$k.dat]
}
file delete [file join $folder ramp.dat]

# transient folders of the even converter whose staircases are given as {k codes ...},
# each from 0.01 mV below its transition
proc write_staircases {name staircases} {
    set folder [write_case $name 3.3 $::even]
    foreach name [glob -directory $folder ramp.dat ramp_?.dat] {
        file delete $name
    }
    foreach {k codes} $staircases {
        write_levels [file join $folder ramp_levels_$k.dat] [expr {[lindex $::even $k-1] - 1e-5}] $codes 3.3
    }
    return $folder
}

write_staircases staircase_clean {4 {3 3 3 3 4 4 4}}
write_staircases staircase_one_wrong {4 {3 3 0 4 4}}
write_staircases staircase_two_first {2 {1 0 0 0 2} 6 {5 0 6}}
write_staircases staircase_two_last {2 {1 0 2} 6 {5 0 0 0 6}}
write_staircases staircase_starts_wrong {3 {0 2 3 3}}
write_staircases staircase_ends_wrong {5 {4 4 6}}
write_staircases staircase_skips_code {4 {3 3 5 5}}
write_staircases staircase_short {3 {2 2 2}}

set folder [write_staircases staircase_missing {}]
file delete [file join $folder ramp_levels_6.dat]

set folder [write_staircases staircase_none {}]
file delete {*}[glob -directory $folder ramp_levels_*.dat]

set folder [write_staircases staircase_garbled {}]
set channel [open [file join $folder ramp_levels_3.dat] a]
puts $channel "Warning: singular matrix"
close $channel

set folder [write_staircases staircase_falling {}]
write_lines [file join $folder ramp_levels_5.dat] [list [line $transient_columns] \
    [transient_row 1.01e-6 1.68999 4 3.3] [transient_row 2.02e-6 1.69001 5 3.3] [transient_row 3.03e-6 1.69 5 3.3]]

set folder [write_staircases staircase_repeated {}]
write_lines [file join $folder ramp_levels_5.dat] [list [line $transient_columns] \
    [transient_row 1.01e-6 1.68999 4 3.3] [transient_row 2.02e-6 1.69001 5 3.3] [transient_row 3.03e-6 1.69001 5 3.3]]

set folder [write_staircases staircase_empty {}]
close [open [file join $folder ramp_levels_1.dat] w]

# code 7 never comes and transition 7 has no passes, and then a staircase of 7 without them
set folder [write_case staircase_no_code7 3.3 {1.05 1.21 1.37 1.53 1.69 1.85} {} $even]
foreach name [glob -directory $folder ramp_tran_7*.dat ramp_levels_7.dat ramp.dat ramp_?.dat] {
    file delete $name
}
set folder [write_case staircase_stray 3.3 {1.05 1.21 1.37 1.53 1.69 1.85} {} $even]
foreach name [glob -directory $folder ramp_tran_7*.dat ramp.dat ramp_?.dat] {
    file delete $name
}

# single transient files, each beside the DC file of the same fault
proc single {name lines} {
    write_lines [file join $::here ramp_tran_$name.dat] $lines
}
set first [transient_row 0 1.368 2 3.3]
set second [transient_row 1e-6 1.36801 2 3.3]
single short_row [list [line $transient_columns] $first $second \
    [line [lmap value {2e-6 1.36802 1.36802 1.381417517e-08 3.3 1.381417517e-08} {format %.12e $value}]]]
single nan_field [list [line $transient_columns] $first [string map {3.300000000000e+00 nan} $second]]
single falling [list [line $transient_columns] $first $second [transient_row 2e-6 1.368005 2 3.3]]
single repeated [list [line $transient_columns] $first $second $second]
single zero_vdd [list [line $transient_columns] $first [transient_row 1e-6 1.36801 2 0.0]]
single header_only [list [line $transient_columns]]
close [open [file join $here ramp_tran_empty.dat] w]

# comparison folders: dc/RUN with DC files and ramp/RUN with transient files, each run
# given as {run dc_transitions transient_transitions ?transient_changes?}
proc write_comparison {name runs} {
    set folder [file join $::here ramp_compare_$name]
    file delete -force $folder
    foreach run $runs {
        lassign $run run dc transient changes
        set dc_folder [file join $folder dc $run]
        set transient_folder [file join $folder ramp $run]
        file mkdir $dc_folder $transient_folder
        lassign [clean $dc $dc 3.3] coarse fines
        write_file [file join $dc_folder ramp.dat] $coarse 3.3
        foreach points $fines k {1 2 3 4 5 6 7} {
            write_file [file join $dc_folder ramp_$k.dat] $points 3.3
        }
        set centres [expr {[llength $transient] == 7 ? $transient : $::even}]
        lassign [clean $transient $centres 3.3] coarse fines
        foreach {k points} $changes {
            lset fines $k-1 $points
        }
        write_transient_file [file join $transient_folder ramp_tran.dat] $coarse 3.3 1e3
        foreach points $fines k {1 2 3 4 5 6 7} {
            write_passes $transient_folder $k $points 3.3
        }
    }
    write_note $folder
    return $folder
}

# transition k of the even converter moved by shift volts
proc moved {k shift} {
    set transitions $::even
    lset transitions $k-1 [expr {[lindex $transitions $k-1] + $shift}]
    return $transitions
}

set glitch {3 {1.368 2 1.3691 5 1.37 3 1.372 3}}
write_comparison first [list \
    [list a $even [moved 3 0.03e-3]] \
    [list b $even [moved 5 -0.06e-3] $glitch]]
write_comparison last [list \
    [list a $even [moved 5 -0.06e-3] $glitch] \
    [list b $even [moved 3 0.03e-3]]]
write_comparison limit [list \
    [list at $even [moved 4 0.05e-3]] \
    [list past $even [moved 4 0.051e-3]]]
write_comparison equal [list [list tt $even $even]]
write_comparison no_code7 [list [list tt $even [lrange $even 0 5]]]
set folder [write_comparison garbled [list [list tt $even $even]]]
set channel [open [file join $folder ramp tt ramp_tran_2.dat] a]
puts $channel "Warning: singular matrix"
close $channel
set folder [write_comparison missing_run [list [list tt $even $even] [list ss $even $even]]]
file delete -force [file join $folder ramp ss]
set folder [write_comparison extra_run [list [list tt $even $even] [list ss $even $even]]]
file delete -force [file join $folder dc ss]
