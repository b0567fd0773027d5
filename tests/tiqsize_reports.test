package require tcltest
namespace import -force tcltest::*

source tools/tiqsize/tables.tcl
source tools/tiqsize/count_runs.tcl

# check table
test tables-worst "the worst gap of each set and corner, with +3 and -7 mV in both orders" -body {
    lrange [split [tables::check tests/cases/tiqsize_check.csv] \n] 2 end
} -result {{| tt | 7.00 | 0.10 |} {| ss_cold_low | 7.00 | 0.20 |}}

test tables-no-column "a check file without error_mv fails" -body {
    tables::check tests/cases/tiqsize_check_no_error.csv
} -returnCodes error -result {tiqsize: tests/cases/tiqsize_check_no_error.csv has no error_mv column}

test tables-missing "a missing fit file fails" -body {
    tables::fit tests/cases/tiqsize_no_such_fit.csv
} -returnCodes error -result {tiqsize: cannot read tests/cases/tiqsize_no_such_fit.csv}

# nearest grid pair
test count-runs-nearest "the nearer threshold wins in either order" -body {
    list [lrange [count_runs::nearest {1_2 1.300 2_1 1.318} 1.31] 0 1] \
        [lrange [count_runs::nearest {2_1 1.318 1_2 1.300} 1.31] 0 1]
} -result {{2 1} {2 1}}

test count-runs-fewest "equal thresholds go to the fewer fingers in either order" -body {
    list [lrange [count_runs::nearest {2_4 1.30 1_2 1.30} 1.31] 0 1] \
        [lrange [count_runs::nearest {1_2 1.30 2_4 1.30} 1.31] 0 1]
} -result {{1 2} {1 2}}

test count-runs-garbled "a count file with a line that is not a run fails" -body {
    count_runs::read_count tests/cases/count_runs_garbled.count
} -returnCodes error -result {count_runs: tests/cases/count_runs_garbled.count line 1 is unparsed: started ngspice}

test count-runs-missing "a missing count file fails" -body {
    count_runs::read_count build/tests/no_such.count
} -returnCodes error -result {count_runs: no count file build/tests/no_such.count, so no ngspice run went through the shim}
