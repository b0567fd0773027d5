lappend auto_path [file join [file dirname [file normalize [info script]]] .. .. tools tiqsize]
package require tiqsize

namespace eval tiq {
    # gap between the n and p finger tops, filled by the gate bar and the output strap
    variable middle 0.6
    # left end of the rails, past the input contact
    variable rail_left -1.2
    # metal 1 input pad, and the x of its label, clear of the via under it
    variable input_pad {-0.78 -0.49}
    variable input_label -0.76
}

# the finger limits are the sizing tool's, so a row can hold any pair that the tool may choose
proc tiq::check_counts {np nn} {
    if {[catch {tiqsize::check_pair $np $nn} message]} {
        error [regsub {^tiqsize:} $message tiq::inverter:]
    }
}

proc tiq::inverter_height {} {
    variable middle
    expr {2 * [finger_top] + $middle}
}

# each leaf cell is drawn on first use, and its bounding box kept for placement;
# drawing one changes the edit cell, so leaves are drawn before the cell that uses them is loaded
proc tiq::leaf_bbox {type {source rail}} {
    variable bbox
    if {![info exists bbox($type,$source)]} {
        set cell [finger $type $source]
        load $cell
        select top cell
        set bbox($type,$source) [box values]
    }
    return $bbox($type,$source)
}

# one finger with its left edge at x: n on the rail at y = 0, p mirrored onto the rail at y = top
proc tiq::place_finger {type source x mirrored top} {
    lassign [leaf_bbox $type $source] x1 y1 x2 y2
    set gx [expr {round($x * 200) + $x1}]
    if {$type eq "n"} {
        set orient [expr {$mirrored ? "h" : ""}]
        set gy $y1
    } else {
        set orient [expr {$mirrored ? "180" : "v"}]
        set gy [expr {round($top * 200) - $y2}]
    }
    box values $gx $gy $gx $gy
    getcell tiq_${type}finger[expr {$source eq "free" ? "_free" : ""}] {*}$orient
}

# a row of fingers, every second one mirrored so that neighbours share a column
proc tiq::place_row {type count top} {
    variable pitch
    for {set i 0} {$i < $count} {incr i} {
        place_finger $type rail [expr {$i * $pitch}] [expr {$i % 2}] $top
    }
}

# bottom, top and centre of the gap between the n and p rows
proc tiq::gap {} {
    variable middle
    set low [finger_top]
    list $low [expr {$low + $middle}] [expr {$low + $middle / 2.0}]
}

# poly contact with its lower-left corner at x and centred on y, under a metal 1 pad
proc tiq::poly_contact {x y} {
    paint_um pc $x [expr {$y - 0.085}] [expr {$x + 0.17}] [expr {$y + 0.085}]
    paint_um li $x [expr {$y - 0.165}] [expr {$x + 0.17}] [expr {$y + 0.165}]
    paint_um mcon $x [expr {$y - 0.085}] [expr {$x + 0.17}] [expr {$y + 0.085}]
    paint_um metal1 [expr {$x - 0.06}] [expr {$y - 0.145}] [expr {$x + 0.23}] [expr {$y + 0.145}]
}

proc tiq::inverter {np nn} {
    check_counts $np $nn
    set cell tiq_inv_${np}_${nn}
    if {[lsearch -exact [cellname list allcells] $cell] >= 0} {
        error "tiq::inverter: cell $cell exists already"
    }
    leaf_bbox n
    leaf_bbox p
    if {[catch {draw_inverter $cell $np $nn} message options]} {
        catch {load tiq_nfinger}
        catch {cellname delete $cell}
        return -options $options $message
    }
    return $cell
}

proc tiq::draw_inverter {cell np nn} {
    variable pitch
    variable width
    variable gate
    variable rail
    variable rail_left
    variable input_label

    load $cell -silent
    set height [inverter_height]
    lassign [gap] low high mid

    place_row n $nn ""
    place_row p $np $height

    # gate bar joining every n and p gate, with the input contact at its left end
    set fingers [expr {max($np, $nn)}]
    set bar_right [expr {($fingers - 1) * $pitch + [lindex $gate 1]}]
    paint_um poly -0.9 $low $bar_right $high
    poly_contact -0.72 $mid
    label_um in metal1 $input_label $mid

    # output strap over the drain columns, which are the odd ones
    set last [expr {$fingers % 2 ? $fingers : $fingers - 1}]
    set strap_right [expr {$last * $pitch + 0.29}]
    paint_um metal1 $pitch [expr {$low - 0.05}] $strap_right [expr {$high + 0.05}]
    label_um out metal1 [expr {$pitch + 0.145}] $mid

    # rails reach left to the supply straps of the level above
    paint_um metal1 $rail_left 0 0 $rail
    paint_um metal1 $rail_left [expr {$height - $rail}] 0 $height
    rail_labels $rail_left
}

# pad corners x1 y1 x2 y2 around height y
proc tiq::input_pad {y} {
    variable input_pad
    lassign $input_pad x1 x2
    list $x1 [expr {$y - 0.145}] $x2 [expr {$y + 0.145}]
}

# a metal 1 pad one drain column wide from x, labelled at its centre; the top cell's
# port and probe labels sit on these over the wires of its subcells
proc tiq::label_pad {text x y} {
    paint_um metal1 $x [expr {$y - 0.145}] [expr {$x + 0.29}] [expr {$y + 0.145}]
    label_um $text metal1 [expr {$x + 0.145}] $y
}

