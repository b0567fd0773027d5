namespace eval mc500 {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
}
source [file join $mc500::root benches flash3 bench_files.tcl]
source [file join $mc500::root tools views svg.tcl]
source [file join $mc500::root tools views sheet.tcl]
source [file join $mc500::root tools views config.tcl]
source [file join $mc500::root tools views monte_carlo.tcl]
source [file join $mc500::root tools fit_table mismatch_table.tcl]
lappend auto_path [file join $mc500::root tools tiqsize]
package require tiqsize

namespace eval mc500 {
    namespace import ::sheet::nice ::sheet::write_file

    variable config_file signoff/flash3.toml
    variable limits_file signoff/flash3.limits.toml
    variable tiq_limits_file signoff/tiq.limits.toml
    variable fingers_file blocks/flash3/fingers.csv
    variable counts {missing_codes code_reversals dnl_worst_step}

    # figure, report label, and the spec row or goal figure that holds its limit
    variable rows {
        missing_codes {{1, missing codes} spec missing_codes}
        code_reversals {{1, reversals} spec code_reversals}
        dnl_lsb {{2, DNL} spec dnl_mismatch}
        inl_lsb {{3, INL} spec inl}
        span_v {{4, span} spec span}
        window_mv {{goal, window} goal spec.window_mismatch}
    }

    # row 2 asks this share of the samples, in percent; the limits file gives it only in words
    variable dnl_yield 90

    # a predicted and a measured sigma agree when their ratio lies within this of 1
    variable agreement 0.30

    # the histogram axis stops at this multiple of the DNL limit, and larger values fall in its last bin
    variable histogram_reach 2.0

    variable outputs {markdown flash3_mc500.md histogram flash3_mc500_dnl.svg}
}

proc mc500::fail {message} {
    error "mc500: $message"
}

proc mc500::read_text {path} {
    bench_files::read_text mc500 $path
}

# array tables ([[spec]], [[goal]], ...) of a signoff configuration and of the files that it
# includes, paths from the project's root; each is a dict of kind, path, line and its keys
proc mc500::read_config {path} {
    variable root
    lmap table [config::tables mc500 $root $path] {
        dict merge [dict remove $table keys] [dict get $table keys]
    }
}

# one bound of a table, as {sense bar}
proc mc500::bound {table} {
    set where "[dict get $table path] line [dict get $table line]"
    set bounds {}
    foreach {key sense} {max most min least} {
        if {[dict exists $table $key]} {
            set bar [dict get $table $key]
            if {![bench_files::is_number $bar]} {
                fail "$where: $key = $bar is not a number"
            }
            lappend bounds $sense $bar
        }
    }
    if {[llength $bounds] != 2} {
        fail "$where has [expr {[llength $bounds] / 2}] bounds, not one max or min"
    }
    return $bounds
}

proc mc500::find_table {tables kind key value} {
    variable config_file
    set found [lmap table $tables {
        expr {[dict get $table kind] eq $kind && [dict exists $table $key] && [dict get $table $key] eq $value ? $table : [continue]}
    }]
    if {[llength $found] != 1} {
        fail "$config_file and its includes hold [llength $found] \[\[$kind\]\] tables with $key = \"$value\", not one"
    }
    lindex $found 0
}

# limit of every report row: figure -> {label sense bar unit}
proc mc500::read_limits {} {
    variable config_file
    variable rows
    set tables [read_config $config_file]
    set limits [dict create]
    dict for {figure entry} $rows {
        lassign $entry label kind name
        if {$kind eq "goal"} {
            set goal [find_table $tables goal figure $name]
            lassign [bound $goal] sense bar
            set row [find_table $tables spec name [lindex [split $name .] end]]
        } else {
            set row [find_table $tables spec name $name]
            lassign [bound $row] sense bar
        }
        set where "[dict get $row path] line [dict get $row line]"
        if {[dict get $row figure] ne "ramp.$figure"} {
            fail "$where: row [dict get $row name] reads [dict get $row figure], not ramp.$figure"
        }
        if {[dict exists $row at]} {
            fail "$where: row [dict get $row name] is taken at [dict get $row at], not at the corner supply"
        }
        set unit [expr {[dict exists $row unit] ? [dict get $row unit] : ""}]
        dict set limits $figure [list $label $sense $bar $unit]
    }
    return $limits
}

