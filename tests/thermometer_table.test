package require tcltest
namespace import -force tcltest::*

source blocks/flash3/table.tcl

proc table_error {path} {
    list [catch {flash3::read_table $path} message] $message
}

test thermometer-generator "the fixture's first line names the script that copied it" -body {
    set channel [open tests/fixtures/thermometer_table.tsv r]
    gets $channel line
    close $channel
    string match "# written by tools/fixtures/thermometer_table.tcl *Table 2*" $line
} -result 1

test thermometer-rows "eight thermometer codes, codes 0 to 7 once each, three output bits" -body {
    set rows [flash3::read_table tests/fixtures/thermometer_table.tsv]
    set codes [lmap row $rows {dict get $row code}]
    set widths [lsort -unique [lmap row $rows {llength [dict get $row outputs]}]]
    set valid [lsort -unique [lmap row $rows {flash3::valid [dict get $row thermometer]}]]
    list [llength $rows] [lsort -integer $codes] $widths $valid
} -result {8 {0 1 2 3 4 5 6 7} 3 1}

test thermometer-seven-rows "a fixture with seven rows fails" -body {
    table_error tests/cases/thermometer_seven_rows.tsv
} -match glob -result {1 {*has 7 codes, not 8}}

test thermometer-bad-bit "an output bit that is not 0 or 1 fails" -body {
    table_error tests/cases/thermometer_bad_bit.tsv
} -match glob -result {1 {*line 7: output bit '2' is neither 0 nor 1}}

test thermometer-repeated-code "a repeated code fails" -body {
    table_error tests/cases/thermometer_repeated_code.tsv
} -match glob -result {1 {*'1110000' is level 4 but gives code 5}}

test thermometer-repeated-row "a row given twice fails as a repeated code" -body {
    table_error tests/cases/thermometer_repeated_row.tsv
} -match glob -result {1 {*repeats a code (0, 1, 2, 3, 4, 4, 6, 7)}}

test thermometer-bubble-row "a row that is not a thermometer code fails" -body {
    table_error tests/cases/thermometer_bubble.tsv
} -match glob -result {1 {*line 7: '1110100' is not a thermometer code}}

test thermometer-two-bits "a row with two output bits fails" -body {
    table_error tests/cases/thermometer_two_bits.tsv
} -match glob -result {1 {*line 5: 3 fields, not 4*}}

test thermometer-missing "a missing fixture fails" -body {
    table_error tests/cases/no_such_table.tsv
} -match glob -result {1 {*cannot read tests/cases/no_such_table.tsv}}

test thermometer-rom "ROM fingers of the fixture: one for every 1 in codes 1 to 7" -body {
    flash3::rom_devices [flash3::read_table tests/fixtures/thermometer_table.tsv]
} -result {{1 0} {2 1} {3 1} {3 0} {4 2} {5 2} {5 0} {6 2} {6 1} {7 2} {7 1} {7 0}}

test thermometer-comparators "c_k is the complement of t_k, listed from c1" -body {
    flash3::comparator_outputs 1111100
} -result {1 1 0 0 0 0 0}

test thermometer-bubbles "36 single-bubble words, none valid, each one bit from a valid code" -body {
    set words [flash3::bubble_words]
    set odd {}
    foreach word $words {
        set near 0
        for {set level 0} {$level <= 7} {incr level} {
            set code [string repeat 1 [expr {7 - $level}]][string repeat 0 $level]
            set distance 0
            foreach a [split $word ""] b [split $code ""] {
                incr distance [expr {$a ne $b}]
            }
            incr near [expr {$distance == 1}]
        }
        if {[flash3::valid $word] || $near == 0} {
            lappend odd $word
        }
    }
    list [llength $words] [llength [lsort -unique $words]] $odd
} -result {36 36 {}}
