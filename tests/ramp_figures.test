package require tcltest
namespace import -force tcltest::*

source benches/flash3/ramp_figures.tcl

# the ramp_* and slow_ramp_window_9ns folders and the ramp_tran_*.dat files are written by
# tests/cases/ramp_cases.tcl, ramp_old_decoder by the generate.tcl in it, and ramp_tt holds
# two recorded runs (see its README); in the made-up transient folders the two coarser
# passes of a transition hold the points of its finest pass
proc ramp_case {name {mode dc}} {
    ramp_figures::measure tests/cases/$name $mode
}

# The recorded transient runs were made before the deck wrote staircases. A copy under
# build/tests gets a clean staircase for each transition, so that their passes are
# tested alone.
proc ramp_recorded {name} {
    set folder build/tests/ramp_recorded/$name
    file delete -force $folder
    file mkdir [file dirname $folder]
    file copy tests/cases/$name $folder
    foreach k {1 2 3 4 5 6 7} {
        set start [lindex [ramp_read_transient $folder/ramp_tran_$k.dat] 0 0]
        set lines [list " time src vin d2 d1 d0 vdd"]
        foreach level {0 1 2 3} code [list [expr {$k - 1}] [expr {$k - 1}] $k $k] {
            set src [expr {$start + $level * 1e-5}]
            set bits [lmap weight {4 2 1} {expr {$code & $weight ? 3.3 : 0.0}}]
            lappend lines [join [lmap value [list [expr {($level + 1) * 1e-6}] $src $src {*}$bits 3.3] {format %.12e $value}]]
        }
        set channel [open $folder/ramp_levels_$k.dat w]
        puts $channel [join $lines \n]
        close $channel
    }
    return $folder
}

proc ramp_read {path} {
    ramp_figures::read_data $path {v-sweep vin d2 d1 d0 vdd} vin
}

proc ramp_read_transient {path} {
    ramp_figures::read_data $path {time src vin d2 d1 d0 vdd} src
}

# points on the input axis from {vin code vin code ...}
proc ramp_points {pairs} {
    lmap {vin code} $pairs {list $vin $vin $code}
}

# runs of count points each, in equal steps from start
proc ramp_steps {start step runs} {
    set points {}
    set index 0
    foreach {code count} $runs {
        for {set i 0} {$i < $count} {incr i} {
            set vin [expr {$start + $index * $step}]
            lappend points [list $vin $vin $code]
            incr index
        }
    }
    return $points
}

proc ramp_dc {points} {
    ramp_figures::figures [ramp_figures::segments $points] 1e-3 1e-9
}

proc ramp_pick {figures names} {
    lmap name $names {
        set value [dict get $figures $name]
        expr {[string is integer -strict $value] ? $value : [format %.6g $value]}
    }
}

# script run as signoff runs it, with stdout and stderr kept apart
proc ramp_script {args} {
    file mkdir build/tests
    set output build/tests/ramp_figures.stdout
    set errors build/tests/ramp_figures.stderr
    set status 0
    if {[catch {exec [info nameofexecutable] benches/flash3/ramp_figures.tcl {*}$args > $output 2> $errors} message options]} {
        lassign [dict get $options -errorcode] kind process status
        if {$kind ne "CHILDSTATUS"} {
            return -options $options $message
        }
    }
    list $status [string trim [bench_files::read_text ramp_figures $output]] [string trim [bench_files::read_text ramp_figures $errors]]
}

# recorded run
test ramp-figures-tt "the recorded tt run has every code in order and these transitions" -body {
    ramp_pick [ramp_case ramp_tt] {missing_codes code_reversals t1_v t2_v t3_v t4_v t5_v t6_v t7_v span_v window_mv}
} -result {0 0 1.04977 1.20183 1.36351 1.53036 1.68371 1.84325 1.9991 0.94933 0.06}

