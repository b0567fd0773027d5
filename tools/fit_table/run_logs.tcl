source [file join [file dirname [file normalize [info script]]] fit_table.tcl]

namespace eval run_logs {}

# the named measurements of one ngspice run.log and its analysis time: {figures {name value ...} seconds S}
proc run_logs::read_log {log names} {
    set figures [dict create]
    set seconds ""
    foreach line [split [fit_table::read_file $log] \n] {
        if {[regexp {^Total analysis time \(seconds\) = (.*)$} [string trim $line] -> value]} {
            if {![string is double -strict $value]} {
                error "run_logs: $log has an analysis time of '$value'"
            }
            set seconds $value
            continue
        }
        if {![regexp {^\s*(vm_[0-9]+_[0-9]+)\s*=\s*(.*?)\s*$} $line -> name value]} {
            continue
        }
        if {![string is double -strict $value]} {
            error "run_logs: $log has $name = '$value', not a number"
        }
        if {[dict exists $figures $name]} {
            error "run_logs: $log gives $name twice"
        }
        dict set figures $name $value
    }
    foreach name $names {
        if {![dict exists $figures $name]} {
            error "run_logs: $log has no $name"
        }
    }
    if {$seconds eq ""} {
        error "run_logs: $log has no analysis time"
    }
    dict create figures $figures seconds $seconds
}
