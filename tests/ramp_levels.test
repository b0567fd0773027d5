package require tcltest
namespace import -force tcltest::*

source benches/flash3/ramp_figures.tcl

# the ramp_staircase_* folders are written by tests/cases/ramp_cases.tcl, and
# ramp_levels_tt holds the staircases of one recorded run (see its README)
proc levels_case {name} {
    ramp_figures::measure tests/cases/ramp_staircase_$name ramp
}

proc levels_pick {figures} {
    list [dict get $figures wrong_codes] [lmap k {1 2 3 4 5 6 7} {dict get $figures wrong_codes_$k}]
}

proc levels_script {args} {
    file mkdir build/tests
    set output build/tests/ramp_levels.stdout
    set errors build/tests/ramp_levels.stderr
    set status 0
    if {[catch {exec [info nameofexecutable] benches/flash3/ramp_figures.tcl {*}$args > $output 2> $errors} message options]} {
        lassign [dict get $options -errorcode] kind process status
        if {$kind ne "CHILDSTATUS"} {
            return -options $options $message
        }
    }
    list $status [string trim [bench_files::read_text ramp_levels $output]] [string trim [bench_files::read_text ramp_levels $errors]]
}

# counts
test ramp-levels-clean "clean staircases give no wrong code, and the other figures are those of the passes" -body {
    set figures [levels_case clean]
    list {*}[levels_pick $figures] [dict get $figures missing_codes] [dict get $figures t4_v]
} -result {0 {0 0 0 0 0 0 0} 0 1.53}

test ramp-levels-one-wrong "one level at code 0 inside transition 4 is one wrong code" -body {
    levels_pick [levels_case one_wrong]
} -result {1 {0 0 0 1 0 0 0}}

test ramp-levels-two-first "three wrong levels at transition 2 and one at 6 add up to four" -body {
    levels_pick [levels_case two_first]
} -result {4 {0 3 0 0 0 1 0}}

test ramp-levels-two-last "one wrong level at transition 2 and three at 6 add up to four" -body {
    levels_pick [levels_case two_last]
} -result {4 {0 1 0 0 0 3 0}}

test ramp-levels-no-code7 "without passes and staircase of transition 7 wrong_codes is left out with a note" -body {
    set figures [levels_case no_code7]
    list [dict exists $figures wrong_codes] [lmap k {1 2 3 4 5 6} {dict get $figures wrong_codes_$k}] \
        [dict exists $figures wrong_codes_7] [dict get $figures notes]
} -result {0 {0 0 0 0 0 0} 0 {{code 7 never settles up to 2.970 V} {no staircase for transition 7, so wrong_codes is not printed}}}

# staircases that do not run from k - 1 to k
test ramp-levels-starts-wrong "a staircase of transition 3 that starts at code 0 counts its level of code 0, with a note" -body {
    set figures [levels_case starts_wrong]
    list {*}[levels_pick $figures] [dict get $figures notes]
} -result {1 {0 0 1 0 0 0 0} {{the staircase of transition 3 runs from code 0 to code 3, not from 2 to 3}}}

test ramp-levels-ends-wrong "a staircase of transition 5 that ends at code 6 counts its level of code 6, with a note" -body {
    set figures [levels_case ends_wrong]
    list {*}[levels_pick $figures] [dict get $figures notes]
} -result {1 {0 0 0 0 1 0 0} {{the staircase of transition 5 runs from code 4 to code 6, not from 4 to 5}}}

test ramp-levels-skips-code "a staircase of transition 4 from code 3 to code 5 counts both levels of code 5" -body {
    set figures [levels_case skips_code]
    list {*}[levels_pick $figures] [dict get $figures notes]
} -result {2 {0 0 0 2 0 0 0} {{the staircase of transition 4 runs from code 3 to code 5, not from 3 to 4}}}

test ramp-levels-short "a staircase of transition 3 that never leaves code 2 counts one wrong level, with a note" -body {
    set figures [levels_case short]
    list {*}[levels_pick $figures] [dict get $figures notes]
} -result {1 {0 0 1 0 0 0 0} {{the staircase of transition 3 runs from code 2 to code 2, not from 2 to 3}}}

test ramp-levels-stray "a staircase of a transition without passes fails" -body {
    levels_case stray
} -returnCodes error -result {ramp_figures: tests/cases/ramp_staircase_stray/ramp_levels_7.dat has no passes of transition 7 beside it}

