source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] benches flash3 bench_files.tcl]
namespace eval model_files {}

# commit and date of the sign-off in a snapshot's run.txt; a tree with uncommitted changes has
# no commit to name. owner names the script in every error.
proc model_files::read_run {owner snapshot} {
    set path [file join $snapshot run.txt]
    set run [dict create]
    set line_number 0
    foreach line [split [bench_files::read_text $owner $path] \n] {
        incr line_number
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^([a-z]+) (\S.*?)\s*$} $line -> name value]} {
            error "$owner: $path line $line_number is not 'name value': [string trim $line]"
        }
        if {[dict exists $run $name]} {
            error "$owner: $path line $line_number: $name appears twice"
        }
        dict set run $name $value
    }
    if {![dict exists $run commit]} {
        error "$owner: $path names no commit"
    }
    if {![regexp {^[0-9a-f]{40}$} [dict get $run commit]]} {
        error "$owner: $path names no clean commit: [dict get $run commit]"
    }
    if {![dict exists $run date]} {
        error "$owner: $path names no date"
    }
    return $run
}

# snapshot folder and model path of a generator's command line
proc model_files::arguments {script argv} {
    if {[llength $argv] != 2 || [string match -* [lindex $argv 0]]} {
        error "usage: $script SNAPSHOT OUT.v"
    }
    return $argv
}

proc model_files::write {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel $text
    close $channel
}
