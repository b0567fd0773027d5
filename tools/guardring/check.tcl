lappend auto_path [file join [file dirname [file normalize [info script]]] .. tiqsize]
package require tiqsize

namespace eval guardring {
    variable script [file normalize [info script]]
    variable root [file dirname [file dirname [file dirname $script]]]

    # tech names of each class, resolved to the names that a saved .mag carries
    variable classes {
        ptap {psd mvpsd psc mvpsc}
        ntap {nsd mvnsd nsc mvnsc}
        nfet {ndiff mvndiff ndc mvndc nfet scnfet npd npass nnfet mvnfet mvnnfet mvnfetesd nfetlvt nsonos}
        pfet {pdiff mvpdiff pdc mvpdc pfet scpfet scpfethvt ppu mvpfet mvpfetesd pfetlvt pfetmvt pfethvt}
    }

    # the p-tap ring is looked at first, so its problem is the one named
    variable rings {{ptap nfet p-tap} {ntap pfet n-tap}}

    variable unbounded 1e300
}

# alias of every layer type to its first name, from the types section of a tech file
proc guardring::tech_names {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set names {}
    set inside 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {!$inside} {
            set inside [expr {$line eq "types"}]
            continue
        }
        if {$line eq "end"} {
            return $names
        }
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set aliases [split [lindex $line 1] ,]
        foreach alias $aliases {
            dict set names $alias [lindex $aliases 0]
        }
    }
    error "$path has no complete types section"
}

proc guardring::class_layers {names} {
    variable classes
    set layers {}
    dict for {class aliases} $classes {
        foreach alias $aliases {
            if {![dict exists $names $alias]} {
                error "the tech file has no layer type $alias"
            }
            dict lappend layers $class [dict get $names $alias]
        }
    }
    return $layers
}

# rectangles by layer and the magscale of a .mag text
proc guardring::parse_mag {text} {
    set lines [split $text \n]
    if {[string trim [lindex $lines 0]] ne "magic"} {
        error "not a Magic layout"
    }
    set scale {1 1}
    set layer ""
    set layers {}
    set triangles {}
    set labels {}
    foreach line [lrange $lines 1 end] {
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            magscale {
                set scale [lrange $words 1 2]
            }
            << {
                set layer [lindex $words 1]
                if {$layer eq "end"} {
                    return [dict create scale $scale layers $layers triangles $triangles labels $labels]
                }
            }
            rect {
                dict lappend layers $layer [lrange $words 1 4]
            }
            tri {
                dict lappend triangles $layer [lrange $words 1 4]
            }
            rlabel - flabel {
                lappend labels [lindex $words end]
            }
            use {
                error "the flattened cell still holds the instance [lindex $words 2]"
            }
        }
    }
    error "the layout has no << end >> line"
}

# rectangles of one class; a triangle counts with its bounding box for a device and not at all for a tap
proc guardring::class_rects {layout layers kind} {
    set rects {}
    foreach layer $layers {
        if {[dict exists $layout layers $layer]} {
            lappend rects {*}[dict get $layout layers $layer]
        }
        if {![string match *tap $kind] && [dict exists $layout triangles $layer]} {
            lappend rects {*}[dict get $layout triangles $layer]
        }
    }
    return $rects
}

proc guardring::format_um {value} {
    set text [format %.4f $value]
    set text [string trimright [string trimright $text 0] .]
    expr {$text in {"" "-0"} ? "0" : $text}
}

proc guardring::point {x y unit} {
    return "([format_um [expr {$x * $unit}]], [format_um [expr {$y * $unit}]]) um"
}

proc guardring::edges {rects column} {
    set values {}
    foreach rect $rects {
        lappend values [lindex $rect $column] [lindex $rect [expr {$column + 2}]]
    }
    set values [lsort -real -unique $values]
    list [expr {[lindex $values 0] - 1}] {*}$values [expr {[lindex $values end] + 1}]
}

proc guardring::index_map {values} {
    set map {}
    set i 0
    foreach value $values {
        dict set map $value $i
        incr i
    }
    return $map
}

# cells of the compressed grid that a set of rectangles covers
proc guardring::cover {rects xmap ymap nx} {
    set cells {}
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        if {$x1 == $x2 || $y1 == $y2} {
            continue
        }
        set i1 [dict get $xmap [expr {min($x1, $x2)}]]
        set i2 [dict get $xmap [expr {max($x1, $x2)}]]
        set j1 [dict get $ymap [expr {min($y1, $y2)}]]
        set j2 [dict get $ymap [expr {max($y1, $y2)}]]
        for {set j $j1} {$j < $j2} {incr j} {
            for {set i $i1} {$i < $i2} {incr i} {
                lappend cells [expr {$j * $nx + $i}]
            }
        }
    }
    return $cells
}

