source [file join [file dirname [file normalize [info script]]] bench_files.tcl]
namespace eval encoder_codes {
    variable here [file dirname [file normalize [info script]]]
    variable table_path [file join $here .. .. tests fixtures thermometer_table.tsv]
    variable columns {v-sweep d2 d1 d0 b2 b1 b0 idd supply}
    variable words 128
    variable word_tolerance 1e-6
    variable undecided 1e-6
}

source [file join $encoder_codes::here .. .. blocks flash3 table.tcl]

# rows of a wrdata file by word, each a dict of its columns and its line number
proc encoder_codes::read_data {path} {
    variable columns
    variable words
    variable word_tolerance
    set text [string trimright [bench_files::read_text encoder_codes $path]]
    if {$text eq ""} {
        error "encoder_codes: $path is empty"
    }
    set lines [split $text \n]

    set header [bench_files::header encoder_codes $path [lindex $lines 0] $columns]

    # rows
    set rows [dict create]
    set line_number 1
    foreach line [lrange $lines 1 end] {
        incr line_number
        set row [bench_files::row encoder_codes $path $line_number $line $header]
        dict set row line $line_number
        set value [dict get $row v-sweep]
        set word [expr {$value > -1 && $value < $words ? round($value) : -1}]
        if {$word < 0 || abs($value - $word) > $word_tolerance} {
            error "encoder_codes: $path line $line_number: word $value is not a whole number from 0 to [expr {$words - 1}]"
        }
        if {[dict exists $rows $word]} {
            error "encoder_codes: $path line $line_number: word $word repeats line [dict get $rows $word line]"
        }
        if {[dict get $row supply] <= 0} {
            error "encoder_codes: $path line $line_number: supply is [dict get $row supply] V"
        }
        dict set rows $word $row
    }
    dict create path $path rows $rows
}

proc encoder_codes::word {thermometer} {
    set word 0
    set weight 1
    foreach bit [flash3::comparator_outputs $thermometer] {
        incr word [expr {$bit * $weight}]
        set weight [expr {2 * $weight}]
    }
    return $word
}

proc encoder_codes::bit {volts supply} {
    variable undecided
    set offset [expr {$volts - $supply / 2.0}]
    if {abs($offset) <= $undecided} {
        error "$volts V is within 1 uV of half the $supply V supply"
    }
    expr {$offset > 0}
}

# the code on D2..D0 at one word
proc encoder_codes::decode {data word} {
    set row [dict get $data rows $word]
    set code 0
    foreach name {d2 d1 d0} {
        if {[catch {bit [dict get $row $name] [dict get $row supply]} value]} {
            error "encoder_codes: [dict get $data path] line [dict get $row line]: $name is undecided, $value"
        }
        set code [expr {2 * $code + $value}]
    }
    return $code
}

# unformatted figures in print order, checked against the fixture rows
proc encoder_codes::figures {data table} {
    set path [dict get $data path]
    set rows [dict get $data rows]

    # every word the figures need
    set needed [lmap row $table {dict get $row thermometer}]
    lappend needed {*}[flash3::bubble_words]
    foreach thermometer $needed {
        set word [word $thermometer]
        if {![dict exists $rows $word]} {
            error "encoder_codes: $path has no row for word $word (thermometer $thermometer)"
        }
    }

    # valid codes
    set by_code [dict create]
    foreach row $table {
        dict set by_code [dict get $row code] $row
    }
    set figures [dict create]
    set errors 0
    set low_level ""
    set current ""
    set margin ""
    foreach code [lsort -integer [dict keys $by_code]] {
        set expected [dict get $by_code $code]
        set thermometer [dict get $expected thermometer]
        set word [word $thermometer]
        set row [dict get $rows $word]
        set decoded [decode $data $word]
        dict set figures code_[flash3::level $thermometer] $decoded
        if {$decoded != $code} {
            incr errors
        }

        foreach name {b2 b1 b0} value [dict get $expected outputs] {
            if {$value} {
                set volts [dict get $row $name]
                if {$low_level eq "" || $volts > $low_level} {
                    set low_level $volts
                }
            }
        }
        set idd [dict get $row idd]
        if {$current eq "" || $idd > $current} {
            set current $idd
        }
        set half [expr {[dict get $row supply] / 2.0}]
        foreach name {d2 d1 d0} {
            set offset [expr {abs([dict get $row $name] - $half)}]
            if {$margin eq "" || $offset < $margin} {
                set margin $offset
            }
        }
    }
    dict set figures code_errors $errors

    # single bubbles
    foreach thermometer [flash3::bubble_words] {
        dict set figures bubble_$thermometer [decode $data [word $thermometer]]
    }

    dict set figures bitline_low_v [expr {double($low_level)}]
    dict set figures rom_current_ua [expr {$current * 1e6}]
    dict set figures output_margin_v $margin
    return $figures
}

proc encoder_codes::report {figures} {
    set lines {}
    dict for {name value} $figures {
        if {[string is integer -strict $value]} {
            lappend lines "$name = $value"
        } else {
            lappend lines [format "%s = %.6g" $name $value]
        }
    }
    join $lines \n
}

proc encoder_codes::main {argv} {
    variable table_path
    if {[llength $argv] > 1} {
        error "usage: encoder_codes.tcl ?DATAFILE?"
    }
    if {[llength $argv] == 1} {
        set path [lindex $argv 0]
    } elseif {[info exists ::env(SIGNOFF_DIR)]} {
        set path [file join $::env(SIGNOFF_DIR) encoder.dat]
    } else {
        error "encoder_codes: no data file given and SIGNOFF_DIR is not set"
    }
    report [figures [read_data $path] [flash3::read_table $table_path]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {encoder_codes::main $argv} text]} {
        puts stderr $text
        exit 1
    }
    puts $text
}
