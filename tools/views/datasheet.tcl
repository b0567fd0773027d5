namespace eval datasheet {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
}
source [file join $datasheet::root tools views sheet.tcl]
source [file join $datasheet::root tools views svg.tcl]

namespace eval datasheet {
    namespace import ::sheet::*

    variable limits_file signoff/flash3.limits.toml
    variable netlist_file blocks/flash3/flash3.spice
    variable benches {ramp steps supply}
    variable counts {missing_codes code_reversals delay_step glitches}

    # the supplies of the runs: the corner's own, and the 5 V of the stretch rows
    variable supplies {"" 5.0}

    variable ports {
        VDD {supply {metal 2} {positive supply, 3.3 V nominal}}
        VSS {supply {metal 2} {ground and substrate}}
        VIN {input {metal 2} {analog input, 0 V to VDD}}
        D2 {output {metal 1} {code bit 2 (MSB), CMOS levels on VDD}}
        D1 {output {metal 1} {code bit 1}}
        D0 {output {metal 1} {code bit 0 (LSB)}}
    }

    variable views {
        {Layout (GDS)} build/flash3/flash3.gds
        {Extracted netlist} build/signoff/flash3/netlists/flash3.spice
        {SPICE netlist} blocks/flash3/flash3.spice
        LEF blocks/flash3/flash3.lef
        Symbol blocks/flash3/flash3.sym
        {Verilog model} blocks/flash3/flash3.v
    }

    variable outputs {markdown flash3_datasheet.md transfer flash3_transfer.svg dnl_inl flash3_dnl_inl.svg}
}

proc datasheet::fail {message} {
    error "datasheet: $message"
}

proc datasheet::read_text {path} {
    bench_files::read_text datasheet $path
}

proc datasheet::read_run {path} {
    sheet::read_run datasheet $path {commit date}
}

# the area row of signoff's values
proc datasheet::read_values {path} {
    set area {}
    foreach entry [sheet::read_values datasheet $path] {
        if {[dict get $entry row] ne "area"} {
            continue
        }
        if {[llength $area]} {
            fail "$path line [dict get $entry line]: a second area row"
        }
        set area [dict remove $entry row line]
    }
    if {[llength $area] == 0} {
        fail "$path has no area row"
    }
    return $area
}

proc datasheet::read_ports {path} {
    variable ports
    sheet::read_ports datasheet $path flash3 $ports
}

# corner, supply ("" for the corner's own) and sample number of a run folder name
proc datasheet::parse_run {run corners path} {
    variable supplies
    set corner $run
    set supply ""
    set sample ""
    if {[regexp {^(.+)_sample_([0-9]+)$} $corner -> corner sample]} {
        set sample [scan $sample %d]
    }
    regexp {^(.+)_vdd_([0-9.]+)$} $corner -> corner supply
    if {![dict exists $corners $corner] || $supply ni $supplies} {
        fail "$path: run $run is not a corner of the limits, at its own supply or at 5.0 V"
    }
    list $corner $supply $sample
}

proc datasheet::run_name {corner supply} {
    expr {$supply eq "" ? $corner : "${corner}_vdd_$supply"}
}

