# copies the reports of one flash3 sign-off that the datasheet and the Verilog model are
# written from; post.log becomes post.txt because the repository ignores *.log
namespace eval snapshot {
    variable benches {ramp steps supply}
}

proc snapshot::copy {from to} {
    if {![file isfile $from]} {
        error "snapshot: $from is missing"
    }
    file mkdir [file dirname $to]
    file copy -force $from $to
}

proc snapshot::take {folder out} {
    variable benches
    if {![file isdirectory [file join $folder spec]]} {
        error "snapshot: $folder holds no spec folder"
    }
    set run_file [file join $folder run.txt]
    if {![file isfile $run_file]} {
        error "snapshot: $run_file is missing, so the sign-off was not made by make signoff"
    }
    set channel [open $run_file r]
    set run [read $channel]
    close $channel
    if {![regexp -line {^commit ([0-9a-f]{40})$} $run -> commit] || ![regexp -line {^date (.+)$} $run -> date]} {
        error "snapshot: $run_file names no clean commit and date: [string trim $run]"
    }

    # only an earlier snapshot is replaced
    if {[file exists $out] && [llength [glob -nocomplain -directory $out *]] > 0 && ![file isfile [file join $out run.txt]]} {
        error "snapshot: $out is not empty and holds no run.txt, so it is not replaced"
    }
    file delete -force $out
    file mkdir $out
    copy $run_file [file join $out run.txt]
    copy [file join $folder spec table.md] [file join $out table.md]
    copy [file join $folder spec values.csv] [file join $out values.csv]
    set count 0
    foreach bench $benches {
        set runs [lsort [glob -nocomplain -types d -directory [file join $folder spec $bench] *]]
        if {[llength $runs] == 0} {
            error "snapshot: $folder has no runs of $bench"
        }
        foreach path $runs {
            copy [file join $path post.log] [file join $out $bench [file tail $path] post.txt]
            incr count
        }
    }

    set channel [open [file join $out README] w]
    puts $channel "Reports of the flash3 sign-off at commit $commit ($date), copied from its"
    puts $channel "output folder by tools/views/snapshot.tcl (make datasheet, make verilog): spec/table.md,"
    puts $channel "spec/values.csv, run.txt and the post.log of each of the $count runs of ramp, steps and supply."
    close $channel
    return $count
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: snapshot.tcl SIGNOFF_FOLDER OUT"
        exit 1
    }
    if {[catch {snapshot::take {*}$argv} message]} {
        puts stderr $message
        exit 1
    }
}
