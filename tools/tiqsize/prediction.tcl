lappend auto_path [file dirname [file normalize [info script]]]
package require tiqsize
source [file join [file dirname [file normalize [info script]]] pelgrom.tcl]

namespace eval prediction {
    variable usage "usage: prediction.tcl post --schematic FILE | predict --sensitivities FILE --fit FILE | pick ?--sizes FILE? ?--fit FILE? ?--out DIR? ?--jobs J? | pick --sensitivities FILE --fit FILE"
    variable cell strongarm
    variable ports {VDD VSS CLK INP INN OUTP OUTN}
    variable fets {n nfet p pfet}

    # the search of benches/strongarm/offset.sp, which tests/prediction_search.test holds this to
    variable cm 1.4
    variable range_mv 80
    variable stop "100p + 7n"
    variable time_step 20p
    variable load 10f
    variable halvings 10

    # sensitivities: 5 mV on one gate, with nine more halvings than the bench so that the
    # smallest terms (about 0.07 mV of shift) are resolved to 0.3 uV
    variable gate_mv 5
    variable fine_halvings 19

    variable target_mv 10
    # one finger of each side in each row of the two-row checkerboard
    variable pair_unit 2
    variable largest_pair 32
    variable fit_samples 200

    # the model check: the RMS difference of predicted and simulated offsets under this share of
    # the simulated sigma, and the slope of a fit through the origin within these bounds
    variable rms_limit 0.15
    variable slope_limits {0.9 1.1}

    variable sensitivity_columns {ni device type fingers gate sensitivity}
    variable candidate_columns {ni nn np nt predicted_mv pair_mv}
    variable sample_columns {seed predicted_mv simulated_mv}
    variable here [file dirname [file normalize [info script]]]
}

# kit devices of the cell's subcircuit in netlist order, each {name drain gate source bulk type fingers}
proc prediction::devices {path} {
    variable cell
    variable ports
    set statements [tiqsize::statements $path]
    set start [lsearch -regexp $statements "^\\s*\\.subckt\\s+$cell\\s"]
    if {$start < 0} {
        error "prediction: $path has no subcircuit $cell"
    }
    set end [lsearch -start $start -regexp $statements {^\s*\.ends\M}]
    if {$end < 0} {
        error "prediction: the subcircuit $cell in $path has no .ends"
    }
    set header [regexp -all -inline {\S+} [lindex $statements $start]]
    if {[lrange $header 2 end] ne $ports} {
        error "prediction: $cell in $path has ports '[lrange $header 2 end]', not '$ports'"
    }

    set devices {}
    foreach line [lrange $statements [expr {$start + 1}] [expr {$end - 1}]] {
        if {[string trim $line] eq ""} {
            continue
        }
        set words [regexp -all -inline {\S+} [regsub -all {\s*=\s*} $line =]]
        if {[llength $words] < 6 || ![regexp -nocase {^sky130_fd_pr__(nfet|pfet)_g5v0d10v5$} [lindex $words 5] -> model]} {
            error "prediction: $cell in $path holds '[string trim $line]', which is not a 5 V kit finger"
        }
        set values [dict create]
        foreach word [lrange $words 6 end] {
            if {![regexp {^(\w+)=(.+)$} $word -> key value]} {
                error "prediction: $cell in $path gives '$word' in '[string trim $line]'"
            }
            dict set values [string tolower $key] $value
        }
        foreach key {w l} {
            if {![dict exists $values $key] || ![regexp {^(1|1\.0*)$} [dict get $values $key]]} {
                error "prediction: [lindex $words 0] in $path is not a finger of 1 um by 1 um"
            }
        }
        if {![dict exists $values mult] || ![regexp {^[1-9][0-9]*$} [dict get $values mult]]} {
            error "prediction: [lindex $words 0] in $path has no whole mult"
        }
        lassign $words name drain gate source bulk
        lappend devices [list [string tolower $name] $drain $gate $source $bulk \
            [string index [string tolower $model] 0] [dict get $values mult]]
    }
    if {[llength $devices] == 0} {
        error "prediction: $cell in $path holds no device"
    }
    set names [lmap device $devices {lindex $device 0}]
    if {[llength [lsort -unique $names]] != [llength $names]} {
        error "prediction: $cell in $path names a device twice"
    }
    return $devices
}

