package require tcltest
namespace import -force tcltest::*

lappend auto_path [file normalize tools/tiqsize]
package require tiqsize

set typical {corner tt vdd 3.3 vtn 0.7621 vtp -0.8069 r 3.1404}

proc write_file {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# runs a command and returns its exit status, its trimmed output and the fingers files left in out
proc run_tool {out command} {
    set status 0
    if {[catch {exec {*}$command 2>@1} output options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : $code}]
        # exec adds its own line to whatever the command printed
        regsub {\n?child process exited abnormally$} $output "" output
    }
    list $status [string trim $output] [lsort [glob -nocomplain -tails -directory $out fingers_*.csv]]
}

proc tiqsize_cli {out args} {
    run_tool $out [list tclsh tools/tiqsize/tiqsize.tcl --out $out {*}$args]
}

# targets past the reach of the tt fit
foreach target {2.04 0.93 2.10} {
    test tiqsize-range-$target "a $target V target is refused at tt with the reachable range" -body {
        tiqsize::snap $typical $target
    } -returnCodes error -result "tiqsize: target $target V at tt is outside the reachable range 0.9409 V to 2.0333 V"
}

# stale output is planted first, because the tool must remove it before its first run
test tiqsize-cli-range "a 2.10 V target stops the CLI and leaves no fingers file" -setup {
    file delete -force build/tests/tiqsize_range
    write_file build/tests/tiqsize_range/fingers_tiqsize_targets_high.csv "stale\n"
} -body {
    tiqsize_cli build/tests/tiqsize_range --corners tt tests/cases/tiqsize_targets_high.csv
} -result {1 {tiqsize: target 2.10 V at tt is outside the reachable range 0.9409 V to 2.0333 V} {}}

# finger limits
foreach {name pair message} {
    np-24  {24 1}  {}
    nn-24  {1 24}  {}
    sum-25 {12 13} {}
    np-25  {25 1}  {tiqsize: np = 25 is above 24}
    nn-25  {1 25}  {tiqsize: nn = 25 is above 24}
    sum-26 {13 13} {tiqsize: np + nn = 26 is above 25}
} {
    test tiqsize-pair-$name "check_pair on $pair" -body {
        tiqsize::check_pair {*}$pair
    } -returnCodes [expr {$message eq "" ? "ok" : "error"}] -result $message
}

test tiqsize-legal-pairs "300 legal pairs, none past the limits" -body {
    set pairs [tiqsize::legal_pairs]
    set past 0
    foreach pair $pairs {
        lassign $pair np nn
        if {$np < 1 || $nn < 1 || $np > 24 || $nn > 24 || $np + $nn > 25} {
            incr past
        }
    }
    list [llength $pairs] [llength [lsort -unique $pairs]] $past
} -result {300 300 0}

test tiqsize-fingers-np-25 "a fingers file with np 25 is refused at its line" -body {
    tiqsize::read_fingers tests/cases/tiqsize_fingers_np25.csv
} -returnCodes error -result {tiqsize: np = 25 is above 24, in tests/cases/tiqsize_fingers_np25.csv line 3}

# worst gap
test tiqsize-worst-gap "+3 and -7 mV give 7 mV in either order" -body {
    list [tiqsize::worst_gap {+3 -7}] [tiqsize::worst_gap {-7 +3}]
} -result {7 7}

test tiqsize-worst-gap-empty "no gaps fail" -body {
    tiqsize::worst_gap {}
} -returnCodes error -result {tiqsize: no gaps to take the worst of}

# refusals by the CLI
foreach {name targets message} {
    missing tiqsize_no_such_targets.csv {tiqsize: cannot read tests/cases/tiqsize_no_such_targets.csv}
    garbled tiqsize_targets_garbled.csv {tiqsize: tests/cases/tiqsize_targets_garbled.csv line 3: 2 fields where the header has 1}
    empty   tiqsize_targets_empty.csv   {tiqsize: tests/cases/tiqsize_targets_empty.csv holds no targets}
    text    tiqsize_targets_text.csv    {tiqsize: tests/cases/tiqsize_targets_text.csv line 3: target_v '1.4O' is not a number}
} {
    test tiqsize-cli-$name "the CLI refuses $targets and leaves no fingers file" -setup {
        file delete -force build/tests/tiqsize_$name
        write_file build/tests/tiqsize_$name/fingers_stale.csv "stale\n"
    } -body {
        tiqsize_cli build/tests/tiqsize_$name --corners tt tests/cases/$targets
    } -result [list 1 $message {}]
}

