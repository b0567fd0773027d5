namespace eval flash3 {
    variable bits 7
}

# rows of the thermometer fixture as dicts {thermometer code outputs}, checked whole;
# the string lists t7 first, and a 1 means the input is below that threshold
proc flash3::read_table {path} {
    variable bits
    if {![file readable $path]} {
        error "flash3::read_table: cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set rows {}
    set header 0
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq "" || [string match "#*" $line]} {
            continue
        }
        set fields [split $line \t]
        if {!$header} {
            if {$fields ne {thermometer y2 y1 y0}} {
                error "flash3::read_table: $path line $number: header is '$line', not thermometer, y2, y1, y0"
            }
            set header 1
            continue
        }
        if {[llength $fields] != 4} {
            error "flash3::read_table: $path line $number: [llength $fields] fields, not 4: '$line'"
        }
        lassign $fields thermometer y2 y1 y0
        if {![regexp "^\[01\]{$bits}\$" $thermometer]} {
            error "flash3::read_table: $path line $number: '$thermometer' is not $bits bits"
        }
        foreach bit [list $y2 $y1 $y0] {
            if {$bit ne "0" && $bit ne "1"} {
                error "flash3::read_table: $path line $number: output bit '$bit' is neither 0 nor 1"
            }
        }
        if {![valid $thermometer]} {
            error "flash3::read_table: $path line $number: '$thermometer' is not a thermometer code"
        }
        set code [expr {4 * $y2 + 2 * $y1 + $y0}]
        if {$code != [level $thermometer]} {
            error "flash3::read_table: $path line $number: '$thermometer' is level [level $thermometer] but gives code $code"
        }
        lappend rows [dict create thermometer $thermometer code $code outputs [list $y2 $y1 $y0]]
    }
    if {!$header} {
        error "flash3::read_table: $path has no header"
    }
    if {[llength $rows] != $bits + 1} {
        error "flash3::read_table: $path has [llength $rows] codes, not [expr {$bits + 1}]"
    }
    set codes [lsort -integer [lmap row $rows {dict get $row code}]]
    if {[llength [lsort -unique $codes]] != [llength $codes]} {
        error "flash3::read_table: $path repeats a code ([join $codes {, }])"
    }
    return $rows
}

# ones then zeros; the number of zeros is the number of thresholds below the input
proc flash3::valid {thermometer} {
    regexp {^1*0*$} $thermometer
}

proc flash3::level {thermometer} {
    expr {[string length $thermometer] - [string length [string trimright $thermometer 0]]}
}

# the valid thermometer code of a level
proc flash3::code_word {level} {
    variable bits
    string cat [string repeat 1 [expr {$bits - $level}]] [string repeat 0 $level]
}

# c_k, the balancing-stage output, is the complement of t_k
proc flash3::comparator_outputs {thermometer} {
    variable bits
    set result {}
    for {set k 1} {$k <= $bits} {incr k} {
        lappend result [expr {[string index $thermometer end-[expr {$k - 1}]] eq "0"}]
    }
    return $result
}

# {word bit} of every ROM device: word k is active at level k, bit 2 is D2
proc flash3::rom_devices {rows} {
    set devices {}
    foreach row $rows {
        set word [level [dict get $row thermometer]]
        if {$word == 0} {
            continue
        }
        foreach bit {2 1 0} value [dict get $row outputs] {
            if {$value} {
                lappend devices [list $word $bit]
            }
        }
    }
    lsort -index 0 -integer [lsort -index 1 -integer -decreasing $devices]
}

# every word one bit away from a valid code that is not valid itself
proc flash3::bubble_words {} {
    variable bits
    set words {}
    for {set level 0} {$level <= $bits} {incr level} {
        set code [code_word $level]
        for {set i 0} {$i < $bits} {incr i} {
            set flipped [string replace $code $i $i [expr {1 - [string index $code $i]}]]
            if {![valid $flipped] && $flipped ni $words} {
                lappend words $flipped
            }
        }
    }
    lsort -decreasing $words
}
