source [file join [file dirname [file normalize [info script]]] bench_files.tcl]
namespace eval ramp_figures {
    # the transient passes count a code along the ideal source node src, which rises
    # strictly with time, and take each transition at the converter's input vin
    variable modes {
        ramp {
            columns {time src vin d2 d1 d0 vdd}
            axis src
            hold 1e-3
            tolerance 1e-9
            coarse ramp_tran.dat
            passes {ramp_tran_%d_1.dat ramp_tran_%d_2.dat ramp_tran_%d.dat}
            resolved 1
            levels ramp_levels_%d.dat
        }
        dc {
            columns {v-sweep vin d2 d1 d0 vdd}
            axis vin
            hold 1e-3
            tolerance 1e-9
            coarse ramp.dat
            passes {ramp_%d.dat}
            resolved 0
            levels {}
        }
        slow {
            columns {time src vin d2 d1 d0 vdd}
            axis src
            hold 1e-3
            tolerance 1e-9
            coarse slow_ramp.dat
            passes {}
            resolved 0
            levels {}
        }
    }

    # printed for DNL and INL when a transition is absent or the fit has no slope
    variable failing 99
}

# points of a wrdata file as {axis vin code}, in file order
proc ramp_figures::read_data {path columns axis} {
    lmap row [bench_files::rows ramp_figures $path $columns $axis] {
        set half [expr {[dict get $row vdd] / 2.0}]
        set code [expr {4 * ([dict get $row d2] > $half) + 2 * ([dict get $row d1] > $half) + ([dict get $row d0] > $half)}]
        list [dict get $row $axis] [dict get $row vin] $code
    }
}

# the points of a coarser pass that no finer pass covers, with every point of the finer
# passes, in rising order
proc ramp_figures::merge {coarse fines} {
    set spans {}
    foreach fine $fines {
        set inputs [lmap point $fine {lindex $point 1}]
        lappend spans [list [tcl::mathfunc::min {*}$inputs] [tcl::mathfunc::max {*}$inputs]]
    }
    set kept {}
    foreach point $coarse {
        set vin [lindex $point 1]
        set covered 0
        foreach span $spans {
            lassign $span low high
            if {$vin >= $low && $vin <= $high} {
                set covered 1
                break
            }
        }
        if {!$covered} {
            lappend kept $point
        }
    }
    foreach fine $fines {
        lappend kept {*}$fine
    }
    lsort -real -index 0 $kept
}

# runs of one code, each with its width along the axis and its input span in volts
proc ramp_figures::segments {points} {
    set segments {}
    set count [llength $points]
    set first 0
    for {set i 1} {$i <= $count} {incr i} {
        if {$i < $count && [lindex $points $i 2] == [lindex $points $first 2]} {
            continue
        }
        set next [expr {min($i, $count - 1)}]
        lassign [lindex $points $first] start from code
        lassign [lindex $points $next] stop to
        lappend segments [dict create code $code width [expr {$stop - $start}] start $start from $from to $to]
        set first $i
    }
    return $segments
}

# runs that hold for at least the hold along the axis
proc ramp_figures::settled {segments hold tolerance} {
    set settled {}
    foreach segment $segments {
        if {[dict get $segment width] >= $hold - $tolerance} {
            lappend settled $segment
        }
    }
    return $settled
}

# for each k that settles, the first settled run at code k or above
proc ramp_figures::transition_runs {settled} {
    set runs [dict create]
    foreach k {1 2 3 4 5 6 7} {
        foreach segment $settled {
            if {[dict get $segment code] >= $k} {
                dict set runs $k $segment
                break
            }
        }
    }
    return $runs
}

