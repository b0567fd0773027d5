package require tcltest
namespace import -force tcltest::*

source tools/tiqsize/prediction.tcl

# the prediction_* csv files are written by tests/cases/prediction_cases.tcl; pelgrom_exact.csv
# fits to exactly 8.2 and 12 mV um
set prediction_fit tests/cases/pelgrom_exact.csv

# exit status and trimmed output of the tool, with environment words for env
proc prediction_cli {environment args} {
    set status 0
    if {[catch {exec env {*}$environment tclsh tools/tiqsize/prediction.tcl {*}$args 2>@1} output options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : $code}]
        regsub {\n?child process exited abnormally$} $output "" output
    }
    list $status [string trim $output]
}

proc prediction_pick {path} {
    set candidates [prediction::read_sensitivities $path]
    set predictions [prediction::predictions $candidates [prediction::read_fit $::prediction_fit]]
    set chosen [prediction::choose $predictions 10 2]
    list [lindex $chosen 0] [format %.4f [lindex $chosen 1]]
}

# devices of the cell
test prediction-devices "the committed cell gives its 15 devices in netlist order with type and fingers" -body {
    lmap device [prediction::devices blocks/strongarm/strongarm.spice] {
        lassign $device name drain gate source bulk type fingers
        list $name $gate $type $fingers
    }
} -result {{xtail CLK n 4} {xinp INP n 2} {xinq INN n 2} {xnlp xq n 2} {xnlq xp n 2} {xplp xq p 2} {xplq xp p 2} {xrsp CLK p 1} {xrsq CLK p 1} {xrsxp CLK p 1} {xrsxq CLK p 1} {xbufpp xp p 1} {xbufnp xp n 1} {xbufpq xq p 1} {xbufnq xq n 1}}

foreach {name message} {
    long      {prediction: xnlp in tests/cases/prediction_netlist_long.spice is not a finger of 1 um by 1 um}
    model     {prediction: strongarm in tests/cases/prediction_netlist_model.spice holds 'xtail tail CLK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 mult=4 m=4', which is not a 5 V kit finger}
    no_mult   {prediction: xrsp in tests/cases/prediction_netlist_no_mult.spice has no whole mult}
    no_subckt {prediction: tests/cases/prediction_netlist_no_subckt.spice has no subcircuit strongarm}
    ports     {prediction: strongarm in tests/cases/prediction_netlist_ports.spice has ports 'VDD VSS CLK INP INN OUTN OUTP', not 'VDD VSS CLK INP INN OUTP OUTN'}
    instance  {prediction: strongarm in tests/cases/prediction_netlist_instance.spice holds 'xbuffers xp xq OUTP OUTN VDD VSS buffers', which is not a 5 V kit finger}
    none      {tiqsize: cannot read tests/cases/prediction_netlist_none.spice}
} {
    test prediction-devices-$name "a netlist with the $name fault is refused" -body {
        prediction::devices tests/cases/prediction_netlist_$name.spice
    } -returnCodes error -result $message
}

test prediction-gate-subcircuit "every gate has its own source and parameter, and the device keeps mult and m" -body {
    set lines [prediction::gate_subcircuit [lrange [prediction::devices blocks/strongarm/strongarm.spice] 1 2] gates]
    join $lines \n
} -result {.subckt gates VDD VSS CLK INP INN OUTP OUTN params: gate_xinp=0 gate_xinq=0
vgate_xinp g_xinp INP dc {gate_xinp}
xinp p g_xinp tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 mult=2 m=2
vgate_xinq g_xinq INN dc {gate_xinq}
xinq q g_xinq tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 mult=2 m=2
.ends gates}

test prediction-renamed "the cell under another name keeps its devices" -body {
    set lines [prediction::renamed_cell blocks/strongarm/strongarm.spice strongarm_b]
    list [lindex $lines 0] [lindex $lines end] [llength $lines]
} -result {{.subckt strongarm_b VDD VSS CLK INP INN OUTP OUTN} {.ends strongarm_b} 17}

