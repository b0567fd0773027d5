set here [file dirname [file normalize [info script]]]
source [file join $here .. tiq leaf.tcl]
source [file join $here .. tiq inverter.tcl]
source [file join $here encoder.tcl]

namespace eval flash3 {
    # a gate cell keeps 1.2 um clear left of its first finger for its input contact
    variable margin 1.2
    # side of a via1 landing, on metal 1 and metal 2
    variable pad 0.4
}

# a subcell keeps its own coordinates, shifted right by x
proc flash3::place_cell {parent cell x} {
    load $cell
    select top cell
    lassign [box values] x1 y1 x2 y2
    load $parent
    set gx [expr {$x1 + round($x * 200)}]
    box values $gx $y1 $gx $y1
    getcell $cell
}

proc flash3::rails {left right} {
    set height [tiq::inverter_height]
    tiq::paint_um metal1 $left 0 $right $tiq::rail
    tiq::paint_um metal1 $left [expr {$height - $tiq::rail}] $right $height
}

# one nwell over the whole p row, so wells of neighbouring gates never sit closer than their spacing
proc flash3::well {left right} {
    set height [tiq::inverter_height]
    set over $tiq::nwell_over
    set bottom [expr {$height - [tiq::diff_bottom] - $tiq::diff_w - $over}]
    tiq::paint_um nwell [expr {$left - $over}] $bottom [expr {$right + $over}] [expr {$height + $over}]
}

# via1 centred on x, y with a square landing on both metals
proc flash3::via_pad {x y} {
    variable pad
    set half [expr {$pad / 2.0}]
    tiq::paint_um metal1 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    tiq::paint_um metal2 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    tiq::paint_um via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# a straight metal 2 wire one via landing wide between two points on one line
proc flash3::metal2_wire {x1 y1 x2 y2} {
    variable pad
    set half [expr {$pad / 2.0}]
    tiq::paint_um metal2 [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
}

# NOR2: parallel n fingers, series p fingers; input a on the left drives the p finger at VDD
proc flash3::nor2 {} {
    variable margin
    set cell flash3_nor2
    load $cell -silent
    set pitch $tiq::pitch
    set width $tiq::width
    set gate_right [lindex $tiq::gate 1]
    lassign [tiq::gap] low high mid
    set height [tiq::inverter_height]

    tiq::place_finger n rail 0 0 $height
    tiq::place_finger n rail $pitch 1 $height
    tiq::place_finger p rail 0 0 $height
    tiq::place_finger p free $pitch 0 $height

    # input a, as in the tiq inverter
    tiq::paint_um poly -0.9 $low $gate_right $high
    tiq::poly_contact -0.72 $mid
    tiq::label_um a metal1 -0.635 $mid

    # input b, contacted right of the second gate
    set right [expr {$pitch + $width}]
    tiq::paint_um poly [expr {$pitch + $width - $gate_right}] $low [expr {$right + 0.9}] $high
    tiq::poly_contact [expr {$right + 0.55}] $mid
    tiq::label_um b metal1 [expr {$right + 0.635}] $mid

    # output: shared n drain to the drain of the outer p finger
    set drain [expr {2 * $pitch}]
    tiq::paint_um metal1 $pitch [expr {$low - 0.05}] $right [expr {$low + 0.25}]
    tiq::paint_um metal1 $drain [expr {$low - 0.05}] $right [expr {$high + 0.05}]
    tiq::label_um y metal1 [expr {$drain + 0.145}] [expr {$low + 0.1}]

    rails -$margin [expr {$right + $margin}]
    tiq::rail_labels -$margin
    return $cell
}

# pseudo-NMOS pull-up: a series stack of p fingers, every gate on VSS, output at the last drain
proc flash3::pullup {} {
    variable margin
    set cell flash3_pullup
    load $cell -silent
    set pitch $tiq::pitch
    set fingers $flash3::pullup_fingers
    set gate_right [lindex $tiq::gate 1]
    lassign [tiq::gap] low high mid
    set height [tiq::inverter_height]

    for {set i 0} {$i < $fingers} {incr i} {
        tiq::place_finger p [expr {$i ? "free" : "rail"}] [expr {$i * $pitch}] 0 $height
    }

    # gate bar tied down to the VSS rail through the empty n row
    tiq::paint_um poly -0.9 $low [expr {($fingers - 1) * $pitch + $gate_right}] $high
    tiq::poly_contact -0.72 $mid
    tiq::paint_um metal1 -0.78 0 -0.49 $mid

    set drain [expr {$fingers * $pitch}]
    set right [expr {$drain + 0.29}]
    tiq::paint_um metal1 $drain [expr {$mid - 0.145}] $right [expr {$high + 0.05}]
    tiq::label_um y metal1 [expr {$drain + 0.145}] $mid

    rails -$margin $right
    tiq::rail_labels -$margin
    return $cell
}

# keeper: a weak inverter of series stacks, the n stack from x = 0 and the shorter p stack
# ending above it, so that both last drains meet in one output column
proc flash3::keeper {} {
    variable margin
    set cell flash3_keeper
    load $cell -silent
    set pitch $tiq::pitch
    set gate_right [lindex $tiq::gate 1]
    lassign [tiq::gap] low high mid
    set height [tiq::inverter_height]
    set n_fingers $flash3::keeper_n_fingers
    set p_start [expr {$n_fingers - $flash3::keeper_p_fingers}]

    for {set i 0} {$i < $n_fingers} {incr i} {
        tiq::place_finger n [expr {$i ? "free" : "rail"}] [expr {$i * $pitch}] 0 $height
        if {$i >= $p_start} {
            tiq::place_finger p [expr {$i > $p_start ? "free" : "rail"}] [expr {$i * $pitch}] 0 $height
        }
    }

    # gate bar over every gate, with the input contact at its left end
    tiq::paint_um poly -0.9 $low [expr {($n_fingers - 1) * $pitch + $gate_right}] $high
    tiq::poly_contact -0.72 $mid
    tiq::label_um a metal1 -0.635 $mid

    set drain [expr {$n_fingers * $pitch}]
    set right [expr {$drain + 0.29}]
    tiq::paint_um metal1 $drain [expr {$low - 0.05}] $right [expr {$high + 0.05}]
    tiq::label_um y metal1 [expr {$drain + 0.145}] $mid

    rails -$margin [expr {$right + $margin}]
    tiq::rail_labels -$margin
    return $cell
}