# unformatted figures in print order, with the reasons for failing values under notes
proc ramp_figures::figures {segments hold tolerance} {
    variable failing
    set notes {}

    # settled codes
    set settled [settled $segments $hold $tolerance]
    set codes [lmap segment $settled {dict get $segment code}]
    set missing [llength [lmap code {0 1 2 3 4 5 6 7} {expr {$code in $codes ? [continue] : $code}}]]
    set reversals 0
    set previous ""
    foreach segment $settled {
        set code [dict get $segment code]
        if {$previous ne "" && $code < $previous} {
            incr reversals
        }
        set previous $code
    }

    # transitions
    set transitions [dict map {k segment} [transition_runs $settled] {dict get $segment from}]

    # wrong codes around each transition, out to the midpoints with its neighbours
    set window 0.0
    set first_input [dict get [lindex $segments 0] from]
    set last_input [dict get [lindex $segments end] to]
    dict for {k transition} $transitions {
        set below [expr {$k - 1}]
        set above [expr {$k + 1}]
        set low [expr {[dict exists $transitions $below] ? ([dict get $transitions $below] + $transition) / 2.0 : $first_input}]
        set high [expr {[dict exists $transitions $above] ? ([dict get $transitions $above] + $transition) / 2.0 : $last_input}]
        foreach segment $segments {
            if {[dict get $segment code] in [list $below $k]} {
                continue
            }
            set overlap [expr {min([dict get $segment to], $high) - max([dict get $segment from], $low)}]
            set window [expr {max($window, $overlap)}]
        }
    }

    # best-fit line
    set slope 0.0
    if {[dict size $transitions] < 7} {
        set absent [expr {[dict size $transitions] + 1}]
        if {$absent == 7} {
            lappend notes [format "code 7 never settles up to %.3f V" $last_input]
        } else {
            lappend notes [format "codes %d to 7 never settle up to %.3f V" $absent $last_input]
        }
    } else {
        # offsets from T_1 give a slope of exactly 0 when all seven are equal
        set first [dict get $transitions 1]
        set offset 0.0
        set moment 0.0
        dict for {k transition} $transitions {
            set offset [expr {$offset + ($transition - $first) / 7.0}]
            set moment [expr {$moment + ($k - 4) * ($transition - $first)}]
        }
        set slope [expr {$moment / 28.0}]
        set intercept [expr {$first + $offset - 4 * $slope}]
        if {$slope <= 0} {
            lappend notes [format "all seven transitions are at %.3f V, which leaves no slope to fit" $first]
        }
    }

    set figures [dict create missing_codes $missing code_reversals $reversals \
        dnl_lsb $failing inl_lsb $failing span_v 0 window_mv [expr {$window * 1e3}]]
    if {$slope > 0} {
        set dnl [lmap k {1 2 3 4 5 6} {
            expr {([dict get $transitions [expr {$k + 1}]] - [dict get $transitions $k]) / $slope - 1}
        }]
        set inl [lmap k {1 2 3 4 5 6 7} {
            expr {([dict get $transitions $k] - $intercept - $slope * $k) / $slope}
        }]
        dict set figures dnl_lsb [tcl::mathfunc::max {*}[lmap value $dnl {expr {abs($value)}}]]
        dict set figures inl_lsb [tcl::mathfunc::max {*}[lmap value $inl {expr {abs($value)}}]]
        dict set figures span_v [expr {[dict get $transitions 7] - [dict get $transitions 1]}]
        dict set figures lsb_mv [expr {$slope * 1e3}]
    }
    dict for {k transition} $transitions {
        dict set figures t${k}_v $transition
    }
    if {$slope > 0} {
        set worst_step 1
        foreach value $dnl k {1 2 3 4 5 6} {
            if {abs($value) > abs([lindex $dnl $worst_step-1])} {
                set worst_step $k
            }
        }
        dict set figures dnl_worst_step $worst_step
        foreach value $dnl k {1 2 3 4 5 6} {
            dict set figures dnl_$k $value
        }
        foreach value $inl k {1 2 3 4 5 6 7} {
            dict set figures inl_$k $value
        }
    }
    dict set figures notes $notes
    return $figures
}

# The finest pass around each transition must resolve it: the transition's first point
# lies in some finest pass past that pass's first point, so the point before it is a
# finest point too. A transition that none resolves was read at a coarser step, and a
# pass that starts on code k or above has missed where the code got there.
proc ramp_figures::check_resolved {runs finest paths} {
    dict for {k segment} $runs {
        set start [dict get $segment start]
        set resolved 0
        foreach points [dict values $finest] {
            if {$start > [lindex $points 0 0] && $start <= [lindex $points end 0]} {
                set resolved 1
                break
            }
        }
        if {$resolved} {
            continue
        }
        if {![dict exists $finest $k]} {
            error [format "ramp_figures: transition %d at %.6f V lies in no finest pass, and cannot read %s" \
                $k [dict get $segment from] [dict get $paths $k]]
        }
        set points [dict get $finest $k]
        error [format "ramp_figures: transition %d at %.6f V lies in no finest pass (the pass of transition %d runs from %.6f V to %.6f V)" \
            $k [dict get $segment from] $k [lindex $points 0 1] [lindex $points end 1]]
    }
}

