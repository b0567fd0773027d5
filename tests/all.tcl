package require tcltest

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
cd $root

tcltest::configure -verbose {pass error} -singleproc 1

foreach file [lsort [glob -directory $here *.test]] {
    namespace eval :: [list source $file]
}

set passed $tcltest::numTests(Passed)
set failed $tcltest::numTests(Failed)
set skipped $tcltest::numTests(Skipped)
puts "$passed passed, $failed failed, $skipped skipped"
exit [expr {$failed > 0 || $passed == 0}]
