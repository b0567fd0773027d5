source [file join [file dirname [file normalize [info script]]] solver_table.tcl]

namespace eval method_table {
    variable agreement_mv 0.05
    variable views {schematic extracted}
}

# thresholds of every inverter in a proof run folder; a folder without op.dat holds the older
# sweep, which moved every input on one node and wrote the outputs only
proc method_table::proof_thresholds {folder tags} {
    if {[file exists [file join $folder op.dat]]} {
        return [dict map {tag pair} [tiqsize::centred_crossings $folder $tags] {lindex $pair 1}]
    }
    set path [file join $folder sweep.dat]
    set rows [tiqsize::read_data $path [lmap tag $tags {string cat v(out_ $tag )}]]
    set inputs [lmap row $rows {lindex $row 0}]
    set result [dict create]
    set column 1
    foreach tag $tags {
        set outputs [lmap row $rows {lindex $row $column}]
        if {[catch {tiqsize::crossing $inputs $outputs} vm]} {
            error "$vm for out_$tag in $path"
        }
        dict set result $tag $vm
        incr column
    }
    return $result
}

# {corner {tag vm ...}} of the sizing bench under FOLDER/spec/sizing
proc method_table::read_proofs {folder corners tags} {
    set result [dict create]
    foreach corner $corners {
        dict set result $corner [proof_thresholds [file join $folder spec sizing $corner proof] $tags]
    }
    return $result
}

# differences new less old in mV, one row an inverter and one column a corner
proc method_table::proof_markdown {old new corners tags} {
    variable agreement_mv
    set head "| Inverter |"
    set rule "|---|"
    foreach corner $corners {
        append head " $corner (mV) |"
        append rule "---|"
    }
    set lines [list $head $rule]
    set rows {}
    foreach tag $tags {
        set line "| $tag |"
        foreach corner $corners {
            set a [dict get $old $corner $tag]
            set b [dict get $new $corner $tag]
            set difference [expr {($b - $a) * 1000.0}]
            lappend rows [list $tag $corner $a $b $difference]
            append line [format " %+.3f |" $difference]
        }
        lappend lines $line
    }
    lassign [fit_table::largest $rows] tag corner a b difference
    set verdict [expr {abs($difference) <= $agreement_mv ? "within" : "outside"}]
    lappend lines "" [format "Largest difference: %+.3f mV (%s at %s, %.5f V against %.5f V), %s %g mV." \
        $difference $tag $corner $b $a $verdict $agreement_mv]
    join $lines \n
}

# method_table.tcl OLD NEW CORNER ...: each folder holds fit_<view> and sizing_<view>, the --out
# folders of signoff sim for the fit and sizing benches on the schematic and extracted netlists
proc method_table::main {argv} {
    variable agreement_mv
    variable views
    if {[llength $argv] < 3} {
        error "usage: method_table.tcl OLD_FOLDER NEW_FOLDER CORNER ..."
    }
    lassign $argv old new
    set corners [lrange $argv 2 end]
    set names [lmap pair $tiq::fit_ratios {string cat vm_ [join $pair _]}]
    set tags [lmap inverter [tiq::inverters] {lindex $inverter 0}]
    set solver_table::agreement_mv $agreement_mv

    set sections {}
    foreach view $views {
        set fits [lmap folder [list $old $new] {
            solver_table::read_runs [file join $folder fit_$view] $corners $names
        }]
        set proofs [lmap folder [list $old $new] {
            read_proofs [file join $folder sizing_$view] $corners $tags
        }]
        lappend sections "Fit bench, $view" [solver_table::markdown {*}$fits $corners $names {old new}] \
            "Sizing bench, $view" [proof_markdown {*}$proofs $corners $tags]
    }
    join $sections \n\n
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    source [file join [file dirname [info script]] .. .. blocks tiq fit.tcl]
    if {[catch {puts [method_table::main $argv]} message]} {
        puts stderr $message
        exit 1
    }
}
