lappend auto_path [file dirname [file normalize [info script]]]
package require tiqsize
source [file join [file dirname [file normalize [info script]]] .. fit_table mismatch_table.tcl]

namespace eval pelgrom {
    variable usage "usage: pelgrom.tcl ?--out DIR? ?--samples N? ?--jobs J? ?--fit FILE?"
    variable fingers {1 2 4 8 16}
    variable types {n nfet p pfet}
    variable vdd 3.3
    variable temp 27
    variable width 1.0
    variable length 1.0
    # drain current of one finger, in uA
    variable finger_current 1
    variable kit_files {
        global {sky130A libs.tech combined continuous models_global.spice}
        fet {sky130A libs.tech combined continuous models_fet.spice}
        library {sky130A libs.tech combined sky130.lib.spice}
    }
}

# n1 n2 ... p16, the column of each pair in samples.csv and of each vector in pairs.dat
proc pelgrom::columns {} {
    variable fingers
    variable types
    set columns {}
    foreach {letter type} $types {
        foreach count $fingers {
            lappend columns $letter$count
        }
    }
    return $columns
}

# x = sqrt(2) / sqrt(W L N) in 1/um, with the w and l that device_line draws
proc pelgrom::area_factor {count} {
    variable width
    variable length
    expr {sqrt(2.0) / sqrt($width * $length * $count)}
}

proc pelgrom::deck {seed library} {
    variable fingers
    variable vdd
    variable temp
    variable finger_current
    set lines [list "pelgrom pairs, seed $seed" {*}$library ".temp $temp" ".option seed=$seed" "vdd VDD 0 $vdd"]

    # diode-connected pairs on one current per finger
    foreach count $fingers {
        foreach side {a b} {
            set node n${count}_$side
            lappend lines [tiqsize::device_line x$node $node $node 0 0 nfet $count] \
                "i$node VDD $node [expr {$count * $finger_current}]u"
        }
    }
    foreach count $fingers {
        foreach side {a b} {
            set node p${count}_$side
            lappend lines [tiqsize::device_line x$node $node $node VDD VDD pfet $count] \
                "i$node $node 0 [expr {$count * $finger_current}]u"
        }
    }

    # gate differences in mV
    lappend lines .control "set wr_singlescale" "set wr_vecnames" "option numdgt=9" op
    foreach column [columns] {
        lappend lines "let $column = 1000 * (v(${column}_a) - v(${column}_b))"
    }
    lappend lines "wrdata pairs.dat [columns]" .endc .end
    return "[join $lines \n]\n"
}

# the ten differences of a finished run in mV, in the order of columns
proc pelgrom::read_run {folder} {
    set path [file join $folder pairs.dat]
    set rows [tiqsize::read_data $path [columns]]
    if {[llength $rows] != 1} {
        error "pelgrom: $path holds [llength $rows] rows, not one"
    }
    return [lrange [lindex $rows 0] 1 end]
}

# run folders of seeds 1 to samples, to be run by tiqsize::run_all and read by collect
proc pelgrom::prepare {out samples} {
    set library [tiqsize::library_lines tt_mm]
    set folders {}
    for {set seed 1} {$seed <= $samples} {incr seed} {
        lappend folders [tiqsize::prepare_run [file join $out runs seed_$seed] [deck $seed $library]]
    }
    return $folders
}

proc pelgrom::simulate {out samples jobs} {
    set folders [prepare $out $samples]
    tiqsize::run_all $folders $jobs {}
    collect $out $folders
}

# samples.csv from finished runs, one row a seed in the order of folders; every run must have
# written its gate differences
proc pelgrom::collect {out folders} {
    foreach folder $folders {
        tiqsize::check_run $folder {pairs.dat "gate differences"}
    }
    set rows {}
    set seed 0
    foreach folder $folders {
        incr seed
        lappend rows [list $seed {*}[lmap value [read_run $folder] {format %.6f $value}]]
    }
    set path [file join $out samples.csv]
    tiqsize::write_csv $path [list seed {*}[columns]] $rows
    return $path
}

