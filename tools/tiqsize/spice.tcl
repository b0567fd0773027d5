namespace eval tiqsize {
    variable library {sky130A libs.tech combined sky130.lib.spice}
    variable step_v 0.001
    # the kit's own ngspice settings, with one thread a run
    variable spiceinit "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
}

# one kit device line; mult carries the finger count to the kit's mismatch, which never reads m
proc tiqsize::device_line {name drain gate source bulk type fingers} {
    if {$type ni {nfet pfet}} {
        error "tiqsize::device_line: $name: type $type is neither nfet nor pfet"
    }
    if {![string is integer -strict $fingers] || $fingers < 1} {
        error "tiqsize::device_line: $name: finger count '$fingers' is not a whole number of one or more"
    }
    return "$name $drain $gate $source $bulk sky130_fd_pr__${type}_g5v0d10v5 w=1 l=1 mult=$fingers m=$fingers"
}

# every kit device must carry mult equal to m, because the kit's mismatch reads mult only, and no
# instance of one of the project's own subcircuits may carry m; returns the count of kit devices
proc tiqsize::check_multipliers {text source} {
    set statements {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string match "+*" $line] && [llength $statements] > 0} {
            lset statements end 1 "[lindex $statements end 1] [string range $line 1 end]"
        } else {
            lappend statements [list $number $line]
        }
    }

    set devices 0
    foreach statement $statements {
        lassign $statement number line
        set words [regexp -all -inline {\S+} [regsub -all {\s*=\s*} $line =]]
        if {![regexp -nocase {^[xm]} [lindex $words 0]]} {
            continue
        }
        set where "tiqsize: $source line $number"
        set values [dict create]
        foreach word $words {
            if {![regexp -nocase {^(mult|m)=(.*)$} $word -> key value]} {
                continue
            }
            set key [string tolower $key]
            if {[dict exists $values $key]} {
                error "$where gives $key twice: [string trim $line]"
            }
            if {![regexp {^[0-9]+$} $value] || $value == 0} {
                error "$where has $key '$value', not a whole number above 0: [string trim $line]"
            }
            dict set values $key $value
        }
        if {[lsearch -nocase -regexp $words {^sky130_fd_pr__}] < 0} {
            if {[dict exists $values m]} {
                error "$where puts m on a subcircuit of the project's own (repeat the instance): [string trim $line]"
            }
            continue
        }
        incr devices
        foreach key {mult m} other {m mult} {
            if {![dict exists $values $key]} {
                error "$where is a kit device without $key[expr {[dict exists $values $other] ? "" : " or $other"}]: [string trim $line]"
            }
        }
        if {[dict get $values mult] != [dict get $values m]} {
            error "$where has mult=[dict get $values mult] and m=[dict get $values m], which differ: [string trim $line]"
        }
    }
    if {$devices == 0} {
        error "tiqsize: $source holds no kit device"
    }
    return $devices
}

# one kit device a side
proc tiqsize::inverter_lines {tag np nn} {
    list [device_line xp_$tag out_$tag in_$tag VDD VDD pfet $np] \
        [device_line xn_$tag out_$tag in_$tag VSS VSS nfet $nn]
}

proc tiqsize::library_path {} {
    variable library
    if {![info exists ::env(PDK_ROOT)]} {
        error "tiqsize: PDK_ROOT is not set"
    }
    set path [file join $::env(PDK_ROOT) {*}$library]
    if {![file readable $path]} {
        error "tiqsize: cannot read the model library $path"
    }
    return $path
}

# control lines that sweep every input at once and write the outputs to a data file
proc tiqsize::sweep_control {start stop step tags data} {
    set vectors [lmap tag $tags {string cat v(out_ $tag )}]
    list .control "set wr_singlescale" "set wr_vecnames" "option numdgt=9" \
        "dc vsweep $start $stop $step" "wrdata $data $vectors" .endc
}

# a deck of inverters {tag np nn}, each on its own input source from one sweep
proc tiqsize::inverter_deck {title corner inverters data} {
    variable step_v
    set vdd [dict get $corner vdd]
    set lines [list "tiqsize $title at [dict get $corner name]" \
        ".lib \"[library_path]\" [dict get $corner process]" \
        ".temp [dict get $corner temp]" \
        "vdd VDD 0 $vdd" "vss VSS 0 0" "vsweep sweep 0 0"]
    foreach inverter $inverters {
        lassign $inverter tag np nn
        lappend lines "vin_$tag in_$tag sweep 0" {*}[inverter_lines $tag $np $nn]
    }
    set tags [lmap inverter $inverters {lindex $inverter 0}]
    lappend lines {*}[sweep_control 0 $vdd $step_v $tags $data] .end
    return "[join $lines \n]\n"
}

