lappend auto_path [file join [file dirname [file normalize [info script]]] .. .. tools tiqsize]
package require tiqsize

namespace eval pair_draws {
    variable cell strongarm
    variable model sky130_fd_pr__nfet_g5v0d10v5
    variable sides {INP INN}
}

proc pair_draws::environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "pair_draws: $name is not set"
    }
    return $::env($name)
}

# the extracted netlist splits a net into pieces named NET__label3xt0
proc pair_draws::base {net} {
    set end [string first __ $net]
    if {$end < 0} {
        return $net
    }
    string range $net 0 [expr {$end - 1}]
}

# the input-pair fingers of the cell as side -> {{instance fingers} ...}, instances in lower
# case; a device without mult is one finger
proc pair_draws::pair {path} {
    variable cell
    variable model
    variable sides
    set statements [tiqsize::statements $path]
    set starts [lsearch -all -nocase -regexp $statements "^\\s*\\.subckt\\s+${cell}(\\s|\$)"]
    if {[llength $starts] != 1} {
        error "pair_draws: $path defines the subcircuit $cell [llength $starts] times, not once"
    }
    set start [lindex $starts 0]
    set end [lsearch -start $start -nocase -regexp $statements {^\s*\.ends\M}]
    if {$end < 0} {
        error "pair_draws: the subcircuit $cell in $path has no .ends"
    }

    set pair [dict create]
    foreach side $sides {
        dict set pair $side {}
    }
    foreach line [lrange $statements [expr {$start + 1}] [expr {$end - 1}]] {
        set words [regexp -all -inline {\S+} [regsub -all {\s*=\s*} $line =]]
        if {![string match -nocase x* [lindex $words 0]]} {
            continue
        }
        set where "pair_draws: $path holds '[string trim $line]'"

        # the cell holds no subcircuit of its own, so every instance must be a kit device
        set first [lsearch -regexp $words {=}]
        set nodes [lrange $words 1 [expr {$first < 0 ? "end-1" : $first - 2}]]
        set type [lindex $words [expr {$first < 0 ? "end" : $first - 1}]]
        if {![regexp -nocase {^sky130_fd_pr__\w+$} $type] || [llength $nodes] < 2} {
            error "$where, which is no kit device"
        }
        if {![string equal -nocase $type $model]} {
            continue
        }
        if {[llength $nodes] != 4} {
            error "$where, with [llength $nodes] nodes, not drain, gate, source and bulk"
        }

        set values [dict create]
        foreach word [lrange $words [expr {$first < 0 ? [llength $words] : $first}] end] {
            if {![regexp {^(\w+)=([^=]+)$} $word -> key value]} {
                error "$where, which gives '$word'"
            }
            set key [string tolower $key]
            if {[dict exists $values $key]} {
                error "$where, which gives $key twice"
            }
            dict set values $key $value
        }
        set fingers 1
        if {[dict exists $values mult]} {
            set fingers [dict get $values mult]
            if {![regexp {^[1-9][0-9]*$} $fingers]} {
                error "$where, whose mult is not a whole number above 0"
            }
        }

        # the kit's mismatch scales its draw by mult and never reads m
        if {[dict exists $values m] && [dict get $values m] ne $fingers} {
            error "$where, whose m is not its mult (or 1 without mult)"
        }

        set side [string toupper [base [lindex $nodes 1]]]
        if {$side in $sides} {
            dict lappend pair $side [list [string tolower [lindex $words 0]] $fingers]
        }
    }

    foreach side $sides {
        if {[llength [dict get $pair $side]] == 0} {
            error "pair_draws: the subcircuit $cell in $path has no $model with its gate on $side"
        }
    }
    set counts [lmap side $sides {fingers [dict get $pair $side]}]
    if {[lindex $counts 0] != [lindex $counts 1]} {
        error "pair_draws: the subcircuit $cell in $path has [lindex $counts 0] fingers on [lindex $sides 0]\
            and [lindex $counts 1] on [lindex $sides 1]"
    }
    return $pair
}

proc pair_draws::fingers {devices} {
    tcl::mathop::+ {*}[lmap device $devices {lindex $device 1}]
}

# the sources and instance of benches/strongarm/draws.sp, then one print for each finger
proc pair_draws::deck {header netlist pair} {
    variable cell
    variable model
    variable sides
    set lines [list "strongarm input pair threshold shifts drawn by the mismatch model" \
        ".include \"[file normalize $header]\"" ".include \"[file normalize $netlist]\"" \
        ".param cm=1.4" "vdd VDD 0 {vdd}" "vss VSS 0 0" "vclk CLK 0 0" "vcm cm 0 {cm}" \
        "vinp INP cm dc 0" "vinn cm INN dc 0" "xdut VDD VSS CLK INP INN OUTP OUTN $cell" \
        "cloadp OUTP 0 10f" "cloadn OUTN 0 10f" .control "set numdgt=15" op]
    set index 0
    foreach side $sides {
        foreach device [dict get $pair $side] {
            lappend lines "let delvto_$index = @m.xdut.[lindex $device 0].m$model\[delvto\]" "print delvto_$index"
            incr index
        }
    }
    lappend lines .endc .end
    return "[join $lines \n]\n"
}

# the finger-weighted mean threshold shift of each side, in V
proc pair_draws::means {log pair} {
    variable sides
    set text [tiqsize::read_text $log]

    # without the kit's compatibility mode ngspice still runs, but draws other shifts
    if {![regexp -line {^Note: Compatibility modes selected: hs a\s*$} $text]} {
        error "pair_draws: ngspice ran without ngbehavior=hsa in [file dirname $log]"
    }

    set values [dict create]
    foreach line [split $text \n] {
        if {[regexp {^delvto_([0-9]+) = ([-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?)$} [string trim $line] -> index value]} {
            if {[dict exists $values $index]} {
                error "pair_draws: $log prints delvto_$index twice"
            }
            dict set values $index $value
        }
    }
    set index 0
    set means {}
    foreach side $sides {
        set sum 0.0
        foreach device [dict get $pair $side] {
            if {![dict exists $values $index]} {
                error "pair_draws: $log holds no value of delvto_$index ([lindex $device 0] on $side)"
            }
            set sum [expr {$sum + [dict get $values $index] * [lindex $device 1]}]
            incr index
        }
        lappend means [expr {$sum / [fingers [dict get $pair $side]]}]
    }
    return $means
}

proc pair_draws::main {} {
    set header [environment SIGNOFF_HEADER]
    set netlist [environment SIGNOFF_NETLIST]
    set folder [file join [environment SIGNOFF_DIR] pair_draws]
    set pair [pair $netlist]
    if {![file isfile $header] || ![file readable $header]} {
        error "pair_draws: cannot read $header"
    }

    # ngspice reads the run folder's .spiceinit and then no other, so the kit's settings of
    # prepare_run hold under sign-off too
    tiqsize::prepare_run $folder [deck $header $netlist $pair]
    tiqsize::run_all [list $folder] 1 {}
    lassign [means [file join $folder ngspice.log] $pair] inp inn

    puts [format "pair_mv = %.10g" [expr {1000.0 * ($inp - $inn)}]]
    puts "pair_fingers = [fingers [dict get $pair INP]]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch pair_draws::main message]} {
        puts stderr $message
        exit 1
    }
}
