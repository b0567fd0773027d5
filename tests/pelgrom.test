package require tcltest
namespace import -force tcltest::*

source tools/tiqsize/pelgrom.tcl

# the pelgrom_* samples files and pelgrom_nokit are written by tests/cases/pelgrom_cases.tcl
set pelgrom_out build/tests/pelgrom

proc pelgrom_write {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# exit status and trimmed output of the tool
proc pelgrom_cli {args} {
    set status 0
    if {[catch {exec tclsh tools/tiqsize/pelgrom.tcl {*}$args 2>@1} output options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : $code}]
        regsub {\n?child process exited abnormally$} $output "" output
    }
    list $status [string trim $output]
}

proc pelgrom_near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance ? "near" : "$value, not $expected"}
}

# the figures the sign-off tool reads, in their printed order
set pelgrom_names {an_mv_um ap_mv_um an_kit_mv_um ap_kit_mv_um an_ratio ap_ratio
    sigma_n1_mv sigma_n2_mv sigma_n4_mv sigma_n8_mv sigma_n16_mv
    sigma_p1_mv sigma_p2_mv sigma_p4_mv sigma_p8_mv sigma_p16_mv samples}

# fit of made-up samples
test pelgrom-exact "sigmas on the line of 8.2 and 12 mV um give back exactly those A" -body {
    set fit [pelgrom::fit tests/cases/pelgrom_exact.csv]
    list [dict get $fit samples] [pelgrom_near [dict get $fit a_mv_um n] 8.2 1e-9] \
        [pelgrom_near [dict get $fit a_mv_um p] 12.0 1e-9]
} -result {3 near near}

foreach name {exact unequal} {
    test pelgrom-order-$name "the $name samples give the same fit with columns reversed and rows shuffled" -body {
        set forward [pelgrom::fit tests/cases/pelgrom_$name.csv]
        set reversed [pelgrom::fit tests/cases/pelgrom_${name}_reversed.csv]
        set differences {}
        foreach key {sigma a_mv_um} {
            dict for {column value} [dict get $forward $key] {
                if {abs($value - [dict get $reversed $key $column]) > 1e-12} {
                    lappend differences "$key $column"
                }
            }
        }
        list [dict size [dict get $reversed sigma]] $differences
    } -result {10 {}}
}

foreach name {unequal unequal_reversed} {
    test pelgrom-sigmas-$name "every pair of pelgrom_$name.csv keeps its own sigma" -body {
        dict map {column sigma} [dict get [pelgrom::fit tests/cases/pelgrom_$name.csv] sigma] {
            format %.9f $sigma
        }
    } -result {n1 10.000000000 n2 6.000000000 n4 5.000000000 n8 4.000000000 n16 2.000000000 p1 20.000000000 p2 14.000000000 p4 9.000000000 p8 7.000000000 p16 3.000000000}
}

# x = sqrt(2 / N) is sqrt(2), 1, 1/sqrt(2), 1/2 and 1/(2 sqrt(2)) for N = 1, 2, 4, 8 and 16,
# so the sum of x^2 is 2 + 1 + 1/2 + 1/4 + 1/8 = 3.875
#   nfet sigmas 10, 6, 5, 4, 2 mV: sum of x sigma = 10 sqrt(2) + 6 + 5/sqrt(2) + 2 + 1/sqrt(2)
#     = 8 + 13 sqrt(2) = 26.384776, so A = 26.384776 / 3.875 = 6.808975 mV um
#   pfet sigmas 20, 14, 9, 7, 3 mV: sum of x sigma = 20 sqrt(2) + 14 + 9/sqrt(2) + 3.5 + 1.5/sqrt(2)
#     = 17.5 + 25.25 sqrt(2) = 53.208892, so A = 53.208892 / 3.875 = 13.731327 mV um
test pelgrom-hand "the fit of unequal sigmas matches a hand calculation" -body {
    set fit [pelgrom::fit tests/cases/pelgrom_unequal.csv]
    list [pelgrom_near [dict get $fit a_mv_um n] 6.808975 1e-6] [pelgrom_near [dict get $fit a_mv_um p] 13.731327 1e-6]
} -result {near near}

