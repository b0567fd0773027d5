package require tcltest
namespace import -force tcltest::*

source benches/flash3/ramp_table.tcl

# a run folder laid out as signoff sim leaves it, with each run's post.log copied from a case
# file under tests/cases, or no post.log where the case is empty
proc ramp_table_run {name runs} {
    set folder build/tests/ramp_table_$name
    file delete -force $folder
    foreach {run case} $runs {
        file mkdir $folder/spec/ramp/$run
        if {$case ne ""} {
            file copy tests/cases/$case.txt $folder/spec/ramp/$run/post.log
        }
    }
    return $folder
}

proc ramp_table_lines {folder args} {
    split [ramp_table::main [list $folder {*}$args]] \n
}

set ramp_table_recorded {
    tt ramp_table_run/tt
    ss_cold_low ramp_table_run/ss_cold_low
    tt_sample_9 ramp_table_run/tt_sample_9
    tt_sample_22 ramp_table_run/tt_sample_22
    tt_sample_25 ramp_table_run/tt_sample_25
}

# corners
test ramp-table-corner-row "the corner row of the recorded tt run" -body {
    lindex [ramp_table_lines [ramp_table_run recorded $ramp_table_recorded] tt] 2
} -result {| tt | 1.0498 | 1.2018 | 1.3635 | 1.5304 | 1.6837 | 1.8433 | 1.9991 | 159.0 | 0.050 | 0.037 | 0.949 | 0.06 | 0 | 0 |}

test ramp-table-corner-order "named runs keep their order, and without names the corners follow the fixed order" -body {
    set folder [ramp_table_run recorded $ramp_table_recorded]
    list [dict get [ramp_table::select $folder {ss_cold_low tt}] corners] \
        [dict get [ramp_table::select $folder {}] corners]
} -result {{ss_cold_low tt} {tt ss_cold_low}}

test ramp-table-note "a run with a note leaves T7 and the LSB empty and prints the note under the table" -body {
    set lines [ramp_table_lines [ramp_table_run note {tt ramp_table_run/tt ss_cold_low ramp_table_made/no_code7}]]
    list [lindex $lines 3] [lindex $lines 4] [lindex $lines 5]
} -result {{| ss_cold_low | 1.0500 | 1.2100 | 1.3700 | 1.5300 | 1.6900 | 1.8500 |  |  | 99.000 | 99.000 | 0.000 | 0.00 | 1 | 0 |} {} {Note for ss_cold_low: code 7 never settles up to 2.970 V.}}

# samples
test ramp-table-samples-recorded "the sample row of the three recorded samples" -body {
    lindex [ramp_table_lines [ramp_table_run recorded $ramp_table_recorded]] end
} -result {| tt | 3 | 0.163 | 22 | 0.113 | 25 | 0.948 | 22 | 0.07 | 9 | 0 | 0 | 3 |}

# sample 22 has the greater DNL and the lesser span, sample 25 the greater INL and window
test ramp-table-worst-forward "worst DNL, INL and window and least span with samples 22 and 25 as 1 and 2" -body {
    lindex [ramp_table_lines [ramp_table_run forward {
        tt_sample_1 ramp_table_run/tt_sample_22
        tt_sample_2 ramp_table_run/tt_sample_25
    }]] end
} -result {| tt | 2 | 0.163 | 1 | 0.113 | 2 | 0.948 | 1 | 0.07 | 2 | 0 | 0 | 2 |}

test ramp-table-worst-swapped "the same picks with the two samples swapped" -body {
    lindex [ramp_table_lines [ramp_table_run swapped {
        tt_sample_1 ramp_table_run/tt_sample_25
        tt_sample_2 ramp_table_run/tt_sample_22
    }]] end
} -result {| tt | 2 | 0.163 | 2 | 0.113 | 1 | 0.948 | 2 | 0.07 | 1 | 0 | 0 | 2 |}

test ramp-table-tie "equal samples give every pick to the lower sample number" -body {
    lindex [ramp_table_lines [ramp_table_run tie {
        tt_sample_7 ramp_table_run/tt_sample_22
        tt_sample_4 ramp_table_run/tt_sample_22
    }]] end
} -result {| tt | 2 | 0.163 | 4 | 0.098 | 4 | 0.948 | 4 | 0.06 | 4 | 0 | 0 | 2 |}

