namespace eval strongarm_datasheet {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
}
source [file join $strongarm_datasheet::root tools views sheet.tcl]
source [file join $strongarm_datasheet::root tools views svg.tcl]
source [file join $strongarm_datasheet::root tools views config.tcl]

namespace eval strongarm_datasheet {
    namespace import ::sheet::*

    variable limits_file signoff/strongarm.limits.toml
    variable config_file signoff/strongarm.toml
    variable netlist_file blocks/strongarm/strongarm.spice
    variable offset_deck benches/strongarm/offset.sp
    variable decide_deck benches/strongarm/decide.sp

    variable ports {
        VDD {supply {positive supply, 3.3 V nominal}}
        VSS {supply {ground and substrate}}
        CLK {input {clock, high to evaluate and low to reset}}
        INP {input {positive input}}
        INN {input {negative input}}
        OUTP {output {high when INP is above INN, low during reset}}
        OUTN {output {high when INN is above INP, low during reset}}
    }

    variable views {
        {SPICE netlist} blocks/strongarm/strongarm.spice
        {Layout (GDS)} build/strongarm/strongarm.gds
        LEF blocks/strongarm/strongarm.lef
        Symbol blocks/strongarm/strongarm.sym
        {Verilog model} blocks/strongarm/strongarm.v
    }

    variable extractions {c {capacitance-only extraction} rc {RC extraction}}

    # width of a histogram bin in mV
    variable bin 2.5

    variable outputs {markdown strongarm_datasheet.md histogram strongarm_offset.svg}
}

proc strongarm_datasheet::fail {message} {
    error "strongarm_datasheet: $message"
}

proc strongarm_datasheet::read_text {path} {
    bench_files::read_text strongarm_datasheet $path
}

# signoff's table, whose every status is met or missed and marks a stretch row
proc strongarm_datasheet::read_table {path} {
    set table [sheet::read_table strongarm_datasheet $path]
    foreach entry $table {
        if {![regexp {^(met|missed)( \(stretch\))?$} [dict get $entry status]]} {
            fail "$path line [dict get $entry line]: row '[dict get $entry row]' has the status '[dict get $entry status]', not met or missed"
        }
    }
    return $table
}

# signoff's values as row -> where -> value, with the area row if there is one
proc strongarm_datasheet::read_values {path} {
    set values [dict create]
    set area {}
    foreach entry [sheet::read_values strongarm_datasheet $path] {
        dict with entry {}
        if {[dict exists $values $row $where]} {
            fail "$path line $line: a second $row value at $where"
        }
        dict set values $row $where $value
        if {$row eq "area"} {
            set area [dict create value $value unit $unit where $where]
        }
    }
    dict create values $values area $area
}

proc strongarm_datasheet::read_ports {path} {
    variable ports
    sheet::read_ports strongarm_datasheet $path strongarm $ports
}

# words for the extraction that the configuration asks of the cell
proc strongarm_datasheet::read_extraction {path} {
    variable root
    variable extractions
    set cells [lmap table [config::tables strongarm_datasheet $root $path] {
        expr {[dict get $table kind] eq "cell" && [dict exists $table keys name] && [dict get $table keys name] eq "strongarm" ? $table : [continue]}
    }]
    if {[llength $cells] != 1} {
        fail "$path holds [llength $cells] \[\[cell\]\] tables named strongarm, not one"
    }
    set keys [dict get [lindex $cells 0] keys]
    set parasitics [expr {[dict exists $keys parasitics] ? [dict get $keys parasitics] : "c"}]
    if {![dict exists $extractions $parasitics]} {
        fail "$path: the strongarm cell has parasitics = \"$parasitics\", not c or rc"
    }
    dict get $extractions $parasitics
}

# a SPICE number with its scale suffix
proc strongarm_datasheet::spice_number {path text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?$} $text -> number suffix]} {
        fail "$path: '$text' is not a SPICE number"
    }
    set scale [expr {$suffix eq "" ? 1.0 : [dict get $scales [string tolower $suffix]]}]
    expr {$number * $scale}
}

