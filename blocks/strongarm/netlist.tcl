lappend auto_path [file join [file dirname [file normalize [info script]]] .. .. tools tiqsize]
package require tiqsize

namespace eval strongarm {
    variable here [file dirname [file normalize [info script]]]
    variable ports {VDD VSS CLK INP INN OUTP OUTN}
    variable columns {ni nn np nt}
}

# rows of a CSV file whose header must be exactly columns
proc strongarm::read_table {path columns} {
    set rows [tiqsize::read_csv $path $columns]
    foreach row $rows {
        set header [lrange [dict keys $row] 1 end]
        if {$header ne $columns} {
            error "$path has columns '[join $header ,]', not '[join $columns ,]'"
        }
    }
    return $rows
}

proc strongarm::count {path row column} {
    set value [dict get $row $column]
    if {![regexp {^[1-9][0-9]*$} $value]} {
        error "$path line [dict get $row line]: $column '$value' is not a whole number of one or more"
    }
    return $value
}

# rows of a table of named sizes, each {name row counts}: a new name that matches pattern, the
# CSV row, and the whole finger counts of ni, nn, np and nt; who and noun go into the messages
proc strongarm::read_named {path columns pattern who noun} {
    set entries {}
    set names {}
    foreach row [read_table $path $columns] {
        set name [dict get $row name]
        if {![regexp $pattern $name] || $name in $names} {
            error "$who: $path line [dict get $row line]: '$name' is not a new $noun name"
        }
        lappend names $name
        set counts [dict create]
        foreach column {ni nn np nt} {
            dict set counts $column [count $path $row $column]
        }
        lappend entries [list $name $row $counts]
    }
    if {[llength $entries] == 0} {
        error "$who: $path lists no $noun"
    }
    return $entries
}

# the one row of sizes.csv as a dict of whole finger counts
proc strongarm::read_sizes {path} {
    variable columns
    set rows [read_table $path $columns]
    if {[llength $rows] != 1} {
        error "$path holds [llength $rows] rows of sizes, not one"
    }
    set row [lindex $rows 0]
    set sizes [dict create]
    foreach column $columns {
        dict set sizes $column [count $path $row $column]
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
