package require tcltest
namespace import -force tcltest::*

source tools/views/node_caps.tcl

file mkdir build/tests/node_caps

# exit status, output and error output of the tool
proc node_caps_cli {args} {
    set errors build/tests/node_caps/stderr.txt
    set status 0
    if {[catch {exec tclsh tools/views/node_caps.tcl {*}$args 2> $errors} output options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : $code}]
        regsub {\n?child process exited abnormally$} $output "" output
    }
    list $status [string trim $output] [string trim [tiqsize::read_text $errors]]
}

# totals of the tiny pair by hand: p has 2.0 to VSS, 0.5 to q, 0.3 to INP and 0.1 to INN (2.9 fF),
# q has 0.5 to p, 1.5 to VSS and 0.2 to INN (2.2 fF), INP has 0.3 to p and 0.4 to ground (0.7 fF),
# and INN has 0.2 to q and 0.1 to p (0.3 fF)
test node-caps-totals "the totals and difference of the tiny pair are those worked by hand" -body {
    node_caps_cli tests/cases/node_caps_tiny.spice p/q --figures
} -result {0 {cap_p_ff = 2.900
cap_q_ff = 2.200
cap_diff_p_q_ff = 0.700} {}}

test node-caps-reversed "the pair given as q/p keeps the totals and turns the sign of the difference" -body {
    node_caps_cli tests/cases/node_caps_tiny.spice q/p --figures
} -result {0 {cap_q_ff = 2.200
cap_p_ff = 2.900
cap_diff_q_p_ff = -0.700} {}}

test node-caps-ground "a capacitor to node 0 counts toward the total of its net" -body {
    node_caps_cli tests/cases/node_caps_tiny.spice INP/INN --figures
} -result {0 {cap_inp_ff = 0.700
cap_inn_ff = 0.300
cap_diff_inp_inn_ff = 0.400} {}}

test node-caps-same-net "a capacitor between two pieces of one net adds nothing" -body {
    node_caps_cli tests/cases/node_caps_same_net.spice p/q --figures
} -result {0 {cap_p_ff = 2.900
cap_q_ff = 2.200
cap_diff_p_q_ff = 0.700} {}}

# markdown of the tiny pair
test node-caps-markdown "the table and the breakdown with the inputs mirrored" -body {
    lindex [node_caps_cli tests/cases/node_caps_tiny.spice p/q --mirror INP/INN] 1
} -result {| Net a | Net b | a (fF) | b (fF) | a − b (fF) |
|---|---|---:|---:|---:|
| p | q | 2.900 | 2.200 | 0.700 |

Coupling of p and q

| Net | p (fF) | Mirror | q (fF) | p − q (fF) |
|---|---:|---|---:|---:|
| INN | 0.100 | INP | none | 0.100 |
| INP | 0.300 | INN | 0.200 | 0.100 |
| q | 0.500 | p | 0.500 | 0.000 |
| VSS | 2.000 | VSS | 1.500 | 0.500 |}

test node-caps-markdown-reversed "the breakdown of q/p holds the same rows from the other side" -body {
    lrange [split [lindex [node_caps_cli tests/cases/node_caps_tiny.spice q/p --mirror INP/INN] 1] \n] 2 end
} -result {{| q | p | 2.200 | 2.900 | -0.700 |} {} {Coupling of q and p} {} {| Net | q (fF) | Mirror | p (fF) | q − p (fF) |} |---|---:|---|---:|---:| {| INN | 0.200 | INP | 0.300 | -0.100 |} {| INP | none | INN | 0.100 | -0.100 |} {| p | 0.500 | q | 0.500 | 0.000 |} {| VSS | 1.500 | VSS | 2.000 | -0.500 |}}

test node-caps-unmirrored "without the input pair every input is its own mirror" -body {
    lrange [split [lindex [node_caps_cli tests/cases/node_caps_tiny.spice p/q] 1] \n] 8 9
} -result {{| INN | 0.100 | INN | 0.200 | -0.100 |} {| INP | 0.300 | INP | none | 0.300 |}}

test node-caps-two-pairs "each pair gets its own row and breakdown" -body {
    set lines [split [lindex [node_caps_cli tests/cases/node_caps_tiny.spice p/q INP/INN] 1] \n]
    list [lrange $lines 2 3] [lsearch -all -inline -glob $lines Coupling*]
} -result {{{| p | q | 2.900 | 2.200 | 0.700 |} {| INP | INN | 0.700 | 0.300 | 0.400 |}} {{Coupling of p and q} {Coupling of INP and INN}}}

