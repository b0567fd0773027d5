set here [file dirname [file normalize [info script]]]
source [file join $here .. .. blocks tiq fit.tcl]

namespace eval prove {
    variable cell tiq
}

proc prove::environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "prove: $name is not set"
    }
    return $::env($name)
}

# port names of the cell, in the order of its .subckt line and continuations
proc prove::ports {netlist cell} {
    set text [string map {"\n+" " "} [tiqsize::read_text $netlist]]
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string equal -nocase [lindex $words 0] .subckt] && [lindex $words 1] eq $cell} {
            return [lrange $words 2 end]
        }
    }
    error "prove: $netlist has no .subckt $cell"
}

proc prove::deck {corner vdd header netlist ports inverters} {
    variable cell
    set tags [lmap inverter $inverters {lindex $inverter 0}]
    foreach port $ports {
        if {$port ni {VDD VSS} && !([regexp {^(in|out)_(.+)$} $port -> kind tag] && $tag in $tags)} {
            error "prove: port $port of $cell is no proof or fit inverter"
        }
    }
    foreach tag $tags {
        if {"in_$tag" ni $ports || "out_$tag" ni $ports} {
            error "prove: $cell has no ports in_$tag and out_$tag"
        }
    }
    set lines [list "tiqsize proof of $cell at $corner" ".include \"$header\"" ".include \"$netlist\"" \
        "vdd VDD 0 $vdd" "vss VSS 0 0" "voffset offset 0 0"]
    foreach tag $tags {
        lappend lines {*}[tiqsize::input_lines $tag]
    }
    lappend lines "xdut $ports $cell"
    lappend lines {*}[tiqsize::sweep_control $tags] .end
    return "[join $lines \n]\n"
}

proc prove::main {} {
    set corner [environment SIGNOFF_CORNER]
    set vdd [environment SIGNOFF_VDD]
    set folder [file join [environment SIGNOFF_DIR] proof]
    set netlist [environment SIGNOFF_NETLIST]
    variable cell
    set inverters [tiq::inverters]
    set ports [ports $netlist $cell]
    tiqsize::prepare_run $folder [deck $corner $vdd [environment SIGNOFF_HEADER] $netlist $ports $inverters]
    tiqsize::run_all [list $folder] 1
    set simulated [tiqsize::thresholds $folder [lmap inverter $inverters {lindex $inverter 0}]]

    # fit on the fit inverters, then predict every proof inverter from its drawn fingers
    set points {}
    foreach inverter $inverters {
        lassign $inverter tag np nn
        if {[regexp {^[0-9]+_[0-9]+$} $tag]} {
            lappend points [list $np $nn [dict get $simulated $tag]]
        }
    }
    set fit [tiqsize::fit $corner $vdd $points]
    set gaps [dict create]
    set rows {}
    foreach inverter $inverters {
        lassign $inverter tag np nn
        if {![regexp {^([a-z]+)_[0-9]+$} $tag -> set]} {
            continue
        }
        set predicted [tiqsize::threshold $fit $np $nn]
        set vm [dict get $simulated $tag]
        set gap [expr {($vm - $predicted) * 1000.0}]
        dict lappend gaps $set $gap
        lappend rows [list $tag $np $nn [format %.4f $predicted] [format %.4f $vm] [format %.2f $gap]]
    }
    tiqsize::write_csv [file join $folder proof.csv] {inverter np nn predicted_v simulated_v error_mv} $rows

    puts [format "vtn_v = %.4f" [dict get $fit vtn]]
    puts [format "vtp_v = %.4f" [dict get $fit vtp]]
    puts [format "r = %.4f" [dict get $fit r]]
    puts [format "fit_residual_mv = %.2f" [dict get $fit residual_mv]]
    foreach set $tiq::proof_sets {
        if {![dict exists $gaps $set]} {
            error "prove: no $set proof inverter was simulated"
        }
        puts [format "%s_error_mv = %.2f" $set [tiqsize::worst_gap [dict get $gaps $set]]]
    }
}

if {[catch prove::main message]} {
    puts stderr $message
    exit 1
}
