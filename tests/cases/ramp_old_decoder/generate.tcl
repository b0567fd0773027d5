# builds the converter with the old decoder, whose word lines took the quantizer
# outputs (w_k = NOR2(t_k, c_k+1), w_7 = NOT t_7), and runs both ramp benches on it
set here [file dirname [file normalize [info script]]]
set root [file normalize [file join $here .. .. ..]]
set work [file join $root build tests ramp_old_decoder]

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# old word-line gates
set subckt {}
set inside 0
set swapped 0
foreach line [split [read_text [file join $root blocks flash3 flash3.spice]] \n] {
    if {[string match -nocase .subckt* $line]} {
        set inside 1
    }
    if {!$inside} {
        continue
    }
    set fields [regexp -all -inline {\S+} $line]
    if {[regexp {^x[pn](a[1-6]|w7)$} [lindex $fields 0]] && [regexp {^r([1-7])$} [lindex $fields 2] -> k]} {
        set line [join [lreplace $fields 2 2 t$k]]
        incr swapped
    }
    lappend subckt $line
    if {[string match -nocase .ends* $line]} {
        break
    }
}
if {$swapped != 14} {
    error "generate.tcl: swapped $swapped word-line gates, not 14"
}

# decks: kit models at tt, then each ramp bench without its title and .end
file delete -force $work
file mkdir $work
write_text [file join $work .spiceinit] "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"
set ::env(SPICE_USERINIT_DIR) $work
cd $work
foreach bench {ramp_dc ramp} {
    set lines [split [string trimright [read_text [file join $root benches flash3 $bench.sp]]] \n]
    if {[string trim [lindex $lines end]] ne ".end"} {
        error "generate.tcl: benches/flash3/$bench.sp does not end with .end"
    }
    set deck [list "flash3 $bench on the old decoder" \
        ".lib $::env(PDK_ROOT)/sky130A/libs.tech/ngspice/sky130.lib.spice tt" \
        ".temp 27" \
        ".option seed=1" \
        ".param vdd=3.3" \
        {*}$subckt \
        {*}[lrange $lines 1 end-1] \
        .end]
    write_text old_decoder_$bench.sp [join $deck \n]\n

    # run
    if {[catch {exec ngspice -b old_decoder_$bench.sp > old_decoder_$bench.log 2>@1} message]} {
        error "generate.tcl: ngspice failed ($message); see $work/old_decoder_$bench.log"
    }
    if {[regexp -line {^\s*(Error|ERROR|error:|Fatal).*$} [read_text old_decoder_$bench.log] found]} {
        error "generate.tcl: ngspice reported '$found'; see $work/old_decoder_$bench.log"
    }
}
foreach name [glob ramp*.dat] {
    file copy -force $name [file join $here $name]
}
