set here [file dirname [file normalize [info script]]]
source [file join $here cells.tcl]
source [file join $here rom.tcl]

namespace eval flash3 {
    variable nor2_x 2.99
    # c_k tracks on metal 2 left of the rails, c1 outermost, then the supply buses
    variable track_right -2.0
    variable track_pitch 0.8
    variable encoder_vss_bus {-9.0 -8.0}
    variable encoder_vdd_bus {-10.4 -9.4}
}

proc flash3::slice_right {} {
    expr {[output_x 0] + $tiq::width}
}

# word slice k: restoring inverter, NOR2 (or the w7 inverter), ROM row
proc flash3::word_slice {devices word} {
    variable nor2_x
    variable word_contact
    variable pad
    set cell flash3_word$word
    set inverter [tiq::inverter_cell 1 1]
    if {$word < 7} {
        set gate [nor2]
    } else {
        set gate $inverter
    }
    load $cell -silent
    set mid [lindex [tiq::gap] 2]
    place_cell $cell $inverter 0
    place_cell $cell $gate $nor2_x

    # r_k into the gate's input a, from the restoring inverter's output strap
    tiq::paint_um metal1 $tiq::pitch [expr {$mid - 0.145}] [expr {$nor2_x - 0.49}] [expr {$mid + 0.145}]

    set contact [expr {$word_contact + 0.085}]
    if {$word < 7} {
        # input b lands on a via; the word line leaves the NOR2 over the p row on metal 2
        set right [expr {$nor2_x + $tiq::pitch + $tiq::width}]
        via_pad [expr {$right + 0.635}] $mid
        set drain [expr {$nor2_x + 2 * $tiq::pitch + 0.145}]
        set jump [p_contact_y]
        via_pad $drain $jump
        set half [expr {$pad / 2.0}]
        tiq::paint_um metal2 [expr {$drain - $half}] [expr {$jump - $half}] [expr {$contact + $half}] [expr {$jump + $half}]
        tiq::paint_um metal2 [expr {$contact - $half}] [expr {$mid - $half}] [expr {$contact + $half}] [expr {$jump + $half}]
    } else {
        tiq::paint_um metal1 [expr {$nor2_x + $tiq::pitch}] [expr {$mid - 0.145}] $contact [expr {$mid + 0.145}]
    }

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
    variable pad
    variable encoder_vss_bus
    variable encoder_vdd_bus
    foreach {type source} {n rail p rail p free} {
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
    set half [expr {$pad / 2.0}]
    tiq::stack $cell $slices

    # c_k: a track from slice k down to slice k-1, into the restoring inverter of k
    # and the NOR2 input b of k-1
    set b_x [expr {$flash3::nor2_x + $tiq::pitch + $tiq::width + 0.635}]
    for {set k 1} {$k <= 7} {incr k} {
        set x [track_x $k]
        set top [tiq::stack_y [expr {$k - 1}] $mid]
        set bottom [expr {$k > 1 ? [tiq::stack_y [expr {$k - 2}] $mid] : $top - 1.0}]
        tiq::paint_um metal2 [expr {$x - $half}] [expr {$bottom - $half}] [expr {$x + $half}] [expr {$top + $half}]
        via_pad $x $top
        tiq::paint_um metal1 $x [expr {$top - 0.145}] -0.49 [expr {$top + 0.145}]
        if {$k > 1} {
            tiq::paint_um metal2 $x [expr {$bottom - $half}] $b_x [expr {$bottom + $half}]
        }
        tiq::label_um c$k metal2 $x [expr {($top + $bottom) / 2.0}]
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
        tiq::paint_um metal2 [expr {$x - $half}] [expr {min($low, $high) - $half}] [expr {$x + $half}] [expr {max($low, $high) + $half}]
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