# refused samples files
foreach {name message} {
    no_such      {tiqsize: cannot read tests/cases/pelgrom_no_such.csv}
    text         {tiqsize: tests/cases/pelgrom_text.csv line 4: p4 '-9.0000O0000000' is not a number}
    short_row    {tiqsize: tests/cases/pelgrom_short_row.csv line 5: 10 fields where the header has 11}
    wrong_header {tiqsize: tests/cases/pelgrom_wrong_header.csv has no n16 column}
    extra_column {pelgrom: tests/cases/pelgrom_extra_column.csv has columns other than seed and n1,n2,n4,n8,n16,p1,p2,p4,p8,p16}
    one_sample   {pelgrom: tests/cases/pelgrom_one_sample.csv holds fewer than two samples}
} {
    test pelgrom-refused-$name "pelgrom_$name.csv is refused" -body {
        pelgrom::fit tests/cases/pelgrom_$name.csv
    } -returnCodes error -result $message
}

# kit figures
test pelgrom-kit "the kit gives 8.2 mV um for the nfet and 12 mV um for the pfet" -body {
    dict map {letter value} [pelgrom::kit $::env(PDK_ROOT)] {format %.4f $value}
} -result {n 8.2000 p 12.0000}

test pelgrom-kit-nokit "a kit without the pfet figure is refused" -body {
    pelgrom::kit tests/cases/pelgrom_nokit
} -returnCodes error -result {pelgrom: tests/cases/pelgrom_nokit/sky130A/libs.tech/combined/continuous/models_global.spice gives no sw_mm_vth0_sky130_fd_pr__pfet_g5v0d10v5}

test pelgrom-kit-missing "a kit folder without its files is refused" -body {
    pelgrom::kit $pelgrom_out/nokit
} -returnCodes error -result {tiqsize: cannot read build/tests/pelgrom/nokit/sky130A/libs.tech/combined/continuous/models_global.spice}

# deck
test pelgrom-deck "one deck holds all twenty kit devices, nfets first, with mult equal to m" -body {
    set deck [pelgrom::deck 7 [tiqsize::library_lines tt_mm]]
    set names [regexp -all -inline -line {^x\S+} $deck]
    list [tiqsize::check_multipliers $deck deck] $names [regexp -all -line {^\.option seed=7$} $deck] \
        [regexp -all -line {^\.param MC_MM_SWITCH=1$} $deck] \
        [regexp -all -line {^\.include "/\S+/combined/continuous/models_fet.spice"$} $deck] \
        [regexp -all -line {^\.lib} $deck] [regexp -all -line {^i\S+ \S+ \S+ [0-9]+u$} $deck]
} -result {20 {xn1_a xn1_b xn2_a xn2_b xn4_a xn4_b xn8_a xn8_b xn16_a xn16_b xp1_a xp1_b xp2_a xp2_b xp4_a xp4_b xp8_a xp8_b xp16_a xp16_b} 1 1 1 0 20}

# finished runs
set pelgrom_header " vdd [join [pelgrom::columns] { }]\n"
set pelgrom_values " 3.3 1 2 3 4 5 6 7 8 9 10\n"
foreach {name log data failure message} {
    clean   "Note: ok\n" values "" {1 2 3 4 5 6 7 8 9 10}
    error   "Error: unknown subckt: xn1_a\n" values "" {tiqsize: ngspice failed in build/tests/pelgrom/read_error: Error: unknown subckt: xn1_a}
    inline_error "Reference value :  0.00000e+00Error: no such device\n" values "" {tiqsize: ngspice failed in build/tests/pelgrom/read_inline_error: Reference value :  0.00000e+00Error: no such device}
    exit    "Note: ok\n" values "child process exited abnormally" {tiqsize: ngspice failed in build/tests/pelgrom/read_exit: child process exited abnormally}
    no_data "Note: ok\n" "" "" {tiqsize: ngspice wrote no gate differences in build/tests/pelgrom/read_no_data}
    nan     "Note: ok\n" nan "" {tiqsize: build/tests/pelgrom/read_nan/pairs.dat line 2 is unparsed: 3.3 1 2 3 4 nan 6 7 8 9 10}
    no_log  "" values "" {tiqsize: ngspice left no log in build/tests/pelgrom/read_no_log}
} {
    test pelgrom-read-$name "a run folder with [string map {_ " "} $name] is read as expected" -setup {
        set folder $pelgrom_out/read_$name
        file delete -force $folder
        file mkdir $folder
        if {$log ne ""} {
            pelgrom_write $folder/ngspice.log $log
        }
        if {$data ne ""} {
            pelgrom_write $folder/pairs.dat $pelgrom_header[expr {$data eq "nan" ? [string map {" 5 " " nan "} $pelgrom_values] : $pelgrom_values}]
        }
    } -body {
        set tiqsize::exit_status($folder) $failure
        tiqsize::check_run $folder {pairs.dat "gate differences"}
        pelgrom::read_run $folder
    } -returnCodes [expr {$name eq "clean" ? "ok" : "error"}] -result $message
}

