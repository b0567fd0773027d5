lappend auto_path [file join [file dirname [file normalize [info script]]] .. tiqsize]
package require tiqsize

namespace eval node_caps {
    # ngspice scale factors, meg ahead of m
    variable scales {meg 1e6 t 1e12 g 1e9 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    variable usage "usage: node_caps.tcl NETLIST PAIR... \[--mirror PAIR\]... \[--figures\]"
}

proc node_caps::fail {message} {
    error "node_caps: $message"
}

# statements with the number of their first line, + continuations joined and * comments dropped
proc node_caps::statements {path} {
    set statements {}
    set number 0
    foreach line [split [tiqsize::read_text $path] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {[llength $statements] == 0} {
                fail "$path line $number continues no statement: $line"
            }
            lset statements end 1 "[lindex $statements end 1] [string range $line 1 end]"
            continue
        }
        lappend statements [list $number $line]
    }
    return $statements
}

# the mantissa goes through scan because expr would read 010 as octal; a trailing F is the unit,
# as ngspice reads it (1.5fF is 1.5f)
proc node_caps::farads {text} {
    variable scales
    set number {[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)(e[-+]?[0-9]+)?}
    if {![regexp -nocase "^($number)(meg|\[tgkmunpfa\])?f?\$" $text -> mantissa - - suffix]} {
        return ""
    }
    scan $mantissa %g value
    if {$suffix ne ""} {
        set value [expr {$value * [dict get $scales [string tolower $suffix]]}]
    }
    return $value
}

proc node_caps::net {node where} {
    set index [string first __ $node]
    if {$index < 0} {
        return $node
    }
    if {$index == 0} {
        fail "$where: node $node has no net name before __"
    }
    string range $node 0 $index-1
}

# capacitors as net, net and fF, and every net that a line names
proc node_caps::read_netlist {path} {
    set capacitors {}
    set nets [dict create]
    set subcircuits 0
    foreach statement [statements $path] {
        lassign $statement number line
        set where "$path line $number"
        set words [regexp -all -inline {\S+} $line]
        set nodes {}
        switch -glob -- [string tolower [lindex $words 0]] {
            c* {
                if {[llength $words] != 4} {
                    fail "$where is not a capacitor of two nodes and a value: $line"
                }
                lassign $words name first second text
                set value [farads $text]
                if {$value eq ""} {
                    fail "$where: capacitor $name has the value '$text', which is not a number"
                }
                set nodes [list $first $second]
                lappend capacitors [list [net $first $where] [net $second $where] [expr {$value * 1e15}]]
            }
            r* {
                if {[llength $words] < 4} {
                    fail "$where is not a resistor of two nodes and a value: $line"
                }
                set nodes [lrange $words 1 2]
            }
            x* {
                set last [lsearch -glob $words *=*]
                set nodes [lrange $words 1 [expr {$last < 0 ? "end-1" : $last - 2}]]
                if {[llength $nodes] == 0} {
                    fail "$where is not an instance of nodes and a subcircuit: $line"
                }
            }
            .subckt {
                incr subcircuits
                if {$subcircuits > 1} {
                    fail "$where opens a second subcircuit, so the net names of $path are not unique"
                }
                foreach word [lrange $words 2 end] {
                    if {[string match *=* $word] || [string tolower $word] eq "params:"} {
                        break
                    }
                    lappend nodes $word
                }
            }
            .ends - .end {}
            default {
                fail "$where is not a capacitor, resistor, instance or subcircuit line: $line"
            }
        }
        foreach node $nodes {
            dict set nets [net $node $where] 1
        }
    }
    dict create path $path capacitors $capacitors nets [dict keys $nets]
}

# capacitance in fF between every two nets; a capacitor within one net adds nothing to its node
proc node_caps::couplings {netlist} {
    set couplings [dict create]
    foreach capacitor [dict get $netlist capacitors] {
        lassign $capacitor first second value
        if {$first eq $second} {
            continue
        }
        foreach {near far} [list $first $second $second $first] {
            set sum [expr {[dict exists $couplings $near $far] ? [dict get $couplings $near $far] : 0.0}]
            dict set couplings $near $far [expr {$sum + $value}]
        }
    }
    return $couplings
}

proc node_caps::total {netlist couplings net} {
    if {![dict exists $couplings $net]} {
        fail "[dict get $netlist path] holds no capacitor from net $net to another net"
    }
    tcl::mathop::+ {*}[dict values [dict get $couplings $net]]
}

proc node_caps::femto {value} {
    set text [format %.3f $value]
    if {$text eq "-0.000"} {
        return 0.000
    }
    return $text
}