test ramp-table-numeric-order "samples sort by number within each group, and a tie of 9 and 10 goes to 9" -body {
    set folder [ramp_table_run numeric {
        tt_vdd_5.0_sample_1 ramp_table_run/tt_sample_25
        tt_sample_10 ramp_table_run/tt_sample_22
        tt_sample_9 ramp_table_run/tt_sample_22
        tt_sample_2 ramp_table_run/tt_sample_9
    }]
    list [dict get [ramp_table::select $folder {}] samples] [lindex [ramp_table_lines $folder] 2]
} -result {{tt_sample_2 tt_sample_9 tt_sample_10 tt_vdd_5.0_sample_1} {| tt | 3 | 0.163 | 9 | 0.098 | 9 | 0.948 | 9 | 0.07 | 2 | 0 | 0 | 3 |}}

test ramp-table-sample-note "a sample with a note is the worst DNL, fails the DNL count and has its note printed" -body {
    lrange [ramp_table_lines [ramp_table_run sample_note {
        tt_sample_1 ramp_table_run/tt_sample_22
        tt_sample_2 ramp_table_made/no_code7
    }]] 2 end
} -result {{| tt | 2 | 99.000 | 2 | 99.000 | 2 | 0.000 | 2 | 0.06 | 1 | 1 | 0 | 1 |} {} {Note for tt_sample_2: code 7 never settles up to 2.970 V.}}

# failures
test ramp-table-absent-run "a named run that the folder does not hold fails" -body {
    ramp_table::main [list [ramp_table_run recorded $ramp_table_recorded] tt ss_hot_low]
} -returnCodes error -match glob -result {ramp_table: run ss_hot_low is not in */spec/ramp}

test ramp-table-no-ramp "a folder without spec/ramp fails" -body {
    file delete -force build/tests/ramp_table_empty
    file mkdir build/tests/ramp_table_empty
    ramp_table::main build/tests/ramp_table_empty
} -returnCodes error -result {ramp_table: build/tests/ramp_table_empty/spec/ramp is not a folder}

test ramp-table-no-post-log "a run folder without post.log fails with the run named" -body {
    ramp_table::main [ramp_table_run no_log {tt ""}]
} -returnCodes error -match glob -result {ramp_table: run tt has no post.log (*/spec/ramp/tt/post.log)}

test ramp-table-no-dnl "a corner without dnl_lsb fails with the run named" -body {
    ramp_table::main [ramp_table_run no_dnl {tt ramp_table_made/no_dnl}]
} -returnCodes error -match glob -result {ramp_table: run tt: */spec/ramp/tt/post.log has no dnl_lsb}

test ramp-table-sample-no-dnl "a sample without dnl_lsb fails with the run named" -body {
    ramp_table::main [ramp_table_run sample_no_dnl {tt_sample_1 ramp_table_run/tt_sample_9 tt_sample_2 ramp_table_made/no_dnl}]
} -returnCodes error -match glob -result {ramp_table: run tt_sample_2: */spec/ramp/tt_sample_2/post.log has no dnl_lsb}

test ramp-table-unparsed "a line that is neither a figure nor a note fails with its file and line" -body {
    ramp_table::main [ramp_table_run unparsed {tt ramp_table_made/unparsed_line}]
} -returnCodes error -match glob -result {ramp_table: */spec/ramp/tt/post.log line 7 is not 'name = number' or a note: ramp_figures: cannot read *}

test ramp-table-not-number "a figure that is not a number fails with its file and line" -body {
    ramp_table::main [ramp_table_run not_number {tt ramp_table_made/not_number}]
} -returnCodes error -match glob -result {ramp_table: */spec/ramp/tt/post.log line 3: dnl_lsb 'nan' is not a number}

test ramp-table-fractional-count "a count of missing codes that is not whole fails with its file and line" -body {
    ramp_table::main [ramp_table_run fractional_count {tt ramp_table_made/fractional_count}]
} -returnCodes error -match glob -result {ramp_table: */spec/ramp/tt/post.log line 1: missing_codes '1.5' is not a whole count}

test ramp-table-exponent "a figure in exponent form is read" -body {
    lindex [ramp_table_lines [ramp_table_run exponent {tt ramp_table_made/exponent}]] 2
} -result {| tt | 1.0498 | 1.2018 | 1.3635 | 1.5304 | 1.6837 | 1.8433 | 1.9991 | 159.0 | 0.050 | 0.037 | 0.949 | 0.00 | 0 | 0 |}

test ramp-table-script-error "the script prints an error on stderr and exits with 1" -body {
    set folder [ramp_table_run recorded $ramp_table_recorded]
    set status 0
    if {[catch {exec [info nameofexecutable] benches/flash3/ramp_table.tcl $folder ss_hot_low 2>@1} message options]} {
        set status [lindex [dict get $options -errorcode] 2]
    }
    list $status $message
} -match glob -result {1 {ramp_table: run ss_hot_low is not in */spec/ramp*}}
