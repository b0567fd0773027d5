namespace eval test_files {}

proc test_files::read {path} {
    set channel [open $path r]
    set text [::read $channel]
    close $channel
    return $text
}

proc test_files::write {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}
