set here [file dirname [file normalize [info script]]]
source [file join $here .. tiq leaf.tcl]
source [file join $here .. tiq inverter.tcl]
source [file join $here netlist.tcl]

namespace eval strongarm {
    # fingers of one side are separate islands, this far apart, and the two halves of
    # every row sit this far either side of the axis
    variable gap 0.4
    variable centre 1.5

    # vertical metal 2 spines: P and Q, xp and xq (and INP and INN in the input quad),
    # OUTP and OUTN; the left one of each pair, the right one at +x. The outer two and the
    # rings are placed by the width of the quads.
    variable spine_pq 1.0
    variable spine_x
    variable spine_out

    # rows and quads in um above their rail; a quad's top row is its bottom row mirrored
    variable quad_height 7.0
    variable row_height 3.3

    # tap rings: width, and the inner edges of the p-tap ring and the n-tap ring
    variable ring 0.41
    variable pring_x
    variable nring_x
    variable nwell_over 0.33

    # the routine that paints mirrors x about the axis when flip is set, and adds base to y
    variable flip 0
    variable base 0.0

    # class and use of each port, which the LEF gives as DIRECTION and USE, and the layer
    # and wire (x1 y1 x2 y2 in um) of each pin in the cell drawn last
    variable port_kinds {
        VDD {bidirectional power} VSS {bidirectional ground} CLK {input clock}
        INP {input analog} INN {input analog} OUTP {output signal} OUTN {output signal}
    }
    variable pins {}

    # the kit's GDS output grows the thick-oxide marker (75/20) up to this far past the outer
    # tap ring
    variable marker_over 0.215
}

proc strongarm::paint {layer x1 y1 x2 y2} {
    variable flip
    variable base
    if {$flip} {
        lassign [list [expr {-$x2}] [expr {-$x1}]] x1 x2
    }
    tiq::paint_um $layer [expr {min($x1, $x2)}] [expr {$base + min($y1, $y2)}] \
        [expr {max($x1, $x2)}] [expr {$base + max($y1, $y2)}]
}

proc strongarm::label {text layer x y} {
    variable flip
    variable base
    tiq::label_um $text $layer [expr {$flip ? -$x : $x}] [expr {$base + $y}]
}

