package require tcltest
namespace import -force tcltest::*

source tools/fit_table/fit_table.tcl
source blocks/flash3/table.tcl

test flash3-netlist-committed "the committed encoder netlist is what netlist.tcl writes" -body {
    exec tclsh blocks/flash3/netlist.tcl build/tests/flash3
    string equal [fit_table::read_file build/tests/flash3/flash3_encoder.spice] \
        [fit_table::read_file blocks/flash3/flash3_encoder.spice]
} -result 1

test flash3-netlist-devices "70 kit devices, each with mult equal to m" -body {
    set devices 0
    set unequal {}
    foreach line [split [fit_table::read_file blocks/flash3/flash3_encoder.spice] \n] {
        if {![string match "x*" $line]} {
            continue
        }
        incr devices
        if {!([regexp {\mmult=([0-9]+)} $line -> mult] && [regexp {\mm=([0-9]+)} $line -> m] && $mult == $m)} {
            lappend unequal $line
        }
    }
    list $devices $unequal
} -result {70 {}}

test flash3-netlist-rom "ROM fingers of the netlist are those of the fixture" -body {
    set found {}
    foreach line [split [fit_table::read_file blocks/flash3/flash3_encoder.spice] \n] {
        if {[regexp {^xrom\S+ b([0-2]) w([1-7]) VSS VSS } $line -> bit word]} {
            lappend found [list $word $bit]
        }
    }
    expr {$found eq [flash3::rom_devices [flash3::read_table tests/fixtures/thermometer_table.tsv]]}
} -result 1
