package require csv

namespace eval tiqsize {
    variable fingers_columns {index target_v np nn predicted_v simulated_v error_mv target_error_mv}
    variable corner_keys {name process vdd temp}
}

proc tiqsize::read_text {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "tiqsize: cannot read $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# rows of a CSV file as dicts keyed by the header, with blank lines and # lines dropped
proc tiqsize::read_csv {path required} {
    set lines {}
    set number 0
    foreach line [split [read_text $path] \n] {
        incr number
        if {[string trim $line] ne "" && [string index [string trim $line] 0] ne "#"} {
            lappend lines [list $number [string trim $line]]
        }
    }
    if {[llength $lines] == 0} {
        error "tiqsize: $path is empty"
    }
    set header [lmap field [csv::split [lindex $lines 0 1]] {string trim $field}]
    foreach column $required {
        if {$column ni $header} {
            error "tiqsize: $path has no $column column"
        }
    }
    set rows {}
    foreach entry [lrange $lines 1 end] {
        lassign $entry number line
        set fields [lmap field [csv::split $line] {string trim $field}]
        if {[llength $fields] != [llength $header]} {
            error "tiqsize: $path line $number: [llength $fields] fields where the header has [llength $header]"
        }
        set row [dict create line $number]
        foreach column $header field $fields {
            dict set row $column $field
        }
        lappend rows $row
    }
    return $rows
}

# plain decimal only, since Tcl would also take 0x10, Inf and NaN as numbers
proc tiqsize::number {path row column} {
    set value [dict get $row $column]
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
        error "tiqsize: $path line [dict get $row line]: $column '$value' is not a number"
    }
    return $value
}

proc tiqsize::read_targets {path} {
    set targets {}
    foreach row [read_csv $path target_v] {
        set value [number $path $row target_v]
        if {$value <= 0} {
            error "tiqsize: $path line [dict get $row line]: target_v $value is not above 0 V"
        }
        lappend targets $value
    }
    if {[llength $targets] == 0} {
        error "tiqsize: $path holds no targets"
    }
    return $targets
}

# rows of a fingers file as dicts; the finger counts are checked against the limits
proc tiqsize::read_fingers {path} {
    variable fingers_columns
    set rows [read_csv $path $fingers_columns]
    if {[llength $rows] == 0} {
        error "tiqsize: $path lists no inverters"
    }
    set indices {}
    foreach row $rows {
        set index [dict get $row index]
        if {![regexp {^[1-9][0-9]*$} $index] || $index in $indices} {
            error "tiqsize: $path line [dict get $row line]: index '$index' is not a new whole number above 0"
        }
        lappend indices $index
        if {[catch {check_pair [dict get $row np] [dict get $row nn]} message]} {
            error "$message, in $path line [dict get $row line]"
        }
        foreach column {target_v predicted_v} {
            number $path $row $column
        }
    }
    return $rows
}

# a note, where given, becomes a first line that starts with #
proc tiqsize::write_csv {path columns rows {note ""}} {
    set lines {}
    if {$note ne ""} {
        lappend lines "# $note"
    }
    lappend lines [join $columns ,]
    foreach row $rows {
        lappend lines [join $row ,]
    }
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# [[corner]] tables of a signoff limits file; other tables and keys are passed over
proc tiqsize::read_corners {path} {
    variable corner_keys
    set corners {}
    set current ""
    set number 0
    foreach line [split [read_text $path] \n] {
        incr number
        set line [string trim [regsub {#.*$} $line ""]]
        if {$line eq ""} {
            continue
        }
        if {[string index $line 0] eq "\["} {
            if {$current ne ""} {
                lappend corners $current
            }
            set current [expr {$line eq {[[corner]]} ? [dict create line $number] : ""}]
            continue
        }
        if {$current eq ""} {
            continue
        }
        if {![regexp {^([A-Za-z_]+)\s*=\s*(.+)$} $line -> key value]} {
            error "tiqsize: $path line $number: unparsed corner line '$line'"
        }
        if {[regexp {^"([^"]*)"$} $value -> text]} {
            set value $text
        } elseif {![string is double -strict $value]} {
            error "tiqsize: $path line $number: $key = $value is neither a string nor a number"
        }
        dict set current $key $value
    }
    if {$current ne ""} {
        lappend corners $current
    }
    if {[llength $corners] == 0} {
        error "tiqsize: $path has no \[\[corner\]\] table"
    }
    set result {}
    foreach corner $corners {
        foreach key $corner_keys {
            if {![dict exists $corner $key]} {
                error "tiqsize: $path line [dict get $corner line]: the corner has no $key"
            }
        }
        foreach key {vdd temp} {
            if {![string is double -strict [dict get $corner $key]]} {
                error "tiqsize: $path line [dict get $corner line]: $key [dict get $corner $key] is not a number"
            }
        }
        lappend result $corner
    }
    return $result
}
