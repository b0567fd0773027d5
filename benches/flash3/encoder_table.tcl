source [file join [file dirname [file normalize [info script]]] encoder_codes.tcl]

namespace eval encoder_table {}

# figures of every corner of one signoff sim run of the encoder bench
proc encoder_table::read_run {folder corners} {
    set table [flash3::read_table $encoder_codes::table_path]
    set result [dict create]
    foreach corner $corners {
        set path [file join $folder spec encoder $corner encoder.dat]
        dict set result $corner [encoder_codes::figures [encoder_codes::read_data $path] $table]
    }
    return $result
}

proc encoder_table::summary {figures corners} {
    set lines [list "| Corner | Codes 0 to 7 | code_errors | bitline_low_v (V) | rom_current_ua (uA) | output_margin_v (V) |" \
        "|---|---|---|---|---|---|"]
    foreach corner $corners {
        set run [dict get $figures $corner]
        set codes [join [lmap level {0 1 2 3 4 5 6 7} {dict get $run code_$level}] ""]
        lappend lines [format "| %s | %s | %d | %.4f | %.1f | %.3f |" $corner $codes \
            [dict get $run code_errors] [dict get $run bitline_low_v] [dict get $run rom_current_ua] \
            [dict get $run output_margin_v]]
    }
    join $lines \n
}

# valid codes one bit away from a word
proc encoder_table::neighbours {word} {
    set result {}
    for {set level 0} {$level <= 7} {incr level} {
        set code [flash3::code_word $level]
        set distance 0
        foreach a [split $word ""] b [split $code ""] {
            incr distance [expr {$a ne $b}]
        }
        if {$distance == 1} {
            lappend result $level
        }
    }
    return $result
}

# one row for each single-bubble word: the codes one bit away, then the output code at each corner
proc encoder_table::bubbles {figures corners} {
    set lines [list "| Word (t7..t1) | One bit from | [join $corners { | }] |" \
        "|---|---|[string repeat ---| [llength $corners]]"]
    foreach word [flash3::bubble_words] {
        set codes [lmap corner $corners {dict get $figures $corner bubble_$word}]
        lappend lines "| $word | [join [neighbours $word] {, }] | [join $codes { | }] |"
    }
    join $lines \n
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 2} {
        puts stderr "usage: encoder_table.tcl RUN_FOLDER CORNER..."
        exit 2
    }
    if {[catch {
        set corners [lrange $argv 1 end]
        set figures [encoder_table::read_run [lindex $argv 0] $corners]
        puts [encoder_table::summary $figures $corners]
        puts ""
        puts [encoder_table::bubbles $figures $corners]
    } message]} {
        puts stderr $message
        exit 1
    }
}
