package require tcltest
namespace import -force tcltest::*

source tools/tiqsize/prediction.tcl

# the model checks at the committed sizes: both kinds of sensitivity, and the sample-by-sample
# check of the fourth review (U4), whose 60 samples are predicted from their own threshold shifts.
# One run of every deck serves both tests.
set prediction_out build/tests/prediction_samples
set prediction_samples 60
set prediction_cells [list [list a blocks/strongarm/strongarm.spice]]

# a deck that fails here fails both tests with its message, and leaves the other test files to run
set prediction_failed [catch {
    file delete -force $prediction_out
    file mkdir $prediction_out
    lassign [prediction::gate_run blocks/strongarm/strongarm.spice $prediction_out/gate] prediction_gate prediction_devices
    lassign [prediction::threshold_run blocks/strongarm/strongarm.spice $prediction_out/threshold] prediction_threshold
    set prediction_folders [list $prediction_gate $prediction_threshold \
        [tiqsize::prepare_run $prediction_out/nominal [prediction::sample_deck $prediction_cells ""]]]
    for {set seed 1} {$seed <= $prediction_samples} {incr seed} {
        lappend prediction_folders [tiqsize::prepare_run $prediction_out/seed_$seed [prediction::sample_deck $prediction_cells $seed]]
    }
    tiqsize::run_all $prediction_folders [tiqsize::cores] {}
} prediction_error]

proc prediction_ready {} {
    if {$::prediction_failed} {
        error "the decks of prediction_samples.test did not run: $::prediction_error"
    }
}

# the threshold ones come from the kit's own delvto in a second deck, which catches a wrong sign
# or a factor of two in the gate-source ones
test prediction-samples-sensitivities "gate-source sensitivities are exact on the input pair, mirrored, and within 10% of the threshold ones" -body {
    prediction_ready
    set by_gate [prediction::sensitivity_read $prediction_gate $prediction_devices]
    set by_threshold [prediction::sensitivity_read $prediction_threshold $prediction_devices]
    set far {}
    dict for {name value} $by_gate {
        set other [dict get $by_threshold $name]
        if {abs($value) >= 0.005 && ($other / $value < 0.9 || $other / $value > 1.1)} {
            lappend far $name
        }
    }
    set unmirrored {}
    foreach {p q} {xinp xinq xnlp xnlq xplp xplq xrsp xrsq xrsxp xrsxq xbufpp xbufpq xbufnp xbufnq} {
        if {abs([dict get $by_gate $p] + [dict get $by_gate $q]) > 2e-4} {
            lappend unmirrored $p
        }
    }
    list [expr {abs([dict get $by_gate xinp] - 1) < 2e-4}] [expr {abs([dict get $by_gate xinq] + 1) < 2e-4}] \
        [expr {abs([dict get $by_gate xtail]) < 2e-4}] $unmirrored $far \
        [expr {[dict get $by_gate xnlp] > 0.01 && [dict get $by_gate xplp] > 0.01}]
} -result {1 1 1 {} {} 1}

test prediction-samples-model "over 60 samples the RMS difference is under 15% of the sigma and the slope within 0.9 to 1.1, and the input pair alone fails" -body {
    prediction_ready
    set sensitivities [prediction::sensitivity_read $prediction_gate $prediction_devices]
    set nominal [dict get [prediction::sample_read $prediction_out/nominal $prediction_cells] a delvto]
    set pair [dict filter $sensitivities key xinp xinq]
    set rows {}
    set pair_rows {}
    for {set seed 1} {$seed <= $prediction_samples} {incr seed} {
        set sample [dict get [prediction::sample_read $prediction_out/seed_$seed $prediction_cells] a]
        set delvto [dict get $sample delvto]
        lappend rows [list $seed [prediction::sample_offset $sensitivities $delvto $nominal] [dict get $sample offset]]
        lappend pair_rows [list $seed [prediction::sample_offset $pair $delvto $nominal] [dict get $sample offset]]
    }
    prediction::write_samples $prediction_out/samples.csv $rows
    prediction::write_samples $prediction_out/pair_only.csv $pair_rows
    set check [prediction::model_check $prediction_out/samples.csv]
    set pair_check [prediction::model_check $prediction_out/pair_only.csv]
    puts [format "prediction-samples-model: %d samples, sigma %.3f mV, RMS difference %.3f mV (%.1f%% of the sigma), slope %.4f" \
        [dict get $check samples] [dict get $check sigma_mv] [dict get $check rms_mv] \
        [expr {100.0 * [dict get $check rms_ratio]}] [dict get $check slope]]
    puts [format "prediction-samples-model: the input pair alone gives an RMS difference of %.1f%% of the sigma, slope %.4f" \
        [expr {100.0 * [dict get $pair_check rms_ratio]}] [dict get $pair_check slope]]
    list [dict get $check samples] [dict get $check pass] [dict get $check failures] [dict get $pair_check pass]
} -result {60 1 {} 0}

unset -nocomplain prediction_out prediction_samples prediction_cells prediction_gate prediction_devices \
    prediction_threshold prediction_folders prediction_failed prediction_error
