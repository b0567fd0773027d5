package require tcltest
namespace import -force tcltest::*

source benches/flash3/encoder_sweep.tcl

# the encoder_sweep_* folders are written by tests/cases/encoder_sweep_cases.tcl, and
# encoder_sweep_tt holds transition 4 of a recorded run (see its README)
proc sweep_case {name} {
    encoder_sweep::figures tests/cases/encoder_sweep_$name
}

proc sweep_pick {figures names} {
    lmap name $names {dict get $figures $name}
}

set sweep_counts {wrong_codes wrong_codes_1 wrong_codes_2 wrong_codes_3 wrong_codes_4 wrong_codes_5 wrong_codes_6 wrong_codes_7}
set sweep_widths {wrong_width_mv_1 wrong_width_mv_2 wrong_width_mv_3 wrong_width_mv_4 wrong_width_mv_5 wrong_width_mv_6 wrong_width_mv_7}

proc sweep_widths {figures} {
    lmap value [sweep_pick $figures $::sweep_widths] {format %.4f $value}
}

# the script exits 1 and prints no figure on an error
proc sweep_script {folder} {
    set status [catch {exec tclsh benches/flash3/encoder_sweep.tcl $folder 2>@1} output]
    list $status [regexp -line {^\S+ = } $output]
}

test encoder-sweep-clean "no wrong level gives zero counts and widths" -body {
    set figures [sweep_case clean]
    list [sweep_pick $figures $sweep_counts] [sweep_widths $figures] [dict get $figures notes]
} -result {{0 0 0 0 0 0 0 0} {0.0000 0.0000 0.0000 0.0000 0.0000 0.0000 0.0000} {}}

test encoder-sweep-ramp-transit "a wrong code on the ramp alone is not counted" -body {
    sweep_pick [sweep_case ramp_transit] $sweep_counts
} -result {0 0 0 0 0 0 0 0}

test encoder-sweep-one-wrong "one wrong level, just past the limit of 0" -body {
    set figures [sweep_case one_wrong]
    list [sweep_pick $figures $sweep_counts] [sweep_widths $figures] [dict get $figures notes]
} -result {{1 0 0 0 1 0 0 0} {0.0000 0.0000 0.0000 0.1000 0.0000 0.0000 0.0000} {{transition 4: 1 of 5 levels wrong, from c_k = 1.30000 V to 1.30000 V}}}

test encoder-sweep-two-first "wrong levels on two transitions, the larger count first" -body {
    set figures [sweep_case two_first]
    list [sweep_pick $figures $sweep_counts] [sweep_widths $figures]
} -result {{4 0 3 0 0 0 1 0} {0.0000 0.3000 0.0000 0.0000 0.0000 0.1000 0.0000}}

test encoder-sweep-two-last "wrong levels on two transitions, the larger count last" -body {
    set figures [sweep_case two_last]
    list [sweep_pick $figures $sweep_counts] [sweep_widths $figures]
} -result {{4 0 1 0 0 0 3 0} {0.0000 0.1000 0.0000 0.0000 0.0000 0.3000 0.0000}}

test encoder-sweep-steps "largest ramp step and level spacing" -body {
    format "%.4f %.4f" {*}[sweep_pick [sweep_case clean] {ramp_step_mv level_step_mv}]
} -result {1300.0000 0.1000}

test encoder-sweep-no-levels "a missing staircase file fails" -body {
    sweep_case no_levels_5
} -returnCodes error -match glob -result {encoder_sweep: cannot read *encoder_sweep_levels_5.dat}

test encoder-sweep-no-ramp "a missing ramp file fails" -body {
    sweep_case no_ramp_3
} -returnCodes error -match glob -result {encoder_sweep: cannot read *encoder_sweep_ramp_3.dat}

test encoder-sweep-garbled "a field that is not a number fails" -body {
    sweep_case garbled
} -returnCodes error -match glob -result {*encoder_sweep_levels_4.dat line 3: '3.3x' is not a number}

test encoder-sweep-short-row "a row one field short fails" -body {
    sweep_case short_row
} -returnCodes error -match glob -result {*encoder_sweep_ramp_6.dat line 4 has 5 fields, not 6:*}

