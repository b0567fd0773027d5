namespace eval bench_files {
    # plain decimal or exponent form, as wrdata and %g print them; Tcl alone would also take 0x10, Inf and NaN
    variable number_pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

# owner names the script in every error
proc bench_files::read_text {owner path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "$owner: cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc bench_files::is_number {field} {
    variable number_pattern
    regexp $number_pattern $field
}

# columns of a wrdata header line, which must hold each expected column once and no other
proc bench_files::header {owner path line columns} {
    set header [regexp -all -inline {\S+} $line]
    set seen {}
    foreach name $header {
        if {$name ni $columns} {
            error "$owner: $path line 1: unexpected column '$name'"
        }
        if {$name in $seen} {
            error "$owner: $path line 1: column $name appears twice"
        }
        lappend seen $name
    }
    foreach name $columns {
        if {$name ni $header} {
            error "$owner: $path line 1: no $name column (header is '$header')"
        }
    }
    return $header
}

# one data line as a dict of its columns, every field a number
proc bench_files::row {owner path line_number line header} {
    set fields [regexp -all -inline {\S+} $line]
    if {[llength $fields] != [llength $header]} {
        error "$owner: $path line $line_number has [llength $fields] fields, not [llength $header]: [string trim $line]"
    }
    set row [dict create]
    foreach name $header field $fields {
        if {![is_number $field]} {
            error "$owner: $path line $line_number: '$field' is not a number"
        }
        dict set row $name $field
    }
    return $row
}

# rows of a wrdata file as dicts of numbers, in file order; axis, if given, must rise
# strictly, and a vdd column must be positive
proc bench_files::rows {owner path columns {axis ""}} {
    set text [string trimright [read_text $owner $path]]
    if {$text eq ""} {
        error "$owner: $path is empty"
    }
    set lines [split $text \n]
    set header [header $owner $path [lindex $lines 0] $columns]
    if {[llength $lines] < 2} {
        error "$owner: $path has a header and no rows"
    }

    set rows {}
    set previous ""
    set line_number 1
    foreach line [lrange $lines 1 end] {
        incr line_number
        set row [dict map {name field} [row $owner $path $line_number $line $header] {
            expr {double($field)}
        }]
        if {[dict exists $row vdd] && [dict get $row vdd] <= 0} {
            error "$owner: $path line $line_number: vdd is [dict get $row vdd] V"
        }
        if {$axis ne ""} {
            set position [dict get $row $axis]
            if {$previous ne "" && $position <= $previous} {
                error "$owner: $path line $line_number: $axis $position does not rise from $previous on line [expr {$line_number - 1}]"
            }
            set previous $position
        }
        lappend rows $row
    }
    return $rows
}

# figures and notes of a post log; the names in counts must be whole numbers
proc bench_files::read_log {owner path counts} {
    set figures [dict create]
    set notes {}
    set line_number 0
    foreach line [split [read_text $owner $path] \n] {
        incr line_number
        if {[string trim $line] eq ""} {
            continue
        }
        if {[regexp {^\s*note:\s*(.*?)\s*$} $line -> note]} {
            lappend notes $note
            continue
        }
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.*?)\s*$} $line -> name value]} {
            error "$owner: $path line $line_number is not 'name = number' or a note: [string trim $line]"
        }
        if {[dict exists $figures $name]} {
            error "$owner: $path line $line_number: $name appears twice"
        }
        if {![is_number $value]} {
            error "$owner: $path line $line_number: $name '$value' is not a number"
        }
        if {$name in $counts && ![regexp {^[0-9]+$} $value]} {
            error "$owner: $path line $line_number: $name '$value' is not a whole count"
        }

        # scan rather than expr, which reads a leading zero as octal
        dict set figures $name [scan $value [expr {$name in $counts ? "%d" : "%g"}]]
    }
    dict create figures $figures notes $notes
}

# the named figures of a simulator log, each printed once as "name = number" (print, echo, meas);
# a name that is not printed is left out, and one printed twice or not as a number fails
proc bench_files::printed {owner path names} {
    set figures [dict create]
    set line_number 0
    foreach line [split [read_text $owner $path] \n] {
        incr line_number
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.*?)\s*$} $line -> name value] || $name ni $names} {
            continue
        }
        if {[dict exists $figures $name]} {
            error "$owner: $path line $line_number: $name is printed twice"
        }
        if {![is_number $value]} {
            error "$owner: $path line $line_number: $name '$value' is not a number"
        }
        dict set figures $name [scan $value %g]
    }
    return $figures
}

# name = number lines of a figures dict, then its notes; signoff reads only the former,
# so a note stays in the post log
proc bench_files::report {figures} {
    set lines {}
    dict for {name value} $figures {
        if {$name eq "notes"} {
            continue
        }
        if {[string is integer -strict $value]} {
            lappend lines "$name = $value"
        } else {
            lappend lines [format "%s = %.6g" $name $value]
        }
    }
    if {[dict exists $figures notes]} {
        foreach note [dict get $figures notes] {
            lappend lines "note: $note"
        }
    }
    join $lines \n
}

# the run folder of a figure script: its one argument, or SIGNOFF_DIR under sign-off
proc bench_files::folder {owner usage argv} {
    if {[llength $argv] > 1 || [string match -* [lindex $argv 0]]} {
        error "usage: $usage"
    }
    if {[llength $argv] == 1} {
        return [lindex $argv 0]
    }
    if {[info exists ::env(SIGNOFF_DIR)]} {
        return $::env(SIGNOFF_DIR)
    }
    error "$owner: no folder given and SIGNOFF_DIR is not set"
}