# hand fit of the printed transitions, k = 1..7:
#   sum (k - 4) T_k = -3(1.04977) - 2(1.20183) - 1.36351 + 1.68371 + 2(1.84325) + 3(1.99910) = 4.45103
#   b = 4.45103 / 28 = 0.158965357 V
#   mean T = 10.67153 / 7 = 1.524504286 V, a = 1.524504286 - 4(0.158965357) = 0.888642857 V
#   steps 0.15206 0.16168 0.16685 0.15335 0.15954 0.15585 V
#   DNL = step / b - 1: -0.043439 0.017077 0.049600 -0.035324 0.003615 -0.019598
#   fit a + b k: 1.047608 1.206574 1.365539 1.524504 1.683470 1.842435 2.001400 V
#   INL = (T - fit) / b: 0.013599 -0.029840 -0.012763 0.036836 0.001512 0.005127 -0.014471
#   worst DNL 0.16685 / 0.158965357 - 1 = 0.049600 at step 3, worst INL 0.005856 / 0.158965357 = 0.036836 at k = 4
test ramp-figures-hand "the script's DNL and INL agree with the hand fit to 1e-3 LSB" -body {
    set figures [ramp_case ramp_tt]
    list [expr {abs([dict get $figures dnl_lsb] - 0.049600) < 1e-3}] \
        [expr {abs([dict get $figures inl_lsb] - 0.036836) < 1e-3}] \
        [dict get $figures dnl_worst_step] [format %.3f [dict get $figures lsb_mv]]
} -result {1 1 3 158.965}

test ramp-figures-report "the recorded run prints 28 figures, each as name = number, and no note" -body {
    set lines [split [ramp_figures::report [ramp_case ramp_tt]] \n]
    list [llength $lines] [llength [lsearch -all -not -regexp $lines {^[a-z0-9_]+ = [-+0-9.e]+$}]] \
        [lsearch -inline $lines dnl_lsb*] [lsearch -inline $lines t7_v*]
} -result {28 0 {dnl_lsb = 0.0495998} {t7_v = 1.9991}}

# codes
test ramp-figures-missing-code "code 3 missing gives DNL -1 at step 3, dnl_lsb 1 and one missing code" -body {
    ramp_pick [ramp_case ramp_missing_code] {missing_codes code_reversals dnl_3 dnl_lsb dnl_worst_step t3_v t4_v}
} -result {1 0 -1 1 3 1.45 1.45}

test ramp-figures-reversal "a settled fall from 4 to 3 counts one reversal and no missing code" -body {
    ramp_pick [ramp_case ramp_reversal] {missing_codes code_reversals t4_v window_mv}
} -result {0 1 1.53 0}

# a settled wrong code is a code like any other: it sets T3 to T5 and falls back to 3;
# the settled run of code 5 pulls T3 to T5 onto it, so the whole of code 3 lies around T5
test ramp-figures-window-1.1 "a 1.1 mV run of code 5 between 2 and 3 settles" -body {
    ramp_pick [ramp_case ramp_window_1.1] {missing_codes code_reversals t3_v t4_v t5_v t6_v window_mv}
} -result {0 1 1.3689 1.3689 1.3689 1.85 160}

test ramp-figures-window-0.9 "a 0.9 mV run of code 5 between 2 and 3 does not settle and is the window" -body {
    set figures [ramp_case ramp_window_0.9]
    list {*}[ramp_pick $figures {missing_codes code_reversals t3_v t4_v window_mv}] [expr {[dict get $figures dnl_lsb] < 1e-9}]
} -result {0 0 1.37 1.53 0.9 1}

# 100 steps of 0.01 mV from 1.369500 V add up to 1.1e-16 V short of 1 mV
test ramp-figures-hold-steps "a 1 mV run made of 100 steps of 0.01 mV settles" -body {
    set points [ramp_steps 1.368 1e-5 {2 150 5 100 3 150}]
    list [expr {[lindex $points 250 0] - [lindex $points 150 0] < 1e-3}] \
        [ramp_pick [ramp_dc $points] {missing_codes code_reversals}]
} -result {1 {5 1}}

test ramp-figures-hold-short "a run 2 nV short of 1 mV does not settle, one 0.5 nV short does" -body {
    set short [ramp_dc [ramp_points {1.368 2 1.369 5 1.369999998 3 1.371 3}]]
    set within [ramp_dc [ramp_points {1.368 2 1.369 5 1.3699999995 3 1.371 3}]]
    list [ramp_pick $short {missing_codes code_reversals}] [ramp_pick $within {missing_codes code_reversals}]
} -result {{6 0} {5 1}}

