namespace eval strongarm_mc {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
}
source [file join $strongarm_mc::root tools views config.tcl]
source [file join $strongarm_mc::root tools views monte_carlo.tcl]
source [file join $strongarm_mc::root tools fit_table mismatch_table.tcl]

namespace eval strongarm_mc {
    variable limits_file signoff/strongarm.limits.toml

    # log and figures of each bench in one sample
    variable benches {
        offset {log run.log figures {offset_mv abs_offset_mv}}
        pair_draws {log command.log figures {pair_mv pair_fingers}}
    }

    # figures of the offset post in the tt run without mismatch
    variable prediction_figures {predicted_mv an_kit_mv_um}

    # every finger of the input pair is W = L = 1 um
    variable finger_area_um2 1.0
}

proc strongarm_mc::fail {message} {
    error "strongarm_mc: $message"
}

proc strongarm_mc::named {tables kind key value} {
    variable limits_file
    set found [lmap table $tables {
        expr {[dict get $table kind] eq $kind && [dict exists $table keys $key] && [dict get $table keys $key] eq $value ? $table : [continue]}
    }]
    if {[llength $found] != 1} {
        fail "$limits_file holds [llength $found] \[\[$kind\]\] tables with $key = \"$value\", not one"
    }
    lindex $found 0
}

proc strongarm_mc::number_key {table key} {
    set keys [dict get $table keys]
    set where "[dict get $table path] line [dict get $table line]"
    if {![dict exists $keys $key]} {
        fail "$where has no $key"
    }
    if {![bench_files::is_number [dict get $keys $key]]} {
        fail "$where: $key = [dict get $keys $key] is not a number"
    }
    dict get $keys $key
}

# the sigma row and the goal on its ratio to the prediction
proc strongarm_mc::read_bounds {} {
    variable root
    variable limits_file
    set tables [config::tables strongarm_mc $root $limits_file]
    set row [named $tables spec name offset_sigma]
    set keys [dict get $row keys]
    if {[dict get $keys figure] ne "offset.offset_mv" || ![dict exists $keys statistic] || [dict get $keys statistic] ne "sigma"} {
        fail "$limits_file line [dict get $row line]: row offset_sigma is not the sigma of offset.offset_mv"
    }
    set goal [named $tables goal value "spec.offset_sigma / spec.offset_predicted"]
    dict create sigma_max [number_key $row max] unit [dict get $keys unit] \
        goal [dict get $goal keys figure] ratio_min [number_key $goal min] ratio_max [number_key $goal max]
}

# one sample's figures of one bench, every one of them printed
proc strongarm_mc::sample_figures {bench folder} {
    variable benches
    set log [file join $folder [dict get $benches $bench log]]
    set names [dict get $benches $bench figures]
    set figures [bench_files::printed strongarm_mc $log $names]
    foreach name $names {
        if {![dict exists $figures $name]} {
            fail "$log has no $name"
        }
    }
    return $figures
}

# predicted_mv and the kit's coefficient from the offset post of the run without mismatch
proc strongarm_mc::read_prediction {folder corner} {
    variable prediction_figures
    set base [file join $folder spec offset]
    set runs [lmap path [glob -nocomplain -types d -directory $base *] {
        expr {[regexp "^${corner}(_vdd_\[0-9.\]+)?\$" [file tail $path]] ? $path : [continue]}
    }]
    if {[llength $runs] != 1} {
        fail "$base holds [llength $runs] runs of $corner without mismatch, not one"
    }
    set path [file join [lindex $runs 0] post.log]
    set figures [dict get [bench_files::read_log strongarm_mc $path {}] figures]
    foreach name $prediction_figures {
        if {![dict exists $figures $name]} {
            fail "$path has no $name"
        }
    }
    dict create path $path predicted_mv [dict get $figures predicted_mv] an_kit_mv_um [dict get $figures an_kit_mv_um]
}

