namespace eval tiq {
    # finger geometry in um; the cell is drawn with its rail at y = 0
    # contact columns are 0.17 wide, 0.06 in from the cell edge and 0.165 from the gate,
    # and neighbours overlap on one whole column of 0.29
    variable pitch 1.5
    variable width 1.79
    variable gate {0.395 1.395}
    variable rail 0.41
    variable tap_gap 0.37
    variable diff_w 1.0
    variable reach 0.3
    variable nwell_over 0.33
}

# the grid is 5 nm, so every coordinate is rounded to it
proc tiq::paint_um {layer x1 y1 x2 y2} {
    set grid {}
    foreach v [list $x1 $y1 $x2 $y2] { lappend grid [expr {round($v * 200)}] }
    box values {*}$grid
    paint $layer
}

proc tiq::diff_bottom {} {
    variable rail
    variable tap_gap
    expr {$rail + $tap_gap}
}

# top edge of the finger, where the gate poly and the drain metal end
proc tiq::finger_top {} {
    variable diff_w
    variable reach
    expr {[diff_bottom] + $diff_w + $reach}
}

# a free finger leaves its source off the rail, for the upper devices of a series stack
proc tiq::finger {type {source rail}} {
    variable width
    variable gate
    variable rail
    variable diff_w
    variable nwell_over

    switch -- $type {
        n { set layers {mvndiff mvnfet mvndc mvpsd mvpsc} }
        p { set layers {mvpdiff mvpfet mvpdc mvnsd mvnsc} }
        default { error "tiq::finger: type $type is neither n nor p" }
    }
    if {$source ni {rail free}} {
        error "tiq::finger: source $source is neither rail nor free"
    }
    lassign $layers diff fet diffc tap tapc
    set cell tiq_${type}finger[expr {$source eq "free" ? "_free" : ""}]
    load $cell -silent
    select top cell
    erase *

    set yb [diff_bottom]
    set yt [expr {$yb + $diff_w}]
    set top [finger_top]
    lassign $gate gx1 gx2

    # tap, rail and substrate contacts
    paint_um $tap 0 0 $width $rail
    paint_um $tapc 0.36 0.12 [expr {$width - 0.36}] 0.29
    paint_um li 0.28 0.12 [expr {$width - 0.28}] 0.29
    paint_um mcon 0.36 0.12 [expr {$width - 0.36}] 0.29
    paint_um metal1 0 0 $width $rail

    # channel and gate
    paint_um $diff 0 $yb $width $yt
    paint_um poly $gx1 [expr {$yb - 0.13}] $gx2 $top
    paint_um $fet $gx1 $yb $gx2 $yt

    # source on the left, drain on the right
    foreach x1 [list 0.06 [expr {$width - 0.23}]] {
        set x2 [expr {$x1 + 0.17}]
        paint_um $diffc $x1 [expr {$yb + 0.12}] $x2 [expr {$yt - 0.12}]
        paint_um li $x1 [expr {$yb + 0.04}] $x2 [expr {$yt - 0.04}]
        paint_um mcon $x1 [expr {$yb + 0.12}] $x2 [expr {$yt - 0.12}]
    }
    if {$source eq "rail"} {
        paint_um metal1 0 0 0.29 [expr {$yt - 0.04}]
    } else {
        paint_um metal1 0 [expr {$yb + 0.04}] 0.29 [expr {$yt - 0.04}]
    }
    paint_um metal1 [expr {$width - 0.29}] [expr {$yb + 0.04}] $width $top

    if {$type eq "p"} {
        paint_um nwell -$nwell_over -$nwell_over [expr {$width + $nwell_over}] [expr {$yt + $nwell_over}]
    }
    return $cell
}
