package require tcltest
namespace import -force tcltest::*

source tests/strongarm_deck.tcl
source blocks/strongarm/netlist.tcl

proc draws_netlist {name sizes} {
    set path build/tests/strongarm/netlist_$name.spice
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel [strongarm::netlist $sizes]
    close $channel
    return $path
}

# a seed hands the same standard normal draws to the same positions, so a pair of four times
# the area draws half the difference
test strongarm-draws-area "at one seed the input pair's difference halves from 2 to 8 fingers a side, and the latches' stay" -body {
    set small [strongarm_deck::figures [strongarm_deck::run draws_ni2 benches/strongarm/draws.sp {} \
        [draws_netlist ni2 {ni 2 nn 2 np 2 nt 4}] 1 1]]
    set large [strongarm_deck::figures [strongarm_deck::run draws_ni8 benches/strongarm/draws.sp {} \
        [draws_netlist ni8 {ni 8 nn 2 np 2 nt 4}] 1 1]]
    list [expr {abs([dict get $small pair_mv]) > 1.0}] \
        [format %.6f [expr {[dict get $small pair_mv] / [dict get $large pair_mv]}]] \
        [expr {[dict get $small nlatch_mv] == [dict get $large nlatch_mv]}] \
        [expr {[dict get $small platch_mv] == [dict get $large platch_mv]}]
} -result {1 2.000000 1 1}

test strongarm-draws-off "without mismatch every difference is zero" -body {
    dict values [strongarm_deck::figures [strongarm_deck::run draws_off benches/strongarm/draws.sp {} \
        blocks/strongarm/strongarm.spice 0 1]]
} -result {0.00000000e+00 0.00000000e+00 0.00000000e+00}
