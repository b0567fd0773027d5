package require tcltest
namespace import -force tcltest::*

source benches/flash3/staircase_table.tcl

# a copy of a case folder under build/tests, with each post.txt renamed post.log as signoff names it
proc staircase_folder {name} {
    set folder build/tests/staircase_$name
    file delete -force $folder
    file mkdir build/tests
    file copy tests/cases/staircase_$name $folder
    foreach path [glob -nocomplain -directory $folder spec/*/*/post.txt] {
        file rename $path [file join [file dirname $path] post.log]
    }
    return $folder
}

proc staircase_lines {name} {
    split [staircase_table::main [list [staircase_folder $name]]] \n
}

# exit status and output of the script, without the line that exec adds on a failure
proc staircase_exit {args} {
    set status 0
    if {[catch {exec [info nameofexecutable] benches/flash3/staircase_table.tcl {*}$args 2>@1} message options]} {
        set status [lindex [dict get $options -errorcode] 2]
        regsub {\nchild process exited abnormally$} $message "" message
    }
    list $status $message
}

# the 5 V runs draw more current than any 3.3 V run, so the 3.3 V line shows they are left out
set staircase_clean_table "| Run | Worst delay (ns) | Step | Glitches | Average current (mA) | Static current (mA) | Switching (\u00b5A) |
|---|---|---|---|---|---|---|
| tt | 8.81 | 10 | 0 | 0.2578 | 0.2578 | 0.019 |
| ss_cold_low | 14.22 | 10 | 0 | 0.1184 | 0.1184 | 0.029 |
| ss_hot_low | 12.90 | 8 | 0 | 0.3012 | 0.3012 | 0.028 |
| ff_cold_high | 5.12 | 10 | 0 | 0.4027 | 0.4027 | 0.027 |
| sf_cold_low | 11.44 | 1 | 0 | 0.1421 | 0.1421 | 0.022 |
| fs_hot_high | 7.06 | 10 | 0 | 0.4881 | 0.4881 | 0.024 |
| tt_vdd_5.0 | 4.97 | 10 | 0 | 0.8954 | 0.8954 | 0.035 |
| ss_cold_low_vdd_5.0 | 7.35 | 10 | 0 | 0.5133 | 0.5133 | 0.037 |
| ss_hot_low_vdd_5.0 | 7.61 | 8 | 0 | 0.9826 | 0.9825 | 0.035 |
| ff_cold_high_vdd_5.0 | 3.21 | 10 | 0 | 1.2406 | 1.2406 | 0.032 |
| sf_cold_low_vdd_5.0 | 6.03 | 1 | 0 | 0.6042 | 0.6042 | 0.032 |
| fs_hot_high_vdd_5.0 | 4.12 | 16 | 0 | 1.4321 | 1.4320 | 0.030 |

Worst delay: 14.22 ns at ss_cold_low, step 10.
Largest average current: 0.4881 mA at fs_hot_high.
Worst delay at 5 V: 7.61 ns at ss_hot_low_vdd_5.0, step 8.
Largest average current at 5 V: 1.4321 mA at fs_hot_high_vdd_5.0."

# tables
test staircase-table-clean "every corner at both supplies, in corner order, with the worst cases of each supply" -body {
    staircase_table::main [list [staircase_folder clean]]
} -result $staircase_clean_table

test staircase-table-script "the script prints the table and exits with 0" -body {
    staircase_exit [staircase_folder clean]
} -result [list 0 $staircase_clean_table]

test staircase-table-delay-first "worst delay on the first run and largest current on the last" -body {
    lrange [staircase_lines delay_first] 2 end
} -result {{| tt | 14.22 | 10 | 0 | 0.2578 | 0.2578 | 0.019 |} {| fs_hot_high | 7.06 | 8 | 0 | 0.4881 | 0.4881 | 0.024 |} {} {Worst delay: 14.22 ns at tt, step 10.} {Largest average current: 0.4881 mA at fs_hot_high.}}

