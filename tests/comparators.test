package require tcltest
namespace import -force tcltest::*

source blocks/flash3/comparators.tcl
source tools/fit_table/fit_table.tcl

test comparators-committed "the committed comparators file is what comparators.tcl writes from fingers.csv" -body {
    file mkdir build/tests
    exec tclsh blocks/flash3/comparators.tcl blocks/flash3/fingers.csv build/tests/comparators.csv
    string equal [fit_table::read_file build/tests/comparators.csv] [fit_table::read_file blocks/flash3/comparators.csv]
} -result 1

test comparators-stages "both stages of every comparator take the fingers of its target" -body {
    set fingers [lmap row [tiqsize::read_fingers blocks/flash3/fingers.csv] {
        list [dict get $row index] [dict get $row np] [dict get $row nn] [dict get $row np] [dict get $row nn]
    }]
    expr {$fingers eq [flash3::read_comparators blocks/flash3/comparators.csv]}
} -result 1

test comparators-read "comparator 4 reads as quantizer (2, 1) and balancing stage (2, 1)" -body {
    lindex [flash3::read_comparators blocks/flash3/comparators.csv] 3
} -result {4 2 1 2 1}

test comparators-second-row "a second quantizer row for one comparator fails" -body {
    flash3::read_comparators tests/cases/comparators_second_row.csv
} -returnCodes error -result {flash3: tests/cases/comparators_second_row.csv line 4: comparator 1 has a second quantizer row}

test comparators-no-balancing "a comparator without its balancing row fails" -body {
    flash3::read_comparators tests/cases/comparators_no_balancing.csv
} -returnCodes error -result {flash3: tests/cases/comparators_no_balancing.csv has no balancing row for comparator 4}

test comparators-stage-name "an unknown stage fails" -body {
    flash3::read_comparators tests/cases/comparators_bad_stage.csv
} -returnCodes error -result {flash3: tests/cases/comparators_bad_stage.csv line 7: stage 'settling' is neither quantizer nor balancing}

test comparators-index "an index past 7 fails" -body {
    flash3::read_comparators tests/cases/comparators_index_8.csv
} -returnCodes error -result {flash3: tests/cases/comparators_index_8.csv line 12: index '8' is not a comparator from 1 to 7}

test comparators-fingers "a finger count of 0 fails" -body {
    flash3::read_comparators tests/cases/comparators_zero_fingers.csv
} -returnCodes error -result {tiqsize: nn = 0 is below 1, in tests/cases/comparators_zero_fingers.csv line 4}

test comparators-column "a file without the nn column fails" -body {
    flash3::read_comparators tests/cases/comparators_no_nn.csv
} -returnCodes error -result {tiqsize: tests/cases/comparators_no_nn.csv has no nn column}

test comparators-missing "a missing file fails" -body {
    flash3::read_comparators tests/cases/no_such_comparators.csv
} -returnCodes error -result {tiqsize: cannot read tests/cases/no_such_comparators.csv}
