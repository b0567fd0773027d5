source [file join [file dirname [file normalize [info script]]] files.tcl]

# generator runs and Icarus runs that the tests of the Verilog models share
namespace eval verilog_models {}

# a copy of a snapshot as folder, with each edit a file and the from and to strings of a
# string map on it
proc verilog_models::snapshot {source folder args} {
    file delete -force $folder
    file mkdir [file dirname $folder]
    file copy $source $folder
    foreach {path from to} $args {
        set text [test_files::read [file join $folder $path]]
        if {[string first $from $text] < 0} {
            error "verilog_models: '$from' is not in $path"
        }
        test_files::write [file join $folder $path] [string map [list $from $to] $text]
    }
    return $folder
}

# exit status and output of a generator, without the line that exec adds on a failure
proc verilog_models::generate {script args} {
    set status 0
    if {[catch {exec [info nameofexecutable] $script {*}$args 2>@1} message options]} {
        set status [lindex [dict get $options -errorcode] 2]
        regsub {\nchild process exited abnormally$} $message "" message
    }
    list $status $message
}

# parameters of a model as a dict, with each value as written
proc verilog_models::parameters {path} {
    set parameters [dict create]
    foreach {line name value} [regexp -all -inline -line {^\s*parameter real (\w+) = ([^,\s]+),?$} [test_files::read $path]] {
        dict set parameters $name $value
    }
    return $parameters
}

# parameters of the model written from a snapshot folder into folder.v
proc verilog_models::model {script folder} {
    file delete $folder.v
    lassign [generate $script $folder $folder.v] status message
    if {$status != 0} {
        error $message
    }
    parameters $folder.v
}

# exit status and output of a generator run that should fail, and whether it wrote a model
proc verilog_models::fault {script folder} {
    file delete $folder.v
    list {*}[generate $script $folder $folder.v] [file exists $folder.v]
}

proc verilog_models::rebuilt {script snapshot committed out} {
    file mkdir [file dirname $out]
    exec [info nameofexecutable] $script $snapshot $out
    expr {[test_files::read $out] eq [test_files::read $committed]}
}

# a copy of a model with one parameter moved
proc verilog_models::moved {model parameter offset path} {
    set value [dict get [parameters $model] $parameter]
    set moved [format %.9g [expr {$value + $offset}]]
    set text [test_files::read $model]
    if {![regsub -line "^(\\s*parameter real $parameter = )\[^,\\s\]+" $text "\\1$moved" text]} {
        error "verilog_models: no $parameter in $model"
    }
    test_files::write $path $text
    return $path
}

# a copy of a model with the from and to strings of a string map on it
proc verilog_models::edited {model path from to} {
    set text [test_files::read $model]
    if {[string first $from $text] < 0} {
        error "verilog_models: '$from' is not in $model"
    }
    test_files::write $path [string map [list $from $to] $text]
    return $path
}

# counts that a testbench prints after an Icarus run against model, with the named parameters
# of the expected model given to the testbench with -P
proc verilog_models::simulate {bench top model expected names folder name counts args} {
    set given [parameters $expected]
    set options {}
    foreach parameter $names {
        if {![dict exists $given $parameter]} {
            error "verilog_models: $expected has no parameter $parameter"
        }
        lappend options -P$top.$parameter=[dict get $given $parameter]
    }
    file mkdir $folder
    exec iverilog -g2012 {*}$args {*}$options -o $folder/$name.vvp $bench $model 2>@1
    set output [exec vvp -n $folder/$name.vvp 2>@1]
    test_files::write $folder/$name.txt $output\n

    set printed [dict create]
    foreach {line count value} [regexp -all -inline -line {^(\w+) = (\d+)$} $output] {
        dict set printed $count $value
    }
    foreach count $counts {
        if {![dict exists $printed $count]} {
            error "verilog_models: $folder/$name.txt has no $count"
        }
    }
    return $printed
}
