namespace eval tiqsize {
    variable library {sky130A libs.tech combined sky130.lib.spice}
    # the offset sweep around every op point, and the largest op-to-crossing gap
    variable offset_v 0.005
    variable offset_step_v 0.0001
    variable gap_limit_mv 0.1
    # the kit's own ngspice settings, with one thread a run
    variable spiceinit "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
}

# a netlist file, after the multiplier check
proc tiqsize::write_netlist {path text} {
    check_multipliers $text $path
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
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

# the lines of one kit file, with + continuations joined to their statement and * comments dropped
proc tiqsize::statements {path} {
    set statements {}
    foreach line [split [read_text $path] \n] {
        if {[string match {\**} [string trim $line]]} {
            continue
        }
        if {[string match {+*} $line] && [llength $statements] > 0} {
            lset statements end "[lindex $statements end] [string range $line 1 end]"
        } else {
            lappend statements $line
        }
    }
    return $statements
}

# the statements of one .lib section of a kit library
proc tiqsize::section {path name} {
    set lines {}
    set inside 0
    foreach line [statements $path] {
        if {[regexp -nocase {^\s*\.endl\M} $line]} {
            set inside 0
        }
        if {$inside} {
            lappend lines $line
        }
        if {[regexp -nocase "^\\s*\\.lib\\s+$name\\s*\$" $line]} {
            set inside 1
        }
    }
    if {[llength $lines] == 0} {
        error "tiqsize: $path has no $name section"
    }
    return $lines
}

# one section of the kit's library, its includes made absolute, because ngspice reads a
# section through .lib about twenty times slower (3.7 s against 0.2 s a run)
proc tiqsize::library_lines {name} {
    set path [library_path]
    set folder [file dirname $path]
    lmap line [section $path $name] {
        if {[regexp -nocase {^\s*\.include\s+"?([^"\s]+)"?\s*$} $line -> file]} {
            set file [file join $folder $file]
            if {![file readable $file]} {
                error "tiqsize: the $name section of $path includes $file, which cannot be read"
            }
            set line ".include \"$file\""
        }
        set line
    }
}

# source lines of one inverter input: during the op the input follows its own output, and
# afterwards it sits at its op point above the common offset node
proc tiqsize::input_lines {tag} {
    list "etie_$tag tie_$tag offset out_$tag offset 1" "vin_$tag in_$tag tie_$tag 0"
}

# control lines: one op of the self-biased inverters, then one short sweep of the offset
# node centred on every op point; op.dat holds the op points and sweep.dat the sweep
proc tiqsize::sweep_control {tags} {
    variable offset_v
    variable offset_step_v
    set lines [list .control "set wr_singlescale" "set wr_vecnames" "option numdgt=9" op]
    lappend lines "wrdata op.dat [join [lmap tag $tags {string cat v(out_ $tag )}]]"
    foreach tag $tags {
        lappend lines "let vop_$tag = v(out_$tag)" "alter etie_$tag gain = 0" "alter vin_$tag dc = vop_$tag"
    }
    lappend lines "dc voffset [expr {-$offset_v}] $offset_v $offset_step_v"
    lappend lines "wrdata sweep.dat [join [lmap tag $tags {string cat v(in_ $tag ) " " v(out_ $tag )}]]"
    lappend lines .endc
}

# a deck of inverters {tag np nn}, each input on its own sources from one offset node
proc tiqsize::inverter_deck {title corner inverters} {
    set lines [list "tiqsize $title at [dict get $corner name]" \
        {*}[library_lines [dict get $corner process]] \
        ".temp [dict get $corner temp]" \
        "vdd VDD 0 [dict get $corner vdd]" "vss VSS 0 0" "voffset offset 0 0"]
    foreach inverter $inverters {
        lassign $inverter tag np nn
        lappend lines {*}[input_lines $tag] {*}[inverter_lines $tag $np $nn]
    }
    lappend lines {*}[sweep_control [lmap inverter $inverters {lindex $inverter 0}]] .end
    return "[join $lines \n]\n"
}

# a run is a folder holding deck.sp; ngspice writes ngspice.log, op.dat and sweep.dat beside it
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

# runs every folder, at most jobs at once, and fails on the first run that went wrong;
# outputs holds each file that a run must write and what it holds
proc tiqsize::run_all {folders jobs {outputs {op.dat "op points" sweep.dat sweep}}} {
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
        check_run $folder $outputs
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

# a run went wrong if ngspice exited non-zero, printed an error, or left out its log or an output
proc tiqsize::check_run {folder {outputs {op.dat "op points" sweep.dat sweep}}} {
    variable exit_status
    set log [file join $folder ngspice.log]
    if {![file readable $log]} {
        error "tiqsize: ngspice left no log in $folder"
    }
    # ngspice can print an error in the middle of a line, after a value it was printing
    foreach line [split [read_text $log] \n] {
        if {[regexp -nocase {^\s*(error|fatal)|(error|fatal)\s*:} $line]} {
            error "tiqsize: ngspice failed in $folder: [string trim $line]"
        }
    }
    if {$exit_status($folder) ne ""} {
        error "tiqsize: ngspice failed in $folder: $exit_status($folder)"
    }
    foreach {name what} $outputs {
        if {![file exists [file join $folder $name]]} {
            error "tiqsize: ngspice wrote no $what in $folder"
        }
    }
}

# rows of numbers under a header, each starting with the scale column that wrdata writes
proc tiqsize::read_data {path columns} {
    set lines [split [string trim [read_text $path]] \n]
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[lrange $header 1 end] ne $columns} {
        error "tiqsize: $path has columns '[lrange $header 1 end]' after its scale, not '$columns'"
    }
    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $header] || [lsearch -not -regexp $fields {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}] >= 0} {
            error "tiqsize: $path line $number is unparsed: [string trim $line]"
        }
        lappend rows $fields
    }
    return $rows
}

