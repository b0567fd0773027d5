source [file join [file dirname [file normalize [info script]]] .. .. blocks strongarm netlist.tcl]
source [file join [file dirname [file normalize [info script]]] .. .. tools fit_table mismatch_table.tcl]

namespace eval size_table {
    variable columns {name cm ni nn np nt}
    variable usage "usage: size_table.tcl CANDIDATES OUT ?--samples N? ?--jobs J? ?--report?"
}

proc size_table::read_candidates {path} {
    variable columns
    lmap entry [strongarm::read_named $path $columns {^[A-Za-z0-9_.]+$} size_table candidate] {
        lassign $entry name row counts
        set cm [tiqsize::number $path $row cm]
        if {$cm <= 0} {
            error "size_table: $path line [dict get $row line]: cm $cm is not above 0 V"
        }
        dict create name $name cm $cm {*}$counts
    }
}

# the one value printed as "name = number" in a run log
proc size_table::figure {log name} {
    set values {}
    foreach line [split [tiqsize::read_text $log] \n] {
        if {[regexp "^\\s*$name\\s*=\\s*(.*?)\\s*\$" $line -> value]} {
            if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
                error "size_table: $log has $name = '$value', not a number"
            }
            lappend values $value
        }
    }
    if {[llength $values] != 1} {
        error "size_table: $log prints $name [llength $values] times, not once"
    }
    return [lindex $values 0]
}

# offset sigma of the mismatch samples under folder, which must hold exactly samples runs
proc size_table::offset_sigma {folder samples} {
    set logs [glob -nocomplain -directory [file join $folder spec offset] tt_*sample_*/run.log]
    if {[llength $logs] != $samples} {
        error "size_table: $folder holds [llength $logs] offset samples, not $samples"
    }
    mismatch_table::sigma [lmap log $logs {figure $log offset_mv}]
}

# slowest settle_ns under folder and the run that gave it
proc size_table::worst_settle {folder} {
    set logs [lsort [glob -nocomplain -directory [file join $folder spec settle] */run.log]]
    if {[llength $logs] == 0} {
        error "size_table: $folder holds no settle run"
    }
    set worst {}
    foreach log $logs {
        set value [figure $log settle_ns]
        if {[llength $worst] == 0 || $value > [lindex $worst 0]} {
            set where [file tail [file dirname $log]]
            regexp {^(.+)_cm_[^_]+_vdd_([^_]+)$} $where -> corner vdd
            if {[info exists corner]} {
                set where "$corner, $vdd V"
                unset corner
            }
            set worst [list $value $where]
        }
    }
    return $worst
}

proc size_table::simulate {candidate out samples jobs} {
    set folder [file join $out [dict get $candidate name]]
    file delete -force $folder
    file mkdir $folder
    set sizes [dict filter $candidate key ni nn np nt]
    set netlist [file join $folder strongarm.spice]
    tiqsize::write_netlist $netlist [strongarm::netlist $sizes]

    # signoff sim exits with 1 where a row misses, so the logs decide
    set common [list -D netlist=$netlist --at cm=[dict get $candidate cm] -j $jobs --schematic]
    foreach {bench options} [list offset [list --corner tt --samples $samples] settle [list --at vdd=3.0,3.6]] {
        catch {exec signoff sim signoff/strongarm.toml $bench {*}$common {*}$options \
            --out [file join $folder $bench] > [file join $folder $bench.txt] 2>@1}
    }
}

proc size_table::row {candidate out samples} {
    set folder [file join $out [dict get $candidate name]]
    lassign [worst_settle [file join $folder settle]] settle where
    list {*}[dict values [dict filter $candidate key name cm ni nn np nt]] \
        [format %.2f [offset_sigma [file join $folder offset] $samples]] [format %.2f $settle] $where
}

proc size_table::table {rows samples} {
    set lines [list "| Candidate | CM (V) | Ni | Nn | Np | Nt | Offset σ, $samples samples (mV) | Slowest decision at 1 mV (ns) | Where |" \
        "|---|---|---|---|---|---|---|---|---|"]
    foreach row $rows {
        lappend lines "| [join $row " | "] |"
    }
    join $lines \n
}

proc size_table::main {argv} {
    variable usage
    if {[llength $argv] < 2} {
        error $usage
    }
    set argv [lassign $argv path out]
    set samples 100
    set jobs 1
    set report 0
    while {[llength $argv] > 0} {
        set argv [lassign $argv word]
        switch -- $word {
            --samples - --jobs {
                set argv [lassign $argv value]
                if {![string is integer -strict $value] || $value < 1} {
                    error "size_table: $word '$value' is not a whole number above 0"
                }
                set [string range $word 2 end] $value
            }
            --report {
                set report 1
            }
            default {
                error "size_table: unknown argument $word\n$usage"
            }
        }
    }
    set candidates [read_candidates $path]
    if {!$report} {
        foreach candidate $candidates {
            simulate $candidate $out $samples $jobs
        }
    }
    puts [table [lmap candidate $candidates {row $candidate $out $samples}] $samples]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {size_table::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
