package require tcltest
namespace import -force tcltest::*

source tools/views/snapshot.tcl

# a copy of the hand-written sign-off folder with post.log files, changed by script
proc snapshot_folder {name {change {}}} {
    set folder build/tests/snapshot/$name
    file delete -force $folder
    file mkdir [file dirname $folder]
    file copy tests/cases/snapshot_signoff $folder
    foreach path [glob -directory $folder spec/*/*/post.txt] {
        file rename $path [file join [file dirname $path] post.log]
    }
    eval $change
    return $folder
}

proc snapshot_write {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc snapshot_read {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

test snapshot-copies "every post log, the tables and run.txt are copied, post.log as post.txt" -body {
    set folder [snapshot_folder clean]
    set count [snapshot::take $folder build/tests/snapshot/clean_out]
    set files [lsort [lmap path [glob -directory build/tests/snapshot/clean_out * */*/*] {
        string range $path [string length build/tests/snapshot/clean_out/] end
    }]]
    list $count [lsearch -all -inline -not $files *README] \
        [snapshot_read build/tests/snapshot/clean_out/ramp/tt/post.txt]
} -result {3 {ramp ramp/tt/post.txt run.txt steps steps/tt/post.txt supply supply/tt/post.txt table.md values.csv} {missing_codes = 0
t1_v = 1.049
}}

test snapshot-no-run "a folder without run.txt fails, because no commit can be named" -body {
    set folder [snapshot_folder no_run {file delete $folder/run.txt}]
    snapshot::take $folder build/tests/snapshot/no_run_out
} -returnCodes error -result {snapshot: build/tests/snapshot/no_run/run.txt is missing, so the sign-off was not made by make signoff}

test snapshot-uncommitted "a sign-off of a tree with uncommitted changes fails" -body {
    set folder [snapshot_folder uncommitted {
        snapshot_write $folder/run.txt "commit 0123456789abcdef0123456789abcdef01234567 with uncommitted changes\ndate 2026-12-25 19:29 UTC\n"
    }]
    snapshot::take $folder build/tests/snapshot/uncommitted_out
} -returnCodes error -match glob -result {snapshot: build/tests/snapshot/uncommitted/run.txt names no clean commit and date: *}

test snapshot-no-post "a run without its post log fails and names it" -body {
    set folder [snapshot_folder no_post {file delete $folder/spec/steps/tt/post.log}]
    snapshot::take $folder build/tests/snapshot/no_post_out
} -returnCodes error -result {snapshot: build/tests/snapshot/no_post/spec/steps/tt/post.log is missing}

test snapshot-no-bench "a sign-off without supply runs fails" -body {
    set folder [snapshot_folder no_bench {file delete -force $folder/spec/supply}]
    snapshot::take $folder build/tests/snapshot/no_bench_out
} -returnCodes error -result {snapshot: build/tests/snapshot/no_bench has no runs of supply}

test snapshot-no-table "a sign-off without table.md fails" -body {
    set folder [snapshot_folder no_table {file delete $folder/spec/table.md}]
    snapshot::take $folder build/tests/snapshot/no_table_out
} -returnCodes error -result {snapshot: build/tests/snapshot/no_table/spec/table.md is missing}

test snapshot-foreign-out "a folder that is not a snapshot is never replaced" -body {
    set folder [snapshot_folder foreign]
    file mkdir build/tests/snapshot/foreign_out
    snapshot_write build/tests/snapshot/foreign_out/notes.md "kept\n"
    list [catch {snapshot::take $folder build/tests/snapshot/foreign_out} message] $message \
        [file exists build/tests/snapshot/foreign_out/notes.md]
} -result {1 {snapshot: build/tests/snapshot/foreign_out is not empty and holds no run.txt, so it is not replaced} 1}

test snapshot-replaces "an earlier snapshot is replaced whole" -body {
    set folder [snapshot_folder again]
    snapshot::take $folder build/tests/snapshot/again_out
    snapshot_write build/tests/snapshot/again_out/stale.txt "old\n"
    snapshot::take $folder build/tests/snapshot/again_out
    file exists build/tests/snapshot/again_out/stale.txt
} -result 0

# a strongarm sign-off keeps the prediction files of the offset bench at tt
proc snapshot_strongarm {name {change {}}} {
    set folder build/tests/snapshot/$name
    file delete -force $folder
    file mkdir [file dirname $folder]
    file copy tests/cases/snapshot_strongarm $folder
    file rename $folder/spec/offset/tt/post.txt $folder/spec/offset/tt/post.log
    foreach path [glob -directory $folder spec/*/*/run.txt] {
        file rename $path [file join [file dirname $path] run.log]
    }
    eval $change
    return $folder
}

test snapshot-strongarm "the prediction files at tt and the figure lines of every offset and decide run are kept" -body {
    set folder [snapshot_strongarm strongarm]
    set count [snapshot::take $folder build/tests/snapshot/strongarm_out]
    set files [lsort [lmap path [glob -types f -directory build/tests/snapshot/strongarm_out * */* */*/*] {
        string range $path [string length build/tests/snapshot/strongarm_out/] end
    }]]
    list $count [lsearch -all -inline -not $files README] \
        [lindex [split [snapshot_read build/tests/snapshot/strongarm_out/README] \n] 2] \
        [snapshot_read build/tests/snapshot/strongarm_out/decide/figures.csv] \
        [snapshot_read build/tests/snapshot/strongarm_out/offset/figures.csv]
} -result {6 {decide/figures.csv offset/figures.csv offset/tt/post.txt prediction/fit.csv prediction/samples.csv prediction/sensitivities.csv run.txt table.md values.csv} {spec/values.csv, run.txt and post.log, sensitivities.csv, fit.csv, samples.csv of the offset bench at tt, and the figure lines of the run.log of each of the 3 runs of offset and decide in figures.csv of each bench.} {run,figure,value
tt,read_outp,3.300024e+00
tt,wrong_decisions,0.00000000e+00
tt,charge_fc,3.27970000e+02
tt,wrong_1mv,0.00000000e+00
tt,delay_30mv_ns,4.03630000e+00
tt,delay_1mv_ns,5.72170000e+00
} {run,figure,value
tt,offset_mv,-2.3437500e-01
tt,abs_offset_mv,2.3437500e-01
tt_sample_1,offset_mv,2.2421875e+01
tt_sample_1,abs_offset_mv,2.2421875e+01
}}

test snapshot-strongarm-no-figures "a run log without a figure fails and names it" -body {
    set folder [snapshot_strongarm no_figures {snapshot_write $folder/spec/offset/tt_sample_1/run.log "step 0 input -0.08 V\n"}]
    snapshot::take $folder build/tests/snapshot/no_figures_out
} -returnCodes error -result {snapshot: build/tests/snapshot/no_figures/spec/offset/tt_sample_1/run.log holds no figure}

test snapshot-strongarm-no-log "a run without its log fails and names it" -body {
    set folder [snapshot_strongarm no_log {file delete $folder/spec/decide/tt/run.log}]
    snapshot::take $folder build/tests/snapshot/no_log_out
} -returnCodes error -result {snapshot: build/tests/snapshot/no_log/spec/decide/tt/run.log is missing}

test snapshot-strongarm-no-decide "a strongarm sign-off without decide runs fails" -body {
    set folder [snapshot_strongarm no_decide {file delete -force $folder/spec/decide}]
    snapshot::take $folder build/tests/snapshot/no_decide_out
} -returnCodes error -result {snapshot: build/tests/snapshot/no_decide has no runs of decide}

test snapshot-strongarm-no-samples "a strongarm sign-off without the fit's samples fails and names the file" -body {
    set folder [snapshot_strongarm no_samples {file delete $folder/spec/offset/tt/prediction/pelgrom/samples.csv}]
    snapshot::take $folder build/tests/snapshot/no_samples_out
} -returnCodes error -result {snapshot: build/tests/snapshot/no_samples/spec/offset/tt/prediction/pelgrom/samples.csv is missing}

test snapshot-other-block "a sign-off of a configuration without a snapshot fails" -body {
    set folder [snapshot_strongarm tiq {
        snapshot_write $folder/run.txt "commit 0123456789abcdef0123456789abcdef01234567\ndate 2026-12-26 09:00 UTC\ncommand signoff run signoff/tiq.toml\n"
    }]
    snapshot::take $folder build/tests/snapshot/tiq_out
} -returnCodes error -match glob -result {snapshot: build/tests/snapshot/tiq/run.txt names no sign-off of flash3 or strongarm: *}
