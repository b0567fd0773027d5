package require tcltest
namespace import -force tcltest::*

# the layout script runs in a copy of the sources that it reads, with the given sizes.csv and
# the string map changes applied to the copy's tile.tcl, and writes under the copy's own build
# folder
proc strongarm_tile {name sizes {changes {}}} {
    set tree build/tests/strongarm_tile/$name
    file delete -force $tree
    file mkdir $tree/blocks $tree/tools $tree/build/strongarm
    file copy blocks/strongarm blocks/tiq $tree/blocks
    file copy blocks/sky130.magicrc $tree/blocks
    file copy tools/tiqsize $tree/tools
    file copy -force $sizes $tree/blocks/strongarm/sizes.csv
    if {$changes ne {}} {
        set text [strongarm_read $tree/blocks/strongarm/tile.tcl]
        set changed [string map $changes $text]
        if {$changed eq $text} {
            error "the changes $changes leave tile.tcl as it was"
        }
        strongarm_write $tree/blocks/strongarm/tile.tcl $changed
    }
    set status [catch {exec sh -c "cd $tree && magic -dnull -noconsole -rcfile blocks/sky130.magicrc blocks/strongarm/tile.tcl </dev/null" 2>@1} output]
    set errors [regexp -all -inline -line {^tile\.tcl: .*$} $output]
    list $status $errors [file exists $tree/build/strongarm/strongarm.gds]
}

