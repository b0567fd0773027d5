package require tcltest
namespace import -force tcltest::*

source tools/tiqsize/prediction.tcl

# the model check of the fourth review (U4): 60 schematic samples, each sample's offset predicted
# from its own threshold shifts against its simulated offset
set prediction_out build/tests/prediction_samples
set prediction_samples 60

test prediction-samples-model "over 60 samples the RMS difference is under 15% of the sigma and the slope within 0.9 to 1.1, and the input pair alone fails" -setup {
    file delete -force $prediction_out
    file mkdir $prediction_out
} -body {
    set netlist blocks/strongarm/strongarm.spice
    set cells [list [list a $netlist]]
    lassign [prediction::gate_run $netlist $prediction_out/sensitivities] gate devices
    set folders [list $gate [tiqsize::prepare_run $prediction_out/nominal [prediction::sample_deck $cells ""]]]
    for {set seed 1} {$seed <= $prediction_samples} {incr seed} {
        lappend folders [tiqsize::prepare_run $prediction_out/seed_$seed [prediction::sample_deck $cells $seed]]
    }
    tiqsize::run_all $folders [tiqsize::cores] {}

    set sensitivities [prediction::sensitivity_read $gate $devices]
    set nominal [dict get [prediction::sample_read $prediction_out/nominal $cells] a delvto]
    set rows {}
    for {set seed 1} {$seed <= $prediction_samples} {incr seed} {
        set sample [dict get [prediction::sample_read $prediction_out/seed_$seed $cells] a]
        lappend rows [list $seed [prediction::sample_offset $sensitivities [dict get $sample delvto] $nominal] \
            [dict get $sample offset]]
    }
    prediction::write_samples $prediction_out/samples.csv $rows
    set check [prediction::model_check $prediction_out/samples.csv]
    puts [format "prediction-samples-model: %d samples, sigma %.3f mV, RMS difference %.3f mV (%.1f%% of the sigma), slope %.4f" \
        [dict get $check samples] [dict get $check sigma_mv] [dict get $check rms_mv] \
        [expr {100.0 * [dict get $check rms_ratio]}] [dict get $check slope]]

    # the same samples predicted from the input pair alone must fail the check
    set pair [dict filter $sensitivities key xinp xinq]
    set pair_rows [lmap row $rows {
        lassign $row seed predicted simulated
        set sample [dict get [prediction::sample_read $prediction_out/seed_$seed $cells] a]
        list $seed [prediction::sample_offset $pair [dict get $sample delvto] $nominal] $simulated
    }]
    prediction::write_samples $prediction_out/pair_only.csv $pair_rows
    set pair_check [prediction::model_check $prediction_out/pair_only.csv]
    puts [format "prediction-samples-model: the input pair alone gives an RMS difference of %.1f%% of the sigma, slope %.4f" \
        [expr {100.0 * [dict get $pair_check rms_ratio]}] [dict get $pair_check slope]]
    list [dict get $check samples] [dict get $check pass] [dict get $check failures] [dict get $pair_check pass]
} -result {60 1 {} 0}

unset -nocomplain prediction_out prediction_samples