proc guardring::neighbours {cell nx ny steps} {
    set i [expr {$cell % $nx}]
    set j [expr {$cell / $nx}]
    set result {}
    foreach {di dj} $steps {
        set a [expr {$i + $di}]
        set b [expr {$j + $dj}]
        if {$a >= 0 && $b >= 0 && $a < $nx && $b < $ny} {
            lappend result [expr {$b * $nx + $a}]
        }
    }
    return $result
}

# free cells reached from the outer corner, numbered from 1 in the order of reaching
# them and 0 where unreached; walls is a list of 0 and 1 over the grid
proc guardring::flood {walls nx ny} {
    set reached [lrepeat [expr {$nx * $ny}] 0]
    lset reached 0 1
    set queue {0}
    for {set k 0} {$k < [llength $queue]} {incr k} {
        foreach next [neighbours [lindex $queue $k] $nx $ny {1 0 -1 0 0 1 0 -1 1 1 1 -1 -1 1 -1 -1}] {
            if {![lindex $reached $next] && ![lindex $walls $next]} {
                lappend queue $next
                lset reached $next [llength $queue]
            }
        }
    }
    return $reached
}

# tap pieces joined by edges, never by a corner alone
proc guardring::components {walls nx ny} {
    set labels [lrepeat [expr {$nx * $ny}] 0]
    set count 0
    for {set cell 0} {$cell < $nx * $ny} {incr cell} {
        if {![lindex $walls $cell] || [lindex $labels $cell]} {
            continue
        }
        incr count
        lset labels $cell $count
        set queue [list $cell]
        for {set k 0} {$k < [llength $queue]} {incr k} {
            foreach next [neighbours [lindex $queue $k] $nx $ny {1 0 -1 0 0 1 0 -1}] {
                if {[lindex $walls $next] && ![lindex $labels $next]} {
                    lset labels $next $count
                    lappend queue $next
                }
            }
        }
    }
    return $labels
}

# width and middle of the free run through every cell along rows (step 1) or columns
# (step nx); a run that reaches the margin is unbounded
proc guardring::spans {walls edges count other step stride} {
    variable unbounded
    set widths [lrepeat [llength $walls] $unbounded]
    set middles [lrepeat [llength $walls] 0]
    for {set line 0} {$line < $other} {incr line} {
        set k 0
        while {$k < $count} {
            if {[lindex $walls [expr {$line * $stride + $k * $step}]]} {
                incr k
                continue
            }
            set start $k
            while {$k < $count && ![lindex $walls [expr {$line * $stride + $k * $step}]]} {
                incr k
            }
            if {$start == 0 || $k == $count} {
                continue
            }
            set width [expr {[lindex $edges $k] - [lindex $edges $start]}]
            set middle [expr {([lindex $edges $k] + [lindex $edges $start]) / 2.0}]
            for {set m $start} {$m < $k} {incr m} {
                lset widths [expr {$line * $stride + $m * $step}] $width
                lset middles [expr {$line * $stride + $m * $step}] $middle
            }
        }
    }
    list $widths $middles
}

proc guardring::middle {cell xs ys} {
    set nx [expr {[llength $xs] - 1}]
    set i [expr {$cell % $nx}]
    set j [expr {$cell / $nx}]
    list [expr {([lindex $xs $i] + [lindex $xs $i+1]) / 2.0}] [expr {([lindex $ys $j] + [lindex $ys $j+1]) / 2.0}]
}

proc guardring::root {name cell} {
    upvar 1 $name parents
    set top $cell
    while {[lindex $parents $top] != $top} {
        set top [lindex $parents $top]
    }
    while {$cell != $top} {
        set next [lindex $parents $cell]
        lset parents $cell $top
        set cell $next
    }
    return $top
}

