# writes the prediction_* sensitivities and samples files beside this file; run from the
# repository root with `tclsh tests/cases/prediction_cases.tcl`
set here [file dirname [file normalize [info script]]]
set note "# written by tests/cases/prediction_cases.tcl, made up, not simulated"

proc write_lines {name lines} {
    set channel [open [file join $::here $name] w]
    puts $channel [join [list $::note {*}$lines] \n]
    close $channel
}

# an input pair of S = 1 at ni fingers and a p latch pair of S = s at two fingers. With the fit of
# pelgrom_exact.csv (8.2 and 12 mV um) ni = 2 gives sqrt(8.2^2 + (12 s)^2), so s = sqrt(t^2 - 8.2^2) / 12
# puts ni = 2 at t mV, and ni = 4 lands near 8.15 mV
proc candidate {ni s {drop {}}} {
    set rows {}
    foreach {device type fingers gate value} [list xinp n $ni INP 1.0 xinq n $ni INN -1.0 \
        xplp p 2 xq [format %.6f $s] xplq p 2 xp [format %.6f [expr {-$s}]]] {
        if {$device ni $drop} {
            lappend rows "$ni,$device,$type,$fingers,$gate,$value"
        }
    }
    return $rows
}

proc latch_share {total} {
    expr {sqrt($total ** 2 - 8.2 ** 2) / 12.0}
}

set header ni,device,type,fingers,gate,sensitivity
foreach {name total} {over 10.001 under 9.999} {
    set s [latch_share $total]
    write_lines prediction_${name}_up.csv [list $header {*}[candidate 2 $s] {*}[candidate 4 $s]]
    write_lines prediction_${name}_down.csv [list $header {*}[candidate 4 $s] {*}[candidate 2 $s]]
}
set s [latch_share 10.001]
write_lines prediction_missing.csv [list $header {*}[candidate 2 $s] {*}[candidate 4 $s xplq]]
write_lines prediction_garbled.csv [list $header {*}[candidate 2 $s] {*}[candidate 4 $s xplq] 4,xplq,p,2,xp,-0.48z]
write_lines prediction_twice.csv [list $header {*}[candidate 2 $s] 2,xinp,n,2,INP,1.0]
write_lines prediction_no_gate.csv [list ni,device,type,fingers,sensitivity 2,xinp,n,2,1.0 2,xinq,n,2,-1.0]
# the input pair alone: 3 x 8.2 at ni = 2 and 2 x 8.2 / sqrt(2) at ni = 4, both over 10 mV
write_lines prediction_unreached.csv [list $header 2,xinp,n,2,INP,3.0 2,xinq,n,2,INN,-3.0 \
    4,xinp,n,4,INP,2.0 4,xinq,n,4,INN,-2.0]
write_lines prediction_odd.csv [list $header 3,xinp,n,3,INP,1.0 3,xinq,n,3,INN,-1.0]

# four samples predicted at +-10 mV. A slope k scales them; a difference d on seeds 1 and 2 and -d
# on seeds 3 and 4 is orthogonal to them, so the slope stays 1 and the RMS difference is d. The
# simulated sigma is then sqrt((400 + 4 d^2) / 3), and a ratio r of RMS to sigma needs
# d = sqrt(400 r^2 / 3 / (1 - 4 r^2 / 3))
proc samples {name k d} {
    set rows [list seed,predicted_mv,simulated_mv]
    foreach seed {1 2 3 4} predicted {10 -10 10 -10} sign {1 1 -1 -1} {
        lappend rows [format "%d,%.6f,%.6f" $seed $predicted [expr {$k * $predicted + $sign * $d}]]
    }
    write_lines prediction_samples_$name.csv $rows
}

proc difference {ratio} {
    expr {sqrt(400.0 * $ratio ** 2 / 3.0 / (1.0 - 4.0 * $ratio ** 2 / 3.0))}
}

samples rms_over 1 [difference 0.1505]
samples rms_under 1 [difference 0.1495]
foreach slope {0.89 0.91 1.09 1.11} {
    samples slope_$slope $slope 0
}
write_lines prediction_samples_garbled.csv {seed,predicted_mv,simulated_mv 1,10.0,10.1 2,-10.0,-9.9 3,10.0,1O.2}
write_lines prediction_samples_seed_twice.csv {seed,predicted_mv,simulated_mv 1,10.0,10.1 1,-10.0,-9.9}
write_lines prediction_samples_one.csv {seed,predicted_mv,simulated_mv 1,10.0,10.1}