# figures of one sample; a transition may be missing only where a note gives the reason
proc mc500::read_post {path} {
    variable counts
    variable rows
    set post [bench_files::read_log mc500 $path $counts]
    foreach figure [dict keys $rows] {
        if {![dict exists $post figures $figure]} {
            fail "$path has no $figure"
        }
    }
    foreach k {1 2 3 4 5 6 7} {
        if {![dict exists $post figures t${k}_v] && [llength [dict get $post notes]] == 0} {
            fail "$path has no t${k}_v and no note that explains it"
        }
    }
    return $post
}

# the sample runs of one corner folder in number order, which must run from 1 without a gap
proc mc500::read_samples {corners folder corner} {
    set found [monte_carlo::sample_runs mc500 [file join $folder spec ramp] $corner [dict get $corners $corner vdd]]
    set samples {}
    dict for {number run} [dict get $found runs] {
        set path [file join $run post.log]
        lappend samples [dict merge [read_post $path] [dict create number $number path $path]]
    }
    dict create supply [dict get $found supply] samples $samples
}

proc mc500::passes {sense bar value} {
    expr {$sense eq "most" ? $value <= $bar : $value >= $bar}
}

# a share in percent to one decimal, and whether it reaches the given percent
proc mc500::percent {count total} {
    format %.1f [expr {100.0 * $count / $total}]
}

proc mc500::reaches {count total share} {
    expr {100 * $count >= $share * $total}
}

# samples within each limit, and within all of them
proc mc500::yields {samples limits} {
    set result [dict create]
    set all 0
    foreach sample $samples {
        set good 1
        dict for {figure limit} $limits {
            lassign $limit label sense bar
            set pass [passes $sense $bar [dict get $sample figures $figure]]
            dict incr result $figure $pass
            set good [expr {$good && $pass}]
        }
        incr all $good
    }
    dict set result all $all
    return $result
}

# mean (V) and sigma (mV) of each transition over the samples that have it
proc mc500::transitions {samples} {
    set result [dict create]
    foreach k {1 2 3 4 5 6 7} {
        set values {}
        foreach sample $samples {
            if {[dict exists $sample figures t${k}_v]} {
                lappend values [dict get $sample figures t${k}_v]
            }
        }
        if {[llength $values] < 2} {
            fail "T$k is given by [llength $values] samples, too few for a sigma"
        }
        dict set result $k [list [monte_carlo::mean $values] [expr {1000.0 * [mismatch_table::sigma $values]}] [llength $values]]
    }
    return $result
}

# the square-law threshold moves by x/(1+x) of a Vtn shift and 1/(1+x) of a Vtp shift, with
# x = sqrt(r Nn/Np); one finger is 1 um2, so sigma(Vt) = A/sqrt(N)
proc mc500::predict {r an ap np nn} {
    set x [expr {sqrt($r * $nn / double($np))}]
    expr {sqrt(($x / (1 + $x)) ** 2 * $an ** 2 / $nn + (1 / (1 + $x)) ** 2 * $ap ** 2 / $np)}
}

# (x/(1+x))^2 / Nn equals r / ((1+x)^2 Np), so every threshold spreads with r An^2 + Ap^2 alone
# and the fit inverters cannot tell An from Ap. The least-squares fit of sigma squared gives
# sqrt(r An^2 + Ap^2) in mV um; points are {np nn sigma_mv}.
proc mc500::pelgrom_fit {r points} {
    set weights 0.0
    set products 0.0
    foreach point $points {
        lassign $point np nn sigma
        set weight [expr {1.0 / ((1 + sqrt($r * $nn / double($np))) ** 2 * $np)}]
        set weights [expr {$weights + $weight ** 2}]
        set products [expr {$products + $weight * $sigma ** 2}]
    }
    if {$products <= 0} {
        fail "the fit inverters have no threshold spread"
    }
    expr {sqrt($products / $weights)}
}

