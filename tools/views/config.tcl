source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] benches flash3 bench_files.tcl]
namespace eval config {}

# a line without its comment; a # inside a quoted string stays
proc config::uncomment {line} {
    set quoted 0
    set length [string length $line]
    for {set i 0} {$i < $length} {incr i} {
        set char [string index $line $i]
        if {$char eq "\\" && $quoted} {
            incr i
        } elseif {$char eq "\""} {
            set quoted [expr {!$quoted}]
        } elseif {$char eq "#" && !$quoted} {
            return [string range $line 0 [expr {$i - 1}]]
        }
    }
    return $line
}

# open brackets less closed ones, outside strings
proc config::depth {text} {
    set text [regsub -all {"([^"\\]|\\.)*"} $text ""]
    expr {[regexp -all {[\[\{]} $text] - [regexp -all {[\]\}]} $text]}
}

# a string unquoted, or a number, boolean, inline table or array kept as written
proc config::value {owner where text} {
    if {[regexp {^"((?:[^"\\]|\\.)*)"$} $text -> string]} {
        return [string map {\\\" \" \\\\ \\} $string]
    }
    if {[bench_files::is_number $text] || $text in {true false} || [regexp {^\{.*\}$|^\[.*\]$} $text]} {
        return $text
    }
    error "$owner: $where: '$text' is not a value that this script reads"
}

# tables ([[spec]], [corner], ...) of a signoff configuration and of the files that it
# includes, those of an include first, paths from root; each is a dict of kind, path, line
# and keys, a dict of its values
proc config::tables {owner root path} {
    set tables {}
    set current ""
    set pending ""
    set number 0
    foreach line [split [bench_files::read_text $owner [file join $root $path]] \n] {
        incr number
        set line [string trim [uncomment $line]]
        if {$pending ne ""} {
            set line "[lindex $pending 1] $line"
            set start [lindex $pending 0]
            set pending ""
        } else {
            set start $number
        }
        if {$line eq ""} {
            continue
        }
        if {[regexp {^\[\[\s*([A-Za-z_.]+)\s*\]\]$|^\[\s*([A-Za-z_.]+)\s*\]$} $line -> array single]} {
            if {$current ne ""} {
                lappend tables $current
            }
            set current [dict create kind [expr {$array ne "" ? $array : $single}] path $path line $number keys {}]
            continue
        }
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.+)$} $line -> key value]} {
            error "$owner: $path line $number is neither a table nor a key: $line"
        }
        if {[depth $value] > 0} {
            set pending [list $start $line]
            continue
        }
        set value [value $owner "$path line $start" [string trim $value]]
        if {$current eq ""} {
            if {$key eq "include"} {
                set names [expr {[string index $value 0] eq "\["
                    ? [lmap {whole name} [regexp -all -inline {"([^"]*)"} $value] {set name}]
                    : [list $value]}]
                foreach name $names {
                    set tables [concat [tables $owner $root $name] $tables]
                }
            }
            continue
        }
        if {[dict exists $current keys $key]} {
            error "$owner: $path line $start gives $key twice in one table"
        }
        dict set current keys $key $value
    }
    if {$pending ne ""} {
        error "$owner: $path line [lindex $pending 0] opens a bracket that is never closed"
    }
    if {$current ne ""} {
        lappend tables $current
    }
    return $tables
}