# the kit model of a device of type n or p
proc prediction::model {type} {
    variable fets
    return sky130_fd_pr__[dict get $fets $type]_g5v0d10v5
}

# the cell again with a source in series with every gate, each set by a parameter of its own
proc prediction::gate_subcircuit {devices name} {
    variable ports
    variable fets
    set parameters [lmap device $devices {string cat gate_[lindex $device 0] =0}]
    set lines [list ".subckt $name $ports params: [join $parameters]"]
    foreach device $devices {
        lassign $device device_name drain gate source bulk type fingers
        lappend lines "vgate_$device_name g_$device_name $gate dc {gate_$device_name}" \
            [tiqsize::device_line $device_name $drain g_$device_name $source $bulk [dict get $fets $type] $fingers]
    }
    lappend lines ".ends $name"
}

# the cell of a netlist file under another subcircuit name, so that cells of two sizes can share a deck
proc prediction::renamed_cell {path name} {
    variable cell
    set statements [tiqsize::statements $path]
    set start [lsearch -regexp -nocase $statements "^\\s*\\.subckt\\s+$cell\\s"]
    set end [lsearch -start [expr {max(0, $start)}] -regexp -nocase $statements {^\s*\.ends\M}]
    if {$start < 0 || $end < 0} {
        error "prediction: $path has no subcircuit $cell"
    }
    set header [regexp -all -inline {\S+} [lindex $statements $start]]
    list ".subckt $name [join [lrange $header 2 end]]" {*}[lrange $statements [expr {$start + 1}] [expr {$end - 1}]] ".ends $name"
}

# a deck of several cells, each with its own input sources, and the bench's bisection run on
# all of them at once; duts holds {tag instance-words}, where the words after the ports name the
# subcircuit and its parameters; before holds control lines run ahead of the search
proc prediction::search_deck {title library cells duts halvings {before {}}} {
    variable cm
    variable range_mv
    variable stop
    variable time_step
    variable load
    set lines [list $title {*}$library {*}$cells ".param cm=$cm" \
        "vdd VDD 0 {vdd}" "vss VSS 0 0" "vclk CLK 0 pwl(0 0 100p 0 150p {vdd})" "vcm cm 0 {cm}"]
    set tags {}
    foreach dut $duts {
        lassign $dut tag words
        lappend tags $tag
        lappend lines "vinp_$tag INP_$tag cm dc 0" "vinn_$tag cm INN_$tag dc 0" \
            "x$tag VDD VSS CLK INP_$tag INN_$tag OUTP_$tag OUTN_$tag $words" \
            "cloadp_$tag OUTP_$tag 0 $load" "cloadn_$tag OUTN_$tag 0 $load"
    }

    lappend lines .control "set numdgt=8" {*}$before "setplot const" "let full = 0.9 * @vdd\[dc\]" "let stop = $stop"
    foreach tag $tags {
        lappend lines "let lo_$tag = -${range_mv}m" "let hi_$tag = ${range_mv}m" "let vd_$tag = 0" "let decided_$tag = 1"
    }
    lappend lines "let step = 0"

    # ends of the range first, then the halvings, every cell on the same transient
    lappend lines "repeat [expr {$halvings + 2}]" "  setplot const"
    foreach tag $tags {
        lappend lines "  if decided_$tag" "    if step = 0" "      let vd_$tag = lo_$tag" "    else" \
            "      if step = 1" "        let vd_$tag = hi_$tag" "      else" "        let vd_$tag = (lo_$tag + hi_$tag) / 2" \
            "      end" "    end" "  end" "  let half = vd_$tag / 2" "  alter @vinp_$tag\[dc\] = half" "  alter @vinn_$tag\[dc\] = half"
    }
    lappend lines "  tran $time_step \$&stop 0 $time_step" "  set run = \$curplot" "  let last = length(time) - 1"
    foreach tag $tags {
        lappend lines "  let diff_$tag = v(OUTP_$tag)\[last\] - v(OUTN_$tag)\[last\]"
    }
    lappend lines "  setplot const"
    foreach tag $tags {
        lappend lines "  let diff_$tag = {\$run}.diff_$tag" \
            "  if decided_$tag" \
            "    if step = 0" "      if diff_$tag gt -full" "        echo $tag: -$range_mv mV does not set OUTN high at full swing" "        let decided_$tag = 0" "      end" "    end" \
            "    if step = 1" "      if diff_$tag lt full" "        echo $tag: +$range_mv mV does not set OUTP high at full swing" "        let decided_$tag = 0" "      end" "    end" \
            "    if step gt 1" "      if diff_$tag gt 0" "        let hi_$tag = vd_$tag" "      else" "        let lo_$tag = vd_$tag" "      end" "    end" \
            "  end"
    }
    lappend lines "  destroy \$run" "  let step = step + 1" "end"
    foreach tag $tags {
        lappend lines "if decided_$tag" "  let offset_mv_$tag = 1000 * (lo_$tag + hi_$tag) / 2" "  print offset_mv_$tag" "end"
    }
    lappend lines .endc .end
    return "[join $lines \n]\n"
}