# An and Ap of one combined coefficient when the two are taken equal
proc mc500::equal_split {r combined} {
    expr {$combined / sqrt($r + 1)}
}

proc mc500::outside {ratio} {
    variable agreement
    expr {abs($ratio - 1.0) > $agreement}
}

# mean threshold and sigma of each fit inverter, the tt fit of their means, An and Ap, and
# the prediction of every comparator against the Monte Carlo sigma of its transition
proc mc500::prediction {folder transitions count} {
    variable root
    variable tiq_limits_file
    variable fingers_file
    set names [lmap pair $tiqsize::fit_pairs {string cat vm_ [join $pair _]}]
    set runs [mismatch_table::read_run $folder $names]
    set inverters {}
    foreach pair $tiqsize::fit_pairs name $names {
        set values [dict values [dict get $runs $name]]
        lappend inverters [list {*}$pair [monte_carlo::mean $values] [expr {1000.0 * [mismatch_table::sigma $values]}]]
    }
    set samples [llength [dict values [dict get $runs [lindex $names 0]]]]

    set corners [monte_carlo::read_corners $tiq_limits_file]
    if {![dict exists $corners tt]} {
        fail "$tiq_limits_file has no tt corner"
    }
    set vdd [dict get $corners tt vdd]
    set fit [tiqsize::fit tt $vdd [lmap row $inverters {lrange $row 0 2}]]
    set r [dict get $fit r]
    set combined [pelgrom_fit $r [lmap row $inverters {list {*}[lrange $row 0 1] [lindex $row 3]}]]
    set an [equal_split $r $combined]
    set ap $an

    set fitted [lmap row $inverters {
        lassign $row np nn vm sigma
        list $np $nn $sigma [predict $r $an $ap $np $nn]
    }]
    set comparators {}
    foreach row [tiqsize::read_fingers [file join $root $fingers_file]] {
        set k [dict get $row index]
        if {![dict exists $transitions $k]} {
            fail "$fingers_file lists comparator $k, which has no transition"
        }
        set np [dict get $row np]
        set nn [dict get $row nn]
        set predicted [predict $r $an $ap $np $nn]
        set measured [lindex [dict get $transitions $k] 1]
        lappend comparators [list $k $np $nn $predicted $measured [expr {$measured / $predicted}]]
    }
    if {[llength $comparators] != 7} {
        fail "$fingers_file lists [llength $comparators] comparators, not 7"
    }
    dict create folder $folder samples $samples fit $fit combined $combined an $an inverters $fitted comparators $comparators mc_samples $count
}

proc mc500::limit_text {limit} {
    lassign $limit label sense bar unit
    string trim "at $sense $bar $unit"
}

# one number format for each figure
proc mc500::pattern {figure} {
    dict get {missing_codes %d code_reversals %d dnl_lsb %.3f inl_lsb %.3f span_v %.3f window_mv %.3f} $figure
}

