package require tcltest
namespace import -force tcltest::*

source benches/flash3/steps_figures.tcl
source tests/misses.tcl

# the made-up steps_* folders are written by tests/cases/steps_cases.tcl, steps_tt_rc holds a
# recorded run (see its README), and tests/cases/steps_late_bit.tcl edits that run
proc steps_case {name} {
    steps_figures::measure tests/cases/$name
}

proc steps_pick {figures names} {
    lmap name $names {
        set value [dict get $figures $name]
        expr {[string is integer -strict $value] ? $value : [format %.6g $value]}
    }
}

proc steps_delays {figures} {
    steps_pick $figures [lmap step {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16} {string cat delay_ $step}]
}

# script run as signoff runs it, with stdout and stderr kept apart
proc steps_script {args} {
    file mkdir build/tests
    set output build/tests/steps_figures.stdout
    set errors build/tests/steps_figures.stderr
    set status 0
    if {[catch {exec [info nameofexecutable] benches/flash3/steps_figures.tcl {*}$args > $output 2> $errors} message options]} {
        lassign [dict get $options -errorcode] kind process status
        if {$kind ne "CHILDSTATUS"} {
            return -options $options $message
        }
    }
    list $status [string trim [bench_files::read_text steps_figures $output]] [string trim [bench_files::read_text steps_figures $errors]]
}

# settled steps
# every step but 8 ends on d0, which crosses at level start + 0.5 ns + the delay, with d1 and
# d2 0.3 ns and 0.6 ns earlier; step 8 (7 to 0) ends on d2
#   step 8: d0 803.5 ns, d1 804.0 ns, d2 804.7 ns, so 804.7 - 800.5 = 4.2 ns
#   step 9: d2 906.3 ns, d1 906.6 ns, d0 906.9 ns, so 906.9 - 900.5 = 6.4 ns, the largest
#   step 13: d2 1302.9 ns, d1 1303.2 ns, d0 1303.5 ns, so 1303.5 - 1300.5 = 3.0 ns
test steps-figures-settled "steps that settle within their levels give the hand delays" -body {
    set figures [steps_case steps_settled]
    list {*}[steps_pick $figures {delay_ns delay_step delay_8 delay_9 delay_13 glitches}] [dict get $figures notes]
} -result {6.4 9 4.2 6.4 3 0 {}}

test steps-figures-settled-all "every step of the settled case has its own delay" -body {
    steps_delays [steps_case steps_settled]
} -result {2 2.5 2 3 2 2.5 2 4.2 6.4 2 2.5 2 3 2 2.5 2}

# late and early bits
# d2 of step 4 crosses at 503.0 ns, 3 ns into level 5, where d0 of step 5 crosses at 504.5 ns
test steps-figures-late-crossing "a bit that settles after its level ends fails its step and names it" -body {
    set figures [steps_case steps_late_crossing]
    list [expr {[dict get $figures delay_ns] >= 100}] {*}[steps_pick $figures {delay_step delay_4}] \
        [lsearch -inline -all [dict get $figures notes] "step 4 *"]
} -result {1 4 100 {{step 4 (3 to 4) ends its level on code 0}}}

test steps-figures-late-crossing-next "step 5 keeps its own delay of 504.5 - 500.5 ns and counts the late crossing as a glitch" -body {
    set figures [steps_case steps_late_crossing]
    list {*}[steps_pick $figures {delay_5 glitches}] [lsearch -inline -all [dict get $figures notes] "level *"]
} -result {4 1 {{level 5 (code 5) has more crossings than its change of code needs}}}

# d0 of step 5 rises at 490 ns, within level 4, so level 4 ends on code 5 and level 5 has no crossing
test steps-figures-early-bit "a bit that switches a level early fails both steps, and the first is the worst" -body {
    set figures [steps_case steps_early_bit]
    list {*}[steps_pick $figures {delay_ns delay_step delay_4 delay_5 delay_6 glitches}] [dict get $figures notes]
} -result {100 4 100 100 2.5 1 {{level 4 (code 4) has more crossings than its change of code needs} {step 4 (3 to 4) ends its level on code 5} {step 5 (4 to 5) has no bit crossing within its level}}}

# glitch
# d1 rises at 501.5 ns and falls at 501.9 ns, before d0 settles at 502.5 ns
test steps-figures-glitch "a pulse on a bit that should hold counts one glitch and leaves the delays alone" -body {
    set figures [steps_case steps_glitch]
    list {*}[steps_pick $figures {glitches delay_ns delay_step}] \
        [expr {[steps_delays $figures] eq [steps_delays [steps_case steps_settled]]}] [dict get $figures notes]
} -result {1 6.4 9 1 {{level 5 (code 5) has more crossings than its change of code needs}}}

# worst step
test steps-figures-worst-first "the larger delay on an early step is the worst" -body {
    steps_pick [steps_case steps_worst_first] {delay_ns delay_step delay_2 delay_15}
} -result {7.5 2 7.5 7}

test steps-figures-worst-last "the larger delay on a late step is the worst" -body {
    steps_pick [steps_case steps_worst_last] {delay_ns delay_step delay_2 delay_15}
} -result {7.5 15 7 7.5}

# at 8 ns the delays of steps 2 and 15 come out bitwise equal
test steps-figures-tie "of two equal delays the first step is the worst" -body {
    set figures [steps_case steps_tie]
    list {*}[steps_pick $figures {delay_ns delay_step delay_2 delay_15}] [expr {[dict get $figures delay_2] == [dict get $figures delay_15]}]
} -result {8 2 8 8 1}

