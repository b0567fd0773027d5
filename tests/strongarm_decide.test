package require tcltest
namespace import -force tcltest::*

source tests/strongarm_deck.tcl

# The decision bench on the schematic at tt, against figures read again from its own waveforms:
# wave0.dat holds the 20 clocks at dv and wave1.dat the two at 1 mV, each with time, CLK, OUTP,
# OUTN and the current of vdd.
namespace eval strongarm_decide {
    variable bench benches/strongarm/decide.sp
    variable wave [list "  set run = \$curplot" [join {
        "  set run = \$curplot"
        "  if pass = 0"
        "    wrdata wave0.dat v(CLK) v(OUTP) v(OUTN) i(vdd)"
        "  else"
        "    wrdata wave1.dat v(CLK) v(OUTP) v(OUTN) i(vdd)"
        "  end"} \n]]
    variable inputs {
        {vinp INP cm pulse({dv / 2} {-dv / 2} 125n 1n 1n 99n 200n)}
        {vinn cm INN pulse({dv / 2} {-dv / 2} 125n 1n 1n 99n 200n)}
    }
}

# rows of time CLK OUTP OUTN i(vdd); wrdata repeats the time before every vector
proc strongarm_decide::read_wave {path} {
    set rows {}
    foreach line [split [string trim [tiqsize::read_text $path]] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 8} {
            error "read_wave: $path: '$line' is not four time and value pairs"
        }
        lappend rows [list [lindex $words 0] [lindex $words 1] [lindex $words 3] [lindex $words 5] [lindex $words 7]]
    }
    return $rows
}

# wrong decisions, the delay of each right one in ns and the supply charge per decision in fC
# from a waveform, with the decision of clock k expected positive for even k
proc strongarm_decide::from_wave {path clocks {vdd 3.3}} {
    set rows [read_wave $path]
    set wrong 0
    set delays {}
    for {set k 0} {$k < $clocks} {incr k} {
        set edge [expr {50e-9 + $k * 100e-9}]
        set read [expr {$edge + 49e-9}]
        set sign [expr {$k % 2 ? -1 : 1}]
        set swing [expr {$sign * ([strongarm_deck::at $rows 2 $read] - [strongarm_deck::at $rows 3 $read])}]
        if {$swing < 0.9 * $vdd} {
            incr wrong
            lappend delays ""
            continue
        }
        set crossing [strongarm_deck::rise $rows [expr {$sign > 0 ? 2 : 3}] [expr {$vdd / 2}] $edge]
        lappend delays [expr {($crossing - $edge - 25e-12) * 1e9}]
    }
    set charge 0.0
    set previous {}
    set stop [expr {50e-9 + $clocks * 100e-9}]
    foreach row $rows {
        if {[lindex $row 0] >= 50e-9 && $previous ne "" && [lindex $previous 0] >= 50e-9 - 1e-15} {
            set charge [expr {$charge - 0.5 * ([lindex $row 4] + [lindex $previous 4]) * ([lindex $row 0] - [lindex $previous 0])}]
        }
        set previous $row
    }
    dict create wrong $wrong delays $delays charge_fc [expr {1e15 * $charge / $clocks}]
}

# a printed count as an integer
proc strongarm_decide::count {figures name} {
    set value [dict get $figures $name]
    if {$value != round($value)} {
        error "count: $name = $value is not a whole number"
    }
    return [expr {int(round($value))}]
}

proc strongarm_decide::slowest {delays} {
    set slowest ""
    foreach delay $delays {
        if {$delay ne "" && ($slowest eq "" || $delay > $slowest)} {
            set slowest $delay
        }
    }
    return $slowest
}

# inputs of dv from a list of 20 signed amplitudes, one a clock, each set in the middle of the reset before it
proc strongarm_decide::pwl_inputs {amplitudes} {
    set points [list 0 [expr {[lindex $amplitudes 0] / 2.0}]]
    for {set k 1} {$k < [llength $amplitudes]} {incr k} {
        set change [expr {25 + $k * 100}]
        lappend points ${change}n [expr {[lindex $amplitudes [expr {$k - 1}]] / 2.0}] \
            [expr {$change + 1}]n [expr {[lindex $amplitudes $k] / 2.0}]
    }
    variable inputs
    list [lindex $inputs 0] "vinp INP cm pwl($points)" [lindex $inputs 1] "vinn cm INN pwl($points)"
}

proc strongarm_decide::alternating {amplitude} {
    set amplitudes {}
    for {set k 0} {$k < 20} {incr k} {
        lappend amplitudes [expr {$k % 2 ? -$amplitude : $amplitude}]
    }
    return $amplitudes
}

test strongarm-decide-waveform "wrong decisions, slowest delays and the charge agree with the waveforms" -body {
    set folder [strongarm_deck::run decide_waveform $strongarm_decide::bench $strongarm_decide::wave]
    set figures [strongarm_deck::figures $folder]
    set fast [strongarm_decide::from_wave $folder/wave0.dat 20]
    set slow [strongarm_decide::from_wave $folder/wave1.dat 2]
    list [strongarm_decide::count $figures wrong_decisions] [dict get $fast wrong] [strongarm_decide::count $figures wrong_1mv] [dict get $slow wrong] \
        [expr {abs([dict get $figures delay_30mv_ns] - [strongarm_decide::slowest [dict get $fast delays]]) < 0.005}] \
        [expr {abs([dict get $figures delay_1mv_ns] - [strongarm_decide::slowest [dict get $slow delays]]) < 0.005}] \
        [expr {abs([dict get $figures charge_fc] / [dict get $fast charge_fc] - 1) < 0.002}] \
        [expr {[dict get $figures delay_1mv_ns] > [dict get $figures delay_30mv_ns]}]
} -result {0 0 0 0 1 1 1 1}

