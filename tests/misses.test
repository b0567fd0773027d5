package require tcltest
namespace import -force tcltest::*

# the cases run in a child, so that their deliberate failures stay out of this run's count
proc misses_case {} {
    file mkdir build/tests
    set output [exec [info nameofexecutable] tests/cases/misses_run.tcl [pwd] build/tests/misses_case.txt 2>@1]
    list $output [string trim [tcltest::viewFile build/tests/misses_case.txt]]
}

test misses-words "a passing miss says so, a missing one prints MISS with its figure" -body {
    lassign [misses_case] output listed
    lrange [split $listed \n] 0 1
} -result {{now passes case-passes: 0.10 mV against 2 mV (passes its limit)} {MISS case-misses: 2.25 mV against 2 mV (misses its limit)}}

test misses-unmeasured "a garbled result and an error each fail and stay listed as not measured" -body {
    lassign [misses_case] output listed
    list [lrange [split $listed \n] 2 3] [lindex [split [string trim $output] \n] end]
} -result {{{case-garbled: not measured (gives no pass word)} {case-error: not measured (cannot measure)}} {failed 2 passed 2}}
