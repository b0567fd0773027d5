package require tcltest
namespace import -force tcltest::*

source tests/strongarm_deck.tcl

test strongarm-settle-waveform "settle_ns agrees with the crossing read from the waveform, from the middle of the clock edge" -body {
    set folder [strongarm_deck::run settle_waveform benches/strongarm/settle.sp \
        [list "print settle_ns" "print settle_ns\nset wr_singlescale\nwrdata swing.dat swing"]]
    set figure [dict get [strongarm_deck::figures $folder] settle_ns]
    set rows [lmap line [split [string trim [tiqsize::read_text $folder/swing.dat]] \n] {regexp -all -inline {\S+} $line}]
    set crossing [expr {([strongarm_deck::rise $rows 1 [expr {0.9 * 3.3}] 0] - 125e-12) * 1e9}]
    list [expr {abs($figure - $crossing) < 0.01}] [expr {$figure > 2.0 && $figure < 5.0}]
} -result {1 1}

test strongarm-settle-sign "-1 mV settles as fast as +1 mV" -body {
    set plus [dict get [strongarm_deck::figures [strongarm_deck::run settle_plus benches/strongarm/settle.sp {}]] settle_ns]
    set minus [dict get [strongarm_deck::figures [strongarm_deck::run settle_minus benches/strongarm/settle.sp \
        [list ".param dv=1m" ".param dv=-1m"]]] settle_ns]
    expr {abs($plus - $minus) < 0.01}
} -result 1

# 1 pF on each output of a one-finger inverter cannot reach 90% of the supply in 20 ns
foreach {name replacements} {
    stuck {{vclk CLK 0 pwl(0 0 100p 0 150p {vdd})} {vclk CLK 0 0}}
    slow  {{cloadp OUTP 0 10f} {cloadp OUTP 0 1p} {cloadn OUTN 0 10f} {cloadn OUTN 0 1p}}
} {
    test strongarm-settle-$name "a $name latch prints no settle_ns" -body {
        set folder [strongarm_deck::run settle_$name benches/strongarm/settle.sp $replacements]
        list [dict exists [strongarm_deck::figures $folder] settle_ns] \
            [regexp {meas tran settled .* failed} [tiqsize::read_text $folder/run.log]]
    } -result {0 1}
}
