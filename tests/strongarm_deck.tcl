lappend auto_path [file normalize tools/tiqsize]
package require tiqsize

# kit decks of the strongarm benches outside sign-off: the bench with its instance line
# replaced, under the model files and switches that sign-off writes for a corner
namespace eval strongarm_deck {
    variable out build/tests/strongarm
    variable models {
        parameters_fet_%s.spice parameters_res_nom.spice parameters_cap_nom.spice models_global.spice
        models_fet.spice
    }
}

proc strongarm_deck::header {process mismatch seed} {
    variable models
    if {![info exists ::env(PDK_ROOT)]} {
        error "strongarm_deck: PDK_ROOT is not set"
    }
    set kit [file join $::env(PDK_ROOT) sky130A libs.tech combined]
    set lines [list ".param MC_MM_SWITCH=$mismatch" ".param MC_PR_SWITCH=0" ".param corner_factor=1" \
        ".param process_mc_factor=1" ".param mismatch_factor=1"]
    foreach model $models {
        lappend lines ".include [file join $kit continuous [format $model $process]]"
    }
    lappend lines ".include [file join $kit corners $process.spice]" ".option seed=$seed" ".temp 27" ".param vdd=3.3"
    return $lines
}

# replacements pair a line of the bench, found exactly once, with its new lines
proc strongarm_deck::run {name bench replacements {netlist blocks/strongarm/strongarm.spice} {mismatch 0} {seed 1}} {
    variable out
    set folder $out/$name
    file delete -force $folder
    file mkdir $folder
    set lines [split [string trimright [tiqsize::read_text $bench]] \n]
    foreach {line new} $replacements {
        set found [lsearch -all -exact $lines $line]
        if {[llength $found] != 1} {
            error "strongarm_deck: $bench holds '$line' [llength $found] times, not once"
        }
        set lines [lreplace $lines $found $found {*}[split $new \n]]
    }
    set deck [concat [list [lindex $lines 0]] [header tt $mismatch $seed] \
        [list ".include [file normalize $netlist]"] [lrange $lines 1 end]]
    set channel [open $folder/deck.sp w]
    puts $channel [join $deck \n]
    close $channel
    set channel [open $folder/.spiceinit w]
    puts $channel "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1"
    close $channel
    if {[catch {exec sh -c {cd "$1" && ngspice -b deck.sp > run.log 2>&1} sh $folder} message]} {
        error "strongarm_deck: ngspice failed in $folder: $message"
    }
    return $folder
}

# every "name = number" line of a run's log
proc strongarm_deck::figures {folder} {
    set figures [dict create]
    foreach line [split [tiqsize::read_text $folder/run.log] \n] {
        if {[regexp {^(\w+)\s+=\s+([-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?)$} [string trim $line] -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

# a column linearly interpolated at a time
proc strongarm_deck::at {rows column time} {
    set previous {}
    foreach row $rows {
        if {[lindex $row 0] >= $time} {
            if {$previous eq ""} {
                return [lindex $row $column]
            }
            lassign [list [lindex $previous 0] [lindex $previous $column] [lindex $row 0] [lindex $row $column]] t0 v0 t1 v1
            return [expr {$t1 == $t0 ? $v1 : $v0 + ($time - $t0) * ($v1 - $v0) / ($t1 - $t0)}]
        }
        set previous $row
    }
    error "at: no sample at $time"
}

# the first time after from at which a column rises through level
proc strongarm_deck::rise {rows column level from} {
    set previous {}
    foreach row $rows {
        if {[lindex $row 0] <= $from} {
            set previous $row
            continue
        }
        if {$previous ne "" && [lindex $previous $column] < $level && [lindex $row $column] >= $level} {
            lassign [list [lindex $previous 0] [lindex $previous $column] [lindex $row 0] [lindex $row $column]] t0 v0 t1 v1
            return [expr {$t0 + ($level - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
        }
        set previous $row
    }
    return ""
}