# the one value of a setting of a deck
proc strongarm_datasheet::deck_value {path text name pattern} {
    set values [lmap {whole value} [regexp -all -line -inline -nocase $pattern $text] {set value}]
    if {[llength $values] == 0} {
        fail "$path has no $name"
    }
    if {[llength $values] != 1} {
        fail "$path gives $name [llength $values] times"
    }
    spice_number $path [lindex $values 0]
}

# the common mode and output load of a bench deck
proc strongarm_datasheet::read_bench {path} {
    set text [read_text $path]
    set bench [dict create cm [deck_value $path $text "common mode" {^\.param\s+cm\s*=\s*(\S+)\s*$}]]
    set loads [lmap output {OUTP OUTN} {
        deck_value $path $text "load on $output" "^c\\w*\\s+$output\\s+0\\s+(\\S+)\\s*\$"
    }]
    if {[lindex $loads 0] != [lindex $loads 1]} {
        fail "$path loads OUTP and OUTN unequally"
    }
    dict set bench load [lindex $loads 0]
    return $bench
}

# the clocking, inputs and reading of the decisions of the decide deck. The first pass runs
# the first count of clocks at dv, and the second the other count at the small input.
proc strongarm_datasheet::read_decide {path} {
    set text [read_text $path]
    set decide [read_bench $path]
    dict set decide dv [deck_value $path $text "input difference" {^\.param\s+dv\s*=\s*(\S+)\s*$}]
    dict set decide small [deck_value $path $text "small input" {^\s*let\s+slow\s*=\s*(\S+)\s*$}]
    dict set decide full [deck_value $path $text "full-swing share" {^\s*let\s+full\s*=\s*(\S+)\s*\*\s*@vdd\[dc\]\s*$}]
    dict set decide before [deck_value $path $text "read time" {^\s*let\s+before\s*=\s*(\S+)\s*$}]
    set counts [regexp -all -line -inline {^\s*let\s+clocks\s*=\s*(\S+)\s*$} $text]
    if {[llength $counts] != 4 || ![string is digit -strict [lindex $counts 1]] || ![string is digit -strict [lindex $counts 3]]} {
        fail "$path does not set a whole clock count once for each pass"
    }
    dict set decide clocks [scan [lindex $counts 1] %d]
    dict set decide small_clocks [scan [lindex $counts 3] %d]
    if {![regexp -line -nocase {^v\w*\s+CLK\s+0\s+pulse\(([^)]*)\)\s*$} $text -> fields]} {
        fail "$path has no pulse on CLK"
    }
    set fields [regexp -all -inline {\S+} $fields]
    if {[llength $fields] != 7} {
        fail "$path: the CLK pulse has [llength $fields] fields, not 7"
    }
    dict set decide period [spice_number $path [lindex $fields 6]]
    return $decide
}

# the benches' common mode and load, which every bench must share
proc strongarm_datasheet::read_decks {} {
    variable root
    variable offset_deck
    variable decide_deck
    set offset [read_bench [file join $root $offset_deck]]
    set decide [read_decide [file join $root $decide_deck]]
    foreach key {cm load} {
        if {[dict get $offset $key] != [dict get $decide $key]} {
            fail "$offset_deck and $decide_deck differ in $key"
        }
    }
    return $decide
}