# sample sigma of every pair and the fit sigma = A x through the origin, from samples.csv alone
proc pelgrom::fit {path} {
    variable fingers
    variable types
    set columns [columns]
    set rows [tiqsize::read_csv $path [list seed {*}$columns]]
    if {[llength $rows] < 2} {
        error "pelgrom: $path holds fewer than two samples"
    }
    if {[dict size [lindex $rows 0]] != [llength $columns] + 2} {
        error "pelgrom: $path has columns other than seed and [join $columns ,]"
    }
    set seeds {}
    set values [dict create]
    foreach row $rows {
        set seed [dict get $row seed]
        if {![regexp {^[1-9][0-9]*$} $seed] || $seed in $seeds} {
            error "pelgrom: $path line [dict get $row line]: seed '$seed' is not a new whole number above 0"
        }
        lappend seeds $seed
        foreach column $columns {
            dict lappend values $column [tiqsize::number $path $row $column]
        }
    }

    set count [llength $rows]
    set sigma [dict map {column list} $values {mismatch_table::sigma $list}]

    set coefficient [dict create]
    foreach {letter type} $types {
        set product 0.0
        set square 0.0
        foreach number $fingers {
            set x [area_factor $number]
            set product [expr {$product + $x * [dict get $sigma $letter$number]}]
            set square [expr {$square + $x * $x}]
        }
        dict set coefficient $letter [expr {$product / $square}]
    }
    dict create samples $count sigma $sigma a_mv_um $coefficient
}

# one plain number given as name = value somewhere in text
proc pelgrom::kit_number {path text name} {
    set pattern "(?:^|\\s)$name\\s*=\\s*(\\S+)"
    set matches [regexp -all -inline -nocase -- $pattern $text]
    if {[llength $matches] == 0} {
        error "pelgrom: $path gives no $name"
    }
    if {[llength $matches] > 2} {
        error "pelgrom: $path gives $name more than once"
    }
    set value [regsub {;.*$} [lindex $matches 1] ""]
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
        error "pelgrom: $path gives $name as '$value', not a number"
    }
    return $value
}

