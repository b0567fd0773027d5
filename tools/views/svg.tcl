# line charts as SVG text; every coordinate is printed with two decimals, so equal
# data give equal files
namespace eval svg {
    variable width 640
    variable height 470
    variable frame {left 72 right 616 top 44 bottom 356}
}

proc svg::escape {text} {
    string map {& &amp; < &lt; > &gt; \" &quot;} $text
}

proc svg::number {value} {
    format %.2f $value
}

# multiples of step between low and high; a value within a millionth of a step of zero prints as 0
proc svg::ticks {low high step} {
    set first [expr {int(ceil($low / $step - 1e-6))}]
    set last [expr {int(floor($high / $step + 1e-6))}]
    set ticks {}
    for {set index $first} {$index <= $last} {incr index} {
        lappend ticks [expr {$index == 0 ? 0.0 : $index * $step}]
    }
    return $ticks
}

# decimals that print every multiple of step exactly
proc svg::decimals {step} {
    expr {max(0, int(ceil(-log10($step) - 1e-9)))}
}

proc svg::position {axis value low high} {
    variable frame
    set fraction [expr {($value - $low) / double($high - $low)}]
    if {$axis eq "x"} {
        return [expr {[dict get $frame left] + $fraction * ([dict get $frame right] - [dict get $frame left])}]
    }
    expr {[dict get $frame bottom] - $fraction * ([dict get $frame bottom] - [dict get $frame top])}
}

# chart is a dict: title, comment, x and y (each min, max, step, label) and series, a list of
# dicts with label, colour, dash (an SVG dash array or empty), markers (0 or 1) and points,
# a flat list of x y pairs
proc svg::chart {chart} {
    variable width
    variable height
    variable frame
    dict with frame {}
    foreach axis {x y} {
        dict with chart $axis {
            set ${axis}_low $min
            set ${axis}_high $max
            set ${axis}_step $step
            set ${axis}_label $label
        }
    }

    set lines [list {<?xml version="1.0" encoding="UTF-8"?>}]
    if {[dict exists $chart comment]} {
        lappend lines "<!-- [string map {-- -} [dict get $chart comment]] -->"
    }
    lappend lines "<svg xmlns=\"http://www.w3.org/2000/svg\" width=\"$width\" height=\"$height\" viewBox=\"0 0 $width $height\" font-family=\"sans-serif\" font-size=\"12\">"
    lappend lines "<rect x=\"0\" y=\"0\" width=\"$width\" height=\"$height\" fill=\"white\"/>"
    lappend lines "<text x=\"[number [expr {($left + $right) / 2.0}]]\" y=\"24\" text-anchor=\"middle\" font-size=\"14\">[escape [dict get $chart title]]</text>"

    # grid, ticks and tick labels
    set x_format %.[decimals $x_step]f
    foreach tick [ticks $x_low $x_high $x_step] {
        set position [number [position x $tick $x_low $x_high]]
        lappend lines "<line x1=\"$position\" y1=\"$top\" x2=\"$position\" y2=\"$bottom\" stroke=\"#dddddd\"/>"
        lappend lines "<line x1=\"$position\" y1=\"$bottom\" x2=\"$position\" y2=\"[expr {$bottom + 5}]\" stroke=\"black\"/>"
        lappend lines "<text x=\"$position\" y=\"[expr {$bottom + 19}]\" text-anchor=\"middle\">[format $x_format $tick]</text>"
    }
    set y_format %.[decimals $y_step]f
    foreach tick [ticks $y_low $y_high $y_step] {
        set position [number [position y $tick $y_low $y_high]]
        set colour [expr {$tick == 0 && $y_low < 0 ? "#888888" : "#dddddd"}]
        lappend lines "<line x1=\"$left\" y1=\"$position\" x2=\"$right\" y2=\"$position\" stroke=\"$colour\"/>"
        lappend lines "<line x1=\"[expr {$left - 5}]\" y1=\"$position\" x2=\"$left\" y2=\"$position\" stroke=\"black\"/>"
        lappend lines "<text x=\"[expr {$left - 8}]\" y=\"$position\" dy=\"4\" text-anchor=\"end\">[format $y_format $tick]</text>"
    }
    lappend lines "<rect x=\"$left\" y=\"$top\" width=\"[expr {$right - $left}]\" height=\"[expr {$bottom - $top}]\" fill=\"none\" stroke=\"black\"/>"

    # axis titles
    set middle_y [number [expr {($top + $bottom) / 2.0}]]
    lappend lines "<text x=\"[number [expr {($left + $right) / 2.0}]]\" y=\"[expr {$bottom + 40}]\" text-anchor=\"middle\">[escape $x_label]</text>"
    lappend lines "<text x=\"20\" y=\"$middle_y\" text-anchor=\"middle\" transform=\"rotate(-90 20 $middle_y)\">[escape $y_label]</text>"

    # series
    foreach series [dict get $chart series] {
        set colour [dict get $series colour]
        set dash [expr {[dict get $series dash] eq "" ? "" : " stroke-dasharray=\"[dict get $series dash]\""}]
        set points {}
        foreach {x y} [dict get $series points] {
            lappend points "[number [position x $x $x_low $x_high]],[number [position y $y $y_low $y_high]]"
        }
        lappend lines "<polyline points=\"[join $points { }]\" fill=\"none\" stroke=\"$colour\" stroke-width=\"1.5\"$dash/>"
        if {[dict get $series markers]} {
            foreach point $points {
                lassign [split $point ,] x y
                lappend lines "<circle cx=\"$x\" cy=\"$y\" r=\"3\" fill=\"$colour\"/>"
            }
        }
    }

    # legend in rows under the x title; text width is estimated at 7 px a character
    set x $left
    set y [expr {$bottom + 66}]
    foreach series [dict get $chart series] {
        set entry [expr {30 + 7 * [string length [dict get $series label]]}]
        if {$x > $left && $x + $entry > $right} {
            set x $left
            set y [expr {$y + 20}]
        }
        set colour [dict get $series colour]
        set dash [expr {[dict get $series dash] eq "" ? "" : " stroke-dasharray=\"[dict get $series dash]\""}]
        lappend lines "<line x1=\"$x\" y1=\"[expr {$y - 4}]\" x2=\"[expr {$x + 24}]\" y2=\"[expr {$y - 4}]\" stroke=\"$colour\" stroke-width=\"1.5\"$dash/>"
        lappend lines "<text x=\"[expr {$x + 30}]\" y=\"$y\">[escape [dict get $series label]]</text>"
        set x [expr {$x + $entry + 24}]
    }
    lappend lines "</svg>"
    return "[join $lines \n]\n"
}