# the narrowest place on the widest way from a cell to the outside, as {width x y}:
# free cells join in falling order of clearance, and a diagonal step between two tap
# cells that touch at a corner joins last with no width. Cells of equal clearance join
# from deep inside first, so a ring that lacks a whole side is named at its mouth.
proc guardring::bottleneck {walls reached xs ys target} {
    set nx [expr {[llength $xs] - 1}]
    set ny [expr {[llength $ys] - 1}]
    lassign [spans $walls $xs $nx $ny 1 $nx] rows row_middles
    lassign [spans $walls $ys $ny $nx $nx 1] columns column_middles

    set order {}
    set cell 0
    foreach wall $walls row $rows column $columns depth $reached {
        lappend order $cell [expr {$wall ? -1 : min($row, $column)}] $depth
        incr cell
    }
    set order [lsort -stride 3 -index 2 -integer -decreasing $order]
    set order [lsort -stride 3 -index 1 -real -decreasing $order]

    set parents [lrepeat [llength $walls] -1]
    foreach {cell clearance depth} $order {
        if {$clearance < 0} {
            break
        }
        lset parents $cell $cell
        foreach next [neighbours $cell $nx $ny {1 0 -1 0 0 1 0 -1}] {
            if {[lindex $parents $next] >= 0} {
                lset parents [root parents $next] [root parents $cell]
            }
        }
        if {[lindex $parents 0] >= 0 && [lindex $parents $target] >= 0
                && [root parents 0] == [root parents $target]} {
            lassign [middle $cell $xs $ys] x y
            if {[lindex $rows $cell] <= [lindex $columns $cell]} {
                set x [lindex $row_middles $cell]
            } else {
                set y [lindex $column_middles $cell]
            }
            return [list $clearance $x $y]
        }
    }

    for {set j 0} {$j < $ny - 1} {incr j} {
        for {set i 0} {$i < $nx - 1} {incr i} {
            set c00 [expr {$j * $nx + $i}]
            set c10 [expr {$c00 + 1}]
            set c01 [expr {$c00 + $nx}]
            set c11 [expr {$c01 + 1}]
            set pairs {}
            if {[lindex $walls $c10] && [lindex $walls $c01]} {
                lappend pairs $c00 $c11
            }
            if {[lindex $walls $c00] && [lindex $walls $c11]} {
                lappend pairs $c10 $c01
            }
            foreach {a b} $pairs {
                if {[lindex $walls $a] || [lindex $walls $b]} {
                    continue
                }
                lset parents [root parents $a] [root parents $b]
                if {[root parents 0] == [root parents $target]} {
                    return [list 0 [lindex $xs $i+1] [lindex $ys $j+1]]
                }
            }
        }
    }
    error "the outside flood and the clearance search disagree"
}

# first problem of one ring, in layout units: {} when the ring holds or no device of its
# kind needs it, else one of none, {gap x y}, {outside x y}, {open x y} or
# {pieces x1 y1 x2 y2 count}
proc guardring::ring_problem {taps devices} {
    variable unbounded
    if {[llength $devices] == 0} {
        return {}
    }
    if {[llength $taps] == 0} {
        return none
    }

    set xs [edges [concat $taps $devices] 0]
    set ys [edges [concat $taps $devices] 1]
    set nx [expr {[llength $xs] - 1}]
    set ny [expr {[llength $ys] - 1}]
    set xmap [index_map $xs]
    set ymap [index_map $ys]
    set walls [lrepeat [expr {$nx * $ny}] 0]
    foreach cell [cover $taps $xmap $ymap $nx] {
        lset walls $cell 1
    }
    set reached [flood $walls $nx $ny]

    # devices reached from the outside
    set target ""
    foreach cell [lsort -integer [cover $devices $xmap $ymap $nx]] {
        if {[lindex $reached $cell]} {
            set target $cell
            break
        }
    }
    if {$target ne ""} {
        lassign [bottleneck $walls $reached $xs $ys $target] width x y
        if {$width < $unbounded} {
            return [list gap $x $y]
        }
        lassign [middle $target $xs $ys] x y
        set labels [components $walls $nx $ny]
        set outer [outer_labels $labels $reached $nx $ny]
        set ring [lmap label $labels {expr {$label in $outer}}]
        if {0 in [lmap wall $ring seen [flood $ring $nx $ny] {expr {$wall || $seen}}]} {
            return [list outside $x $y]
        }
        return [list open $x $y]
    }

    # pieces facing the outside
    set labels [components $walls $nx $ny]
    set outer [outer_labels $labels $reached $nx $ny]
    if {[llength $outer] > 1} {
        set corners {}
        foreach label [lrange $outer 0 1] {
            set cell [lsearch -exact $labels $label]
            lappend corners [lindex $xs [expr {$cell % $nx}]] [lindex $ys [expr {$cell / $nx}]]
        }
        return [list pieces {*}$corners [llength $outer]]
    }
    return {}
}

proc guardring::outer_labels {labels reached nx ny} {
    set outer {}
    set cell 0
    foreach seen $reached {
        if {$seen} {
            foreach next [neighbours $cell $nx $ny {1 0 -1 0 0 1 0 -1}] {
                set label [lindex $labels $next]
                if {$label && $label ni $outer} {
                    lappend outer $label
                }
            }
        }
        incr cell
    }
    return [lsort -integer $outer]
}

