package require tcltest
namespace import -force tcltest::*

source blocks/tiq/leaf.tcl
source blocks/tiq/inverter.tcl

# runs tiq::inverter in magic and returns the lines it printed about the case
proc magic_case {arguments {setup ""}} {
    set ::env(TIQ_ARGS) $arguments
    if {$setup ne ""} {
        set ::env(TIQ_SETUP) $setup
    } else {
        unset -nocomplain ::env(TIQ_SETUP)
    }
    set output [exec magic -dnull -noconsole -rcfile blocks/sky130.magicrc tests/magic_case.tcl </dev/null 2>@1]
    set result [dict create]
    foreach line [split $output \n] {
        if {[regexp {^case (\S+) ?(.*)$} $line -> key value]} {
            dict set result $key $value
        }
    }
    return $result
}

foreach {name arguments message} {
    zero        {0 5}     {np = 0 is below 1}
    above_24    {25 1}    {np = 25 is above 24}
    nn_above_24 {1 25}    {nn = 25 is above 24}
    sum_26      {24 2}    {np + nn = 26 is above 25}
    fraction    {1.5 3}   {np = 1.5 is not an integer}
    text        {3 x}     {nn = x is not an integer}
    negative    {-1 3}    {np = -1 is below 1}
    hex         {0x3 3}   {np = 0x3 is not an integer}
    octal       {3 010}   {nn = 010 is not an integer}
    blank       {{ 3} 3}  {np =  3 is not an integer}
} {
    test counts-$name "tiq::check_counts refuses $arguments" -body {
        tiq::check_counts {*}$arguments
    } -returnCodes error -result "tiq::inverter: $message"
}

test counts-limits "counts of 1 and 24, and a sum of 25, are legal" -body {
    tiq::check_counts 1 24
    tiq::check_counts 24 1
    tiq::check_counts 1 1
    tiq::check_counts 12 13
} -result {}

foreach {name arguments pattern} {
    zero     {0 5}   {tiq::inverter: np = 0 is below 1}
    above    {25 1}  {tiq::inverter: np = 25 is above 24}
    sum      {24 2}  {tiq::inverter: np + nn = 26 is above 25}
    fraction {1.5 3} {tiq::inverter: np = 1.5 is not an integer}
    missing  {5}     {wrong # args*}
} {
    test row-$name "magic refuses $arguments and leaves no cell" -body {
        set result [magic_case $arguments]
        list [string match $pattern [dict get $result error]] [dict get $result left]
    } -result {1 {}}
}

foreach {arguments cell} {{1 24} tiq_inv_1_24 {24 1} tiq_inv_24_1} {
    test row-[join $arguments _] "magic builds $arguments from its fingers" -body {
        set result [magic_case $arguments]
        lassign $arguments np nn
        list [dict get $result cell] [dict get $result pfingers] [dict get $result nfingers] [dict get $result left]
    } -result [list $cell [lindex $arguments 0] [lindex $arguments 1] $cell]
}

test row-cleanup "a failure while drawing deletes the half-built cell" -body {
    set result [magic_case {3 2} {proc tiq::place_row {args} { error "planted failure" }}]
    list [dict get $result error] [dict get $result left]
} -result {{planted failure} {}}
