# writes the steps and supply case folders beside this file, with times kept in whole
# picoseconds so that every crossing and level end lands exactly on a row
set here [file dirname [file normalize [info script]]]
set vdd 3.3
set codes {0 1 2 3 4 5 6 7 0 7 6 5 4 3 2 1 0}
set centres {0.97 1.13 1.29 1.45 1.61 1.77 1.93 2.09}
set level_ps 100000
set edge_ps 1000

proc line {fields} {
    join [lmap field $fields {format " %-16s" $field}] ""
}

proc write_lines {path lines} {
    set channel [open $path w]
    if {[llength $lines] > 0} {
        puts $channel [join $lines \n]
    }
    close $channel
}

# the data files take no comment line, so each folder names its generator in a note
proc case_folder {name} {
    set folder [file join $::here $name]
    file delete -force $folder
    file mkdir $folder
    write_lines [file join $folder README] [list \
        "Written by tests/cases/steps_cases.tcl, run from the repository root with" \
        "`tclsh tests/cases/steps_cases.tcl`. The data files are made up, not simulated."]
    return $folder
}

# staircase

# delays in ps from the middle of the input edge to the crossing of each bit that changes;
# d0 changes on every step and is last, d1 and d2 come 0.3 ns and 0.6 ns before it
proc step_delays {last} {
    set delays {}
    for {set step 1} {$step <= 16} {incr step} {
        set change [expr {[lindex $::codes $step-1] ^ [lindex $::codes $step]}]
        set delay [lindex $last $step-1]
        set bits {}
        foreach bit {d2 d1 d0} weight {4 2 1} offset {600 300 0} {
            if {$change & $weight} {
                dict set bits $bit [expr {$delay - $offset}]
            }
        }
        lappend delays $bits
    }
    return $delays
}

set settled_last {2000 2500 2000 3000 2000 2500 2000 4200 6400 2000 2500 2000 3000 2000 2500 2000}

# step 8 (7 to 0) has d2 last, so the delay is not always that of d0
proc settled {{changes {}}} {
    set last $::settled_last
    foreach {step delay} $changes {
        lset last $step-1 $delay
    }
    set delays [step_delays $last]
    lset delays 7 [dict create d2 4200 d1 3500 d0 3000]
    return $delays
}

# absolute crossing times of each bit, with extra crossings added as {bit time ...}
proc crossings {delays {extra {}}} {
    set times [dict create d2 {} d1 {} d0 {}]
    set step 1
    foreach bits $delays {
        dict for {bit delay} $bits {
            dict lappend times $bit [expr {$step * $::level_ps + $::edge_ps / 2 + $delay}]
        }
        incr step
    }
    foreach {bit time} $extra {
        dict lappend times $bit $time
    }
    dict map {bit list} $times {lsort -integer $list}
}

# a bit starts low and switches on each of its crossings by a 0.2 ns linear edge
proc bit_value {crossings time} {
    set high 0
    foreach crossing $crossings {
        set offset [expr {$time - $crossing}]
        if {abs($offset) <= 100} {
            set slope [expr {$high ? -1 : 1}]
            return [expr {$::vdd * (0.5 + $slope * $offset / 200.0)}]
        }
        if {$offset < 0} {
            break
        }
        set high [expr {!$high}]
    }
    expr {$high ? $::vdd : 0.0}
}

# src and vin move between code centres over the first 1 ns of each level
proc input_value {time} {
    set level [expr {min($time / $::level_ps, 16)}]
    set into [expr {$time - $level * $::level_ps}]
    set target [lindex $::centres [lindex $::codes $level]]
    if {$level == 0 || $into >= $::edge_ps} {
        return $target
    }
    set from [lindex $::centres [lindex $::codes $level-1]]
    expr {$from + ($target - $from) * $into / double($::edge_ps)}
}

# rows at every level start, input edge middle and end, level middle, and at the
# start, middle and end of every bit edge
proc staircase_rows {crossings {stop 1700000}} {
    set times {}
    for {set level 0} {$level <= 17} {incr level} {
        set start [expr {$level * $::level_ps}]
        lappend times $start [expr {$start + $::edge_ps / 2}] [expr {$start + $::edge_ps}] [expr {$start + $::level_ps / 2}]
    }
    dict for {bit list} $crossings {
        foreach crossing $list {
            lappend times [expr {$crossing - 100}] $crossing [expr {$crossing + 100}]
        }
    }
    set rows {}
    foreach time [lsort -integer -unique $times] {
        if {$time > $stop} {
            break
        }
        set input [input_value $time]
        set bits [lmap bit {d2 d1 d0} {bit_value [dict get $crossings $bit] $time}]
        lappend rows [list [expr {$time * 1e-12}] $input $input {*}$bits $::vdd]
    }
    return $rows
}

proc staircase_lines {rows {columns {time src vin d2 d1 d0 vdd}}} {
    set all {time src vin d2 d1 d0 vdd}
    set indices [lmap column $columns {lsearch $all $column}]
    set lines [list [line $columns]]
    foreach row $rows {
        lappend lines [line [lmap index $indices {format %.12e [lindex $row $index]}]]
    }
    return $lines
}

proc write_steps {name delays {extra {}}} {
    set folder [case_folder $name]
    write_lines [file join $folder steps.dat] [staircase_lines [staircase_rows [crossings $delays $extra]]]
    return $folder
}

write_steps steps_settled [settled]

# d2 of step 4 (3 to 4) rises 3 ns into level 5, and d0 of step 5 rises 1.5 ns later
set delays [settled {5 4000}]
lset delays 3 [dict create d2 102500 d1 2700 d0 3000]
write_steps steps_late_crossing $delays

# d1 pulses high for 0.4 ns in level 5 (4 to 5), before d0 settles
write_steps steps_glitch [settled] {d1 501500 d1 501900}

