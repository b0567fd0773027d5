lappend auto_path [file dirname [file normalize [info script]]]
package require tiqsize

namespace eval tables {}

proc tables::fit {path} {
    set lines {"| Corner | VDD (V) | T (°C) | Vtn (V) | Vtp (V) | r | Worst residual (mV) |" "|---|---|---|---|---|---|---|"}
    foreach row [tiqsize::read_csv $path {corner vdd_v temp_c vtn_v vtp_v r residual_mv}] {
        lappend lines "| [join [lmap column {corner vdd_v temp_c vtn_v vtp_v r residual_mv} {dict get $row $column}] { | }] |"
    }
    join $lines \n
}

# worst gap of each set at each corner, in the corner order of the file
proc tables::check {path} {
    set gaps [dict create]
    set corners {}
    foreach row [tiqsize::read_csv $path {set corner error_mv}] {
        set corner [dict get $row corner]
        if {$corner ni $corners} {
            lappend corners $corner
        }
        dict lappend gaps [dict get $row set] $corner [tiqsize::number $path $row error_mv]
    }
    if {[dict size $gaps] == 0} {
        error "tables: $path holds no checked inverter"
    }
    set sets [dict keys $gaps]
    set lines [list "| Corner | [join [lmap set $sets {string cat $set " (mV)"}] { | }] |" \
        "|---|[string repeat ---| [llength $sets]]"]
    foreach corner $corners {
        set cells {}
        foreach set $sets {
            set values {}
            foreach {where gap} [dict get $gaps $set] {
                if {$where eq $corner} {
                    lappend values $gap
                }
            }
            lappend cells [format %.2f [tiqsize::worst_gap $values]]
        }
        lappend lines "| $corner | [join $cells { | }] |"
    }
    join $lines \n
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tables.tcl OUT_OF_TIQSIZE"
        exit 1
    }
    set out [lindex $argv 0]
    if {[catch {
        puts [tables::fit [file join $out fit.csv]]
        puts ""
        puts [tables::check [file join $out check.csv]]
    } message]} {
        puts stderr $message
        exit 1
    }
}
