source [file join [file dirname [file normalize [info script]]] .. .. tools tiqsize prediction.tcl]
source [file join [file dirname [file normalize [info script]]] .. .. blocks strongarm netlist.tcl]

namespace eval study {
    variable usage "usage: study.tcl SIZES OUT REPORT ?--samples N? ?--jobs J? ?--fit FILE?"
    variable columns {name ni nn np nt}
    # a 300-sample sigma carries about 4% sampling error
    variable agreement 0.10
}

# the names become node names of the deck, so they are lower-case words
proc study::read_sizes {path} {
    variable columns
    lmap entry [strongarm::read_named $path $columns {^[a-z][a-z0-9]*$} study size] {
        lassign $entry name row counts
        dict create name $name {*}$counts
    }
}

# the 300-sample sigma against its prediction
proc study::within {ratio} {
    variable agreement
    expr {abs($ratio - 1.0) <= $agreement}
}

proc study::commit {} {
    if {[catch {exec git rev-parse HEAD} commit]} {
        error "study: cannot name the commit: $commit"
    }
    if {[exec git status --porcelain --untracked-files=no] ne ""} {
        append commit " with uncommitted changes"
    }
    return $commit
}

# sample sigma of each block of 100 seeds, so that a wide first block shows
proc study::blocks {values} {
    set result {}
    for {set start 0} {$start + 100 <= [llength $values]} {incr start 100} {
        lappend result [mismatch_table::sigma [lrange $values $start [expr {$start + 99}]]]
    }
    return $result
}

proc study::main {argv} {
    variable usage
    variable agreement
    if {[llength $argv] < 3} {
        error $usage
    }
    set argv [lassign $argv sizes_path out report]
    set samples 300
    set jobs [tiqsize::cores]
    set fit ""
    while {[llength $argv] > 0} {
        set argv [lassign $argv word value]
        switch -- $word {
            --samples - --jobs {
                if {![regexp {^[1-9][0-9]*$} $value] || ($word eq "--samples" && $value < 2)} {
                    error "study: $word '$value' is not a whole number of [expr {$word eq "--samples" ? 2 : 1}] or more"
                }
                set [string range $word 2 end] $value
            }
            --fit {
                set fit $value
            }
            default {
                error "study: unknown argument $word\n$usage"
            }
        }
    }
    set sizes [read_sizes $sizes_path]
    set started [clock format [clock seconds] -format "%Y-%m-%d %H:%M UTC" -gmt 1]
    set commit [commit]
    file delete -force $out
    file mkdir $out

    # netlists, sensitivities of both kinds, and one deck a seed that holds every size
    set cells {}
    set folders {}
    set gate_runs [dict create]
    foreach size $sizes {
        set name [dict get $size name]
        set netlist [file join $out $name strongarm.spice]
        file mkdir [file dirname $netlist]
        tiqsize::write_netlist $netlist [strongarm::netlist [dict filter $size key ni nn np nt]]
        lappend cells [list $name $netlist]
        foreach kind {gate threshold} {
            lassign [prediction::${kind}_run $netlist [file join $out $name $kind]] folder devices
            dict set gate_runs $name $kind $folder
            dict set gate_runs $name devices $devices
            lappend folders $folder
        }
    }
    lappend folders [tiqsize::prepare_run [file join $out nominal] [prediction::sample_deck $cells ""]]
    for {set seed 1} {$seed <= $samples} {incr seed} {
        lappend folders [tiqsize::prepare_run [file join $out seed_$seed] [prediction::sample_deck $cells $seed]]
    }
    set fit_runs [prediction::fit_folders $fit $out]
    tiqsize::run_all [concat $folders $fit_runs] $jobs {}
    set coefficients [dict get [prediction::fit_result $fit $out $fit_runs] a_mv_um]
    set kit [pelgrom::kit $::env(PDK_ROOT)]

    set nominal [prediction::sample_read [file join $out nominal] $cells]
    set draws [dict create]
    for {set seed 1} {$seed <= $samples} {incr seed} {
        dict set draws $seed [prediction::sample_read [file join $out seed_$seed] $cells]
    }

    set results {}
    foreach size $sizes {
        set name [dict get $size name]
        set devices [dict get $gate_runs $name devices]
        set by_gate [prediction::sensitivity_read [dict get $gate_runs $name gate] $devices]
        set by_threshold [prediction::sensitivity_read [dict get $gate_runs $name threshold] $devices]
        set candidates [dict create [dict get $size ni] [dict create devices $devices sensitivities $by_gate]]
        lassign [lindex [prediction::predictions $candidates $coefficients] 0] ni predicted pair_share

        set offsets {}
        set rows {}
        set pair_draws {}
        set base [dict get $nominal $name delvto]
        dict for {seed sample} $draws {
            set delvto [dict get $sample $name delvto]
            set offset [dict get $sample $name offset]
            lappend offsets $offset
            lappend rows [list $seed [prediction::sample_offset $by_gate $delvto $base] $offset]
            lappend pair_draws [expr {[dict get $delvto xinp] - [dict get $delvto xinq]}]
        }
        set samples_path [file join $out samples_$name.csv]
        prediction::write_samples $samples_path $rows
        set check [prediction::model_check $samples_path]

        # the prediction again from the shifts that these seeds drew, covariances and all
        set drawn [mismatch_table::sigma [lmap row $rows {lindex $row 1}]]
        set sigma [mismatch_table::sigma $offsets]
        set pair_fit [expr {sqrt(2.0) * [dict get $coefficients n] / sqrt($ni)}]
        set pair_kit [expr {sqrt(2.0) * [dict get $kit n] / sqrt($ni)}]
        lappend results [dict create size $size predicted $predicted pair_share $pair_share sigma $sigma \
            ratio [expr {$sigma / $predicted}] blocks [blocks $offsets] drawn $drawn \
            pair_sigma [mismatch_table::sigma $pair_draws] pair_fit $pair_fit pair_kit $pair_kit \
            check $check by_gate $by_gate by_threshold $by_threshold devices $devices]
    }

    write_report $report $results $coefficients $kit $samples $commit $started
    set missed [lmap result $results {
        expr {[within [dict get $result ratio]] ? [continue] : [dict get $result size name]}
    }]
    puts [tiqsize::read_text $report]
    if {[llength $missed] > 0} {
        error "study: the $samples-sample sigma of [join $missed ", "] is not within [expr {round(100 * $agreement)}]% of its prediction"
    }
}

