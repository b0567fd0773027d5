package require tcltest
namespace import -force tcltest::*

source benches/flash3/supply_figures.tcl

# the supply_* folders are written by tests/cases/steps_cases.tcl
proc supply_case {name} {
    lmap {name value} [supply_figures::measure tests/cases/$name] {format %.6g $value}
}

# script run as signoff runs it, with stdout and stderr kept apart
proc supply_script {args} {
    file mkdir build/tests
    set output build/tests/supply_figures.stdout
    set errors build/tests/supply_figures.stderr
    set status 0
    if {[catch {exec [info nameofexecutable] benches/flash3/supply_figures.tcl {*}$args > $output 2> $errors} message options]} {
        lassign [dict get $options -errorcode] kind process status
        if {$kind ne "CHILDSTATUS"} {
            return -options $options $message
        }
    }
    list $status [string trim [bench_files::read_text supply_figures $output]] [string trim [bench_files::read_text supply_figures $errors]]
}

# hand values
#   five 1 ns triangles of 2.6 mA above the 0.25 mA base: 5 x 0.5 x 1 ns x 2.6 mA = 6.5 pC
#   iavg = 0.25 mA + 6.5 pC / 6.5 us = 0.251 mA
#   op currents 0.240, 0.241, 0.242, 0.243, 0.244 mA, 13 times over: istatic = 0.242 mA
#   switching = 0.251 - 0.242 mA = 9 uA
test supply-figures-hand "a base current with five pulses and known op currents gives the hand figures" -body {
    supply_case supply_hand
} -result {0.251 0.242 9}

test supply-figures-hand-exact "the hand figures hold to 1e-9 of their unit" -body {
    set figures [supply_figures::measure tests/cases/supply_hand]
    lmap {name value} {iavg_ma 0.251 istatic_ma 0.242 switching_ua 9} {
        expr {abs([dict get $figures $name] - $value) < 1e-9}
    }
} -result {1 1 1}

test supply-figures-below-static "an average below the static current gives a negative switching current" -body {
    supply_case supply_below_static
} -result {0.25 0.26 -10}

# script
test supply-figures-script "the script prints the three figures of a folder" -body {
    supply_script tests/cases/supply_hand
} -result {0 {iavg_ma = 0.251
istatic_ma = 0.242
switching_ua = 9} {}}

test supply-figures-script-negative "a negative switching current is printed as it is, and the script exits 0" -body {
    lassign [supply_script tests/cases/supply_below_static] status output errors
    list $status [lindex [split $output \n] end] $errors
} -result {0 {switching_ua = -10} {}}

# file format
test supply-figures-no-column "a supply file without the idd column exits 1 and names it" -body {
    supply_script tests/cases/supply_missing_column
} -result {1 {} {supply_figures: tests/cases/supply_missing_column/supply.dat line 1: no idd column (header is 'time src vdd')}}

test supply-figures-garbled "a row with nan in place of a number exits 1 and names the line" -body {
    supply_script tests/cases/supply_garbled
} -result {1 {} {supply_figures: tests/cases/supply_garbled/supply.dat line 21: 'nan' is not a number}}

test supply-figures-empty "an empty supply file exits 1" -body {
    supply_script tests/cases/supply_empty
} -result {1 {} {supply_figures: tests/cases/supply_empty/supply.dat is empty}}

test supply-figures-header-only "a supply file with a header and no rows exits 1" -body {
    supply_script tests/cases/supply_header_only
} -result {1 {} {supply_figures: tests/cases/supply_header_only/supply.dat has a header and no rows}}

test supply-figures-short-span "a run that ends at 6.4 us exits 1 and names the span" -body {
    supply_script tests/cases/supply_short_span
} -result {1 {} {supply_figures: tests/cases/supply_short_span/supply.dat runs from 0 s to 6.4e-06 s, not over the 6.5e-06 s of the staircase}}

test supply-figures-op-64 "64 operating points exit 1" -body {
    supply_script tests/cases/supply_op_64
} -result {1 {} {supply_figures: tests/cases/supply_op_64/supply_op.dat holds 64 operating points, not one for each of the 65 levels}}
