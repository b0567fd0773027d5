namespace eval flash3 {
    # bit regions of the top row right of the NOR2, D2 first: pull-up, then output inverter
    variable bit_origin {2 1.01 1 11.51 0 22.01}
    # word-line contact, right of the NOR2 input b
    variable word_contact [expr {$nor2_x + 4.725}]
}

proc flash3::bit_origin {bit} {
    variable bit_origin
    expr {$flash3::nor2_x + [dict get $bit_origin $bit]}
}

# the ROM finger of a bit sits under the last pull-up finger, so both drains share one column
proc flash3::rom_finger_x {bit} {
    expr {[bit_origin $bit] + ($flash3::pullup_fingers - 1) * $tiq::pitch}
}

proc flash3::bit_line_x {bit} {
    expr {[rom_finger_x $bit] + $tiq::pitch + 0.145}
}

# centre height of the contacts on an n drain column and a p drain column
proc flash3::n_contact_y {} {
    expr {[tiq::diff_bottom] + $tiq::diff_w / 2.0}
}

proc flash3::p_contact_y {} {
    expr {[tiq::inverter_height] - [n_contact_y]}
}

# output inverter of a bit, right of its pull-up
proc flash3::output_x {bit} {
    expr {[bit_origin $bit] + $flash3::pullup_fingers * $tiq::pitch + 0.29 + $flash3::margin}
}

# bits of a word line among the ROM devices {word bit}
proc flash3::word_bits {devices word} {
    set bits {}
    foreach device $devices {
        lassign $device device_word bit
        if {$device_word == $word} {
            lappend bits $bit
        }
    }
    return $bits
}

# ROM row of one word line: a poly word line from its contact across every bit column,
# and an n finger with a via to its bit line wherever the fixture sets that bit
proc flash3::rom_row {devices word} {
    variable word_contact
    set gate_right [lindex $tiq::gate 1]
    lassign [tiq::gap] low high mid

    set last [rom_finger_x 0]
    tiq::paint_um poly [expr {$word_contact - 0.18}] $low [expr {$last + $gate_right}] $high
    tiq::poly_contact $word_contact $mid
    via_pad [expr {$word_contact + 0.085}] $mid

    foreach bit [word_bits $devices $word] {
        tiq::place_finger n rail [rom_finger_x $bit] 0 ""
        via_pad [bit_line_x $bit] [n_contact_y]
    }
}
