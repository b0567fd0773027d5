source blocks/tiq/leaf.tcl
source blocks/tiq/inverter.tcl
if {[info exists env(TIQ_SETUP)]} {
    eval $env(TIQ_SETUP)
}
if {[catch {tiq::inverter {*}$env(TIQ_ARGS)} message]} {
    puts "case error $message"
} else {
    puts "case cell $message"
    foreach type {n p} {
        set count 0
        foreach use [cellname list childinst $message] {
            if {[string match tiq_${type}finger_* $use]} {
                incr count
            }
        }
        puts "case ${type}fingers $count"
    }
}
set left {}
foreach cell [cellname list allcells] {
    if {[string match tiq_inv* $cell]} {
        lappend left $cell
    }
}
puts "case left $left"
quit -noprompt