# file faults
test ramp-levels-missing "a run without ramp_levels_6.dat fails" -body {
    levels_case missing
} -returnCodes error -result {ramp_figures: cannot read tests/cases/ramp_staircase_missing/ramp_levels_6.dat}

test ramp-levels-none "a run with no staircase at all gives the figures of its passes and no wrong_codes" -body {
    set figures [levels_case none]
    list [dict get $figures missing_codes] [lsearch -all -inline [dict keys $figures] wrong_codes*]
} -result {0 {}}

test ramp-levels-garbled "a line of text in a levels file fails and names the line" -body {
    levels_case garbled
} -returnCodes error -result {ramp_figures: tests/cases/ramp_staircase_garbled/ramp_levels_3.dat line 6 has 3 fields, not 7: Warning: singular matrix}

test ramp-levels-falling "a src that falls between levels fails" -body {
    levels_case falling
} -returnCodes error -result {ramp_figures: tests/cases/ramp_staircase_falling/ramp_levels_5.dat line 4: src 1.69 does not rise from 1.69001 on line 3}

test ramp-levels-repeated "a src that repeats fails" -body {
    levels_case repeated
} -returnCodes error -result {ramp_figures: tests/cases/ramp_staircase_repeated/ramp_levels_5.dat line 4: src 1.69001 does not rise from 1.69001 on line 3}

test ramp-levels-empty "an empty levels file fails" -body {
    levels_case empty
} -returnCodes error -result {ramp_figures: tests/cases/ramp_staircase_empty/ramp_levels_1.dat is empty}

# script
test ramp-levels-script "the script prints wrong_codes and its seven parts after the other figures" -body {
    lassign [levels_script tests/cases/ramp_staircase_two_last] status output errors
    set lines [split $output \n]
    list $status [llength $lines] [lrange $lines 27 end] $errors
} -result {0 36 {{inl_7 = 0} {wrong_codes = 4} {wrong_codes_1 = 0} {wrong_codes_2 = 1} {wrong_codes_3 = 0} {wrong_codes_4 = 0} {wrong_codes_5 = 0} {wrong_codes_6 = 3} {wrong_codes_7 = 0}} {}}

test ramp-levels-script-fails "a garbled levels file exits 1 with no figures" -body {
    levels_script tests/cases/ramp_staircase_garbled
} -result {1 {} {ramp_figures: tests/cases/ramp_staircase_garbled/ramp_levels_3.dat line 6 has 3 fields, not 7: Warning: singular matrix}}

test ramp-levels-script-unbracketed "a staircase that skips its code prints its two wrong levels and a note" -body {
    lassign [levels_script tests/cases/ramp_staircase_skips_code] status output
    list $status [lsearch -all -inline -regexp [split $output \n] {^(wrong_codes|note)}]
} -result {0 {{wrong_codes = 2} {wrong_codes_1 = 0} {wrong_codes_2 = 0} {wrong_codes_3 = 0} {wrong_codes_4 = 2} {wrong_codes_5 = 0} {wrong_codes_6 = 0} {wrong_codes_7 = 0} {note: the staircase of transition 4 runs from code 3 to code 5, not from 3 to 4}}}

test ramp-levels-dc "the DC and slow benches read no staircase and print no wrong_codes" -body {
    list [llength [lsearch -all [dict keys [ramp_figures::measure tests/cases/ramp_tt dc]] wrong_codes*]] \
        [llength [lsearch -all [dict keys [ramp_figures::measure tests/cases/slow_ramp_window_9ns slow]] wrong_codes*]]
} -result {0 0}

# recorded run of the present encoder
test ramp-levels-recorded "the recorded tt staircases read code 0 inside transitions 2 to 7 and nowhere at transition 1" -body {
    set figures [dict get [ramp_figures::level_figures tests/cases/ramp_levels_tt ramp_levels_%d.dat {time src vin d2 d1 d0 vdd} {1 2 3 4 5 6 7}] figures]
    set codes [lmap point [ramp_figures::read_data tests/cases/ramp_levels_tt/ramp_levels_4.dat {time src vin d2 d1 d0 vdd} src] {lindex $point 2}]
    list {*}[levels_pick $figures] $codes
} -result {41 {0 5 6 7 6 8 9} {3 0 0 0 0 0 0 0 4}}