test ramp-figures-five-volt "transitions above 2.8 V in a 5 V sweep to 4.5 V are all found" -body {
    ramp_pick [ramp_case ramp_five_volt] {missing_codes code_reversals t5_v t6_v t7_v span_v}
} -result {0 0 2.65 3 3.33 2.04}

# absent transitions
test ramp-figures-no-code7 "code 7 never settling gives failing figures and a reason" -body {
    set figures [ramp_case ramp_no_code7]
    list [ramp_pick $figures {missing_codes dnl_lsb inl_lsb span_v t6_v}] [dict exists $figures t7_v] \
        [dict exists $figures dnl_1] [dict get $figures notes]
} -result {{1 99 99 0 1.85} 0 0 {{code 7 never settles up to 2.970 V}}}

test ramp-figures-no-code5 "codes 5 to 7 never settling are named together" -body {
    set figures [ramp_dc [ramp_points {0.33 0 1.05 1 1.21 2 1.37 3 1.53 4 2.97 4}]]
    list [ramp_pick $figures {missing_codes dnl_lsb span_v}] [dict get $figures notes]
} -result {{3 99 0} {{codes 5 to 7 never settle up to 2.970 V}}}

test ramp-figures-no-slope "a jump from code 0 to 7 puts all transitions at one input and fits no slope" -body {
    set figures [ramp_dc [ramp_points {0.33 0 1.5 7 2.97 7}]]
    list [ramp_pick $figures {missing_codes dnl_lsb inl_lsb span_v t1_v t7_v}] [dict get $figures notes]
} -result {{6 99 99 0 1.5 1.5} {{all seven transitions are at 1.500 V, which leaves no slope to fit}}}

# worst values
test ramp-figures-dnl-first "the widest step first: worst DNL at step 1, worst INL at k = 1" -body {
    ramp_pick [ramp_case ramp_dnl_first] {dnl_lsb dnl_worst_step dnl_1 dnl_6 inl_lsb inl_1 inl_7}
} -result {0.38843 1 0.38843 0.157025 0.206612 -0.206612 0.0413223}

test ramp-figures-dnl-last "the widest step last: worst DNL at step 6, worst INL at k = 7" -body {
    ramp_pick [ramp_case ramp_dnl_last] {dnl_lsb dnl_worst_step dnl_1 dnl_6 inl_lsb inl_1 inl_7}
} -result {0.38843 6 0.157025 0.38843 0.206612 -0.0413223 0.206612}

test ramp-figures-window-order "the wider of two windows is taken whether it comes first or last" -body {
    set first [ramp_dc [ramp_points {0.33 0 1.05 1 1.2094 7 1.21 2 1.37 3 1.53 4 1.69 5 1.8497 0 1.85 6 2.01 7 2.97 7}]]
    set last [ramp_dc [ramp_points {0.33 0 1.05 1 1.2097 7 1.21 2 1.37 3 1.53 4 1.69 5 1.8494 0 1.85 6 2.01 7 2.97 7}]]
    list [ramp_pick $first window_mv] [ramp_pick $last window_mv]
} -result {0.6 0.6}

test ramp-figures-window-edge "a wrong code across the midpoint of T1 and T2 counts on each side up to it" -body {
    ramp_pick [ramp_dc [ramp_points {0.33 0 1.05 1 1.12985 7 1.13015 1 1.21 2 1.37 3 1.53 4 1.69 5 1.85 6 2.01 7 2.97 7}]] window_mv
} -result 0.15

test ramp-figures-window-neighbour "code 2 near T1 is a window of T1 but not of T2" -body {
    lmap start {1.0502 1.2098} {
        set stop [expr {$start + 3e-4}]
        ramp_pick [ramp_dc [ramp_points [list 0.33 0 1.05 1 $start 2 $stop 1 1.21 2 1.37 3 1.53 4 1.69 5 1.85 6 2.01 7 2.97 7]]] window_mv
    }
} -result {0.3 0}