# every name = number line of an ngspice log, each name once
proc prediction::log_values {path} {
    set values [dict create]
    foreach line [split [tiqsize::read_text $path] \n] {
        if {![regexp {^\s*([A-Za-z_][\w.\[\]@]*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            continue
        }
        set name [string tolower $name]
        if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
            error "prediction: $path gives $name = '$value', not a number"
        }
        if {[dict exists $values $name]} {
            error "prediction: $path gives $name twice"
        }
        dict set values $name $value
    }
    return $values
}

# the offset of every tag in a finished search, in mV
proc prediction::offsets {path tags} {
    set values [log_values $path]
    set result [dict create]
    foreach tag $tags {
        set name [string tolower offset_mv_$tag]
        if {![dict exists $values $name]} {
            error "prediction: $path gives no offset for $tag, so its search was void"
        }
        dict set result $tag [dict get $values $name]
    }
    return $result
}

proc prediction::corner_lines {process temp vdd {seed ""}} {
    set lines [tiqsize::library_lines [expr {$seed eq "" ? $process : "${process}_mm"}]]
    if {$seed ne ""} {
        lappend lines ".option seed=$seed"
    }
    lappend lines ".temp $temp" ".param vdd=$vdd"
}

# S of every device: the shift of the offset per mV of its threshold, which is minus the shift
# per mV of a source in series with its gate; one deck holds the cell without a source and one
# copy for each device
proc prediction::gate_run {netlist folder {process tt} {temp 27} {vdd 3.3}} {
    variable gate_mv
    variable fine_halvings
    set devices [devices $netlist]
    set duts [list [list nominal "strongarm_gates"]]
    foreach device $devices {
        set name [lindex $device 0]
        lappend duts [list $name "strongarm_gates gate_$name=${gate_mv}m"]
    }
    set deck [search_deck "strongarm offset sensitivities" [corner_lines $process $temp $vdd] \
        [gate_subcircuit $devices strongarm_gates] $duts $fine_halvings]
    tiqsize::prepare_run $folder $deck
    return [list $folder $devices]
}

# the same sensitivities from the kit's own threshold parameter: each copy of the plain cell has
# delvto of one device lowered by the gate step before the search, as a source of the same step
# on its gate would do, and alter keeps it for the run
proc prediction::threshold_run {netlist folder {process tt} {temp 27} {vdd 3.3}} {
    variable gate_mv
    variable fine_halvings
    set devices [devices $netlist]
    set duts [list [list nominal strongarm]]
    set before [list op]
    foreach device $devices {
        set name [lindex $device 0]
        lappend duts [list $name strongarm]
        set parameter "@m.x$name.$name.m[model [lindex $device 5]]\[delvto\]"
        lappend before "let shifted = $parameter - ${gate_mv}m" "alter $parameter = shifted"
    }
    set deck [search_deck "strongarm offset sensitivities to delvto" [corner_lines $process $temp $vdd] \
        [renamed_cell $netlist strongarm] $duts $fine_halvings $before]
    tiqsize::prepare_run $folder $deck
    return [list $folder $devices]
}

proc prediction::sensitivity_read {folder devices} {
    variable gate_mv
    set tags [list nominal {*}[lmap device $devices {lindex $device 0}]]
    set offsets [offsets [file join $folder ngspice.log] $tags]
    set nominal [dict get $offsets nominal]
    set result [dict create]
    foreach device $devices {
        set name [lindex $device 0]
        set value [expr {-([dict get $offsets $name] - $nominal) / $gate_mv}]
        # no -0.0 in the files
        dict set result $name [expr {$value == 0 ? 0.0 : $value}]
    }
    return $result
}

# sigma of one device's threshold in mV, from the fitted A of its type
proc prediction::device_sigma {device coefficients} {
    lassign $device name drain gate source bulk type fingers
    if {![dict exists $coefficients $type]} {
        error "prediction: no fitted A for the ${type}fet of $name"
    }
    expr {[dict get $coefficients $type] / sqrt($fingers)}
}

# one term of the sum, S times the device's sigma, in mV
proc prediction::term {device sensitivities coefficients} {
    set name [lindex $device 0]
    if {![dict exists $sensitivities $name]} {
        error "prediction: no sensitivity for $name"
    }
    expr {[dict get $sensitivities $name] * [device_sigma $device $coefficients]}
}

# the terms are independent draws, so they add as squares
proc prediction::combine {terms} {
    set sum 0.0
    foreach term $terms {
        set sum [expr {$sum + $term * $term}]
    }
    expr {sqrt($sum)}
}

proc prediction::sigma {devices sensitivities coefficients} {
    foreach name [dict keys $sensitivities] {
        if {$name ni [lmap device $devices {lindex $device 0}]} {
            error "prediction: a sensitivity is given for $name, which the cell does not hold"
        }
    }
    combine [lmap device $devices {term $device $sensitivities $coefficients}]
}

# the input pair is the two devices whose gates are the inputs
proc prediction::pair {devices} {
    lmap device $devices {
        if {[lindex $device 2] ni {INP INN}} {
            continue
        }
        set device
    }
}

proc prediction::check_coefficients {coefficients} {
    foreach type {n p} {
        if {![dict exists $coefficients $type]} {
            error "prediction: the fit gives no A for the ${type}fet"
        }
        set value [dict get $coefficients $type]
        if {![regexp {^([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value] || $value <= 0} {
            error "prediction: the fit gives A = '$value' for the ${type}fet, not a number above 0"
        }
    }
    return $coefficients
}

# the fit's A of both types from a samples.csv of the pair Monte Carlo
proc prediction::read_fit {path} {
    set fit [pelgrom::fit $path]
    check_coefficients [dict get $fit a_mv_um]
}

# rows of a sensitivities file as candidates: ni -> {devices sensitivities}; every candidate must
# list the same devices, each once, with its type and fingers
proc prediction::read_sensitivities {path} {
    variable sensitivity_columns
    set rows [tiqsize::read_csv $path $sensitivity_columns]
    if {[llength $rows] == 0} {
        error "prediction: $path lists no sensitivity"
    }
    set candidates [dict create]
    foreach row $rows {
        set where "prediction: $path line [dict get $row line]"
        set ni [dict get $row ni]
        if {![regexp {^[1-9][0-9]*$} $ni]} {
            error "$where: ni '$ni' is not a whole number above 0"
        }
        set name [dict get $row device]
        if {![regexp {^x\w+$} $name]} {
            error "$where: device '$name' is not a device name"
        }
        set type [dict get $row type]
        if {$type ni {n p}} {
            error "$where: type '$type' is neither n nor p"
        }
        set fingers [dict get $row fingers]
        if {![regexp {^[1-9][0-9]*$} $fingers]} {
            error "$where: fingers '$fingers' is not a whole number above 0"
        }
        set gate [dict get $row gate]
        if {![regexp {^\w+$} $gate]} {
            error "$where: gate '$gate' is not a net name"
        }
        set value [tiqsize::number $path $row sensitivity]
        if {[dict exists $candidates $ni sensitivities $name]} {
            error "$where: $name is given twice at ni = $ni"
        }
        set devices [expr {[dict exists $candidates $ni devices] ? [dict get $candidates $ni devices] : {}}]
        dict set candidates $ni devices [linsert $devices end [list $name - $gate - - $type $fingers]]
        dict set candidates $ni sensitivities $name $value
    }
    set reference ""
    foreach ni [lsort -integer [dict keys $candidates]] {
        set names [lsort [dict keys [dict get $candidates $ni sensitivities]]]
        if {$reference eq ""} {
            set reference [list $ni $names]
            continue
        }
        lassign $reference first expected
        set missing {}
        foreach name [lsort -unique [concat $expected $names]] {
            if {$name ni $expected || $name ni $names} {
                lappend missing $name
            }
        }
        if {[llength $missing] > 0} {
            error "prediction: $path has no sensitivity for [join $missing ", "] at one of ni = $first and ni = $ni"
        }
    }
    return $candidates
}

proc prediction::write_sensitivities {path candidates} {
    variable sensitivity_columns
    set rows {}
    foreach ni [lsort -integer [dict keys $candidates]] {
        foreach device [dict get $candidates $ni devices] {
            lassign $device name drain gate source bulk type fingers
            lappend rows [list $ni $name $type $fingers $gate [format %.6f [dict get $candidates $ni sensitivities $name]]]
        }
    }
    tiqsize::write_csv $path $sensitivity_columns $rows
}

# predicted sigma of every candidate, in the order of ni
proc prediction::predictions {candidates coefficients} {
    check_coefficients $coefficients
    set result {}
    foreach ni [lsort -integer [dict keys $candidates]] {
        set devices [dict get $candidates $ni devices]
        set sensitivities [dict get $candidates $ni sensitivities]
        set pair [pair $devices]
        if {[llength $pair] != 2} {
            error "prediction: the candidate ni = $ni has [llength $pair] devices on INP and INN, not two"
        }
        lappend result [list $ni [sigma $devices $sensitivities $coefficients] \
            [combine [lmap device $pair {term $device $sensitivities $coefficients}]]]
    }
    return $result
}

# the smallest ni, a multiple of the pair unit, whose prediction is at most the target
proc prediction::choose {predictions target unit} {
    foreach entry [lsort -integer -index 0 $predictions] {
        lassign $entry ni predicted
        if {$ni % $unit != 0} {
            error "prediction: candidate ni = $ni is not a multiple of the pair unit $unit"
        }
        if {$predicted <= $target} {
            return $entry
        }
    }
    error [format "prediction: no candidate up to ni = %s meets the target of %g mV (the largest gives %.3f mV)" \
        [lindex [lsort -integer -index 0 $predictions] end 0] $target [lindex [lsort -integer -index 0 $predictions] end 1]]
}

proc prediction::delvto_name {tag device} {
    string cat delvto_ $tag _ [lindex $device 0]
}

# a mismatch sample of cells {tag netlist}: one op reads the threshold shift of every device in
# mV, then the bench's search finds each cell's offset; without a seed the mismatch is off
proc prediction::sample_deck {cells seed {process tt} {temp 27} {vdd 3.3}} {
    variable halvings
    set subcircuits {}
    set duts {}
    set before [list op]
    foreach entry $cells {
        lassign $entry tag netlist
        lappend subcircuits {*}[renamed_cell $netlist strongarm_$tag]
        lappend duts [list $tag strongarm_$tag]
        foreach device [devices $netlist] {
            lappend before "let [delvto_name $tag $device] = 1000 * @m.x$tag.[lindex $device 0].m[model [lindex $device 5]]\[delvto\]" \
                "print [delvto_name $tag $device]"
        }
    }
    set title "strongarm offset and threshold shifts[expr {$seed eq "" ? " without mismatch" : ", seed $seed"}]"
    search_deck $title [corner_lines $process $temp $vdd $seed] $subcircuits $duts $halvings $before
}

# offset and threshold shifts of every cell in a finished sample: tag -> {offset mV delvto {device mV}}
proc prediction::sample_read {folder cells} {
    set path [file join $folder ngspice.log]
    set values [log_values $path]
    set offsets [offsets $path [lmap entry $cells {lindex $entry 0}]]
    set result [dict create]
    foreach entry $cells {
        lassign $entry tag netlist
        dict set result $tag offset [dict get $offsets $tag]
        foreach device [devices $netlist] {
            set name [delvto_name $tag $device]
            if {![dict exists $values $name]} {
                error "prediction: $path gives no $name"
            }
            dict set result $tag delvto [lindex $device 0] [dict get $values $name]
        }
    }
    return $result
}

# the offset that the sensitivities give for one sample's threshold shifts against nominal ones
proc prediction::sample_offset {sensitivities delvto nominal} {
    set sum 0.0
    dict for {name value} $sensitivities {
        foreach table [list $delvto $nominal] {
            if {![dict exists $table $name]} {
                error "prediction: no threshold shift of $name in a sample"
            }
        }
        set sum [expr {$sum + $value * ([dict get $delvto $name] - [dict get $nominal $name])}]
    }
    return $sum
}

proc prediction::write_samples {path rows} {
    variable sample_columns
    tiqsize::write_csv $path $sample_columns [lmap row $rows {
        lassign $row seed predicted simulated
        list $seed [format %.6f $predicted] [format %.6f $simulated]
    }]
}

proc prediction::read_samples {path} {
    variable sample_columns
    set rows {}
    set seeds {}
    foreach row [tiqsize::read_csv $path $sample_columns] {
        set seed [dict get $row seed]
        if {![regexp {^[1-9][0-9]*$} $seed] || $seed in $seeds} {
            error "prediction: $path line [dict get $row line]: seed '$seed' is not a new whole number above 0"
        }
        lappend seeds $seed
        lappend rows [list $seed [tiqsize::number $path $row predicted_mv] [tiqsize::number $path $row simulated_mv]]
    }
    if {[llength $rows] < 2} {
        error "prediction: $path holds fewer than two samples"
    }
    return $rows
}

# predicted against simulated offsets of the same samples
proc prediction::model_check {path} {
    variable rms_limit
    variable slope_limits
    set rows [read_samples $path]
    set simulated [lmap row $rows {lindex $row 2}]
    set sigma [mismatch_table::sigma $simulated]
    set squares 0.0
    set product 0.0
    set predicted_squares 0.0
    foreach row $rows {
        lassign $row seed predicted value
        set squares [expr {$squares + ($value - $predicted) ** 2}]
        set product [expr {$product + $predicted * $value}]
        set predicted_squares [expr {$predicted_squares + $predicted * $predicted}]
    }
    if {$sigma == 0 || $predicted_squares == 0} {
        error "prediction: $path holds no spread to compare"
    }
    set rms [expr {sqrt($squares / [llength $rows])}]
    set slope [expr {$product / $predicted_squares}]
    lassign $slope_limits least greatest
    set failures {}
    if {$rms >= $rms_limit * $sigma} {
        lappend failures [format "the RMS difference %.4f mV is %.2f%% of the sigma %.4f mV, not under %g%%" \
            $rms [expr {100.0 * $rms / $sigma}] $sigma [expr {100.0 * $rms_limit}]]
    }
    if {$slope < $least || $slope > $greatest} {
        lappend failures [format "the slope %.4f is outside %g to %g" $slope $least $greatest]
    }
    dict create samples [llength $rows] sigma_mv $sigma rms_mv $rms rms_ratio [expr {$rms / $sigma}] \
        slope $slope pass [expr {[llength $failures] == 0}] failures $failures
}

# the fit of the pair Monte Carlo, from a samples file or from runs that go beside the others
proc prediction::fit_folders {fit out} {
    variable fit_samples
    if {$fit ne ""} {
        return {}
    }
    pelgrom::prepare [file join $out pelgrom] $fit_samples
}

# the whole fit, from the file or from the finished runs
proc prediction::fit_result {fit out folders} {
    if {$fit eq ""} {
        set fit [pelgrom::collect [file join $out pelgrom] $folders]
    }
    set result [pelgrom::fit $fit]
    check_coefficients [dict get $result a_mv_um]
    return $result
}

# sensitivities of one netlist, with the fit runs, where given, beside its deck
proc prediction::measure {netlist folder jobs fit_runs {process tt} {temp 27} {vdd 3.3}} {
    lassign [gate_run $netlist $folder $process $temp $vdd] run devices
    tiqsize::run_all [list $run {*}$fit_runs] $jobs {}
    dict create devices $devices sensitivities [sensitivity_read $run $devices]
}

# sensitivities and prediction at the sizes of one netlist
proc prediction::predict {netlist out jobs fit {process tt} {temp 27} {vdd 3.3}} {
    file delete -force $out
    file mkdir $out
    set fit_runs [fit_folders $fit $out]
    set candidate [measure $netlist [file join $out sensitivities] $jobs $fit_runs $process $temp $vdd]
    set result [fit_result $fit $out $fit_runs]

    set pair [pair [dict get $candidate devices]]
    if {[llength $pair] != 2} {
        error "prediction: $netlist has [llength $pair] devices on INP and INN, not two"
    }
    set candidates [dict create [lindex $pair 0 6] $candidate]
    write_sensitivities [file join $out sensitivities.csv] $candidates
    list $candidates $result [lindex [predictions $candidates [dict get $result a_mv_um]] 0]
}

proc prediction::report {candidates coefficients entry} {
    lassign $entry ni predicted pair
    puts [format "predicted_mv = %.4f" $predicted]
    puts [format "predicted_pair_mv = %.4f" $pair]
    puts [format "predicted_rest_mv = %.4f" [expr {sqrt(max(0.0, $predicted ** 2 - $pair ** 2))}]]
    foreach type {n p} {
        puts [format "a%s_fit_mv_um = %.4f" $type [dict get $coefficients $type]]
    }
    dict for {name value} [dict get $candidates $ni sensitivities] {
        puts [format "sensitivity_%s = %.6f" $name $value]
    }
}

# the pick: candidates of ni in steps of the pair unit with nn, np and nt of the sizes file,
# measured in turn until one meets the target; writes sizes.csv, candidates.csv and sensitivities.csv
proc prediction::pick {sizes_path out jobs fit} {
    variable pair_unit
    variable largest_pair
    variable target_mv
    variable candidate_columns
    variable here
    source [file join $here .. .. blocks strongarm netlist.tcl]
    set sizes [strongarm::read_sizes $sizes_path]
    file delete -force $out
    file mkdir $out

    # the fit runs beside the first candidate
    set fit_runs [fit_folders $fit $out]
    set coefficients ""
    set candidates [dict create]
    set chosen ""
    for {set ni $pair_unit} {$ni <= $largest_pair && $chosen eq ""} {incr ni $pair_unit} {
        set folder [file join $out ni_$ni]
        dict set sizes ni $ni
        set netlist [file join $folder strongarm.spice]
        file mkdir $folder
        tiqsize::write_netlist $netlist [strongarm::netlist $sizes]
        dict set candidates $ni [measure $netlist [file join $folder sensitivities] $jobs $fit_runs]
        if {$coefficients eq ""} {
            set coefficients [dict get [fit_result $fit $out $fit_runs] a_mv_um]
            set fit_runs {}
        }
        write_sensitivities [file join $out sensitivities.csv] $candidates
        set predictions [predictions $candidates $coefficients]
        if {[lindex $predictions end 1] <= $target_mv} {
            set chosen [choose $predictions $target_mv $pair_unit]
        }
    }
    set rows [lmap entry $predictions {
        lassign $entry ni predicted pair
        list $ni [dict get $sizes nn] [dict get $sizes np] [dict get $sizes nt] [format %.4f $predicted] [format %.4f $pair]
    }]
    tiqsize::write_csv [file join $out candidates.csv] $candidate_columns $rows
    if {$chosen eq ""} {
        choose $predictions $target_mv $pair_unit
    }
    dict set sizes ni [lindex $chosen 0]
    tiqsize::write_csv [file join $out sizes.csv] $strongarm::columns [list [lmap column $strongarm::columns {dict get $sizes $column}]]
    list $candidates $coefficients $predictions $chosen
}

proc prediction::parse_options {argv allowed defaults} {
    variable usage
    set options $defaults
    while {[llength $argv] > 0} {
        set argv [lassign $argv word]
        if {$word ni $allowed} {
            error "prediction: unknown argument $word\n$usage"
        }
        if {[llength $argv] == 0} {
            error "prediction: $word needs a value\n$usage"
        }
        set argv [lassign $argv value]
        dict set options [string range $word 2 end] $value
    }
    set jobs [dict get $options jobs]
    if {$jobs eq ""} {
        dict set options jobs [tiqsize::cores]
    } elseif {![regexp {^[1-9][0-9]*$} $jobs]} {
        error "prediction: --jobs $jobs is not a whole number above 0"
    }
    return $options
}

# the offset bench's post under sign-off: the prediction at tt without mismatch, with the fit
# simulated beside it; other runs of the bench get no prediction. The sensitivities are those
# of the schematic netlist at the committed sizes, whichever netlist the bench simulates.
proc prediction::post {netlist} {
    variable cm
    if {[pelgrom::environment SIGNOFF_SEED] ne "" || [pelgrom::environment SIGNOFF_PROCESS] ne "tt"} {
        puts "prediction: made at tt without mismatch only"
        return
    }
    foreach name {SIGNOFF_DIR SIGNOFF_TEMP SIGNOFF_VDD PDK_ROOT} {
        if {[pelgrom::environment $name] eq ""} {
            error "prediction: $name is not set"
        }
    }
    if {[pelgrom::environment SIGNOFF_CM] ne ""} {
        set cm [pelgrom::environment SIGNOFF_CM]
    }
    pelgrom::check_netlist $netlist
    set kit [pelgrom::kit $::env(PDK_ROOT)]
    set out [file join [pelgrom::environment SIGNOFF_DIR] prediction]
    set temp [pelgrom::environment SIGNOFF_TEMP]
    set vdd [pelgrom::environment SIGNOFF_VDD]
    lassign [predict $netlist $out [tiqsize::cores] "" tt $temp $vdd] candidates fit entry
    pelgrom::report $fit $kit [file join $out fit.csv]
    report $candidates [dict get $fit a_mv_um] $entry
}

proc prediction::main {argv} {
    variable usage
    variable target_mv
    set argv [lassign $argv mode]
    switch -- $mode {
        post {
            if {[llength $argv] != 2 || [lindex $argv 0] ne "--schematic"} {
                error "prediction: post takes --schematic FILE\n$usage"
            }
            post [lindex $argv 1]
        }
        predict {
            set options [parse_options $argv {--sensitivities --fit} {sensitivities "" fit "" jobs ""}]
            if {[dict get $options sensitivities] eq "" || [dict get $options fit] eq ""} {
                error "prediction: predict takes --sensitivities and --fit\n$usage"
            }
            set candidates [read_sensitivities [dict get $options sensitivities]]
            if {[dict size $candidates] != 1} {
                error "prediction: [dict get $options sensitivities] holds [dict size $candidates] sizes, not one"
            }
            set coefficients [read_fit [dict get $options fit]]
            report $candidates $coefficients [lindex [predictions $candidates $coefficients] 0]
        }
        pick {
            set options [parse_options $argv {--sizes --fit --out --jobs --sensitivities} \
                {sizes blocks/strongarm/sizes.csv fit "" out build/strongarm/pick jobs "" sensitivities ""}]
            if {[dict get $options sensitivities] ne ""} {
                if {[dict get $options fit] eq ""} {
                    error "prediction: --sensitivities takes --fit\n$usage"
                }
                set candidates [read_sensitivities [dict get $options sensitivities]]
                set coefficients [read_fit [dict get $options fit]]
                set predictions [predictions $candidates $coefficients]
                set chosen [choose $predictions $target_mv $prediction::pair_unit]
            } else {
                lassign [pick [dict get $options sizes] [dict get $options out] [dict get $options jobs] \
                    [dict get $options fit]] candidates coefficients predictions chosen
            }
            foreach entry $predictions {
                lassign $entry ni predicted pair
                puts [format "candidate ni = %d: %.4f mV, %.4f mV from the input pair" $ni $predicted $pair]
            }
            puts "chosen_ni = [lindex $chosen 0]"
            report $candidates $coefficients $chosen
        }
        default {
            error $usage
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {prediction::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
