# readers and table pieces that the datasheets share; owner names the script in every error
namespace eval sheet {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    namespace export spread row rule nice write_file
}
source [file join $sheet::root benches flash3 bench_files.tcl]
source [file join $sheet::root tools tiqsize files.tcl]
package require csv

# "key value" lines of a run.txt, each key one of keys and given once, and every required key given
proc sheet::read_keyed {owner path keys required} {
    set words "[join [lrange $keys 0 end-1] {, }] or [lindex $keys end]"
    set run [dict create]
    set number 0
    foreach line [split [bench_files::read_text $owner $path] \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^(\w+) (\S.*)$} $line -> key value] || $key ni $keys || [dict exists $run $key]} {
            error "$owner: $path line $number is not a $words line: $line"
        }
        dict set run $key [string trim $value]
    }
    foreach key $required {
        if {![dict exists $run $key]} {
            error "$owner: $path has no $key line"
        }
    }
    return $run
}

# commit, date and command of the sign-off
proc sheet::read_run {owner path required} {
    set run [read_keyed $owner $path {commit date command} $required]
    if {![regexp {^[0-9a-f]{40}$} [dict get $run commit]]} {
        error "$owner: $path names no clean commit: [dict get $run commit]"
    }
    return $run
}

# cells of a markdown table line; an escaped bar stays in its cell
proc sheet::cells {line} {
    set line [string map {\\| \x01} [string trim $line]]
    if {[string index $line 0] ne "|" || [string index $line end] ne "|"} {
        return {}
    }
    lmap cell [split [string range $line 1 end-1] |] {
        string map {\x01 |} [string trim $cell]
    }
}

# bounds of a limit as signoff prints it, each a sense and a number
proc sheet::bounds {limit} {
    set bounds {}
    foreach part [split $limit ,] {
        if {![regexp {^\s*at (least|most) (\S+)\s*$} $part -> sense bar] || ![bench_files::is_number $bar]} {
            return {}
        }
        lappend bounds $sense $bar
    }
    return $bounds
}

# rows of signoff's table, each with its limit, worst value, unit, place and status
proc sheet::read_table {owner path} {
    set header {Row Limit Worst Unit Where Least Greatest Status}
    set lines [split [string trimright [bench_files::read_text $owner $path]] \n]
    if {[cells [lindex $lines 0]] ne $header} {
        error "$owner: $path line 1 is not the header of signoff's table: [lindex $lines 0]"
    }
    if {![regexp {^(\|---)+\|$} [string trim [lindex $lines 1]]]} {
        error "$owner: $path line 2 is not the rule under the header: [lindex $lines 1]"
    }
    set rows {}
    set number 2
    foreach line [lrange $lines 2 end] {
        incr number
        set cells [cells $line]
        if {[llength $cells] != [llength $header]} {
            error "$owner: $path line $number is not a row of [llength $header] cells: $line"
        }
        lassign $cells row limit worst unit where least greatest status
        if {$worst eq ""} {
            error "$owner: $path line $number: row '$row' has no value ($status)"
        }
        if {![bench_files::is_number $worst]} {
            error "$owner: $path line $number: row '$row' has the value '$worst', not a number"
        }
        if {[llength [bounds $limit]] == 0} {
            error "$owner: $path line $number: row '$row' has the limit '$limit', not 'at most' or 'at least' a number"
        }
        lappend rows [dict create row $row limit $limit worst $worst unit $unit where $where status $status line $number]
    }
    if {[llength $rows] == 0} {
        error "$owner: $path has no rows"
    }
    return $rows
}

# rows of signoff's values, each with its line; every value must be of the extracted layout
proc sheet::read_values {owner path} {
    set columns {row where value unit netlist}
    set lines [split [string trimright [bench_files::read_text $owner $path]] \n]
    if {[csv::split [lindex $lines 0]] ne $columns} {
        error "$owner: $path line 1 is not the header '[join $columns ,]': [lindex $lines 0]"
    }
    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [csv::split $line]
        if {[llength $fields] != [llength $columns]} {
            error "$owner: $path line $number has [llength $fields] fields, not [llength $columns]: $line"
        }
        lassign $fields row where value unit netlist
        if {![bench_files::is_number $value]} {
            error "$owner: $path line $number: the $row value '$value' is not a number"
        }
        if {$netlist ne "layout"} {
            error "$owner: $path line $number: the $row value at $where was measured on the $netlist netlist, not the layout"
        }
        lappend rows [dict create row $row where $where value $value unit $unit line $number]
    }
    return $rows
}

# port names in the order of the .subckt line of the cell, each of which needs an entry in ports
proc sheet::read_ports {owner path cell ports} {
    set text [bench_files::read_text $owner $path]
    if {![regexp -line "^\\.subckt\\s+$cell\\s+(.*)\$" $text -> names]} {
        error "$owner: $path has no .subckt $cell line"
    }
    set names [regexp -all -inline {\S+} $names]
    if {[llength $names] == 0} {
        error "$owner: $path: .subckt $cell has no ports"
    }
    foreach name $names {
        if {![dict exists $ports $name]} {
            error "$owner: $path: port $name of $cell has no description in the datasheet script"
        }
    }
    return $names
}

# corners of a limits file by name, in its order
proc sheet::read_corners {owner path} {
    if {[catch {tiqsize::read_corners $path} list]} {
        error "$owner: $list"
    }
    set corners [dict create]
    foreach corner $list {
        dict set corners [dict get $corner name] $corner
    }
    return $corners
}