proc guardring::describe {problem tap device unit} {
    lassign $problem kind x1 y1 x2 y2 count
    switch -- $kind {
        none {
            return "guardring: no $tap ring"
        }
        gap {
            return "guardring: gap in the $tap ring near [point $x1 $y1 $unit]"
        }
        outside {
            return "guardring: $device diffusion at [point $x1 $y1 $unit] is outside the $tap ring"
        }
        open {
            return "guardring: the $tap forms no closed ring around the $device diffusion at [point $x1 $y1 $unit]"
        }
        pieces {
            return "guardring: $count separate $tap pieces face the outside, the first two near [point $x1 $y1 $unit] and [point $x2 $y2 $unit]"
        }
    }
    error "unknown ring problem $problem"
}

# the first problem line of a parsed layout, or {} when both rings hold
proc guardring::check {layout class_layers unit} {
    variable rings
    set devices 0
    foreach ring $rings {
        lassign $ring tap_class device_class
        incr devices [llength [class_rects $layout [dict get $class_layers $device_class] $device_class]]
    }
    if {$devices == 0} {
        error "the cell has no nfet and no pfet diffusion"
    }
    foreach ring $rings {
        lassign $ring tap_class device_class tap
        set taps [class_rects $layout [dict get $class_layers $tap_class] $tap_class]
        set devices [class_rects $layout [dict get $class_layers $device_class] $device_class]
        set problem [ring_problem $taps $devices]
        if {$problem ne ""} {
            return [describe $problem $tap $device_class $unit]
        }
    }
    return {}
}

# magic reports a layout that it cannot read, or a subcell that it cannot find when it
# flattens, on stderr and goes on, so its stderr lines are searched for errors
proc guardring::listen {script} {
    variable heard {}
    rename ::puts ::guardring::real_puts
    proc ::puts {args} {
        if {[lindex $args 0] eq "-nonewline"} {
            set args [lrange $args 1 end]
        }
        if {[llength $args] == 2 && [lindex $args 0] eq "stderr"} {
            append ::guardring::heard [lindex $args 1]
        }
        ::guardring::real_puts {*}$args
    }
    set status [catch {uplevel 1 $script} result options]
    rename ::puts {}
    rename ::guardring::real_puts ::puts
    foreach line [split $heard \n] {
        if {[regexp -nocase {error|couldn't|cannot|must be} $line]} {
            error "magic could not read the layout: [string trim $line]"
        }
    }
    return -options $options $result
}

# structure names of a GDS stream and the names that its references use
proc guardring::gds_structures {path} {
    set channel [open $path rb]
    set data [read $channel]
    close $channel

    set names {}
    set used {}
    set k 0
    while {1} {
        if {[binary scan $data @${k}Sucu length type] != 2 || $length < 4} {
            error "$path is not a GDS stream (byte $k)"
        }
        if {$k == 0 && $type != 0} {
            error "$path is not a GDS stream (no header)"
        }
        binary scan $data @[expr {$k + 4}]a[expr {$length - 4}] value
        switch -- $type {
            4 {
                return [list $names [lsort -unique $used]]
            }
            6 {
                lappend names [string trimright $value \0]
            }
            18 {
                lappend used [string trimright $value \0]
            }
        }
        incr k $length
    }
}

proc guardring::read_layout {path cell} {
    if {![file isfile $path]} {
        error "no layout $path"
    }
    switch -- [string tolower [file extension $path]] {
        .gds {
            lassign [gds_structures $path] names used
            if {$cell eq ""} {
                set tops {}
                foreach name $names {
                    if {$name ni $used} {
                        lappend tops $name
                    }
                }
                if {[llength $tops] != 1} {
                    error "$path has the top cells {$tops}, so the cell must be named"
                }
                set cell [lindex $tops 0]
            }

            # the kit's device types are derived from the wells and implants, which a
            # finger cell may leave to its parent, so every other cell is flattened on input
            foreach name $names {
                if {$name ne $cell} {
                    gds flatglob $name
                }
            }
            gds read $path
        }
        .mag {
            load [file rootname $path]
            if {$cell eq ""} {
                set cell [file rootname [file tail $path]]
            }
        }
        default {
            error "$path is neither a .gds nor a .mag file"
        }
    }
    if {$cell ni [cellname list allcells]} {
        error "$path has no cell $cell"
    }
    return $cell
}

# ports of the subcircuit cell in a SPICE netlist
proc guardring::netlist_ports {path cell} {
    if {![file isfile $path]} {
        error "no netlist $path"
    }
    foreach line [tiqsize::statements $path] {
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $words 0]] eq ".subckt" && [lindex $words 1] eq $cell} {
            set ports [lsearch -all -inline -not -regexp [lrange $words 2 end] {=}]
            if {[llength $ports] == 0} {
                error "the subcircuit $cell of $path has no ports"
            }
            return $ports
        }
    }
    error "$path holds no subcircuit $cell"
}