proc strongarm_read {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc strongarm_write {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# name, direction, use and layers of each PIN of a LEF file, in the file's order
proc strongarm_lef_pins {path} {
    set pins {}
    set pin ""
    foreach line [split [strongarm_read $path] \n] {
        set words [regexp -all -inline {[^\s;]+} $line]
        switch -- [lindex $words 0] {
            PIN {
                set pin [lindex $words 1]
                dict set pins $pin {direction {} use {} layers {}}
            }
            DIRECTION - USE {
                if {$pin ne ""} {
                    dict set pins $pin [string tolower [lindex $words 0]] [lindex $words 1]
                }
            }
            LAYER {
                if {$pin ne "" && [lindex $words 1] ni [dict get $pins $pin layers]} {
                    dict with pins $pin {lappend layers [lindex $words 1]}
                }
            }
            END {
                if {[lindex $words 1] eq $pin} {
                    set pin ""
                }
            }
        }
    }
    if {[dict size $pins] == 0} {
        error "$path holds no PIN"
    }
    dict for {pin fields} $pins {
        if {[dict get $fields direction] eq "" || [dict get $fields use] eq ""} {
            error "$path: PIN $pin has no DIRECTION or no USE"
        }
    }
    return [dict values [dict map {pin fields} $pins {list $pin {*}[dict values $fields]}]]
}

# "" if the LEF's pins are the ports of the .subckt line of spice, in order, with the
# direction and use of each, or else what differs
proc strongarm_lef_check {lef spice} {
    set kinds {
        VDD {INOUT POWER} VSS {INOUT GROUND} CLK {INPUT CLOCK} INP {INPUT ANALOG}
        INN {INPUT ANALOG} OUTP {OUTPUT SIGNAL} OUTN {OUTPUT SIGNAL}
    }
    if {![regexp -line {^\.subckt strongarm (.*)$} [strongarm_read $spice] -> ports]} {
        error "$spice holds no .subckt strongarm line"
    }
    set wanted [lmap port $ports {list $port {*}[dict get $kinds $port]}]
    set found [lmap pin [strongarm_lef_pins $lef] {lrange $pin 0 2}]
    if {$found ne $wanted} {
        return "pins '[join $found {, }]' against ports '[join $wanted {, }]'"
    }
    return ""
}

test strongarm-tile-committed "the committed sizes give a layout" -body {
    strongarm_tile committed blocks/strongarm/sizes.csv
} -result {0 {} 1}

test strongarm-tile-odd-tail "an odd tail count stops the build" -body {
    strongarm_tile odd_tail tests/cases/strongarm_sizes_odd_tail.csv
} -result {1 {{tile.tcl: strongarm::sizes: nt = 3; the tail is drawn as an even count}} 0}

test strongarm-tile-six "six fingers a side stop the build" -body {
    strongarm_tile six tests/cases/strongarm_sizes_six.csv
} -result {1 {{tile.tcl: strongarm::sizes: ni = 6; the checkerboard quads are drawn for two or four fingers a side}} 0}

# four fingers a side are two-finger units, whose rings the project's check reads
test strongarm-tile-four "four fingers a side give a layout with closed rings" -body {
    set result [strongarm_tile four tests/cases/strongarm_sizes_four.csv]
    set output [exec tclsh tools/guardring/check.tcl build/tests/strongarm_tile/four/build/strongarm/strongarm.gds strongarm 2>/dev/null]
    lappend result [regexp -all -inline -line {^guard_ring = \d$} $output]
} -result {0 {} 1 {{guard_ring = 1}}}

test strongarm-tile-lef "the LEF's pins are the netlist's ports with their directions and uses" -body {
    set result [strongarm_tile lef blocks/strongarm/sizes.csv]
    set lef build/tests/strongarm_tile/lef/build/strongarm/strongarm.lef
    list {*}$result [strongarm_lef_pins $lef] [strongarm_lef_check $lef blocks/strongarm/strongarm.spice]
} -result {0 {} 1 {{VDD INOUT POWER met1} {VSS INOUT GROUND met1} {CLK INPUT CLOCK met2} {INP INPUT ANALOG met2} {INN INPUT ANALOG met2} {OUTP OUTPUT SIGNAL met2} {OUTN OUTPUT SIGNAL met2}} {}}

test strongarm-tile-lef-four "four fingers a side give the same pins" -body {
    strongarm_tile four_lef tests/cases/strongarm_sizes_four.csv
    strongarm_lef_check build/tests/strongarm_tile/four_lef/build/strongarm/strongarm.lef blocks/strongarm/strongarm.spice
} -result {}

# the LEF of the committed sizes with the PIN OUTN cut out
test strongarm-tile-lef-missing "a LEF without the pin OUTN fails" -body {
    set text [strongarm_read build/tests/strongarm_tile/lef/build/strongarm/strongarm.lef]
    if {![regsub {\n  PIN OUTN\n.*?\n  END OUTN} $text {} text]} {
        error "no PIN OUTN"
    }
    strongarm_write build/tests/strongarm_tile/lef/missing.lef $text
    strongarm_lef_check build/tests/strongarm_tile/lef/missing.lef blocks/strongarm/strongarm.spice
} -result {pins 'VDD INOUT POWER, VSS INOUT GROUND, CLK INPUT CLOCK, INP INPUT ANALOG, INN INPUT ANALOG, OUTP OUTPUT SIGNAL' against ports 'VDD INOUT POWER, VSS INOUT GROUND, CLK INPUT CLOCK, INP INPUT ANALOG, INN INPUT ANALOG, OUTP OUTPUT SIGNAL, OUTN OUTPUT SIGNAL'}

test strongarm-tile-lef-swapped "a LEF with the uses of INP and CLK swapped fails" -body {
    set text [strongarm_read build/tests/strongarm_tile/lef/build/strongarm/strongarm.lef]
    set text [string map {"USE CLOCK" "USE ANALOG" "USE ANALOG" "USE CLOCK"} $text]
    strongarm_write build/tests/strongarm_tile/lef/swapped.lef $text
    strongarm_lef_check build/tests/strongarm_tile/lef/swapped.lef blocks/strongarm/strongarm.spice
} -match glob -result {pins 'VDD INOUT POWER, VSS INOUT GROUND, CLK INPUT ANALOG, INP INPUT CLOCK, INN INPUT CLOCK, *' against ports *}

test strongarm-tile-lef-no-use "a PIN without USE fails" -body {
    set text [strongarm_read build/tests/strongarm_tile/lef/build/strongarm/strongarm.lef]
    strongarm_write build/tests/strongarm_tile/lef/no_use.lef [string map {"USE CLOCK ;" ""} $text]
    strongarm_lef_pins build/tests/strongarm_tile/lef/no_use.lef
} -returnCodes error -result {build/tests/strongarm_tile/lef/no_use.lef: PIN CLK has no DIRECTION or no USE}

test strongarm-tile-lef-no-file "a missing LEF fails" -body {
    strongarm_lef_pins build/tests/strongarm_tile/lef/none.lef
} -returnCodes error -match glob -result {couldn't open "build/tests/strongarm_tile/lef/none.lef"*}

# a port left without its label stops the build after the GDS, and leaves no LEF
test strongarm-tile-no-label "a port without a label stops the LEF" -body {
    set line {    port_label OUTN metal2 $spine_out [expr {$platch + 1.0}] [spine_area $spine_out $out_span]}
    set result [strongarm_tile no_label blocks/strongarm/sizes.csv [list $line\n {}]]
    lappend result [file exists build/tests/strongarm_tile/no_label/build/strongarm/strongarm.lef]
} -result {1 {{tile.tcl: strongarm::write_lef: port OUTN has no label}} 1 0}

rename strongarm_tile {}
rename strongarm_read {}
rename strongarm_write {}
rename strongarm_lef_pins {}
rename strongarm_lef_check {}