# d0 of step 5 rises 90 ns into level 4, so level 5 has no crossing
set delays [settled]
lset delays 4 [dict create d0 -10500]
write_steps steps_early_bit $delays

write_steps steps_worst_first [settled {2 7500 15 7000}]
write_steps steps_worst_last [settled {2 7000 15 7500}]

# 8 ns gives bitwise equal delays on steps 2 and 15; 7.5 ns on steps 1 and 16 differs
# by about 2e-13 ns once the level start is subtracted
write_steps steps_tie [settled {2 8000 15 8000}]
write_steps steps_tie_rounding [settled {1 7500 16 7500}]

# faulty files
set rows [staircase_rows [crossings [settled]]]
set folder [case_folder steps_missing_column]
write_lines [file join $folder steps.dat] [staircase_lines $rows {time src vin d2 d0 vdd}]

set folder [case_folder steps_garbled]
set lines [staircase_lines $rows]
lset lines 39 [line [lreplace [regexp -all -inline {\S+} [lindex $lines 39]] 4 4 nan]]
write_lines [file join $folder steps.dat] $lines

set folder [case_folder steps_empty]
write_lines [file join $folder steps.dat] {}

set folder [case_folder steps_header_only]
write_lines [file join $folder steps.dat] [staircase_lines {}]

set folder [case_folder steps_truncated]
write_lines [file join $folder steps.dat] [staircase_lines [staircase_rows [crossings [settled]] 1200000]]

# level 7 keeps only its middle row
set folder [case_folder steps_sparse_level]
set sparse [lmap row $rows {
    set time [expr {round([lindex $row 0] * 1e12)}]
    expr {$time >= 700000 && $time <= 800000 && $time != 750000 ? [continue] : $row}
}]
write_lines [file join $folder steps.dat] [staircase_lines $sparse]

set folder [case_folder steps_empty_level]
set empty [lmap row $rows {
    set time [expr {round([lindex $row 0] * 1e12)}]
    expr {$time > 700000 && $time < 800000 ? [continue] : $row}
}]
write_lines [file join $folder steps.dat] [staircase_lines $empty]

set folder [case_folder steps_late_start]
set late [lmap row $rows {
    expr {round([lindex $row 0] * 1e12) < 150000 ? [continue] : $row}
}]
write_lines [file join $folder steps.dat] [staircase_lines $late]

# supply

# 65 levels of 100 ns from 0.9 V in steps of 0.02 V, each reached over the first 1 ns of
# its level; a pulse is a triangle of extra current over that same 1 ns
proc supply_lines {base pulses peak {stop 6500000}} {
    set times {}
    for {set level 0} {$level <= 65} {incr level} {
        set start [expr {$level * $::level_ps}]
        lappend times $start [expr {$start + $::level_ps / 2}]
        if {$level in $pulses} {
            lappend times [expr {$start + $::edge_ps / 2}] [expr {$start + $::edge_ps}]
        }
    }
    set lines [list [line {time src vdd idd}]]
    foreach time [lsort -integer -unique $times] {
        if {$time > $stop} {
            break
        }
        set level [expr {min($time / $::level_ps, 64)}]
        set into [expr {$time - $level * $::level_ps}]
        set current $base
        if {$level in $pulses && $into == $::edge_ps / 2} {
            set current [expr {$base + $peak}]
        }
        set source [expr {0.9 + 0.02 * $level}]
        if {$level > 0 && $into < $::edge_ps} {
            set source [expr {$source - 0.02 * (1.0 - $into / double($::edge_ps))}]
        }
        lappend lines [line [lmap value [list [expr {$time * 1e-12}] $source $::vdd $current] {format %.12e $value}]]
    }
    return $lines
}

proc op_lines {currents} {
    set lines [list [line {v-sweep vdd idd}]]
    set level 0
    foreach current $currents {
        lappend lines [line [lmap value [list [expr {0.9 + 0.02 * $level}] $::vdd $current] {format %.12e $value}]]
        incr level
    }
    return $lines
}

proc write_supply {name supply op} {
    set folder [case_folder $name]
    write_lines [file join $folder supply.dat] $supply
    write_lines [file join $folder supply_op.dat] $op
    return $folder
}

# five pulses of 2.6 mA peak carry 1.3 pC each, 6.5 pC in 6.5 us, which adds 1 uA to the
# 0.25 mA base; the op currents run 0.240 to 0.244 mA in turn, a mean of 0.242 mA
set pulses {8 16 24 32 40}
set hand_supply [supply_lines 0.25e-3 $pulses 2.6e-3]
set hand_op {}
for {set level 0} {$level < 65} {incr level} {
    lappend hand_op [expr {(240 + $level % 5) * 1e-6}]
}
write_supply supply_hand $hand_supply [op_lines $hand_op]

write_supply supply_below_static [supply_lines 0.25e-3 {} 0] [op_lines [lrepeat 65 0.26e-3]]

set folder [write_supply supply_missing_column $hand_supply [op_lines $hand_op]]
write_lines [file join $folder supply.dat] [lmap text $hand_supply {
    line [lrange [regexp -all -inline {\S+} $text] 0 2]
}]

set lines $hand_supply
lset lines 20 [line [lreplace [regexp -all -inline {\S+} [lindex $lines 20]] 3 3 nan]]
write_supply supply_garbled $lines [op_lines $hand_op]

write_supply supply_empty {} [op_lines $hand_op]
write_supply supply_header_only [list [line {time src vdd idd}]] [op_lines $hand_op]
write_supply supply_short_span [supply_lines 0.25e-3 $pulses 2.6e-3 6400000] [op_lines $hand_op]
write_supply supply_op_64 $hand_supply [op_lines [lrange $hand_op 0 63]]
