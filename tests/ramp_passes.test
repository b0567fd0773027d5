package require tcltest
namespace import -force tcltest::*

source benches/flash3/ramp_figures.tcl

# the ramp deck on the behavioural stand-in of tests/cases/ramp_standin.sp, with the
# stand-in's parameters on the instance line, under the kit's simulator mode
proc ramp_standin {name parameters {staircase 0}} {
    set folder build/tests/ramp_standin/$name
    file delete -force $folder
    file mkdir $folder
    set instance "xdut VDD VSS VIN D2 D1 D0 flash3"
    set lines [split [string trimright [bench_files::read_text ramp_standin benches/flash3/ramp.sp]] \n]
    set found [lsearch -exact $lines $instance]
    if {$found < 0} {
        error "ramp_standin: benches/flash3/ramp.sp has no line '$instance'"
    }
    lset lines $found "$instance $parameters"
    set found [lsearch -exact $lines ".param staircase=0"]
    if {$found < 0} {
        error "ramp_standin: benches/flash3/ramp.sp has no line '.param staircase=0'"
    }
    lset lines $found ".param staircase=$staircase"
    set deck [concat [list "flash3 ramp on the stand-in" ".param vdd=3.3" \
        ".include [file normalize tests/cases/ramp_standin.sp]"] [lrange $lines 1 end]]
    set channel [open $folder/deck.sp w]
    puts $channel [join $deck \n]
    close $channel
    set channel [open $folder/.spiceinit w]
    puts $channel "set num_threads=1\nset ngbehavior=hsa"
    close $channel
    exec sh -c {cd "$1" && ngspice -b deck.sp > ng.log 2>&1} sh $folder
    return $folder
}

# codes of a transient file in file order, each once where it repeats
proc ramp_standin_codes {path} {
    set codes {}
    foreach point [ramp_figures::read_data $path {time src vin d2 d1 d0 vdd} src] {
        if {[lindex $codes end] ne [lindex $point 2]} {
            lappend codes [lindex $point 2]
        }
    }
    return $codes
}

# transitions off the stand-in's thresholds, in multiples of the finest step of 0.01 mV
proc ramp_standin_offsets {figures thresholds} {
    lmap k {1 2 3 4 5 6 7} threshold $thresholds {
        expr {round(abs([dict get $figures t${k}_v] - $threshold) / 1e-5)}
    }
}

test ramp-standin-clean "on the stand-in every transition lies within 0.01 mV of its threshold, and no pass runs again" -body {
    set folder [ramp_standin clean ""]
    set figures [ramp_figures::measure $folder ramp]
    list [lmap offset [ramp_standin_offsets $figures {1.05 1.21 1.37 1.53 1.69 1.85 2.01}] {expr {$offset <= 1}}] \
        [dict get $figures missing_codes] [expr {[dict get $figures window_mv] < 0.01}] \
        [regexp {does not hold} [bench_files::read_text ramp_standin $folder/ng.log]]
} -result {{1 1 1 1 1 1 1} 0 1 0}

test ramp-standin-narrow "a code 4 of 0.3 mV that the coarse pass and pass 1 step over is found by passes 2 and 3" -body {
    set folder [ramp_standin narrow t5=1.5303]
    set figures [ramp_figures::measure $folder ramp]
    list [ramp_standin_codes $folder/ramp_tran.dat] [ramp_standin_codes $folder/ramp_tran_4_1.dat] \
        [ramp_standin_codes $folder/ramp_tran_4.dat] \
        [ramp_standin_offsets $figures {1.05 1.21 1.37 1.5303 1.5303 1.85 2.01}] [dict get $figures missing_codes]
} -result {{0 1 2 3 5 6 7} {3 5} {3 4} {0 0 1 0 0 0 0} 1}

# largest step between the levels of each staircase, in multiples of 1e-9 V
proc ramp_standin_spacing {folder} {
    lmap k {1 2 3 4 5 6 7} {
        set inputs [lmap point [ramp_figures::read_data $folder/ramp_levels_$k.dat {time src vin d2 d1 d0 vdd} src] {lindex $point 0}]
        set widest 0
        foreach low [lrange $inputs 0 end-1] high [lrange $inputs 1 end] {
            set widest [expr {max($widest, $high - $low)}]
        }
        expr {round($widest / 1e-9)}
    }
}

test ramp-standin-levels "on the stand-in every staircase runs from code k - 1 to k in levels at most 10 uV apart, with no wrong code" -body {
    set folder [ramp_standin levels "" 1]
    set figures [ramp_figures::measure $folder ramp]
    list [dict get $figures wrong_codes] [lmap width [ramp_standin_spacing $folder] {expr {$width <= 10000}}] \
        [ramp_standin_codes $folder/ramp_levels_4.dat] [regexp {staircase does not run} [bench_files::read_text ramp_standin $folder/ng.log]]
} -result {0 {1 1 1 1 1 1 1} {3 4} 0}

test ramp-standin-no-staircase "by default the deck writes no staircase and the script prints no wrong_codes" -body {
    set folder [ramp_standin plain ""]
    list [llength [glob -nocomplain -directory $folder ramp_levels_*.dat]] \
        [llength [lsearch -all [dict keys [ramp_figures::measure $folder ramp]] wrong_codes*]]
} -result {0 0}

test ramp-standin-edge "r_4 that falls 1 mV after code 4 appears, at the edge of pass 1, still gives T4 within 0.01 mV" -body {
    set figures [ramp_figures::measure [ramp_standin edge lag4=1m] ramp]
    expr {[lindex [ramp_standin_offsets $figures {1.05 1.21 1.37 1.53 1.69 1.85 2.01}] 3] <= 1}
} -result 1

test ramp-standin-far "r_4 that falls 30 mV after code 4 appears leaves transition 4 without its finer passes, and the run fails" -body {
    ramp_figures::measure [ramp_standin far lag4=30m] ramp
} -returnCodes error -result {ramp_figures: cannot read build/tests/ramp_standin/far/ramp_tran_4_2.dat}
