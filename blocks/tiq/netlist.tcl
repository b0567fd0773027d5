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
    set text [tiq::netlist tiq [tiq::inverters]]
    tiqsize::check_multipliers $text $path
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
} message]} {
    puts stderr "netlist.tcl: $message"
    exit 1
}
