package require tcltest

# a listed miss runs on every test run and prints its figure, but stays out of the failure count;
# only a measurement that cannot be made fails
namespace eval misses {
    variable listed
    if {![info exists listed]} {
        set listed {}
    }
}

# the script returns a dict with pass (0 or 1) and figure (words with their unit)
proc misses::listed_miss {name description script} {
    variable listed
    set measured ""
    tcltest::test $name "$description (listed miss, measured)" -body {
        set outcome [uplevel #0 $script]
        if {[catch {dict get $outcome pass} pass] || ![string is boolean -strict $pass] || ![dict exists $outcome figure]} {
            error "listed miss $name gave '$outcome', not pass and figure"
        }
        set measured $outcome
        return measured
    } -result measured
    if {$measured eq ""} {
        lappend listed "$name: not measured ($description)"
        return
    }
    set word [expr {[dict get $measured pass] ? "now passes" : "MISS"}]
    set line "$word $name: [dict get $measured figure] ($description)"
    puts $line
    lappend listed $line
}

proc misses::report {path} {
    variable listed
    file mkdir [file dirname $path]
    set channel [open $path w]
    foreach line $listed {
        puts $channel $line
    }
    close $channel
    return $listed
}
