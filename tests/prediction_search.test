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

unset -nocomplain prediction_out prediction_netlist
