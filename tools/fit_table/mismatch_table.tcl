source [file join [file dirname [file normalize [info script]]] run_logs.tcl]

namespace eval mismatch_table {
    variable bench fit
    variable corner tt
    # a sigma over 40 samples carries about 11% sampling error, so a pair may differ by this much
    variable agreement 0.30
}

# the thresholds of every sample run under FOLDER/spec/fit: a dict name -> {sample value ...}
proc mismatch_table::read_run {folder names} {
    variable bench
    variable corner
    set runs [glob -nocomplain -type d -directory [file join $folder spec $bench] ${corner}_sample_*]
    if {[llength $runs] == 0} {
        error "mismatch_table: no $corner sample runs of $bench under $folder"
    }
    set samples {}
    foreach run $runs {
        if {![regexp {_sample_([0-9]+)$} $run -> sample]} {
            error "mismatch_table: $run is not a sample run"
        }
        lappend samples [list [scan $sample %d] $run]
    }

    set result [dict create]
    foreach name $names {
        dict set result $name {}
    }
    foreach pair [lsort -integer -index 0 $samples] {
        lassign $pair sample run
        set figures [dict get [run_logs::read_log [file join $run run.log] $names] figures]
        foreach name $names {
            dict lappend result $name $sample [dict get $figures $name]
        }
    }
    return $result
}

# sample standard deviation, with n - 1
proc mismatch_table::sigma {values} {
    set count [llength $values]
    if {$count < 2} {
        error "mismatch_table: a sigma needs two samples or more, not $count"
    }
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    set mean [expr {$sum / $count}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    expr {sqrt($squares / ($count - 1))}
}

# rows of {name sigma_schematic_mv sigma_extracted_mv ratio}; both views must hold the same samples
proc mismatch_table::rows {schematic extracted names} {
    set rows {}
    foreach name $names {
        set s [dict get $schematic $name]
        set e [dict get $extracted $name]
        if {[dict keys $s] ne [dict keys $e]} {
            error "mismatch_table: $name has samples [list [dict keys $s]] on the schematic and [list [dict keys $e]] extracted"
        }
        set sigma_s [expr {1000.0 * [sigma [dict values $s]]}]
        set sigma_e [expr {1000.0 * [sigma [dict values $e]]}]
        if {$sigma_e <= 0.0} {
            error "mismatch_table: $name has no spread extracted"
        }
        lappend rows [list $name $sigma_s $sigma_e [expr {$sigma_s / $sigma_e}]]
    }
    return $rows
}

proc mismatch_table::largest {rows} {
    if {[llength $rows] == 0} {
        error "mismatch_table: no rows"
    }
    set best [lindex $rows 0]
    foreach row $rows {
        if {[lindex $row 3] > [lindex $best 3]} {
            set best $row
        }
    }
    return $best
}

proc mismatch_table::outside {rows} {
    variable agreement
    set result {}
    foreach row $rows {
        if {abs([lindex $row 3] - 1.0) > $agreement} {
            lappend result [lindex $row 0]
        }
    }
    return $result
}

# "fit tt mismatch: vm_1_24=0.94427..0.94484(sigma 0.000406), ..." as printed by signoff sim
proc mismatch_table::printed_sigmas {text} {
    variable bench
    variable corner
    set result [dict create]
    foreach line [split $text \n] {
        if {![regexp "^$bench $corner mismatch: (.+)\$" [string trim $line] -> pairs]} {
            continue
        }
        foreach pair [regexp -all -inline {vm_[0-9]+_[0-9]+=[^,]+} $pairs] {
            if {![regexp {^(vm_[0-9]+_[0-9]+)=\S+\.\.\S+\(sigma (\S+)\)$} $pair -> name value]
                || ![string is double -strict $value]} {
                error "mismatch_table: unparsed figure '$pair'"
            }
            dict set result $name [expr {1000.0 * $value}]
        }
    }
    if {[dict size $result] == 0} {
        error "mismatch_table: no '$bench $corner mismatch' line"
    }
    return $result
}

# signoff prints each sigma to three digits; ours must round to it
proc mismatch_table::compare_printed {rows column printed view} {
    foreach row $rows {
        set name [lindex $row 0]
        if {![dict exists $printed $name]} {
            error "mismatch_table: signoff printed no sigma of $name for the $view run"
        }
        set ours [lindex $row $column]
        set theirs [dict get $printed $name]
        if {abs($ours - $theirs) > 0.006 * $theirs} {
            error [format "mismatch_table: sigma of %s on the %s run is %.4f mV here and %.4g mV in signoff's output" \
                $name $view $ours $theirs]
        }
    }
}

proc mismatch_table::markdown {rows samples} {
    set lines [list "| Np:Nn | Samples | Schematic σ(Vm) (mV) | Extracted σ(Vm) (mV) | Ratio |" "|---|---|---|---|---|"]
    foreach row $rows {
        lassign $row name s e ratio
        regexp {^vm_([0-9]+)_([0-9]+)$} $name -> np nn
        lappend lines [format "| %s:%s | %d | %.2f | %.2f | %.2f |" $np $nn $samples $s $e $ratio]
    }
    lassign [largest $rows] name s e ratio
    lappend lines "" [format "Largest ratio: %.2f (%s)." $ratio $name]
    set outside [outside $rows]
    if {[llength $outside]} {
        lappend lines [format "Outside %d%%: %s." [expr {round(100 * $mismatch_table::agreement)}] [join $outside {, }]]
    } else {
        lappend lines [format "Every pair agrees within %d%%." [expr {round(100 * $mismatch_table::agreement)}]]
    }
    join $lines \n
}

# mismatch_table.tcl SCHEMATIC_FOLDER EXTRACTED_FOLDER: each folder is a signoff sim --out folder,
# with that command's printed output beside it as FOLDER.txt
proc mismatch_table::main {argv} {
    if {[llength $argv] != 2} {
        error "usage: mismatch_table.tcl SCHEMATIC_FOLDER EXTRACTED_FOLDER"
    }
    set names [lmap pair $tiq::fit_ratios {string cat vm_ [join $pair _]}]
    lassign $argv schematic_folder extracted_folder
    set schematic [read_run $schematic_folder $names]
    set extracted [read_run $extracted_folder $names]
    set rows [rows $schematic $extracted $names]
    compare_printed $rows 1 [printed_sigmas [fit_table::read_file $schematic_folder.txt]] schematic
    compare_printed $rows 2 [printed_sigmas [fit_table::read_file $extracted_folder.txt]] extracted
    set samples [dict keys [dict get $schematic [lindex $names 0]]]
    variable corner
    set count [llength $samples]
    set listed [expr {[lindex $samples end] == $count && $count > 2 ? "1 to $count" : [join $samples {, }]}]
    string cat [markdown $rows $count] \
        "\nRuns: $schematic_folder (schematic) and $extracted_folder (extracted), samples $listed at $corner."
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    source [file join [file dirname [info script]] .. .. blocks tiq fit.tcl]
    if {[catch {puts [mismatch_table::main $argv]} message]} {
        puts stderr $message
        exit 1
    }
}
