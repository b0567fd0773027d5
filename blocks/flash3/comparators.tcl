lappend auto_path [file join [file dirname [file normalize [info script]]] .. .. tools tiqsize]
package require tiqsize

namespace eval flash3 {
    variable here [file dirname [file normalize [info script]]]
    variable comparator_count 7
    variable comparator_stages {quantizer balancing}
    variable comparator_columns {index stage np nn}
}

# both stages of every comparator take the fingers of its target, so the
# balancing stage switches at the quantizer's own threshold
proc flash3::comparator_rows {fingers_path} {
    variable comparator_stages
    set rows {}
    foreach row [tiqsize::read_fingers $fingers_path] {
        foreach stage $comparator_stages {
            lappend rows [list [dict get $row index] $stage [dict get $row np] [dict get $row nn]]
        }
    }
    return $rows
}

proc flash3::write_comparators {fingers_path path} {
    variable comparator_columns
    set rows [comparator_rows $fingers_path]
    tiqsize::write_csv $path $comparator_columns $rows \
        "written by blocks/flash3/comparators.tcl from [file tail $fingers_path]"
}

# comparators.csv as a list of {index quantizer_np quantizer_nn balancing_np balancing_nn},
# comparator 1 first; every index and stage is present exactly once
proc flash3::read_comparators {path} {
    variable comparator_count
    variable comparator_stages
    variable comparator_columns
    set stages [dict create]
    foreach row [tiqsize::read_csv $path $comparator_columns] {
        set line [dict get $row line]
        set index [dict get $row index]
        set stage [dict get $row stage]
        if {![regexp {^[1-9][0-9]*$} $index] || $index > $comparator_count} {
            error "flash3: $path line $line: index '$index' is not a comparator from 1 to $comparator_count"
        }
        if {$stage ni $comparator_stages} {
            error "flash3: $path line $line: stage '$stage' is neither [join $comparator_stages { nor }]"
        }
        if {[dict exists $stages $index $stage]} {
            error "flash3: $path line $line: comparator $index has a second $stage row"
        }
        if {[catch {tiqsize::check_pair [dict get $row np] [dict get $row nn]} message]} {
            error "$message, in $path line $line"
        }
        dict set stages $index $stage [list [dict get $row np] [dict get $row nn]]
    }
    set result {}
    for {set index 1} {$index <= $comparator_count} {incr index} {
        set entry [list $index]
        foreach stage $comparator_stages {
            if {![dict exists $stages $index $stage]} {
                error "flash3: $path has no $stage row for comparator $index"
            }
            lappend entry {*}[dict get $stages $index $stage]
        }
        lappend result $entry
    }
    return $result
}

# tclsh comparators.tcl ?FINGERS.csv? ?OUT.csv?: the block's fingers.csv into comparators.csv beside this script
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set fingers [expr {$argc > 0 ? [lindex $argv 0] : [file join $flash3::here fingers.csv]}]
    set out [expr {$argc > 1 ? [lindex $argv 1] : [file join $flash3::here comparators.csv]}]
    if {[catch {
        file mkdir [file dirname $out]
        flash3::write_comparators $fingers $out
    } message]} {
        puts stderr "comparators.tcl: $message"
        exit 1
    }
}
