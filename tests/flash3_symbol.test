package require tcltest
namespace import -force tcltest::*

# The xschem symbol blocks/flash3/flash3.sym against the subcircuit flash3 of
# blocks/flash3/flash3.spice. tests/cases/flash3_symbol/top.sch places the symbol once as x1,
# with a pin named after each port on the symbol's pin of that name. xschem netlists it in
# batch mode, without a display, and the instance line must list the subcircuit's ports in
# their order.

namespace eval flash3_symbol {
    variable out build/tests/flash3_symbol
    variable case tests/cases/flash3_symbol/top.sch
    # the program run as xschem; the missing-netlist test puts one that writes nothing here
    variable xschem xschem
}

proc flash3_symbol::read_file {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc flash3_symbol::write_file {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# the ports of .subckt flash3 in the committed netlist
proc flash3_symbol::subckt_ports {} {
    if {![regexp -line {^\.subckt flash3 (.*)$} [read_file blocks/flash3/flash3.spice] -> ports]} {
        error "blocks/flash3/flash3.spice holds no .subckt flash3 line"
    }
    return [regexp -all -inline {\S+} $ports]
}

# name and direction of each pin of a symbol file, in the file's order, which is the order
# of xschem's @pinlist
proc flash3_symbol::pins {path} {
    set pins {}
    foreach {line attributes} [regexp -all -inline -line {^B 5 [^\{]*\{(.*)\}$} [read_file $path]] {
        if {![regexp {(?:^|\s)name=(\S+)} $attributes -> name] || ![regexp {(?:^|\s)dir=(\S+)} $attributes -> dir]} {
            error "$path: pin without name or dir: $line"
        }
        lappend pins $name $dir
    }
    return $pins
}

# netlists the case with the symbol found in the folder library, into a folder of its own
# under build/tests that is emptied first, and returns the netlist's text. xschem reads no
# rc file and makes ~/.xschem even so, so HOME is a folder of the run's own.
proc flash3_symbol::netlist {library name} {
    variable out
    variable case
    variable xschem
    set folder [file normalize [file join $out $name]]
    file delete -force $folder
    file mkdir [file join $folder home]
    set path "[file normalize $library]:\${XSCHEM_SHAREDIR}/xschem_library/devices"
    set status [catch {
        exec env -u DISPLAY HOME=[file join $folder home] timeout 120 $xschem -n -s -q -x -r --no_rcload \
            --tcl "set XSCHEM_LIBRARY_PATH \"$path\"" -o $folder --netlist_filename top.spice \
            [file normalize $case] >& [file join $folder xschem.log]
    } message]
    set netlist [file join $folder top.spice]
    if {![file exists $netlist]} {
        error "xschem wrote no netlist $netlist (exit [expr {$status ? $message : 0}], log [file join $folder xschem.log])"
    }
    if {$status} {
        error "xschem failed: $message (log [file join $folder xschem.log])"
    }
    return [read_file $netlist]
}

# "" if the netlist holds one instance line of flash3, x1, whose nets are the ports of the
# subcircuit in their order, or else what differs
proc flash3_symbol::compare {netlist} {
    set lines [regexp -all -inline -line {^x\S* .*$} $netlist]
    if {[llength $lines] != 1} {
        return "the netlist holds [llength $lines] instance lines, not one"
    }
    set words [regexp -all -inline {\S+} [lindex $lines 0]]
    set nets [lrange $words 1 end-1]
    set ports [subckt_ports]
    if {[lindex $words 0] ne "x1" || [lindex $words end] ne "flash3" || $nets ne $ports} {
        return "mismatch: '[lindex $lines 0]' against '.subckt flash3 $ports'"
    }
    return ""
}

test flash3-symbol-pins "the symbol's pins in @pinlist order are the subcircuit's ports, with their directions" -body {
    flash3_symbol::pins blocks/flash3/flash3.sym
} -result {VDD inout VSS inout VIN in D2 out D1 out D0 out}

test flash3-symbol-pins-order "the symbol's pin names in file order equal the .subckt line" -body {
    expr {[dict keys [flash3_symbol::pins blocks/flash3/flash3.sym]] eq [flash3_symbol::subckt_ports]}
} -result 1

test flash3-symbol-netlist "xschem netlists x1 with the subcircuit's ports in their order" -body {
    set netlist [flash3_symbol::netlist blocks/flash3 committed]
    list [lindex [regexp -inline -line {^x1 .*$} $netlist] 0] [flash3_symbol::compare $netlist]
} -result {{x1 VDD VSS VIN D2 D1 D0 flash3} {}}

# a copy with the pins D2 and D0 swapped, whole lines and so places too, which puts D0 before
# D2 in @pinlist, so that the instance line misconnects the outputs
test flash3-symbol-swapped "a symbol with D2 and D0 swapped gives a mismatch" -body {
    set text [flash3_symbol::read_file blocks/flash3/flash3.sym]
    set d2 [regexp -inline -line {^B 5 .*name=D2 .*$} $text]
    set d0 [regexp -inline -line {^B 5 .*name=D0 .*$} $text]
    if {[llength $d2] != 1 || [llength $d0] != 1} {
        error "no single pin line for D2 and D0"
    }
    set swapped [string map [list [lindex $d2 0] @D0@ [lindex $d0 0] @D2@] $text]
    set swapped [string map [list @D0@ [lindex $d0 0] @D2@ [lindex $d2 0]] $swapped]
    flash3_symbol::write_file build/tests/flash3_symbol/swapped_symbol/flash3.sym $swapped
    flash3_symbol::compare [flash3_symbol::netlist build/tests/flash3_symbol/swapped_symbol swapped]
} -result {mismatch: 'x1 VDD VSS VIN D0 D1 D2 flash3' against '.subckt flash3 VDD VSS VIN D2 D1 D0'}

# only the names swapped keep the pins' order and places, so the netlist of the case stays
# right and only the pin names show it
test flash3-symbol-renamed "a symbol with the names D2 and D0 swapped fails the pin order" -body {
    set text [string map {name=D2 name=D0 name=D0 name=D2} [flash3_symbol::read_file blocks/flash3/flash3.sym]]
    flash3_symbol::write_file build/tests/flash3_symbol/renamed_symbol/flash3.sym $text
    expr {[dict keys [flash3_symbol::pins build/tests/flash3_symbol/renamed_symbol/flash3.sym]] eq [flash3_symbol::subckt_ports]}
} -result 0

# the same folder as the committed run, so a netlist left from that run must not count
test flash3-symbol-no-netlist "xschem writing no netlist fails" -body {
    set flash3_symbol::xschem true
    flash3_symbol::netlist blocks/flash3 committed
} -cleanup {
    set flash3_symbol::xschem xschem
} -returnCodes error -match glob -result {xschem wrote no netlist *}

test flash3-symbol-no-instance "a netlist without the instance line is a mismatch" -body {
    flash3_symbol::compare "** empty\n.end\n"
} -result {the netlist holds 0 instance lines, not one}