# the op point of every tag, from the single row of op.dat
proc tiqsize::read_op {path tags} {
    set rows [read_data $path [lmap tag $tags {string cat v(out_ $tag )}]]
    if {[llength $rows] != 1} {
        error "tiqsize: $path holds [llength $rows] rows of op points, not one"
    }
    set result [dict create]
    foreach tag $tags value [lrange [lindex $rows 0] 1 end] {
        dict set result $tag $value
    }
    return $result
}

# the sweep as a dict: each tag has its own input and output columns
proc tiqsize::read_sweep {path tags} {
    set columns {}
    foreach tag $tags {
        lappend columns v(in_$tag) v(out_$tag)
    }
    set rows [read_data $path $columns]
    if {[llength $rows] < 2} {
        error "tiqsize: $path holds fewer than two points"
    }
    set sweep [dict create]
    set column 1
    foreach tag $tags {
        dict set sweep $tag input [lmap row $rows {lindex $row $column}]
        dict set sweep $tag output [lmap row $rows {lindex $row [expr {$column + 1}]}]
        incr column 2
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

# op point and sweep crossing of every tag in a finished run, as tag -> {op vm}
proc tiqsize::centred_crossings {folder tags} {
    set ops [read_op [file join $folder op.dat] $tags]
    set path [file join $folder sweep.dat]
    set sweep [read_sweep $path $tags]
    set result [dict create]
    foreach tag $tags {
        if {[catch {crossing [dict get $sweep $tag input] [dict get $sweep $tag output]} vm]} {
            error "$vm for out_$tag in $path"
        }
        dict set result $tag [list [dict get $ops $tag] $vm]
    }
    return $result
}

# the crossing, if its op point lies within the gap limit of it
proc tiqsize::check_gap {op vm} {
    variable gap_limit_mv
    set gap_mv [expr {abs($vm - $op) * 1000.0}]
    if {$gap_mv > $gap_limit_mv} {
        error [format "tiqsize: the op point %.6f V is %.3f mV from the crossing %.6f V, more than %g mV" \
            $op $gap_mv $vm $gap_limit_mv]
    }
    return $vm
}

# switching thresholds of every tag in a finished run
proc tiqsize::thresholds {folder tags} {
    dict map {tag pair} [centred_crossings $folder $tags] {
        if {[catch {check_gap {*}$pair} vm]} {
            error "$vm for out_$tag in [file join $folder sweep.dat]"
        }
        set vm
    }
}
