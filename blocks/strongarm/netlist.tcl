lappend auto_path [file join [file dirname [file normalize [info script]]] .. .. tools tiqsize]
package require tiqsize

namespace eval strongarm {
    variable here [file dirname [file normalize [info script]]]
    variable ports {VDD VSS CLK INP INN OUTP OUTN}
    variable columns {ni nn np nt}
}

# the one row of sizes.csv as a dict of whole finger counts
proc strongarm::read_sizes {path} {
    variable columns
    set lines [lsearch -all -inline -not -regexp [split [tiqsize::read_text $path] \n] {^\s*(#.*)?$}]
    if {[llength $lines] != 2} {
        error "$path holds [expr {[llength $lines] - 1}] rows of sizes, not one"
    }
    set header [split [string trim [lindex $lines 0]] ,]
    if {$header ne $columns} {
        error "$path has columns '[join $header ,]', not '[join $columns ,]'"
    }
    set values [split [string trim [lindex $lines 1]] ,]
    if {[llength $values] != [llength $columns]} {
        error "$path has [llength $values] sizes, not [llength $columns]"
    }
    set sizes [dict create]
    foreach column $columns value $values {
        if {![string is integer -strict $value] || $value < 1} {
            error "$path gives $column = '$value', not a whole number of one or more"
        }
        dict set sizes $column $value
    }
    return $sizes
}

# the latch, side p above INP and side q above INN; the q side mirrors the p side device by device
proc strongarm::device_lines {sizes} {
    set device tiqsize::device_line
    dict with sizes {}
    list \
        [$device xtail tail CLK VSS VSS nfet $nt] \
        [$device xinp p INP tail VSS nfet $ni] \
        [$device xinq q INN tail VSS nfet $ni] \
        [$device xnlp xp xq p VSS nfet $nn] \
        [$device xnlq xq xp q VSS nfet $nn] \
        [$device xplp xp xq VDD VDD pfet $np] \
        [$device xplq xq xp VDD VDD pfet $np] \
        [$device xrsp p CLK VDD VDD pfet 1] \
        [$device xrsq q CLK VDD VDD pfet 1] \
        [$device xrsxp xp CLK VDD VDD pfet 1] \
        [$device xrsxq xq CLK VDD VDD pfet 1] \
        [$device xbufpp OUTP xp VDD VDD pfet 1] \
        [$device xbufnp OUTP xp VSS VSS nfet 1] \
        [$device xbufpq OUTN xq VDD VDD pfet 1] \
        [$device xbufnq OUTN xq VSS VSS nfet 1]
}

proc strongarm::netlist {sizes} {
    variable ports
    set lines [list "* written by blocks/strongarm/netlist.tcl from sizes.csv" ".subckt strongarm $ports" \
        {*}[device_lines $sizes] ".ends strongarm"]
    return "[join $lines \n]\n"
}

if {[info script] eq $::argv0} {
    if {[catch {
        set sizes_path [expr {$argc > 1 ? [lindex $argv 1] : [file join $strongarm::here sizes.csv]}]
        set path [expr {$argc > 0 ? [lindex $argv 0] : [file join $strongarm::here strongarm.spice]}]
        tiqsize::write_netlist $path [strongarm::netlist [strongarm::read_sizes $sizes_path]]
    } message]} {
        puts stderr "netlist.tcl: $message"
        exit 1
    }
}