# VSS and VDD on the rails of a row, just right of x
proc tiq::rail_labels {x} {
    variable rail
    label_um VSS metal1 [expr {$x + 0.2}] [expr {$rail / 2.0}]
    label_um VDD metal1 [expr {$x + 0.2}] [expr {[inverter_height] - $rail / 2.0}]
}

proc tiq::label_um {text layer x y} {
    set gx [expr {round($x * 200)}]
    set gy [expr {round($y * 200)}]
    box values $gx $gy $gx $gy
    label $text c $layer
}

# turns the top cell's label text into a port: index is its place on the .subckt line, and
# class and use become the LEF pin's DIRECTION and USE. lef write -hide makes the pin of a
# point label from the largest rectangle of its layer around it, which on a bus ends at the
# next via; an area x1 y1 x2 y2 (um) widens the label over a whole wire, which then is the pin.
# Magic moves a label painted over a contact onto the contact, whose pin would take the area
# on the lower layer too, so layer puts it back.
proc tiq::make_port {text index class use {area {}} {layer {}}} {
    findlabel $text
    if {$area ne {} || $layer ne {}} {
        select area labels
        if {$area ne {}} {
            setlabel box {*}[lmap v $area {expr {round($v * 200)}}]
        }
        if {$layer ne {}} {
            setlabel layer $layer
        }
        select clear
    }
    port make $index
    port class $class
    port use $use
}

# LEF of a cell: a pin for each port, and the rest of each layer under obstructions. The
# macro is the cell's box grown on each side by x_over and y_over (um) to the extent of the
# GDS, where the kit's output grows markers past the paint, so that nothing placed beside it
# comes nearer them than the LEF shows. A note goes on the first line as a comment.
proc tiq::write_lef {cell path {x_over 0} {y_over 0} {note {}}} {
    load $cell
    select top cell
    lassign [box values] x1 y1 x2 y2
    select clear
    set dx [expr {round($x_over * 200)}]
    set dy [expr {round($y_over * 200)}]
    property FIXED_BBOX "[expr {$x1 - $dx}] [expr {$y1 - $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]"
    lef write $path -hide
    if {$note ne {}} {
        set channel [open $path]
        set text [read $channel]
        close $channel
        set channel [open $path w]
        puts -nonewline $channel "# $note\n$text"
        close $channel
    }
}

# a supply strap joining the rails at y1..y2 to the bus of that net
proc tiq::rail_tap {bus y1 y2} {
    variable rail_left
    lassign $bus x1 x2
    paint_um metal1 $x1 $y1 $rail_left $y2
    paint_um via1 [expr {$x1 + 0.1}] [expr {$y1 + 0.06}] [expr {$x2 - 0.1}] [expr {$y2 - 0.06}]
}

# one cell for each finger pair, shared by every row that uses it
proc tiq::inverter_cell {np nn} {
    set cell tiq_inv_${np}_${nn}
    if {[lsearch -exact [cellname list allcells] $cell] >= 0} {
        return $cell
    }
    inverter $np $nn
}

# row i of a stack in the parent cell; odd rows are mirrored so that facing rails share a net
proc tiq::place_in_stack {parent cell i} {
    set height [inverter_height]
    load $cell
    select top cell
    lassign [box values] x1 y1 x2 y2
    load $parent
    if {$i % 2} {
        set y0 [expr {round(($i + 1) * $height * 200) - $y2}]
        box values $x1 $y0 $x1 $y0
        getcell $cell v
    } else {
        set y0 [expr {round($i * $height * 200) + $y1}]
        box values $x1 $y0 $x1 $y0
        getcell $cell
    }
}

# the cells in rows 0 up, one a row
proc tiq::stack {parent cells} {
    set i 0
    foreach cell $cells {
        place_in_stack $parent $cell $i
        incr i
    }
}

# height in the stack of a height y inside row i
proc tiq::stack_y {i y} {
    set height [inverter_height]
    expr {$i % 2 ? ($i + 1) * $height - $y : $i * $height + $y}
}

# metal 2 buses left of a stack of count rows, tapped at every rail boundary
proc tiq::supply_buses {count vss_bus vdd_bus} {
    variable rail
    set height [inverter_height]
    set top [expr {$count * $height}]
    for {set k 0} {$k <= $count} {incr k} {
        set y [expr {$k * $height}]
        set y1 [expr {$k == 0 ? $y : $y - $rail}]
        set y2 [expr {$k == $count ? $y : $y + $rail}]
        rail_tap [expr {$k % 2 ? $vdd_bus : $vss_bus}] $y1 $y2
    }
    foreach bus [list $vss_bus $vdd_bus] net {VSS VDD} {
        lassign $bus x1 x2
        paint_um metal2 $x1 0 $x2 $top
        label_um $net metal2 [expr {($x1 + $x2) / 2.0}] [expr {$top / 2.0}]
    }
}

# each named cell as GDS, and every cell of the given name patterns as Magic files
proc tiq::write {names out {patterns tiq*}} {
    file mkdir $out
    foreach name $names {
        load $name
        gds write [file join $out $name.gds]
    }
    foreach cell [cellname list allcells] {
        foreach pattern $patterns {
            if {[string match $pattern $cell]} {
                cellname filepath $cell $out
                break
            }
        }
    }
    writeall force
}