# the 1 mV delay is the one that the steps of the bench could shorten: 1 ns steps throughout gave
# 2.43 ns against 2.80 ns at 20 ps
test strongarm-decide-steps "the delays at 19 ps steps throughout are within 1% of the bench's" -body {
    set bench [strongarm_deck::figures [strongarm_deck::run decide_steps_bench $strongarm_decide::bench {}]]
    set fine [strongarm_deck::figures [strongarm_deck::run decide_steps_fine $strongarm_decide::bench \
        [list "  tran 20p \$&stop 0 1n" "  tran 2p \$&stop 0 19p"]]]
    set result {}
    foreach name {delay_30mv_ns delay_1mv_ns charge_fc} {
        lappend result [expr {abs([dict get $bench $name] / [dict get $fine $name] - 1) < 0.01}]
    }
    return $result
} -result {1 1 1}

# one clock of the 20 given the sign of the clock before it is just past the row's limit
test strongarm-decide-one-wrong "an input of the wrong sign at the fourth clock is one wrong decision" -body {
    set amplitudes [lreplace [strongarm_decide::alternating 0.03] 3 3 0.03]
    set folder [strongarm_deck::run decide_one_wrong $strongarm_decide::bench \
        [concat [strongarm_decide::pwl_inputs $amplitudes] $strongarm_decide::wave]]
    set figures [strongarm_deck::figures $folder]
    set wave [strongarm_decide::from_wave $folder/wave0.dat 20]
    list [strongarm_decide::count $figures wrong_decisions] [dict get $wave wrong] [lindex [dict get $wave delays] 3] \
        [expr {abs([dict get $figures delay_30mv_ns] - [strongarm_decide::slowest [dict get $wave delays]]) < 0.005}]
} -result {1 1 {} 1}

# 5 mV at one clock makes it the slowest, first or last
foreach {name clock} {first 0 last 19} {
    test strongarm-decide-slowest-$name "5 mV at the $name clock gives the slowest delay of that clock" -body {
        set amplitudes [strongarm_decide::alternating 0.03]
        set amplitudes [lreplace $amplitudes $clock $clock [expr {[lindex $amplitudes $clock] / 6.0}]]
        set folder [strongarm_deck::run decide_slowest_$name $strongarm_decide::bench \
            [concat [strongarm_decide::pwl_inputs $amplitudes] $strongarm_decide::wave]]
        set figures [strongarm_deck::figures $folder]
        set delays [dict get [strongarm_decide::from_wave $folder/wave0.dat 20] delays]
        set others [lreplace $delays $clock $clock]
        list [expr {abs([dict get $figures delay_30mv_ns] - [lindex $delays $clock]) < 0.005}] \
            [expr {[lindex $delays $clock] > [strongarm_decide::slowest $others] + 0.1}]
    } -result {1 1}
}

# the inputs swapped at the cell decide every clock the wrong way, and a clock held low decides
# nothing; neither prints a delay
foreach {name replacements} {
    swapped {{xdut VDD VSS CLK INP INN OUTP OUTN strongarm} {xdut VDD VSS CLK INN INP OUTP OUTN strongarm}}
    stuck {{vclk CLK 0 pulse(0 {vdd} 50n 50p 50p 49.95n 100n)} {vclk CLK 0 0}}
} {
    test strongarm-decide-$name "a $name cell gives 20 and 2 wrong decisions and no delay" -body {
        set figures [strongarm_deck::figures [strongarm_deck::run decide_$name $strongarm_decide::bench $replacements]]
        list [strongarm_decide::count $figures wrong_decisions] [strongarm_decide::count $figures wrong_1mv] \
            [dict exists $figures delay_30mv_ns] [dict exists $figures delay_1mv_ns]
    } -result {20 2 0 0}
}

test strongarm-decide-no-cell "a netlist without the cell fails the run" -body {
    strongarm_deck::run decide_no_cell $strongarm_decide::bench {} tests/cases/netlist_empty.spice
} -returnCodes error -match glob -result {strongarm_deck: ngspice failed in build/tests/strongarm/decide_no_cell: *}

# a transient that ends before its 20 clocks, as one that ngspice aborts does, gives no figure
test strongarm-decide-short "a transient that ends at 1 us prints no figure" -body {
    set folder [strongarm_deck::run decide_short $strongarm_decide::bench [list "  tran 20p \$&stop 0 1n" "  tran 20p 1u 0 1n"]]
    list [dict keys [dict filter [strongarm_deck::figures $folder] key wrong* delay* charge*]] \
        [regexp {the transient ended at 1E-06 s before 2.05E-06 s} [tiqsize::read_text $folder/run.log]]
} -result {{} 1}
