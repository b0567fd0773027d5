# writes FOLDER/steps.dat, a copy of the recorded tt run in steps_tt_rc/ in which d0 of
# step 10 (7 to 6) falls 3 ns into level 11 instead of 8.8 ns into level 10:
#   tclsh tests/cases/steps_late_bit.tcl FOLDER
#
# Only d0 changes on the recorded rows. Every row after the end of the input edge of
# level 10 (1001 ns) and before 1102.9 ns keeps d0 at its value on the 1001 ns row, which
# is before the recorded fall begins, so d0 is still high when level 10 ends at 1100 ns.
# Three rows are put in at 1102.9, 1103.0 and 1103.1 ns, between the rows at 1101.56 ns
# and 1105.997 ns. Their other columns are interpolated linearly between those two rows,
# and d0 falls from the held value to half of vdd at 1103.0 ns, where the figure script
# puts the crossing, and on to the interpolated recorded value, which is low. From
# 1105.997 ns on d0 is as recorded, rising again for step 11 (6 to 5).
if {[llength $argv] != 1} {
    puts stderr "usage: steps_late_bit.tcl FOLDER"
    exit 1
}
set here [file dirname [file normalize [info script]]]
set channel [open [file join $here steps_tt_rc steps.dat] r]
set lines [split [string trimright [read $channel]] \n]
close $channel

set header [regexp -all -inline {\S+} [lindex $lines 0]]
set d0 [lsearch $header d0]
set vdd [lsearch $header vdd]
set hold_from 1001e-9
set hold_until 1102.9e-9
set inserted {1102.9e-9 1103.0e-9 1103.1e-9}

proc wrdata_line {fields} {
    join [lmap field $fields {format "% .12e " $field}] ""
}

set rows [lmap line [lrange $lines 1 end] {regexp -all -inline {\S+} $line}]
set held ""
set edited [list [lindex $lines 0]]
set before ""
foreach row $rows line [lrange $lines 1 end] {
    set time [lindex $row 0]

    # the three rows of the late fall, once the recorded rows pass 1103.1 ns
    if {$before ne "" && $time > [lindex $inserted end]} {
        foreach new $inserted value [list $held half recorded] {
            set fraction [expr {($new - [lindex $before 0]) / ($time - [lindex $before 0])}]
            set fields [lmap a $before b $row {expr {$a + ($b - $a) * $fraction}}]
            lset fields 0 $new
            if {$value eq "half"} {
                lset fields $d0 [expr {[lindex $fields $vdd] / 2.0}]
            } elseif {$value ne "recorded"} {
                lset fields $d0 $value
            }
            lappend edited [wrdata_line $fields]
        }
        set before ""
    }

    if {abs($time - $hold_from) < 1e-15} {
        set held [lindex $row $d0]
    } elseif {$time > $hold_from && $time < $hold_until} {
        set before $row
        set line [wrdata_line [lreplace $row $d0 $d0 $held]]
    }
    lappend edited $line
}

file mkdir [lindex $argv 0]
set channel [open [file join [lindex $argv 0] steps.dat] w]
puts $channel [join $edited \n]
close $channel
