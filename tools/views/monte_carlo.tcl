namespace eval monte_carlo {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
}
source [file join $monte_carlo::root benches flash3 bench_files.tcl]
source [file join $monte_carlo::root tools views sheet.tcl]
lappend auto_path [file join $monte_carlo::root tools tiqsize]
package require tiqsize

# owner names the script in every error
proc monte_carlo::fail {owner message} {
    error "$owner: $message"
}

# corners of a limits file by name, path from the project's root
proc monte_carlo::read_corners {path} {
    variable root
    set corners [dict create]
    foreach corner [tiqsize::read_corners [file join $root $path]] {
        dict set corners [dict get $corner name] $corner
    }
    return $corners
}

# commit, command, cores and seconds of one corner's run
proc monte_carlo::read_run {owner path} {
    if {![file isfile $path]} {
        fail $owner "$path is missing; it must give the commit, command, cores and seconds of the run"
    }
    set keys {commit command cores seconds}
    set run [sheet::read_keyed $owner $path $keys $keys]
    if {![regexp {^[0-9a-f]{40}( with uncommitted changes)?$} [dict get $run commit]]} {
        fail $owner "$path names no commit: [dict get $run commit]"
    }
    if {![regexp {^[1-9][0-9]*$} [dict get $run cores]]} {
        fail $owner "$path: cores '[dict get $run cores]' is not a whole number above 0"
    }
    if {![regexp {^[0-9]+$} [dict get $run seconds]]} {
        fail $owner "$path: seconds '[dict get $run seconds]' is not a whole number"
    }
    return $run
}

# the sample runs of one corner under base, as supply and a dict number -> folder in number
# order; the numbers must run from 1 without a gap, all at one supply
proc monte_carlo::sample_runs {owner base corner vdd} {
    if {![file isdirectory $base]} {
        fail $owner "$base is not a folder"
    }
    set found [dict create]
    set supplies {}
    foreach path [glob -nocomplain -types d -directory $base *] {
        set run [file tail $path]

        # the run without mismatch that signoff sim adds
        if {$run eq $corner || [regexp "^${corner}_vdd_\[0-9.\]+\$" $run]} {
            continue
        }
        if {![regexp "^${corner}(?:_vdd_(\[0-9.\]+))?_sample_(\[0-9\]+)\$" $run -> supply number]} {
            fail $owner "$base holds $run, which is not a sample of $corner"
        }
        if {$supply eq ""} {
            set supply $vdd
        }
        if {[format %g $supply] ni $supplies} {
            lappend supplies [format %g $supply]
        }
        dict set found [scan $number %d] $path
    }
    if {[dict size $found] == 0} {
        fail $owner "$base holds no sample runs of $corner"
    }
    if {[llength $supplies] > 1} {
        fail $owner "$base holds samples at [join [lsort -real $supplies] { V and }] V"
    }

    set numbers [lsort -integer [dict keys $found]]
    set runs [dict create]
    set expected 1
    foreach number $numbers {
        if {$number != $expected} {
            fail $owner "$base holds samples up to [lindex $numbers end] but not sample $expected"
        }
        incr expected
        dict set runs $number [dict get $found $number]
    }
    dict create supply [lindex $supplies 0] runs $runs
}

# every corner folder under the Monte Carlo folder in the order of the limits, each read by
# the command prefix reader with its folder and corner name appended
proc monte_carlo::corner_folders {owner folder corners reader} {
    if {![file isdirectory $folder]} {
        fail $owner "$folder is not a folder"
    }
    set present [lmap path [glob -nocomplain -types d -directory $folder *] {file tail $path}]
    foreach name $present {
        if {![dict exists $corners $name]} {
            fail $owner "$folder/$name is not a corner of the limits"
        }
    }
    set result {}
    foreach name [dict keys $corners] {
        if {$name ni $present} {
            continue
        }
        set corner_folder [file join $folder $name]
        set run [read_run $owner [file join $corner_folder run.txt]]
        set data [{*}$reader $corner_folder $name]
        lappend result [dict merge $data [dict create corner $name run $run folder $corner_folder]]
    }
    if {[llength $result] == 0} {
        fail $owner "$folder holds no corner folder"
    }
    if {"tt" ni [lmap entry $result {dict get $entry corner}]} {
        fail $owner "$folder has no tt folder, which the prediction needs"
    }
    return $result
}

# the greatest value of a figure, or the least with sense -1, and its sample; the lower number on a tie
proc monte_carlo::worst {samples figure sense} {
    set best ""
    foreach sample $samples {
        set value [dict get $sample figures $figure]
        set number [dict get $sample number]
        if {$best eq "" || $sense * ($value - $best) > 0 || ($value == $best && $number < $chosen)} {
            set best $value
            set chosen $number
        }
    }
    list $best $chosen
}

proc monte_carlo::mean {values} {
    expr {[tcl::mathop::+ 0.0 {*}$values] / [llength $values]}
}

# relative standard error of a sigma over count samples
proc monte_carlo::sigma_error {count} {
    expr {1.0 / sqrt(2.0 * ($count - 1))}
}

proc monte_carlo::duration {seconds} {
    set minutes [expr {($seconds + 30) / 60}]
    if {$minutes < 60} {
        return "$minutes min"
    }
    format "%d h %02d min" [expr {$minutes / 60}] [expr {$minutes % 60}]
}

# the first lines of a report: its generator, the commit of the runs and every command
proc monte_carlo::header_lines {script entries} {
    set commits [lsort -unique [lmap entry $entries {dict get $entry run commit}]]
    if {[llength $commits] == 1} {
        set source "the runs at commit [lindex $commits 0]"
    } else {
        set source "the runs at commits [join [lmap entry $entries {string cat [dict get $entry run commit] " ([dict get $entry corner])"}] { and }]"
    }
    set lines [list "Generated by `$script` from $source:" ""]
    foreach entry $entries {
        lappend lines "    [dict get $entry run command]"
    }
    return $lines
}