# figure lines of every run of a bench as run -> figure -> list of {value line}; samples
# are runs tt_sample_N
proc strongarm_datasheet::read_figures {path corners samples} {
    set lines [split [string trimright [read_text $path]] \n]
    if {[csv::split [lindex $lines 0]] ne {run figure value}} {
        fail "$path line 1 is not the header 'run,figure,value': [lindex $lines 0]"
    }
    set runs [dict create]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [csv::split $line]
        if {[llength $fields] != 3} {
            fail "$path line $number has [llength $fields] fields, not 3: $line"
        }
        lassign $fields run name value
        if {![dict exists $corners $run] && !($samples && [regexp {^tt_sample_[1-9][0-9]*$} $run])} {
            fail "$path line $number: run $run is not a corner of the limits[expr {$samples ? " or a sample at tt" : ""}]"
        }
        if {![bench_files::is_number $value]} {
            fail "$path line $number: the $name of $run is '$value', not a number"
        }
        dict lappend runs $run [list $name [scan $value %g] $number]
    }
    if {[dict size $runs] == 0} {
        fail "$path holds no figure"
    }
    dict map {run entries} $runs {
        set figures [dict create]
        foreach entry $entries {
            lassign $entry name value number
            dict lappend figures $name [list $value $number]
        }
        set figures
    }
}

# one figure of a run, which the run must print exactly once
proc strongarm_datasheet::figure {bench run name} {
    set path [dict get $bench path]
    if {![dict exists $bench runs $run]} {
        fail "$path has no run $run"
    }
    if {![dict exists $bench runs $run $name]} {
        fail "$path has no $name for run $run"
    }
    set entries [dict get $bench runs $run $name]
    if {[llength $entries] != 1} {
        fail "$path gives $name [llength $entries] times for run $run, on lines [join [lmap entry $entries {lindex $entry 1}] {, }]"
    }
    lindex $entries 0 0
}

proc strongarm_datasheet::count {bench run name} {
    set value [figure $bench $run $name]
    if {$value < 0 || $value != round($value)} {
        fail "[dict get $bench path]: the $name of $run is $value, not a whole count"
    }
    expr {int(round($value))}
}

# sample numbers of the runs at tt, which must run from 1 without a gap
proc strongarm_datasheet::sample_numbers {bench} {
    set numbers [lsort -integer [lmap run [dict keys [dict get $bench runs]] {
        expr {[regexp {^tt_sample_([0-9]+)$} $run -> number] ? $number : [continue]}
    }]]
    if {[llength $numbers] < 2} {
        fail "[dict get $bench path] holds [llength $numbers] of the 2 or more samples at tt that a sigma needs"
    }
    set expected 1
    foreach number $numbers {
        if {$number != $expected} {
            fail "[dict get $bench path] has no run tt_sample_$expected"
        }
        incr expected
    }
    return $numbers
}

# the least and the greatest of value pairs {label value}, the earlier label on a tie
proc strongarm_datasheet::extremes {pairs} {
    lassign [lindex $pairs 0] least least_value
    set greatest $least
    set greatest_value $least_value
    foreach pair [lrange $pairs 1 end] {
        lassign $pair label value
        if {$value < $least_value} {
            set least $label
            set least_value $value
        }
        if {$value > $greatest_value} {
            set greatest $label
            set greatest_value $value
        }
    }
    list $least $least_value $greatest $greatest_value
}

# offset spread of the samples at tt, checked against the sigma that signoff reported
proc strongarm_datasheet::offset_samples {offset values values_path} {
    set numbers [sample_numbers $offset]
    set pairs [lmap number $numbers {list $number [figure $offset tt_sample_$number offset_mv]}]
    lassign [spread [lmap pair $pairs {lindex $pair 1}]] mean sigma
    set reported {}
    if {[dict exists $values offset_sigma]} {
        dict for {where value} [dict get $values offset_sigma] {
            if {[string match tt* $where]} {
                lappend reported $value
            }
        }
    }
    if {[llength $reported] != 1} {
        fail "$values_path holds [llength $reported] offset_sigma values at tt, not one"
    }
    if {abs($sigma - [lindex $reported 0]) > 1e-9 * abs($sigma)} {
        fail "[dict get $offset path]: the sigma of its [llength $numbers] samples at tt is $sigma mV, but $values_path gives [lindex $reported 0] mV"
    }
    lassign [extremes $pairs] least least_value greatest greatest_value
    dict create count [llength $numbers] values [lmap pair $pairs {lindex $pair 1}] mean $mean sigma $sigma \
        least $least least_value $least_value greatest $greatest greatest_value $greatest_value
}

