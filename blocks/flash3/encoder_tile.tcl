set here [file dirname [file normalize [info script]]]
source [file join $here cells.tcl]

namespace eval flash3 {
    # x of the s_k inverter, the keeper and the NOR2 in a word slice; the restoring inverter is at 0
    variable s_x 2.99
    variable keeper_x 5.98
    variable nor2_x 16.47
    # c_k tracks on metal 2 left of the rails, c1 outermost, then the supply buses
    variable track_right -2.0
    variable track_pitch 0.8
    variable encoder_vss_bus {-9.0 -8.0}
    variable encoder_vdd_bus {-10.4 -9.4}
}

source [file join $here rom.tcl]

proc flash3::slice_right {} {
    expr {[output_x 0] + $tiq::width}
}

# contact heights of the row that faces the slice below and of the row that faces the one
# above; odd slices stand upright and even ones are mirrored
proc flash3::down_y {word} {
    expr {$word % 2 ? [n_contact_y] : [p_contact_y]}
}

proc flash3::up_y {word} {
    expr {$word % 2 ? [p_contact_y] : [n_contact_y]}
}

# x of the s_k output column, where s_k drops to the slice below
proc flash3::s_drop_x {} {
    expr {$flash3::s_x + $tiq::pitch + 0.145}
}

proc flash3::b_x {} {
    expr {$flash3::nor2_x + $tiq::pitch + $tiq::width + 0.635}
}

# word slice k: restoring inverter, s_k inverter, keeper, NOR2 (none for w7), ROM row
proc flash3::word_slice {devices word} {
    variable s_x
    variable keeper_x
    variable nor2_x
    variable word_contact
    set cell flash3_word$word
    set inverter [tiq::inverter_cell 1 1]
    set keeper [keeper]
    if {$word < 7} {
        set gate [nor2]
    }
    load $cell -silent
    set mid [lindex [tiq::gap] 2]
    place_cell $cell $inverter 0
    place_cell $cell $inverter $s_x
    place_cell $cell $keeper $keeper_x
    if {$word < 7} {
        place_cell $cell $gate $nor2_x
    }

    # r_k into the s_k inverter, s_k into the keeper, and the keeper's output into the NOR2
    set keeper_out [expr {$keeper_x + $flash3::keeper_n_fingers * $tiq::pitch}]
    tiq::paint_um metal1 $tiq::pitch [expr {$mid - 0.145}] [expr {$s_x - 0.49}] [expr {$mid + 0.145}]
    tiq::paint_um metal1 [expr {$s_x + $tiq::pitch}] [expr {$mid - 0.145}] [expr {$keeper_x - 0.49}] [expr {$mid + 0.145}]
    if {$word < 7} {
        tiq::paint_um metal1 $keeper_out [expr {$mid - 0.145}] [expr {$nor2_x - 0.49}] [expr {$mid + 0.145}]
    }

    # the keeper's output joins r_k over the s_k inverter on metal 2
    set left [expr {$tiq::pitch + 0.145}]
    set right [expr {$keeper_out + 0.145}]
    via_pad $left $mid
    via_pad $right $mid
    metal2_wire $left $mid $right $mid

    # s_k leaves on metal 2 through the row that faces the slice below
    set drop [s_drop_x]
    set down [down_y $word]
    if {$word > 1} {
        via_pad $drop $down
    }

    set contact [expr {$word_contact + 0.085}]
    if {$word < 7} {
        # s_(k+1) comes in over the row that faces the slice above, to input b
        set b [b_x]
        set up [up_y $word]
        via_pad $b $mid
        metal2_wire $drop $up $b $up
        metal2_wire $b $up $b $mid

        # the word line leaves the NOR2's drain in the row below over the same row; the n
        # drain is the shared column of the two parallel n fingers
        if {$word % 2} {
            set drain [expr {$nor2_x + $tiq::pitch + 0.145}]
        } else {
            set drain [expr {$nor2_x + 2 * $tiq::pitch + 0.145}]
        }
        via_pad $drain $down
        set from $drain
    } else {
        # w7 is s_7 itself, taken from its drop via
        set from $drop
    }
    metal2_wire $from $down $contact $down
    metal2_wire $contact $down $contact $mid

    rom_row $devices $word
    set right [slice_right]
    rails -$flash3::margin $right
    well -$flash3::margin $right
    return $cell
}

