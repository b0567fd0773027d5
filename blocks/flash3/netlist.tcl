set here [file dirname [file normalize [info script]]]
source [file join $here encoder.tcl]

proc flash3::netlist {rows} {
    variable encoder_ports
    set lines [list "* written by blocks/flash3/netlist.tcl from tests/fixtures/thermometer_table.tsv" \
        ".subckt flash3_encoder $encoder_ports" {*}[encoder_lines $rows] ".ends flash3_encoder"]
    return "[join $lines \n]\n"
}

set folder [expr {$argc ? [lindex $argv 0] : $here}]
file mkdir $folder
set channel [open [file join $folder flash3_encoder.spice] w]
puts -nonewline $channel [flash3::netlist [flash3::read_table $flash3::fixture]]
close $channel