# merge
test ramp-figures-merge "coarse points inside a fine span, its ends included, are dropped" -body {
    set coarse [ramp_points {1.0 0 1.369 5 1.372 5 1.5 3}]
    set fine [ramp_points {1.368 2 1.37 3 1.372 3}]
    lmap point [ramp_figures::merge $coarse [list $fine]] {lindex $point 1}
} -result {1.0 1.368 1.37 1.372 1.5}

# file format
test ramp-figures-no-column "a fine file without the d1 column fails and names it" -body {
    ramp_case ramp_missing_column
} -returnCodes error -result {ramp_figures: tests/cases/ramp_missing_column/ramp_3.dat line 1: no d1 column (header is 'v-sweep vin d2 d0 vdd')}

test ramp-figures-unparsed "a line of text in the coarse file fails and names the line" -body {
    ramp_case ramp_unparsed_line
} -returnCodes error -result {ramp_figures: tests/cases/ramp_unparsed_line/ramp.dat line 12 has 3 fields, not 6: Warning: singular matrix}

test ramp-figures-no-fine "a DC run without ramp_5.dat fails" -body {
    ramp_case ramp_missing_fine
} -returnCodes error -result {ramp_figures: cannot read tests/cases/ramp_missing_fine/ramp_5.dat}

test ramp-figures-short-row "a row one field short fails and names the line" -body {
    ramp_read tests/cases/ramp_short_row.dat
} -returnCodes error -result {ramp_figures: tests/cases/ramp_short_row.dat line 4 has 5 fields, not 6: 1.368020000e+00  1.368020000e+00  1.381417517e-08  3.300000000e+00  1.381417517e-08}

test ramp-figures-text-field "a row with nan in place of a number fails and names the line" -body {
    ramp_read tests/cases/ramp_nan_field.dat
} -returnCodes error -result {ramp_figures: tests/cases/ramp_nan_field.dat line 3: 'nan' is not a number}

test ramp-figures-falling "an input that falls within a file fails and names both lines" -body {
    ramp_read tests/cases/ramp_falling.dat
} -returnCodes error -result {ramp_figures: tests/cases/ramp_falling.dat line 4: vin 1.368005 does not rise from 1.36801 on line 3}

test ramp-figures-zero-vdd "a row with vdd at 0 V fails" -body {
    ramp_read tests/cases/ramp_zero_vdd.dat
} -returnCodes error -result {ramp_figures: tests/cases/ramp_zero_vdd.dat line 3: vdd is 0.0 V}

test ramp-figures-empty "an empty file fails" -body {
    ramp_read tests/cases/ramp_empty.dat
} -returnCodes error -result {ramp_figures: tests/cases/ramp_empty.dat is empty}

test ramp-figures-header-only "a file with a header and no rows fails" -body {
    ramp_read tests/cases/ramp_header_only.dat
} -returnCodes error -result {ramp_figures: tests/cases/ramp_header_only.dat has a header and no rows}

test ramp-figures-probe-column "a column named by its probe rather than its vector fails" -setup {
    file mkdir build/tests
    set channel [open build/tests/ramp_probe_column.dat w]
    puts $channel " v-sweep  v(vin)  d2  d1  d0  vdd"
    close $channel
} -body {
    ramp_read build/tests/ramp_probe_column.dat
} -returnCodes error -result {ramp_figures: build/tests/ramp_probe_column.dat line 1: unexpected column 'v(vin)'}

# transient files: the same cases as transient passes give the same figures
test ramp-figures-tt-transient "the recorded transient tt run has every code in order and these transitions" -body {
    ramp_pick [ramp_figures::measure [ramp_recorded ramp_tt] ramp] {missing_codes code_reversals t1_v t2_v t3_v t4_v t5_v t6_v t7_v span_v window_mv}
} -result {0 0 1.04977 1.20182 1.36351 1.53037 1.68371 1.84325 1.9991 0.949326 0.0701704}

test ramp-figures-tt-both "the recorded DC and transient tt runs agree within 0.01 mV in every transition" -body {
    set dc [ramp_case ramp_tt dc]
    set transient [ramp_figures::measure [ramp_recorded ramp_tt] ramp]
    lmap k {1 2 3 4 5 6 7} {
        expr {abs([dict get $dc t${k}_v] - [dict get $transient t${k}_v]) <= 1e-5}
    }
} -result {1 1 1 1 1 1 1}

