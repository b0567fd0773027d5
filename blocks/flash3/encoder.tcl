lappend auto_path [file join [file dirname [file normalize [info script]]] .. .. tools tiqsize]
package require tiqsize
source [file join [file dirname [file normalize [info script]]] table.tcl]

namespace eval flash3 {
    variable here [file dirname [file normalize [info script]]]
    variable fixture [file join $here .. .. tests fixtures thermometer_table.tsv]
    # a pull-up of four series fingers holds each bit line near 0.1 V against one ROM finger
    variable pullup_fingers 4
    # the keeper that latches r_k; its n stack is three times as long as its p stack,
    # because an n finger is about three times as strong as a p finger
    variable keeper_p_fingers 2
    variable keeper_n_fingers 6
    variable encoder_ports {c1 c2 c3 c4 c5 c6 c7 D2 D1 D0 VDD VSS}
}

proc flash3::inverter_lines {name in out {np 1} {nn 1}} {
    list [tiqsize::device_line xp$name $out $in VDD VDD pfet $np] \
        [tiqsize::device_line xn$name $out $in VSS VSS nfet $nn]
}

# w = NOR2(a, b); a drives the pfet at VDD, b the one at the output
proc flash3::nor2_lines {name a b out} {
    list [tiqsize::device_line xpa$name p$out $a VDD VDD pfet 1] \
        [tiqsize::device_line xpb$name $out $b p$out VDD pfet 1] \
        [tiqsize::device_line xna$name $out $a VSS VSS nfet 1] \
        [tiqsize::device_line xnb$name $out $b VSS VSS nfet 1]
}

# series pfets with their gates on VSS, from VDD down to the bit line
proc flash3::pullup_lines {bit} {
    variable pullup_fingers
    set lines {}
    set source VDD
    for {set i 1} {$i <= $pullup_fingers} {incr i} {
        set drain [expr {$i == $pullup_fingers ? "b$bit" : "b${bit}_$i"}]
        lappend lines [tiqsize::device_line xpu${bit}_$i $drain VSS $source VDD pfet 1]
        set source $drain
    }
    return $lines
}

# a weak inverter from s back to r: series stacks, every gate on s
proc flash3::keeper_lines {k in out} {
    variable keeper_p_fingers
    variable keeper_n_fingers
    set lines {}
    foreach type {pfet nfet} rail {VDD VSS} count [list $keeper_p_fingers $keeper_n_fingers] {
        set prefix [string index $type 0]
        set source $rail
        for {set i 1} {$i <= $count} {incr i} {
            set drain [expr {$i == $count ? $out : "k${prefix}${k}_$i"}]
            lappend lines [tiqsize::device_line xk${prefix}${k}_$i $drain $in $source $rail $type 1]
            set source $drain
        }
    }
    return $lines
}

# s_k of comparator k; s_7 is word line 7 itself
proc flash3::s_net {k} {
    expr {$k == 7 ? "w7" : "s$k"}
}

proc flash3::encoder_lines {rows} {
    set lines {}
    for {set k 1} {$k <= 7} {incr k} {
        set s [s_net $k]
        lappend lines {*}[inverter_lines r$k c$k r$k] {*}[inverter_lines $s r$k $s] {*}[keeper_lines $k $s r$k]
    }
    for {set k 1} {$k <= 6} {incr k} {
        lappend lines {*}[nor2_lines $k r$k [s_net [expr {$k + 1}]] w$k]
    }
    foreach device [rom_devices $rows] {
        lassign $device word bit
        lappend lines [tiqsize::device_line xrom${word}_$bit b$bit w$word VSS VSS nfet 1]
    }
    foreach bit {2 1 0} {
        lappend lines {*}[pullup_lines $bit] {*}[inverter_lines d$bit b$bit D$bit]
    }
    return $lines
}
