# writes the made-up encoder_sweep_* case folders beside this file; in each folder every
# transition changes at c_k = 1.3 V unless the case says otherwise
set here [file dirname [file normalize [info script]]]
set vdd 3.3
set low 1.381417517e-08
set level_step 1e-4

proc line {fields} {
    join [lmap field $fields {format " %-20s" $field}] ""
}

proc row {scale ck code vdd} {
    set outputs [lmap weight {4 2 1} {expr {$code & $weight ? $vdd : $::low}}]
    line [lmap value [list $scale $ck {*}$outputs $vdd] {format %.12e $value}]
}

proc write_lines {path lines} {
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# ramp points {ck code ...}, timed as a ramp at 10 V/s
proc write_ramp {folder k points} {
    set lines [list [line {time ck d2 d1 d0 vdd}]]
    foreach {ck code} $points {
        lappend lines [row [expr {$ck / 10.0}] $ck $code $::vdd]
    }
    write_lines [file join $folder encoder_sweep_ramp_$k.dat] $lines
}

# one level a code, in steps of 0.1 mV from foot, each 201 ns long
proc write_levels {folder k foot codes} {
    set lines [list [line {level_end ck d2 d1 d0 vdd}]]
    set index 0
    foreach code $codes {
        set ck [expr {$foot + $index * $::level_step}]
        lappend lines [row [expr {($index + 1) * 201e-9}] $ck $code $::vdd]
        incr index
    }
    write_lines [file join $folder encoder_sweep_levels_$k.dat] $lines
}

# the default transition: the code changes between the ramp points at 1.2999 V and 1.3 V,
# and the staircase runs one level past each of them
proc clean_ramp {k} {
    set below [expr {$k - 1}]
    list 0 $below 1.0 $below 1.2999 $below 1.3 $k 2.0 $k $::vdd $k
}

proc clean_levels {k} {
    set below [expr {$k - 1}]
    list $below $below $k $k
}

# ramp and staircase with codes wrong from 1.3 V up, count levels of them
proc wrong_ramp {k count wrong} {
    set below [expr {$k - 1}]
    set points [list 0 $below 1.0 $below 1.2999 $below]
    for {set index 0} {$index < $count} {incr index} {
        lappend points [expr {1.3 + $index * $::level_step}] $wrong
    }
    lappend points [expr {1.3 + $count * $::level_step}] $k 2.0 $k $::vdd $k
}

proc wrong_levels {k count wrong} {
    set below [expr {$k - 1}]
    concat [list $below $below] [lrepeat $count $wrong] [list $k $k]
}

# a folder of seven transitions; changes maps a transition to {ramp points foot level codes}
proc write_case {name {changes {}}} {
    set folder [file join $::here encoder_sweep_$name]
    file delete -force $folder
    file mkdir $folder
    for {set k 1} {$k <= 7} {incr k} {
        if {[dict exists $changes $k]} {
            lassign [dict get $changes $k] ramp foot levels
        } else {
            lassign [list [clean_ramp $k] 1.2998 [clean_levels $k]] ramp foot levels
        }
        write_ramp $folder $k $ramp
        write_levels $folder $k $foot $levels
    }
    write_lines [file join $folder README] [list \
        "Written by tests/cases/encoder_sweep_cases.tcl, run from the repository root with" \
        "`tclsh tests/cases/encoder_sweep_cases.tcl`. The data files are made up, not simulated."]
    return $folder
}

proc replace_line {path number text} {
    set channel [open $path r]
    set lines [split [string trimright [read $channel]] \n]
    close $channel
    lset lines $number $text
    write_lines $path $lines
}

write_case clean

# the ramp passes code 0 on its way, but every settled level is right
write_case ramp_transit [dict create 4 [list [wrong_ramp 4 1 0] 1.2998 [clean_levels 4]]]

# one level of code 0 inside transition 4, the least count that fails
write_case one_wrong [dict create 4 [list [wrong_ramp 4 1 0] 1.2998 [wrong_levels 4 1 0]]]

# wrong levels on transitions 2 and 6, the larger count first and then last
write_case two_first [dict create \
    2 [list [wrong_ramp 2 3 0] 1.2998 [wrong_levels 2 3 0]] \
    6 [list [wrong_ramp 6 1 7] 1.2998 [wrong_levels 6 1 7]]]
write_case two_last [dict create \
    2 [list [wrong_ramp 2 1 0] 1.2998 [wrong_levels 2 1 0]] \
    6 [list [wrong_ramp 6 3 7] 1.2998 [wrong_levels 6 3 7]]]

# transition 5 without its staircase, and transition 3 without its ramp
file delete [file join [write_case no_levels_5] encoder_sweep_levels_5.dat]
file delete [file join [write_case no_ramp_3] encoder_sweep_ramp_3.dat]

# a field that is not a number, and a row one field short
set folder [write_case garbled]
replace_line [file join $folder encoder_sweep_levels_4.dat] 2 [line {4.02e-07 1.2999 1.38e-08 3.3 3.3x 3.3}]
set folder [write_case short_row]
replace_line [file join $folder encoder_sweep_ramp_6.dat] 3 [line {0.12999 1.2999 3.3 1.38e-08 3.3}]

# c_k that falls on a staircase and repeats on a ramp
set folder [write_case falling]
replace_line [file join $folder encoder_sweep_levels_4.dat] 3 [row 6.03e-07 1.29985 4 $vdd]
set folder [write_case repeated]
replace_line [file join $folder encoder_sweep_ramp_2.dat] 3 [row 0.13 1.0 1 $vdd]

# a ramp of transition 3 that ends at code 2, and one of transition 7 that stops short of VDD
write_case ramp_end [dict create 3 [list {0 2 1.0 2 1.2999 2 1.3 3 2.0 3 3.3 2} 1.2998 [clean_levels 3]]]
write_case ramp_short [dict create 7 [list {0 6 1.0 6 1.2999 6 1.3 7 2.0 7 3.2 7} 1.2998 [clean_levels 7]]]

# a staircase of transition 4 whose foot is already wrong, and one that stops below the
# ramp's last wrong point
write_case foot_wrong [dict create 4 [list [wrong_ramp 4 1 0] 1.2999 {0 0 4 4}]]
write_case short_staircase [dict create 4 [list [wrong_ramp 4 3 0] 1.2998 {3 3 0 4}]]

# an output within 1 uV of half the supply
set folder [write_case undecided]
replace_line [file join $folder encoder_sweep_levels_1.dat] 1 [line {2.01e-07 1.2998 1.38e-08 1.38e-08 1.6500005 3.3}]

# an empty staircase file and a ramp file with its header alone
set folder [write_case empty]
write_lines [file join $folder encoder_sweep_levels_2.dat] {}
set folder [write_case header_only]
write_lines [file join $folder encoder_sweep_ramp_2.dat] [list [line {time ck d2 d1 d0 vdd}]]
