lappend auto_path [file dirname [file normalize [info script]]]
package require tiqsize

namespace eval tiqsize {
    variable usage "usage: tiqsize.tcl ?--out DIR? ?--limits FILE? ?--corners NAME,...? ?--jobs N? ?TARGETS.csv ...?"
    variable sizing_corner tt
}

# one sweep per corner, run side by side; returns {corner name ...} -> thresholds by tag
proc tiqsize::sweep_corners {out stage corners inverters jobs} {
    set folders {}
    foreach corner $corners {
        set folder [file join $out runs ${stage}_[dict get $corner name]]
        prepare_run $folder [inverter_deck $stage $corner $inverters]
        lappend folders $folder
    }
    run_all $folders [expr {min($jobs, [llength $folders])}]
    set tags [lmap inverter $inverters {lindex $inverter 0}]
    set result [dict create]
    foreach corner $corners folder $folders {
        dict set result [dict get $corner name] [thresholds $folder $tags]
    }
    return $result
}

proc tiqsize::fit_all {out corners jobs} {
    set inverters [fit_inverters]
    set measured [sweep_corners $out fit $corners $inverters $jobs]
    set fits [dict create]
    foreach corner $corners {
        set name [dict get $corner name]
        set points [lmap inverter $inverters {
            lassign $inverter tag np nn
            list $np $nn [dict get $measured $name $tag]
        }]
        dict set fits $name [fit $name [dict get $corner vdd] $points]
    }
    return $fits
}

# targets_even.csv gives fingers_even.csv, and targets.csv gives fingers.csv
proc tiqsize::fingers_name {path} {
    set stem [file rootname [file tail $path]]
    if {$stem eq "targets"} {
        return fingers
    }
    return fingers_[regsub {^targets_} $stem ""]
}

proc tiqsize::select_corners {limits names} {
    set corners [read_corners $limits]
    if {$names eq ""} {
        return $corners
    }
    set chosen {}
    foreach name [split $names ,] {
        set match [lsearch -inline -index 1 -exact [lmap corner $corners {list $corner [dict get $corner name]}] $name]
        if {$match eq ""} {
            error "tiqsize: $limits has no corner $name"
        }
        lappend chosen [lindex $match 0]
    }
    return $chosen
}

proc tiqsize::parse_options {argv} {
    variable usage
    set options [dict create out build/tiqsize limits signoff/tiq.limits.toml corners "" jobs "" targets {}]
    while {[llength $argv] > 0} {
        set argv [lassign $argv word]
        switch -- $word {
            --out - --limits - --corners - --jobs {
                if {[llength $argv] == 0} {
                    error "tiqsize: $word needs a value\n$usage"
                }
                set argv [lassign $argv value]
                dict set options [string range $word 2 end] $value
            }
            default {
                if {[string match -* $word]} {
                    error "tiqsize: unknown option $word\n$usage"
                }
                dict lappend options targets $word
            }
        }
    }
    return $options
}

proc tiqsize::main {argv} {
    variable sizing_corner
    set options [parse_options $argv]
    set out [dict get $options out]

    # old outputs go first, so that a run that fails for any reason leaves none behind
    foreach old [glob -nocomplain -directory $out fit.csv check.csv fingers*.csv] {
        file delete $old
    }
    find_ngspice
    library_path

    set corners [select_corners [dict get $options limits] [dict get $options corners]]
    set corner_names [lmap corner $corners {dict get $corner name}]
    set jobs [dict get $options jobs]
    if {$jobs eq ""} {
        set jobs [cores]
    }

    # every input is read before the first run
    set sets {}
    set target_files {}
    foreach path [dict get $options targets] {
        set name [fingers_name $path]
        if {[dict exists $sets $name]} {
            error "tiqsize: two target files would both write $name.csv"
        }
        dict set sets $name [read_targets $path]
        dict set target_files $name [file tail $path]
    }
    if {[dict size $sets] > 0 && $sizing_corner ni $corner_names} {
        error "tiqsize: sizing needs the corner $sizing_corner among the corners ([join $corner_names ,])"
    }
    file mkdir $out

    set fits [fit_all $out $corners $jobs]
    set fit_rows [lmap corner $corners {
        set fit [dict get $fits [dict get $corner name]]
        list [dict get $corner name] [dict get $corner vdd] [dict get $corner temp] \
            [format %.4f [dict get $fit vtn]] [format %.4f [dict get $fit vtp]] \
            [format %.4f [dict get $fit r]] [format %.2f [dict get $fit residual_mv]]
    }]
    if {[dict size $sets] == 0} {
        write_csv [file join $out fit.csv] {corner vdd_v temp_c vtn_v vtp_v r residual_mv} $fit_rows
        return
    }

    # size at the sizing corner, then check every chosen inverter at every corner
    set sizing_fit [dict get $fits $sizing_corner]
    set chosen [dict create]
    set inverters {}
    set number 0
    dict for {name targets} $sets {
        incr number
        dict set chosen $name [size $sizing_fit $targets]
        set index 0
        foreach row [dict get $chosen $name] {
            incr index
            lappend inverters [list ${number}_$index [dict get $row np] [dict get $row nn]]
        }
    }
    set simulated [sweep_corners $out check $corners $inverters $jobs]

    set check_rows {}
    set fingers [dict create]
    set number 0
    dict for {name rows} $chosen {
        incr number
        set index 0
        foreach target [dict get $sets $name] row $rows {
            incr index
            set np [dict get $row np]
            set nn [dict get $row nn]
            foreach corner $corner_names {
                set fit [dict get $fits $corner]
                set predicted [threshold $fit $np $nn]
                set vm [dict get $simulated $corner ${number}_$index]
                set error_mv [expr {($vm - $predicted) * 1000.0}]
                lappend check_rows [list $name $corner $index $np $nn \
                    [format %.4f $predicted] [format %.4f $vm] [format %.2f $error_mv]]
                if {$corner eq $sizing_corner} {
                    dict lappend fingers $name [list $index $target $np $nn [format %.4f $predicted] \
                        [format %.4f $vm] [format %.2f $error_mv] [format %.2f [dict get $row target_error_mv]]]
                }
            }
        }
    }
    write_csv [file join $out fit.csv] {corner vdd_v temp_c vtn_v vtp_v r residual_mv} $fit_rows
    write_csv [file join $out check.csv] {set corner index np nn predicted_v simulated_v error_mv} $check_rows
    variable fingers_columns
    dict for {name rows} $fingers {
        write_csv [file join $out $name.csv] $fingers_columns $rows \
            "written by tools/tiqsize/tiqsize.tcl from [dict get $target_files $name]"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {tiqsize::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
