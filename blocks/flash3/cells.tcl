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

proc flash3::mid {} {
    expr {[tiq::finger_top] + $tiq::middle / 2.0}
}

# bottom, top and centre of the gap between the n and p rows
proc flash3::middle {} {
    set low [tiq::finger_top]
    list $low [expr {$low + $tiq::middle}] [mid]
}

proc flash3::leaf_bbox {type source} {
    variable bbox
    if {![info exists bbox($type,$source)]} {
        set cell [tiq::finger $type $source]
        load $cell
        select top cell
        set bbox($type,$source) [box values]
    }
    return $bbox($type,$source)
}

# a finger with its left edge at x: n fingers on the rail at y = 0, p fingers on the rail at the top
proc flash3::finger_at {type source x mirrored} {
    lassign [leaf_bbox $type $source] x1 y1 x2 y2
    set gx [expr {round($x * 200) + $x1}]
    if {$type eq "n"} {
        set orient [expr {$mirrored ? "h" : ""}]
        set gy $y1
    } else {
        set orient [expr {$mirrored ? "180" : "v"}]
        set gy [expr {round([tiq::inverter_height] * 200) - $y2}]
    }
    box values $gx $gy $gx $gy
    getcell tiq_${type}finger[expr {$source eq "free" ? "_free" : ""}] {*}$orient
}

# every leaf is drawn before any cell that uses it is loaded, because drawing one changes the edit cell
proc flash3::leaves {} {
    foreach {type source} {n rail p rail p free} {
        leaf_bbox $type $source
    }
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

# poly contact at x, y with its metal 1 pad; the pad is as wide as the tiq input pads
proc flash3::poly_contact {x y} {
    tiq::paint_um pc $x [expr {$y - 0.085}] [expr {$x + 0.17}] [expr {$y + 0.085}]
    tiq::paint_um li $x [expr {$y - 0.165}] [expr {$x + 0.17}] [expr {$y + 0.165}]
    tiq::paint_um mcon $x [expr {$y - 0.085}] [expr {$x + 0.17}] [expr {$y + 0.085}]
    tiq::paint_um metal1 [expr {$x - 0.06}] [expr {$y - 0.145}] [expr {$x + 0.23}] [expr {$y + 0.145}]
}

# via1 centred on x, y with a square landing on both metals
proc flash3::via_pad {x y} {
    variable pad
    set half [expr {$pad / 2.0}]
    tiq::paint_um metal1 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    tiq::paint_um metal2 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    tiq::paint_um via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# NOR2: parallel n fingers, series p fingers; input a on the left drives the p finger at VDD
proc flash3::nor2 {} {
    variable margin
    set cell flash3_nor2
    load $cell -silent
    set pitch $tiq::pitch
    set width $tiq::width
    set gate_right [lindex $tiq::gate 1]
    lassign [middle] low high mid

    finger_at n rail 0 0
    finger_at n rail $pitch 1
    finger_at p rail 0 0
    finger_at p free $pitch 0

    # input a, as in the tiq inverter
    tiq::paint_um poly -0.9 $low $gate_right $high
    poly_contact -0.72 $mid
    tiq::label_um a metal1 -0.635 $mid

    # input b, contacted right of the second gate
    set right [expr {$pitch + $width}]
    tiq::paint_um poly [expr {$pitch + $width - $gate_right}] $low [expr {$right + 0.9}] $high
    poly_contact [expr {$right + 0.55}] $mid
    tiq::label_um b metal1 [expr {$right + 0.635}] $mid

    # output: shared n drain to the drain of the outer p finger
    set drain [expr {2 * $pitch}]
    tiq::paint_um metal1 $pitch [expr {$low - 0.05}] $right [expr {$low + 0.25}]
    tiq::paint_um metal1 $drain [expr {$low - 0.05}] $right [expr {$high + 0.05}]
    tiq::label_um y metal1 [expr {$drain + 0.145}] [expr {$low + 0.1}]

    rails -$margin [expr {$right + $margin}]
    tiq::label_um VSS metal1 [expr {-$margin + 0.2}] [expr {$tiq::rail / 2.0}]
    tiq::label_um VDD metal1 [expr {-$margin + 0.2}] [expr {[tiq::inverter_height] - $tiq::rail / 2.0}]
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
    lassign [middle] low high mid

    for {set i 0} {$i < $fingers} {incr i} {
        finger_at p [expr {$i ? "free" : "rail"}] [expr {$i * $pitch}] 0
    }

    # gate bar tied down to the VSS rail through the empty n row
    tiq::paint_um poly -0.9 $low [expr {($fingers - 1) * $pitch + $gate_right}] $high
    poly_contact -0.72 $mid
    tiq::paint_um metal1 -0.78 0 -0.49 $mid

    set drain [expr {$fingers * $pitch}]
    set right [expr {$drain + 0.29}]
    tiq::paint_um metal1 $drain [expr {$mid - 0.145}] $right [expr {$high + 0.05}]
    tiq::label_um y metal1 [expr {$drain + 0.145}] $mid

    rails -$margin $right
    tiq::label_um VSS metal1 [expr {-$margin + 0.2}] [expr {$tiq::rail / 2.0}]
    tiq::label_um VDD metal1 [expr {-$margin + 0.2}] [expr {[tiq::inverter_height] - $tiq::rail / 2.0}]
    return $cell
}