test tiqsize-cli-no-ngspice "the CLI stops when ngspice is not on PATH" -setup {
    file delete -force build/tests/tiqsize_no_ngspice build/tests/tiqsize_path
    write_file build/tests/tiqsize_no_ngspice/fingers_stale.csv "stale\n"
    file mkdir build/tests/tiqsize_path
    foreach program {tclsh} {
        file link -symbolic build/tests/tiqsize_path/$program [auto_execok $program]
    }
} -body {
    run_tool build/tests/tiqsize_no_ngspice [list env PATH=[file normalize build/tests/tiqsize_path] \
        tclsh tools/tiqsize/tiqsize.tcl --out build/tests/tiqsize_no_ngspice --corners tt tests/cases/tiqsize_targets_one.csv]
} -result {1 {tiqsize: ngspice is not on PATH} {}}

# the decks name the kit's section files one by one, so an unknown process stops the tool
# before ngspice runs; an ngspice error line is caught by tiqsize::check_run (pelgrom-read-error)
test tiqsize-cli-nokit "a process that the kit's library lacks stops the CLI and leaves no fingers file" -setup {
    file delete -force build/tests/tiqsize_nokit
    write_file build/tests/tiqsize_nokit/fingers_stale.csv "stale\n"
} -body {
    lassign [tiqsize_cli build/tests/tiqsize_nokit --limits tests/cases/tiqsize_limits_nokit.toml \
        tests/cases/tiqsize_targets_one.csv] status message fingers
    list $status [string map [list $::env(PDK_ROOT) PDK_ROOT] $message] $fingers
} -result {1 {tiqsize: PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice has no nokit section} {}}

# the tool's centred sweep against ngspice's own measure of a plain 0.1 mV sweep, run side by side;
# the plain sweep spans 40 mV, because ngbehavior=hsa solves every point afresh
test tiqsize-vm-sweep "the tool's 3:1 threshold at tt is within 0.05 mV of a plain 0.1 mV sweep" -setup {
    file delete -force build/tests/tiqsize_vm
} -body {
    set hand build/tests/tiqsize_vm/hand
    write_file $hand/.spiceinit "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
    write_file $hand/deck.sp [string map [list @kit@ $::env(PDK_ROOT)] {inverter 3:1 at tt, 0.1 mV sweep
.lib "@kit@/sky130A/libs.tech/combined/sky130.lib.spice" tt
.temp 27
vdd vdd 0 3.3
vin in 0 0
xp out in vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 mult=3 m=3
xn out in 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 mult=1 m=1
.dc vin 1.60 1.64 0.0001
.meas dc vm when v(out)=v(in)
.end
}]
    set here [pwd]
    cd $hand
    set status [catch {open |[list ngspice -b deck.sp 2>@1] r} channel]
    cd $here
    if {$status} {
        error "cannot start ngspice: $channel"
    }

    set tool [tiqsize::prepare_run build/tests/tiqsize_vm/tool \
        [tiqsize::inverter_deck vm {name tt process tt vdd 3.3 temp 27} {{3_1 3 1}}]]
    tiqsize::run_all [list $tool] 1
    set vm [dict get [tiqsize::thresholds $tool 3_1] 3_1]

    set log [read $channel]
    close $channel
    if {[regexp -all -line {^vm\s*=} $log] != 1 || ![regexp -line {^vm\s*=\s*(\S+)\s*$} $log -> measured]
            || ![string is double -strict $measured]} {
        error "no vm measure in the ngspice log:\n$log"
    }
    expr {abs($vm - $measured) <= 0.00005 ? "agree" : "tool $vm V, ngspice $measured V"}
} -result agree

# vtn 0.75, vtp -0.85, r 3.0 and vdd 3.3, target 1.40 V
#   sqrt(Kr) = (3.3 - 0.85 - 1.40) / (1.40 - 0.75) = 1.05 / 0.65, so Kr = 2.609467
#   Kr / r = 0.869822, and among legal pairs nn / np = 7 / 8 is nearest it in log
#   for (8, 7) sqrt(Kr) = sqrt(3.0 * 7 / 8) = 1.620185, so Vm = (0.75 + 2.45 / 1.620185) / (1 + 1 / 1.620185) = 1.398809 V
test tiqsize-invert-hand "inversion and the snapped threshold match a hand calculation" -body {
    set fit {corner tt vdd 3.3 vtn 0.75 vtp -0.85 r 3.0}
    set kr [tiqsize::invert $fit 1.40]
    set row [tiqsize::snap $fit 1.40]
    list [expr {abs($kr - 2.609467) < 1e-4}] [dict get $row np] [dict get $row nn] \
        [expr {abs([dict get $row predicted] - 1.398809) < 1e-4}]
} -result {1 8 7 1}

