source [file join [file dirname [file normalize [info script]]] bench_files.tcl]
namespace eval supply_figures {
    # the staircase of supply.sp
    variable levels 65
    variable level_time 100e-9
    variable tolerance 1e-15
}

# columns of a wrdata file as one list each, in file order
proc supply_figures::read_columns {path columns} {
    set rows [bench_files::rows supply_figures $path $columns]
    dict create {*}[concat {*}[lmap name $columns {
        list $name [lmap row $rows {dict get $row $name}]
    }]]
}

# average current of the staircase by the trapezoidal rule, in A
proc supply_figures::average {path} {
    variable levels
    variable level_time
    variable tolerance
    set values [read_columns $path {time src vdd idd}]
    set times [dict get $values time]
    set currents [dict get $values idd]
    set duration [expr {$levels * $level_time}]
    if {abs([lindex $times 0]) > $tolerance || abs([lindex $times end] - $duration) > $tolerance} {
        error [format "supply_figures: %s runs from %.4g s to %.4g s, not over the %.4g s of the staircase" \
            $path [lindex $times 0] [lindex $times end] $duration]
    }
    set charge 0.0
    set line_number 2
    foreach t0 [lrange $times 0 end-1] t1 [lrange $times 1 end] i0 [lrange $currents 0 end-1] i1 [lrange $currents 1 end] {
        incr line_number
        if {$t1 <= $t0} {
            error "supply_figures: $path line $line_number: time $t1 does not rise from $t0"
        }
        set charge [expr {$charge + ($t1 - $t0) * ($i0 + $i1) / 2.0}]
    }
    expr {$charge / $duration}
}

# mean of the operating-point currents, one for each level, in A
proc supply_figures::static {path} {
    variable levels
    set values [read_columns $path {v-sweep vdd idd}]
    set currents [dict get $values idd]
    if {[llength $currents] != $levels} {
        error "supply_figures: $path holds [llength $currents] operating points, not one for each of the $levels levels"
    }
    expr {[tcl::mathop::+ {*}$currents] / $levels}
}

proc supply_figures::measure {folder} {
    set average [average [file join $folder supply.dat]]
    set static [static [file join $folder supply_op.dat]]
    dict create iavg_ma [expr {$average * 1e3}] istatic_ma [expr {$static * 1e3}] \
        switching_ua [expr {($average - $static) * 1e6}]
}

proc supply_figures::report {figures} {
    bench_files::report $figures
}

proc supply_figures::main {argv} {
    set folder [bench_files::folder supply_figures "supply_figures.tcl ?FOLDER?" $argv]
    report [measure $folder]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {supply_figures::main $argv} text]} {
        puts stderr $text
        exit 1
    }
    puts $text
}