# lowest and highest of one key over the corners
proc sheet::corner_range {corners key} {
    set values [lsort -real [lmap name [dict keys $corners] {dict get $corners $name $key}]]
    list [lindex $values 0] [lindex $values end]
}

proc sheet::supply_range {corners} {
    format "%.1f V to %.1f V" {*}[corner_range $corners vdd]
}

proc sheet::temperature_range {corners} {
    format "%g °C to %g °C" {*}[corner_range $corners temp]
}

# the res and cap of a corner select the kit's resistor and capacitor models only, and the
# extracted wiring is the same at every corner
proc sheet::corner_table {corners} {
    set lines [list "| Corner | Process | VDD (V) | Temperature (°C) | Kit resistor and capacitor models |" [rule 5]]
    foreach name [dict keys $corners] {
        set corner [dict get $corners $name]
        set models [expr {[dict exists $corner res] ? [dict get $corner res] : "nominal"}]
        lappend lines [row [list $name [dict get $corner process] [format %.1f [dict get $corner vdd]] [format %g [dict get $corner temp]] $models]]
    }
    lappend lines "" "The last column selects the kit's resistor and capacitor models. No corner scales the R and C of the extracted wiring."
    return $lines
}

# number of decimals of a plain decimal, or "" for an exponent form
proc sheet::places {text} {
    if {[regexp {[eE]} $text]} {
        return ""
    }
    set point [string first . $text]
    expr {$point < 0 ? 0 : [string length $text] - $point - 1}
}

proc sheet::percent {value} {
    if {$value == 0} {
        return 0.0
    }
    if {abs($value) >= 0.1} {
        return [format %.1f $value]
    }
    format %.2g $value
}

# margin of a worst value to its limit, positive inside, and its percentage of the limit.
# A row with both bounds takes the nearer one, and a limit of zero has no percentage.
proc sheet::margin {owner limit worst} {
    set best ""
    foreach {sense bar} [bounds $limit] {
        set margin [expr {$sense eq "most" ? $bar - $worst : $worst - $bar}]
        if {$best eq "" || $margin < $best} {
            set best $margin
            set nearest $bar
        }
    }
    if {$best eq ""} {
        error "$owner: the limit '$limit' is not 'at most' or 'at least' a number"
    }
    set places [list [places $nearest] [places $worst]]
    if {"" in $places} {
        set text [format %.5g $best]
    } else {
        set text [format %.*f [tcl::mathfunc::max {*}$places] $best]
    }
    set share [expr {$nearest == 0 ? "" : [percent [expr {100.0 * $best / abs($nearest)}]]}]
    list $text $share
}

# row, limit, worst, unit, place, margin, its percentage and status of a row of signoff's table
proc sheet::margin_cells {owner entry} {
    dict with entry {}
    lassign [margin $owner $limit $worst] margin share
    list [string map {| \\|} $row] $limit $worst $unit $where $margin $share $status
}

# the specification table with the margin of every row; with kinds, a column tells the binding
# rows from the stretch rows, which signoff marks in their status
proc sheet::specification {owner table {kinds 0}} {
    set lines [list "## Specification" "" \
        "The margin is the limit minus the worst value for an upper limit and the worst value minus the limit for a lower one. Its percentage is taken of the limit, so a limit of zero has none."]
    if {$kinds} {
        lappend lines "" "A binding row must be met for the sign-off to pass. A stretch row is printed and gates nothing." \
            "" "| Row | Kind | Limit | Worst | Unit | Where | Margin | Margin (%) | Status |" [rule 9]
    } else {
        lappend lines "" "| Row | Limit | Worst | Unit | Where | Margin | Margin (%) | Status |" [rule 8]
    }
    foreach entry $table {
        set cells [margin_cells $owner $entry]
        if {$kinds} {
            set kind [expr {[string match "* (stretch)" [dict get $entry status]] ? "stretch" : "binding"}]
            set cells [linsert $cells 1 $kind]
        }
        lappend lines [row $cells]
    }
    return $lines
}

# ports in the netlist's order, each entry of ports holding the cells after the name
proc sheet::ports_section {ports names headings} {
    set lines [list "## Ports" "" "The ports are in the order of the SPICE netlist." "" \
        [row [list Port {*}$headings]] [rule [expr {[llength $headings] + 1}]]]
    foreach name $names {
        lappend lines [row [list $name {*}[dict get $ports $name]]]
    }
    return $lines
}

proc sheet::area_section {area} {
    set unit [string map {um2 µm²} [dict get $area unit]]
    list "## Area" "" "The layout occupies [format %.1f [dict get $area value]] $unit ([dict get $area where])."
}

proc sheet::views_section {views words} {
    set lines [list "## Views" "" $words "" "| View | File |" [rule 2]]
    foreach {view file} $views {
        lappend lines [row [list $view "`$file`"]]
    }
    return $lines
}

# mean and sample standard deviation (n - 1)
proc sheet::spread {values} {
    set count [llength $values]
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    list $mean [expr {sqrt($sum / ($count - 1))}]
}

proc sheet::row {cells} {
    return "| [join $cells { | }] |"
}

proc sheet::rule {count} {
    return "[string repeat |--- $count]|"
}

# the smallest 1, 2 or 5 times a power of ten at or above value
proc sheet::nice {value} {
    set base [expr {10.0 ** floor(log10($value))}]
    foreach factor {1 2 5 10} {
        set step [expr {$factor * $base}]
        if {$step >= $value * (1 - 1e-9)} {
            return $step
        }
    }
}

proc sheet::write_file {path text} {
    set channel [open $path w]
    fconfigure $channel -encoding utf-8 -translation lf
    puts -nonewline $channel $text
    close $channel
}