# the sum of squares against a hand calculation: two nfet terms of 8.2 / sqrt(2) and one pfet
# term of 0.5 x 12 give sqrt(67.24 + 36) = 10.1607 mV
test prediction-sigma-hand "two pair terms and one pfet term add as squares" -body {
    set devices {{xinp p INP tail VSS n 2} {xinq q INN tail VSS n 2} {xrsp p CLK VDD VDD p 1}}
    format %.4f [prediction::sigma $devices {xinp 1.0 xinq -1.0 xrsp 0.5} {n 8.2 p 12.0}]
} -result 10.1607

test prediction-sigma-missing "a device without a sensitivity fails" -body {
    prediction::sigma {{xinp p INP tail VSS n 2} {xinq q INN tail VSS n 2}} {xinp 1.0} {n 8.2 p 12.0}
} -returnCodes error -result {prediction: no sensitivity for xinq}

test prediction-sigma-extra "a sensitivity of a device that the cell does not hold fails" -body {
    prediction::sigma {{xinp p INP tail VSS n 2}} {xinp 1.0 xinr 0.1} {n 8.2 p 12.0}
} -returnCodes error -result {prediction: a sensitivity is given for xinr, which the cell does not hold}

foreach {name coefficients message} {
    no_p     {n 8.2}          {prediction: the fit gives no A for the pfet}
    zero     {n 0 p 12.0}     {prediction: the fit gives A = '0' for the nfet, not a number above 0}
    garbled  {n 8.2 p 12.0x}  {prediction: the fit gives A = '12.0x' for the pfet, not a number above 0}
} {
    test prediction-coefficients-$name "fit coefficients with the $name fault fail" -body {
        prediction::check_coefficients $coefficients
    } -returnCodes error -result $message
}

# the pick
test prediction-pick-over "ni = 2 just over 10 mV moves the pick to ni = 4, in either order of the candidates" -body {
    list [prediction_pick tests/cases/prediction_over_up.csv] [prediction_pick tests/cases/prediction_over_down.csv]
} -result {{4 8.1486} {4 8.1486}}

test prediction-pick-under "ni = 2 just under 10 mV is picked, in either order of the candidates" -body {
    list [prediction_pick tests/cases/prediction_under_up.csv] [prediction_pick tests/cases/prediction_under_down.csv]
} -result {{2 9.9990} {2 9.9990}}

test prediction-pick-over-value "the just-over candidate is over 10 mV by about 1 uV per mV" -body {
    set predictions [prediction::predictions [prediction::read_sensitivities tests/cases/prediction_over_up.csv] \
        [prediction::read_fit $prediction_fit]]
    lmap entry $predictions {format %.4f [lindex $entry 1]}
} -result {10.0010 8.1486}

test prediction-pick-unreached "no candidate within the target fails and names the target" -body {
    prediction_pick tests/cases/prediction_unreached.csv
} -returnCodes error -result {prediction: no candidate up to ni = 4 meets the target of 10 mV (the largest gives 11.597 mV)}

test prediction-pick-odd "a candidate off the pair unit fails" -body {
    prediction_pick tests/cases/prediction_odd.csv
} -returnCodes error -result {prediction: candidate ni = 3 is not a multiple of the pair unit 2}

foreach {name message} {
    missing  {prediction: tests/cases/prediction_missing.csv has no sensitivity for xplq at one of ni = 2 and ni = 4}
    garbled  {tiqsize: tests/cases/prediction_garbled.csv line 10: sensitivity '-0.48z' is not a number}
    twice    {prediction: tests/cases/prediction_twice.csv line 7: xinp is given twice at ni = 2}
    no_gate  {tiqsize: tests/cases/prediction_no_gate.csv has no gate column}
    none     {tiqsize: cannot read tests/cases/prediction_none.csv}
} {
    test prediction-sensitivities-$name "a sensitivities file with the $name fault fails" -body {
        prediction::read_sensitivities tests/cases/prediction_$name.csv
    } -returnCodes error -result $message
}

