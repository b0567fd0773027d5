package require tcltest
namespace import -force tcltest::*

source tools/tiqsize/files.tcl

# the planted case of the fourth review (U1): a copy of the tool with the terms added as sigmas,
# held against the 100-sample sigma of the named sign-off run in doc/strongarm_run
set prediction_run doc/strongarm_run
set prediction_out build/tests/prediction_fault

# a copy of the tools that the prediction sources, patched where a patch is given
proc prediction_copy {name patch} {
    set tree $::prediction_out/$name
    file delete -force $tree
    file mkdir $tree/tools
    foreach folder {tiqsize fit_table} {
        file copy tools/$folder $tree/tools/$folder
    }
    if {$patch ne "" && [catch {exec patch -p1 -d $tree -i [file normalize $patch] 2>@1} message]} {
        error "the patch does not apply: $message"
    }
    return $tree
}

# predicted_mv of a copy from the run's sensitivities and fit samples
proc prediction_predicted {tree} {
    set output [exec tclsh $tree/tools/tiqsize/prediction.tcl predict \
        --sensitivities $::prediction_run/prediction/sensitivities.csv --fit $::prediction_run/prediction/samples.csv]
    if {![regexp -line {^predicted_mv = (\S+)$} $output -> value]} {
        error "the copy printed no predicted_mv: $output"
    }
    return $value
}

proc prediction_run_value {row} {
    foreach entry [tiqsize::read_csv $::prediction_run/values.csv {row where value}] {
        if {[dict get $entry row] eq $row} {
            return [tiqsize::number $::prediction_run/values.csv $entry value]
        }
    }
    error "$::prediction_run/values.csv has no row $row"
}

test prediction-fault-clean "an unpatched copy gives the run's own prediction, and the ratio lies within 0.75 to 1.25" -body {
    set predicted [prediction_predicted [prediction_copy clean ""]]
    set ratio [expr {[prediction_run_value offset_sigma] / $predicted}]
    list [expr {abs($predicted - [prediction_run_value offset_predicted]) < 1e-3}] [expr {$ratio >= 0.75 && $ratio <= 1.25}]
} -result {1 1}

test prediction-fault-sigmas "terms added as sigmas put the ratio to the run's 100-sample sigma outside 0.75 to 1.25" -body {
    set predicted [prediction_predicted [prediction_copy sigmas tests/faults/prediction_sigmas.patch]]
    set ratio [expr {[prediction_run_value offset_sigma] / $predicted}]
    puts [format "prediction-fault-sigmas: %.4f mV predicted, ratio %.4f" $predicted $ratio]
    expr {$ratio < 0.75 || $ratio > 1.25}
} -result 1

unset -nocomplain prediction_run prediction_out
