package require tcltest

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
cd $root

tcltest::configure -verbose {pass error} -singleproc 1

source [file join $here misses.tcl]

foreach file [lsort [glob -directory $here *.test]] {
    namespace eval :: [list source $file]
}

# listed misses, also written for .ci/run to print beside signoff/pending
set listed [misses::report build/tests/misses.txt]
puts "listed misses: [llength $listed]"
foreach line $listed {
    puts "  $line"
}

set passed $tcltest::numTests(Passed)
set failed $tcltest::numTests(Failed)
set skipped $tcltest::numTests(Skipped)
puts "$passed passed, $failed failed, $skipped skipped"
exit [expr {$failed > 0 || $passed == 0}]