# command line
test pelgrom-cli-fit "--fit prints every figure by name" -body {
    lassign [pelgrom_cli --fit tests/cases/pelgrom_exact.csv] status output
    set figures [dict create]
    foreach line [split $output \n] {
        if {![regexp {^(\w+) = (\S+)$} $line -> name value]} {
            error "unparsed line: $line"
        }
        dict set figures $name $value
    }
    list $status [expr {[dict keys $figures] eq [list {*}$pelgrom_names]}] [dict get $figures an_mv_um] \
        [dict get $figures ap_ratio] [dict get $figures sigma_n4_mv] [dict get $figures samples]
} -result {0 1 8.2000 1.0000 5.7983 3}

foreach {name environment arguments message} {
    process {SIGNOFF_PROCESS=ss} {--fit tests/cases/pelgrom_exact.csv} {pelgrom: the fit is made at tt only, not at ss}
    samples {} {--samples 1} {pelgrom: --samples 1 is not a whole number of two or more}
    jobs    {} {--jobs 0} {pelgrom: --jobs 0 is not a whole number above 0}
    option  {} {--seed 3} {pelgrom: unknown argument --seed\n$pelgrom::usage}
    missing {} {--fit tests/cases/pelgrom_no_such.csv} {tiqsize: cannot read tests/cases/pelgrom_no_such.csv}
} {
    test pelgrom-cli-$name "the command line refuses its $name case" -body {
        set status 0
        if {[catch {exec env {*}$environment tclsh tools/tiqsize/pelgrom.tcl {*}$arguments 2>@1} output options]} {
            set status [lindex [dict get $options -errorcode] 2]
            regsub {\n?child process exited abnormally$} $output "" output
        }
        list $status [string trim $output]
    } -result [list 1 [subst $message]]
}

# a short real run
test pelgrom-run "four samples run, each a row of ten finite gate differences of some millivolts" -setup {
    file delete -force $pelgrom_out/run
} -body {
    lassign [pelgrom_cli --out $pelgrom_out/run --samples 4 --jobs 2] status output
    if {$status != 0} {
        error "the tool failed: $output"
    }
    set rows [tiqsize::read_csv $pelgrom_out/run/samples.csv [list seed {*}[pelgrom::columns]]]
    set large 0
    set count 0
    set sum 0.0
    foreach row $rows {
        foreach column [pelgrom::columns] {
            set value [tiqsize::number $pelgrom_out/run/samples.csv $row $column]
            if {abs($value) >= 100.0} {
                incr large
            }
            set sum [expr {$sum + $value ** 2}]
            incr count
        }
    }
    set rms [expr {sqrt($sum / $count)}]
    list [llength [split $output \n]] [lmap row $rows {dict get $row seed}] $count $large \
        [expr {$rms > 2.0 && $rms < 30.0 ? "millivolts" : "rms $rms mV"}] \
        [llength [tiqsize::read_csv $pelgrom_out/run/fit.csv {type fingers sigma_mv predicted_mv kit_mv}]] \
        [llength [glob -directory $pelgrom_out/run/runs seed_*/pairs.dat]]
} -result {17 {1 2 3 4} 40 0 millivolts 10 4}

# the netlist under sign-off must be built of the fitted fingers
test pelgrom-netlist-cell "the committed cell holds 15 fitted fingers" -body {
    pelgrom::check_netlist blocks/strongarm/strongarm.spice
} -result 15

foreach {name message} {
    wide  {pelgrom: tests/cases/pelgrom_netlist_wide.spice holds xnlq with 'w=2', not a finger of 1 um by 1 um}
    thin  {pelgrom: tests/cases/pelgrom_netlist_thin.spice holds xrsq, a sky130_fd_pr__pfet_01v8, which the fit does not cover}
    empty {pelgrom: tests/cases/pelgrom_netlist_empty.spice holds no kit device}
    none  {tiqsize: cannot read tests/cases/pelgrom_netlist_none.spice}
} {
    test pelgrom-netlist-$name "a $name netlist is refused" -body {
        pelgrom::check_netlist tests/cases/pelgrom_netlist_$name.spice
    } -returnCodes error -result $message
}

unset -nocomplain pelgrom_out pelgrom_names pelgrom_header pelgrom_values