proc mc500::corner_section {entry limits} {
    variable dnl_yield
    dict with entry {}
    set count [llength $samples]
    set yields [yields $samples $limits]
    set lines [list "## $corner at [format %.1f $supply] V" "" \
        "The run took [monte_carlo::duration [dict get $run seconds]] on [dict get $run cores] cores ($count samples, numbered 1 to $count)." "" \
        "| Row | Limit | Samples within | Yield (%) |" [sheet::rule 4]]
    dict for {figure limit} $limits {
        lappend lines [sheet::row [list [lindex $limit 0] [limit_text $limit] [dict get $yields $figure] [percent [dict get $yields $figure] $count]]]
    }
    lappend lines [sheet::row [list "all rows" "" [dict get $yields all] [percent [dict get $yields all] $count]]]

    set passing [dict get $yields dnl_lsb]
    set verdict [expr {[reaches $passing $count $dnl_yield] ? "met" : "not met"}]
    lappend lines "" "Row 2 asks that $dnl_yield% of the samples meet it. $passing of $count samples ([percent $passing $count]%) do, so row 2 is $verdict at $corner."

    lappend lines "" "| Figure | Worst | Sample |" [sheet::rule 3]
    foreach {words figure sense} {
        {Largest DNL (LSB)} dnl_lsb 1
        {Largest INL (LSB)} inl_lsb 1
        {Widest window (mV)} window_mv 1
        {Least span (V)} span_v -1
    } {
        lassign [monte_carlo::worst $samples $figure $sense] value number
        lappend lines [sheet::row [list $words [format [pattern $figure] $value] $number]]
    }

    set spread [transitions $samples]
    lappend lines "" "| Transition | Samples | Mean (V) | \u03c3 (mV) |" [sheet::rule 4]
    dict for {k values} $spread {
        lassign $values mean sigma given
        lappend lines [sheet::row [list T$k $given [format %.4f $mean] [format %.2f $sigma]]]
    }
    foreach sample $samples {
        foreach note [dict get $sample notes] {
            lappend lines "" "Note for sample [dict get $sample number]: $note."
        }
    }
    return $lines
}

proc mc500::prediction_section {prediction} {
    variable agreement
    dict with prediction {}
    set share [expr {round(100 * $agreement)}]
    set lines [list "## Threshold spread against the fit inverters" "" \
        "The prediction is made at tt only. Each comparator switches at the threshold of its quantizer, because its balancing stage has the same sizing, so σ(T_k) is predicted as σ(Vm) of an inverter with the quantizer's finger counts (Np, Nn). The square-law model takes only the threshold-voltage mismatch of each side:" \
        "" \
        "    σ(Vm)² = (x/(1+x))² · An²/Nn + (1/(1+x))² · Ap²/Np,  x = sqrt(r · Nn/Np)" \
        "" \
        [format "One finger is 1 µm². r is the n-to-p strength ratio of one finger from the sizing tool's fit at tt to the mean thresholds of the nine extracted fit inverters (Vtn = %.4f V, Vtp = %.4f V, r = %.4f, worst residual %.2f mV)." \
            [dict get $fit vtn] [dict get $fit vtp] [dict get $fit r] [dict get $fit residual_mv]] \
        "" \
        "Because x² = r · Nn/Np, the first term equals r · An²/((1+x)² · Np), so every σ(Vm)² is (r · An² + Ap²)/((1+x)² · Np). The thresholds therefore fix only r · An² + Ap², and An and Ap cannot be fitted apart. The same holds for every comparator, so the prediction does not depend on how the sum is divided." \
        "" \
        [format "A least-squares fit to the σ² of the fit inverters over the %d samples in `%s` gives sqrt(r · An² + Ap²) = %.2f mV·µm. With An = Ap, both are %.2f mV·µm. An can be at most %.2f mV·µm (with Ap = 0) and Ap at most %.2f mV·µm (with An = 0)." \
            $samples $folder $combined $an [expr {$combined / sqrt([dict get $fit r])}] $combined] \
        "" \
        "| Np:Nn | Measured σ(Vm) (mV) | Model σ(Vm) (mV) | Model / measured |" [sheet::rule 4]]
    foreach row $inverters {
        lassign $row np nn measured model
        lappend lines [sheet::row [list $np:$nn [format %.2f $measured] [format %.2f $model] [format %.2f [expr {$model / $measured}]]]]
    }

    lappend lines "" [format "A sigma over %d samples carries a relative standard error of about %.0f%%, and over %d samples about %.0f%%. A comparator agrees when its Monte Carlo σ(T_k) lies within %d%% of the prediction." \
            $samples [expr {100 * [monte_carlo::sigma_error $samples]}] $mc_samples [expr {100 * [monte_carlo::sigma_error $mc_samples]}] $share] \
        "" "| Comparator | Np:Nn | Predicted σ (mV) | Monte Carlo σ(T_k) (mV) | Monte Carlo / predicted | Within $share% |" [sheet::rule 6]
    set missed {}
    foreach row $comparators {
        lassign $row k np nn predicted measured ratio
        set within [expr {[outside $ratio] ? "no" : "yes"}]
        if {$within eq "no"} {
            lappend missed $row
        }
        lappend lines [sheet::row [list $k $np:$nn [format %.2f $predicted] [format %.2f $measured] [format %.2f $ratio] $within]]
    }
    lappend lines "" {*}[explanation $missed $inverters $share $samples]
    return $lines
}

