set here [file dirname [info script]]
source [file join $here fit.tcl]

proc tiq::netlist {name pairs} {
    set ports {}
    set devices {}
    foreach pair $pairs {
        lassign $pair np nn
        set tag ${np}_${nn}
        lappend ports in_$tag out_$tag
        lappend devices "xp_$tag out_$tag in_$tag VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 m=$np"
        lappend devices "xn_$tag out_$tag in_$tag VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 m=$nn"
    }
    lappend ports VDD VSS
    set lines [list "* written by blocks/tiq/netlist.tcl" ".subckt $name $ports" {*}$devices ".ends $name"]
    return "[join $lines \n]\n"
}

set path [expr {$argc ? [lindex $argv 0] : [file join $here tiq.spice]}]
file mkdir [file dirname $path]
set channel [open $path w]
puts -nonewline $channel [tiq::netlist tiq $tiq::fit_ratios]
close $channel