# the samples of one corner folder, each with the figures of both benches
proc strongarm_mc::read_samples {corners folder corner} {
    variable benches
    set vdd [dict get $corners $corner vdd]
    set found [dict map {bench entry} $benches {
        monte_carlo::sample_runs strongarm_mc [file join $folder spec $bench] $corner $vdd
    }]
    lassign [dict keys $benches] first second
    set counts [lmap bench [list $first $second] {dict size [dict get $found $bench runs]}]
    if {[lindex $counts 0] != [lindex $counts 1]} {
        fail "$folder/spec holds [lindex $counts 0] $first samples and [lindex $counts 1] $second samples"
    }
    if {[dict get $found $first supply] != [dict get $found $second supply]} {
        fail "$folder/spec holds $first at [dict get $found $first supply] V and $second at [dict get $found $second supply] V"
    }

    set samples {}
    set fingers ""
    dict for {number path} [dict get $found $first runs] {
        set figures [dict create]
        foreach bench [dict keys $benches] {
            set figures [dict merge $figures [sample_figures $bench [dict get $found $bench runs $number]]]
        }
        if {$fingers eq ""} {
            set fingers [dict get $figures pair_fingers]
        } elseif {[dict get $figures pair_fingers] != $fingers} {
            fail "sample $number of $corner gives pair_fingers = [dict get $figures pair_fingers], and sample 1 gives $fingers"
        }
        lappend samples [dict create number $number figures $figures]
    }
    dict create supply [dict get $found $first supply] samples $samples fingers $fingers
}

# sigmas with their standard errors, ratios and the worst sample of one corner
proc strongarm_mc::statistics {entry predicted expected} {
    set samples [dict get $entry samples]
    set count [llength $samples]
    set offsets [lmap sample $samples {dict get $sample figures offset_mv}]
    set pairs [lmap sample $samples {dict get $sample figures pair_mv}]
    set error [monte_carlo::sigma_error $count]

    set sigma [mismatch_table::sigma $offsets]
    set pair_sigma [mismatch_table::sigma $pairs]
    lassign [monte_carlo::worst $samples abs_offset_mv 1] largest number
    set worst [lindex $samples [expr {$number - 1}]]
    dict create count $count sigma $sigma sigma_error [expr {$sigma * $error}] \
        ratio [expr {$sigma / $predicted}] ratio_error [expr {$sigma / $predicted * $error}] \
        mean [monte_carlo::mean $offsets] mean_error [expr {$sigma / sqrt($count)}] \
        pair_sigma $pair_sigma pair_error [expr {$pair_sigma * $error}] expected $expected \
        pair_ratio [expr {$pair_sigma / $expected}] pair_ratio_error [expr {$pair_sigma / $expected * $error}] \
        worst [dict get $worst figures offset_mv] worst_sample $number
}

# the bars that a corner's figures miss, as sentences
proc strongarm_mc::misses {corner figures bounds} {
    set misses {}
    set sigma [dict get $figures sigma]
    set unit [dict get $bounds unit]
    if {$sigma > [dict get $bounds sigma_max]} {
        lappend misses [format "At %s the offset σ of %.6g %s misses the row offset_sigma (at most %s %s)." \
            $corner $sigma $unit [dict get $bounds sigma_max] $unit]
    }
    set ratio [dict get $figures ratio]
    if {$ratio < [dict get $bounds ratio_min] || $ratio > [dict get $bounds ratio_max]} {
        lappend misses [format "At %s the ratio of %.6g to the prediction misses the goal %s (%s to %s)." \
            $corner $ratio [dict get $bounds goal] [dict get $bounds ratio_min] [dict get $bounds ratio_max]]
    }
    return $misses
}

proc strongarm_mc::signed {pattern value} {
    set text [format $pattern $value]
    if {$value > 0} {
        return "+$text"
    }
    return $text
}

