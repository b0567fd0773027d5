# trims a steps.dat run to the rows that set its figures and writes steps.dat beside this
# file, with the kept lines copied unchanged:
#   tclsh tests/cases/steps_tt_rc/trim.tcl RUN/steps.dat
if {[llength $argv] != 1} {
    puts stderr "usage: trim.tcl STEPS_DAT"
    exit 1
}
set here [file dirname [file normalize [info script]]]
set channel [open [lindex $argv 0] r]
set lines [split [string trimright [read $channel]] \n]
close $channel

set header [regexp -all -inline {\S+} [lindex $lines 0]]
set rows [lrange $lines 1 end]
set time_index [lsearch $header time]
set vdd_index [lsearch $header vdd]
set bit_indices [lmap name {d2 d1 d0} {lsearch $header $name}]

# level ends and the 1 ns input edges that follow them, to 1 fs
proc on_edge {time} {
    set level [expr {round($time / 100e-9)}]
    set start [expr {$level * 100e-9}]
    expr {$time >= $start - 1e-15 && $time <= $start + 1e-9 + 1e-15}
}

set count [llength $rows]
set keep [lrepeat $count 0]
lset keep 0 1
lset keep end 1
for {set index 0} {$index < $count} {incr index} {
    set fields [regexp -all -inline {\S+} [lindex $rows $index]]
    if {$index % 10 == 0 || [on_edge [lindex $fields $time_index]]} {
        lset keep $index 1
    }

    # a bit between 5 % and 95 % of vdd keeps its row and both neighbours
    set vdd [lindex $fields $vdd_index]
    foreach bit_index $bit_indices {
        set fraction [expr {[lindex $fields $bit_index] / $vdd}]
        if {$fraction > 0.05 && $fraction < 0.95} {
            for {set near [expr {max($index - 1, 0)}]} {$near <= min($index + 1, $count - 1)} {incr near} {
                lset keep $near 1
            }
        }
    }
}

set kept [list [lindex $lines 0]]
foreach row $rows flag $keep {
    if {$flag} {
        lappend kept $row
    }
}
set channel [open [file join $here steps.dat] w]
puts $channel [join $kept \n]
close $channel
puts "kept [expr {[llength $kept] - 1}] of $count rows"
