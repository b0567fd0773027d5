package require tcltest
namespace import -force tcltest::*

source tests/strongarm_deck.tcl
source benches/strongarm/pair_draws.tcl

set pair_draws_seed 7
set pair_draws_dir $strongarm_deck::out/pair_draws
set pair_draws_header $strongarm_deck::out/pair_draws_header.spice

# the header that sign-off would write for tt with mismatch
file mkdir $strongarm_deck::out
set channel [open $pair_draws_header w]
puts $channel [join [strongarm_deck::header tt 1 $pair_draws_seed] \n]
close $channel

# exit status and trimmed output of the command, with only the variables given
proc pair_draws_cli {variables} {
    set environment [list -u SIGNOFF_HEADER -u SIGNOFF_NETLIST -u SIGNOFF_DIR -u SPICE_USERINIT_DIR]
    dict for {name value} $variables {
        lappend environment $name=$value
    }
    set status 0
    if {[catch {exec env {*}$environment tclsh benches/strongarm/pair_draws.tcl 2>@1} output options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : $code}]
        regsub {\n?child process exited abnormally$} $output "" output
    }
    list $status [string trim $output]
}

proc pair_draws_netlist {netlist args} {
    pair_draws_cli [list SIGNOFF_HEADER $::pair_draws_header SIGNOFF_NETLIST $netlist SIGNOFF_DIR $::pair_draws_dir {*}$args]
}

# device finding
test strongarm-pair-draws-schematic "the schematic gives one device a side of two fingers, the INP one first" -body {
    pair_draws::pair blocks/strongarm/strongarm.spice
} -result {INP {{xinp 2}} INN {{xinq 2}}}

test strongarm-pair-draws-extracted "the extracted netlist gives two single fingers a side by the base name of the gate, an INN one first, and no dummy" -body {
    pair_draws::pair tests/cases/pair_draws_extracted.spice
} -result {INP {{x20 1} {x28 1}} INN {{x0 1} {x15 1}}}

# refusals
test strongarm-pair-draws-no-inn "a netlist without an INN device is refused" -body {
    pair_draws_netlist tests/cases/pair_draws_no_inn.spice
} -result {1 {pair_draws: the subcircuit strongarm in tests/cases/pair_draws_no_inn.spice has no sky130_fd_pr__nfet_g5v0d10v5 with its gate on INN}}

test strongarm-pair-draws-unequal "mult=2 against three devices, one of them mult=1, is refused" -body {
    pair_draws_netlist tests/cases/pair_draws_unequal.spice
} -result {1 {pair_draws: the subcircuit strongarm in tests/cases/pair_draws_unequal.spice has 2 fingers on INP and 3 on INN}}

test strongarm-pair-draws-garbled "a finger with three nodes is refused" -body {
    pair_draws_netlist tests/cases/pair_draws_garbled.spice
} -result {1 {pair_draws: tests/cases/pair_draws_garbled.spice holds 'X2 q__label8xt2 INN__label4xt1 VSS__label0xt2 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1', with 3 nodes, not drain, gate, source and bulk}}

test strongarm-pair-draws-missing-file "a missing netlist is refused" -body {
    pair_draws_netlist tests/cases/pair_draws_nothing_here.spice
} -result {1 {tiqsize: cannot read tests/cases/pair_draws_nothing_here.spice}}

test strongarm-pair-draws-missing-variable "a command without SIGNOFF_NETLIST is refused" -body {
    pair_draws_cli [list SIGNOFF_HEADER $pair_draws_header SIGNOFF_DIR $pair_draws_dir]
} -result {1 {pair_draws: SIGNOFF_NETLIST is not set}}

test strongarm-pair-draws-failed-run "a run without the kit's models fails with ngspice's error" -setup {
    set empty $strongarm_deck::out/pair_draws_empty.spice
    close [open $empty w]
} -body {
    lassign [pair_draws_cli [list SIGNOFF_HEADER $empty SIGNOFF_NETLIST blocks/strongarm/strongarm.spice \
        SIGNOFF_DIR $pair_draws_dir]] status output
    list $status [regexp {^tiqsize: ngspice failed in .*pair_draws: Error: unknown subckt} $output]
} -result {1 1}

# ngspice reads the run folder's .spiceinit and not the one in SPICE_USERINIT_DIR
test strongarm-pair-draws-user-init "a SPICE_USERINIT_DIR whose .spiceinit lacks ngbehavior=hsa leaves the kit's mode on" -setup {
    set init $strongarm_deck::out/pair_draws_no_hsa
    file delete -force $init
    file mkdir $init
    set channel [open $init/.spiceinit w]
    puts $channel "set num_threads=1"
    close $channel
} -body {
    lassign [pair_draws_netlist blocks/strongarm/strongarm.spice SPICE_USERINIT_DIR $init] status output
    list $status [regexp -all -line {^pair_mv = } $output] \
        [regexp -line {^Note: Compatibility modes selected: hs a} [tiqsize::read_text $pair_draws_dir/pair_draws/ngspice.log]]
} -result {0 1 1}

test strongarm-pair-draws-no-hsa "a log without the kit's compatibility mode fails" -body {
    pair_draws::means tests/cases/pair_draws_no_hsa.txt {INP {{xa 1}} INN {{xb 1}}}
} -returnCodes error -result {pair_draws: ngspice ran without ngbehavior=hsa in tests/cases}

# reading the log
set pair_draws_mixed {INP {{xa 2} {xb 1}} INN {{x0 1} {x1 1} {x2 1}}}

test strongarm-pair-draws-weighted "each side's mean weighs a device by its fingers" -body {
    lmap mean [pair_draws::means tests/cases/pair_draws_weighted.txt $pair_draws_mixed] {format %.6f $mean}
} -result {0.001000 0.002000}

test strongarm-pair-draws-nan "a value that is not a number fails" -body {
    pair_draws::means tests/cases/pair_draws_nan.txt $pair_draws_mixed
} -returnCodes error -result {pair_draws: tests/cases/pair_draws_nan.txt holds no value of delvto_3 (x1 on INN)}

# the draws of draws.sp
test strongarm-pair-draws-agree "on the schematic at one seed the command's pair_mv is that of draws.sp within 1e-6 mV" -body {
    set reference [strongarm_deck::figures [strongarm_deck::run pair_draws_reference benches/strongarm/draws.sp {} \
        blocks/strongarm/strongarm.spice 1 $pair_draws_seed]]
    lassign [pair_draws_netlist blocks/strongarm/strongarm.spice] status output
    set figures [dict create]
    foreach line [split $output \n] {
        if {![regexp {^(\w+) = (\S+)$} $line -> name value]} {
            error "pair_draws printed '$line', which is not 'name = number'"
        }
        dict set figures $name $value
    }
    list $status [lsort [dict keys $figures]] [dict get $figures pair_fingers] \
        [expr {abs([dict get $figures pair_mv]) > 1.0}] \
        [expr {abs([dict get $figures pair_mv] - [dict get $reference pair_mv]) <= 1e-6}]
} -result {0 {pair_fingers pair_mv} 2 1 1}
