package require tcltest
namespace import -force tcltest::*

source tools/views/config.tcl

proc config_case {name text} {
    file mkdir build/tests/config
    set channel [open build/tests/config/$name.toml w]
    puts -nonewline $channel $text
    close $channel
    return build/tests/config/$name.toml
}

test config-include-first "the tables of an include come before those of the file" -body {
    config_case base "\[\[corner\]\]\nname = \"tt\"\n"
    set path [config_case top "include = \"build/tests/config/base.toml\"\n\[\[bench\]\]\nname = \"ramp\"\n"]
    lmap table [config::tables config [pwd] $path] {list [dict get $table kind] [dict get $table keys]}
} -result {{corner {name tt}} {bench {name ramp}}}

test config-unreadable-value "a bare word as a value fails with its file and line" -body {
    set path [config_case bare "\[\[corner\]\]\nprocess = tt\n"]
    config::tables config [pwd] $path
} -returnCodes error -result {config: build/tests/config/bare.toml line 2: 'tt' is not a value that this script reads}

test config-twice "a key given twice in one table fails" -body {
    set path [config_case twice "\[\[corner\]\]\nvdd = 3.0\nvdd = 3.6\n"]
    config::tables config [pwd] $path
} -returnCodes error -result {config: build/tests/config/twice.toml line 3 gives vdd twice in one table}

test config-unclosed "an array that never closes fails" -body {
    set path [config_case unclosed "\[\[spec\]\]\ncorners = \[\"tt\",\n"]
    config::tables config [pwd] $path
} -returnCodes error -result {config: build/tests/config/unclosed.toml line 2 opens a bracket that is never closed}
