package require tcltest
namespace import -force tcltest::*

lappend auto_path [file normalize tools/tiqsize]
package require tiqsize
source benches/tiq/fit_gap.tcl

proc run_command {command} {
    set status 0
    if {[catch {exec {*}$command 2>@1} output options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : $code}]
        regsub {\n?child process exited abnormally$} $output "" output
    }
    list $status [string trim $output]
}

# op point against the crossing of its centred sweep, on either side of the 0.1 mV limit
test centred-gap-0.09 "an op point 0.09 mV below its crossing passes, and the crossing is the threshold" -body {
    format %.6f [dict get [tiqsize::thresholds tests/cases/centred_gap_0.09 3_1] 3_1]
} -result 1.620090

test centred-gap-0.11 "an op point 0.11 mV below its crossing fails" -body {
    tiqsize::thresholds tests/cases/centred_gap_0.11 3_1
} -returnCodes error -result {tiqsize: the op point 1.620000 V is 0.110 mV from the crossing 1.620110 V, more than 0.1 mV for out_3_1 in tests/cases/centred_gap_0.11/sweep.dat}

test centred-gap-minus-0.11 "an op point 0.11 mV above its crossing fails" -body {
    tiqsize::thresholds tests/cases/centred_gap_minus_0.11 3_1
} -returnCodes error -result {tiqsize: the op point 1.620000 V is 0.110 mV from the crossing 1.619890 V, more than 0.1 mV for out_3_1 in tests/cases/centred_gap_minus_0.11/sweep.dat}

test centred-no-crossing "a sweep whose output stays above its input over the 10 mV span fails" -body {
    tiqsize::thresholds tests/cases/centred_no_crossing 3_1
} -returnCodes error -result {tiqsize: the output never falls through the input for out_3_1 in tests/cases/centred_no_crossing/sweep.dat}

# missing and garbled files
test centred-no-op "a run without op points fails" -body {
    tiqsize::thresholds tests/cases/centred_no_op 3_1
} -returnCodes error -result {tiqsize: cannot read tests/cases/centred_no_op/op.dat}

test centred-no-sweep "a run without a sweep fails" -body {
    tiqsize::thresholds tests/cases/centred_no_sweep 3_1
} -returnCodes error -result {tiqsize: cannot read tests/cases/centred_no_sweep/sweep.dat}

test centred-op-garbled "an op point that is not a number fails at its line" -body {
    tiqsize::thresholds tests/cases/centred_op_garbled 3_1
} -returnCodes error -result {tiqsize: tests/cases/centred_op_garbled/op.dat line 2 is unparsed: 3.300000000e+00  1.62OOOOOOOe+00}

test centred-op-other-tag "op points of another inverter fail" -body {
    tiqsize::read_op tests/cases/centred_gap_0.09/op.dat 1_1
} -returnCodes error -result {tiqsize: tests/cases/centred_gap_0.09/op.dat has columns 'v(out_3_1)' after its scale, not 'v(out_1_1)'}

# worst gap of the fit bench
test fit-gap-worst "+0.07 and -0.03 mV give 0.07 mV in either order" -body {
    list [format %.4f [fit_gap::worst tests/cases/centred_worst_first {1_1 3_1}]] \
        [format %.4f [fit_gap::worst tests/cases/centred_worst_last {3_1 1_1}]]
} -result {0.0700 0.0700}

test fit-gap-over "the bench prints a gap past the limit and leaves the verdict to its row" -body {
    fit_gap::worst tests/cases/centred_gap_0.11 3_1
} -match glob -result 0.11*

test fit-gap-no-folder "the post script fails on a run without the fit inverters' op points" -body {
    run_command {tclsh benches/tiq/fit_gap.tcl tests/cases/centred_no_op}
} -result {1 {tiqsize: cannot read tests/cases/centred_no_op/op.dat}}

test fit-gap-no-dir "the post script fails without SIGNOFF_DIR" -body {
    run_command {env -u SIGNOFF_DIR tclsh benches/tiq/fit_gap.tcl}
} -result {1 {fit_gap: SIGNOFF_DIR is not set}}
