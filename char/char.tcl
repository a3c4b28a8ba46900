# Characteriser commands, run from the project's root

set folder [file dirname [file normalize [info script]]]
foreach part {logic corners models describe plan deck latch results liberty} {
    source [file join $folder $part.tcl]
}

namespace eval char {
    variable defaults [dict create limits signoff/rugged_match.limits.toml library rugged_match build build]
}

# Command options
proc char::Options {options needed {optional {}}} {
    variable defaults
    set result [dict merge $defaults $optional $options]
    dict for {name value} $result {
        if {$name ni [concat [dict keys $defaults] [dict keys $optional] $needed]} {
            error "option --$name is not used here"
        }
    }
    foreach name $needed {
        if {![dict exists $result $name]} {
            error "missing --$name"
        }
    }
    return $result
}

proc char::Corner {options} {
    return [corners::find [dict get $options limits] [dict get $options corner]]
}

proc char::RunFolder {options} {
    return [file join [dict get $options build] char [dict get $options corner] [dict get $options cell] [dict get $options run]]
}

proc char::libraryname {library corner} {
    return ${library}__[corners::condition $corner]
}

# Corners and Liberty names
proc char::command_corners {options} {
    set options [Options $options {}]
    foreach corner [corners::read [dict get $options limits]] {
        puts "[dict get $corner name]:[libraryname [dict get $options library] $corner]"
    }
}

# Runs of a cell, each as NAME or NAME:RUN where it takes the results of another
proc char::command_runs {options} {
    set options [Options $options {cell}]
    foreach run [plan::runs [describe::load [dict get $options cell]]] {
        if {[dict exists $run after]} {
            puts [dict get $run name]:[dict get $run after]
        } else {
            puts [dict get $run name]
        }
    }
}

proc char::command_deck {options} {
    set options [Options $options {corner cell run netlist}]
    set cell [describe::load [dict get $options cell]]
    set run [plan::run $cell [dict get $options run]]
    set pulses {}
    if {[dict get $run kind] eq "constraint"} {
        set folder [file dirname [RunFolder $options]]
        set pulses [latch::pulses $cell [Corner $options] $folder]
    }
    deck::write $cell [Corner $options] [dict get $options netlist] $run [RunFolder $options] $pulses
}

# Checks after ngspice
proc char::command_check {options} {
    set options [Options $options {corner cell run}]
    set cell [describe::load [dict get $options cell]]
    set run [plan::run $cell [dict get $options run]]
    set folder [RunFolder $options]
    results::log [file join $folder run.log]
    results::table $cell [Corner $options] $run [file join $folder results.part]
    file rename -force [file join $folder results.part] [file join $folder results.txt]
}

# Liberty of one corner, cells in alphabetical order. A cell's area comes from its LEF,
# or from a size given by hand until the LEF exists.
proc char::command_liberty {options} {
    set options [Options $options {corner cells lef out} {size {}}]
    set corner [Corner $options]
    set lefs [dict get $options lef]
    set sizes [dict get $options size]
    set items {}
    foreach name [lsort -unique [dict get $options cells]] {
        set cell [describe::load $name]
        set area [dict get $cell area]
        if {$area eq "lef" && [dict exists $sizes $name]} {
            set area [liberty::sizearea [dict get $sizes $name] $name]
        } elseif {$area eq "lef"} {
            if {![dict exists $lefs $name]} {
                error "no LEF given for the area of $name"
            }
            set area [liberty::lefarea [dict get $lefs $name] $name]
        }
        set folder [file join [dict get $options build] char [dict get $corner name] $name]
        set data [liberty::measure $cell $corner $folder]
        lappend items [list $cell $area $data]
        Report $cell $corner $data [file join $folder leakage.txt]
    }
    set text [liberty::text [libraryname [dict get $options library] $corner] $corner $items]
    set out [dict get $options out]
    file mkdir [file dirname $out]
    set channel [open $out.part w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $out.part $out
}

proc char::Report {cell corner data path} {
    set lines [list "[dict get $cell name] at [dict get $corner name]: leakage by state, pW"]
    set total 0.0
    set count 0
    foreach {when value} [dict get $data leakage] {
        lappend lines [format "%-24s %10.4g" $when [expr {$value * 1e3}]]
        set total [expr {$total + $value}]
        incr count
    }
    lappend lines [format "%-24s %10.4g" mean [expr {$total / $count * 1e3}]]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set command [lindex $argv end]
    set options {}
    foreach {key value} [lrange $argv 0 end-1] {
        if {[string range $key 0 1] ne "--" || $value eq ""} {
            set command ""
            break
        }
        dict set options [string range $key 2 end] $value
    }
    if {[llength $argv] % 2 == 0 || [info commands char::command_$command] eq ""} {
        puts stderr "usage: tclsh char/char.tcl ?--option value ...? corners|runs|deck|check|liberty"
        exit 2
    }
    if {[catch {char::command_$command $options} message]} {
        puts stderr "char $command: $message"
        exit 1
    }
}