# post figures of every run, with the corner runs of each supply and the sample groups
proc datasheet::read_runs {snapshot corners} {
    variable benches
    variable supplies
    set order [dict keys $corners]
    set corner_runs [dict create]
    set sample_runs [dict create]
    set staircase_runs [dict create]
    foreach bench $benches {
        set folder [file join $snapshot $bench]
        if {![file isdirectory $folder]} {
            fail "$folder is not a folder"
        }
        foreach path [glob -nocomplain -types d -directory $folder *] {
            set run [file tail $path]

            # the runs of the wrong_codes row, which ask the ramp deck for its staircases
            if {[regexp {^(.+)_staircase_1$} $run -> corner]} {
                if {$bench ne "ramp" || ![dict exists $corners $corner]} {
                    fail "$folder: run $run is not a staircase run of ramp at a corner of the limits"
                }
                dict set staircase_runs $corner $run
                continue
            }
            lassign [parse_run $run $corners $folder] corner supply sample
            set rank [expr {[lsearch -exact $order $corner] * [llength $supplies] + [lsearch -exact $supplies $supply]}]
            if {$sample eq ""} {
                dict set corner_runs $supply $run $rank
            } elseif {$bench eq "ramp"} {
                dict set sample_runs [list $rank $corner $supply] $run $sample
            } else {
                fail "$folder: run $run is a mismatch sample, which only ramp has"
            }
        }
    }

    # every corner run needs all three benches
    set posts [dict create]
    foreach supply $supplies {
        if {![dict exists $corner_runs $supply]} {
            fail "[file join $snapshot ramp] has no corner run at [supply_words $supply]"
        }
        set runs [lmap {run rank} [lsort -integer -stride 2 -index 1 [dict get $corner_runs $supply]] {set run}]
        dict set posts corners $supply $runs
        foreach run $runs {
            foreach bench $benches {
                dict set posts $bench $run [read_post [file join $snapshot $bench $run post.txt]]
            }
        }
    }
    if {"tt" ni [dict get $posts corners ""]} {
        fail "[file join $snapshot ramp] has no run tt"
    }

    # sample groups in corner order, then by supply, samples by number
    set groups {}
    foreach key [lsort -integer -index 0 [dict keys $sample_runs]] {
        lassign $key rank corner supply
        set members [lmap {run number} [lsort -integer -stride 2 -index 1 [dict get $sample_runs $key]] {set run}]
        if {[llength $members] < 2} {
            fail "[file join $snapshot ramp] holds only one mismatch sample of [run_name $corner $supply]"
        }
        foreach run $members {
            dict set posts ramp $run [read_post [file join $snapshot ramp $run post.txt]]
        }
        lappend groups [dict create corner $corner supply $supply runs $members]
    }
    foreach supply $supplies {
        if {$supply ni [lmap group $groups {dict get $group supply}]} {
            fail "[file join $snapshot ramp] has no mismatch samples at [supply_words $supply]"
        }
    }
    dict set posts samples $groups

    # a staircase run beside every corner run at its own supply
    set runs {}
    foreach corner [dict get $posts corners ""] {
        if {![dict exists $staircase_runs $corner]} {
            fail "[file join $snapshot ramp] has no staircase run at $corner"
        }
        set run [dict get $staircase_runs $corner]
        dict set posts ramp $run [read_post [file join $snapshot ramp $run post.txt]]
        lappend runs $run
    }
    dict set posts staircases $runs
    return $posts
}

proc datasheet::supply_words {supply} {
    expr {$supply eq "" ? "the corner supply" : "[format %g $supply] V"}
}

proc datasheet::read_post {path} {
    variable counts
    dict merge [bench_files::read_log datasheet $path $counts] [dict create path $path]
}

proc datasheet::figure {posts bench run name} {
    if {![dict exists $posts $bench $run figures $name]} {
        fail "[dict get $posts $bench $run path] has no $name"
    }
    dict get $posts $bench $run figures $name
}

proc datasheet::sample_number {run} {
    scan [lindex [split $run _] end] %d
}

# the supply of a run group as words: a range over the corners, or one value
proc datasheet::label {supply corners {corner ""}} {
    if {$supply ne ""} {
        return "[format %g $supply] V"
    }
    if {$corner ne ""} {
        return "[format %.1f [dict get $corners $corner vdd]] V"
    }
    sheet::supply_range $corners
}

proc datasheet::load {snapshot} {
    variable root
    variable limits_file
    variable netlist_file
    if {![file isdirectory $snapshot]} {
        fail "$snapshot is not a folder"
    }
    set corners [sheet::read_corners datasheet [file join $root $limits_file]]
    set data [dict create corners $corners]
    dict set data run [read_run [file join $snapshot run.txt]]
    dict set data table [sheet::read_table datasheet [file join $snapshot table.md]]
    dict set data area [read_values [file join $snapshot values.csv]]
    dict set data ports [read_ports [file join $root $netlist_file]]
    dict set data posts [read_runs $snapshot $corners]
    return $data
}

proc datasheet::margin {limit worst} {
    sheet::margin datasheet $limit $worst
}

# the corners with the least and the greatest span, the earlier corner on a tie
proc datasheet::extremes {posts runs} {
    set least ""
    set greatest ""
    foreach run $runs {
        set span [figure $posts ramp $run span_v]
        if {$least eq "" || $span < $least_span} {
            set least $run
            set least_span $span
        }
        if {$greatest eq "" || $span > $greatest_span} {
            set greatest $run
            set greatest_span $span
        }
    }
    list $least $greatest
}

