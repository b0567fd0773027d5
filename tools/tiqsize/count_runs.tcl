lappend auto_path [file dirname [file normalize [info script]]]
package require tiqsize

namespace eval count_runs {
    variable usage "usage: count_runs.tcl ?--out DIR? ?--jobs N?"
    variable targets blocks/tiq/targets_even.csv
    variable limits signoff/tiq.limits.toml
    variable run_goal 12
    variable decks_per_corner 1
}

proc count_runs::parse_options {argv} {
    variable usage
    set options [dict create out build/count_runs jobs ""]
    while {[llength $argv] > 0} {
        set argv [lassign $argv word]
        switch -- $word {
            --out - --jobs {
                if {[llength $argv] == 0} {
                    error "count_runs: $word needs a value\n$usage"
                }
                set argv [lassign $argv value]
                dict set options [string range $word 2 end] $value
            }
            default {
                error "count_runs: unknown argument $word\n$usage"
            }
        }
    }
    if {[dict get $options jobs] eq ""} {
        dict set options jobs [tiqsize::cores]
    }
    set jobs [dict get $options jobs]
    if {![regexp {^[1-9][0-9]*$} $jobs]} {
        error "count_runs: jobs = $jobs is not a whole number above 0"
    }
    return $options
}

# the shim logs one line a process start into RUN_COUNT_FILE, then becomes the real ngspice
proc count_runs::write_shim {folder program} {
    file mkdir $folder
    set quoted '[string map {' '\\''} $program]'
    set path [file join $folder ngspice]
    set channel [open $path w]
    puts $channel "#!/bin/sh"
    puts $channel "set -e"
    puts $channel {: "${RUN_COUNT_FILE:?is not set}"}
    puts $channel {echo "run $$ $(pwd)" >> "$RUN_COUNT_FILE"}
    puts $channel "exec $quoted \"\$@\""
    close $channel
    file attributes $path -permissions 0755
    return $path
}

# runs and inverters in a count file, with the inverters counted in the deck of each logged folder
proc count_runs::read_count {path} {
    if {![file isfile $path]} {
        error "count_runs: no count file $path, so no ngspice run went through the shim"
    }
    set runs 0
    set inverters 0
    set number 0
    foreach line [split [tiqsize::read_text $path] \n] {
        incr number
        if {$line eq ""} {
            continue
        }
        if {![regexp {^run [0-9]+ (/.*)$} $line -> folder]} {
            error "count_runs: $path line $number is unparsed: $line"
        }
        set deck [tiqsize::read_text [file join $folder deck.sp]]
        incr runs
        incr inverters [regexp -all -line {^vin_} $deck]
    }
    if {$runs == 0} {
        error "count_runs: $path logs no run"
    }
    list $runs $inverters
}

proc count_runs::run_tool {out jobs} {
    variable targets
    variable limits
    set tool [file join [file dirname [file normalize [info script]]] tiqsize.tcl]
    set start [clock milliseconds]
    set status [catch {
        exec [info nameofexecutable] $tool --out $out --limits $limits --jobs $jobs $targets 2>@1
    } message]
    set elapsed [expr {[clock milliseconds] - $start}]
    if {$status} {
        error "count_runs: tiqsize failed: $message"
    }
    return $elapsed
}

# every legal pair at every corner, split into the same number of decks at each corner
proc count_runs::run_grid {out corners jobs} {
    variable decks_per_corner
    set pairs [tiqsize::legal_pairs]
    set size [expr {int(ceil([llength $pairs] / double($decks_per_corner)))}]
    set start [clock milliseconds]

    set runs {}
    foreach corner $corners {
        set name [dict get $corner name]
        for {set part 0} {$part < $decks_per_corner} {incr part} {
            set inverters [lmap pair [lrange $pairs [expr {$part * $size}] [expr {($part + 1) * $size - 1}]] {
                lassign $pair np nn
                list ${np}_$nn $np $nn
            }]
            set folder [file join $out runs grid_${name}_[expr {$part + 1}]]
            tiqsize::prepare_run $folder [tiqsize::inverter_deck grid $corner $inverters]
            lappend runs [list $name $folder [lmap inverter $inverters {lindex $inverter 0}]]
        }
    }
    tiqsize::run_all [lmap run $runs {lindex $run 1}] [expr {min($jobs, [llength $runs])}]

    set thresholds [dict create]
    foreach run $runs {
        lassign $run name folder tags
        dict for {tag vm} [tiqsize::thresholds $folder $tags] {
            dict set thresholds $name $tag $vm
        }
    }
    foreach corner $corners {
        set count [dict size [dict get $thresholds [dict get $corner name]]]
        if {$count != [llength $pairs]} {
            error "count_runs: the grid holds $count thresholds at [dict get $corner name], not [llength $pairs]"
        }
    }
    list [expr {[clock milliseconds] - $start}] $thresholds
}

