source [file join [file dirname [file normalize [info script]]] sheet.tcl]
namespace eval model_files {}

# commit and date of the sign-off in a snapshot's run.txt; owner names the script in every error
proc model_files::read_run {owner snapshot} {
    sheet::read_run $owner [file join $snapshot run.txt] {commit date}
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
