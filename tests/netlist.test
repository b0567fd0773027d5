package require tcltest
namespace import -force tcltest::*

source tools/fit_table/fit_table.tcl
source blocks/tiq/fit.tcl

test netlist-committed "the committed tiq netlist is what netlist.tcl writes" -body {
    set built build/tests/tiq.spice
    exec tclsh blocks/tiq/netlist.tcl $built
    string equal [fit_table::read_file $built] [fit_table::read_file blocks/tiq/tiq.spice]
} -result 1

test netlist-multipliers "every kit device carries mult equal to m, one a side for each of the 23 inverters" -body {
    tiqsize::check_multipliers [fit_table::read_file blocks/tiq/tiq.spice] blocks/tiq/tiq.spice
} -result 46

test netlist-multipliers-m-only "a kit device with m alone fails at its line" -body {
    tiqsize::check_multipliers [fit_table::read_file tests/cases/netlist_m_only.spice] netlist_m_only.spice
} -returnCodes error -result {tiqsize: netlist_m_only.spice line 3 is a kit device without mult: xn out in VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 m=16}

test netlist-multipliers-mult-only "a kit device with mult alone fails at its line" -body {
    tiqsize::check_multipliers [fit_table::read_file tests/cases/netlist_mult_only.spice] netlist_mult_only.spice
} -returnCodes error -result {tiqsize: netlist_mult_only.spice line 2 is a kit device without m: xp out in VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 mult=2}

test netlist-multipliers-neither "a kit device with neither mult nor m fails at its line" -body {
    tiqsize::check_multipliers [fit_table::read_file tests/cases/netlist_no_multipliers.spice] netlist_no_multipliers.spice
} -returnCodes error -result {tiqsize: netlist_no_multipliers.spice line 2 is a kit device without mult or m: xp out in VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1}

test netlist-multipliers-mult-above "mult above m fails at its line" -body {
    tiqsize::check_multipliers [fit_table::read_file tests/cases/netlist_mult_above_m.spice] netlist_mult_above_m.spice
} -returnCodes error -result {tiqsize: netlist_mult_above_m.spice line 2 has mult=3 and m=2, which differ: xp out in VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 mult=3 m=2}

test netlist-multipliers-m-above "m above mult fails at its line" -body {
    tiqsize::check_multipliers [fit_table::read_file tests/cases/netlist_m_above_mult.spice] netlist_m_above_mult.spice
} -returnCodes error -result {tiqsize: netlist_m_above_mult.spice line 3 has mult=2 and m=3, which differ: xn out in VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 mult=2 m=3}

test netlist-multipliers-continued "continuation lines are read with their device, which is named by its first line" -body {
    tiqsize::check_multipliers [fit_table::read_file tests/cases/netlist_continued.spice] netlist_continued.spice
} -returnCodes error -result {tiqsize: netlist_continued.spice line 4 has mult=4 and m=2, which differ: xn out in VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 mult=4  m=2}

test netlist-multipliers-garbled "a multiplier that is not a whole number fails at its line" -body {
    tiqsize::check_multipliers [fit_table::read_file tests/cases/netlist_garbled_m.spice] netlist_garbled_m.spice
} -returnCodes error -result {tiqsize: netlist_garbled_m.spice line 3 has m 'two', not a whole number above 0: xn out in VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 mult=2 m=two}

test netlist-multipliers-own-subcircuit "m on an instance of the project's own subcircuit fails at its line" -body {
    tiqsize::check_multipliers [fit_table::read_file tests/cases/netlist_own_subcircuit_m.spice] netlist_own_subcircuit_m.spice
} -returnCodes error -result {tiqsize: netlist_own_subcircuit_m.spice line 6 puts m on a subcircuit of the project's own (repeat the instance): xa in out VDD VSS pair m=2}

test netlist-multipliers-no-devices "a netlist without kit devices fails" -body {
    tiqsize::check_multipliers [fit_table::read_file tests/cases/netlist_no_devices.spice] netlist_no_devices.spice
} -returnCodes error -result {tiqsize: netlist_no_devices.spice holds no kit device}

test netlist-multipliers-empty "an empty netlist fails" -body {
    tiqsize::check_multipliers [fit_table::read_file tests/cases/netlist_empty.spice] netlist_empty.spice
} -returnCodes error -result {tiqsize: netlist_empty.spice holds no kit device}

test netlist-multipliers-missing "a missing netlist fails" -body {
    tiqsize::check_multipliers [fit_table::read_file tests/cases/netlist_nothing_here.spice] netlist_nothing_here.spice
} -returnCodes error -result {fit_table: cannot read tests/cases/netlist_nothing_here.spice}

test netlist-writers-refuse "both netlist writers refuse kit devices with m alone and write no file" -setup {
    set copy build/tests/refused
    file delete -force $copy
    foreach folder {blocks/tiq blocks/flash3 tools/tiqsize tests/fixtures} {
        file mkdir [file dirname $copy/$folder]
        file copy $folder $copy/$folder
    }
    foreach name {tiq.spice flash3.spice flash3_encoder.spice} {
        file delete {*}[glob -nocomplain $copy/blocks/*/$name]
    }
    exec patch -s -p1 -d $copy < tests/cases/device_line_m_only.patch
} -body {
    set tiq [catch {exec tclsh $copy/blocks/tiq/netlist.tcl} tiq_message]
    set flash3 [catch {exec tclsh $copy/blocks/flash3/netlist.tcl} flash3_message]
    list $tiq [regexp {tiq\.spice line 3 is a kit device without mult: xp_1_24 } $tiq_message] \
        $flash3 [regexp {flash3_encoder\.spice line 3 is a kit device without mult: x} $flash3_message] \
        [glob -nocomplain $copy/blocks/*/*.spice]
} -result {1 1 1 1 {}}