# parsers
test tiqsize-sweep-column "a sweep without one output column fails" -body {
    tiqsize::read_sweep tests/cases/tiqsize_sweep_no_column.dat {1_1 3_1}
} -returnCodes error -result {tiqsize: tests/cases/tiqsize_sweep_no_column.dat has columns 'v(in_1_1) v(out_1_1)' after its scale, not 'v(in_1_1) v(out_1_1) v(in_3_1) v(out_3_1)'}

test tiqsize-sweep-unparsed "a line of a sweep that is not numbers fails" -body {
    tiqsize::read_sweep tests/cases/tiqsize_sweep_unparsed.dat {1_1 3_1}
} -returnCodes error -result {tiqsize: tests/cases/tiqsize_sweep_unparsed.dat line 4 is unparsed: Warning: singular matrix}

test tiqsize-crossing-none "an output that never falls through the input fails" -body {
    tiqsize::crossing {0.0 1.0 2.0 3.0} {3.3 3.2 3.1 3.05}
} -returnCodes error -result {tiqsize: the output never falls through the input}

test tiqsize-corners-no-vdd "a corner with no vdd fails at its line" -body {
    tiqsize::read_corners tests/cases/tiqsize_limits_no_vdd.toml
} -returnCodes error -result {tiqsize: tests/cases/tiqsize_limits_no_vdd.toml line 10: the corner has no vdd}

test tiqsize-corners-none "a limits file with no corner fails" -body {
    tiqsize::read_corners tests/cases/tiqsize_limits_no_corner.toml
} -returnCodes error -result {tiqsize: tests/cases/tiqsize_limits_no_corner.toml has no [[corner]] table}

# fit of synthetic thresholds
foreach {name truth} {
    typical {corner tt vdd 3.3 vtn 0.7621 vtp -0.8069 r 3.1404}
    skewed  {corner tt vdd 3.0 vtn 0.55 vtp -1.05 r 2.2}
} {
    test tiqsize-fit-$name "the fit recovers vtn, vtp and r of $name thresholds" -body {
        set points [lmap pair $tiqsize::fit_pairs {
            lassign $pair np nn
            list $np $nn [tiqsize::threshold $truth $np $nn]
        }]
        set fit [tiqsize::fit tt [dict get $truth vdd] $points]
        set off [lmap key {vtn vtp r} {
            expr {abs([dict get $fit $key] / [dict get $truth $key] - 1.0) < 1e-3}
        }]
        list [expr {[dict get $fit residual_mv] < 0.1}] {*}$off
    } -result {1 1 1 1}
}

test tiqsize-fit-few "a fit of two thresholds fails" -body {
    tiqsize::fit tt 3.3 {{1 1 1.3866} {3 1 1.6203}}
} -returnCodes error -result {tiqsize: a fit at tt needs three thresholds or more, got 2}

test tiqsize-snap-fewest "the (1,1) threshold snaps to (1,1), not a larger pair of the same ratio" -body {
    set row [tiqsize::snap $typical [tiqsize::threshold $typical 1 1]]
    set pair [list [dict get $row np] [dict get $row nn]]
    tiqsize::check_pair {*}$pair
    return $pair
} -result {1 1}

test tiqsize-fingers-repeated "a fingers file that repeats an index is refused at its line" -body {
    tiqsize::read_fingers tests/cases/tiqsize_fingers_repeated.csv
} -returnCodes error -result {tiqsize: tests/cases/tiqsize_fingers_repeated.csv line 3: index '1' is not a new whole number above 0}

test tiqsize-device-line "a kit device line carries the finger count as both mult and m" -body {
    tiqsize::device_line xpu0_1 b0_1 VSS VDD VDD pfet 3
} -result {xpu0_1 b0_1 VSS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 mult=3 m=3}

test tiqsize-device-line-type "a device type other than nfet or pfet fails" -body {
    tiqsize::device_line xa a b c d nokit 1
} -returnCodes error -match glob -result {*type nokit is neither nfet nor pfet}

test tiqsize-device-line-count "a finger count of zero or a fraction fails" -body {
    list [catch {tiqsize::device_line xa a b c d nfet 0}] [catch {tiqsize::device_line xa a b c d nfet 1.5}]
} -result {1 1}
