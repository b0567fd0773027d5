# copies the staircase of one transition of an encoder_sweep run whole, and the rows of its
# ramp that set the figures unchanged, into this folder:
#   tclsh tests/cases/encoder_sweep_tt/trim.tcl RUN K
if {[llength $argv] != 2} {
    puts stderr "usage: trim.tcl RUN_FOLDER TRANSITION"
    exit 1
}
lassign $argv run k
set here [file dirname [file normalize [info script]]]

proc read_lines {path} {
    set channel [open $path r]
    set lines [split [string trimright [read $channel]] \n]
    close $channel
    return $lines
}

proc write_lines {path lines} {
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

file copy -force [file join $run encoder_sweep_levels_$k.dat] $here

# the first and last rows, every 100th row, and every row whose code differs from that
# of a neighbour, with both neighbours
set lines [read_lines [file join $run encoder_sweep_ramp_$k.dat]]
set header [regexp -all -inline {\S+} [lindex $lines 0]]
set rows [lrange $lines 1 end]
set indices [lmap name {d2 d1 d0 vdd} {lsearch $header $name}]
set codes {}
foreach row $rows {
    lassign [lmap index $indices {lindex [regexp -all -inline {\S+} $row] $index}] d2 d1 d0 vdd
    lappend codes [expr {4 * ($d2 > $vdd / 2) + 2 * ($d1 > $vdd / 2) + ($d0 > $vdd / 2)}]
}
set count [llength $rows]
set keep [lrepeat $count 0]
lset keep 0 1
lset keep end 1
for {set index 0} {$index < $count} {incr index} {
    if {$index % 100 == 0} {
        lset keep $index 1
    }
    if {$index > 0 && [lindex $codes $index] != [lindex $codes [expr {$index - 1}]]} {
        for {set near [expr {max($index - 2, 0)}]} {$near <= min($index + 1, $count - 1)} {incr near} {
            lset keep $near 1
        }
    }
}
set kept [list [lindex $lines 0]]
foreach row $rows flag $keep {
    if {$flag} {
        lappend kept $row
    }
}
write_lines [file join $here encoder_sweep_ramp_$k.dat] $kept
puts "kept [expr {[llength $kept] - 1}] of $count ramp rows"