# the grid pair nearest the target; ties go to the fewer fingers
proc count_runs::nearest {thresholds target} {
    set ranked {}
    dict for {tag vm} $thresholds {
        lassign [split $tag _] np nn
        lappend ranked [list $np $nn $vm [expr {abs($vm - $target)}] [expr {$np + $nn}]]
    }
    lindex [lsort -real -index 3 [lsort -integer -index 4 $ranked]] 0
}

proc count_runs::pair_text {np nn} {
    return "($np, $nn)"
}

proc count_runs::main {argv} {
    variable limits
    variable run_goal
    variable decks_per_corner
    set options [parse_options $argv]
    set out [file normalize [dict get $options out]]
    set jobs [dict get $options jobs]
    set cores [tiqsize::cores]
    set corners [tiqsize::read_corners $limits]
    tiqsize::library_path

    # shim ahead of the real ngspice
    set program [tiqsize::find_ngspice]
    foreach old {shim tool grid tool.count grid.count} {
        file delete -force [file join $out $old]
    }
    set shim [write_shim [file join $out shim] $program]
    set ::env(PATH) "[file dirname $shim]:$::env(PATH)"
    # auto_execok keeps the real ngspice from the lookup above, so the cache is dropped to let run_all find the shim
    auto_reset
    if {[tiqsize::find_ngspice] ne $shim} {
        error "count_runs: ngspice resolves to [tiqsize::find_ngspice], not the shim $shim"
    }

    # tool as a child process
    set tool_count [file join $out tool.count]
    set ::env(RUN_COUNT_FILE) $tool_count
    set tool_ms [run_tool [file join $out tool] $jobs]
    lassign [read_count $tool_count] tool_runs tool_inverters

    # full finger grid in this process
    set grid_count [file join $out grid.count]
    set ::env(RUN_COUNT_FILE) $grid_count
    lassign [run_grid [file join $out grid] $corners $jobs] grid_ms grid
    lassign [read_count $grid_count] grid_runs grid_inverters

    # snap at tt, tool against grid
    set fingers_path [file join $out tool fingers_even.csv]
    set fingers [tiqsize::read_fingers $fingers_path]
    set rows {}
    set worst_check 0.0
    foreach row $fingers {
        set target [dict get $row target_v]
        set np [dict get $row np]
        set nn [dict get $row nn]
        set tool_vm [dict get $grid tt ${np}_$nn]
        set worst_check [expr {max($worst_check, abs($tool_vm - [tiqsize::number $fingers_path $row simulated_v]) * 1000.0)}]
        lassign [nearest [dict get $grid tt] $target] best_np best_nn best_vm
        lappend rows [format "| %.2f | %s | %.4f | %+.2f | %s | %.4f | %+.2f |" $target \
            [pair_text $np $nn] $tool_vm [expr {($tool_vm - $target) * 1000.0}] \
            [pair_text $best_np $best_nn] $best_vm [expr {($best_vm - $target) * 1000.0}]]
    }

    set corner_count [llength $corners]
    set verdict [expr {$tool_runs <= $run_goal ? "within" : "over"}]
    puts "## ngspice runs"
    puts ""
    puts "Seven even targets were sized at $corner_count corners. Every ngspice start was counted by a shim on PATH."
    puts ""
    puts "| Approach | ngspice runs | Inverters swept | Wall time (s) | Jobs | Cores |"
    puts "|---|---|---|---|---|---|"
    puts [format "| tiqsize (fit and check) | %d | %d | %.1f | %d | %d |" $tool_runs $tool_inverters [expr {$tool_ms / 1000.0}] $jobs $cores]
    set decks [expr {$decks_per_corner == 1 ? "one deck" : "$decks_per_corner decks"}]
    puts [format "| Finger grid (%s a corner) | %d | %d | %.1f | %d | %d |" $decks $grid_runs $grid_inverters [expr {$grid_ms / 1000.0}] $jobs $cores]
    puts ""
    puts "The tool made $tool_runs ngspice runs, $verdict the goal of $run_goal."
    puts ""
    puts "## Snap at tt"
    puts ""
    puts "Thresholds of both pairs are taken from the grid sweep at tt. Gaps are simulated minus target."
    puts ""
    puts "| Target (V) | Tool Np, Nn | Tool Vm (V) | Tool gap (mV) | Grid Np, Nn | Grid Vm (V) | Grid gap (mV) |"
    puts "|---|---|---|---|---|---|---|"
    puts [join $rows \n]
    puts ""
    puts [format "The grid and the tool's own check deck agree on the tool's pairs within %.2f mV." $worst_check]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {count_runs::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