proc strongarm_datasheet::read_prediction {path} {
    set figures [dict get [bench_files::read_log strongarm_datasheet $path {}] figures]
    if {![dict exists $figures predicted_mv]} {
        fail "$path has no predicted_mv"
    }
    set predicted [dict get $figures predicted_mv]
    if {$predicted <= 0} {
        fail "$path: predicted_mv is $predicted, not positive"
    }
    return $predicted
}

proc strongarm_datasheet::load {snapshot} {
    variable root
    variable limits_file
    variable config_file
    variable netlist_file
    if {![file isdirectory $snapshot]} {
        fail "$snapshot is not a folder"
    }
    set corners [sheet::read_corners strongarm_datasheet [file join $root $limits_file]]
    set data [dict create corners $corners]
    dict set data run [sheet::read_run strongarm_datasheet [file join $snapshot run.txt] {commit date command}]
    dict set data table [read_table [file join $snapshot table.md]]
    set values_path [file join $snapshot values.csv]
    set values [read_values $values_path]
    dict set data area [dict get $values area]
    dict set data ports [read_ports [file join $root $netlist_file]]
    dict set data extraction [read_extraction $config_file]
    dict set data decks [read_decks]
    foreach bench {offset decide} {
        set path [file join $snapshot $bench figures.csv]
        dict set data $bench [dict create path $path runs [read_figures $path $corners [expr {$bench eq "offset"}]]]
    }
    dict set data samples [offset_samples [dict get $data offset] [dict get $values values] $values_path]
    dict set data predicted [read_prediction [file join $snapshot offset tt post.txt]]
    return $data
}

proc strongarm_datasheet::millivolts {value} {
    format %g [expr {$value * 1e3}]
}

proc strongarm_datasheet::description {data} {
    dict with data run {}
    list \
        "`strongarm` is a clocked StrongARM latch comparator on the SKY130 3.3 V devices (`nfet_g5v0d10v5` and `pfet_g5v0d10v5`). While CLK is low the latch is held in reset and both outputs are low. On the rising edge of CLK the input pair discharges its drains at rates set by the difference of INP and INN, the cross-coupled pairs regenerate, and OUTP goes high when INP is above INN, or OUTN when INN is above INP. The decision holds until CLK falls." \
        "" \
        "Every figure below is from `$command` at commit [string range $commit 0 6] ($date), simulated on the [dict get $data extraction] of the layout."
}

proc strongarm_datasheet::ports_section {data} {
    variable ports
    sheet::ports_section $ports [dict get $data ports] {Direction Description}
}

proc strongarm_datasheet::conditions {data} {
    set corners [dict get $data corners]
    set decks [dict get $data decks]
    set load [format %g [expr {[dict get $decks load] * 1e15}]]
    list "## Operating conditions" "" \
        "The latch is specified from [sheet::supply_range $corners] and from [sheet::temperature_range $corners], and it is signed off at the corners below. The inputs are driven about a common mode of [format %g [dict get $decks cm]] V, and each output is loaded with $load fF." \
        "" {*}[sheet::corner_table $corners]
}

