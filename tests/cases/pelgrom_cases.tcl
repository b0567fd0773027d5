# writes the pelgrom_* samples files and the pelgrom_nokit kit folder beside this file; run from
# the repository root with `tclsh tests/cases/pelgrom_cases.tcl`
set here [file dirname [file normalize [info script]]]
set note "# written by tests/cases/pelgrom_cases.tcl, made up, not simulated"
set areas {n1 n2 n4 n8 n16 p1 p2 p4 p8 p16}

proc write_lines {path lines} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# three samples a pair of -sigma, 0 and +sigma, whose sample deviation is sigma itself; the
# three values are rotated from pair to pair so that no two columns share their row order
proc samples {sigmas} {
    set rows {}
    foreach seed {1 2 3} {
        set row [list $seed]
        set index 0
        foreach column $::areas {
            set sigma [dict get $sigmas $column]
            set values [list [expr {-$sigma}] 0.0 $sigma]
            lappend row [format %.12f [lindex $values [expr {($seed + $index) % 3}]]]
            incr index
        }
        lappend rows $row
    }
    return $rows
}

# the same samples again with the columns in reverse order, seed last, and the rows as 3, 1, 2
proc write_pair {name sigmas} {
    set header [list seed {*}$::areas]
    set rows [samples $sigmas]
    write_lines [file join $::here pelgrom_$name.csv] \
        [list $::note [join $header ,] {*}[lmap row $rows {join $row ,}]]

    set order {10 9 8 7 6 5 4 3 2 1 0}
    set shuffled [lmap index {2 0 1} {lindex $rows $index}]
    write_lines [file join $::here pelgrom_${name}_reversed.csv] \
        [list $::note [join [lmap column $order {lindex $header $column}] ,] \
            {*}[lmap row $shuffled {join [lmap column $order {lindex $row $column}] ,}]]
}

# sigma = A sqrt(2 / N) with A = 8.2 mV um for the nfet and 12 mV um for the pfet
set exact {}
foreach {letter a} {n 8.2 p 12.0} {
    foreach count {1 2 4 8 16} {
        dict set exact $letter$count [expr {$a * sqrt(2.0 / $count)}]
    }
}
write_pair exact $exact

set unequal {n1 10 n2 6 n4 5 n8 4 n16 2 p1 20 p2 14 p4 9 p8 7 p16 3}
write_pair unequal $unequal

# garbled files
set header [join [list seed {*}$areas] ,]
set rows [lmap row [samples $unequal] {join $row ,}]
write_lines [file join $here pelgrom_text.csv] \
    [list $note $header [lindex $rows 0] [string map {9.000000000000 9.0000O0000000} [lindex $rows 1]] [lindex $rows 2]]
write_lines [file join $here pelgrom_short_row.csv] \
    [list $note $header [lindex $rows 0] [lindex $rows 1] [join [lrange [split [lindex $rows 2] ,] 0 end-1] ,]]
write_lines [file join $here pelgrom_wrong_header.csv] \
    [list $note [string map {n16 n32} $header] {*}$rows]
write_lines [file join $here pelgrom_extra_column.csv] \
    [list $note $header,n32 {*}[lmap row $rows {string cat $row ,1.0}]]
write_lines [file join $here pelgrom_one_sample.csv] \
    [list $note $header [lindex $rows 0]]

# a kit whose global parameters give the nfet figure but not the pfet one
write_lines [file join $here pelgrom_nokit sky130A libs.tech combined continuous models_global.spice] {
    "* written by tests/cases/pelgrom_cases.tcl, made up, not a kit file"
    ".param"
    "+ sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5 = 8.200e-03 ;  5V Nmos VT"
    "+ sw_mm_vth0_sky130_fd_pr__pfet_01v8 = 5.856e-03 ;  Pmos VT"
}
