package require tcltest
namespace import -force tcltest::*

source tools/fit_table/fit_table.tcl
source blocks/flash3/table.tcl
source blocks/tiq/fit.tcl

test flash3-netlist-committed "the committed encoder netlist is what netlist.tcl writes" -body {
    exec tclsh blocks/flash3/netlist.tcl build/tests/flash3
    string equal [fit_table::read_file build/tests/flash3/flash3_encoder.spice] \
        [fit_table::read_file blocks/flash3/flash3_encoder.spice]
} -result 1

test flash3-netlist-devices "138 kit devices, each with mult equal to m" -body {
    tiqsize::check_multipliers [fit_table::read_file blocks/flash3/flash3_encoder.spice] flash3_encoder.spice
} -result 138

test flash3-netlist-rom "ROM fingers of the netlist are those of the fixture" -body {
    set found {}
    foreach line [split [fit_table::read_file blocks/flash3/flash3_encoder.spice] \n] {
        if {[regexp {^xrom\S+ b([0-2]) w([1-7]) VSS VSS } $line -> bit word]} {
            lappend found [list $word $bit]
        }
    }
    expr {$found eq [flash3::rom_devices [flash3::read_table tests/fixtures/thermometer_table.tsv]]}
} -result 1

test flash3-netlist-converter-committed "the committed converter netlist is what netlist.tcl writes" -body {
    exec tclsh blocks/flash3/netlist.tcl build/tests/flash3
    string equal [fit_table::read_file build/tests/flash3/flash3.spice] \
        [fit_table::read_file blocks/flash3/flash3.spice]
} -result 1

test flash3-netlist-converter-ports "the converter's ports" -body {
    regexp -inline -line {^\.subckt flash3 .*$} [fit_table::read_file blocks/flash3/flash3.spice]
} -result {{.subckt flash3 VDD VSS VIN D2 D1 D0}}

test flash3-netlist-converter-devices "28 comparator and 138 encoder devices, each with mult equal to m" -body {
    tiqsize::check_multipliers [fit_table::read_file blocks/flash3/flash3.spice] flash3.spice
} -result 166

test flash3-netlist-comparator4 "comparator 4: quantizer VIN to t4 and balancing stage t4 to c4, two p fingers and one n finger each" -body {
    regexp -all -inline -line {^x\S+(q|bal)4 .*$} [fit_table::read_file blocks/flash3/flash3.spice]
} -result {{xpq4 t4 VIN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 mult=2 m=2} q {xnq4 t4 VIN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 mult=1 m=1} q {xpbal4 c4 t4 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 mult=2 m=2} bal {xnbal4 c4 t4 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 mult=1 m=1} bal}

test flash3-netlist-keeper4 "keeper 4: two p fingers from VDD and six n fingers from VSS in series to r4, every gate on s4" -body {
    set devices {}
    foreach line [split [fit_table::read_file blocks/flash3/flash3_encoder.spice] \n] {
        if {[regexp {^xk([pn])4_\d+ (\S+) (\S+) (\S+) } $line -> type drain gate source]} {
            lappend devices "$type $source $gate $drain"
        }
    }
    return $devices
} -result {{p VDD s4 kp4_1} {p kp4_1 s4 r4} {n VSS s4 kn4_1} {n kn4_1 s4 kn4_2} {n kn4_2 s4 kn4_3} {n kn4_3 s4 kn4_4} {n kn4_4 s4 kn4_5} {n kn4_5 s4 r4}}

test flash3-netlist-word-inputs "every word line is decoded from latched nodes only, never from a c_k" -body {
    set inputs {}
    foreach line [split [fit_table::read_file blocks/flash3/flash3_encoder.spice] \n] {
        if {[regexp {^xn([ab])([1-6]) w\d (\S+) } $line -> input word gate]} {
            lappend inputs $word$input=$gate
        }
        if {[regexp {^xnw7 w7 (\S+) } $line -> gate]} {
            lappend inputs 7=$gate
        }
    }
    return $inputs
} -result {7=r7 1a=r1 1b=s2 2a=r2 2b=s3 3a=r3 3b=s4 4a=r4 4b=s5 5a=r5 5b=s6 6a=r6 6b=w7}
