package require tcltest
namespace import -force tcltest::*

# the layout script runs in a copy of the sources that it reads, with the given sizes.csv, and
# writes under the copy's own build folder
proc strongarm_tile {name sizes} {
    set tree build/tests/strongarm_tile/$name
    file delete -force $tree
    file mkdir $tree/blocks $tree/tools $tree/build/strongarm
    file copy blocks/strongarm blocks/tiq $tree/blocks
    file copy blocks/sky130.magicrc $tree/blocks
    file copy tools/tiqsize $tree/tools
    file copy -force $sizes $tree/blocks/strongarm/sizes.csv
    set status [catch {exec sh -c "cd $tree && magic -dnull -noconsole -rcfile blocks/sky130.magicrc blocks/strongarm/tile.tcl </dev/null" 2>@1} output]
    set errors [regexp -all -inline -line {^tile\.tcl: .*$} $output]
    list $status $errors [file exists $tree/build/strongarm/strongarm.gds]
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

rename strongarm_tile {}