# Wrong codes of the settled staircases, one row a level, for the transitions in ks; every
# code other than k - 1 and k counts. A staircase that does not start at code k - 1 and end
# at code k has not shown a clean step, so it counts at least one wrong level, with a note.
proc ramp_figures::level_figures {folder pattern columns ks} {
    set figures [dict create]
    set notes {}
    set total 0
    foreach k $ks {
        set path [file join $folder [format $pattern $k]]
        set codes [lmap point [read_data $path $columns src] {lindex $point 2}]
        set below [expr {$k - 1}]
        set wrong 0
        foreach code $codes {
            if {$code != $below && $code != $k} {
                incr wrong
            }
        }
        if {[lindex $codes 0] != $below || [lindex $codes end] != $k} {
            set wrong [expr {max($wrong, 1)}]
            lappend notes "the staircase of transition $k runs from code [lindex $codes 0] to code [lindex $codes end], not from $below to $k"
        }
        dict set figures wrong_codes_$k $wrong
        incr total $wrong
    }
    dict create figures [dict merge [dict create wrong_codes $total] $figures] notes $notes
}

# Figures of the run in one folder. Where a mode asks for resolved transitions, a
# transition's passes are all there or all absent, and absent only where no transition
# needs them. Elsewhere every pass file must be there. Where a mode has levels, every
# transition with passes has its staircase and no other transition has one.
proc ramp_figures::measure {folder mode} {
    variable modes
    set settings [dict get $modes $mode]
    set columns [dict get $settings columns]
    set axis [dict get $settings axis]
    set hold [dict get $settings hold]
    set tolerance [dict get $settings tolerance]
    set passes [dict get $settings passes]
    set resolved [dict get $settings resolved]

    set points [read_data [file join $folder [dict get $settings coarse]] $columns $axis]
    foreach k {1 2 3 4 5 6 7} {
        set found [lmap pattern $passes {file exists [file join $folder [format $pattern $k]]}]
        if {0 in $found && (1 in $found || !$resolved)} {
            error "ramp_figures: cannot read [file join $folder [format [lindex $passes [lsearch $found 0]] $k]]"
        }
    }
    set level {}
    foreach pattern $passes {
        set level [dict create]
        foreach k {1 2 3 4 5 6 7} {
            set path [file join $folder [format $pattern $k]]
            if {[file exists $path]} {
                dict set level $k [read_data $path $columns $axis]
            }
        }
        set points [merge $points [dict values $level]]
    }

    set segments [segments $points]
    if {$resolved} {
        set paths [dict create]
        foreach k {1 2 3 4 5 6 7} {
            dict set paths $k [file join $folder [format [lindex $passes end] $k]]
        }
        check_resolved [transition_runs [settled $segments $hold $tolerance]] $level $paths
    }
    set figures [figures $segments $hold $tolerance]

    # the staircases are run on request, and then each belongs to the passes of its
    # transition, which may all be absent
    set pattern [dict get $settings levels]
    if {$pattern eq "" || ![llength [glob -nocomplain -directory $folder [string map {%d *} $pattern]]]} {
        return $figures
    }
    set ks [dict keys $level]
    foreach k {1 2 3 4 5 6 7} {
        if {$k ni $ks && [file exists [file join $folder [format $pattern $k]]]} {
            error "ramp_figures: [file join $folder [format $pattern $k]] has no passes of transition $k beside it"
        }
    }
    set notes [dict get $figures notes]
    dict unset figures notes
    set staircases [level_figures $folder $pattern $columns $ks]
    set levels [dict get $staircases figures]
    lappend notes {*}[dict get $staircases notes]
    if {[llength $ks] < 7} {
        set absent [lmap k {1 2 3 4 5 6 7} {expr {$k in $ks ? [continue] : $k}}]
        dict unset levels wrong_codes
        lappend notes "no staircase for transition [join $absent {, }], so wrong_codes is not printed"
    }
    dict merge $figures $levels [dict create notes $notes]
}

proc ramp_figures::report {figures} {
    bench_files::report $figures
}

proc ramp_figures::main {argv} {
    set mode ramp
    switch -- [lindex $argv 0] {
        --dc {
            set mode dc
            set argv [lrange $argv 1 end]
        }
        --slow {
            set mode slow
            set argv [lrange $argv 1 end]
        }
    }
    set folder [bench_files::folder ramp_figures "ramp_figures.tcl ?--dc|--slow? ?FOLDER?" $argv]
    report [measure $folder $mode]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {ramp_figures::main $argv} text]} {
        puts stderr $text
        exit 1
    }
    puts $text
}
