package require tcltest
namespace import -force tcltest::*

source tools/fit_table/method_table.tcl
source blocks/tiq/fit.tcl

# 1:1 crosses at 1.38 + 0.01 * 0.02 / 0.05 V and 3:1 at 1.61 + 0.02 * 0.05 / 0.08 V
test method-old-proof "an older proof sweep on one input node gives each crossing" -body {
    dict map {tag vm} [method_table::proof_thresholds tests/cases/method_old_proof {1_1 3_1}] {format %.4f $vm}
} -result {1_1 1.3840 3_1 1.6225}

test method-new-proof "a centred proof run gives the crossing of each sweep" -body {
    dict map {tag vm} [method_table::proof_thresholds tests/cases/centred_worst_first {1_1 3_1}] {format %.5f $vm}
} -result {1_1 1.38007 3_1 1.61997}

test method-missing "a proof folder without a sweep fails" -body {
    method_table::proof_thresholds tests/cases/no_such_proof {1_1 3_1}
} -returnCodes error -result {tiqsize: cannot read tests/cases/no_such_proof/sweep.dat}

test method-garbled "a garbled older sweep fails at its line" -body {
    method_table::proof_thresholds tests/cases/method_old_garbled {1_1 3_1}
} -returnCodes error -result {tiqsize: tests/cases/method_old_garbled/sweep.dat line 3 is unparsed: 1.390000000e+00  1.36O000000e+00  2.900000000e+00}

# largest difference, +0.03 and -0.07 mV in both orders
foreach {name order} {first {1_1 3_1} last {3_1 1_1}} {
    test method-largest-$name "the largest difference in size is named with the $name tag first" -body {
        set old {tt {1_1 1.38000 3_1 1.62000}}
        set new {tt {1_1 1.38003 3_1 1.61993}}
        lindex [split [method_table::proof_markdown $old $new tt $order] \n] end
    } -result {Largest difference: -0.070 mV (3_1 at tt, 1.61993 V against 1.62000 V), outside 0.05 mV.}
}
