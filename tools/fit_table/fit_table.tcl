namespace eval fit_table {
    variable bench fit
}

# lines of `signoff sim CONFIG fit`: "fit CORNER: vm_1_24=0.94345, ..., op_gap_mv=1.6e-06", the
# verdict of its row and a closing note
proc fit_table::parse {text} {
    variable bench
    set result [dict create]
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string match "Not a sign-off.*" $line] || [string match "row *" $line]} {
            continue
        }
        if {![regexp "^$bench (\[A-Za-z0-9_]+): (.+)\$" $line -> corner pairs]} {
            error "fit_table: unparsed line: $line"
        }
        foreach pair [split $pairs ,] {
            set pair [string trim $pair]
            if {[regexp {^op_gap_mv=(.*)$} $pair -> value]} {
                if {![string is double -strict $value]} {
                    error "fit_table: unparsed figure '$pair' at $corner"
                }
                continue
            }
            if {![regexp {^(vm_[0-9]+_[0-9]+)=(\S+)$} $pair -> name value]
                || ![string is double -strict $value]} {
                error "fit_table: unparsed figure '$pair' at $corner"
            }
            dict set result $corner $name $value
        }
    }
    if {[dict size $result] == 0} {
        error "fit_table: no $bench figures found"
    }
    return $result
}

proc fit_table::lookup {figures view corner name} {
    if {![dict exists $figures $corner]} {
        error "fit_table: the $view run has no corner $corner"
    }
    if {![dict exists $figures $corner $name]} {
        error "fit_table: the $view run has no $name at $corner"
    }
    dict get $figures $corner $name
}

# rows of {name corner schematic extracted shift_mv}
proc fit_table::rows {schematic extracted corners names} {
    set rows {}
    foreach name $names {
        foreach corner $corners {
            set s [lookup $schematic schematic $corner $name]
            set e [lookup $extracted extracted $corner $name]
            lappend rows [list $name $corner $s $e [expr {($e - $s) * 1000.0}]]
        }
    }
    return $rows
}

# the row whose shift is largest in size
proc fit_table::largest {rows} {
    if {[llength $rows] == 0} {
        error "fit_table: no rows"
    }
    set best [lindex $rows 0]
    foreach row $rows {
        if {abs([lindex $row 4]) > abs([lindex $best 4])} {
            set best $row
        }
    }
    return $best
}

proc fit_table::markdown {rows corners names} {
    set head "| Np:Nn |"
    set rule "|---|"
    foreach corner $corners {
        append head " $corner schematic (V) | $corner extracted (V) | shift (mV) |"
        append rule "---|---|---|"
    }
    set lines [list $head $rule]
    foreach name $names {
        regexp {^vm_([0-9]+)_([0-9]+)$} $name -> np nn
        set line "| $np:$nn |"
        foreach row $rows {
            lassign $row rname corner s e shift
            if {$rname eq $name} {
                append line [format " %.4f | %.4f | %+.2f |" $s $e $shift]
            }
        }
        lappend lines $line
    }
    lassign [largest $rows] name corner s e shift
    lappend lines "" [format "Largest shift: %+.2f mV (%s at %s)." $shift $name $corner]
    join $lines \n
}

proc fit_table::read_file {path} {
    if {![file readable $path]} {
        error "fit_table: cannot read $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc fit_table::main {argv} {
    if {[llength $argv] < 3} {
        error "usage: fit_table.tcl SCHEMATIC_OUTPUT EXTRACTED_OUTPUT CORNER ..."
    }
    set corners [lrange $argv 2 end]
    set schematic [parse [read_file [lindex $argv 0]]]
    set extracted [parse [read_file [lindex $argv 1]]]
    set names {}
    foreach pair $tiq::fit_ratios {
        lappend names vm_[join $pair _]
    }
    markdown [rows $schematic $extracted $corners $names] $corners $names
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    source [file join [file dirname [info script]] .. .. blocks tiq fit.tcl]
    if {[catch {puts [fit_table::main $argv]} message]} {
        puts stderr $message
        exit 1
    }
}
