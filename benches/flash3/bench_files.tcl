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