proc strongarm_datasheet::offset_section {data} {
    variable outputs
    variable bin
    set offset [dict get $data offset]
    set samples [dict get $data samples]
    set predicted [dict get $data predicted]
    set lines [list "## Offset" "" \
        "The offset is the differential input INP - INN at which the decision changes sign, found by bisection in the `offset` bench." \
        "" "### Without mismatch" "" "| Corner | Offset (mV) |" [rule 2]]
    foreach corner [dict keys [dict get $data corners]] {
        lappend lines [row [list $corner [format %.3f [figure $offset $corner offset_mv]]]]
    }

    dict with samples {}
    lappend lines "" "### Mismatch at tt" "" \
        "Each of the $count samples at tt (tt_sample_1 to tt_sample_$count) draws the device mismatch of every transistor with its own seed. σ is the sample standard deviation (n - 1). The prediction is the sizing tool's, from the sensitivity of the offset to the threshold of every device and the fitted Pelgrom coefficients, at tt without mismatch." \
        "" "| Figure | Value | Sample |" [rule 3] \
        [row [list "σ (mV)" [format %.3f $sigma] ""]] \
        [row [list "Mean (mV)" [format %.3f $mean] ""]] \
        [row [list "Least (mV)" [format %.3f $least_value] $least]] \
        [row [list "Greatest (mV)" [format %.3f $greatest_value] $greatest]] \
        [row [list "Predicted σ (mV)" [format %.3f $predicted] ""]] \
        [row [list "σ over the prediction" [format %.3f [expr {$sigma / $predicted}]] ""]] \
        "" "The histogram counts the samples in bins of [format %g $bin] mV. The Gaussian of the prediction (mean 0, σ = [format %.3f $predicted] mV) is drawn over it, scaled by the $count samples and the bin width." \
        "" "!\[strongarm offset at tt\]([dict get $outputs histogram])"
}

proc strongarm_datasheet::decisions {data} {
    set decide [dict get $data decide]
    set decks [dict get $data decks]
    dict with decks {}
    set mhz [format %g [expr {1e-6 / $period}]]
    set large [millivolts $dv]
    set little [millivolts $small]
    set lines [list "## Decisions" "" \
        "The `decide` bench runs $clocks clocks at $mhz MHz with a differential input of $large mV whose sign changes in the middle of each reset, then $small_clocks clocks at $little mV. A decision is wrong unless, [format %g [expr {$before * 1e9}]] ns before CLK falls, the output of the input's sign leads the other by [format %g [expr {$full * 100}]]% of VDD. The delay runs from the middle of the rising CLK edge to the crossing of half the supply by the rising output, and the slowest of the clocks is given. The charge is drawn from VDD over the $clocks clocks at $large mV and divided by $clocks, and the average supply current is that charge times $mhz MHz." \
        "" "| Corner | Wrong of $clocks at $large mV | Delay at $large mV (ns) | Wrong of $small_clocks at $little mV | Delay at $little mV (ns) | Charge (fC) | Current at $mhz MHz (µA) |" \
        [rule 7]]
    set delays {}
    set small_delays {}
    set charges {}
    foreach corner [dict keys [dict get $data corners]] {
        set delay [figure $decide $corner delay_${large}mv_ns]
        set small_delay [figure $decide $corner delay_${little}mv_ns]
        set charge [figure $decide $corner charge_fc]
        lappend delays [list $corner $delay]
        lappend small_delays [list $corner $small_delay]
        lappend charges [list $corner $charge]
        lappend lines [row [list $corner [count $decide $corner wrong_decisions] [format %.3f $delay] \
            [count $decide $corner wrong_${little}mv] [format %.3f $small_delay] [format %.1f $charge] \
            [format %.2f [expr {$charge * 1e-15 / $period * 1e6}]]]]
    }
    lassign [lrange [extremes $delays] 2 3] slowest slowest_delay
    lassign [lrange [extremes $small_delays] 2 3] small_slowest small_slowest_delay
    lassign [lrange [extremes $charges] 2 3] largest largest_charge
    lappend lines "" \
        [format "The slowest decision takes %.3f ns at %s mV (%s) and %.3f ns at %s mV (%s). The largest charge is %.1f fC a decision (%s), an average of %.2f µA at %s MHz." \
            $slowest_delay $large $slowest $small_slowest_delay $little $small_slowest \
            $largest_charge $largest [expr {$largest_charge * 1e-15 / $period * 1e6}] $mhz]
    return $lines
}

proc strongarm_datasheet::area_section {data} {
    set area [dict get $data area]
    if {[llength $area] == 0} {
        return {}
    }
    sheet::area_section $area
}

proc strongarm_datasheet::views_section {} {
    variable views
    sheet::views_section $views "The GDS is built by `make strongarm-build`."
}

