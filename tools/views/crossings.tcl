namespace eval crossings {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
}
source [file join $crossings::root benches flash3 bench_files.tcl]
source [file join $crossings::root tools views config.tcl]

namespace eval crossings {
    variable config_file signoff/flash3_crossings.toml
    variable limits_file signoff/flash3.limits.toml
    variable goals_file signoff/flash3.toml
    variable processes {tt ss ff sf fs}
    variable counts {missing_codes code_reversals}

    # rows of the limits and the goal row of the project, each with its label and decimals
    variable rows {
        missing_codes {label {1, missing codes} heading {Missing codes} places 0}
        code_reversals {label {1, reversals} heading Reversals places 0}
        dnl {label {2, DNL} heading DNL places 3}
        inl {label {3, INL} heading INL places 3}
        span {label {4, span} heading Span places 3}
    }
    variable window_row window
    variable window {label {goal, window} heading Window places 2}
}

proc crossings::fail {message} {
    error "crossings: $message"
}

proc crossings::read_text {path} {
    bench_files::read_text crossings $path
}

# tables of a signoff configuration, those of its include first
proc crossings::read_toml {path} {
    variable root
    config::tables crossings $root $path
}

proc crossings::tables {tables kind} {
    lmap table $tables {
        expr {[dict get $table kind] eq $kind ? $table : [continue]}
    }
}

proc crossings::key {table key} {
    set keys [dict get $table keys]
    if {![dict exists $keys $key]} {
        fail "[dict get $table path] line [dict get $table line]: the \[\[[dict get $table kind]\]\] has no $key"
    }
    dict get $keys $key
}

proc crossings::named {tables kind name path} {
    foreach table [tables $tables $kind] {
        if {[dict exists $table keys name] && [dict get $table keys name] eq $name} {
            return $table
        }
    }
    fail "$path has no \[\[$kind\]\] named $name"
}

# sense (most or least) and bar of a table that holds one of max and min
proc crossings::bound {table what} {
    set keys [dict get $table keys]
    set senses [lmap {key sense} {max most min least} {
        expr {[dict exists $keys $key] ? [list $sense [dict get $keys $key]] : [continue]}
    }]
    if {[llength $senses] != 1} {
        fail "[dict get $table path] line [dict get $table line]: $what has [llength $senses] of max and min, not one"
    }
    lindex $senses 0
}

# corners of the configuration by name, with the passives that the limits give each process
proc crossings::read_corners {} {
    variable config_file
    variable limits_file
    set corners [dict create]
    foreach table [tables [read_toml $config_file] corner] {
        set corner [dict create process [key $table process] vdd [key $table vdd] temp [key $table temp]]
        set keys [dict get $table keys]
        dict set corner passives [expr {[dict exists $keys res] ? [dict get $keys res] : ""}]
        if {[dict exists $keys cap] && [dict get $keys cap] ne [dict get $corner passives]} {
            fail "[dict get $table path] line [dict get $table line]: res and cap differ"
        }
        dict set corners [key $table name] $corner
    }

    set usual [dict create]
    foreach table [tables [read_toml $limits_file] corner] {
        set process [key $table process]
        if {![dict exists $usual $process]} {
            set keys [dict get $table keys]
            dict set usual $process [expr {[dict exists $keys res] ? [dict get $keys res] : ""}]
        }
    }
    dict for {name corner} $corners {
        set process [dict get $corner process]
        if {![dict exists $usual $process]} {
            fail "$limits_file has no corner of process $process"
        }
        dict set corners $name flipped [expr {[dict get $corner passives] ne [dict get $usual $process]}]
    }
    return $corners
}

# the rows of the report: figure, sense, bar and unit from the limits, and the window goal
proc crossings::read_rows {} {
    variable limits_file
    variable goals_file
    variable rows
    variable window_row
    variable window
    set tables [read_toml $limits_file]
    set result [dict create]
    dict for {name row} $rows {
        set table [named $tables spec $name $limits_file]
        foreach key {samples at stretch corners} {
            if {[dict exists $table keys $key]} {
                fail "$limits_file line [dict get $table line]: row $name has $key, so it is no corner row"
            }
        }
        dict set result $name [dict merge $row [row_figure $table] [row_bound [bound $table "row $name"]]]
    }

    set tables [read_toml $goals_file]
    set table [named $tables spec $window_row $goals_file]
    set goals [lmap goal [tables $tables goal] {
        expr {[key $goal figure] eq "spec.$window_row" ? $goal : [continue]}
    }]
    if {[llength $goals] != 1} {
        fail "$goals_file has [llength $goals] goals of spec.$window_row, not one"
    }
    dict set result $window_row [dict merge $window [row_figure $table] [row_bound [bound [lindex $goals 0] "the goal of spec.$window_row"]]]
    return $result
}

