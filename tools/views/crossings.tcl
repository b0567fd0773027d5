namespace eval crossings {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
}
source [file join $crossings::root benches flash3 bench_files.tcl]
source [file join $crossings::root tools views config.tcl]

namespace eval crossings {
    # the configuration of a call without a setup
    variable config_file signoff/flash3_crossings.toml
    variable processes {tt ss ff sf fs}
    variable extractions {rc {RC extraction} c {capacitance-only extraction}}

    # words of each block's report, and the label, heading and decimals of every row that its
    # configuration gives; a row whose figure may be missing names the log line that explains it
    variable blocks {
        flash3 {
            noun converter
            counts {missing_codes code_reversals}
            rows {
                missing_codes {label {1, missing codes} heading {Missing codes} places 0}
                code_reversals {label {1, reversals} heading Reversals places 0}
                dnl {label {2, DNL} heading DNL places 3}
                inl {label {3, INL} heading INL places 3}
                span {label {4, span} heading Span places 3}
                window {label {goal, window} heading Window places 2}
            }
            bars {The limits of rows 1 to 4 are those of the specification, and the window is held to the project's goal.}
            met {rows 1 to 4 and the window goal}
        }
        strongarm {
            noun {sense amplifier}
            counts {}
            rows {
                wrong_decisions {label {stretch, wrong decisions} heading {Wrong decisions} places 0}
                offset_nominal {label {goal, offset} heading {Offset magnitude} places 3
                    undecided {does not set OUT[PN] high at full swing}}
            }
            bars {The stretch row wrong_decisions is that of the specification, and the offset without mismatch is held to the project's goal systematic_offset_mv. A crossing stops deciding when ±80 mV does not drive the outputs to full swing, and the offset bench then prints no offset.}
            met {the stretch row wrong_decisions and the offset goal}
        }
    }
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

# the crossings configuration with its limits, project configuration, cell, benches and block words
proc crossings::setup {path} {
    variable blocks
    variable extractions
    set tables [read_toml $path]
    set own [lmap table $tables {expr {[dict get $table path] eq $path ? $table : [continue]}}]
    set included [lsort -unique [lmap table $tables {expr {[dict get $table path] ne $path ? [dict get $table path] : [continue]}}]]
    if {[llength $included] != 1 || ![regexp {^(.*)\.limits\.toml$} [lindex $included 0] -> stem]} {
        fail "$path includes [llength $included] files, not one limits file (NAME.limits.toml)"
    }

    set cells [tables $own cell]
    if {[llength $cells] != 1} {
        fail "$path has [llength $cells] cells, not one"
    }
    set cell [key [lindex $cells 0] name]
    if {![dict exists $blocks $cell]} {
        fail "$path: the cell $cell has no words in crossings.tcl"
    }
    set parasitics [key [lindex $cells 0] parasitics]
    if {![dict exists $extractions $parasitics]} {
        fail "$path: parasitics = $parasitics is not one of [join [dict keys $extractions] { or }]"
    }

    set benches [dict create]
    foreach table [tables $own bench] {
        dict set benches [key $table name] [dict exists $table keys post]
    }
    if {[dict size $benches] == 0} {
        fail "$path has no bench"
    }
    dict create config $path tables $tables limits [lindex $included 0] project $stem.toml cell $cell \
        extraction [dict get $extractions $parasitics] benches $benches block [dict get $blocks $cell]
}

proc crossings::default_setup {setup} {
    variable config_file
    if {$setup eq ""} {
        return [setup $config_file]
    }
    return $setup
}

# corners of the configuration by name, with the passives that the limits give each process
proc crossings::read_corners {{setup ""}} {
    set setup [default_setup $setup]
    set limits [dict get $setup limits]
    set corners [dict create]
    foreach table [tables [dict get $setup tables] corner] {
        set corner [dict create process [key $table process] vdd [key $table vdd] temp [key $table temp]]
        set keys [dict get $table keys]
        dict set corner passives [expr {[dict exists $keys res] ? [dict get $keys res] : ""}]
        if {[dict exists $keys cap] && [dict get $keys cap] ne [dict get $corner passives]} {
            fail "[dict get $table path] line [dict get $table line]: res and cap differ"
        }
        dict set corners [key $table name] $corner
    }

    set usual [dict create]
    foreach table [tables [read_toml $limits] corner] {
        set process [key $table process]
        if {![dict exists $usual $process]} {
            set keys [dict get $table keys]
            dict set usual $process [expr {[dict exists $keys res] ? [dict get $keys res] : ""}]
        }
    }
    dict for {name corner} $corners {
        set process [dict get $corner process]
        if {![dict exists $usual $process]} {
            fail "$limits has no corner of process $process"
        }
        dict set corners $name flipped [expr {[dict get $corner passives] ne [dict get $usual $process]}]
    }
    return $corners
}

# a row that holds at every corner at its own supply: no samples, sweep or corner list
proc crossings::corner_row {table} {
    expr {![dict exists $table keys samples] && ![dict exists $table keys at] && ![dict exists $table keys corners]}
}

# bench and figure of a row, if the bench is one of the configuration
proc crossings::row_bench {table benches} {
    if {![regexp {^([A-Za-z0-9_]+)\.([A-Za-z0-9_]+)$} [key $table figure] -> bench figure] || ![dict exists $benches $bench]} {
        return ""
    }
    list $bench $figure
}

# the rows of the report in the order of the files: every corner row of the limits on a bench of
# the configuration, then every such row of the project held by a goal, with the goal's bar
proc crossings::read_rows {{setup ""}} {
    set setup [default_setup $setup]
    set benches [dict get $setup benches]
    set words [dict get $setup block rows]
    set found {}
    foreach table [tables [read_toml [dict get $setup limits]] spec] {
        if {[corner_row $table] && [row_bench $table $benches] ne ""} {
            lappend found [list $table [bound $table "row [key $table name]"]]
        }
    }

    set project [dict get $setup project]
    set tables [read_toml $project]
    set goals [tables $tables goal]
    foreach table [tables $tables spec] {
        if {[dict get $table path] ne $project || ![corner_row $table] || [row_bench $table $benches] eq ""} {
            continue
        }
        set reference spec.[key $table name]
        set holding [lmap goal $goals {
            set keys [dict get $goal keys]
            expr {[dict exists $keys figure] && [dict get $keys figure] eq $reference
                || [dict exists $keys value] && [dict get $keys value] eq $reference ? $goal : [continue]}
        }]
        if {[llength $holding] > 1} {
            fail "$project has [llength $holding] goals of $reference, not one"
        }
        if {[llength $holding] == 1} {
            lappend found [list $table [bound [lindex $holding 0] "the goal of $reference"]]
        }
    }

    set result [dict create]
    foreach entry $found {
        lassign $entry table limit
        set name [key $table name]
        if {![dict exists $words $name]} {
            fail "[dict get $table path] line [dict get $table line]: row $name has no words in crossings.tcl"
        }
        lassign [row_bench $table $benches] bench figure
        lassign $limit sense bar
        set unit [expr {[dict exists $table keys unit] ? [dict get $table keys unit] : ""}]
        dict set result $name [dict merge [dict get $words $name] \
            [dict create bench $bench figure $figure unit $unit sense $sense bar $bar]]
    }
    foreach name [dict keys $words] {
        if {![dict exists $result $name]} {
            fail "[dict get $setup config] and its files have no corner row $name on [join [dict keys $benches] { or }]"
        }
    }
    return $result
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

    # one configuration and one list of benches in every command
    set named {}
    foreach command [dict get $run commands] {
        set words [regexp -all -inline {\S+} $command]
        if {![string match *signoff [lindex $words 0]] || [lindex $words 1] ne "sim" || [llength $words] < 4} {
            fail "$path: '$command' is not a signoff sim command"
        }
        set benches {}
        foreach word [lrange $words 3 end] {
            if {[string match -* $word]} {
                break
            }
            lappend benches $word
        }
        lappend named [list [lindex $words 2] $benches]
    }
    if {[llength [lsort -unique $named]] != 1} {
        fail "$path: the commands run [join [lsort -unique [lmap entry $named {join $entry " with "}]] { and }], not one configuration and bench list"
    }
    lassign [lindex $named 0] config benches
    dict merge $run [dict create config $config benches $benches]
}

# figures of one run of a bench: from its post log where the bench has a post, from its run log
# otherwise; a figure absent from the run log for a reason that the row names gives that reason
proc crossings::read_figures {setup bench path name rows} {
    set run_log [file join $path run.log]
    if {[dict get $setup benches $bench]} {
        set log [file join $path post.log]
        if {![file isfile $log]} {
            fail "$name has no post.log ($log)"
        }
        set post [bench_files::read_log crossings $log [dict get $setup block counts]]
        set figures [dict get $post figures]
        set notes [dict get $post notes]
    } else {
        set log $run_log
        if {![file isfile $log]} {
            fail "$name has no run.log ($log)"
        }
        set figures [bench_files::printed crossings $log [lmap {row limit} $rows {dict get $limit figure}]]
        set notes {}
    }

    set values [dict create]
    set reasons [dict create]
    dict for {row limit} $rows {
        if {[dict get $limit bench] ne $bench} {
            continue
        }
        set figure [dict get $limit figure]
        if {[dict exists $figures $figure]} {
            dict set values $row [dict get $figures $figure]
            continue
        }
        set reason ""
        if {[dict exists $limit undecided] && [file isfile $run_log]} {
            set previous ""
            foreach line [split [read_text $run_log] \n] {
                set line [string trim $line]
                if {[regexp -- [dict get $limit undecided] $line]} {
                    set reason [string trim "$previous, $line" ", "]
                    break
                }
                if {$line ne ""} {
                    set previous $line
                }
            }
        }
        if {$reason eq ""} {
            fail "$log has no $figure"
        }
        dict set reasons $row $reason
    }
    dict create values $values reasons $reasons notes $notes
}

# every run of each bench under the folder, one a crossing, at the supply of its corner; each
# crossing must have run every bench
proc crossings::read_runs {folder corners rows {setup ""}} {
    set setup [default_setup $setup]
    set runs [dict create]
    foreach bench [dict keys [dict get $setup benches]] {
        set paths [lsort [glob -nocomplain -types d -directory $folder */spec/$bench/*]]
        if {[llength $paths] == 0} {
            fail "$folder holds no $bench runs (FOLDER/*/spec/$bench/*)"
        }
        foreach path $paths {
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
            if {[dict exists $runs $name folders $bench]} {
                fail "$path: $name was run twice, also in [dict get $runs $name folders $bench]"
            }
            if {![dict exists $runs $name]} {
                dict set runs $name [dict merge [dict get $corners $name] [dict create folders {} values {} reasons {} notes {}]]
            }
            set read [read_figures $setup $bench $path $name $rows]
            dict set runs $name folders $bench $path
            foreach key {values reasons} {
                dict set runs $name $key [dict merge [dict get $runs $name $key] [dict get $read $key]]
            }
            dict set runs $name notes [concat [dict get $runs $name notes] [dict get $read notes]]
        }
    }
    dict for {name run} $runs {
        foreach bench [dict keys [dict get $setup benches]] {
            if {![dict exists $run folders $bench]} {
                fail "$name has no $bench run under $folder"
            }
        }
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
    expr {$unit in {codes steps decisions} ? "" : $unit}
}

proc crossings::decided {runs name row} {
    dict exists $runs $name values $row
}

# the crossing with the least margin of a row, the earlier one in table order on a tie; a
# crossing that stops deciding is the worst
proc crossings::worst {runs names row limit} {
    set chosen ""
    foreach name $names {
        if {![decided $runs $name $row]} {
            return $name
        }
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

proc crossings::report {run runs rows {setup ""}} {
    set setup [default_setup $setup]
    set block [dict get $setup block]
    set benches [dict keys [dict get $setup benches]]
    set names [order $runs]
    set commands [lmap command [dict get $run commands] {string cat ` $command `}]
    set bench_words [join [lmap bench $benches {string cat ` $bench `}] { and }]
    set lines [list \
        "Generated by `make crossings` from the runs at commit [dict get $run commit], made by [join $commands { and }]." \
        "" \
        "# [dict get $setup cell] corner crossings" \
        "" \
        "The $bench_words [expr {[llength $benches] > 1 ? "benches were" : "bench was"}] run once at each crossing below on the [dict get $setup extraction] of the [dict get $block noun], at the crossing's own supply and without mismatch. A margin is positive inside its limit. [dict get $block bars]" \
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
    set undecided 0
    foreach name $names {
        set passives [dict get $runs $name passives]
        set cells [list $name [dict get $runs $name process] [dict get $runs $name vdd] [dict get $runs $name temp] \
            [expr {$passives eq "" ? "typical" : $passives}]]
        dict for {row limit} $rows {
            if {![decided $runs $name $row]} {
                lappend cells "stops deciding" ""
                lappend misses [list $name [dict get $limit label] "stops deciding ([dict get $runs $name reasons $row])" ""]
                incr undecided
                continue
            }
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
        if {[decided $runs $name $row]} {
            set value [dict get $runs $name values $row]
            set cells [list [worded $limit $value] [number $limit [margin $limit $value]]]
        } else {
            set cells [list "stops deciding" ""]
        }
        lappend lines [row [list [dict get $limit label] [limit_words $limit] {*}$cells $name]]
    }

    lappend lines ""
    set count [llength $names]
    set missed [llength [lsort -unique [lmap miss $misses {lindex $miss 0}]]]
    if {$missed == 0} {
        set verdict "Every crossing meets [dict get $block met] ([counted $count crossing])."
        lappend lines $verdict
    } else {
        set verdict "[counted $missed crossing] of $count [expr {$undecided ? "miss a row or stop deciding" : "miss a row"}]."
        lappend lines "$verdict These are the misses:" "" [row {Crossing Row Value Margin}] "[string repeat |--- 4]|"
        foreach miss $misses {
            lappend lines [row $miss]
        }
    }
    lappend lines "" "The [counted [expr {$count * [llength $benches]}] run] took [seconds [dict get $run elapsed]] on [counted [dict get $run cores] core]."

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
    set setup [setup [dict get $run config]]
    set declared [dict keys [dict get $setup benches]]
    if {[lsort [dict get $run benches]] ne [lsort $declared]} {
        fail "[file join $folder run.txt]: the commands run [join [dict get $run benches] { and }], and [dict get $run config] declares [join $declared { and }]"
    }
    set rows [read_rows $setup]
    set runs [read_runs $folder [read_corners $setup] $rows $setup]
    lassign [report $run $runs $rows $setup] text verdict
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
