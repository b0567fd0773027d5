source [file join [file dirname [file normalize [info script]]] .. .. blocks tiq fit.tcl]

namespace eval fit_gap {}

# worst gap in mV between an op point and the crossing of its centred sweep, either sign
proc fit_gap::worst {folder tags} {
    set gaps {}
    dict for {tag pair} [tiqsize::centred_crossings $folder $tags] {
        lassign $pair op vm
        lappend gaps [expr {($vm - $op) * 1000.0}]
    }
    tiqsize::worst_gap $gaps
}

proc fit_gap::main {argv} {
    if {[llength $argv] > 1} {
        error "usage: fit_gap.tcl ?RUN_FOLDER?"
    }
    set folder [lindex $argv 0]
    if {$folder eq ""} {
        if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} {
            error "fit_gap: SIGNOFF_DIR is not set"
        }
        set folder $::env(SIGNOFF_DIR)
    }
    set tags [lmap pair $tiq::fit_ratios {join $pair _}]
    format "op_gap_mv = %.3g" [worst $folder $tags]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {puts [fit_gap::main $argv]} message]} {
        puts stderr $message
        exit 1
    }
}
