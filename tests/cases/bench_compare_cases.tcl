# writes the bench_compare_* case folders beside this file, each a made-up signoff sim output
# folder with a post.txt for every run of the six benches; the tests copy them and rename
# post.txt to post.log, which .gitignore hides
set here [file dirname [file normalize [info script]]]

# figures of a clean run, by bench
set clean {
    ramp {missing_codes 0 code_reversals 0 window_mv 0.08 t1_v 1.05 t2_v 1.21 t3_v 1.37 t4_v 1.53 t5_v 1.69 t6_v 1.85 t7_v 2.01}
    steps {delay_ns 8.8 glitches 0}
    supply {iavg_ma 0.25}
}

proc write_lines {path lines} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# runs as {run {bench {name value ...} ...}}, where the changes apply to this tree's benches
proc write_case {name runs} {
    set base [file join $::here bench_compare_$name]
    foreach {run changes} $runs {
        dict for {bench figures} $::clean {
            set new $figures
            if {[dict exists $changes $bench]} {
                set new [dict merge $figures [dict get $changes $bench]]
            }
            foreach {name figures} [list ${bench}_old $figures $bench $new] {
                write_lines [file join $base spec $name $run post.txt] \
                    [lmap {key value} $figures {string cat "$key = $value"}]
            }
        }
    }
    write_lines [file join $base README] [list \
        "Written by tests/cases/bench_compare_cases.tcl, run from the repository root with" \
        "`tclsh tests/cases/bench_compare_cases.tcl`. The figures are made up, not simulated."]
    return $base
}

foreach name [glob -nocomplain -types d -directory $here bench_compare_*] {
    file delete -force $name
}

# every figure at its limit, then each one just past it
write_case limits {
    at {ramp {t4_v 1.53005 window_mv 0.13} steps {delay_ns 8.9} supply {iavg_ma 0.25125}}
    transition {ramp {t4_v 1.530051}}
    window {ramp {window_mv 0.131}}
    codes {ramp {missing_codes 1}}
    reversals {ramp {code_reversals 1}}
    delay {steps {delay_ns 8.901}}
    glitches {steps {glitches 1}}
    current {supply {iavg_ma 0.2512751}}
}

# the largest difference of each kind in the first run and in the last
write_case first {
    a {ramp {t2_v 1.2098 window_mv 0.2} steps {delay_ns 9.1} supply {iavg_ma 0.26}}
    b {ramp {t5_v 1.6901 window_mv 0.09} steps {delay_ns 8.85} supply {iavg_ma 0.2501}}
}
write_case last {
    a {ramp {t5_v 1.6901 window_mv 0.09} steps {delay_ns 8.85} supply {iavg_ma 0.2501}}
    b {ramp {t2_v 1.2098 window_mv 0.2} steps {delay_ns 9.1} supply {iavg_ma 0.26}}
}

# a run at 5 V beside one at the corner's supply, as make bench-compare gives them
write_case supplies {tt {} tt_vdd_5.0 {ramp {t7_v 2.0099}}}

# faults
# the run folder keeps a deck, so that git keeps the folder
set folder [write_case no_post {tt {} ss {}}]
file delete [file join $folder spec steps ss post.txt]
write_lines [file join $folder spec steps ss run.sp] {{flash3 steps} .end}
set folder [write_case garbled {tt {}}]
write_lines [file join $folder spec supply_old tt post.txt] {{iavg_ma = 0.25} {Warning: singular matrix}}
set folder [write_case no_t7 {tt {}}]
write_lines [file join $folder spec ramp tt post.txt] {{missing_codes = 1} {code_reversals = 0} {window_mv = 0} {t1_v = 1.05}
    {t2_v = 1.21} {t3_v = 1.37} {t4_v = 1.53} {t5_v = 1.69} {t6_v = 1.85} {note: code 7 never settles up to 2.970 V}}
set folder [write_case missing_run {tt {} ss {}}]
file delete -force [file join $folder spec supply ss]
set folder [write_case extra_old_run {tt {}}]
write_lines [file join $folder spec steps_old ss post.txt] {{delay_ns = 8.8} {glitches = 0}}
set folder [write_case extra_new_run {tt {}}]
foreach bench {ramp steps supply} {
    file copy [file join $folder spec $bench tt] [file join $folder spec $bench tt_vdd_5.0]
}
set folder [write_case zero_current {tt {}}]
write_lines [file join $folder spec supply_old tt post.txt] {{iavg_ma = 0}}
