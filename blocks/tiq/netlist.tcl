set here [file dirname [info script]]
source [file join $here fit.tcl]

proc tiq::netlist {name inverters} {
    set ports {}
    set devices {}
    foreach inverter $inverters {
        lassign $inverter tag np nn
        lappend ports in_$tag out_$tag
        lappend devices {*}[tiqsize::inverter_lines $tag $np $nn]
    }
    lappend ports VDD VSS
    set lines [list "* written by blocks/tiq/netlist.tcl" ".subckt $name $ports" {*}$devices ".ends $name"]
    return "[join $lines \n]\n"
}

if {[catch {
    set path [expr {$argc ? [lindex $argv 0] : [file join $here tiq.spice]}]
    tiqsize::write_netlist $path [tiq::netlist tiq [tiq::inverters]]
} message]} {
    puts stderr "netlist.tcl: $message"
    exit 1
}