# every port of the circuit that sign-off simulates must be labelled in the layout, so that
# the rings judged are those of that circuit
proc guardring::unlabelled {layout ports} {
    set missing {}
    foreach port $ports {
        if {$port ni [dict get $layout labels]} {
            lappend missing $port
        }
    }
    return $missing
}

proc guardring::magic_main {arguments} {
    variable root
    lassign $arguments path cell ports
    if {![string match sky130* [tech name]]} {
        error "magic runs the tech [tech name], not sky130"
    }
    set class_layers [class_layers [tech_names [tech filename]]]

    set flat guardring_flat
    if {[info exists ::env(TMPDIR)] && $::env(TMPDIR) ne ""} {
        set folder [file join $::env(TMPDIR) guardring_[pid]]
    } else {
        set folder [file join $root build guardring_[pid]]
    }
    file mkdir $folder
    try {
        listen {
            set cell [read_layout $path $cell]
            if {$flat in [cellname list allcells]} {
                error "the layout already holds a cell $flat"
            }
            load $cell
            flatten $flat
            load $flat
            save [file join $folder $flat]
        }
        set channel [open [file join $folder $flat.mag] r]
        set layout [parse_mag [read $channel]]
        close $channel
    } finally {
        file delete -force $folder
    }

    # um per .mag unit: cif scale out is um per internal unit, tech lambda is 1 2 after
    # scalegrid 1 2 (two internal units a lambda), and magscale gives the .mag unit in lambda
    lassign [tech lambda] lambda_num lambda_den
    lassign [dict get $layout scale] scale_num scale_den
    set unit [expr {[cif scale out] * $lambda_den / $lambda_num * $scale_num / $scale_den}]

    set missing [unlabelled $layout $ports]
    if {[llength $missing] > 0} {
        error "the layout of $cell labels no port [join $missing {, }] of the netlist"
    }

    set problem [check $layout $class_layers $unit]
    if {$problem ne ""} {
        puts $problem
        puts "guard_ring = 0"
    } else {
        puts "guard_ring = 1"
    }
}

# under tclsh the check runs itself again in magic and relays what magic printed
proc guardring::tclsh_main {arguments} {
    variable root
    variable script
    set usage "usage: tclsh tools/guardring/check.tcl ?--netlist NETLIST? LAYOUT ?CELL?"
    set netlist ""
    if {[lindex $arguments 0] eq "--netlist"} {
        if {[llength $arguments] < 2} {
            error $usage
        }
        set arguments [lassign $arguments option netlist]
    }
    if {[llength $arguments] < 1 || [llength $arguments] > 2} {
        error $usage
    }
    lassign $arguments path cell
    if {![file isfile $path]} {
        error "no layout $path"
    }
    set ports {}
    if {$netlist ne ""} {
        if {$cell eq ""} {
            error "a check against a netlist names the cell"
        }
        set ports [netlist_ports $netlist $cell]
    }
    set ::env(GUARDRING_ARGS) [list [file normalize $path] $cell $ports]
    set magic [expr {[info exists ::env(MAGIC)] ? $::env(MAGIC) : "magic"}]
    set command [list $magic -dnull -noconsole -rcfile [file join $root blocks sky130.magicrc] $script]

    set channel [open |[list {*}$command </dev/null 2>@stderr] r]
    set output [read $channel]
    set status 0
    if {[catch {close $channel} message options]} {
        lassign [dict get $options -errorcode] kind pid code
        if {$kind ne "CHILDSTATUS"} {
            puts -nonewline $output
            error "magic ended abnormally: $message"
        }
        set status $code
    }
    puts -nonewline $output
    flush stdout

    if {$status == 0 && [llength [regexp -all -line -inline {^guard_ring = [01]$} $output]] != 1} {
        error "magic ended without a guard_ring figure"
    }
    return $status
}

if {[info commands gds] ne "" && [info exists env(GUARDRING_ARGS)]} {
    # magic keeps running after a script error, so the error is turned into an exit status
    if {[catch {guardring::magic_main $env(GUARDRING_ARGS)} message]} {
        puts stderr "guardring: $message"
        exit 1
    }
    quit -noprompt
} elseif {[info exists argv0] && [file normalize $argv0] eq $guardring::script} {
    if {[catch {guardring::tclsh_main $argv} status]} {
        puts stderr "guardring: $status"
        exit 1
    }
    exit $status
}