test staircase-table-delay-last "worst delay on the last run and largest current on the first" -body {
    lrange [staircase_lines delay_last] 2 end
} -result {{| tt | 7.06 | 8 | 0 | 0.4881 | 0.4881 | 0.024 |} {| fs_hot_high | 14.22 | 10 | 0 | 0.2578 | 0.2578 | 0.019 |} {} {Worst delay: 14.22 ns at fs_hot_high, step 10.} {Largest average current: 0.4881 mA at tt.}}

test staircase-table-tie "equal runs give both picks to the earlier run in corner order" -body {
    lrange [staircase_lines tie] end-1 end
} -result {{Worst delay: 8.81 ns at tt, step 10.} {Largest average current: 0.2578 mA at tt.}}

test staircase-table-note "the notes of a run are printed under the worst cases" -body {
    lrange [staircase_lines note] 2 end
} -result {{| tt | 100.00 | 9 | 1 | 0.2578 | 0.2578 | 0.019 |} {} {Worst delay: 100.00 ns at tt, step 9.} {Largest average current: 0.2578 mA at tt.} {} {Note for tt: level 9 (code 7) has more crossings than its change of code needs.} {Note for tt: step 9 (0 to 7) ends its level on code 3.}}

# failures
test staircase-table-missing-supply "a run with a steps folder and no supply folder fails with the run named" -body {
    staircase_exit [staircase_folder missing_supply]
} -result {1 {staircase_table: run ss_cold_low is in spec/steps but not in spec/supply of build/tests/staircase_missing_supply}}

test staircase-table-no-post-log "a run folder without post.log fails with the run and file named" -body {
    set folder [staircase_folder tie]
    file delete $folder/spec/supply/ss_cold_low/post.log
    staircase_exit $folder
} -result {1 {staircase_table: run ss_cold_low has no supply post.log (build/tests/staircase_tie/spec/supply/ss_cold_low/post.log)}}

test staircase-table-garbled "a line that is neither a figure nor a note fails with its file and line" -body {
    staircase_exit [staircase_folder garbled]
} -result {1 {staircase_table: build/tests/staircase_garbled/spec/steps/tt/post.log line 4 is not 'name = number' or a note: steps_figures: cannot read /work/main/build/signoff/flash3/spec/steps/tt/steps.dat}}

test staircase-table-doubled "a figure given twice fails with its file and line" -body {
    staircase_exit [staircase_folder doubled]
} -result {1 {staircase_table: build/tests/staircase_doubled/spec/supply/tt/post.log line 3: iavg_ma appears twice}}

test staircase-table-fractional-step "a worst step that is not whole fails with its file and line" -body {
    staircase_exit [staircase_folder fractional_step]
} -result {1 {staircase_table: build/tests/staircase_fractional_step/spec/steps/tt/post.log line 2: delay_step '10.5' is not a whole count}}

test staircase-table-not-number "a figure that is not a number fails with its file and line" -body {
    staircase_exit [staircase_folder not_number]
} -result {1 {staircase_table: build/tests/staircase_not_number/spec/supply/tt/post.log line 3: switching_ua 'nan' is not a number}}

test staircase-table-no-iavg "a supply log without iavg_ma fails with the run and file named" -body {
    staircase_exit [staircase_folder no_iavg]
} -result {1 {staircase_table: run tt: build/tests/staircase_no_iavg/spec/supply/tt/post.log has no iavg_ma}}

test staircase-table-empty "an empty steps log fails with the run and file named" -body {
    staircase_exit [staircase_folder empty]
} -result {1 {staircase_table: run tt: build/tests/staircase_empty/spec/steps/tt/post.log has no delay_ns}}

test staircase-table-no-steps "a folder without spec/steps fails" -body {
    staircase_exit [staircase_folder no_steps]
} -result {1 {staircase_table: build/tests/staircase_no_steps/spec/steps is not a folder}}

test staircase-table-usage "the script without a folder prints its usage and exits with 1" -body {
    staircase_exit
} -result {1 {usage: staircase_table.tcl FOLDER}}