foreach {name figures result} {
    ramp_missing_code {missing_codes code_reversals dnl_3 dnl_lsb dnl_worst_step t3_v t4_v} {1 0 -1 1 3 1.45 1.45}
    ramp_reversal {missing_codes code_reversals t4_v window_mv} {0 1 1.53 0}
    ramp_window_1.1 {missing_codes code_reversals t3_v t4_v t5_v t6_v window_mv} {0 1 1.3689 1.3689 1.3689 1.85 160}
    ramp_window_0.9 {missing_codes code_reversals t3_v t4_v window_mv} {0 0 1.37 1.53 0.9}
    ramp_five_volt {missing_codes code_reversals t5_v t6_v t7_v span_v} {0 0 2.65 3 3.33 2.04}
    ramp_no_code7 {missing_codes dnl_lsb inl_lsb span_v t6_v} {1 99 99 0 1.85}
    ramp_dnl_first {dnl_lsb dnl_worst_step dnl_1 dnl_6 inl_lsb inl_1 inl_7} {0.38843 1 0.38843 0.157025 0.206612 -0.206612 0.0413223}
    ramp_dnl_last {dnl_lsb dnl_worst_step dnl_1 dnl_6 inl_lsb inl_1 inl_7} {0.38843 6 0.157025 0.38843 0.206612 -0.0413223 0.206612}
} {
    test ramp-figures-transient-[string range $name 5 end] "the transient files of $name give the figures of its DC files" \
        -body "ramp_pick \[ramp_case $name ramp\] [list $figures]" -result $result
}

test ramp-figures-uneven "uneven steps, finest at the transitions, give exact transitions and a 0.9 mV run that does not settle" -body {
    ramp_pick [ramp_case ramp_uneven ramp] {missing_codes code_reversals t1_v t3_v t4_v t7_v window_mv}
} -result {0 0 1.05 1.37 1.53 2.01 0.9}

test ramp-figures-uneven-hold "on uneven steps a run settles from 1 mV of src, whatever the step count" -body {
    set points {}
    foreach {src code} {1.0 2 1.1 5 1.1000001 5 1.1004 5 1.10099995 5 1.101 3 1.2 3} {
        lappend points [list $src $src $code]
    }
    set settled [ramp_dc $points]
    lset points 4 0 1.1009
    lset points 4 1 1.1009
    lset points 5 0 1.10099
    lset points 5 1 1.10099
    list [dict get $settled code_reversals] [dict get [ramp_dc $points] code_reversals]
} -result {1 0}

test ramp-figures-transient-no-column "a transient fine file without the d1 column fails and names it" -body {
    ramp_case ramp_missing_column ramp
} -returnCodes error -result {ramp_figures: tests/cases/ramp_missing_column/ramp_tran_3.dat line 1: no d1 column (header is 'time src vin d2 d0 vdd')}

test ramp-figures-transient-unparsed "a line of text in the transient coarse file fails and names the line" -body {
    ramp_case ramp_unparsed_line ramp
} -returnCodes error -result {ramp_figures: tests/cases/ramp_unparsed_line/ramp_tran.dat line 12 has 3 fields, not 7: Warning: singular matrix}

test ramp-figures-transient-no-fine "a run without ramp_tran_5.dat fails" -body {
    ramp_case ramp_missing_fine ramp
} -returnCodes error -result {ramp_figures: cannot read tests/cases/ramp_missing_fine/ramp_tran_5.dat}

test ramp-figures-partial-passes "a transition whose second pass is missing fails" -body {
    ramp_case ramp_partial_passes ramp
} -returnCodes error -result {ramp_figures: cannot read tests/cases/ramp_partial_passes/ramp_tran_3_2.dat}

# passes of the transient bench: each replaces the coarser points inside its span
test ramp-figures-passes-nested "pass 2 replaces a wrong code of pass 1, and its own run of code 7 outside the finest pass is the window" -body {
    ramp_pick [ramp_case ramp_passes_nested ramp] {missing_codes code_reversals t4_v window_mv}
} -result {0 0 1.53 0.1}