test prediction-sensitivities-round-trip "written sensitivities read back the same" -body {
    set candidates [prediction::read_sensitivities tests/cases/prediction_under_down.csv]
    file mkdir build/tests/prediction
    prediction::write_sensitivities build/tests/prediction/round_trip.csv $candidates
    set again [prediction::read_sensitivities build/tests/prediction/round_trip.csv]
    set coefficients {n 8.2 p 12.0}
    list [expr {[lsort [dict keys $again]] eq [lsort [dict keys $candidates]]}] \
        [expr {[dict get $again 4 devices] eq [dict get $candidates 4 devices]}] \
        [expr {[prediction::predictions $again $coefficients] eq [prediction::predictions $candidates $coefficients]}]
} -result {1 1 1}

# the model check, just past and just inside each limit
foreach {name pass rms slope} {
    rms_over   0 15.05 1.0000
    rms_under  1 14.95 1.0000
    slope_0.89 0 10.70 0.8900
    slope_0.91 1  8.57 0.9100
    slope_1.09 1  7.15 1.0900
    slope_1.11 0  8.58 1.1100
} {
    test prediction-model-check-$name "the model check of the $name samples gives pass $pass" -body {
        set check [prediction::model_check tests/cases/prediction_samples_$name.csv]
        list [dict get $check pass] [format %.2f [expr {100.0 * [dict get $check rms_ratio]}]] \
            [format %.4f [dict get $check slope]] [llength [dict get $check failures]]
    } -result [list $pass $rms $slope [expr {1 - $pass}]]
}

foreach {name message} {
    garbled    {tiqsize: tests/cases/prediction_samples_garbled.csv line 5: simulated_mv '1O.2' is not a number}
    seed_twice {prediction: tests/cases/prediction_samples_seed_twice.csv line 4: seed '1' is not a new whole number above 0}
    one        {prediction: tests/cases/prediction_samples_one.csv holds fewer than two samples}
    none       {tiqsize: cannot read tests/cases/prediction_samples_none.csv}
} {
    test prediction-model-check-file-$name "a samples file with the $name fault fails" -body {
        prediction::model_check tests/cases/prediction_samples_$name.csv
    } -returnCodes error -result $message
}

# the sample offset of made-up threshold shifts: 1 x (3 - 1) - 1 x (0 - 1) + 0.5 x (2 - 0) = 4 mV
test prediction-sample-offset "the predicted offset sums S times the shift from nominal" -body {
    prediction::sample_offset {xinp 1.0 xinq -1.0 xplp 0.5} {xinp 3.0 xinq 0.0 xplp 2.0} {xinp 1.0 xinq 1.0 xplp 0.0}
} -result 4.0

test prediction-sample-offset-missing "a device without a shift in the sample fails" -body {
    prediction::sample_offset {xinp 1.0 xinq -1.0} {xinp 3.0} {xinp 1.0 xinq 1.0}
} -returnCodes error -result {prediction: no threshold shift of xinq in a sample}

