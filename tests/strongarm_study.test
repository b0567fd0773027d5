package require tcltest
namespace import -force tcltest::*

source benches/strongarm/study.tcl

foreach {ratio within} {
    0.899 0
    0.901 1
    1.099 1
    1.101 0
} {
    test strongarm-study-within-$ratio "a ratio of $ratio is [expr {$within ? "within" : "outside"}] 10% of the prediction" -body {
        study::within $ratio
    } -result $within
}

test strongarm-study-sizes "the committed study sizes read as two named rows" -body {
    lmap size [study::read_sizes benches/strongarm/study_sizes.csv] {dict values $size}
} -result {{committed 2 2 2 4} {ni4 4 2 2 4}}

foreach {name message} {
    name    {study: tests/cases/study_sizes_name.csv line 3: 'Committed' is not a new size name}
    garbled {tests/cases/study_sizes_garbled.csv line 3: np 'two' is not a whole number of one or more}
    no_nt   {tiqsize: tests/cases/study_sizes_no_nt.csv has no nt column}
    none    {tiqsize: cannot read tests/cases/study_sizes_none.csv}
} {
    test strongarm-study-sizes-$name "a sizes file with the $name fault fails" -body {
        study::read_sizes tests/cases/study_sizes_$name.csv
    } -returnCodes error -result $message
}

# sigmas of made-up blocks: -1, 1 repeated has a sample sigma of sqrt(100 / 99)
test strongarm-study-blocks "each full block of 100 seeds gets its own sigma, and a short tail none" -body {
    set values [concat [lrepeat 50 -1.0 1.0] [lrepeat 50 -2.0 2.0] {5.0 -5.0}]
    lmap sigma [study::blocks $values] {format %.6f $sigma}
} -result {1.005038 2.010076}

# the report of one made-up size
test strongarm-study-report "the report gives the ratio, its verdict and the pair's drawn spread" -body {
    set result [dict create size {name committed ni 2 nn 2 np 2 nt 4} predicted 9.0 pair_share 8.8 sigma 10.0 \
        ratio [expr {10.0 / 9.0}] blocks {10.5 9.8 9.7} drawn 9.8 pair_sigma 9.0 pair_fit 8.875 pair_kit 8.2 \
        check {rms_ratio 0.026 slope 1.0248} by_gate {xinp 1.0 xinq -1.0} by_threshold {xinp 1.022 xinq -1.022} \
        devices {{xinp p INP tail VSS n 2} {xinq q INN tail VSS n 2}}]
    file mkdir build/tests/strongarm_study
    study::write_report build/tests/strongarm_study/report.md [list $result] {n 8.875 p 12.067} {n 8.2 p 12.0} 300 \
        0123456789abcdef0123456789abcdef01234567 "2026-12-26 09:00 UTC"
    set lines [split [tiqsize::read_text build/tests/strongarm_study/report.md] \n]
    list [lindex $lines 6] [lindex $lines 12] [lindex $lines 18]
} -result {{| committed | 2, 2, 2, 4 | 9.000 | 10.000 | 1.111 | missed | 10.50, 9.80, 9.70 | 9.800 | 2.6%, 1.0248 |} {| committed | 9.000 | 8.875 | 1.014 | 8.200 | 1.098 |} {| `xinp` | 1.0000 | 1.0220 |}}
