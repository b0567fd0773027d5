cd [lindex $argv 0]
source tests/misses.tcl
tcltest::configure -verbose {}
misses::listed_miss case-passes "passes its limit" {dict create pass 1 figure "0.10 mV against 2 mV"}
misses::listed_miss case-misses "misses its limit" {dict create pass 0 figure "2.25 mV against 2 mV"}
misses::listed_miss case-garbled "gives no pass word" {dict create pass maybe figure "1 mV"}
misses::listed_miss case-error "cannot measure" {error "no run folder"}
misses::report [lindex $argv 1]
puts "failed $tcltest::numTests(Failed) passed $tcltest::numTests(Passed)"