# top slice: each bit's pull-up and output inverter, with the via that ends its bit line
proc flash3::bit_slice {} {
    set cell flash3_bits
    set pullup [pullup]
    set inverter [tiq::inverter_cell 1 1]
    load $cell -silent
    set mid [lindex [tiq::gap] 2]
    foreach bit {2 1 0} {
        set x [bit_origin $bit]
        set drain [expr {$x + $flash3::pullup_fingers * $tiq::pitch}]
        set inverter_x [output_x $bit]
        place_cell $cell $pullup $x
        place_cell $cell $inverter $inverter_x
        tiq::paint_um metal1 $drain [expr {$mid - 0.145}] [expr {$inverter_x - 0.49}] [expr {$mid + 0.145}]
        via_pad [bit_line_x $bit] [p_contact_y]
    }
    set right [slice_right]
    rails -$flash3::margin $right
    well -$flash3::margin $right
    return $cell
}

proc flash3::track_x {k} {
    variable track_right
    variable track_pitch
    expr {$track_right - (7 - $k) * $track_pitch}
}

proc flash3::encoder {} {
    variable encoder_vss_bus
    variable encoder_vdd_bus
    foreach {type source} {n rail n free p rail p free} {
        tiq::leaf_bbox $type $source
    }
    set devices [rom_devices [read_table $flash3::fixture]]
    set slices {}
    for {set word 1} {$word <= 7} {incr word} {
        lappend slices [word_slice $devices $word]
    }
    lappend slices [bit_slice]

    set cell flash3_encoder
    load $cell -silent
    set mid [lindex [tiq::gap] 2]
    tiq::stack $cell $slices

    # c_k: a short track in slice k, into the restoring inverter on metal 1
    for {set k 1} {$k <= 7} {incr k} {
        set x [track_x $k]
        set top [tiq::stack_y [expr {$k - 1}] $mid]
        set bottom [expr {$top - 1.0}]
        metal2_wire $x $bottom $x $top
        via_pad $x $top
        tiq::paint_um metal1 $x [expr {$top - 0.145}] -0.49 [expr {$top + 0.145}]
        tiq::label_um c$k metal2 $x [expr {($top + $bottom) / 2.0}]
    }

    # s_k drops from its via in slice k to the metal 2 that leads to input b in slice k-1
    set drop [s_drop_x]
    for {set k 2} {$k <= 7} {incr k} {
        set y [down_y $k]
        set from [tiq::stack_y [expr {$k - 1}] $y]
        set to [tiq::stack_y [expr {$k - 2}] $y]
        metal2_wire $drop $from $drop $to
    }

    # bit lines, from the lowest ROM finger of each bit to its pull-up
    foreach bit {2 1 0} {
        set words [lmap device $devices {
            if {[lindex $device 1] != $bit} continue
            lindex $device 0
        }]
        set low [tiq::stack_y [expr {[tcl::mathfunc::min {*}$words] - 1}] [n_contact_y]]
        set high [tiq::stack_y 7 [p_contact_y]]
        set x [bit_line_x $bit]
        metal2_wire $x $low $x $high
        tiq::label_um b$bit metal2 $x [expr {($low + $high) / 2.0}]
    }

    # output ports over the output inverters' straps
    set y [tiq::stack_y 7 $mid]
    foreach bit {2 1 0} {
        tiq::label_pad D$bit [expr {[output_x $bit] + $tiq::pitch}] $y
    }

    # supply buses with a tap on every rail boundary
    tiq::supply_buses [llength $slices] $encoder_vss_bus $encoder_vdd_bus
    return $cell
}