proc node_caps::pair {text} {
    set names [split $text /]
    if {[llength $names] != 2 || "" in $names || [lindex $names 0] eq [lindex $names 1]} {
        fail "'$text' is not a pair of two different nets written a/b"
    }
    return $names
}

# each net of a pair maps to the other; a net in two pairs would have two mirrors
proc node_caps::mirror {netlist pairs} {
    set mirror [dict create]
    foreach pair $pairs {
        lassign $pair first second
        foreach {net image} [list $first $second $second $first] {
            if {$net ni [dict get $netlist nets]} {
                fail "net $net is not in [dict get $netlist path]"
            }
            if {[dict exists $mirror $net]} {
                fail "net $net is in two pairs"
            }
            dict set mirror $net $image
        }
    }
    return $mirror
}

proc node_caps::image {mirror net} {
    expr {[dict exists $mirror $net] ? [dict get $mirror $net] : $net}
}

# rows of other net, its mirror, the capacitance of each side to them and the difference; a side
# without a capacitor to its net gets none, and counts as no coupling in the difference
proc node_caps::breakdown {couplings mirror first second} {
    set near [dict get $couplings $first]
    set far [dict get $couplings $second]
    set others [dict keys $near]
    foreach net [dict keys $far] {
        lappend others [image $mirror $net]
    }

    set rows {}
    foreach other [lsort -dictionary -unique $others] {
        set mirrored [image $mirror $other]
        set values {}
        set difference 0.0
        foreach side [list $near $far] net [list $other $mirrored] sign {1 -1} {
            if {[dict exists $side $net]} {
                lappend values [femto [dict get $side $net]]
                set difference [expr {$difference + $sign * [dict get $side $net]}]
            } else {
                lappend values none
            }
        }
        lappend rows [list $other [lindex $values 0] $mirrored [lindex $values 1] [femto $difference]]
    }
    return $rows
}

proc node_caps::markdown {netlist couplings mirror pairs} {
    set lines [list "| Net a | Net b | a (fF) | b (fF) | a − b (fF) |" "|---|---|---:|---:|---:|"]
    foreach pair $pairs {
        lassign $pair first second
        set near [total $netlist $couplings $first]
        set far [total $netlist $couplings $second]
        lappend lines "| $first | $second | [femto $near] | [femto $far] | [femto [expr {$near - $far}]] |"
    }

    foreach pair $pairs {
        lassign $pair first second
        lappend lines "" "Coupling of $first and $second" ""
        lappend lines "| Net | $first (fF) | Mirror | $second (fF) | $first − $second (fF) |" "|---|---:|---|---:|---:|"
        foreach row [breakdown $couplings $mirror $first $second] {
            lappend lines "| [join $row { | }] |"
        }
    }
    join $lines \n
}

proc node_caps::figure_name {net} {
    regsub -all {[^a-z0-9_]} [string tolower $net] _
}

proc node_caps::figures {netlist couplings pairs} {
    set figures [dict create]
    foreach pair $pairs {
        lassign $pair first second
        set near [total $netlist $couplings $first]
        set far [total $netlist $couplings $second]
        set names [list "cap_[figure_name $first]_ff" "cap_[figure_name $second]_ff" \
            "cap_diff_[figure_name $first]_[figure_name $second]_ff"]
        foreach name $names value [list $near $far [expr {$near - $far}]] {
            if {[dict exists $figures $name]} {
                fail "two figures of the pairs are named $name"
            }
            dict set figures $name [femto $value]
        }
    }
    join [lmap {name value} $figures {string cat "$name = $value"}] \n
}

proc node_caps::main {arguments} {
    variable usage
    set positional {}
    set mirrored {}
    set figures 0
    for {set i 0} {$i < [llength $arguments]} {incr i} {
        set argument [lindex $arguments $i]
        switch -glob -- $argument {
            --figures {
                set figures 1
            }
            --mirror {
                incr i
                if {$i >= [llength $arguments]} {
                    error $usage
                }
                lappend mirrored [pair [lindex $arguments $i]]
            }
            -* {
                error $usage
            }
            default {
                lappend positional $argument
            }
        }
    }
    if {[llength $positional] < 2} {
        error $usage
    }

    set netlist [read_netlist [lindex $positional 0]]
    set pairs [lmap text [lrange $positional 1 end] {pair $text}]
    set mirror [mirror $netlist [concat $pairs $mirrored]]
    set couplings [couplings $netlist]
    if {$figures} {
        return [figures $netlist $couplings $pairs]
    }
    markdown $netlist $couplings $mirror $pairs
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {node_caps::main $argv} text]} {
        puts stderr $text
        exit 1
    }
    puts $text
}
