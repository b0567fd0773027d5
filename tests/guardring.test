package require tcltest
namespace import -force tcltest::*

source tools/guardring/check.tcl

# exit status of the check in magic and the lines that it prints of its own
proc guardring_run {args} {
    set status [catch {exec tclsh tools/guardring/check.tcl {*}$args 2>@1} output options]
    if {$status} {
        set code [lindex [dict get $options -errorcode] 2]
    } else {
        set code 0
    }
    set lines [list $code]
    foreach line [split $output \n] {
        if {[regexp {^guard_?ring} $line]} {
            lappend lines $line
        }
    }
    return $lines
}

proc guardring_um {args} {
    lmap value $args {expr {round($value * 200)}}
}

# rings of 0.3 um tap around a finger at the origin, in 5 nm units
set ring [list [guardring_um -0.9 -0.9 2.4 -0.6] [guardring_um -0.9 1.8 2.4 2.1] \
    [guardring_um -0.9 -0.6 -0.6 1.8] [guardring_um 2.1 -0.6 2.4 1.8]]
set finger [list [guardring_um 0 0 0.5 1] [guardring_um 0.5 0 1 1] [guardring_um 1 0 1.5 1]]
set cut [list [guardring_um -0.9 -0.9 0.45 -0.6] [guardring_um 0.75 -0.9 2.4 -0.6] {*}[lrange $ring 1 end]]

# layouts in magic
foreach {name result} {
    pass {0 {guard_ring = 1}}
    gap_p {0 {guardring: gap in the p-tap ring near (0.6, -0.75) um} {guard_ring = 0}}
    gap_n {0 {guardring: gap in the n-tap ring near (6.25, 1.95) um} {guard_ring = 0}}
    outside {0 {guardring: nfet diffusion at (-3.75, 0.5) um is outside the p-tap ring} {guard_ring = 0}}
    no_ring {0 {guardring: no p-tap ring} {guard_ring = 0}}
    corner {0 {guardring: gap in the p-tap ring near (2.1, 1.8) um} {guard_ring = 0}}
    bars {0 {guard_ring = 1}}
} {
    test guardring-$name "guardring_$name.mag gives [lindex $result end]" -body {
        guardring_run tests/cases/guardring_$name.mag
    } -result $result
}

test guardring-gds "the GDS of the bars case passes, read from its top cell with the fingers flattened on input" -setup {
    set folder build/tests/guardring
    file delete -force $folder
    file mkdir $folder
    set channel [open $folder/write.tcl w]
    puts $channel "load tests/cases/guardring_bars\ngds write $folder/guardring_bars.gds\nquit -noprompt"
    close $channel
    exec magic -dnull -noconsole -rcfile blocks/sky130.magicrc $folder/write.tcl </dev/null >/dev/null 2>@1
} -body {
    list [guardring_run $folder/guardring_bars.gds] [guardring::gds_structures $folder/guardring_bars.gds]
} -result {{0 {guard_ring = 1}} {{guardring_pfinger guardring_nfinger guardring_bars} {guardring_nfinger guardring_pfinger}}}

test guardring-gds-garbled "a GDS file that is no stream fails before magic reads it" -setup {
    file mkdir build/tests/guardring
    set channel [open build/tests/guardring/garbled.gds w]
    puts $channel "not a stream"
    close $channel
} -body {
    guardring_run build/tests/guardring/garbled.gds
} -match regexp -result {^1 {guardring: \S+/garbled\.gds is not a GDS stream \(no header\)}$}

# checks that cannot run
test guardring-missing "a missing layout fails without starting magic" -body {
    guardring_run tests/cases/guardring_nothing_here.mag
} -result {1 {guardring: no layout tests/cases/guardring_nothing_here.mag}}

test guardring-garbled "a .mag that magic cannot read fails" -body {
    guardring_run tests/cases/guardring_garbled.mag
} -result {1 {guardring: magic could not read the layout: File guardring_garbled contained format error}}

