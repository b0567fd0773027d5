package require tcltest
namespace import -force tcltest::*

source tools/views/mc500.tcl

# a copy of a case folder under build/tests, with each post.txt renamed post.log as signoff names it
proc mc500_folder {name {as ""}} {
    set folder build/tests/mc500_[expr {$as eq "" ? $name : $as}]
    file delete -force $folder
    file mkdir build/tests
    file copy tests/cases/mc500_$name $folder
    foreach path [glob -nocomplain -directory $folder */spec/ramp/*/post.txt] {
        file rename $path [file join [file dirname $path] post.log]
    }
    return $folder
}

proc mc500_read {path} {
    set channel [open $path r]
    fconfigure $channel -encoding utf-8
    set text [read $channel]
    close $channel
    return $text
}

proc mc500_edit {path from to} {
    set text [mc500_read $path]
    if {[string first $from $text] < 0} {
        error "$path holds no '$from'"
    }
    set channel [open $path w]
    fconfigure $channel -encoding utf-8 -translation lf
    puts -nonewline $channel [string map [list $from $to] $text]
    close $channel
}

# report lines of a Monte Carlo folder, with the hand-written fit-inverter samples
proc mc500_lines {folder} {
    mc500::write $folder tests/cases/mismatch_extracted $folder.out
    split [mc500_read $folder.out/flash3_mc500.md] \n
}

# the lines of a report from the first that starts with prefix, count lines long
proc mc500_part {lines prefix count} {
    set index [lsearch -glob $lines "$prefix*"]
    if {$index < 0} {
        error "no line starts with '$prefix'"
    }
    lrange $lines $index [expr {$index + $count - 1}]
}

# exit status and output of the script, without the line that exec adds on a failure
proc mc500_exit {args} {
    set status 0
    if {[catch {exec [info nameofexecutable] tools/views/mc500.tcl {*}$args 2>@1} message options]} {
        set status [lindex [dict get $options -errorcode] 2]
        regsub {\nchild process exited abnormally$} $message "" message
    }
    list $status $message
}

# prediction
test mc500-predict-hand "An = Ap = 5 mV um, Np = Nn = 1 and x = 1 give sqrt(0.25 * 25 + 0.25 * 25) = 3.536 mV" -body {
    format %.3f [mc500::predict 1.0 5.0 5.0 1 1]
} -result 3.536

test mc500-predict-split "An = 1 and Ap = 7 give the same sigma at r = 1, because only r An^2 + Ap^2 = 50 counts" -body {
    format %.3f [mc500::predict 1.0 1.0 7.0 1 1]
} -result 3.536

test mc500-fit-recovers "sigmas made from An = 5, Ap = 7 and r = 3 give sqrt(3 * 25 + 49) = 11.136 mV um" -body {
    set points [lmap pair $tiqsize::fit_pairs {
        lassign $pair np nn
        list $np $nn [mc500::predict 3.0 5.0 7.0 $np $nn]
    }]
    format %.3f [mc500::pelgrom_fit 3.0 $points]
} -result 11.136

test mc500-fit-equal-split "11.136 mV um at r = 3 is An = Ap = 5.568 mV um" -body {
    format %.3f [mc500::equal_split 3.0 [expr {sqrt(124.0)}]]
} -result 5.568

test mc500-fit-no-spread "fit inverters without spread fail" -body {
    mc500::pelgrom_fit 3.0 {{1 1 0.0} {3 1 0.0}}
} -returnCodes error -result {mc500: the fit inverters have no threshold spread}

test mc500-agreement-limit "ratios just past 30% either way are outside, ratios just inside are not" -body {
    lmap ratio {1.31 1.29 0.69 0.71} {mc500::outside $ratio}
} -result {1 0 1 0}

test mc500-prediction-table "the comparator rows against the hand-written fit-inverter samples" -body {
    mc500_part [mc500_lines [mc500_folder yield_at]] "| Comparator |" 9
} -result {{| Comparator | Np:Nn | Predicted σ (mV) | Monte Carlo σ(T_k) (mV) | Monte Carlo / predicted | Within 30% |} |---|---|---|---|---|---| {| 1 | 1:8 | 0.78 | 3.03 | 3.90 | no |} {| 2 | 3:8 | 0.69 | 3.03 | 4.37 | no |} {| 3 | 10:11 | 0.52 | 3.03 | 5.86 | no |} {| 4 | 2:1 | 1.47 | 6.06 | 4.13 | no |} {| 5 | 4:1 | 1.24 | 6.06 | 4.88 | no |} {| 6 | 17:2 | 0.71 | 3.03 | 4.29 | no |} {| 7 | 20:1 | 0.75 | 3.03 | 4.04 | no |}}

test mc500-prediction-outside "every comparator outside 30% is listed and given a line of its own" -body {
    set lines [mc500_lines [mc500_folder yield_at]]
    list [lindex [mc500_part $lines "Outside 30%" 1] 0] [llength [lsearch -all -glob $lines "- Comparator *"]]
} -result {{Outside 30%: comparators 1, 2, 3, 4, 5, 6, 7.} 7}

test mc500-prediction-missing-mismatch "a fit-inverter folder without samples fails" -body {
    file delete -force build/tests/mc500_no_fit
    file mkdir build/tests/mc500_no_fit/spec/fit
    mc500::write [mc500_folder yield_at] build/tests/mc500_no_fit build/tests/mc500_no_fit.out
} -returnCodes error -result {mismatch_table: no tt sample runs of fit under build/tests/mc500_no_fit}

# yield
test mc500-yield-under "8 of 9 samples within the DNL limit are 88.9%, short of 90%" -body {
    set lines [mc500_lines [mc500_folder yield_under]]
    list [lindex [mc500_part $lines "| 2, DNL" 1] 0] [lindex [mc500_part $lines "Row 2 asks" 1] 0]
} -result {{| 2, DNL | at most 0.5 LSB | 8 | 88.9 |} {Row 2 asks that 90% of the samples meet it. 8 of 9 samples (88.9%) do, so row 2 is not met at tt.}}

test mc500-yield-at "9 of 10 samples within the DNL limit are 90.0%, which meets 90%" -body {
    set lines [mc500_lines [mc500_folder yield_at]]
    list [lindex [mc500_part $lines "| 2, DNL" 1] 0] [lindex [mc500_part $lines "Row 2 asks" 1] 0]
} -result {{| 2, DNL | at most 0.5 LSB | 9 | 90.0 |} {Row 2 asks that 90% of the samples meet it. 9 of 10 samples (90.0%) do, so row 2 is met at tt.}}

test mc500-yield-rows "each row loses only its sample just past the limit, and a sample on every limit passes" -body {
    mc500_part [mc500_lines [mc500_folder yield_at]] "| Row |" 9
} -result {{| Row | Limit | Samples within | Yield (%) |} |---|---|---|---| {| 1, missing codes | at most 0 codes | 9 | 90.0 |} {| 1, reversals | at most 0 steps | 9 | 90.0 |} {| 2, DNL | at most 0.5 LSB | 9 | 90.0 |} {| 3, INL | at most 0.5 LSB | 9 | 90.0 |} {| 4, span | at least 0.5 V | 9 | 90.0 |} {| goal, window | at most 0.5 mV | 9 | 90.0 |} {| all rows |  | 4 | 40.0 |}}

test mc500-limits "limits come from the spec rows and the window goal" -body {
    mc500::read_limits
} -result {missing_codes {{1, missing codes} most 0 codes} code_reversals {{1, reversals} most 0 steps} dnl_lsb {{2, DNL} most 0.5 LSB} inl_lsb {{3, INL} most 0.5 LSB} span_v {{4, span} least 0.5 V} window_mv {{goal, window} most 0.5 mV}}

# a copy of the flash3 configuration whose include names a copy of the limits
proc mc500_config {name} {
    set folder build/tests/mc500_config_$name
    file delete -force $folder
    file mkdir $folder
    file copy signoff/flash3.toml signoff/flash3.limits.toml $folder
    mc500_edit $folder/flash3.toml {include = "signoff/flash3.limits.toml"} "include = \"$folder/flash3.limits.toml\""
    return $folder
}

proc mc500_limits_of {folder} {
    set saved $mc500::config_file
    set mc500::config_file $folder/flash3.toml
    try {
        mc500::read_limits
    } finally {
        set mc500::config_file $saved
    }
}

test mc500-limits-wrong-figure "a row that reads another figure fails with its file and line" -body {
    set folder [mc500_config wrong_figure]
    mc500_edit $folder/flash3.limits.toml "figure = \"ramp.dnl_lsb\"\nmax = 0.5\nsamples = 40" "figure = \"ramp.inl_lsb\"\nmax = 0.5\nsamples = 40"
    mc500_limits_of $folder
} -returnCodes error -result {mc500: build/tests/mc500_config_wrong_figure/flash3.limits.toml line 79: row dnl_mismatch reads ramp.inl_lsb, not ramp.dnl_lsb}

test mc500-limits-two-rows "two rows of one name fail" -body {
    set folder [mc500_config two_rows]
    mc500_edit $folder/flash3.limits.toml {name = "span_5v"} {name = "span"}
    mc500_limits_of $folder
} -returnCodes error -result {mc500: build/tests/mc500_config_two_rows/flash3.toml and its includes hold 2 [[spec]] tables with name = "span", not one}

test mc500-limits-no-bound "a row without max or min fails" -body {
    set folder [mc500_config no_bound]
    mc500_edit $folder/flash3.limits.toml "figure = \"ramp.span_v\"\nmin = 0.5\nunit = \"V\"\nabout = \"Row 4" "figure = \"ramp.span_v\"\nunit = \"V\"\nabout = \"Row 4"
    mc500_limits_of $folder
} -returnCodes error -result {mc500: build/tests/mc500_config_no_bound/flash3.limits.toml line 94 has 0 bounds, not one max or min}

test mc500-config-strings "a # inside a string stays, and an array may run over several lines" -body {
    file mkdir build/tests
    set channel [open build/tests/mc500_config.toml w]
    puts $channel "# first\n\[\[spec\]\]\nname = \"a # b\" # note\nlist = \[\n  \"x\",\n  \"y\"\n\]\nmax = 1"
    close $channel
    lmap table [mc500::read_config build/tests/mc500_config.toml] {dict remove $table path}
} -result {{kind spec line 2 name {a # b} list {[ "x", "y" ]} max 1}}

# worst samples
test mc500-worst-forward "sample 1 has the larger DNL and window, sample 2 the larger INL and the smaller span" -body {
    lrange [mc500_part [mc500_lines [mc500_folder worst]] "| Figure |" 6] 2 end
} -result {{| Largest DNL (LSB) | 0.300 | 1 |} {| Largest INL (LSB) | 0.150 | 2 |} {| Widest window (mV) | 0.200 | 1 |} {| Least span (V) | 0.900 | 2 |}}

test mc500-worst-reverse "with the two samples swapped, every pick moves to the other sample" -body {
    set folder [mc500_folder worst worst_reverse]
    set base $folder/tt/spec/ramp
    file rename $base/tt_vdd_3.3_sample_1 $base/swap
    file rename $base/tt_vdd_3.3_sample_2 $base/tt_vdd_3.3_sample_1
    file rename $base/swap $base/tt_vdd_3.3_sample_2
    lrange [mc500_part [mc500_lines $folder] "| Figure |" 6] 2 end
} -result {{| Largest DNL (LSB) | 0.300 | 2 |} {| Largest INL (LSB) | 0.150 | 1 |} {| Widest window (mV) | 0.200 | 2 |} {| Least span (V) | 0.900 | 1 |}}

test mc500-worst-tie "two equal samples give every pick to the lower number" -body {
    set folder [mc500_folder worst worst_tie]
    set base $folder/tt/spec/ramp
    file copy -force $base/tt_vdd_3.3_sample_2/post.log $base/tt_vdd_3.3_sample_1/post.log
    lmap line [lrange [mc500_part [mc500_lines $folder] "| Figure |" 6] 2 end] {lindex [split $line |] end-1}
} -result {{ 1 } { 1 } { 1 } { 1 }}

# transitions
test mc500-transitions "T1 to T3, T6 and T7 spread by 3.03 mV and T4 and T5 by 6.06 mV over the ten samples" -body {
    mc500_part [mc500_lines [mc500_folder yield_at]] "| Transition |" 9
} -result {{| Transition | Samples | Mean (V) | σ (mV) |} |---|---|---|---| {| T1 | 10 | 1.0500 | 3.03 |} {| T2 | 10 | 1.2083 | 3.03 |} {| T3 | 10 | 1.3667 | 3.03 |} {| T4 | 10 | 1.5250 | 6.06 |} {| T5 | 10 | 1.6833 | 6.06 |} {| T6 | 10 | 1.8417 | 3.03 |} {| T7 | 10 | 2.0000 | 3.03 |}}

test mc500-no-code7 "a sample without T7 and with its note is left out of T7 alone, and its note is printed" -body {
    set lines [mc500_lines [mc500_folder no_code7]]
    list {*}[lrange [mc500_part $lines "| Transition |" 9] 7 8] [lindex [mc500_part $lines "Note for sample" 1] 0] \
        [lindex [mc500_part $lines "| Largest DNL" 1] 0] [lindex [mc500_part $lines "1 sample above" 1] 0]
} -result {{| T6 | 3 | 1.8417 | 1.00 |} {| T7 | 2 | 2.0000 | 1.41 |} {Note for sample 2: code 7 never settles up to 3.300 V.} {| Largest DNL (LSB) | 99.000 | 2 |} {1 sample above 1.5 LSB is counted in the last bin.}}

test mc500-no-t7-without-note "a sample without T7 and without a note fails with its file named" -body {
    set folder [mc500_folder no_code7 no_note]
    mc500_edit $folder/tt/spec/ramp/tt_vdd_3.3_sample_2/post.log "note: code 7 never settles up to 3.300 V\n" ""
    mc500_lines $folder
} -returnCodes error -result {mc500: build/tests/mc500_no_note/tt/spec/ramp/tt_vdd_3.3_sample_2/post.log has no t7_v and no note that explains it}

test mc500-histogram-edge "a DNL on the limit falls in the bin that ends there" -body {
    set samples [lmap value {0.5 0.02 0.021} {dict create figures [dict create dnl_lsb $value]}]
    set histogram [mc500::histogram [list [dict create corner tt samples $samples]] {{2, DNL} most 0.5 LSB} ""]
    set points [dict get [lindex [dict get $histogram chart series] 0] points]
    set counts {}
    foreach {x count} [lrange $points 2 end-2] {
        lappend counts $count
    }
    set counts [lmap {first second} $counts {set first}]
    list [dict get $histogram width] [lsearch -all $counts 1]
} -result {0.02 {0 1 24}}

# header
test mc500-header "the report begins with the commit and the command of every corner run" -body {
    lrange [mc500_lines [mc500_folder yield_at]] 0 3
} -result {{Generated by `tools/views/mc500.tcl` from the runs at commit b626d4c0b3583c34e6c49b3f92ba95df80b4b8ed:} {} {    signoff sim signoff/flash3.toml ramp --corner tt --samples 500 --at vdd=3.3 --out build/mc500/tt -j 6} {    signoff sim signoff/flash3.toml ramp --corner ss_cold_low --samples 500 --at vdd=3.0 --out build/mc500/ss_cold_low -j 6}}

test mc500-corner-line "each corner names its supply, run time, cores and samples" -body {
    set lines [mc500_lines [mc500_folder yield_at]]
    list {*}[mc500_part $lines "## tt" 3] {*}[mc500_part $lines "## ss_cold_low" 3]
} -result {{## tt at 3.3 V} {} {The run took 2 h 01 min on 6 cores (10 samples, numbered 1 to 10).} {## ss_cold_low at 3.0 V} {} {The run took 1 h 48 min on 6 cores (3 samples, numbered 1 to 3).}}

# failures
test mc500-missing-figure "a sample without inl_lsb fails with its file named" -body {
    mc500_lines [mc500_folder missing_figure]
} -returnCodes error -result {mc500: build/tests/mc500_missing_figure/tt/spec/ramp/tt_vdd_3.3_sample_2/post.log has no inl_lsb}

test mc500-missing-post "a sample folder without post.log fails with the file named" -body {
    set folder [mc500_folder worst no_post]
    file delete $folder/tt/spec/ramp/tt_vdd_3.3_sample_2/post.log
    mc500_lines $folder
} -returnCodes error -result {mc500: cannot read build/tests/mc500_no_post/tt/spec/ramp/tt_vdd_3.3_sample_2/post.log}

test mc500-garbled-post "a line that is neither a figure nor a note fails with its file and line" -body {
    set folder [mc500_folder worst garbled]
    mc500_edit $folder/tt/spec/ramp/tt_vdd_3.3_sample_1/post.log "span_v = 0.95" "span_v 0.95"
    mc500_lines $folder
} -returnCodes error -result {mc500: build/tests/mc500_garbled/tt/spec/ramp/tt_vdd_3.3_sample_1/post.log line 5 is not 'name = number' or a note: span_v 0.95}

test mc500-not-number "a figure that is not a number fails with its file and line" -body {
    set folder [mc500_folder worst not_number]
    mc500_edit $folder/tt/spec/ramp/tt_vdd_3.3_sample_2/post.log "dnl_lsb = 0.20" "dnl_lsb = nan"
    mc500_lines $folder
} -returnCodes error -result {mc500: build/tests/mc500_not_number/tt/spec/ramp/tt_vdd_3.3_sample_2/post.log line 3: dnl_lsb 'nan' is not a number}

test mc500-empty-corner "a corner folder without samples fails" -body {
    set folder build/tests/mc500_empty_corner
    file delete -force $folder
    file mkdir $folder/tt/spec/ramp
    file copy tests/cases/mc500_worst/tt/run.txt $folder/tt
    mc500_lines $folder
} -returnCodes error -result {mc500: build/tests/mc500_empty_corner/tt/spec/ramp holds no sample runs of tt}

test mc500-empty-folder "a Monte Carlo folder without corner folders fails" -body {
    set folder build/tests/mc500_empty
    file delete -force $folder
    file mkdir $folder
    mc500_lines $folder
} -returnCodes error -result {mc500: build/tests/mc500_empty holds no corner folder}

test mc500-no-tt "a Monte Carlo folder without tt fails, because the prediction needs it" -body {
    set folder [mc500_folder yield_at no_tt]
    file delete -force $folder/tt
    mc500_lines $folder
} -returnCodes error -result {mc500: build/tests/mc500_no_tt has no tt folder, which the prediction needs}

test mc500-unknown-folder "a folder that is not a corner fails" -body {
    set folder [mc500_folder worst unknown]
    file copy $folder/tt $folder/nokit_corner
    mc500_lines $folder
} -returnCodes error -result {mc500: build/tests/mc500_unknown/nokit_corner is not a corner of the limits}

test mc500-gap "a missing sample number fails" -body {
    set folder [mc500_folder yield_under gap]
    file delete -force $folder/tt/spec/ramp/tt_vdd_3.3_sample_3
    mc500_lines $folder
} -returnCodes error -result {mc500: build/tests/mc500_gap/tt/spec/ramp holds samples up to 9 but not sample 3}

test mc500-two-supplies "samples at two supplies in one corner folder fail" -body {
    set folder [mc500_folder worst two_supplies]
    file rename $folder/tt/spec/ramp/tt_vdd_3.3_sample_2 $folder/tt/spec/ramp/tt_vdd_5.0_sample_2
    mc500_lines $folder
} -returnCodes error -result {mc500: build/tests/mc500_two_supplies/tt/spec/ramp holds samples at 3.3 V and 5 V}

test mc500-stray-run "a run of another corner in a corner folder fails" -body {
    set folder [mc500_folder worst stray]
    file copy $folder/tt/spec/ramp/tt_vdd_3.3_sample_2 $folder/tt/spec/ramp/ss_cold_low_vdd_3.0_sample_1
    mc500_lines $folder
} -returnCodes error -result {mc500: build/tests/mc500_stray/tt/spec/ramp holds ss_cold_low_vdd_3.0_sample_1, which is not a sample of tt}

test mc500-missing-run-txt "a corner folder without run.txt fails with the file named" -body {
    set folder [mc500_folder worst no_run]
    file delete $folder/tt/run.txt
    mc500_lines $folder
} -returnCodes error -result {mc500: build/tests/mc500_no_run/tt/run.txt is missing; it must give the commit, command, cores and seconds of the run}

test mc500-garbled-run-txt "a run.txt with a short commit fails with the file named" -body {
    set folder [mc500_folder worst short_commit]
    mc500_edit $folder/tt/run.txt "commit b626d4c0b3583c34e6c49b3f92ba95df80b4b8ed" "commit b626d4c"
    mc500_lines $folder
} -returnCodes error -result {mc500: build/tests/mc500_short_commit/tt/run.txt names no commit: b626d4c}

test mc500-run-txt-no-seconds "a run.txt without seconds fails" -body {
    set folder [mc500_folder worst no_seconds]
    mc500_edit $folder/tt/run.txt "seconds 60\n" ""
    mc500_lines $folder
} -returnCodes error -result {mc500: build/tests/mc500_no_seconds/tt/run.txt has no seconds line}

# script
test mc500-script "the script writes the report and the histogram and exits with 0" -body {
    set folder [mc500_folder yield_at script]
    file delete -force $folder.out
    set outcome [mc500_exit $folder tests/cases/mismatch_extracted $folder.out]
    set svg [mc500_read $folder.out/flash3_mc500_dnl.svg]
    list $outcome [regexp -all {<polyline } $svg] [regexp -all {>tt, 10 samples<|>ss_cold_low, 3 samples<|>limit 0.5 LSB<} $svg] \
        [file exists $folder.out/flash3_mc500.md]
} -result {{0 {}} 3 3 1}

test mc500-script-failure "a failure exits with 1 and names the file" -body {
    set folder [mc500_folder worst script_failure]
    file delete $folder/tt/run.txt
    mc500_exit $folder tests/cases/mismatch_extracted $folder.out
} -result {1 {mc500: build/tests/mc500_script_failure/tt/run.txt is missing; it must give the commit, command, cores and seconds of the run}}

test mc500-script-usage "the script without its three folders prints its usage and exits with 1" -body {
    mc500_exit build/tests
} -result {1 {usage: mc500.tcl MC_FOLDER MISMATCH_FOLDER OUT_DIR}}