# the sample with the greatest value of a figure, or the least with sense -1, the lower number on a tie
proc datasheet::pick {posts runs name {sense 1}} {
    set best ""
    foreach run $runs {
        set value [figure $posts ramp $run $name]
        if {$best eq "" || $sense * ($value - $best) > 0} {
            set best $value
            set chosen $run
        }
    }
    list $best [sample_number $chosen]
}

proc datasheet::notes {posts bench runs} {
    set lines {}
    foreach run $runs {
        foreach note [dict get $posts $bench $run notes] {
            lappend lines "Note for $run: $note."
        }
    }
    if {[llength $lines]} {
        return [list "" {*}$lines]
    }
    return {}
}

proc datasheet::description {data} {
    set corners [dict get $data corners]
    list \
        "`flash3` is a 3-bit flash analog-to-digital converter on the SKY130 3.3 V devices (`nfet_g5v0d10v5` and `pfet_g5v0d10v5`). Seven threshold-inverter comparators compare the input VIN with seven switching thresholds, and a NOR-ROM encoder turns their thermometer code into the binary code D2 D1 D0. The converter is specified from [sheet::supply_range $corners] and from [sheet::temperature_range $corners]." \
        "" \
        "Every figure below was simulated by the sign-off on the extracted layout at the corners in the table, with the input driven through 1 kΩ and 20 fF on each output. The 5 V figures are taken at the same corners with VDD at 5 V and belong to stretch rows, which gate nothing." \
        "" {*}[sheet::corner_table $corners]
}

proc datasheet::ports_section {data} {
    variable ports
    sheet::ports_section $ports [dict get $data ports] {Direction Layer Description}
}

proc datasheet::specification {data} {
    sheet::specification datasheet [dict get $data table]
}

proc datasheet::transitions {data} {
    set posts [dict get $data posts]
    set lines [list "## Transitions" "" \
        "T1 to T7 are the inputs at which the code first reaches 1 to 7 on a slow rising ramp. LSB, DNL and INL are taken from the best-fit line through them, and DNL and INL are the largest magnitudes. The span runs from T1 to T7, and the window is the widest run of a wrong code around a transition."]
    dict for {supply runs} [dict get $posts corners] {
        lappend lines "" "### At [label $supply [dict get $data corners]]" "" \
            "| Corner | T1 (V) | T2 (V) | T3 (V) | T4 (V) | T5 (V) | T6 (V) | T7 (V) | LSB (mV) | DNL (LSB) | INL (LSB) | Span (V) | Window (mV) |" \
            [rule 13]
        foreach run $runs {
            set cells [list [lindex [parse_run $run [dict get $data corners] ""] 0]]
            foreach {name pattern} {
                t1_v %.4f t2_v %.4f t3_v %.4f t4_v %.4f t5_v %.4f t6_v %.4f t7_v %.4f
                lsb_mv %.1f dnl_lsb %.3f inl_lsb %.3f span_v %.3f window_mv %.2f
            } {
                lappend cells [format $pattern [figure $posts ramp $run $name]]
            }
            lappend lines [row $cells]
        }
        lappend lines {*}[notes $posts ramp $runs]
    }

    set runs [dict get $posts staircases]
    lappend lines "" "### Settled codes across each transition" "" \
        "At each corner's own supply a staircase of held levels at most 10 µV apart crosses every transition, and each level's code is read at its end. A wrong level is one whose code is neither k - 1 nor k across transition k." "" \
        "| Corner | Wrong levels | T1 to T7 |" [rule 3]
    foreach run $runs {
        set corner [regsub {_staircase_1$} $run ""]
        set parts [lmap k {1 2 3 4 5 6 7} {format %.0f [figure $posts ramp $run wrong_codes_$k]}]
        lappend lines [row [list $corner [format %.0f [figure $posts ramp $run wrong_codes]] [join $parts " "]]]
    }
    lappend lines {*}[notes $posts ramp $runs]
    return $lines
}

