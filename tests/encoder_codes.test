package require tcltest
namespace import -force tcltest::*

source benches/flash3/encoder_codes.tcl

# encoder_tt.dat is a recorded run, made by
# signoff sim signoff/flash3.toml encoder --corner tt --schematic --out build/enc
set encoder_recorded tests/cases/encoder_tt.dat
set encoder_table [flash3::read_table tests/fixtures/thermometer_table.tsv]

proc encoder_figures {path} {
    encoder_codes::figures [encoder_codes::read_data $path] $::encoder_table
}

# edited cases are written into build/tests/ at run time from the recorded run.
# An edit is {word column value}, or {word} alone to drop that row.
proc encoder_case {name edits} {
    set lines [split [string trimright [bench_files::read_text encoder_codes $::encoder_recorded]] \n]
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    set rows [dict create]
    foreach line [lrange $lines 1 end] {
        set fields [regexp -all -inline {\S+} $line]
        dict set rows [expr {round([lindex $fields 0])}] $fields
    }
    foreach edit $edits {
        lassign $edit word column value
        if {$column eq ""} {
            dict unset rows $word
            continue
        }
        set index [lsearch -exact $header $column]
        dict set rows $word [lreplace [dict get $rows $word] $index $index $value]
    }

    file mkdir build/tests
    set path build/tests/encoder_$name.dat
    set channel [open $path w]
    puts $channel " [join $header {  }]"
    foreach fields [dict values $rows] {
        puts $channel " [join $fields {  }]"
    }
    close $channel
    return $path
}

# script run as signoff runs it, with stdout and stderr kept apart
proc encoder_script {args} {
    file mkdir build/tests
    set output build/tests/encoder_codes.stdout
    set errors build/tests/encoder_codes.stderr
    set status 0
    if {[catch {exec [info nameofexecutable] benches/flash3/encoder_codes.tcl {*}$args > $output 2> $errors} message options]} {
        lassign [dict get $options -errorcode] kind process status
        if {$kind ne "CHILDSTATUS"} {
            return -options $options $message
        }
    }
    list $status [string trim [bench_files::read_text encoder_codes $output]] [string trim [bench_files::read_text encoder_codes $errors]]
}

# recorded run
test encoder-codes-recorded "the recorded tt run decodes every valid code to its level" -body {
    set figures [encoder_figures $encoder_recorded]
    list [lmap level {0 1 2 3 4 5 6 7} {dict get $figures code_$level}] [dict get $figures code_errors]
} -result {{0 1 2 3 4 5 6 7} 0}

test encoder-codes-bubbles "the recorded run gives a figure for each of the 36 single-bubble words" -body {
    set figures [encoder_figures $encoder_recorded]
    set names [dict keys [dict filter $figures key bubble_*]]
    list [llength $names] [expr {$names eq [lmap word [flash3::bubble_words] {string cat bubble_ $word}]}]
} -result {36 1}

test encoder-codes-bitline "the worst low bit line is b0 at word 1, 7.838027733e-02 V in the file" -body {
    expr {[dict get [encoder_figures $encoder_recorded] bitline_low_v] == 7.838027733e-02}
} -result 1

# word 126 draws more (5.478352296e-05 A) but is a bubble word, so it must not count
test encoder-codes-current "the ROM current is the idd of word 127, the largest of the valid codes" -body {
    expr {abs([dict get [encoder_figures $encoder_recorded] rom_current_ua] - 54.78352269) < 1e-9}
} -result 1

test encoder-codes-report "the recorded run prints 48 figures, each as name = number" -body {
    set lines [split [encoder_codes::report [encoder_figures $encoder_recorded]] \n]
    list [llength $lines] [llength [lsearch -all -not -regexp $lines {^[a-z0-9_]+ = [-+0-9.e]+$}]] \
        [lsearch -inline $lines bitline_low_v*] [lsearch -inline $lines rom_current_ua*]
} -result {48 0 {bitline_low_v = 0.0783803} {rom_current_ua = 54.7835}}

# file format
test encoder-codes-no-column "a file without the b1 column fails and names it" -body {
    encoder_codes::read_data tests/cases/encoder_no_b1.dat
} -returnCodes error -result {encoder_codes: tests/cases/encoder_no_b1.dat line 1: no b1 column (header is 'v-sweep d2 d1 d0 b2 b0 idd supply')}

test encoder-codes-text-field "a row with a word in place of a number fails and names the line" -body {
    encoder_codes::read_data tests/cases/encoder_nan_field.dat
} -returnCodes error -result {encoder_codes: tests/cases/encoder_nan_field.dat line 4: 'nan' is not a number}

test encoder-codes-short-row "a row one field short fails and names the line" -body {
    encoder_codes::read_data tests/cases/encoder_short_row.dat
} -returnCodes error -result {encoder_codes: tests/cases/encoder_short_row.dat line 4 has 8 fields, not 9: 2.000000000e+00  1.381417517e-08  3.299999937e+00  1.381417517e-08  3.299999178e+00  7.838027733e-02  3.299999178e+00  1.826126366e-05}

test encoder-codes-probe-column "a column named by its probe rather than its vector fails" -setup {
    file mkdir build/tests
    set channel [open build/tests/encoder_probe_column.dat w]
    puts $channel " v-sweep  v(d2)  d1  d0  b2  b1  b0  idd  supply"
    close $channel
} -body {
    encoder_codes::read_data build/tests/encoder_probe_column.dat
} -returnCodes error -result {encoder_codes: build/tests/encoder_probe_column.dat line 1: unexpected column 'v(d2)'}

test encoder-codes-empty "an empty file fails" -body {
    encoder_codes::read_data tests/cases/encoder_empty.dat
} -returnCodes error -result {encoder_codes: tests/cases/encoder_empty.dat is empty}

