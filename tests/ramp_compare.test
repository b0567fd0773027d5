package require tcltest
namespace import -force tcltest::*

source benches/flash3/ramp_compare.tcl

# the ramp_compare_* folders are written by tests/cases/ramp_cases.tcl
proc ramp_compare_case {name} {
    ramp_compare::compare [list tests/cases/ramp_compare_$name/dc tests/cases/ramp_compare_$name/ramp]
}

proc ramp_compare_largest {name} {
    lassign [ramp_compare::largest [ramp_compare_case $name]] transition window
    lassign $transition value run k
    list [format %.3f [expr {$value * 1e3}]] $run $k [format %.3f [expr {[lindex $window 0] * 1e3}]] [lindex $window 1]
}

test ramp-compare-first "the largest differences come from the second of two runs" -body {
    ramp_compare_largest first
} -result {-0.060 b 5 0.900 b}

test ramp-compare-last "the largest differences come from the first of two runs" -body {
    ramp_compare_largest last
} -result {-0.060 a 5 0.900 a}

test ramp-compare-limit "a transition 0.05 mV off agrees and one 0.051 mV off does not" -body {
    lmap row [ramp_compare_case limit] {ramp_compare::agrees $row}
} -result {1 0}

test ramp-compare-window "a window 0.9 mV wider in the transient bench does not agree" -body {
    lmap row [ramp_compare_case first] {ramp_compare::agrees $row}
} -result {1 0}

test ramp-compare-table "the table has a row a run in mV and names the largest differences" -body {
    lrange [split [ramp_compare::table [ramp_compare_case first]] \n] 2 end
} -result {{| a | 0.000 | 0.000 | 0.030 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | yes |} {| b | 0.000 | 0.000 | 0.000 | 0.000 | -0.060 | 0.000 | 0.000 | 0.000 | 0.900 | 0.900 | no |} {} {Largest transition difference: -0.060 mV (T5, b).} {Largest window difference: 0.900 mV (b).}}

test ramp-compare-equal "equal benches say so" -body {
    lrange [split [ramp_compare::table [ramp_compare_case equal]] \n] end-1 end
} -result {{Every transition is the same in both benches.} {Every window is the same in both benches.}}

test ramp-compare-missing-figure "a run without t7_v fails and names it" -body {
    ramp_compare_case no_code7
} -returnCodes error -result {ramp_compare: run tt in tests/cases/ramp_compare_no_code7/ramp has no t7_v (code 7 never settles up to 2.970 V)}

test ramp-compare-garbled "a garbled transient file fails and names the line" -body {
    ramp_compare_case garbled
} -returnCodes error -result {ramp_figures: tests/cases/ramp_compare_garbled/ramp/tt/ramp_tran_2.dat line 5 has 3 fields, not 7: Warning: singular matrix}

test ramp-compare-missing-run "a DC run without its transient run fails" -body {
    ramp_compare_case missing_run
} -returnCodes error -result {ramp_compare: tests/cases/ramp_compare_missing_run/ramp has no run ss of tests/cases/ramp_compare_missing_run/dc}

test ramp-compare-extra-run "a transient run without its DC run is left out" -body {
    lmap row [ramp_compare_case extra_run] {dict get $row run}
} -result {tt}

test ramp-compare-no-folder "a folder that is not there fails" -body {
    ramp_compare::compare {tests/cases/ramp_compare_none/dc tests/cases/ramp_compare_none/ramp}
} -returnCodes error -result {ramp_compare: tests/cases/ramp_compare_none/dc is not a folder}

test ramp-compare-script "the script prints the table and exits 0, and exits 1 on an odd folder count" -body {
    set table [exec [info nameofexecutable] benches/flash3/ramp_compare.tcl tests/cases/ramp_compare_equal/dc tests/cases/ramp_compare_equal/ramp]
    set status [catch {exec [info nameofexecutable] benches/flash3/ramp_compare.tcl tests/cases/ramp_compare_equal/dc} message]
    list [llength [split $table \n]] $status $message
} -result {6 1 {usage: ramp_compare.tcl DC_FOLDER TRANSIENT_FOLDER ?DC_FOLDER TRANSIENT_FOLDER ...?}}
