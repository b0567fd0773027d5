package require tcltest
namespace import -force tcltest::*

source tests/strongarm_deck.tcl
source tools/tiqsize/prediction.tcl

set prediction_out build/tests/prediction_search
set prediction_netlist blocks/strongarm/strongarm.spice

proc prediction_run {name deck} {
    set folder [tiqsize::prepare_run $::prediction_out/$name $deck]
    tiqsize::run_all [list $folder] 1 {}
    return $folder
}

# the tool's search must be the offset bench's: at one seed both find the same offset to the last digit
test prediction-search-bench "one cell under the tool's search gives the offset bench's offset at seed 1" -body {
    set bench [dict get [strongarm_deck::figures [strongarm_deck::run search_bench benches/strongarm/offset.sp {} \
        $prediction_netlist 1 1]] offset_mv]
    set cells [list [list a $prediction_netlist]]
    set folder [prediction_run search_tool [prediction::sample_deck $cells 1]]
    set tool [dict get [prediction::sample_read $folder $cells] a offset]
    list [expr {abs($bench) > 1.0}] [expr {$tool == $bench}]
} -result {1 1}

# three cells on one transient, each with a source in series with one input gate: 30 mV on INP
# reads -30 mV, 50 mV on INN reads +50 mV, and 81 mV is past the range and voids that cell alone
test prediction-search-cells "cells that share a deck keep their own searches" -body {
    set devices [prediction::devices $prediction_netlist]
    set deck [prediction::search_deck "three cells" [prediction::corner_lines tt 27 3.3] \
        [prediction::gate_subcircuit $devices gates] \
        {{a {gates gate_xinp=30m}} {b {gates gate_xinq=50m}} {c {gates gate_xinp=81m}}} 10]
    set folder [prediction_run search_cells $deck]
    set log $folder/ngspice.log
    set values [prediction::log_values $log]
    list [expr {abs([dict get $values offset_mv_a] + 30) <= 0.16}] [expr {abs([dict get $values offset_mv_b] - 50) <= 0.16}] \
        [dict exists $values offset_mv_c] [string match "*c: -80 mV does not set OUTN high at full swing*" [tiqsize::read_text $log]] \
        [catch {prediction::offsets $log {a b c}} message] $message
} -result [list 1 1 0 1 1 "prediction: $prediction_out/search_cells/ngspice.log gives no offset for c, so its search was void"]

# sensitivities at the committed sizes from sources on the gates, against the same from the kit's
# own threshold parameter in a second deck, which catches a wrong sign or a factor of two
test prediction-search-sensitivities "gate-source sensitivities are exact on the input pair, mirrored, and within 10% of the threshold ones" -body {
    lassign [prediction::gate_run $prediction_netlist $prediction_out/gate] gate devices
    lassign [prediction::threshold_run $prediction_netlist $prediction_out/threshold] threshold
    tiqsize::run_all [list $gate $threshold] [expr {min(2, [tiqsize::cores])}] {}
    set by_gate [prediction::sensitivity_read $gate $devices]
    set by_threshold [prediction::sensitivity_read $threshold $devices]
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

unset -nocomplain prediction_out prediction_netlist
