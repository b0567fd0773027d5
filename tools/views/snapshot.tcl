# copies the reports of one sign-off that the views and tests are written from; post.log
# becomes post.txt because the repository ignores *.log
namespace eval snapshot {
    # beside the tables: the post log of every run of some benches, the figure lines of the run
    # log of every run of others, or named files
    variable contents {
        flash3 {
            targets {make datasheet, make verilog}
            benches {ramp steps supply}
        }
        strongarm {
            targets {make strongarm-snapshot}
            figures {offset decide}
            files {
                spec/offset/tt/post.log offset/tt/post.txt
                spec/offset/tt/prediction/sensitivities.csv prediction/sensitivities.csv
                spec/offset/tt/prediction/fit.csv prediction/fit.csv
                spec/offset/tt/prediction/pelgrom/samples.csv prediction/samples.csv
            }
        }
    }
}

proc snapshot::copy {from to} {
    if {![file isfile $from]} {
        error "snapshot: $from is missing"
    }
    file mkdir [file dirname $to]
    file copy -force $from $to
}

# the "name = number" lines of a run log, which are the figures that sign-off reads, as rows
# of run, figure and value
proc snapshot::figures {from run} {
    if {![file isfile $from]} {
        error "snapshot: $from is missing"
    }
    set channel [open $from r]
    set text [read $channel]
    close $channel
    set rows {}
    foreach line [split $text \n] {
        if {[regexp {^\s*(\w+)\s*=\s*([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)\s*$} $line -> name value]} {
            lappend rows "$run,$name,$value"
        }
    }
    if {[llength $rows] == 0} {
        error "snapshot: $from holds no figure"
    }
    return $rows
}

proc snapshot::take {folder out} {
    variable contents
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
    if {![regexp -line {^command signoff run signoff/(\w+)\.toml$} $run -> block] || ![dict exists $contents $block]} {
        error "snapshot: $run_file names no sign-off of [join [dict keys $contents] " or "]: [string trim $run]"
    }
    set content [dict get $contents $block]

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
    if {[dict exists $content files]} {
        foreach {from to} [dict get $content files] {
            copy [file join $folder $from] [file join $out $to]
            incr count
        }
        set what "and [join [lmap {from to} [dict get $content files] {file tail $from}] ", "] of the offset bench at tt"
    }
    if {[dict exists $content figures]} {
        set benches [dict get $content figures]
        set runs 0
        foreach bench $benches {
            set paths [lsort [glob -nocomplain -types d -directory [file join $folder spec $bench] *]]
            if {[llength $paths] == 0} {
                error "snapshot: $folder has no runs of $bench"
            }
            set rows [list run,figure,value]
            foreach path $paths {
                lappend rows {*}[figures [file join $path run.log] [file tail $path]]
                incr runs
            }
            file mkdir [file join $out $bench]
            set channel [open [file join $out $bench figures.csv] w]
            puts $channel [join $rows \n]
            close $channel
            incr count
        }
        append what ", and the figure lines of the run.log of each of the $runs runs of [join $benches " and "] in figures.csv of each bench"
    }
    if {[dict exists $content benches]} {
        set benches [dict get $content benches]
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
        set what "and the post.log of each of the $count runs of [join [lrange $benches 0 end-1] ", "] and [lindex $benches end]"
    }

    set channel [open [file join $out README] w]
    puts $channel "Reports of the $block sign-off at commit $commit ($date), copied from its"
    puts $channel "output folder by tools/views/snapshot.tcl ([dict get $content targets]): spec/table.md,"
    puts $channel "spec/values.csv, run.txt $what."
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