proc crossings::row_figure {table} {
    set figure [key $table figure]
    if {![regexp {^ramp\.([A-Za-z0-9_]+)$} $figure -> name]} {
        fail "[dict get $table path] line [dict get $table line]: $figure is not a figure of ramp"
    }
    dict create figure $name unit [key $table unit]
}

proc crossings::row_bound {bound} {
    lassign $bound sense bar
    dict create sense $sense bar $bar
}

# commit, commands, cores and elapsed seconds of the run
proc crossings::read_run {path} {
    set run [dict create commands {}]
    set number 0
    foreach line [split [read_text $path] \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^(commit|command|cores|elapsed) (\S.*)$} $line -> key value]} {
            fail "$path line $number is not a commit, command, cores or elapsed line: $line"
        }
        set value [string trim $value]
        if {$key eq "command"} {
            dict lappend run commands $value
            continue
        }
        if {[dict exists $run $key]} {
            fail "$path line $number: a second $key line"
        }
        dict set run $key $value
    }
    foreach key {commit cores elapsed} {
        if {![dict exists $run $key]} {
            fail "$path has no $key line"
        }
    }
    if {[llength [dict get $run commands]] == 0} {
        fail "$path has no command line"
    }
    if {![regexp {^[0-9a-f]{40}( with uncommitted changes)?$} [dict get $run commit]]} {
        fail "$path names no commit: [dict get $run commit]"
    }
    foreach key {cores elapsed} {
        if {![regexp {^[0-9]+$} [dict get $run $key]]} {
            fail "$path: $key '[dict get $run $key]' is not a whole number"
        }
    }
    return $run
}