proc study::table {header rows} {
    set lines [list "| [join $header " | "] |" "|[string repeat ---| [llength $header]]"]
    foreach row $rows {
        lappend lines "| [join $row " | "] |"
    }
    join $lines \n
}

proc study::write_report {path results coefficients kit samples commit started} {
    variable agreement
    set names [lmap result $results {dict get $result size name}]
    set lines [list "# strongarm offset prediction study" "" \
        "Written by `benches/strongarm/study.tcl` (`make strongarm-study`) at commit $commit, started $started. Each of seeds 1 to $samples runs one schematic deck at tt that holds every size below, so the sizes draw their mismatch from different instance positions. One `op` reads the threshold shift of every device, and the offset bench's search then finds each cell's offset. The prediction uses the sensitivities from sources in series with the gates and the Pelgrom fit of the same tool ([format "A_n = %.3f mV·µm, A_p = %.3f mV·µm" [dict get $coefficients n] [dict get $coefficients p]], kit [format "%.1f and %.1f" [dict get $kit n] [dict get $kit p]])." ""]

    set rows {}
    foreach result $results {
        set size [dict get $result size]
        set check [dict get $result check]
        set blocks [join [lmap value [dict get $result blocks] {format %.2f $value}] ", "]
        lappend rows [list [dict get $size name] "[dict get $size ni], [dict get $size nn], [dict get $size np], [dict get $size nt]" \
            [format %.3f [dict get $result predicted]] [format %.3f [dict get $result sigma]] [format %.3f [dict get $result ratio]] \
            [expr {[within [dict get $result ratio]] ? "met" : "missed"}] $blocks \
            [format %.3f [dict get $result drawn]] [format "%.1f%%, %.4f" [expr {100.0 * [dict get $check rms_ratio]}] [dict get $check slope]]]
    }
    lappend lines [table [list Size "Ni, Nn, Np, Nt" "Predicted (mV)" "σ, $samples samples (mV)" Ratio \
        "Within [expr {round(100 * $agreement)}]%" "σ of seeds 1–100, 101–200, 201–300 (mV)" "σ predicted from each sample's shifts (mV)" \
        "Sample by sample: RMS difference, slope"] $rows] ""

    set rows {}
    foreach result $results {
        lappend rows [list [dict get $result size name] [format %.3f [dict get $result pair_sigma]] \
            [format %.3f [dict get $result pair_fit]] [format %.3f [expr {[dict get $result pair_sigma] / [dict get $result pair_fit]}]] \
            [format %.3f [dict get $result pair_kit]] [format %.3f [expr {[dict get $result pair_sigma] / [dict get $result pair_kit]}]]]
    }
    lappend lines "The input pair's drawn threshold difference in the same samples:" "" \
        [table {Size "σ drawn (mV)" "Fit (mV)" "Drawn over fit" "Kit (mV)" "Drawn over kit"} $rows] ""

    set header [list Device]
    foreach name $names {
        lappend header "$name, gate" "$name, threshold"
    }
    set rows {}
    foreach device [dict get [lindex $results 0] devices] {
        set device_name [lindex $device 0]
        set row [list `$device_name`]
        foreach result $results {
            lappend row [format %.4f [dict get $result by_gate $device_name]] [format %.4f [dict get $result by_threshold $device_name]]
        }
        lappend rows $row
    }
    lappend lines "Sensitivities in mV of offset per mV of threshold shift, from a 5 mV source in series with the gate (gate) and from a 5 mV change of the kit's `delvto` on the same device (threshold):" "" \
        [table $header $rows]

    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {study::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