# values
test node-caps-farads "plain, e-notation and ngspice suffix values read as ngspice reads them" -body {
    lmap text {8.8075e-18 1.5f 250a 0.001p 2e-6n 3e-9u 4e-12m 1e-21meg 010f 1F 0.5fF .5f 5.f +1E-15} {
        format %.4f [expr {[node_caps::farads $text] * 1e15}]
    }
} -result {0.0088 1.5000 0.2500 1.0000 2.0000 3.0000 4.0000 1.0000 10.0000 1.0000 0.5000 0.5000 5.0000 1.0000}

test node-caps-farads-unreadable "a value that ngspice would not read as given is no number" -body {
    lmap text {1.5x 1.5ff2 0x10 Inf NaN 1e 1..5 f {}} {node_caps::farads $text}
} -result {{} {} {} {} {} {} {} {} {}}

test node-caps-femto "fF print with three decimals, and a rounded-away negative prints as 0.000" -body {
    lmap value {0.08 -0.0004 0.0004 -0.0006 12.3456} {node_caps::femto $value}
} -result {0.080 0.000 0.000 -0.001 12.346}

# a: 1.5 to b, 0.25 + 1 + 2 + 3 + 4 + 10 to ground (21.75 fF); b: 1.5 to a, 1 + 0.5 to ground (3 fF)
test node-caps-suffix "a netlist of suffix values gives the totals worked by hand" -body {
    node_caps_cli tests/cases/node_caps_suffix.spice a/b --figures
} -result {0 {cap_a_ff = 21.750
cap_b_ff = 3.000
cap_diff_a_b_ff = 18.750} {}}

test node-caps-continued "continued capacitor and subcircuit lines are joined before they are read" -body {
    node_caps_cli tests/cases/node_caps_continued.spice p/q --figures
} -result {0 {cap_p_ff = 2.500
cap_q_ff = 1.500
cap_diff_p_q_ff = 1.000} {}}

# faults
foreach {name arguments message} {
    missing         {tests/cases/node_caps_none.spice p/q}
        {tiqsize: cannot read tests/cases/node_caps_none.spice}
    fields          {tests/cases/node_caps_garbled_fields.spice p/q}
        {node_caps: tests/cases/node_caps_garbled_fields.spice line 3 is not a capacitor of two nodes and a value: C1 q VSS}
    value           {tests/cases/node_caps_garbled_value.spice p/q}
        {node_caps: tests/cases/node_caps_garbled_value.spice line 3: capacitor C1 has the value '1.5e-1x5', which is not a number}
    unknown         {tests/cases/node_caps_tiny.spice p/s}
        {node_caps: net s is not in tests/cases/node_caps_tiny.spice}
    unknown_mirror  {tests/cases/node_caps_tiny.spice p/q --mirror INP/INM}
        {node_caps: net INM is not in tests/cases/node_caps_tiny.spice}
    same_net_only   {tests/cases/node_caps_no_capacitor.spice p/q}
        {node_caps: tests/cases/node_caps_no_capacitor.spice holds no capacitor from net q to another net}
    resistor_only   {tests/cases/node_caps_no_capacitor.spice r/p --figures}
        {node_caps: tests/cases/node_caps_no_capacitor.spice holds no capacitor from net r to another net}
    two_subcircuits {tests/cases/node_caps_two_subcircuits.spice p/q}
        {node_caps: tests/cases/node_caps_two_subcircuits.spice line 5 opens a second subcircuit, so the net names of tests/cases/node_caps_two_subcircuits.spice are not unique}
    inductor        {tests/cases/node_caps_inductor.spice p/q}
        {node_caps: tests/cases/node_caps_inductor.spice line 4 is not a capacitor, resistor, instance or subcircuit line: L0 p q 1n}
    one_net         {tests/cases/node_caps_tiny.spice p}
        {node_caps: 'p' is not a pair of two different nets written a/b}
    same_pair       {tests/cases/node_caps_tiny.spice p/p}
        {node_caps: 'p/p' is not a pair of two different nets written a/b}
    three_nets      {tests/cases/node_caps_tiny.spice p/q/INP}
        {node_caps: 'p/q/INP' is not a pair of two different nets written a/b}
    shared_net      {tests/cases/node_caps_tiny.spice p/q --mirror q/INN}
        {node_caps: net q is in two pairs}
    no_pair         {tests/cases/node_caps_tiny.spice --figures}
        {usage: node_caps.tcl NETLIST PAIR... [--mirror PAIR]... [--figures]}
    no_mirror_pair  {tests/cases/node_caps_tiny.spice p/q --mirror}
        {usage: node_caps.tcl NETLIST PAIR... [--mirror PAIR]... [--figures]}
    unknown_option  {tests/cases/node_caps_tiny.spice p/q --breakdown p/q}
        {usage: node_caps.tcl NETLIST PAIR... [--mirror PAIR]... [--figures]}
} {
    test node-caps-fault-$name "the $name fault exits 1 with its message on stderr and nothing printed" -body {
        node_caps_cli {*}$arguments
    } -result [list 1 {} $message]
}
