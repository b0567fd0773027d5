package require tcltest
namespace import -force tcltest::*
source tests/symbol.tcl

# The xschem symbol blocks/flash3/flash3.sym against the subcircuit flash3 of
# blocks/flash3/flash3.spice. tests/cases/flash3_symbol/top.sch places the symbol once as x1,
# with a pin named after each port on the symbol's pin of that name. xschem netlists it in
# batch mode, without a display, and the instance line must list the subcircuit's ports in
# their order.

test flash3-symbol-pins "the symbol's pins in @pinlist order are the subcircuit's ports, with their directions" -body {
    symbol::pins blocks/flash3/flash3.sym
} -result {VDD inout VSS inout VIN in D2 out D1 out D0 out}

test flash3-symbol-pins-order "the symbol's pin names in file order equal the .subckt line" -body {
    symbol::in_order blocks/flash3/flash3.sym flash3 blocks/flash3/flash3.spice
} -result 1

test flash3-symbol-netlist "xschem netlists x1 with the subcircuit's ports in their order" -body {
    set netlist [symbol::netlist tests/cases/flash3_symbol/top.sch blocks/flash3 build/tests/flash3_symbol/committed]
    list [lindex [regexp -inline -line {^x1 .*$} $netlist] 0] [symbol::compare flash3 blocks/flash3/flash3.spice $netlist]
} -result {{x1 VDD VSS VIN D2 D1 D0 flash3} {}}

# a copy with the pins D2 and D0 swapped, whole lines and so places too, which puts D0 before
# D2 in @pinlist, so that the instance line misconnects the outputs
test flash3-symbol-swapped "a symbol with D2 and D0 swapped gives a mismatch" -body {
    set text [symbol::swap_pins [test_files::read blocks/flash3/flash3.sym] D2 D0]
    test_files::write build/tests/flash3_symbol/swapped_symbol/flash3.sym $text
    set netlist [symbol::netlist tests/cases/flash3_symbol/top.sch build/tests/flash3_symbol/swapped_symbol build/tests/flash3_symbol/swapped]
    symbol::compare flash3 blocks/flash3/flash3.spice $netlist
} -result {mismatch: 'x1 VDD VSS VIN D0 D1 D2 flash3' against '.subckt flash3 VDD VSS VIN D2 D1 D0'}

# only the names swapped keep the pins' order and places, so the netlist of the case stays
# right and only the pin names show it
test flash3-symbol-renamed "a symbol with the names D2 and D0 swapped fails the pin order" -body {
    set text [string map {name=D2 name=D0 name=D0 name=D2} [test_files::read blocks/flash3/flash3.sym]]
    test_files::write build/tests/flash3_symbol/renamed_symbol/flash3.sym $text
    symbol::in_order build/tests/flash3_symbol/renamed_symbol/flash3.sym flash3 blocks/flash3/flash3.spice
} -result 0

# the same folder as the committed run, so a netlist left from that run must not count
test flash3-symbol-no-netlist "xschem writing no netlist fails" -body {
    set symbol::xschem true
    symbol::netlist tests/cases/flash3_symbol/top.sch blocks/flash3 build/tests/flash3_symbol/committed
} -cleanup {
    set symbol::xschem xschem
} -returnCodes error -match glob -result {xschem wrote no netlist *}

test flash3-symbol-no-instance "a netlist without the instance line is a mismatch" -body {
    symbol::compare flash3 blocks/flash3/flash3.spice "** empty\n.end\n"
} -result {the netlist holds 0 instance lines, not one}