proc strongarm_mc::write {folder out} {
    variable limits_file
    variable finger_area_um2
    set bounds [read_bounds]
    set corners [monte_carlo::read_corners $limits_file]
    set entries [monte_carlo::corner_folders strongarm_mc $folder $corners [list strongarm_mc::read_samples $corners]]
    set tt [lindex $entries [lsearch -exact [lmap entry $entries {dict get $entry corner}] tt]]
    set prediction [read_prediction [dict get $tt folder] tt]
    set predicted [dict get $prediction predicted_mv]
    set fingers [lsort -unique [lmap entry $entries {dict get $entry fingers}]]
    if {[llength $fingers] != 1} {
        fail "the corners give pair_fingers [join $fingers { and }]"
    }
    set an_kit [dict get $prediction an_kit_mv_um]
    set expected [expr {$an_kit / sqrt($finger_area_um2 * $fingers) * sqrt(2.0)}]
    set unit [dict get $bounds unit]

    set lines [monte_carlo::header_lines tools/views/strongarm_mc.tcl $entries]
    lappend lines "" "# strongarm Monte Carlo" "" \
        "The `offset` and `pair_draws` benches were run on the RC extraction of `strongarm` in every mismatch sample below. Each sample draws the mismatch of every transistor with its own fixed seed, and both benches see the same draws in the same sample, so `pair_mv` is the threshold difference of the input pair (the INP side less the INN side, weighted by fingers) behind that sample's offset. σ is the sample standard deviation (n - 1), given with its standard error σ/sqrt(2(n - 1)), and the mean with σ/sqrt(n)." \
        "" \
        [format "The prediction is the sizing tool's `predicted_mv` of %.4f mV, printed by the post of the `offset` bench in the run at tt without mismatch (`%s`). It is made at tt only, and every corner is set against it. The expected spread of the input pair is the kit's nfet coefficient of %.2f mV·µm (`an_kit_mv_um` of the same post) over sqrt(W·L·Ni) for one side, times sqrt(2) for the difference of the two sides, which gives %.3f mV at W = L = 1 µm and Ni = %g." \
            $predicted [dict get $prediction path] $an_kit $expected $fingers] \
        "" \
        [format "The offset σ of every corner is held to the row offset_sigma (at most %s %s) and its ratio to the prediction to the goal %s (%s to %s). The specification states both at tt, and the other corners are held to the same bars." \
            [dict get $bounds sigma_max] $unit [dict get $bounds goal] [dict get $bounds ratio_min] [dict get $bounds ratio_max]] \
        ""

    set heading [list Figure]
    set columns {}
    set misses {}
    foreach entry $entries {
        set corner [dict get $entry corner]
        lappend heading "$corner at [format %.1f [dict get $entry supply]] V"
        set figures [statistics $entry $predicted $expected]
        lappend columns [list \
            "[dict get $figures count] (1 to [dict get $figures count])" \
            [format "%.2f ± %.2f" [dict get $figures sigma] [dict get $figures sigma_error]] \
            [format "%.3f ± %.3f" [dict get $figures ratio] [dict get $figures ratio_error]] \
            "[signed %.2f [dict get $figures mean]] ± [format %.2f [dict get $figures mean_error]]" \
            [format "%.2f ± %.2f" [dict get $figures pair_sigma] [dict get $figures pair_error]] \
            [format "%.3f ± %.3f" [dict get $figures pair_ratio] [dict get $figures pair_ratio_error]] \
            [signed %.2f [dict get $figures worst]] \
            [dict get $figures worst_sample] \
            "[monte_carlo::duration [dict get $entry run seconds]] on [dict get $entry run cores] cores"]
        lappend misses {*}[misses $corner $figures $bounds]
    }
    lappend lines [sheet::row $heading] [sheet::rule [llength $heading]]
    set index 0
    foreach words [list Samples "Offset σ ($unit)" "Offset σ / prediction" "Offset mean ($unit)" \
            "Input pair drawn σ ($unit)" "Drawn σ / expected" "Largest offset ($unit)" "Sample of the largest offset" "Run time"] {
        lappend lines [sheet::row [list $words {*}[lmap column $columns {lindex $column $index}]]]
        incr index
    }

    lappend lines ""
    if {[llength $misses] == 0} {
        lappend lines "Every corner meets the row offset_sigma and the goal [dict get $bounds goal]."
    } else {
        lappend lines {*}$misses
    }
    sheet::write_file $out "[join $lines \n]\n"
    return $misses
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2 || [string match -* [lindex $argv 0]]} {
        puts stderr "usage: strongarm_mc.tcl MC_FOLDER OUT.md"
        exit 1
    }
    if {[catch {strongarm_mc::write {*}$argv} misses]} {
        puts stderr $misses
        exit 1
    }
    if {[llength $misses]} {
        puts stderr "strongarm_mc: [join $misses { }]"
        exit 1
    }
}