# the finest pass must resolve each transition
test ramp-figures-pass-edge-low "a transition on the second point of the finest pass is resolved" -body {
    ramp_pick [ramp_case ramp_pass_edge_low ramp] {missing_codes t3_v t4_v t5_v}
} -result {0 1.37 1.53 1.69}

test ramp-figures-pass-edge-high "a transition on the last point of the finest pass is resolved" -body {
    ramp_pick [ramp_case ramp_pass_edge_high ramp] {missing_codes t3_v t4_v t5_v}
} -result {0 1.37 1.53 1.69}

test ramp-figures-pass-below "a transition on pass 2's point 0.05 mV below the finest pass fails" -body {
    ramp_case ramp_pass_below ramp
} -returnCodes error -result {ramp_figures: transition 4 at 1.529950 V lies in no finest pass (the pass of transition 4 runs from 1.530000 V to 1.530200 V)}

test ramp-figures-pass-above "a transition on pass 2's point 0.3 mV above the finest pass fails" -body {
    ramp_case ramp_pass_above ramp
} -returnCodes error -result {ramp_figures: transition 4 at 1.530300 V lies in no finest pass (the pass of transition 4 runs from 1.529800 V to 1.530000 V)}

test ramp-figures-coarse-skips-code "a coarse pass that steps from code 4 to 6, with no passes around T5, fails" -body {
    ramp_case ramp_coarse_skips_code ramp
} -returnCodes error -result {ramp_figures: transition 5 at 1.848000 V lies in no finest pass, and cannot read tests/cases/ramp_coarse_skips_code/ramp_tran_5.dat}

test ramp-figures-transient-short-row "a transient row one field short fails and names the line" -body {
    ramp_read_transient tests/cases/ramp_tran_short_row.dat
} -returnCodes error -match glob -result {ramp_figures: tests/cases/ramp_tran_short_row.dat line 4 has 6 fields, not 7: *}

test ramp-figures-transient-text-field "a transient row with nan in place of a number fails and names the line" -body {
    ramp_read_transient tests/cases/ramp_tran_nan_field.dat
} -returnCodes error -result {ramp_figures: tests/cases/ramp_tran_nan_field.dat line 3: 'nan' is not a number}

test ramp-figures-transient-falling "a falling src fails and names both lines" -body {
    ramp_read_transient tests/cases/ramp_tran_falling.dat
} -returnCodes error -result {ramp_figures: tests/cases/ramp_tran_falling.dat line 4: src 1.368005 does not rise from 1.36801 on line 3}

test ramp-figures-transient-repeated "a src value given twice fails" -body {
    ramp_read_transient tests/cases/ramp_tran_repeated.dat
} -returnCodes error -result {ramp_figures: tests/cases/ramp_tran_repeated.dat line 4: src 1.36801 does not rise from 1.36801 on line 3}

test ramp-figures-transient-zero-vdd "a transient row with vdd at 0 V fails" -body {
    ramp_read_transient tests/cases/ramp_tran_zero_vdd.dat
} -returnCodes error -result {ramp_figures: tests/cases/ramp_tran_zero_vdd.dat line 3: vdd is 0.0 V}

test ramp-figures-transient-empty "an empty transient file fails" -body {
    ramp_read_transient tests/cases/ramp_tran_empty.dat
} -returnCodes error -result {ramp_figures: tests/cases/ramp_tran_empty.dat is empty}

test ramp-figures-transient-header-only "a transient file with a header and no rows fails" -body {
    ramp_read_transient tests/cases/ramp_tran_header_only.dat
} -returnCodes error -result {ramp_figures: tests/cases/ramp_tran_header_only.dat has a header and no rows}

# slow ramp
test ramp-figures-slow-window "a 9 ns run of code 5 on the slow ramp is a 0.9 mV window" -body {
    ramp_pick [ramp_case slow_ramp_window_9ns slow] {missing_codes code_reversals t3_v window_mv}
} -result {0 0 1.37 0.9}