# sample counts in bins of the bin width on an axis symmetric about zero, which reaches past
# every sample and three predicted sigmas
proc strongarm_datasheet::histogram {values predicted} {
    variable bin
    set reach [expr {3 * $predicted}]
    foreach value $values {
        set reach [expr {max($reach, abs($value))}]
    }
    set step [nice [expr {$reach / 3}]]
    set high [expr {ceil($reach / $step - 1e-9) * $step}]
    set bins [expr {2 * $high / $bin}]
    if {abs($bins - round($bins)) > 1e-6} {
        set high [expr {ceil($high / $bin - 1e-9) * $bin}]
    }
    set bins [expr {int(round(2 * $high / $bin))}]
    set counts [lrepeat $bins 0]
    foreach value $values {
        set index [expr {min($bins - 1, int(floor(($value + $high) / $bin + 1e-9)))}]
        lset counts $index [expr {[lindex $counts $index] + 1}]
    }
    dict create low [expr {-$high}] high $high step $step counts $counts
}

proc strongarm_datasheet::histogram_chart {data comment} {
    variable bin
    set samples [dict get $data samples]
    set predicted [dict get $data predicted]
    set count [dict get $samples count]
    set bins [histogram [dict get $samples values] $predicted]
    dict with bins {}

    set outline [list $low 0]
    set peak 0
    set index 0
    foreach tally $counts {
        set left [expr {$low + $index * $bin}]
        lappend outline $left $tally [expr {$left + $bin}] $tally
        set peak [expr {max($peak, $tally)}]
        incr index
    }
    lappend outline $high 0

    set scale [expr {$count * $bin / ($predicted * sqrt(2 * acos(-1)))}]
    set curve {}
    for {set point -100} {$point <= 100} {incr point} {
        set x [expr {$point * $high / 100.0}]
        lappend curve $x [expr {$scale * exp(-0.5 * ($x / $predicted) ** 2)}]
    }
    set peak [expr {max($peak, $scale)}]
    set count_step [expr {max(1, [nice [expr {$peak / 5.0}]])}]
    set count_high [expr {ceil(1.1 * $peak / $count_step) * $count_step}]

    dict create title "strongarm offset in $count mismatch samples at tt" comment $comment \
        x [dict create min $low max $high step $step label "Offset INP - INN (mV)"] \
        y [dict create min 0 max $count_high step $count_step label "Samples per [format %g $bin] mV"] \
        series [list \
            [dict create label "$count samples at tt" colour #1f5fbf dash {} markers 0 points $outline] \
            [dict create label [format "Gaussian of the prediction, σ = %.3f mV" $predicted] colour #c62828 dash {6 3} markers 0 points $curve]]
}

proc strongarm_datasheet::write {snapshot out} {
    variable outputs
    set data [load $snapshot]
    set run [dict get $data run]
    set chart [histogram_chart $data "generated by make strongarm-datasheet (tools/views/strongarm_datasheet.tcl) from the strongarm sign-off at commit [dict get $run commit]"]

    set lines [list \
        "Generated by `make strongarm-datasheet` from the strongarm sign-off at commit [dict get $run commit] ([dict get $run date])." \
        "" "# strongarm datasheet" ""]
    lappend lines {*}[description $data] ""
    foreach section [list [ports_section $data] [conditions $data] [sheet::specification strongarm_datasheet [dict get $data table] 1] \
        [offset_section $data] [decisions $data] [area_section $data] [views_section]] {
        if {[llength $section]} {
            lappend lines {*}$section ""
        }
    }

    file mkdir $out
    write_file [file join $out [dict get $outputs markdown]] [join $lines \n]
    write_file [file join $out [dict get $outputs histogram]] [svg::chart $chart]
    return [lmap {key name} $outputs {file join $out $name}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2 || [string match -* [lindex $argv 0]]} {
        puts stderr "usage: strongarm_datasheet.tcl SNAPSHOT OUTDIR"
        exit 1
    }
    if {[catch {strongarm_datasheet::write {*}$argv} message]} {
        puts stderr $message
        exit 1
    }
}
