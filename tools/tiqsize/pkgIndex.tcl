package ifneeded tiqsize 1.0 [list apply {{dir} {
    foreach file {model.tcl files.tcl spice.tcl} {
        uplevel #0 [list source [file join $dir $file]]
    }
    package provide tiqsize 1.0
}} $dir]