test guardring-missing-subcell "a subcell that magic cannot find fails, though flatten would drop it" -body {
    guardring_run tests/cases/guardring_missing_child.mag
} -match regexp -result {^1 {guardring: magic could not read the layout: File \S+/guardring_nothing_here\.mag couldn't be read}$}

test guardring-missing-cell "a cell that the layout does not hold fails" -body {
    guardring_run tests/cases/guardring_pass.mag guardring_other
} -match regexp -result {^1 {guardring: \S+/guardring_pass\.mag has no cell guardring_other}$}

test guardring-no-devices "a cell with taps and no devices fails" -body {
    guardring_run tests/cases/guardring_no_devices.mag
} -result {1 {guardring: the cell has no nfet and no pfet diffusion}}

test guardring-no-magic "a magic that cannot be started fails" -setup {
    set saved [array get env MAGIC]
    set env(MAGIC) build/tests/guardring/no_magic_here
} -body {
    guardring_run tests/cases/guardring_pass.mag
} -cleanup {
    unset env(MAGIC)
    array set env $saved
} -match regexp -result {^1 {guardring: couldn't execute "build/tests/guardring/no_magic_here": no such file or directory}$}

test guardring-usage "the check wants a layout" -body {
    guardring_run
} -result {1 {guardring: usage: tclsh tools/guardring/check.tcl ?--netlist NETLIST? LAYOUT ?CELL?}}

# geometry on rectangle lists
test guardring-ring-closed "a closed ring holds, and taps of its own inside may touch it" -body {
    list [guardring::ring_problem $ring $finger] \
        [guardring::ring_problem [list {*}$ring [guardring_um -0.6 -0.5 2.1 -0.3] [guardring_um 1.7 -0.3 2.1 1.8]] $finger]
} -result {{} {}}

test guardring-ring-gap "a gap one tap wide is named at its middle" -body {
    guardring::ring_problem $cut $finger
} -result {gap 120.0 -150.0}

test guardring-ring-corner "bars that touch at a corner leave a gap there" -body {
    guardring::ring_problem [list [guardring_um -0.9 -0.9 2.1 -0.6] [guardring_um -0.9 1.8 2.1 2.1] \
        [guardring_um -0.9 -0.6 -0.6 1.8] [guardring_um 2.1 -0.9 2.4 1.8]] $finger
} -result {gap 420 360}

test guardring-ring-side "a ring without its right side is named at the mouth" -body {
    guardring::ring_problem [lrange $ring 0 2] $finger
} -result {gap 390.0 120.0}

test guardring-ring-bar "a lone bar is no ring" -body {
    guardring::ring_problem [lrange $ring 0 0] $finger
} -result {open 50.0 100.0}

test guardring-ring-outside "a finger beside a closed ring is outside it" -body {
    guardring::ring_problem $ring [list {*}$finger [guardring_um -4 0 -3.5 1]]
} -result {outside -750.0 100.0}

test guardring-ring-pieces "a second piece facing the outside fails" -body {
    guardring::ring_problem [list {*}$ring [guardring_um 3 0 3.3 1]] $finger
} -result {pieces -180 -180 600 0 2}

test guardring-ring-empty "no tap is no ring, and no device needs none" -body {
    list [guardring::ring_problem {} $finger] [guardring::ring_problem $ring {}]
} -result {none {}}

test guardring-describe "problems are named in um" -body {
    list [guardring::describe {gap 120.0 -150.0} p-tap nfet 0.005] \
        [guardring::describe {pieces -180 -180 600 0 2} n-tap pfet 0.005] \
        [guardring::format_um -0.00001] [guardring::format_um 10.0]
} -result {{guardring: gap in the p-tap ring near (0.6, -0.75) um} {guardring: 2 separate n-tap pieces face the outside, the first two near (-0.9, -0.9) um and (3, 0) um} 0 10}

test guardring-check-order "with both rings cut the p-tap is named" -body {
    set layout [dict create scale {1 2} triangles {} layers [dict create \
        mvpsubdiff $cut mvndiff $finger \
        mvnsubdiff [lmap rect $cut {lmap {value} $rect {expr {$value + 1000}}}] \
        mvpdiff [lmap rect $finger {lmap {value} $rect {expr {$value + 1000}}}]]]
    set layers [guardring::class_layers [guardring::tech_names $env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.tech]]
    guardring::check $layout $layers 0.005
} -result {guardring: gap in the p-tap ring near (0.6, -0.75) um}

# tech names and .mag text
test guardring-classes "the classes resolve to the names of the kit's tech file" -body {
    set layers [guardring::class_layers [guardring::tech_names $env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.tech]]
    list [dict get $layers ptap] [dict get $layers ntap] \
        [lrange [dict get $layers nfet] 0 4] [lsearch -inline [dict get $layers pfet] mvpmos]
} -result {{psubdiff mvpsubdiff psubdiffcont mvpsubdiffcont} {nsubdiff mvnsubdiff nsubdiffcont mvnsubdiffcont} {ndiff mvndiff ndiffc mvndiffc nmos} mvpmos}

test guardring-classes-unknown "a class name that the tech file lacks fails" -body {
    guardring::class_layers {psd psubdiff}
} -returnCodes error -result {the tech file has no layer type mvpsd}

test guardring-parse "magscale, rectangles and triangles are read, and a triangle counts for a device only" -body {
    set layout [guardring::parse_mag "magic\ntech sky130A\nmagscale 1 2\n<< mvpsubdiff >>\nrect 0 0 10 20\ntri 10 0 20 20 se\n<< mvndiff >>\ntri 0 30 10 40 nw\n<< labels >>\nrlabel metal1 0 0 1 1 0 vss\n<< end >>"]
    list [dict get $layout scale] [guardring::class_rects $layout mvpsubdiff ptap] [guardring::class_rects $layout mvndiff nfet] \
        [dict get [guardring::parse_mag "magic\n<< end >>"] scale]
} -result {{1 2} {{0 0 10 20}} {{0 30 10 40}} {1 1}}

test guardring-parse-errors "an unflattened, cut off or foreign text fails" -body {
    lmap text [list "magic\nuse finger finger_0\n<< end >>" "magic\n<< mvndiff >>\nrect 0 0 1 1" "text\n<< end >>"] {
        catch {guardring::parse_mag $text} message
        set message
    }
} -result {{the flattened cell still holds the instance finger_0} {the layout has no << end >> line} {not a Magic layout}}

# the netlist that sign-off simulates ties the layout to the circuit
foreach {name netlist result} {
    labelled tests/cases/guardring_ports.spice {0 {guard_ring = 1}}
    unlabelled tests/cases/guardring_ports_extra.spice {1 {guardring: the layout of guardring_ports labels no port OUT of the netlist}}
    missing tests/cases/guardring_nothing_here.spice {1 {guardring: no netlist tests/cases/guardring_nothing_here.spice}}
    no_subcircuit tests/cases/pelgrom_netlist_thin.spice {1 {guardring: tests/cases/pelgrom_netlist_thin.spice holds no subcircuit guardring_ports}}
} {
    test guardring-netlist-$name "a check against the netlist $netlist gives [lindex $result end]" -body {
        guardring_run --netlist $netlist tests/cases/guardring_ports.mag guardring_ports
    } -result $result
}

test guardring-netlist-cell "a check against a netlist names the cell" -body {
    guardring_run --netlist tests/cases/guardring_ports.spice tests/cases/guardring_ports.mag
} -result {1 {guardring: a check against a netlist names the cell}}

test guardring-netlist-ports "the ports of a subcircuit come with continuation lines and without parameters" -body {
    guardring::netlist_ports tests/cases/guardring_ports_extra.spice guardring_ports
} -result {VDD VSS OUT}
