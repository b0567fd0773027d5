set here [file dirname [info script]]
source [file join $here leaf.tcl]
source [file join $here inverter.tcl]
source [file join $here fit.tcl]

namespace eval tiq {
    variable vss_bus {-3.2 -2.2}
    variable vdd_bus {-4.6 -3.6}
}

proc tiq::tile {name inverters} {
    variable vss_bus
    variable vdd_bus
    variable pitch
    variable input_label

    set cells {}
    foreach inverter $inverters {
        lassign $inverter tag np nn
        lappend cells [inverter_cell $np $nn]
    }
    load $name -silent
    set mid [lindex [gap] 2]

    set i 0
    foreach cell $cells inverter $inverters {
        place_in_stack $name $cell $i
        set y [stack_y $i $mid]
        set tag [lindex $inverter 0]
        # port shapes of the top cell over the input pad and the output strap
        paint_um metal1 {*}[input_pad $y]
        label_um in_$tag metal1 $input_label $y
        label_pad out_$tag $pitch $y
        incr i
    }

    # supply buses; rails of facing rows abut, so every other boundary carries one net
    supply_buses [llength $cells] $vss_bus $vdd_bus
    return $name
}

# magic keeps running after a script error, so the error is turned into an exit status
if {[catch {
    tiq::tile tiq [tiq::inverters]
    tiq::write tiq build/tiq
} message]} {
    puts stderr "tile.tcl: $message"
    exit 1
}
quit -noprompt
