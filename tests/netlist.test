package require tcltest
namespace import -force tcltest::*

source tools/fit_table/fit_table.tcl

test netlist-committed "the committed tiq netlist is what netlist.tcl writes" -body {
    set built build/tests/tiq.spice
    exec tclsh blocks/tiq/netlist.tcl $built
    string equal [fit_table::read_file $built] [fit_table::read_file blocks/tiq/tiq.spice]
} -result 1

test netlist-multipliers "every kit device carries mult equal to m, one a side for each of the 23 inverters" -body {
    set devices 0
    set unequal {}
    foreach line [split [fit_table::read_file blocks/tiq/tiq.spice] \n] {
        if {![string match "*sky130_fd_pr__*_g5v0d10v5 *" $line]} {
            if {[regexp {\mm=} $line]} {
                lappend unequal $line
            }
            continue
        }
        incr devices
        if {!([regexp {\mmult=([0-9]+)} $line -> mult] && [regexp {\mm=([0-9]+)} $line -> m] && $mult == $m)} {
            lappend unequal $line
        }
    }
    list $devices $unequal
} -result {46 {}}