# the crossings of steps 1 and 16 lie 7.5 ns after their edge middles to every digit of the
# file, but subtracting the level start leaves delay_16 about 2e-13 ns above delay_1
test steps-figures-tie-rounding "delays equal to every digit of the file tie, and the first step is the worst" -body {
    set figures [steps_case steps_tie_rounding]
    list {*}[steps_pick $figures {delay_ns delay_step delay_1 delay_16}] [expr {[dict get $figures delay_16] > [dict get $figures delay_1]}]
} -result {7.5 1 7.5 7.5 1}

# recorded run
test steps-figures-tt-rc "the trimmed recorded tt run on the RC extraction gives the figures of the whole run" -body {
    set figures [steps_case steps_tt_rc]
    list [expr {abs([dict get $figures delay_ns] - 8.80651) < 1e-3}] {*}[steps_pick $figures {delay_step glitches}] \
        [dict get $figures notes]
} -result {1 10 0 {}}

# the edit holds d0 high through the end of level 10 and puts its fall at 1103.0 ns
test steps-figures-late-bit-rc "d0 of step 10 moved 3 ns into level 11 of the recorded run fails step 10" -setup {
    file delete -force build/tests/steps_late_bit
    exec [info nameofexecutable] tests/cases/steps_late_bit.tcl build/tests/steps_late_bit
} -body {
    lassign [steps_script build/tests/steps_late_bit] status output errors
    set lines [split $output \n]
    set delay [lindex [lsearch -inline $lines "delay_ns = *"] end]
    list $status [expr {$delay >= 100}] [lsearch -inline $lines "delay_step = *"] [lsearch -inline $lines "delay_11 = *"] \
        [lsearch -inline -all $lines "note: step *"] $errors
} -result {0 1 {delay_step = 10} {delay_11 = 6.78494} {{note: step 10 (7 to 6) ends its level on code 7}} {}}

# script
test steps-figures-script "the script prints delay_ns, delay_step, glitches and the 16 step delays of a folder" -body {
    lassign [steps_script tests/cases/steps_settled] status output errors
    set lines [split $output \n]
    list $status [lrange $lines 0 2] [llength $lines] [llength [lsearch -all -not -regexp $lines {^[a-z0-9_]+ = [-+0-9.e]+$}]] $errors
} -result {0 {{delay_ns = 6.4} {delay_step = 9} {glitches = 0}} 19 0 {}}

test steps-figures-script-note "a failing step prints 100 ns and its notes after the figures, and exits 0" -body {
    lassign [steps_script tests/cases/steps_late_crossing] status output errors
    set lines [split $output \n]
    list $status [lrange $lines 0 1] [lrange $lines 19 end] $errors
} -result {0 {{delay_ns = 100} {delay_step = 4}} {{note: step 4 (3 to 4) ends its level on code 0} {note: level 5 (code 5) has more crossings than its change of code needs}} {}}

# file format
test steps-figures-no-column "a file without the d1 column exits 1 and names it" -body {
    steps_script tests/cases/steps_missing_column
} -result {1 {} {steps_figures: tests/cases/steps_missing_column/steps.dat line 1: no d1 column (header is 'time src vin d2 d0 vdd')}}

test steps-figures-garbled "a row with nan in place of a number exits 1 and names the line" -body {
    steps_script tests/cases/steps_garbled
} -result {1 {} {steps_figures: tests/cases/steps_garbled/steps.dat line 40: 'nan' is not a number}}

test steps-figures-empty "an empty file exits 1" -body {
    steps_script tests/cases/steps_empty
} -result {1 {} {steps_figures: tests/cases/steps_empty/steps.dat is empty}}

test steps-figures-header-only "a file with a header and no rows exits 1" -body {
    steps_script tests/cases/steps_header_only
} -result {1 {} {steps_figures: tests/cases/steps_header_only/steps.dat has a header and no rows}}

test steps-figures-no-folder "a folder without steps.dat exits 1" -body {
    steps_script tests/cases/steps_absent
} -result {1 {} {steps_figures: cannot read tests/cases/steps_absent/steps.dat}}

test steps-figures-truncated "a run that ends at 1.2 us exits 1 and names the file" -body {
    steps_script tests/cases/steps_truncated
} -result {1 {} {steps_figures: tests/cases/steps_truncated/steps.dat ends at 1.2e-06 s, before the staircase ends at 1.7e-06 s}}

# level 7 keeps one row at 750 ns, and the empty level none, so d0 crosses between rows 100 ns apart
test steps-figures-sparse-level "a crossing between rows further apart than the bench's step exits 1 and names the file" -body {
    steps_script tests/cases/steps_sparse_level
} -result {1 {} {steps_figures: tests/cases/steps_sparse_level/steps.dat lines 59 and 60: d0 crosses half the supply between rows 1e-07 s apart, more than the 1e-09 s step of the bench}}

test steps-figures-empty-level "a level without a row exits 1 and names the file" -body {
    steps_script tests/cases/steps_empty_level
} -result {1 {} {steps_figures: tests/cases/steps_empty_level/steps.dat lines 60 and 61: d0 crosses half the supply between rows 1e-07 s apart, more than the 1e-09 s step of the bench}}

test steps-figures-late-start "a run that starts after the staircase exits 1 and names the file" -body {
    steps_script tests/cases/steps_late_start
} -result {1 {} {steps_figures: tests/cases/steps_late_start/steps.dat holds no row in level 0 (0 s to 1e-07 s)}}
