source [file join [file dirname [file normalize [info script]]] run_logs.tcl]

namespace eval solver_table {
    variable bench fit
    variable agreement_mv 0.1
}

# {corner {figures seconds}} of each corner's run of the fit bench under FOLDER/spec/fit
proc solver_table::read_runs {folder corners names} {
    variable bench
    set result [dict create]
    foreach corner $corners {
        dict set result $corner [run_logs::read_log [file join $folder spec $bench $corner run.log] $names]
    }
    return $result
}

# rows of {name corner first second difference_mv}, as fit_table makes them for schematic and extracted
proc solver_table::rows {first second corners names} {
    set figures [lmap runs [list $first $second] {
        dict map {corner run} $runs {dict get $run figures}
    }]
    fit_table::rows {*}$figures $corners $names
}

proc solver_table::markdown {first second corners names labels} {
    variable agreement_mv
    lassign $labels first_label second_label
    set rows [rows $first $second $corners $names]

    set head "| Np:Nn |"
    set rule "|---|"
    foreach corner $corners {
        append head " $corner $first_label (V) | $corner $second_label − $first_label (mV) |"
        append rule "---|---|"
    }
    set lines [list $head $rule]
    foreach name $names {
        regexp {^vm_([0-9]+)_([0-9]+)$} $name -> np nn
        set line "| $np:$nn |"
        foreach row $rows {
            lassign $row rname corner a b difference
            if {$rname eq $name} {
                append line [format " %.5f | %+.3f |" $a $difference]
            }
        }
        lappend lines $line
    }

    lappend lines "" "| Corner | $first_label (s) | $second_label (s) | Ratio |" "|---|---|---|---|"
    foreach corner $corners {
        set a [dict get $first $corner seconds]
        set b [dict get $second $corner seconds]
        if {$b <= 0} {
            error "solver_table: the $second_label run at $corner has an analysis time of $b s"
        }
        lappend lines [format "| %s | %.1f | %.1f | %.2f |" $corner $a $b [expr {$a / $b}]]
    }

    lassign [fit_table::largest $rows] name corner a b difference
    set verdict [expr {abs($difference) <= $agreement_mv ? "within" : "outside"}]
    lappend lines "" [format "Largest difference: %+.3f mV (%s at %s), %s %g mV." \
        $difference $name $corner $verdict $agreement_mv]
    join $lines \n
}

# solver_table.tcl FIRST_FOLDER SECOND_FOLDER CORNER ...: two signoff sim --out folders of the fit bench
proc solver_table::main {argv} {
    if {[llength $argv] < 3} {
        error "usage: solver_table.tcl DEFAULT_FOLDER KLU_FOLDER CORNER ..."
    }
    set names [lmap pair $tiq::fit_ratios {string cat vm_ [join $pair _]}]
    set corners [lrange $argv 2 end]
    set first [read_runs [lindex $argv 0] $corners $names]
    set second [read_runs [lindex $argv 1] $corners $names]
    markdown $first $second $corners $names {default KLU}
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    source [file join [file dirname [info script]] .. .. blocks tiq fit.tcl]
    if {[catch {puts [solver_table::main $argv]} message]} {
        puts stderr $message
        exit 1
    }
}
