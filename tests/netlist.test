package require tcltest
namespace import -force tcltest::*

source tools/fit_table/fit_table.tcl

test netlist-committed "the committed tiq netlist is what netlist.tcl writes" -body {
    set built build/tests/tiq.spice
    exec tclsh blocks/tiq/netlist.tcl $built
    string equal [fit_table::read_file $built] [fit_table::read_file blocks/tiq/tiq.spice]
} -result 1

test netlist-multipliers "only kit devices carry m, one device a side for each fit inverter" -body {
    set devices 0
    set own 0
    foreach line [split [fit_table::read_file blocks/tiq/tiq.spice] \n] {
        if {[regexp {\mm=([0-9]+)} $line]} {
            if {[string match "*sky130_fd_pr__*_g5v0d10v5 *" $line]} {
                incr devices
            } else {
                incr own
            }
        }
    }
    list $devices $own
} -result {18 0}