test encoder-sweep-falling "a c_k that falls fails" -body {
    sweep_case falling
} -returnCodes error -match glob -result {*encoder_sweep_levels_4.dat line 4: ck 1.29985 does not rise from 1.2999 on line 3}

test encoder-sweep-repeated "a c_k that repeats fails" -body {
    sweep_case repeated
} -returnCodes error -match glob -result {*encoder_sweep_ramp_2.dat line 4: ck 1.0 does not rise from 1.0 on line 3}

test encoder-sweep-ramp-end "a ramp that does not end at code k fails" -body {
    sweep_case ramp_end
} -returnCodes error -match glob -result {*encoder_sweep_ramp_3.dat: the ramp of transition 3 runs from code 2 to code 2, not from 2 to 3}

test encoder-sweep-ramp-short "a ramp that stops short of VDD fails" -body {
    sweep_case ramp_short
} -returnCodes error -match glob -result {*encoder_sweep_ramp_7.dat: the ramp of transition 7 runs from 0.0 V to 3.2 V, not from 0 to the 3.3 V supply}

test encoder-sweep-foot-wrong "a staircase that starts on a wrong code fails" -body {
    sweep_case foot_wrong
} -returnCodes error -match glob -result {*encoder_sweep_levels_4.dat: the staircase of transition 4 runs from code 0 to code 4, not from 3 to 4}

test encoder-sweep-short-staircase "a staircase that stops below the ramp's last wrong point fails" -body {
    sweep_case short_staircase
} -returnCodes error -match glob -result {*the staircase of transition 4 from 1.2998 V to 1.3001 V does not cover the ramp's region from 1.3 V to 1.3002 V}

test encoder-sweep-undecided "an output within 1 uV of half the supply fails" -body {
    sweep_case undecided
} -returnCodes error -match glob -result {*encoder_sweep_levels_1.dat: d0 is 1.6500005 V at c_k 1.2998 V, within 1 uV of half the supply}

test encoder-sweep-empty "an empty file fails" -body {
    sweep_case empty
} -returnCodes error -match glob -result {*encoder_sweep_levels_2.dat is empty}

test encoder-sweep-header-only "a file with its header alone fails" -body {
    sweep_case header_only
} -returnCodes error -match glob -result {*encoder_sweep_ramp_2.dat has a header and no rows}

test encoder-sweep-script-error "the script prints no figure on an error" -body {
    sweep_script tests/cases/encoder_sweep_falling
} -result {1 0}

test encoder-sweep-script-figures "the script prints the figures of a clean folder" -body {
    sweep_script tests/cases/encoder_sweep_clean
} -result {0 1}

test encoder-sweep-no-folder "no folder and no SIGNOFF_DIR fails" -body {
    set saved [array get ::env SIGNOFF_DIR]
    unset -nocomplain ::env(SIGNOFF_DIR)
    set status [catch {encoder_sweep::main {}} message]
    array set ::env $saved
    list $status $message
} -result {1 {encoder_sweep: no folder given and SIGNOFF_DIR is not set}}

test encoder-sweep-usage "an option in place of the folder, or two folders, fails with the usage" -body {
    list [catch {encoder_sweep::main {--dc}} message] $message [catch {encoder_sweep::main {a b}} message] $message
} -result {1 {usage: encoder_sweep.tcl ?FOLDER?} 1 {usage: encoder_sweep.tcl ?FOLDER?}}

# transition 4 of the present encoder at tt on the RC extraction: code 0 over about 91 mV of c4
test encoder-sweep-recorded-tt "recorded tt run, transition 4" -body {
    set result [encoder_sweep::transition tests/cases/encoder_sweep_tt 4]
    list [dict get $result wrong] [dict get $result levels] [format %.1f [expr {[dict get $result width] * 1e3}]] \
        [format %.5f [dict get $result lowest]] [format %.5f [dict get $result highest]] \
        [format %.4f [expr {[dict get $result level_step] * 1e3}]]
} -result {909 911 90.9 1.29144 1.38224 0.1000}