# horizontal wire from x1 to x2 centred on y, and vertical wire centred on x
proc strongarm::wire {layer x1 x2 y {half 0.145}} {
    paint $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc strongarm::riser {layer x y1 y2 {half 0.145}} {
    paint $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc strongarm::square {layer x y side} {
    set half [expr {$side / 2.0}]
    paint $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc strongarm::via1 {x y} {
    square metal1 $x $y 0.4
    square via1 $x $y 0.26
    square metal2 $x $y 0.4
}

proc strongarm::via2 {x y} {
    square metal2 $x $y 0.4
    square via2 $x $y 0.28
    square metal3 $x $y 0.4
}

# local interconnect to metal 1
proc strongarm::mcon {x y} {
    paint locali [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
    square mcon $x $y 0.17
    square metal1 $x $y 0.29
}

# poly contact under a local interconnect wire
proc strongarm::poly_contact {x y} {
    square poly $x $y 0.33
    square pc $x $y 0.17
    paint locali [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
}

# finger columns: left edge of a finger in slot k (1 next to the axis), and the centres of
# its columns; the right half mirrors the left
proc strongarm::slot {k} {
    variable gap
    variable centre
    expr {-($centre + $k * $tiq::width + ($k - 1) * $gap)}
}

proc strongarm::inner {k} { expr {[slot $k] + $tiq::width - 0.145} }
proc strongarm::outer {k} { expr {[slot $k] + 0.145} }
proc strongarm::gate {k} { expr {[slot $k] + $tiq::width / 2.0} }

# A quad side is one unit next to the axis: a single finger, or for four fingers a side two
# fingers that share the drain in the middle, with the source on both outer diffusions.
# Its columns are the inner one, the one that the latch routing takes outward (the single
# finger's outer column, or the shared drain), the outer edge, and the contacted gate.
namespace eval strongarm {
    variable unit 1
}

proc strongarm::unit_width {{fingers ""}} {
    variable unit
    set count [expr {$fingers eq "" ? $unit : $fingers / 2}]
    expr {$count == 1 ? $tiq::width : $tiq::width + $tiq::pitch}
}

proc strongarm::unit_left {} {
    variable centre
    expr {-($centre + [unit_width])}
}

proc strongarm::quad_inner {} { expr {[unit_left] + [unit_width] - 0.145} }
proc strongarm::quad_outer {} {
    variable unit
    expr {[unit_left] + ($unit == 1 ? 0.145 : $tiq::pitch + 0.145)}
}
proc strongarm::quad_edge {} { expr {[unit_left] + 0.145} }
proc strongarm::quad_gate {} { expr {[unit_left] + [unit_width] - $tiq::width / 2.0} }

# left edge of the dummy outside the unit, and the outer edge of a quad of a given unit
proc strongarm::quad_dummy {} {
    variable gap
    expr {[unit_left] - $gap - $tiq::width}
}

proc strongarm::quad_extent {fingers} {
    variable centre
    variable gap
    expr {$centre + [unit_width $fingers] + $gap + $tiq::width}
}

# bounding box of a drawn cell in internal units, kept for placement; measuring loads the
# cell, so every cell is measured before the cell that places it is loaded
proc strongarm::measure {cell} {
    variable boxes
    load $cell
    select top cell
    set boxes($cell) [box values]
    return $cell
}

proc strongarm::bbox {cell} {
    variable boxes
    if {![info exists boxes($cell)]} {
        error "strongarm::bbox: cell $cell was not measured"
    }
    return $boxes($cell)
}

# places a cell with its own origin at x, y (um) after the orientation: "" as drawn, h with
# x mirrored, v with y mirrored, 180 both
proc strongarm::place {cell orient x y} {
    lassign [bbox $cell] x1 y1 x2 y2
    switch -- $orient {
        ""  { set dx $x1; set dy $y1 }
        h   { set dx [expr {-$x2}]; set dy $y1 }
        v   { set dx $x1; set dy [expr {-$y2}] }
        180 { set dx [expr {-$x2}]; set dy [expr {-$y2}] }
        default { error "strongarm::place: orientation $orient" }
    }
    set gx [expr {round($x * 200) + $dx}]
    set gy [expr {round($y * 200) + $dy}]
    box values $gx $gy $gx $gy
    getcell $cell {*}[expr {$orient eq "" ? {} : $orient}]
}

# finger in slot k of both halves of a row whose rail is at y; facing = down puts the rail on
# top. orient is that of the left finger, which keeps its source on the left when it is ""
proc strongarm::pair {cell k orient y {facing up}} {
    place_pair $cell $orient [slot $k] $y $facing
}

# dummy finger: drain strapped to the rail, gate to the source through local interconnect
proc strongarm::dummy {type} {
    set cell strongarm_${type}dummy
    set finger [measure [tiq::finger $type rail]]
    load $cell -silent
    place $finger "" 0 0
    set top [tiq::finger_top]
    tiq::paint_um metal1 1.5 0 1.79 0.82
    tiq::paint_um poly 0.395 [expr {$top - 0.1}] 1.395 [expr {$top + 0.33}]
    tiq::paint_um pc 0.81 [expr {$top + 0.08}] 0.98 [expr {$top + 0.25}]
    tiq::paint_um locali 0.06 1.7 0.23 [expr {$top + 0.25}]
    tiq::paint_um locali 0.06 [expr {$top + 0.08}] 1.06 [expr {$top + 0.25}]
    measure $cell
}

# a finger with its left edge at x in both halves of a row, mirrored onto the right
proc strongarm::place_pair {cell orient x y facing} {
    set right [expr {-$x - $tiq::width}]
    set mirror [dict get {"" h h ""} $orient]
    if {$facing eq "down"} {
        set orient [dict get {"" v h 180} $orient]
        set mirror [dict get {"" v h 180} $mirror]
    }
    place $cell $orient [expr {$orient in {h 180} ? $x + $tiq::width : $x}] $y
    place $cell $mirror [expr {$mirror in {h 180} ? $right + $tiq::width : $right}] $y
}

# a quad row of the checkerboard: one side's unit next to the axis, a dummy outside it. A
# single finger takes orient; the two fingers of a unit face each other across their drain.
proc strongarm::quad_row {finger dummy orient y facing} {
    variable unit
    if {$unit == 1} {
        place_pair $finger $orient [unit_left] $y $facing
    } else {
        place_pair $finger "" [unit_left] $y $facing
        place_pair $finger h [expr {[unit_left] + $tiq::pitch}] $y $facing
        bridge [expr {$facing eq "up" ? 0 : 1}]
    }
    place_pair $dummy "" [quad_dummy] $y $facing
}

proc strongarm::quad_rows {finger dummy orient y} {
    variable quad_height
    variable base
    set base $y
    quad_row $finger $dummy $orient $y up
    quad_row $finger $dummy $orient [expr {$y + $quad_height}] down
}

# poly joining the two gates of a unit just past the finger tops, in both halves
proc strongarm::bridge {top} {
    variable flip
    variable quad_height
    set low [expr {[tiq::finger_top] - 0.1}]
    set high [expr {[tiq::finger_top] + 0.22}]
    if {$top} {
        lassign [list [expr {$quad_height - $high}] [expr {$quad_height - $low}]] low high
    }
    set outer [expr {[unit_left] + $tiq::width / 2.0 - 0.5}]
    set saved $flip
    foreach flip {0 1} {
        paint poly $outer $low [expr {[quad_gate] + 0.5}] $high
    }
    set flip $saved
}

# gate poly of a bottom-row finger centred on x, up to a contact at y; a top-row one reaches down
proc strongarm::gate_up {x y} {
    paint poly [expr {$x - 0.5}] [expr {[tiq::finger_top] - 0.1}] [expr {$x + 0.5}] [expr {$y + 0.165}]
    poly_contact $x $y
}

proc strongarm::gate_down {x y} {
    variable quad_height
    set top [expr {$quad_height - [tiq::finger_top]}]
    paint poly [expr {$x - 0.5}] [expr {$y - 0.165}] [expr {$x + 0.5}] [expr {$top + 0.1}]
    poly_contact $x $y
}

# track heights in a quad, above its bottom rail
namespace eval strongarm {
    variable own 2.45
    variable cross_low 2.95
    variable join 3.45
    variable gate_low 2.95
    variable gate_mid 3.55
    variable gate_high 4.05
    variable cross_high 4.55
}

proc strongarm::bottom_top {} { tiq::finger_top }
proc strongarm::top_top {} {
    variable quad_height
    expr {$quad_height - [tiq::finger_top]}
}

# a bottom-row column at x up to height y, then on metal 1 to the spine at x_spine; the riser
# reaches down into the diffusion, where a free source's column ends
proc strongarm::to_spine {x y x_spine} {
    riser metal1 $x 1.7 [expr {$y + 0.145}]
    wire metal1 $x $x_spine $y
    via1 $x_spine $y
}

# a top-row column at x down to height y, then on metal 1 to the spine at x_spine
proc strongarm::top_to_spine {x y x_spine} {
    variable quad_height
    riser metal1 $x [expr {$y - 0.145}] [expr {$quad_height - 1.7}]
    wire metal1 $x $x_spine $y
    via1 $x_spine $y
}

# the crossing of a net pair on the column at x of the top row (x left of the axis): the right
# column goes left on metal 3 to the left spine, the left column right on metal 1 to the right one
proc strongarm::cross {x} {
    variable quad_height
    variable cross_high
    variable spine_pq
    set y $cross_high

    riser metal1 [expr {-$x}] [expr {$y - 0.145}] [expr {$quad_height - 1.7}]
    via1 [expr {-$x}] $y
    via2 [expr {-$x}] $y
    wire metal3 [expr {-$x}] -$spine_pq $y 0.15
    via2 -$spine_pq $y

    top_to_spine $x $y $spine_pq
}

# latch nodes of a latch quad. Each side's bottom gate and top drain are the same node: the
# left pair joins and crosses right on metal 3, the right pair crosses left on metal 1, and
# the top row's own gates run to their own spines on local interconnect.
proc strongarm::latch_cross {} {
    variable own
    variable cross_low
    variable join
    variable gate_high
    variable spine_x
    set outer [quad_outer]
    set gate [quad_gate]

    gate_up $gate $join
    mcon $gate $join
    wire metal1 $outer $gate $join
    riser metal1 $outer [expr {$join - 0.145}] [expr {[top_top] + 0.1}]
    via1 $outer $join
    via2 $outer $join
    wire metal3 $outer $spine_x $join 0.15
    via2 $spine_x $join

    gate_up [expr {-$gate}] $join
    mcon [expr {-$gate}] $join
    wire metal1 [expr {-$gate}] [expr {-$outer}] $join
    top_to_spine [expr {-$outer}] $cross_low -$spine_x
    foreach layer {metal1 metal2} {
        paint $layer [expr {-$spine_x - 0.2}] $own [expr {-$spine_x + 0.2}] $cross_low
    }

    foreach sign {-1 1} {
        set x [expr {-$sign * $gate}]
        set spine [expr {$sign * $spine_x}]
        gate_down $x $gate_high
        wire locali $x $spine $gate_high 0.085
        mcon $spine $gate_high
        via1 $spine $gate_high
    }
}

# source columns of an input unit, on the tail risers: a single finger's outer column, or
# both outer diffusions of a unit
proc strongarm::tail_columns {} {
    variable unit
    expr {$unit == 1 ? [list [quad_outer]] : [list [quad_edge] [quad_inner]]}
}

# input quad: sources on the tail risers, drains to P and Q, gates to INP and INN
proc strongarm::input_quad {count y} {
    variable base
    variable flip
    variable unit
    variable quad_height
    variable own
    variable gate_low
    variable gate_mid
    variable gate_high
    variable spine_pq
    variable spine_x
    set unit [expr {$count / 2}]
    quad_rows tiq_nfinger_free strongarm_ndummy "" $y
    set base $y
    set gate [quad_gate]
    set drain [expr {$unit == 1 ? [quad_inner] : [quad_outer]}]
    set middle [expr {[tiq::diff_bottom] + $tiq::diff_w / 2.0}]

    foreach flip {0 1} {
        to_spine $drain $own -$spine_pq
        foreach x [tail_columns] {
            via1 $x $middle
            via1 $x [expr {$quad_height - $middle}]
        }
        gate_up $gate $gate_low
        wire locali $gate -$spine_x $gate_low 0.085
        mcon -$spine_x $gate_low
        via1 -$spine_x $gate_low
    }
    set flip 0

    # the gates cross on local interconnect, INP below INN
    gate_down [expr {-$gate}] $gate_mid
    wire locali [expr {-$gate}] -$spine_x $gate_mid 0.085
    mcon -$spine_x $gate_mid
    via1 -$spine_x $gate_mid
    gate_down $gate $gate_high
    wire locali $gate $spine_x $gate_high 0.085
    mcon $spine_x $gate_high
    via1 $spine_x $gate_high
    foreach sign {-1 1} {
        riser metal2 [expr {$sign * $spine_x}] [expr {$gate_low - 0.2}] \
            [expr {($sign < 0 ? $gate_mid : $gate_high) + 0.2}] 0.15
    }

    # P takes metal 3 here and metal 1 in the n latch
    cross $drain
    set unit 1
}

# n latch: sources inner to P and Q, drains outer to xp and xq; here xq takes metal 3. The two
# sources of a unit are strapped on metal 2 over the fingers.
proc strongarm::nlatch_quad {count y} {
    variable base
    variable flip
    variable unit
    variable quad_height
    variable own
    variable spine_pq
    variable spine_x
    set unit [expr {$count / 2}]
    quad_rows tiq_nfinger_free strongarm_ndummy h $y
    set base $y
    set middle [expr {[tiq::diff_bottom] + $tiq::diff_w / 2.0}]
    foreach flip {0 1} {
        to_spine [quad_inner] $own -$spine_pq
        to_spine [quad_outer] $own -$spine_x
        if {$unit == 2} {
            foreach height [list $middle [expr {$quad_height - $middle}]] {
                via1 [quad_edge] $height
                via1 [quad_inner] $height
                wire metal2 [quad_edge] [quad_inner] $height 0.15
            }
        }
    }
    set flip 0
    latch_cross
    set flip 1
    cross [quad_inner]
    set flip 0
    set unit 1
}

# p latch: sources on the rail, drains outer to xp and xq; mirrored, so xp takes metal 3
proc strongarm::platch_quad {count y} {
    variable base
    variable flip
    variable unit
    variable own
    variable spine_x
    set unit [expr {$count / 2}]
    quad_rows tiq_pfinger strongarm_pdummy h $y
    set base $y
    foreach flip {0 1} {
        to_spine [quad_outer] $own -$spine_x
    }
    set flip 1
    latch_cross
    set flip 0
    set unit 1
}

# output buffer row: source on the rail, drain outer to the output riser, gate to xp or xq
proc strongarm::buffer_row {type y} {
    variable base
    variable flip
    variable own
    variable gate_low
    variable spine_x
    variable spine_out
    set finger tiq_${type}finger
    pair $finger 1 h $y
    pair strongarm_${type}dummy 2 "" $y
    set base $y
    foreach flip {0 1} {
        to_spine [outer 1] $own -$spine_out
        gate_up [gate 1] $gate_low
        wire locali [gate 1] -$spine_x $gate_low 0.085
        mcon -$spine_x $gate_low
        via1 -$spine_x $gate_low
    }
    set flip 0
}

# clocked row: the fingers' gates on one poly bar with the clock contact on the axis, and
# their drains to a track at 2.9 um
namespace eval strongarm {
    variable bar {2.2 2.5}
    variable clock_track 2.9
}

proc strongarm::clock_bar {last} {
    variable bar
    lassign $bar low high
    set x [expr {[gate $last] - 0.5}]
    paint poly $x $low [expr {-$x}] $high
    for {set k 1} {$k <= $last} {incr k} {
        foreach sign {-1 1} {
            set g [expr {$sign * [gate $k]}]
            paint poly [expr {$g - 0.5}] [expr {[tiq::finger_top] - 0.1}] [expr {$g + 0.5}] $high
        }
    }
    poly_contact 0 [expr {($low + $high) / 2.0}]
    mcon 0 [expr {($low + $high) / 2.0}]
    via1 0 [expr {($low + $high) / 2.0}]
}

# tail row: the clock on every gate, drains inner on one track joined to the tail risers
proc strongarm::tail_row {count y risers} {
    variable base
    variable clock_track
    set finger tiq_nfinger
    set half [expr {$count / 2}]
    for {set k 1} {$k <= $half} {incr k} {
        pair $finger $k "" $y
    }
    pair strongarm_ndummy [expr {$half + 1}] "" $y
    set base $y
    clock_bar $half
    for {set k 1} {$k <= $half} {incr k} {
        foreach sign {-1 1} {
            riser metal1 [expr {$sign * [inner $k]}] [expr {[bottom_top] - 0.1}] [expr {$clock_track + 0.145}]
        }
    }
    set reach [expr {max(0.145 - [inner $half], [tcl::mathfunc::max {*}[lmap x $risers {expr {0.2 - $x}}]])}]
    wire metal1 -$reach $reach $clock_track
    foreach x $risers {
        foreach sign {-1 1} {
            via1 [expr {$sign * $x}] $clock_track
        }
    }
}

# reset row: P and Q next to the axis, xp and xq outside them, all on the clock
proc strongarm::reset_row {y} {
    variable base
    variable flip
    variable clock_track
    variable spine_pq
    variable spine_x
    set finger tiq_pfinger
    pair $finger 1 "" $y
    pair $finger 2 h $y
    pair strongarm_pdummy 3 "" $y
    set base $y
    clock_bar 2
    foreach flip {0 1} {
        to_spine [inner 1] $clock_track -$spine_pq
        to_spine [outer 2] $clock_track -$spine_x
    }
    set flip 0
}

# a tap band of the given type from x1 to x2 and y1 to y2 with contacts along its middle,
# local interconnect and metal 1 over it
proc strongarm::band {type x1 y1 x2 y2} {
    set tap [dict get {p mvpsd n mvnsd} $type]
    set contact [dict get {p mvpsc n mvnsc} $type]
    tiq::paint_um $tap $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        set ym [expr {($y1 + $y2) / 2.0}]
        tiq::paint_um $contact [expr {$x1 + 0.36}] [expr {$ym - 0.085}] [expr {$x2 - 0.36}] [expr {$ym + 0.085}]
        tiq::paint_um mcon [expr {$x1 + 0.36}] [expr {$ym - 0.085}] [expr {$x2 - 0.36}] [expr {$ym + 0.085}]
        tiq::paint_um locali [expr {$x1 + 0.28}] [expr {$ym - 0.085}] [expr {$x2 - 0.28}] [expr {$ym + 0.085}]
    } else {
        set xm [expr {($x1 + $x2) / 2.0}]
        tiq::paint_um $contact [expr {$xm - 0.085}] [expr {$y1 + 0.36}] [expr {$xm + 0.085}] [expr {$y2 - 0.36}]
        tiq::paint_um mcon [expr {$xm - 0.085}] [expr {$y1 + 0.36}] [expr {$xm + 0.085}] [expr {$y2 - 0.36}]
        tiq::paint_um locali [expr {$xm - 0.085}] [expr {$y1 + 0.28}] [expr {$xm + 0.085}] [expr {$y2 - 0.28}]
    }
    tiq::paint_um metal1 $x1 $y1 $x2 $y2
}

# ring of four bands whose inner edge is x (either side) and y1 to y2
proc strongarm::ring {type x y1 y2} {
    variable ring
    set outer [expr {$x + $ring}]
    band $type -$outer [expr {$y1 - $ring}] $outer $y1
    band $type -$outer $y2 $outer [expr {$y2 + $ring}]
    band $type -$outer $y1 -$x $y2
    band $type $x $y1 $outer $y2
}

# rail of a row, tap and metal 1 from one ring side to the other
proc strongarm::rail {type x y} {
    set tap [dict get {p mvpsd n mvnsd} $type]
    tiq::paint_um $tap -$x $y $x [expr {$y + $tiq::rail}]
    tiq::paint_um metal1 -$x $y $x [expr {$y + $tiq::rail}]
}

proc strongarm::spine {x y1 y2} {
    tiq::paint_um metal2 {*}[spine_area $x [list $y1 $y2]]
}

proc strongarm::spine_area {x span} {
    list [expr {$x - 0.15}] [lindex $span 0] [expr {$x + 0.15}] [lindex $span 1]
}

# a port's label, and the wire x1 y1 x2 y2 (um) under it that its LEF pin covers
proc strongarm::port_label {text layer x y area} {
    variable pins
    tiq::label_um $text $layer $x $y
    dict set pins $text [list $layer $area]
}

proc strongarm::sizes {file} {
    set table [read_sizes $file]
    foreach name {ni nn np} {
        if {[dict get $table $name] ni {2 4}} {
            error "strongarm::sizes: $name = [dict get $table $name]; the checkerboard quads are drawn for two or four fingers a side"
        }
    }
    set nt [dict get $table nt]
    if {$nt < 2 || $nt % 2} {
        error "strongarm::sizes: nt = $nt; the tail is drawn as an even count"
    }
    return $table
}

proc strongarm::cell {name table} {
    variable base
    variable ring
    variable pring_x
    variable nring_x
    variable nwell_over
    variable quad_height
    variable row_height
    variable spine_pq
    variable spine_x
    variable spine_out
    variable own
    variable gate_low
    variable gate_mid
    variable gate_high
    variable clock_track
    variable bar
    variable pins

    variable unit
    variable gap
    set ni [dict get $table ni]
    set nn [dict get $table nn]
    set np [dict get $table np]
    set nt [dict get $table nt]

    # the outer spines clear the widest quad, the n-tap ring clears them and the widest pfet
    # row, and the p-tap ring clears the n-well and the widest nfet row
    set spine_x [expr {max([quad_extent $ni], [quad_extent $nn], [quad_extent $np]) + 0.72}]
    set spine_out [expr {$spine_x + 0.8}]
    set nring_x [expr {max($spine_out + 0.95, max(-[slot 3], [quad_extent $np]) + 0.28)}]
    set pring_x [expr {max($nring_x + $ring + $nwell_over + 0.51, -[slot [expr {$nt / 2 + 1}]] + 0.6)}]
    set unit [expr {$ni / 2}]
    set tails [tail_columns]
    set unit 1
    set pins {}

    # every leaf is drawn and measured before the top cell is loaded
    dummy n
    dummy p
    measure [tiq::finger n free]
    load $name -silent
    set base 0

    # heights of the rails, from the p-tap ring at 0
    set tail 0
    set input [expr {$tail + $row_height}]
    set nlatch [expr {$input + $quad_height}]
    set nbuffer [expr {$nlatch + $quad_height}]
    set well [expr {$nbuffer + $row_height}]
    set reset [expr {$well + $nwell_over + $ring}]
    set platch [expr {$reset + $row_height}]
    set pbuffer [expr {$platch + $quad_height}]
    set nring_top [expr {$pbuffer + 3.37}]
    set well_top [expr {$nring_top + $ring + $nwell_over}]
    set pring_top [expr {$nring_top + $ring + 0.79}]

    tail_row $nt $tail $tails
    input_quad $ni $input
    nlatch_quad $nn $nlatch
    buffer_row n $nbuffer
    reset_row $reset
    platch_quad $np $platch
    buffer_row p $pbuffer
    set base 0

    # rings, rails and the well
    ring p $pring_x 0 $pring_top
    foreach y [list $input [expr {$nlatch - $tiq::rail}] [expr {$nbuffer - $tiq::rail}]] {
        rail p $pring_x $y
    }
    rail p $pring_x [expr {$nlatch}]
    rail p $pring_x [expr {$nbuffer}]
    set nwell_x [expr {$nring_x + $ring + $nwell_over}]
    tiq::paint_um nwell -$nwell_x $well $nwell_x $well_top
    ring n $nring_x $reset $nring_top
    foreach y [list $platch [expr {$pbuffer - $tiq::rail}] $pbuffer] {
        rail n $nring_x $y
    }

    # spines
    set clock [expr {([lindex $bar 0] + [lindex $bar 1]) / 2.0}]
    set clock_span [list [expr {$tail + $clock - 0.2}] [expr {$reset + $clock + 0.2}]]
    set out_span [list [expr {$nbuffer + $own - 0.2}] [expr {$pbuffer + $own + 0.2}]]
    spine 0 {*}$clock_span
    foreach sign {-1 1} {
        spine [expr {$sign * $spine_pq}] [expr {$input + $own - 0.2}] [expr {$reset + $clock_track + 0.2}]
        spine [expr {$sign * $spine_x}] [expr {$nlatch + $own - 0.2}] [expr {$pbuffer + $gate_low + 0.2}]
        spine [expr {$sign * $spine_out}] {*}$out_span
        set middle [expr {[tiq::diff_bottom] + $tiq::diff_w / 2.0}]
        foreach x $tails {
            spine [expr {$sign * $x}] [expr {$tail + $clock_track - 0.2}] [expr {$input + $quad_height - $middle + 0.2}]
        }
    }

    # ports on the p-tap ring's bottom band, the n-tap ring's top band, the clock spine, the
    # input risers and the output spines; then the inner nodes
    set pring_outer [expr {$pring_x + $ring}]
    set nring_outer [expr {$nring_x + $ring}]
    set input_low [expr {$input + $gate_low - 0.2}]
    port_label VSS metal1 0 [expr {-$ring / 2.0}] [list -$pring_outer -$ring $pring_outer 0]
    port_label VDD metal1 0 [expr {$nring_top + $ring / 2.0}] \
        [list -$nring_outer $nring_top $nring_outer [expr {$nring_top + $ring}]]
    port_label CLK metal2 0 [expr {$input + 1.0}] [spine_area 0 $clock_span]
    port_label INP metal2 -$spine_x [expr {$input + 3.25}] \
        [spine_area -$spine_x [list $input_low [expr {$input + $gate_mid + 0.2}]]]
    port_label INN metal2 $spine_x [expr {$input + 3.25}] \
        [spine_area $spine_x [list $input_low [expr {$input + $gate_high + 0.2}]]]
    port_label OUTP metal2 -$spine_out [expr {$platch + 1.0}] [spine_area -$spine_out $out_span]
    port_label OUTN metal2 $spine_out [expr {$platch + 1.0}] [spine_area $spine_out $out_span]
    tiq::label_um p metal2 -$spine_pq [expr {$nbuffer + 1.0}]
    tiq::label_um q metal2 $spine_pq [expr {$nbuffer + 1.0}]
    tiq::label_um xp metal2 -$spine_x [expr {$nbuffer + 1.0}]
    tiq::label_um xq metal2 $spine_x [expr {$nbuffer + 1.0}]
    tiq::label_um tail metal2 [lindex $tails 0] [expr {$input + 1.0}]
    return $name
}

proc strongarm::write {name out} {
    file mkdir $out
    load $name
    gds write [file join $out $name.gds]
    foreach cell [cellname list allcells] {
        if {[string match strongarm* $cell] || [string match tiq_* $cell]} {
            cellname filepath $cell $out
        }
    }
    writeall force
}

# The ports are made only once the GDS and the .mag files are written. Made before, they
# would add the kit's pin shapes and a boundary to the GDS and move its labels.
proc strongarm::write_lef {name path} {
    variable ports
    variable port_kinds
    variable pins
    variable marker_over
    load $name
    foreach port $ports {
        if {![dict exists $pins $port]} {
            error "strongarm::write_lef: port $port has no label"
        }
        lassign [dict get $pins $port] layer area
        tiq::make_port $port [expr {[lsearch -exact $ports $port] + 1}] {*}[dict get $port_kinds $port] $area $layer
    }
    tiq::write_lef $name $path $marker_over $marker_over "written by blocks/strongarm/tile.tcl from sizes.csv"
}

# magic keeps running after a script error, so the error is turned into an exit status
if {[catch {
    strongarm::cell strongarm [strongarm::sizes [file join $here sizes.csv]]
    strongarm::write strongarm build/strongarm
    strongarm::write_lef strongarm build/strongarm/strongarm.lef
} message]} {
    puts stderr "tile.tcl: $message"
    exit 1
}
quit -noprompt