# kit A of each device type in mV um, from the kit's sw_mm_vth0 and the tt_mm mismatch_factor
proc pelgrom::kit {root} {
    variable types
    variable kit_files
    set paths [dict map {name parts} $kit_files {file join $root {*}$parts}]

    set path [dict get $paths global]
    set text [join [tiqsize::statements $path] \n]
    set kit [dict create]
    foreach {letter type} $types {
        dict set kit $letter [kit_number $path $text sw_mm_vth0_sky130_fd_pr__${type}_g5v0d10v5]
    }

    set path [dict get $paths library]
    set text [join [tiqsize::section $path tt_mm] \n]
    if {[kit_number $path $text MC_MM_SWITCH] != 1} {
        error "pelgrom: the tt_mm section of $path does not set MC_MM_SWITCH to 1"
    }
    set factor [kit_number $path $text mismatch_factor]

    # a subcircuit with any other random draw is refused, because the kit figure is the sigma of
    # one device only while the sw_mm_vth0 term is its single draw
    set path [dict get $paths fet]
    set statements [tiqsize::statements $path]
    foreach {letter type} $types {
        set name sky130_fd_pr__${type}_g5v0d10v5
        set start [lsearch -regexp $statements "^\\s*\\.subckt\\s+$name\\s"]
        set end [lsearch -start [expr {$start + 1}] -regexp $statements {^\s*\.ends\M}]
        if {$start < 0 || $end < 0} {
            error "pelgrom: $path has no subcircuit $name"
        }
        set body [string tolower [regsub -all {\s+} [join [lrange $statements $start $end] " "] ""]]
        set term [string tolower "sw_mm_vth0_$name*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)"]
        if {[regexp -all {agauss\(} $body] != 1 || [string first $term $body] < 0} {
            error "pelgrom: $name in $path does not draw its mismatch as sw_mm_vth0_$name * mismatch_factor / sqrt(l w mult) alone"
        }
    }

    dict map {letter value} $kit {expr {$value * $factor * 1000.0}}
}

# kit devices of a netlist, each of which must be a finger that the fit covers: one of the two
# fitted devices at w = 1 um and l = 1 um
proc pelgrom::check_netlist {path} {
    variable types
    set models [lmap {letter type} $types {string cat sky130_fd_pr__ $type _g5v0d10v5}]
    set devices 0
    foreach line [tiqsize::statements $path] {
        set words [regexp -all -inline {\S+} [regsub -all {\s*=\s*} $line =]]
        set model [lsearch -inline -nocase -regexp $words {^sky130_fd_pr__}]
        if {$model eq "" || ![regexp -nocase {^[xm]} [lindex $words 0]]} {
            continue
        }
        if {[string tolower $model] ni $models} {
            error "pelgrom: $path holds [lindex $words 0], a $model, which the fit does not cover"
        }
        foreach key {w l} {
            set value [lsearch -inline -nocase -regexp $words "^$key="]
            if {![regexp -nocase {^[wl]=(1|1\.0*|1u|1e-0?6)$} $value]} {
                error "pelgrom: $path holds [lindex $words 0] with '$value', not a finger of 1 um by 1 um"
            }
        }
        incr devices
    }
    if {$devices == 0} {
        error "pelgrom: $path holds no kit device"
    }
    return $devices
}

# prints the figures of a fit against the kit's A, and writes fit.csv where a path is given
proc pelgrom::report {fit kit csv} {
    variable fingers
    variable types
    set figures [dict create]
    set rows {}
    foreach {letter type} $types {
        set measured [dict get $fit a_mv_um $letter]
        set expected [dict get $kit $letter]
        dict set figures a${letter}_mv_um $measured
        dict set figures a${letter}_kit_mv_um $expected
        dict set figures a${letter}_ratio [expr {$measured / $expected}]
        foreach count $fingers {
            set x [area_factor $count]
            lappend rows [list $type $count [format %.4f [dict get $fit sigma $letter$count]] \
                [format %.4f [expr {$measured * $x}]] [format %.4f [expr {$expected * $x}]]]
        }
    }
    if {$csv ne ""} {
        tiqsize::write_csv $csv {type fingers sigma_mv predicted_mv kit_mv} $rows
    }

    foreach figure {mv_um kit_mv_um ratio} {
        foreach {letter type} $types {
            puts [format "a%s_%s = %.4f" $letter $figure [dict get $figures a${letter}_$figure]]
        }
    }
    dict for {column sigma} [dict get $fit sigma] {
        puts [format "sigma_%s_mv = %.4f" $column $sigma]
    }
    puts "samples = [dict get $fit samples]"
}

proc pelgrom::environment {name} {
    expr {[info exists ::env($name)] ? $::env($name) : ""}
}

proc pelgrom::parse_options {argv} {
    variable usage
    set out build/pelgrom
    if {[environment SIGNOFF_DIR] ne ""} {
        set out [file join [environment SIGNOFF_DIR] pelgrom]
    }
    set options [dict create out $out samples 200 jobs "" fit ""]
    while {[llength $argv] > 0} {
        set argv [lassign $argv word]
        if {$word ni {--out --samples --jobs --fit}} {
            error "pelgrom: unknown argument $word\n$usage"
        }
        if {[llength $argv] == 0} {
            error "pelgrom: $word needs a value\n$usage"
        }
        set argv [lassign $argv value]
        dict set options [string range $word 2 end] $value
    }
    if {![regexp {^[1-9][0-9]*$} [dict get $options samples]] || [dict get $options samples] < 2} {
        error "pelgrom: --samples [dict get $options samples] is not a whole number of two or more"
    }
    if {[dict get $options jobs] ne "" && ![regexp {^[1-9][0-9]*$} [dict get $options jobs]]} {
        error "pelgrom: --jobs [dict get $options jobs] is not a whole number above 0"
    }
    return $options
}

proc pelgrom::main {argv} {
    set options [parse_options $argv]
    set process [environment SIGNOFF_PROCESS]
    if {$process ne "" && $process ne "tt"} {
        error "pelgrom: the fit is made at tt only, not at $process"
    }
    tiqsize::library_path
    set kit [kit $::env(PDK_ROOT)]
    set netlist [environment SIGNOFF_NETLIST]
    if {$netlist ne ""} {
        set devices [check_netlist $netlist]
    }

    set path [dict get $options fit]
    if {$path eq ""} {
        set out [dict get $options out]
        file delete -force [file join $out runs] [file join $out samples.csv] [file join $out fit.csv]
        file mkdir $out
        set jobs [dict get $options jobs]
        if {$jobs eq ""} {
            set jobs [tiqsize::cores]
        }
        set path [simulate $out [dict get $options samples] $jobs]
    }
    set fit [fit $path]
    if {[dict get $options fit] eq ""} {
        set csv [file join $out fit.csv]
    } else {
        set csv ""
    }
    report $fit $kit $csv
    if {$netlist ne ""} {
        puts "netlist_fingers = $devices"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {pelgrom::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
