package require tcltest
namespace import -force tcltest::*

source tests/strongarm_deck.tcl

# the offset bench with a known offset: a source of the given value in series with INP
proc known_offset {name value} {
    set instance "xdut VDD VSS CLK INP INN OUTP OUTN strongarm"
    set folder [strongarm_deck::run $name benches/strongarm/offset.sp [list $instance \
        "vknown INPX INP dc $value\nxdut VDD VSS CLK INPX INN OUTP OUTN strongarm"]]
    list [strongarm_deck::figures $folder] [tiqsize::read_text $folder/run.log]
}

# the search resolves 160 mV / 1024, and the schematic has no offset of its own beyond half of that
foreach {name value expected} {
    plus-79   79m   -79
    minus-79  -79m  79
    zero      0     0
} {
    test strongarm-offset-known-$name "a $value source in series with INP gives an offset of $expected mV" -body {
        lassign [known_offset known_$name $value] figures
        set offset [dict get $figures offset_mv]
        list [expr {abs($offset - $expected) <= 0.16}] [expr {abs([dict get $figures abs_offset_mv] - abs($offset)) < 1e-6}]
    } -result {1 1}
}

# just past either end of the range the ends decide the same way, no offset is printed,
# and the run stops at the end that fails
foreach {name value message steps} {
    plus-81   81m  {-80 mV does not set OUTN high at full swing} 1
    minus-81  -81m {+80 mV does not set OUTP high at full swing} 2
} {
    test strongarm-offset-past-$name "a $value source voids the run" -body {
        lassign [known_offset past_$name $value] figures log
        list [dict exists $figures offset_mv] [dict exists $figures abs_offset_mv] [string match "*$message*" $log] \
            [regexp -all -line {^step \d+ } $log]
    } -result [list 0 0 1 $steps]
}

# a clock that never rises leaves both outputs low
test strongarm-offset-stuck "a latch that never evaluates voids the run" -body {
    set folder [strongarm_deck::run stuck benches/strongarm/offset.sp \
        [list "vclk CLK 0 pwl(0 0 100p 0 150p {vdd})" "vclk CLK 0 0"]]
    set log [tiqsize::read_text $folder/run.log]
    list [dict exists [strongarm_deck::figures $folder] offset_mv] \
        [string match "*-80 mV does not set OUTN high at full swing*" $log]
} -result {0 1}

# outputs that cannot swing within the transient: 1 pF on each output of a one-finger inverter
test strongarm-offset-slow "outputs short of full swing at the end of the transient void the run" -body {
    set folder [strongarm_deck::run slow benches/strongarm/offset.sp \
        [list "cloadp OUTP 0 10f" "cloadp OUTP 0 1p" "cloadn OUTN 0 10f" "cloadn OUTN 0 1p"]]
    set log [tiqsize::read_text $folder/run.log]
    list [dict exists [strongarm_deck::figures $folder] offset_mv] \
        [string match "*-80 mV does not set OUTN high at full swing*" $log] [regexp -line {^step 0 input -0.08 V output (\S+) V$} $log -> swing] \
        [expr {$swing > -0.9 * 3.3 && $swing < 0}]
} -result {0 1 1 1}
