source [file join [file dirname [file normalize [info script]]] files.tcl]
namespace eval symbol {
    # the program run as xschem; a missing-netlist test puts one that writes nothing here
    variable xschem xschem
}

# the ports of .subckt name in the netlist file spice
proc symbol::subckt_ports {name spice} {
    if {![regexp -line "^\\.subckt $name (.*)\$" [test_files::read $spice] -> ports]} {
        error "$spice holds no .subckt $name line"
    }
    return [regexp -all -inline {\S+} $ports]
}

# name and direction of each pin of a symbol file, in the file's order, which is the order
# of xschem's @pinlist
proc symbol::pins {path} {
    set pins {}
    foreach {line attributes} [regexp -all -inline -line {^B 5 [^\{]*\{(.*)\}$} [test_files::read $path]] {
        if {![regexp {(?:^|\s)name=(\S+)} $attributes -> name] || ![regexp {(?:^|\s)dir=(\S+)} $attributes -> dir]} {
            error "$path: pin without name or dir: $line"
        }
        lappend pins $name $dir
    }
    return $pins
}

# 1 if the symbol's pin names in file order are the ports of .subckt name, else 0
proc symbol::in_order {path name spice} {
    expr {[dict keys [pins $path]] eq [subckt_ports $name $spice]}
}

# a copy of a symbol's text with the pin lines of first and second swapped whole, places and all
proc symbol::swap_pins {text first second} {
    set one [regexp -inline -line "^B 5 .*name=$first .*\$" $text]
    set other [regexp -inline -line "^B 5 .*name=$second .*\$" $text]
    if {[llength $one] != 1 || [llength $other] != 1} {
        error "no single pin line for $first and $second"
    }
    set text [string map [list [lindex $one 0] @first@ [lindex $other 0] @second@] $text]
    string map [list @first@ [lindex $other 0] @second@ [lindex $one 0]] $text
}

# netlists the schematic case with the symbols found in the folder library, into folder,
# which is emptied first, and returns the netlist's text. xschem reads no rc file and makes
# ~/.xschem even so, so HOME is a folder of the run's own.
proc symbol::netlist {case library folder} {
    variable xschem
    set folder [file normalize $folder]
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
    return [test_files::read $netlist]
}

# "" if the netlist holds one instance line of name, x1, whose nets are the ports of the
# subcircuit in the file spice in their order, or else what differs
proc symbol::compare {name spice netlist} {
    set lines [regexp -all -inline -line {^x\S* .*$} $netlist]
    if {[llength $lines] != 1} {
        return "the netlist holds [llength $lines] instance lines, not one"
    }
    set words [regexp -all -inline {\S+} [lindex $lines 0]]
    set nets [lrange $words 1 end-1]
    set ports [subckt_ports $name $spice]
    if {[lindex $words 0] ne "x1" || [lindex $words end] ne $name || $nets ne $ports} {
        return "mismatch: '[lindex $lines 0]' against '.subckt $name $ports'"
    }
    return ""
}
