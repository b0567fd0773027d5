package require tcltest
namespace import -force tcltest::*
source tests/symbol.tcl

# blocks/strongarm/strongarm.sym against .subckt strongarm, the same way as the flash3 symbol:
# tests/cases/strongarm_symbol/top.sch places it once as x1 with a pin on each of its pins

test strongarm-symbol-pins "the symbol's pins in @pinlist order are the subcircuit's ports, with their directions" -body {
    symbol::pins blocks/strongarm/strongarm.sym
} -result {VDD inout VSS inout CLK in INP in INN in OUTP out OUTN out}

test strongarm-symbol-pins-order "the symbol's pin names in file order equal the .subckt line" -body {
    symbol::in_order blocks/strongarm/strongarm.sym strongarm blocks/strongarm/strongarm.spice
} -result 1

test strongarm-symbol-netlist "xschem netlists x1 with the subcircuit's ports in their order" -body {
    set netlist [symbol::netlist tests/cases/strongarm_symbol/top.sch blocks/strongarm build/tests/strongarm_symbol/committed]
    list [lindex [regexp -inline -line {^x1 .*$} $netlist] 0] [symbol::compare strongarm blocks/strongarm/strongarm.spice $netlist]
} -result {{x1 VDD VSS CLK INP INN OUTP OUTN strongarm} {}}

# whole lines swapped put INN before INP in @pinlist, so the inputs are crossed
test strongarm-symbol-swapped "a symbol with INP and INN swapped gives a mismatch" -body {
    set text [symbol::swap_pins [test_files::read blocks/strongarm/strongarm.sym] INP INN]
    test_files::write build/tests/strongarm_symbol/swapped_symbol/strongarm.sym $text
    set netlist [symbol::netlist tests/cases/strongarm_symbol/top.sch build/tests/strongarm_symbol/swapped_symbol build/tests/strongarm_symbol/swapped]
    symbol::compare strongarm blocks/strongarm/strongarm.spice $netlist
} -result {mismatch: 'x1 VDD VSS CLK INN INP OUTP OUTN strongarm' against '.subckt strongarm VDD VSS CLK INP INN OUTP OUTN'}

# the names alone swapped leave the netlist of the case right
test strongarm-symbol-renamed "a symbol with the names INP and INN swapped fails the pin order" -body {
    set text [string map {name=INP name=INN name=INN name=INP} [test_files::read blocks/strongarm/strongarm.sym]]
    test_files::write build/tests/strongarm_symbol/renamed_symbol/strongarm.sym $text
    set netlist [symbol::netlist tests/cases/strongarm_symbol/top.sch build/tests/strongarm_symbol/renamed_symbol build/tests/strongarm_symbol/renamed]
    list [symbol::compare strongarm blocks/strongarm/strongarm.spice $netlist] \
        [symbol::in_order build/tests/strongarm_symbol/renamed_symbol/strongarm.sym strongarm blocks/strongarm/strongarm.spice]
} -result {{} 0}

test strongarm-symbol-no-netlist "xschem writing no netlist fails" -body {
    set symbol::xschem true
    symbol::netlist tests/cases/strongarm_symbol/top.sch blocks/strongarm build/tests/strongarm_symbol/committed
} -cleanup {
    set symbol::xschem xschem
} -returnCodes error -match glob -result {xschem wrote no netlist *}

test strongarm-symbol-no-dir "a pin without a direction fails" -body {
    set text [string map {"name=CLK dir=in" name=CLK} [test_files::read blocks/strongarm/strongarm.sym]]
    test_files::write build/tests/strongarm_symbol/no_dir/strongarm.sym $text
    symbol::pins build/tests/strongarm_symbol/no_dir/strongarm.sym
} -returnCodes error -match glob -result {*: pin without name or dir: B 5 *name=CLK*}

test strongarm-symbol-other-subckt "a netlist of another subcircuit fails" -body {
    symbol::in_order blocks/strongarm/strongarm.sym strongarm blocks/flash3/flash3.spice
} -returnCodes error -result {blocks/flash3/flash3.spice holds no .subckt strongarm line}
