package require tcltest
namespace import -force tcltest::*

source benches/flash3/encoder_table.tcl

# a one-corner run folder laid out as signoff sim leaves it, from the recorded extracted tt run
proc encoder_table_run {} {
    set folder build/tests/encoder_table_run
    file delete -force $folder
    file mkdir $folder/spec/encoder/tt
    file copy tests/cases/encoder_tt_extracted.dat $folder/spec/encoder/tt/encoder.dat
    return $folder
}

test encoder-table-neighbours "a bubble word lists the valid codes one bit away, in both directions" -body {
    list [encoder_table::neighbours 1111101] [encoder_table::neighbours 0000001] [encoder_table::neighbours 1110101]
} -result {{0 2} 7 {}}

test encoder-table-summary "the summary row of the recorded tt run" -body {
    set figures [encoder_table::read_run [encoder_table_run] tt]
    lindex [split [encoder_table::summary $figures tt] \n] 2
} -result {| tt | 01234567 | 0 | 0.0827 | 54.2 | 1.650 |}

test encoder-table-bubbles "36 bubble rows under a header and a rule" -body {
    set figures [encoder_table::read_run [encoder_table_run] tt]
    llength [split [encoder_table::bubbles $figures tt] \n]
} -result 38

test encoder-table-missing-corner "a corner that the run does not hold fails" -body {
    encoder_table::read_run [encoder_table_run] {tt ss_cold_low}
} -returnCodes error -match glob -result {*cannot read*ss_cold_low/encoder.dat}
