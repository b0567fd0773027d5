set here [file dirname [file normalize [info script]]]
source [file join $here encoder.tcl]
source [file join $here comparators.tcl]

namespace eval flash3 {
    variable converter_ports {VDD VSS VIN D2 D1 D0}
}

proc flash3::netlist {rows} {
    variable encoder_ports
    set lines [list "* written by blocks/flash3/netlist.tcl from tests/fixtures/thermometer_table.tsv" \
        ".subckt flash3_encoder $encoder_ports" {*}[encoder_lines $rows] ".ends flash3_encoder"]
    return "[join $lines \n]\n"
}

# comparator k: the quantizer drives t_k, and the balancing stage turns it into c_k
proc flash3::comparator_lines {comparators} {
    set lines {}
    foreach comparator $comparators {
        lassign $comparator k qp qn bp bn
        lappend lines {*}[inverter_lines q$k VIN t$k $qp $qn] {*}[inverter_lines bal$k t$k c$k $bp $bn]
    }
    return $lines
}

# the converter, flat: the comparator bank, then the encoder's devices on the nets c1..c7
proc flash3::converter_netlist {comparators rows} {
    variable converter_ports
    set lines [list "* written by blocks/flash3/netlist.tcl from comparators.csv and tests/fixtures/thermometer_table.tsv" \
        ".subckt flash3 $converter_ports" {*}[comparator_lines $comparators] {*}[encoder_lines $rows] ".ends flash3"]
    return "[join $lines \n]\n"
}

# tclsh netlist.tcl ?FOLDER?: both netlists into FOLDER, or beside this script
if {[catch {
    set folder [expr {$argc ? [lindex $argv 0] : $here}]
    file mkdir $folder
    set rows [flash3::read_table $flash3::fixture]
    tiqsize::write_netlist [file join $folder flash3_encoder.spice] [flash3::netlist $rows]
    set comparators [flash3::read_comparators [file join $here comparators.csv]]
    tiqsize::write_netlist [file join $folder flash3.spice] [flash3::converter_netlist $comparators $rows]
} message]} {
    puts stderr "netlist.tcl: $message"
    exit 1
}