# a run is a folder holding deck.sp; ngspice writes ngspice.log and sweep.dat beside it
proc tiqsize::prepare_run {folder deck} {
    variable spiceinit
    file delete -force $folder
    file mkdir $folder
    foreach {name text} [list deck.sp $deck .spiceinit $spiceinit] {
        set channel [open [file join $folder $name] w]
        puts -nonewline $channel $text
        close $channel
    }
    return $folder
}

proc tiqsize::cores {} {
    if {[catch {exec nproc} count] || ![string is integer -strict $count] || $count < 1} {
        error "tiqsize: cannot count the cores (nproc gave '$count')"
    }
    return $count
}

proc tiqsize::find_ngspice {} {
    set program [auto_execok ngspice]
    if {$program eq ""} {
        error "tiqsize: ngspice is not on PATH"
    }
    return [lindex $program 0]
}

# runs every folder, at most jobs at once, and fails on the first run that went wrong
proc tiqsize::run_all {folders jobs} {
    variable queue $folders
    variable running 0
    variable finished {}
    set program [find_ngspice]
    if {![string is integer -strict $jobs] || $jobs < 1} {
        error "tiqsize: jobs = $jobs is not a whole number above 0"
    }
    while {[llength $queue] > 0 || $running > 0} {
        while {[llength $queue] > 0 && $running < $jobs} {
            set folder [lindex $queue 0]
            set queue [lrange $queue 1 end]
            start_run $program $folder
        }
        vwait [namespace current]::finished
    }
    foreach folder $folders {
        check_run $folder
    }
}

proc tiqsize::start_run {program folder} {
    variable running
    set here [pwd]
    cd $folder
    set status [catch {open |[list $program -b deck.sp 2>@1] r} channel]
    cd $here
    if {$status} {
        error "tiqsize: cannot start ngspice in $folder: $channel"
    }
    incr running
    variable output
    set output($folder) ""
    fconfigure $channel -blocking 0
    fileevent $channel readable [list [namespace current]::end_run $channel $folder]
}

proc tiqsize::end_run {channel folder} {
    variable running
    variable finished
    variable exit_status
    variable output
    append output($folder) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set exit_status($folder) [expr {[catch {close $channel} message] ? $message : ""}]
    set log [open [file join $folder ngspice.log] w]
    puts -nonewline $log $output($folder)
    close $log
    unset output($folder)
    incr running -1
    lappend finished $folder
}

# a run went wrong if ngspice exited non-zero, printed an error, or wrote no sweep
proc tiqsize::check_run {folder} {
    variable exit_status
    set log [file join $folder ngspice.log]
    set text [expr {[file readable $log] ? [read_text $log] : ""}]
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|fatal)} $line]} {
            error "tiqsize: ngspice failed in $folder: [string trim $line]"
        }
    }
    if {$exit_status($folder) ne ""} {
        error "tiqsize: ngspice failed in $folder: $exit_status($folder)"
    }
    if {![file exists [file join $folder sweep.dat]]} {
        error "tiqsize: ngspice wrote no sweep in $folder"
    }
}

# the sweep as a dict: input is the swept voltage, and each tag has its output column
proc tiqsize::read_sweep {path tags} {
    set lines [split [string trim [read_text $path]] \n]
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    set expected [list v-sweep {*}[lmap tag $tags {string cat v(out_ $tag )}]]
    if {$header ne $expected} {
        error "tiqsize: $path has columns '$header', not '$expected'"
    }
    set columns [llength $expected]
    set sweep [dict create input {}]
    foreach tag $tags {
        dict set sweep $tag {}
    }
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $columns || [lsearch -not -regexp $fields {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}] >= 0} {
            error "tiqsize: $path line $number is unparsed: [string trim $line]"
        }
        dict lappend sweep input [lindex $fields 0]
        foreach tag $tags value [lrange $fields 1 end] {
            dict lappend sweep $tag $value
        }
    }
    if {[llength [dict get $sweep input]] < 2} {
        error "tiqsize: $path holds fewer than two points"
    }
    return $sweep
}

# the input where the output first falls through the input, interpolated linearly
proc tiqsize::crossing {inputs outputs} {
    set previous ""
    foreach vin $inputs vout $outputs {
        set gap [expr {$vout - $vin}]
        if {$previous ne "" && [lindex $previous 1] > 0 && $gap <= 0} {
            lassign $previous x0 g0
            return [expr {$x0 + $g0 * ($vin - $x0) / ($g0 - $gap)}]
        }
        set previous [list $vin $gap]
    }
    error "tiqsize: the output never falls through the input"
}

# switching thresholds of every tag in a finished run
proc tiqsize::thresholds {folder tags} {
    set path [file join $folder sweep.dat]
    set sweep [read_sweep $path $tags]
    set result [dict create]
    foreach tag $tags {
        if {[catch {crossing [dict get $sweep input] [dict get $sweep $tag]} value]} {
            error "$value for out_$tag in $path"
        }
        dict set result $tag $value
    }
    return $result
}