test encoder-codes-no-file "a missing data file fails" -body {
    encoder_codes::read_data tests/cases/encoder_no_such.dat
} -returnCodes error -result {encoder_codes: cannot read tests/cases/encoder_no_such.dat}

test encoder-codes-fractional-word "a word off a whole number by more than 1e-6 fails" -body {
    encoder_codes::read_data [encoder_case fractional_word {{3 v-sweep 3.00001}}]
} -returnCodes error -result {encoder_codes: build/tests/encoder_fractional_word.dat line 5: word 3.00001 is not a whole number from 0 to 127}

test encoder-codes-word-range "a word above 127 fails" -body {
    encoder_codes::read_data [encoder_case word_range {{127 v-sweep 128}}]
} -returnCodes error -result {encoder_codes: build/tests/encoder_word_range.dat line 129: word 128 is not a whole number from 0 to 127}

test encoder-codes-repeated-word "a word given twice fails" -body {
    encoder_codes::read_data [encoder_case repeated_word {{3 v-sweep 2.0000001}}]
} -returnCodes error -result {encoder_codes: build/tests/encoder_repeated_word.dat line 5: word 2 repeats line 4}

test encoder-codes-missing-word "a file without one of the 44 needed words fails" -body {
    encoder_figures [encoder_case missing_word {{5}}]
} -returnCodes error -result {encoder_codes: build/tests/encoder_missing_word.dat has no row for word 5 (thermometer 1111010)}

test encoder-codes-unused-word "a word that no figure needs may be absent" -body {
    dict get [encoder_figures [encoder_case unused_word {{100}}]] code_errors
} -result 0

# decision at half the supply
test encoder-codes-above-half "an output 0.1 mV above half the supply is a 1" -body {
    encoder_codes::bit 1.6501 3.3
} -result 1

test encoder-codes-below-half "an output 0.1 mV below half the supply is a 0" -body {
    encoder_codes::bit 1.6499 3.3
} -result 0

test encoder-codes-at-half "an output at half the supply fails" -body {
    encoder_codes::bit 1.65 3.3
} -returnCodes error -result {1.65 V is within 1 uV of half the 3.3 V supply}

test encoder-codes-near-half "D0 at 1.6501 V keeps code 1, at 1.6499 V turns code 3 into 2" -body {
    set figures [encoder_figures [encoder_case near_half {{1 d0 1.6501} {7 d0 1.6499}}]]
    list [dict get $figures code_1] [dict get $figures code_3] [dict get $figures code_errors] \
        [format %.6g [dict get $figures output_margin_v]]
} -result {1 2 1 0.0001}

test encoder-codes-undecided "a needed output at half the supply fails and names the line" -body {
    encoder_figures [encoder_case undecided {{1 d0 1.65}}]
} -returnCodes error -result {encoder_codes: build/tests/encoder_undecided.dat line 3: d0 is undecided, 1.65 V is within 1 uV of half the 3.300000000e+00 V supply}

# wrong code and worst cases
test encoder-codes-wrong-code "word 7 giving code 2 counts one code error" -body {
    set figures [encoder_figures [encoder_case wrong_code {{7 d0 1.381417517e-08}}]]
    list [dict get $figures code_3] [dict get $figures code_errors]
} -result {2 1}

test encoder-codes-worst "the worst low level, current and margin win whether word 1 or word 3 holds them" -body {
    set first [encoder_figures [encoder_case worst_first {
        {1 b0 0.9} {1 idd 9.0e-05} {1 d0 1.68}
        {3 b1 0.8} {3 idd 8.0e-05} {3 d1 1.70}
    }]]
    set second [encoder_figures [encoder_case worst_second {
        {1 b0 0.8} {1 idd 8.0e-05} {1 d0 1.70}
        {3 b1 0.9} {3 idd 9.0e-05} {3 d1 1.68}
    }]]
    lmap figures [list $first $second] {
        lmap name {bitline_low_v rom_current_ua output_margin_v} {format %.6g [dict get $figures $name]}
    }
} -result {{0.9 90 0.03} {0.9 90 0.03}}

# script
test encoder-codes-script "the script prints the figures of a file named on the command line" -body {
    lassign [encoder_script $encoder_recorded] status output errors
    list $status [lindex [split $output \n] 3] [lindex [split $output \n] end] $errors
} -result {0 {code_3 = 3} {output_margin_v = 1.65} {}}

test encoder-codes-script-signoff-dir "without an argument the script reads encoder.dat in SIGNOFF_DIR" -setup {
    file mkdir build/tests/encoder_run
    file copy -force $encoder_recorded build/tests/encoder_run/encoder.dat
    set saved [array get env SIGNOFF_DIR]
    set env(SIGNOFF_DIR) build/tests/encoder_run
} -body {
    lassign [encoder_script] status output errors
    list $status [llength [split $output \n]] $errors
} -cleanup {
    unset env(SIGNOFF_DIR)
    array set env $saved
} -result {0 48 {}}

test encoder-codes-script-no-input "without an argument or SIGNOFF_DIR the script exits 1" -setup {
    set saved [array get env SIGNOFF_DIR]
    unset -nocomplain env(SIGNOFF_DIR)
} -body {
    encoder_script
} -cleanup {
    array set env $saved
} -result {1 {} {encoder_codes: no data file given and SIGNOFF_DIR is not set}}

test encoder-codes-script-fails "a bad file exits 1 with the message on stderr and no figures" -body {
    encoder_script [encoder_case script_missing_word {{5}}]
} -result {1 {} {encoder_codes: build/tests/encoder_script_missing_word.dat has no row for word 5 (thermometer 1111010)}}
