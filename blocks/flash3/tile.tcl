set here [file dirname [file normalize [info script]]]
source [file join $here encoder_tile.tcl]
source [file join $here comparators.tcl]

namespace eval flash3 {
    variable converter_vss_bus {-4.4 -3.4}
    variable converter_vdd_bus {-5.8 -4.8}
    variable input_x -2.4
    # clear space between the widest comparator's well and the encoder's buses
    variable bank_gap 3.0
    # the kit's GDS output grows the thick-oxide marker (75/20) this far past the tap
    # diffusion of the outer rails, so the GDS reaches this far above and below the paint
    variable marker_over 0.185
}

proc flash3::inverter_right {np nn} {
    expr {(max($np, $nn) - 1) * $tiq::pitch + $tiq::width}
}

proc flash3::balancing_x {comparator} {
    variable margin
    lassign $comparator k qp qn
    expr {[inverter_right $qp $qn] + $margin}
}

proc flash3::comparator_right {comparator} {
    lassign $comparator k qp qn bp bn
    expr {[balancing_x $comparator] + [inverter_right $bp $bn]}
}

# quantizer at x = 0, balancing stage one gate margin to its right
proc flash3::comparator_cell {comparator} {
    variable margin
    lassign $comparator k qp qn bp bn
    set quantizer [tiq::inverter_cell $qp $qn]
    set balancing [tiq::inverter_cell $bp $bn]
    set cell flash3_comparator$k
    load $cell -silent
    set mid [lindex [tiq::gap] 2]
    set x [balancing_x $comparator]
    place_cell $cell $quantizer 0
    place_cell $cell $balancing $x

    # t_k from the quantizer's output strap to the balancing stage's input pad
    tiq::paint_um metal1 $tiq::pitch [expr {$mid - 0.145}] [expr {$x - 0.49}] [expr {$mid + 0.145}]

    set right [comparator_right $comparator]
    rails -$margin $right
    well -$margin $right
    return $cell
}

proc flash3::converter {comparators} {
    variable converter_vss_bus
    variable converter_vdd_bus
    variable encoder_vss_bus
    variable encoder_vdd_bus
    variable input_x
    variable bank_gap
    variable pad

    set cells [lmap comparator $comparators {comparator_cell $comparator}]
    set encoder [encoder]
    set bank_right [tcl::mathfunc::max {*}[lmap comparator $comparators {comparator_right $comparator}]]
    set encoder_x [expr {$bank_right + $tiq::nwell_over + $bank_gap - [lindex $encoder_vdd_bus 0]}]

    set cell flash3
    load $cell -silent
    set height [tiq::inverter_height]
    set mid [lindex [tiq::gap] 2]
    set half [expr {$pad / 2.0}]
    tiq::stack $cell $cells
    place_cell $cell $encoder $encoder_x
    set rows [llength $cells]

    # bank rails run on into the encoder's rail taps
    set tap_end [expr {$encoder_x + [lindex $encoder_vss_bus 0] + 0.5}]
    for {set boundary 0} {$boundary <= $rows} {incr boundary} {
        set y [expr {$boundary * $height}]
        set y1 [expr {$boundary == 0 ? $y : $y - $tiq::rail}]
        set y2 [expr {$boundary == $rows ? $y : $y + $tiq::rail}]
        tiq::paint_um metal1 0 $y1 $tap_end $y2
    }

    # c_k from the balancing stage's output strap to the encoder's c_k track
    foreach comparator $comparators {
        set k [lindex $comparator 0]
        set y [tiq::stack_y [expr {$k - 1}] $mid]
        set left [expr {[balancing_x $comparator] + $tiq::pitch}]
        set right [expr {$encoder_x + [track_x $k]}]
        tiq::paint_um metal1 $left [expr {$y - 0.145}] $right [expr {$y + 0.145}]
        tiq::label_um c$k metal1 [expr {[comparator_right $comparator] + 0.5}] $y

        # t_k labelled between the two stages, for probes
        tiq::label_pad t$k [expr {[inverter_right {*}[lrange $comparator 1 2]] + 0.3}] $y
    }

    # r_k labelled on the encoder's wire from its restoring inverter, for the ramp bench
    for {set k 1} {$k <= $rows} {incr k} {
        tiq::label_pad r$k [expr {$encoder_x + $tiq::width + 0.15}] [tiq::stack_y [expr {$k - 1}] $mid]
    }

    # VIN on metal 2 left of the bank, into every quantizer's input pad
    set bottom [tiq::stack_y 0 $mid]
    set top [tiq::stack_y [expr {$rows - 1}] $mid]
    tiq::paint_um metal2 [expr {$input_x - $half}] [expr {$bottom - $half}] [expr {$input_x + $half}] [expr {$top + $half}]
    for {set row 0} {$row < $rows} {incr row} {
        set y [tiq::stack_y $row $mid]
        via_pad $input_x $y
        tiq::paint_um metal1 $input_x [expr {$y - 0.145}] -0.49 [expr {$y + 0.145}]
    }
    tiq::label_um VIN metal2 $input_x [expr {($bottom + $top) / 2.0}]
    tiq::make_port VIN 3 input analog [list [expr {$input_x - $half}] [expr {$bottom - $half}] [expr {$input_x + $half}] [expr {$top + $half}]]

    # outputs over the encoder's output straps
    set y [tiq::stack_y 7 $mid]
    foreach bit {2 1 0} index {4 5 6} {
        set x [expr {$encoder_x + [output_x $bit] + $tiq::pitch}]
        tiq::label_pad D$bit $x $y
        tiq::make_port D$bit $index output signal [list $x [expr {$y - 0.145}] [expr {$x + 0.29}] [expr {$y + 0.145}]]
    }

    # metal 2 supply buses left of the bank, joined to the encoder's through every rail
    tiq::supply_buses $rows $converter_vss_bus $converter_vdd_bus
    set top [expr {$rows * $height}]
    foreach net {VDD VSS} index {1 2} use {power ground} bus [list $converter_vdd_bus $converter_vss_bus] {
        tiq::make_port $net $index bidirectional $use [list [lindex $bus 0] 0 [lindex $bus 1] $top]
    }
    return $cell
}

proc flash3::write_lef {out} {
    variable marker_over
    tiq::write_lef flash3 [file join $out flash3.lef] 0 $marker_over "written by blocks/flash3/tile.tcl from comparators.csv"
}

# magic keeps running after a script error, so the error is turned into an exit status
if {[catch {
    flash3::converter [flash3::read_comparators [file join $here comparators.csv]]
    tiq::write {flash3_encoder flash3} build/flash3 {tiq* flash3*}
    flash3::write_lef build/flash3
} message]} {
    puts stderr "tile.tcl: $message"
    exit 1
}
quit -noprompt
