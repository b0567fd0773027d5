lappend auto_path [file join [file dirname [file normalize [info script]]] .. .. tools tiqsize]
package require tiqsize

namespace eval tiq {
    variable here [file dirname [file normalize [info script]]]
    variable fit_ratios $tiqsize::fit_pairs
    # the proof inverters come from the committed fingers files, never from build/
    variable proof_sets {even uneven}
}

# {tag np nn} of every inverter in layout order: the fit inverters, then each proof set
proc tiq::inverters {} {
    variable here
    variable proof_sets
    set result [tiqsize::fit_inverters]
    foreach set $proof_sets {
        foreach row [tiqsize::read_fingers [file join $here fingers_$set.csv]] {
            lappend result [list ${set}_[dict get $row index] [dict get $row np] [dict get $row nn]]
        }
    }
    return $result
}