# old decoder, design review finding R1
test ramp-figures-old-decoder-reversals "the old decoder's sweep shows falls of the code" -body {
    set figures [ramp_case ramp_old_decoder]
    list [expr {[dict get $figures code_reversals] > 0}] [dict get $figures code_reversals]
} -result {1 5}

test ramp-figures-old-decoder-goal "the old decoder's window_mv is past the 0.5 mV goal" -body {
    expr {[dict get [ramp_case ramp_old_decoder] window_mv] > 0.5}
} -result 1

test ramp-figures-old-decoder-window "the old decoder's window_mv is at least 3.7 mV" -body {
    expr {[dict get [ramp_case ramp_old_decoder] window_mv] >= 3.7}
} -result 1

test ramp-figures-old-decoder-transient "the old decoder's transient pass shows falls of the code and a window past the goal" -body {
    set figures [ramp_figures::measure [ramp_recorded ramp_old_decoder] ramp]
    list [dict get $figures code_reversals] [expr {[dict get $figures window_mv] > 0.5}]
} -result {5 1}

# script
test ramp-figures-script "the script prints the figures of the transient files of a folder named on the command line" -body {
    lassign [ramp_script [ramp_recorded ramp_tt]] status output errors
    list $status [lindex [split $output \n] 2] [llength [split $output \n]] $errors
} -result {0 {dnl_lsb = 0.049617} 36 {}}

test ramp-figures-script-dc "--dc reads the DC files" -body {
    lassign [ramp_script --dc tests/cases/ramp_tt] status output errors
    list $status [lindex [split $output \n] 2] [llength [split $output \n]] $errors
} -result {0 {dnl_lsb = 0.0495998} 28 {}}

test ramp-figures-script-note "with code 7 absent the script prints failing figures and a note, and exits 0" -body {
    lassign [ramp_script tests/cases/ramp_no_code7] status output errors
    list $status [lrange [split $output \n] 0 4] [lindex [split $output \n] end] $errors
} -result {0 {{missing_codes = 1} {code_reversals = 0} {dnl_lsb = 99} {inl_lsb = 99} {span_v = 0}} {note: code 7 never settles up to 2.970 V} {}}

test ramp-figures-script-slow "--slow reads slow_ramp.dat" -body {
    lassign [ramp_script --slow tests/cases/slow_ramp_window_9ns] status output errors
    list $status [lsearch -inline [split $output \n] window_mv*] $errors
} -result {0 {window_mv = 0.9} {}}

test ramp-figures-script-signoff-dir "without a folder the script reads SIGNOFF_DIR" -setup {
    set saved [array get env SIGNOFF_DIR]
    set env(SIGNOFF_DIR) tests/cases/ramp_five_volt
} -body {
    lassign [ramp_script] status output errors
    list $status [lsearch -inline [split $output \n] t7_v*] $errors
} -cleanup {
    unset env(SIGNOFF_DIR)
    array set env $saved
} -result {0 {t7_v = 3.33} {}}

test ramp-figures-script-no-input "without a folder or SIGNOFF_DIR the script exits 1" -setup {
    set saved [array get env SIGNOFF_DIR]
    unset -nocomplain env(SIGNOFF_DIR)
} -body {
    ramp_script
} -cleanup {
    array set env $saved
} -result {1 {} {ramp_figures: no folder given and SIGNOFF_DIR is not set}}

test ramp-figures-script-option "an unknown option exits 1 with the usage" -body {
    ramp_script --transent tests/cases/ramp_tt
} -result {1 {} {usage: ramp_figures.tcl ?--dc|--slow? ?FOLDER?}}

test ramp-figures-script-fails "a missing fine file exits 1 with the message on stderr and no figures" -body {
    ramp_script tests/cases/ramp_missing_fine
} -result {1 {} {ramp_figures: cannot read tests/cases/ramp_missing_fine/ramp_tran_5.dat}}

test ramp-figures-script-garbled "a garbled coarse file exits 1 and names the line" -body {
    ramp_script tests/cases/ramp_unparsed_line
} -result {1 {} {ramp_figures: tests/cases/ramp_unparsed_line/ramp_tran.dat line 12 has 3 fields, not 7: Warning: singular matrix}}
