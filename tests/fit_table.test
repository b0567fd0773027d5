package require tcltest
namespace import -force tcltest::*

source blocks/tiq/fit.tcl
source tools/fit_table/fit_table.tcl

proc fit_case {name} {
    fit_table::parse [fit_table::read_file tests/cases/$name]
}

proc fit_names {} {
    lmap pair $tiq::fit_ratios { string cat vm_ [join $pair _] }
}

test fit-parse "a sweep of two corners is read whole" -body {
    set figures [fit_case fit_schematic.txt]
    list [dict keys $figures] [dict size [dict get $figures tt]] [dict get $figures tt vm_1_24]
} -result {{tt ff_cold_high} 9 0.94424}

test fit-parse-op-gap "the op gap and the verdict of its row are passed over" -body {
    set figures [fit_case fit_op_gap.txt]
    list [dict keys $figures] [dict size [dict get $figures tt]] [dict get $figures tt vm_1_24]
} -result {tt 9 0.94443}

test fit-parse-op-gap-garbled "a garbled op gap fails though the table leaves it out" -body {
    fit_case fit_op_gap_garbled.txt
} -returnCodes error -result {fit_table: unparsed figure 'op_gap_mv=1.58e-O6' at tt}

test fit-garbled "a value that is not a number fails" -body {
    fit_case fit_garbled.txt
} -returnCodes error -result {fit_table: unparsed figure 'vm_1_12=1.0O62' at tt}

test fit-stray "a line that is not a figure line fails" -body {
    fit_case fit_stray_line.txt
} -returnCodes error -result {fit_table: unparsed line: ERROR: run voided at tt}

test fit-empty "output with no figures fails" -body {
    fit_table::parse "Not a sign-off. Schematic of tiq\n"
} -returnCodes error -result {fit_table: no fit figures found}

test fit-missing-file "a missing output file fails" -body {
    fit_table::read_file tests/cases/no_such_file.txt
} -returnCodes error -result {fit_table: cannot read tests/cases/no_such_file.txt}

test fit-missing-ratio "a run without one of the nine inverters fails" -body {
    set schematic [fit_case fit_schematic.txt]
    fit_table::rows $schematic [fit_case fit_missing_ratio.txt] {tt} [fit_names]
} -returnCodes error -result {fit_table: the extracted run has no vm_1_12 at tt}

test fit-missing-corner "a corner that was not run fails" -body {
    set schematic [fit_case fit_schematic.txt]
    fit_table::rows $schematic $schematic {ss_cold_low} [fit_names]
} -returnCodes error -result {fit_table: the schematic run has no corner ss_cold_low}

test fit-shift-sense "the shift is extracted less schematic, in mV" -body {
    set rows [fit_table::rows [fit_case fit_schematic.txt] [fit_case fit_extracted.txt] {tt} {vm_1_24}]
    format %.2f [lindex $rows 0 4]
} -result 3.00

test fit-largest "the largest shift in size wins, in either order" -body {
    set up {{a tt 1 1.003 3.0} {b tt 1 0.993 -7.0}}
    set down [lreverse $up]
    list [lindex [fit_table::largest $up] 0] [lindex [fit_table::largest $down] 0]
} -result {b b}

test fit-table "the table names the largest shift of both corners" -body {
    set rows [fit_table::rows [fit_case fit_schematic.txt] [fit_case fit_extracted.txt] {tt ff_cold_high} [fit_names]]
    lindex [split [fit_table::markdown $rows {tt ff_cold_high} [fit_names]] \n] end
} -result {Largest shift: -7.00 mV (vm_24_1 at ff_cold_high).}
