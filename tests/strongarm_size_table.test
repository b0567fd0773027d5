package require tcltest
namespace import -force tcltest::*

source benches/strongarm/size_table.tcl

set size_out build/tests/strongarm_size_table

proc size_log {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel $text
    close $channel
}

# three offset samples and two settle runs of one made-up candidate
proc size_runs {name offsets settles} {
    global size_out
    set folder $size_out/$name
    file delete -force $folder
    set sample 0
    foreach offset $offsets {
        incr sample
        size_log $folder/offset/spec/offset/tt_cm_1.4_sample_$sample/run.log "step 2 input 0 V output 3.2 V\noffset_mv = $offset"
    }
    size_log $folder/offset/spec/offset/tt_cm_1.4/run.log "offset_mv = 0.078125"
    foreach {corner settle} $settles {
        size_log $folder/settle/spec/settle/${corner}_cm_1.4_vdd_3.6/run.log "settled = 5e-09\nsettle_ns = $settle"
    }
    return $folder
}

test size-table-candidates "the committed candidates" -body {
    lmap candidate [size_table::read_candidates benches/strongarm/size_candidates.csv] {dict get $candidate name}
} -result {chosen nn4 nn8 np1 np4 nt2 nt8 cm1.2 cm1.65 cm2.0 ni3 ni4}

foreach {name message} {
    header  {tests/cases/size_candidates_header.csv has columns 'name,cm,ni,np,nn,nt', not 'name,cm,ni,nn,np,nt'}
    twice   {size_table: tests/cases/size_candidates_twice.csv line 3: 'chosen' is not a new candidate name}
    cm      {tiqsize: tests/cases/size_candidates_cm.csv line 2: cm 'low' is not a number}
    inf     {tiqsize: tests/cases/size_candidates_inf.csv line 2: cm 'Inf' is not a number}
    cm_zero {size_table: tests/cases/size_candidates_cm_zero.csv line 2: cm 0 is not above 0 V}
    zero    {tests/cases/size_candidates_zero.csv line 2: np '0' is not a whole number of one or more}
    short   {tiqsize: tests/cases/size_candidates_short.csv line 2: 5 fields where the header has 6}
    empty   {size_table: tests/cases/size_candidates_empty.csv lists no candidate}
} {
    test size-table-candidates-$name "a candidates file with $name fails" -body {
        size_table::read_candidates tests/cases/size_candidates_$name.csv
    } -returnCodes error -result $message
}

# -4, 0 and 4: mean 0, squares 16 0 16, sqrt(32 / 2) = 4
test size-table-sigma "sigma of three samples, by hand" -body {
    size_runs hand {-4 0 4} {tt 3.29 fs_hot_high 4.79}
    format %.6f [size_table::offset_sigma $size_out/hand/offset 3]
} -result 4.000000

test size-table-count "a missing sample fails" -body {
    size_runs count {-4 0 4} {tt 3.29}
    size_table::offset_sigma $size_out/count/offset 4
} -returnCodes error -result {size_table: build/tests/strongarm_size_table/count/offset holds 3 offset samples, not 4}

test size-table-garbled "a sample without a number fails" -body {
    size_runs garbled {-4 nan 4} {tt 3.29}
    size_table::offset_sigma $size_out/garbled/offset 3
} -returnCodes error -result {size_table: build/tests/strongarm_size_table/garbled/offset/spec/offset/tt_cm_1.4_sample_2/run.log has offset_mv = 'nan', not a number}

test size-table-void "a void sample, which prints no offset, fails" -body {
    set folder [size_runs void {-4 0 4} {tt 3.29}]
    size_log $folder/offset/spec/offset/tt_cm_1.4_sample_2/run.log "-80 mV does not set OUTN high at full swing"
    size_table::offset_sigma $folder/offset 3
} -returnCodes error -result {size_table: build/tests/strongarm_size_table/void/offset/spec/offset/tt_cm_1.4_sample_2/run.log prints offset_mv 0 times, not once}

# unequal settle times in both orders of the run folders
test size-table-worst-last "the slowest decision in the last folder" -body {
    size_runs last {1 2 3} {ff_cold_high 2.61 tt 3.29}
    size_table::worst_settle $size_out/last/settle
} -result {3.29 {tt, 3.6 V}}

test size-table-worst-first "the slowest decision in the first folder" -body {
    size_runs first {1 2 3} {ff_cold_high 3.29 tt 2.61}
    size_table::worst_settle $size_out/first/settle
} -result {3.29 {ff_cold_high, 3.6 V}}

test size-table-no-settle "a candidate without settle runs fails" -body {
    size_runs none {1 2 3} {}
    size_table::worst_settle $size_out/none/settle
} -returnCodes error -result {size_table: build/tests/strongarm_size_table/none/settle holds no settle run}

test size-table-row "one row of the table" -body {
    size_runs row {-4 0 4} {tt 3.29 fs_hot_high 4.79}
    size_table::table [list [size_table::row {name row cm 1.4 ni 2 nn 2 np 2 nt 4} $size_out 3]] 3
} -result {| Candidate | CM (V) | Ni | Nn | Np | Nt | Offset σ, 3 samples (mV) | Slowest decision at 1 mV (ns) | Where |
|---|---|---|---|---|---|---|---|---|
| row | 1.4 | 2 | 2 | 2 | 4 | 4.00 | 4.79 | fs_hot_high, 3.6 V |}

unset -nocomplain size_out