# each comparator outside the agreement, set against the model's own error at the fit
# inverter nearest its ratio; an error in the same direction beyond the sampling error of the
# fit inverters is taken to account for part of the gap
proc mc500::explanation {missed inverters share samples} {
    if {[llength $missed] == 0} {
        return [list "Every comparator agrees within $share%."]
    }
    set names [join [lmap row $missed {lindex $row 0}] {, }]
    set lines [list "Outside $share%: comparator[expr {[llength $missed] > 1 ? "s" : ""}] $names." ""]
    foreach row $missed {
        lassign $row k np nn predicted measured ratio
        set nearest ""
        foreach inverter $inverters {
            set distance [expr {abs(log(double([lindex $inverter 1]) / [lindex $inverter 0]) - log(double($nn) / $np))}]
            if {$nearest eq "" || $distance < $best} {
                set nearest $inverter
                set best $distance
            }
        }
        lassign $nearest fit_np fit_nn fit_measured fit_model
        set error [expr {$fit_measured / $fit_model}]
        if {($ratio - 1) * ($error - 1) > 0 && abs($error - 1) > [monte_carlo::sigma_error $samples]} {
            set cause "The model errs in the same direction there, so its square-law fit accounts for part of the gap."
        } else {
            set cause "The model does not err that way there, so the gap is not the model's fit at this ratio but lies with the comparator in the converter."
        }
        lappend lines [format "- Comparator %d (%d:%d) spreads %.2f times its prediction. The nearest fit inverter (%d:%d) measures %.2f mV against the model's %.2f mV (%.2f times). %s" \
            $k $np $nn $ratio $fit_np $fit_nn $fit_measured $fit_model $error $cause]
    }
    return $lines
}