# logs of a search
proc prediction_log {name text} {
    set path build/tests/prediction/$name.log
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

test prediction-offsets-void "a cell whose search printed no offset fails" -body {
    prediction::offsets [prediction_log void "offset_mv_a = 1.5\nb: -80 mV does not set OUTN high at full swing\n"] {a b}
} -returnCodes error -result {prediction: build/tests/prediction/void.log gives no offset for b, so its search was void}

test prediction-offsets-garbled "a garbled value fails" -body {
    prediction::offsets [prediction_log garbled "offset_mv_a = 1.5e\n"] {a}
} -returnCodes error -result {prediction: build/tests/prediction/garbled.log gives offset_mv_a = '1.5e', not a number}

test prediction-offsets-twice "a value printed twice fails" -body {
    prediction::offsets [prediction_log twice "offset_mv_a = 1.5\noffset_mv_a = 1.6\n"] {a}
} -returnCodes error -result {prediction: build/tests/prediction/twice.log gives offset_mv_a twice}

# the command line
test prediction-cli-pick "pick from a sensitivities file prints every candidate and the choice" -body {
    lassign [prediction_cli {} pick --sensitivities tests/cases/prediction_over_down.csv --fit $prediction_fit] status output
    list $status [lrange [split $output \n] 0 3]
} -result {0 {{candidate ni = 2: 10.0010 mV, 8.2000 mV from the input pair} {candidate ni = 4: 8.1486 mV, 5.7983 mV from the input pair} {chosen_ni = 4} {predicted_mv = 8.1486}}}

foreach {name environment arguments message} {
    mode      {} {choose} {$prediction::usage}
    option    {} {pick --seed 3} {prediction: unknown argument --seed\n$prediction::usage}
    value     {} {pick --out} {prediction: --out needs a value\n$prediction::usage}
    jobs      {} {pick --jobs 0} {prediction: --jobs 0 is not a whole number above 0}
    no_fit    {} {pick --sensitivities tests/cases/prediction_over_up.csv} {prediction: --sensitivities takes --fit\n$prediction::usage}
    two_sizes {} {predict --sensitivities tests/cases/prediction_over_up.csv --fit tests/cases/pelgrom_exact.csv} {prediction: tests/cases/prediction_over_up.csv holds 2 sizes, not one}
    no_input  {} {predict} {prediction: predict takes --sensitivities and --fit\n$prediction::usage}
    netlist   {} {predict --netlist blocks/strongarm/strongarm.spice} {prediction: unknown argument --netlist\n$prediction::usage}
    post_args {} {post --out x} {prediction: post takes --schematic FILE\n$prediction::usage}
    post_none {} {post} {prediction: post takes --schematic FILE\n$prediction::usage}
    post_dir  {SIGNOFF_PROCESS=tt SIGNOFF_SEED= SIGNOFF_DIR=} {post --schematic blocks/strongarm/strongarm.spice} {prediction: SIGNOFF_DIR is not set}
    post_kit  {SIGNOFF_PROCESS=tt SIGNOFF_SEED= SIGNOFF_DIR=build/tests/prediction/post SIGNOFF_TEMP=27 SIGNOFF_VDD=3.3} {post --schematic tests/cases/pelgrom_netlist_thin.spice} {pelgrom: tests/cases/pelgrom_netlist_thin.spice holds xrsq, a sky130_fd_pr__pfet_01v8, which the fit does not cover}
} {
    test prediction-cli-$name "the command line refuses its $name case" -body {
        prediction_cli $environment {*}$arguments
    } -result [list 1 [subst $message]]
}

foreach {name environment} {
    sample  {SIGNOFF_PROCESS=tt SIGNOFF_SEED=7}
    corner  {SIGNOFF_PROCESS=ss SIGNOFF_SEED=}
} {
    test prediction-cli-post-$name "the post of a $name run prints no figure" -body {
        prediction_cli $environment post --schematic blocks/strongarm/strongarm.spice
    } -result {0 {prediction: made at tt without mismatch only}}
}

test prediction-pair-three "a cell with three devices on the inputs has no input pair to predict" -body {
    set devices [prediction::devices tests/cases/prediction_netlist_three_inputs.spice]
    set sensitivities [dict create]
    foreach device $devices {
        dict set sensitivities [lindex $device 0] 0.1
    }
    prediction::predictions [dict create 2 [dict create devices $devices sensitivities $sensitivities]] {n 8.2 p 12.0}
} -returnCodes error -result {prediction: the candidate ni = 2 has 3 devices on INP and INN, not two}

unset -nocomplain prediction_fit
