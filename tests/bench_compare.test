package require tcltest
namespace import -force tcltest::*

source benches/flash3/bench_compare.tcl

# a copy of a case folder under build/tests, with each post.txt renamed post.log as signoff names it
proc bench_compare_folder {name} {
    set folder build/tests/bench_compare_$name
    file delete -force $folder
    file mkdir build/tests
    file copy tests/cases/bench_compare_$name $folder
    foreach path [glob -nocomplain -directory $folder */*/*/post.txt] {
        file rename $path [file join [file dirname $path] post.log]
    }
    return $folder
}

proc bench_compare_rows {name} {
    set folder [bench_compare_folder $name]/spec
    lmap run [bench_compare::runs $folder] {bench_compare::compare $folder $run}
}

proc bench_compare_agrees {name} {
    lmap row [bench_compare_rows $name] {
        list [dict get $row run] [expr {[llength [bench_compare::findings $row]] == 0}]
    }
}

# exit status and output of the script, without the line that exec adds on a failure
proc bench_compare_exit {args} {
    set status 0
    if {[catch {exec [info nameofexecutable] benches/flash3/bench_compare.tcl {*}$args 2>@1} message options]} {
        set status [lindex [dict get $options -errorcode] 2]
        regsub {\nchild process exited abnormally$} $message "" message
    }
    list $status $message
}

# limits
test bench-compare-limits "each figure agrees at its limit and not just past it" -body {
    bench_compare_agrees limits
} -result {{at 1} {codes 0} {current 0} {delay 0} {glitches 0} {reversals 0} {transition 0} {window 0}}

test bench-compare-findings "each figure past its limit is named with its run" -body {
    lmap row [bench_compare_rows limits] {bench_compare::findings $row}
} -result {{} {{missing codes at codes went from 0 to 1}} {{the average current at current moved by 0.510%}} {{the worst delay at delay moved by 0.101 ns}} {{glitches at glitches went from 0 to 1}} {{reversals at reversals went from 0 to 1}} {{T4 at transition moved by 0.051 mV}} {{the window at window moved by 0.051 mV}}}

# hand check of one row: T2 0.21 V to 0.2098 V is -0.2 mV, the window 0.08 to 0.2 mV is
# +0.12 mV, the delay 8.8 to 9.1 ns is +0.3 ns and the current 0.25 to 0.26 mA is +4%
test bench-compare-row "the differences of one row are new minus old in mV, ns and percent" -body {
    set row [lindex [bench_compare_rows first] 0]
    list [format %.3f [lindex [dict get $row transitions] 1]] [format %.3f [dict get $row window]] \
        [format %.3f [lindex [dict get $row delay] 2]] [format %.3f [lindex [dict get $row current] 2]]
} -result {-0.200 0.120 0.300 4.000}

# worst of each kind
test bench-compare-largest-first "the largest differences are taken from the first of two runs" -body {
    dict map {kind value} [bench_compare::largest [bench_compare_rows first]] {
        lreplace $value 0 0 [format %.3f [lindex $value 0]]
    }
} -result {transition {-0.200 a 2} window {0.120 a} delay {0.300 a} current {4.000 a}}

test bench-compare-largest-last "the largest differences are taken from the last of two runs" -body {
    dict map {kind value} [bench_compare::largest [bench_compare_rows last]] {
        lreplace $value 0 0 [format %.3f [lindex $value 0]]
    }
} -result {transition {-0.200 b 2} window {0.120 b} delay {0.300 b} current {4.000 b}}

# table
test bench-compare-table "the table has a row a run and lists what lies past the agreement" -body {
    lrange [split [bench_compare::table [bench_compare_rows first]] \n] 2 end
} -result {{| a | 0.000 | -0.200 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0.120 | 0 to 0 | 0 to 0 | 8.800 to 9.100 (+0.300) | 0 to 0 | 0.25000 to 0.26000 (+4.000%) | no |} {| b | 0.000 | 0.000 | 0.000 | 0.000 | 0.100 | 0.000 | 0.000 | 0.010 | 0 to 0 | 0 to 0 | 8.800 to 8.850 (+0.050) | 0 to 0 | 0.25000 to 0.25010 (+0.040%) | no |} {} {Largest transition difference: -0.200 mV (T2, a).} {Largest window difference: 0.120 mV (a).} {Largest worst delay difference: 0.300 ns (a).} {Largest average current difference: 4.000% (a).} {} {Past the agreement asked:} {- T2 at a moved by -0.200 mV} {- the window at a moved by 0.120 mV} {- the worst delay at a moved by 0.300 ns} {- the average current at a moved by 4.000%} {- T5 at b moved by 0.100 mV}}

test bench-compare-script "the script prints the table of a run folder and exits 0" -body {
    lassign [bench_compare_exit [bench_compare_folder supplies]/spec] status output
    list $status [lrange [split $output \n] 2 3] [lrange [split $output \n] end-2 end]
} -result {0 {{| tt | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0 to 0 | 0 to 0 | 8.800 to 8.800 (+0.000) | 0 to 0 | 0.25000 to 0.25000 (+0.000%) | yes |} {| tt_vdd_5.0 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | -0.100 | 0.000 | 0 to 0 | 0 to 0 | 8.800 to 8.800 (+0.000) | 0 to 0 | 0.25000 to 0.25000 (+0.000%) | no |}} {{} {Past the agreement asked:} {- T7 at tt_vdd_5.0 moved by -0.100 mV}}}

test bench-compare-new-runs "a bench of this tree with a run that the others lack fails" -body {
    bench_compare_rows extra_new_run
} -returnCodes error -result {bench_compare: build/tests/bench_compare_extra_new_run/spec/ramp_old has no run tt_vdd_5.0}

# faults
test bench-compare-no-post "a run without its post log fails and names the file" -body {
    bench_compare_rows no_post
} -returnCodes error -result {bench_compare: cannot read build/tests/bench_compare_no_post/spec/steps/ss/post.log}

test bench-compare-garbled "a post log line that is not a figure fails and names it" -body {
    bench_compare_rows garbled
} -returnCodes error -result {bench_compare: build/tests/bench_compare_garbled/spec/supply_old/tt/post.log line 2 is not 'name = number' or a note: Warning: singular matrix}

test bench-compare-no-t7 "a run without t7_v fails and names it" -body {
    bench_compare_rows no_t7
} -returnCodes error -result {bench_compare: build/tests/bench_compare_no_t7/spec/ramp/tt/post.log has no t7_v}

test bench-compare-missing-run "a bench of this tree without a run of the earlier one fails" -body {
    bench_compare_rows missing_run
} -returnCodes error -result {bench_compare: build/tests/bench_compare_missing_run/spec/supply has no run ss}

test bench-compare-extra-old-run "an earlier bench with a run that ramp lacks fails" -body {
    bench_compare_rows extra_old_run
} -returnCodes error -result {bench_compare: build/tests/bench_compare_extra_old_run/spec/ramp has no run ss of build/tests/bench_compare_extra_old_run/spec/steps_old}

test bench-compare-zero-current "an earlier average current of 0 fails" -body {
    bench_compare_rows zero_current
} -returnCodes error -result {bench_compare: build/tests/bench_compare_zero_current/spec/supply_old/tt/post.log gives iavg_ma 0.0}

test bench-compare-no-folder "a folder that is not there fails" -body {
    bench_compare_exit build/tests/bench_compare_none
} -result {1 {bench_compare: build/tests/bench_compare_none/ramp is not a folder}}

test bench-compare-usage "no folder exits 1 with the usage" -body {
    bench_compare_exit
} -result {1 {usage: bench_compare.tcl SPEC_FOLDER}}
