package require tcltest
namespace import -force tcltest::*

source blocks/tiq/fit.tcl
source tools/fit_table/mismatch_table.tcl
source tools/fit_table/solver_table.tcl

proc fit_names {} {
    lmap pair $tiq::fit_ratios { string cat vm_ [join $pair _] }
}

# a copy of a case folder, for cases that damage one file of it
proc case_copy {name} {
    set copy build/tests/$name
    file delete -force $copy
    file mkdir build/tests
    file copy tests/cases/$name $copy
    return $copy
}

proc replace_in {path old new} {
    set text [string map [list $old $new] [fit_table::read_file $path]]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

test mismatch-read "samples are read in numeric order, 10 after 2" -body {
    dict get [mismatch_table::read_run tests/cases/mismatch_schematic [fit_names]] vm_1_24
} -result {1 9.43000e-01 2 9.45000e-01 10 9.47000e-01}

test mismatch-sigma-hand "sigma of 1, 2, 3 and 4 is sqrt(5/3), with n - 1" -body {
    format %.6f [mismatch_table::sigma {1 2 3 4}]
} -result 1.290994

test mismatch-sigma-one "a sigma of one sample fails" -body {
    mismatch_table::sigma {1.0}
} -returnCodes error -result {mismatch_table: a sigma needs two samples or more, not 1}

test mismatch-table "the case folders give the hand-computed sigmas and ratios" -body {
    mismatch_table::main {tests/cases/mismatch_schematic tests/cases/mismatch_extracted}
} -result {| Np:Nn | Samples | Schematic σ(Vm) (mV) | Extracted σ(Vm) (mV) | Ratio |
|---|---|---|---|---|
| 1:24 | 3 | 2.00 | 1.00 | 2.00 |
| 1:12 | 3 | 1.00 | 2.00 | 0.50 |
| 1:6 | 3 | 1.00 | 1.00 | 1.00 |
| 1:3 | 3 | 1.00 | 1.00 | 1.00 |
| 1:1 | 3 | 2.00 | 1.50 | 1.33 |
| 3:1 | 3 | 1.00 | 1.00 | 1.00 |
| 6:1 | 3 | 1.00 | 1.00 | 1.00 |
| 12:1 | 3 | 1.00 | 1.00 | 1.00 |
| 24:1 | 3 | 3.00 | 2.00 | 1.50 |

Largest ratio: 2.00 (vm_1_24).
Outside 30%: vm_1_24, vm_1_12, vm_1_1, vm_24_1.
Runs: tests/cases/mismatch_schematic (schematic) and tests/cases/mismatch_extracted (extracted), samples 1, 2, 10 at tt.}

test mismatch-limit "ratios just past 30% either way are listed, ratios just inside are not" -body {
    mismatch_table::outside {{a 1.3 1.0 1.31} {b 1.29 1.0 1.29} {c 0.69 1.0 0.69} {d 0.71 1.0 0.71}}
} -result {a c}

test mismatch-largest-orders "the largest ratio is picked whichever row comes first" -body {
    list [lindex [mismatch_table::largest {{a 1 1 1.10} {b 1 1 1.20}}] 0] \
        [lindex [mismatch_table::largest {{b 1 1 1.20} {a 1 1 1.10}}] 0]
} -result {b b}

test mismatch-missing-figure "a sample without one of the nine thresholds fails" -setup {
    set copy [case_copy mismatch_extracted]
    replace_in $copy/spec/fit/tt_sample_2/run.log "vm_6_1 " "xx_6_1 "
} -body {
    mismatch_table::read_run $copy [fit_names]
} -returnCodes error -result {run_logs: build/tests/mismatch_extracted/spec/fit/tt_sample_2/run.log has no vm_6_1}

test mismatch-garbled "a threshold that is not a number fails" -setup {
    set copy [case_copy mismatch_extracted]
    replace_in $copy/spec/fit/tt_sample_10/run.log "1.00800e+00" "failed"
} -body {
    mismatch_table::read_run $copy [fit_names]
} -returnCodes error -result {run_logs: build/tests/mismatch_extracted/spec/fit/tt_sample_10/run.log has vm_1_12 = 'failed', not a number}

test mismatch-empty "a folder without sample runs fails" -setup {
    file delete -force build/tests/mismatch_empty
    file mkdir build/tests/mismatch_empty/spec/fit
} -body {
    mismatch_table::read_run build/tests/mismatch_empty [fit_names]
} -returnCodes error -result {mismatch_table: no tt sample runs of fit under build/tests/mismatch_empty}

test mismatch-missing-log "a sample folder without its log fails" -setup {
    set copy [case_copy mismatch_extracted]
    file delete $copy/spec/fit/tt_sample_1/run.log
} -body {
    mismatch_table::read_run $copy [fit_names]
} -returnCodes error -result {fit_table: cannot read build/tests/mismatch_extracted/spec/fit/tt_sample_1/run.log}

test mismatch-unequal-samples "views with different samples fail" -setup {
    set copy [case_copy mismatch_extracted]
    file rename $copy/spec/fit/tt_sample_10 $copy/spec/fit/tt_sample_3
} -body {
    set names [fit_names]
    mismatch_table::rows [mismatch_table::read_run tests/cases/mismatch_schematic $names] \
        [mismatch_table::read_run $copy $names] $names
} -returnCodes error -result {mismatch_table: vm_1_24 has samples {1 2 10} on the schematic and {1 2 3} extracted}

test mismatch-printed-disagrees "a sigma that signoff printed otherwise fails" -setup {
    set copy [case_copy mismatch_extracted]
    file copy -force tests/cases/mismatch_extracted.txt $copy.txt
    replace_in $copy.txt "(sigma 0.0015)" "(sigma 0.00151)"
} -body {
    mismatch_table::main [list tests/cases/mismatch_schematic $copy]
} -returnCodes error -result {mismatch_table: sigma of vm_1_1 on the extracted run is 1.5000 mV here and 1.51 mV in signoff's output}

test mismatch-printed-rounding "a printed sigma within the rounding of three digits passes" -setup {
    set copy [case_copy mismatch_extracted]
    file copy -force tests/cases/mismatch_extracted.txt $copy.txt
    replace_in $copy.txt "(sigma 0.0015)" "(sigma 0.001508)"
} -body {
    lindex [split [mismatch_table::main [list tests/cases/mismatch_schematic $copy]] \n] 6
} -result {| 1:1 | 3 | 2.00 | 1.50 | 1.33 |}

test mismatch-printed-missing "signoff output without the mismatch line fails" -body {
    mismatch_table::printed_sigmas "fit tt: vm_1_24=0.94371\nNot a sign-off.\n"
} -returnCodes error -result {mismatch_table: no 'fit tt mismatch' line}

test mismatch-printed-garbled "a garbled figure in signoff's mismatch line fails" -body {
    mismatch_table::printed_sigmas "fit tt mismatch: vm_1_24=0.943..0.947(sigma x)\n"
} -returnCodes error -result {mismatch_table: unparsed figure 'vm_1_24=0.943..0.947(sigma x)'}

test solver-table "the case folders give the thresholds, differences and times" -body {
    solver_table::markdown [solver_table::read_runs tests/cases/solver_default {tt} [fit_names]] \
        [solver_table::read_runs tests/cases/solver_klu {tt} [fit_names]] {tt} [fit_names] {default KLU}
} -result {| Np:Nn | tt default (V) | tt KLU − default (mV) |
|---|---|---|
| 1:24 | 0.94371 | +0.000 |
| 1:12 | 1.00562 | +0.010 |
| 1:6 | 1.08384 | -0.020 |
| 1:3 | 1.18230 | +0.000 |
| 1:1 | 1.38203 | +0.000 |
| 3:1 | 1.61888 | +0.000 |
| 6:1 | 1.77098 | +0.000 |
| 12:1 | 1.91009 | +0.000 |
| 24:1 | 2.02814 | +0.000 |

| Corner | default (s) | KLU (s) | Ratio |
|---|---|---|---|
| tt | 227.1 | 71.7 | 3.17 |

Largest difference: -0.020 mV (vm_1_6 at tt), within 0.1 mV.}

test solver-limit "a difference just past 0.1 mV is outside, one just inside is within" -setup {
    set names [fit_names]
    set first [solver_table::read_runs tests/cases/solver_default {tt} $names]
    set past $first
    dict set past tt figures vm_3_1 [expr {[dict get $first tt figures vm_3_1] + 0.000101}]
    set inside $first
    dict set inside tt figures vm_3_1 [expr {[dict get $first tt figures vm_3_1] - 0.000099}]
} -body {
    list [lindex [split [solver_table::markdown $first $past {tt} $names {a b}] \n] end] \
        [lindex [split [solver_table::markdown $first $inside {tt} $names {a b}] \n] end]
} -result {{Largest difference: +0.101 mV (vm_3_1 at tt), outside 0.1 mV.} {Largest difference: -0.099 mV (vm_3_1 at tt), within 0.1 mV.}}

test solver-largest-orders "the largest difference is picked whichever row comes first" -body {
    list [lindex [fit_table::largest {{a tt 1 1 0.02} {b tt 1 1 -0.03}}] 0] \
        [lindex [fit_table::largest {{b tt 1 1 -0.03} {a tt 1 1 0.02}}] 0]
} -result {b b}

test solver-missing-time "a run log without its analysis time fails" -setup {
    set copy [case_copy solver_klu]
    replace_in $copy/spec/fit/tt/run.log "Total analysis time" "Analysis time"
} -body {
    solver_table::read_runs $copy {tt} [fit_names]
} -returnCodes error -result {run_logs: build/tests/solver_klu/spec/fit/tt/run.log has no analysis time}

test solver-missing-corner "a corner without a run fails" -body {
    solver_table::read_runs tests/cases/solver_klu {tt ss_cold_low} [fit_names]
} -returnCodes error -result {fit_table: cannot read tests/cases/solver_klu/spec/fit/ss_cold_low/run.log}

test solver-repeated "a log that gives a threshold twice fails" -setup {
    set copy [case_copy solver_klu]
    replace_in $copy/spec/fit/tt/run.log "vm_1_3 " "vm_1_1 "
} -body {
    solver_table::read_runs $copy {tt} [fit_names]
} -returnCodes error -result {run_logs: build/tests/solver_klu/spec/fit/tt/run.log gives vm_1_1 twice}