proc datasheet::timing {data} {
    set posts [dict get $data posts]
    set lines [list "## Delay and supply current" "" \
        "The delay is the longest of the 16 steps of a staircase at 10 MS/s through the code centres, from the middle of the input edge to the last output crossing of VDD/2. The average current is drawn from VDD over a staircase at 10 MS/s from T1 - 1 LSB to T7 + 1 LSB in steps of LSB/8, and the static current is the mean of the operating points at the same levels."]
    dict for {supply runs} [dict get $posts corners] {
        lappend lines "" "### At [label $supply [dict get $data corners]]" "" \
            "| Corner | Delay (ns) | Step | Glitches | Average current (mA) | Static current (mA) |" \
            [rule 6]
        foreach run $runs {
            set cells [list [lindex [parse_run $run [dict get $data corners] ""] 0]]
            foreach {bench name pattern} {
                steps delay_ns %.2f steps delay_step %d steps glitches %d
                supply iavg_ma %.4f supply istatic_ma %.4f
            } {
                lappend cells [format $pattern [figure $posts $bench $run $name]]
            }
            lappend lines [row $cells]
        }
        lappend lines {*}[notes $posts steps $runs] {*}[notes $posts supply $runs]
    }
    return $lines
}

proc datasheet::mismatch {data} {
    set posts [dict get $data posts]
    set lines [list "## Mismatch" "" \
        "Each sample draws the device mismatch of every transistor with its own fixed seed. σ is the sample standard deviation (n - 1)."]
    foreach group [dict get $posts samples] {
        dict with group {}
        lappend lines "" "### [llength $runs] samples at $corner, [label $supply [dict get $data corners] $corner]" "" \
            "| Transition | Mean (V) | σ (mV) |" [rule 3]
        foreach k {1 2 3 4 5 6 7} {
            lassign [spread [lmap run $runs {figure $posts ramp $run t${k}_v}]] mean sigma
            lappend lines [row [list T$k [format %.4f $mean] [format %.2f [expr {$sigma * 1e3}]]]]
        }
        lappend lines "" "| Figure | Value | Sample |" [rule 3]
        foreach {words name sense pattern} {
            {Worst DNL (LSB)} dnl_lsb 1 %.3f
            {Worst INL (LSB)} inl_lsb 1 %.3f
            {Widest window (mV)} window_mv 1 %.2f
            {Least span (V)} span_v -1 %.3f
        } {
            lassign [pick $posts $runs $name $sense] value number
            lappend lines [row [list $words [format $pattern $value] $number]]
        }
        lappend lines {*}[notes $posts ramp $runs]
    }
    return $lines
}

proc datasheet::area_section {data} {
    sheet::area_section [dict get $data area]
}

proc datasheet::views_section {} {
    variable views
    sheet::views_section $views "The GDS is built by `make flash3-build`, the SPICE netlist by `make netlists` and the extracted netlist by `make signoff`."
}