# every ramp run under the folder, one a crossing, at the supply of its corner
proc crossings::read_runs {folder corners rows} {
    variable counts
    set runs [dict create]
    foreach path [lsort [glob -nocomplain -types d -directory $folder */spec/ramp/*]] {
        set run [file tail $path]
        if {![regexp {^(.+)_vdd_([0-9.]+)$} $run -> name supply]} {
            fail "$path: run $run has no supply in its name (signoff sim --at vdd)"
        }
        if {![dict exists $corners $name]} {
            fail "$path: $name is not a corner of the configuration"
        }
        set vdd [dict get $corners $name vdd]
        if {$supply != $vdd} {
            fail "$path: $name ran at $supply V, not at its own $vdd V"
        }
        if {[dict exists $runs $name]} {
            fail "$path: $name was run twice, also in [dict get $runs $name folder]"
        }
        set log [file join $path post.log]
        if {![file isfile $log]} {
            fail "$name has no post.log ($log)"
        }
        set post [bench_files::read_log crossings $log $counts]
        set values [dict create]
        dict for {row limit} $rows {
            set figure [dict get $limit figure]
            if {![dict exists $post figures $figure]} {
                fail "$log has no $figure"
            }
            dict set values $row [dict get $post figures $figure]
        }
        dict set runs $name [dict merge [dict get $corners $name] \
            [dict create folder $path values $values notes [dict get $post notes]]]
    }
    if {[dict size $runs] == 0} {
        fail "$folder holds no ramp runs (FOLDER/*/spec/ramp/*)"
    }
    return $runs
}

# process in the limits' order, the usual passives before the flipped ones, then supply and temperature
proc crossings::order {runs} {
    variable processes
    set keys [lmap name [dict keys $runs] {
        set rank [lsearch -exact $processes [dict get $runs $name process]]
        list [expr {$rank < 0 ? [llength $processes] : $rank}] [dict get $runs $name process] \
            [dict get $runs $name flipped] [dict get $runs $name vdd] [dict get $runs $name temp] $name
    }]
    foreach {index type} {4 real 3 real 2 integer 1 ascii 0 integer} {
        set keys [lsort -$type -index $index $keys]
    }
    lmap key $keys {lindex $key end}
}

# positive inside the limit
proc crossings::margin {limit value} {
    expr {[dict get $limit sense] eq "most" ? [dict get $limit bar] - $value : $value - [dict get $limit bar]}
}

proc crossings::number {limit value} {
    format %.*f [dict get $limit places] $value
}

proc crossings::row {cells} {
    return "| [join $cells { | }] |"
}

proc crossings::limit_words {limit} {
    string trim "at [dict get $limit sense] [dict get $limit bar] [dict get $limit unit]"
}

# a value with its unit, in the decimals of its row or in the given format
proc crossings::worded {limit value {pattern ""}} {
    if {$pattern eq ""} {
        set text [number $limit $value]
    } else {
        set text [format $pattern $value]
    }
    string trim "$text [unit_words $limit]"
}

# counts go without their unit, as in the headings
proc crossings::unit_words {limit} {
    set unit [dict get $limit unit]
    expr {$unit in {codes steps} ? "" : $unit}
}

# the crossing with the least margin of a row, the earlier one in table order on a tie
proc crossings::worst {runs names row limit} {
    set chosen ""
    foreach name $names {
        set margin [margin $limit [dict get $runs $name values $row]]
        if {$chosen eq "" || $margin < $least} {
            set chosen $name
            set least $margin
        }
    }
    return $chosen
}

proc crossings::counted {count word} {
    expr {$count == 1 ? "1 $word" : "$count ${word}s"}
}

proc crossings::seconds {elapsed} {
    if {$elapsed < 60} {
        return "$elapsed s"
    }
    format "%d min %d s" [expr {$elapsed / 60}] [expr {$elapsed % 60}]
}

proc crossings::report {run runs rows} {
    set names [order $runs]
    set commands [lmap command [dict get $run commands] {string cat ` $command `}]
    set lines [list \
        "Generated by `make crossings` from the runs at commit [dict get $run commit], made by [join $commands { and }]." \
        "" \
        "# flash3 corner crossings" \
        "" \
        "The `ramp` bench was run once at each crossing below on the RC extraction of the converter, at the crossing's own supply and without mismatch. A margin is positive inside its limit. The limits of rows 1 to 4 are those of the specification, and the window is held to the project's goal." \
        ""]

    # crossings
    set heading [list Crossing Process {Supply (V)} {Temperature (°C)} {res/cap}]
    dict for {row limit} $rows {
        set unit [dict get $limit unit]
        set words [dict get $limit heading]
        lappend heading [expr {[unit_words $limit] eq "" ? $words : "$words ($unit)"}] Margin
    }
    lappend lines [row $heading] "[string repeat |--- [llength $heading]]|"
    set misses {}
    foreach name $names {
        set passives [dict get $runs $name passives]
        set cells [list $name [dict get $runs $name process] [dict get $runs $name vdd] [dict get $runs $name temp] \
            [expr {$passives eq "" ? "typical" : $passives}]]
        dict for {row limit} $rows {
            set value [dict get $runs $name values $row]
            set margin [margin $limit $value]
            lappend cells [number $limit $value] [number $limit $margin]

            # a miss that rounds to zero in the table keeps three significant digits here
            if {$margin < 0} {
                lappend misses [list $name [dict get $limit label] [worded $limit $value %.6g] [worded $limit $margin %.3g]]
            }
        }
        lappend lines [row $cells]
    }

    # worst crossing of each row
    lappend lines "" [row {Row Limit Worst Margin Crossing}] "[string repeat |--- 5]|"
    dict for {row limit} $rows {
        set name [worst $runs $names $row $limit]
        set value [dict get $runs $name values $row]
        lappend lines [row [list [dict get $limit label] [limit_words $limit] \
            [worded $limit $value] [number $limit [margin $limit $value]] $name]]
    }

    lappend lines ""
    set count [llength $names]
    set missed [llength [lsort -unique [lmap miss $misses {lindex $miss 0}]]]
    if {$missed == 0} {
        set verdict "Every crossing meets rows 1 to 4 and the window goal ([counted $count crossing])."
        lappend lines $verdict
    } else {
        set verdict "[counted $missed crossing] of $count miss a row."
        lappend lines "$verdict These are the misses:" "" [row {Crossing Row Value Margin}] "[string repeat |--- 4]|"
        foreach miss $misses {
            lappend lines [row $miss]
        }
    }
    lappend lines "" "The [counted $count run] took [seconds [dict get $run elapsed]] on [counted [dict get $run cores] core]."

    set notes {}
    foreach name $names {
        foreach note [dict get $runs $name notes] {
            lappend notes "Note for $name: $note."
        }
    }
    if {[llength $notes]} {
        lappend lines "" {*}$notes
    }
    list [join $lines \n] $verdict
}

proc crossings::main {argv} {
    if {[llength $argv] != 2 || [string match -* [lindex $argv 0]]} {
        error "usage: crossings.tcl FOLDER OUT.md"
    }
    lassign $argv folder out
    if {![file isdirectory $folder]} {
        fail "$folder is not a folder"
    }
    set run [read_run [file join $folder run.txt]]
    set rows [read_rows]
    set runs [read_runs $folder [read_corners] $rows]
    lassign [report $run $runs $rows] text verdict
    set channel [open $out w]
    puts $channel $text
    close $channel
    return $verdict
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {crossings::main $argv} text]} {
        puts stderr $text
        exit 1
    }
    puts $text
}
