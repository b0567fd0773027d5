package require tcltest
namespace import -force tcltest::*

source blocks/strongarm/netlist.tcl

test strongarm-netlist-committed "the committed netlist is what netlist.tcl writes from sizes.csv" -body {
    exec tclsh blocks/strongarm/netlist.tcl build/tests/strongarm_netlist/strongarm.spice
    string equal [tiqsize::read_text build/tests/strongarm_netlist/strongarm.spice] \
        [tiqsize::read_text blocks/strongarm/strongarm.spice]
} -result 1

test strongarm-netlist-ports "the cell's ports" -body {
    regexp -inline -line {^\.subckt strongarm .*$} [tiqsize::read_text blocks/strongarm/strongarm.spice]
} -result {{.subckt strongarm VDD VSS CLK INP INN OUTP OUTN}}

test strongarm-netlist-devices "15 kit devices, each with mult equal to m" -body {
    tiqsize::check_multipliers [tiqsize::read_text blocks/strongarm/strongarm.spice] strongarm.spice
} -result 15

# unequal sizes, so that a swapped column shows
test strongarm-netlist-sizes "each size reaches its devices, and the q side mirrors the p side" -body {
    set lines [split [strongarm::netlist {ni 3 nn 5 np 7 nt 11}] \n]
    set fingers {}
    foreach line $lines {
        if {[regexp {^(x\S+) (\S+) (\S+) (\S+) \S+ sky130_fd_pr__(\w)fet_g5v0d10v5 w=1 l=1 mult=(\d+) m=\d+$} $line -> name drain gate source type count]} {
            lappend fingers "$name $drain $gate $source $type$count"
        }
    }
    lrange $fingers 0 6
} -result {{xtail tail CLK VSS n11} {xinp p INP tail n3} {xinq q INN tail n3} {xnlp xp xq p n5} {xnlq xq xp q n5} {xplp xp xq VDD p7} {xplq xq xp VDD p7}}

test strongarm-netlist-reset-buffers "one finger for each reset pfet and output inverter device" -body {
    set found {}
    foreach line [split [strongarm::netlist {ni 3 nn 5 np 7 nt 11}] \n] {
        if {[regexp {^(x(?:rs|buf)\S+) (\S+) (\S+) .* mult=1 m=1$} $line -> name drain gate]} {
            lappend found "$name $drain $gate"
        }
    }
    set found
} -result {{xrsp p CLK} {xrsq q CLK} {xrsxp xp CLK} {xrsxq xq CLK} {xbufpp OUTP xp} {xbufnp OUTP xp} {xbufpq OUTN xq} {xbufnq OUTN xq}}

test strongarm-netlist-read "the committed sizes" -body {
    strongarm::read_sizes blocks/strongarm/sizes.csv
} -result {ni 2 nn 2 np 2 nt 4}

foreach {name message} {
    no_rows  {tests/cases/strongarm_sizes_no_rows.csv holds 0 rows of sizes, not one}
    two_rows {tests/cases/strongarm_sizes_two_rows.csv holds 2 rows of sizes, not one}
    zero     {tests/cases/strongarm_sizes_zero.csv line 2: nn '0' is not a whole number of one or more}
    text     {tests/cases/strongarm_sizes_text.csv line 2: nn 'two' is not a whole number of one or more}
    hex      {tests/cases/strongarm_sizes_hex.csv line 2: nn '0x2' is not a whole number of one or more}
    short    {tiqsize: tests/cases/strongarm_sizes_short.csv line 2: 3 fields where the header has 4}
    columns  {tests/cases/strongarm_sizes_columns.csv has columns 'ni,np,nn,nt', not 'ni,nn,np,nt'}
} {
    test strongarm-netlist-sizes-$name "a sizes file with $name fails" -body {
        strongarm::read_sizes tests/cases/strongarm_sizes_$name.csv
    } -returnCodes error -result $message
}

test strongarm-netlist-missing "a missing sizes file fails, and the script writes no netlist" -body {
    file delete -force build/tests/strongarm_netlist/missing.spice
    list [catch {exec tclsh blocks/strongarm/netlist.tcl build/tests/strongarm_netlist/missing.spice tests/cases/strongarm_sizes_none.csv 2>@1}] \
        [file exists build/tests/strongarm_netlist/missing.spice]
} -result {1 0}