# stepped outlines of the DNL counts of every corner, with the limit as a vertical line
proc mc500::histogram {entries limit comment} {
    variable histogram_reach
    lassign $limit label sense bar
    set largest 0.0
    foreach entry $entries {
        foreach sample [dict get $entry samples] {
            set largest [expr {max($largest, [dict get $sample figures dnl_lsb])}]
        }
    }
    set top [expr {min(max($bar, $largest), $histogram_reach * $bar) * 1.1}]
    set step [nice [expr {$top / 5}]]
    set high [expr {ceil($top / $step - 1e-9) * $step}]
    set width [expr {$step / 10}]
    set bins [expr {round($high / $width)}]

    set styles [list #1f5fbf {} #000000 {6 3}]
    set series {}
    set peak 1
    set over 0
    set index 0
    foreach entry $entries {
        set tally [lrepeat $bins 0]
        foreach sample [dict get $entry samples] {
            set value [dict get $sample figures dnl_lsb]
            if {$value > $high} {
                incr over
            }
            set bin [expr {min($bins - 1, max(0, int(ceil($value / $width - 1e-9)) - 1))}]
            lset tally $bin [expr {[lindex $tally $bin] + 1}]
        }
        set points [list 0 0]
        for {set bin 0} {$bin < $bins} {incr bin} {
            set count [lindex $tally $bin]
            lappend points [expr {$bin * $width}] $count [expr {($bin + 1) * $width}] $count
            set peak [expr {max($peak, $count)}]
        }
        lappend points $high 0
        lappend series [dict create label "[dict get $entry corner], [llength [dict get $entry samples]] samples" \
            colour [lindex $styles [expr {2 * ($index % 2)}]] dash [lindex $styles [expr {2 * ($index % 2) + 1}]] \
            markers 0 points $points]
        incr index
    }
    set count_step [expr {max(1, [nice [expr {$peak / 5.0}]])}]
    set count_high [expr {ceil(1.1 * $peak / $count_step) * $count_step}]
    lappend series [dict create label "limit $bar LSB" colour #c62828 dash {2 3} markers 0 points [list $bar 0 $bar $count_high]]
    set chart [dict create \
        title "flash3 DNL over the mismatch samples" comment $comment \
        x [dict create min 0 max $high step $step label "DNL (LSB)"] \
        y [dict create min 0 max $count_high step $count_step label "Samples per [format %g $width] LSB"] \
        series $series]
    dict create chart $chart width $width high $high over $over
}

proc mc500::write {folder mismatch out} {
    variable limits_file
    variable outputs
    set corners [monte_carlo::read_corners $limits_file]
    set limits [read_limits]
    set entries [monte_carlo::corner_folders mc500 $folder $corners [list mc500::read_samples $corners]]
    set tt [lindex $entries [lsearch -exact [lmap entry $entries {dict get $entry corner}] tt]]
    set tt_samples [dict get $tt samples]
    set prediction [prediction $mismatch [transitions $tt_samples] [llength $tt_samples]]

    set lines [monte_carlo::header_lines tools/views/mc500.tcl $entries]
    lappend lines "" "# flash3 Monte Carlo" "" \
        "The `ramp` bench was run on the extracted layout of `flash3` in every mismatch sample below. Each sample draws the mismatch of every transistor with its own fixed seed. The limits are those of the specification rows at the corner supply, and the window is held to its goal. σ is the sample standard deviation (n - 1)." ""
    foreach entry $entries {
        lappend lines {*}[corner_section $entry $limits] ""
    }

    set commits [lsort -unique [lmap entry $entries {dict get $entry run commit}]]
    set comment "generated by tools/views/mc500.tcl from the mismatch runs at commit [join $commits { and }]"
    set histogram [histogram $entries [dict get $limits dnl_lsb] $comment]
    set histogram_lines [list "## DNL histogram" "" \
        [format "The bins are %g LSB wide and each includes its upper edge, so a sample at the limit falls left of its line." [dict get $histogram width]]]
    if {[dict get $histogram over]} {
        set over [dict get $histogram over]
        lappend histogram_lines [format "%d %s above %g LSB %s counted in the last bin." $over \
            [expr {$over > 1 ? "samples" : "sample"}] [dict get $histogram high] [expr {$over > 1 ? "are" : "is"}]]
    }
    lappend histogram_lines "" "!\[flash3 DNL over the mismatch samples\]([dict get $outputs histogram])"
    lappend lines {*}$histogram_lines ""
    lappend lines {*}[prediction_section $prediction] ""

    file mkdir $out
    sheet::write_file [file join $out [dict get $outputs markdown]] [join $lines \n]
    sheet::write_file [file join $out [dict get $outputs histogram]] [svg::chart [dict get $histogram chart]]
    lmap {key name} $outputs {file join $out $name}
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 3 || [string match -* [lindex $argv 0]]} {
        puts stderr "usage: mc500.tcl MC_FOLDER MISMATCH_FOLDER OUT_DIR"
        exit 1
    }
    if {[catch {mc500::write {*}$argv} message]} {
        puts stderr $message
        exit 1
    }
}