# the transfer curve at tt and at the corners with the least and the greatest span
proc datasheet::transfer_chart {data} {
    set posts [dict get $data posts]
    set corner_runs [dict get $posts corners ""]
    lassign [extremes $posts $corner_runs] least greatest
    set chosen [list tt]
    foreach run [list $least $greatest] {
        if {$run ni $chosen} {
            lappend chosen $run
        }
    }

    # axis on 0.2 V steps beyond T1 - 1 LSB and T7 + 1 LSB of every curve
    set step 0.2
    set low ""
    set high ""
    foreach run $chosen {
        set lsb [expr {[figure $posts ramp $run lsb_mv] * 1e-3}]
        set first [expr {[figure $posts ramp $run t1_v] - $lsb}]
        set last [expr {[figure $posts ramp $run t7_v] + $lsb}]
        set low [expr {$low eq "" ? $first : min($low, $first)}]
        set high [expr {$high eq "" ? $last : max($high, $last)}]
    }
    set low [expr {max(0.0, floor($low / $step + 1e-6) * $step)}]
    set high [expr {ceil($high / $step - 1e-6) * $step}]

    set styles [list #000000 {} #1f5fbf {6 3} #c62828 {2 3}]
    set series {}
    set index 0
    foreach run $chosen {
        set roles {}
        if {$run eq $least} {
            lappend roles "least span"
        }
        if {$run eq $greatest} {
            lappend roles "greatest span"
        }
        set words [expr {[llength $roles] ? "$run, [join $roles { and }]" : "$run, span"}]
        set points [list $low 0]
        foreach k {1 2 3 4 5 6 7} {
            set level [figure $posts ramp $run t${k}_v]
            lappend points $level [expr {$k - 1}] $level $k
        }
        lappend points $high 7
        lappend series [dict create \
            label [format "%s %.3f V" $words [figure $posts ramp $run span_v]] \
            colour [lindex $styles [expr {2 * $index}]] dash [lindex $styles [expr {2 * $index + 1}]] \
            markers 0 points $points]
        incr index
    }
    dict create chart [dict create \
        title "flash3 transfer curve" \
        x [dict create min $low max $high step $step label "VIN (V)"] \
        y [dict create min -0.5 max 7.5 step 1 label "Code (D2 D1 D0)"] \
        series $series] \
        least $least greatest $greatest chosen $chosen
}

# DNL of codes 1 to 6 and INL of transitions 1 to 7 at tt, on a symmetric axis
proc datasheet::dnl_inl_chart {data} {
    set posts [dict get $data posts]
    set dnl {}
    set inl {}
    set largest 0.0
    foreach k {1 2 3 4 5 6 7} {
        if {$k < 7} {
            set value [figure $posts ramp tt dnl_$k]
            lappend dnl $k $value
            set largest [expr {max($largest, abs($value))}]
        }
        set value [figure $posts ramp tt inl_$k]
        lappend inl $k $value
        set largest [expr {max($largest, abs($value))}]
    }

    # the smallest 1, 2, 2.5 or 5 times a power of ten that leaves a quarter of headroom
    set need [expr {max(0.01, 1.25 * $largest)}]
    set base [expr {10.0 ** floor(log10($need))}]
    foreach factor {1 2 2.5 5 10} {
        set bound [expr {$factor * $base}]
        if {$bound >= $need * (1 - 1e-9)} {
            break
        }
    }
    dict create \
        title "flash3 DNL and INL at tt" \
        x [dict create min 0.5 max 7.5 step 1 label "k (code for DNL, transition for INL)"] \
        y [dict create min [expr {-$bound}] max $bound step [expr {$bound / 5}] label "LSB"] \
        series [list \
            [dict create label "DNL of code k" colour #1f5fbf dash {} markers 1 points $dnl] \
            [dict create label "INL at transition Tk" colour #c62828 dash {6 3} markers 1 points $inl]]
}

proc datasheet::plots_section {data transfer} {
    variable outputs
    set posts [dict get $data posts]
    dict with transfer {}
    set spans [format "%s (%.3f V) and %s (%.3f V)" $least [figure $posts ramp $least span_v] $greatest [figure $posts ramp $greatest span_v]]
    list "## Plots" "" \
        "The transfer curve is drawn at tt and at the corners with the least and the greatest span at [label "" [dict get $data corners]], $spans." \
        "" "!\[flash3 transfer curve\]([dict get $outputs transfer])" "" \
        "DNL of every code and INL at every transition at tt." \
        "" "!\[flash3 DNL and INL at tt\]([dict get $outputs dnl_inl])"
}

proc datasheet::write {snapshot out} {
    variable outputs
    set data [load $snapshot]
    set run [dict get $data run]
    set comment "generated by make datasheet (tools/views/datasheet.tcl) from the flash3 sign-off at commit [dict get $run commit]"
    set transfer [transfer_chart $data]
    set chart [dict get $transfer chart]
    dict set chart comment $comment
    set dnl_inl [dnl_inl_chart $data]
    dict set dnl_inl comment $comment

    set lines [list \
        "Generated by `make datasheet` from the flash3 sign-off at commit [dict get $run commit] ([dict get $run date])." \
        "" "# flash3 datasheet" ""]
    lappend lines {*}[description $data] ""
    foreach section [list [ports_section $data] [specification $data] [transitions $data] [timing $data] \
        [mismatch $data] [area_section $data] [views_section] [plots_section $data $transfer]] {
        lappend lines {*}$section ""
    }

    file mkdir $out
    write_file [file join $out [dict get $outputs markdown]] [join $lines \n]
    write_file [file join $out [dict get $outputs transfer]] [svg::chart $chart]
    write_file [file join $out [dict get $outputs dnl_inl]] [svg::chart $dnl_inl]
    return [lmap {key name} $outputs {file join $out $name}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2 || [string match -* [lindex $argv 0]]} {
        puts stderr "usage: datasheet.tcl SNAPSHOT OUTDIR"
        exit 1
    }
    if {[catch {datasheet::write {*}$argv} message]} {
        puts stderr $message
        exit 1
    }
}
