# Cell descriptions: one Tcl file a cell under char/cells, read in a safe interpreter

namespace eval char::describe {
    variable folder [file join [file dirname [file normalize [info script]]] cells]
    variable current
}

proc char::describe::Options {command words allowed} {
    if {[llength $words] % 2} {
        error "$command: options must come in pairs: $words"
    }
    set result {}
    foreach {key value} $words {
        set name [string range $key 1 end]
        if {[string index $key 0] ne "-" || $name ni $allowed} {
            error "$command: unknown option $key"
        }
        dict set result $name $value
    }
    return $result
}

proc char::describe::Numbers {command values} {
    if {[llength $values] == 0} {
        error "$command: empty list"
    }
    set last -Inf
    foreach value $values {
        if {![string is double -strict $value] || $value <= 0 || $value <= $last} {
            error "$command: values must be positive and rising: $values"
        }
        set last $value
    }
    return $values
}

# Description commands
proc char::describe::Area {value} {
    variable current
    if {$value ne "lef" && !([string is double -strict $value] && $value > 0)} {
        error "area: give a positive number or lef"
    }
    dict set current area $value
}

proc char::describe::Supply {name role} {
    variable current
    if {$role ni {primary_power primary_ground nwell pwell}} {
        error "supply $name: unknown role $role"
    }
    NewName $name
    dict lappend current supplies [dict create name $name role $role]
}

proc char::describe::Input {name args} {
    variable current
    set options [Options "input $name" $args {complement same}]
    if {[dict exists $options complement] && [dict exists $options same]} {
        error "input $name: give one of -complement and -same"
    }
    NewName $name
    dict set current pins $name [dict merge [dict create direction input] $options]
}

# An output of a cell with no logic has no -function, and -settles gives the level that decks
# wait for where it is driven
proc char::describe::Output {name args} {
    variable current
    set options [Options "output $name" $args {function three_state settles}]
    NewName $name
    dict set current pins $name [dict merge [dict create direction output] $options]
}

# A cell with no logic of its own: storage nodes that a partner cell drives too, and inner
# nodes whose levels follow them
proc char::describe::Inout {name args} {
    variable current
    set options [Options "inout $name" $args {same complement}]
    if {[dict exists $options complement] && [dict exists $options same]} {
        error "inout $name: give one of -complement and -same"
    }
    NewName $name
    dict set current pins $name [dict merge [dict create direction inout] $options]
}

proc char::describe::Node {name args} {
    variable current
    set options [Options "node $name" $args {same complement}]
    if {[dict size $options] != 1} {
        error "node $name: give one of -complement and -same"
    }
    NewName $name
    dict lappend current nodes [dict merge [dict create name $name] $options]
}

# Input states in which the cell is judged, such as a write enable held low
proc char::describe::Legal {text} {
    variable current
    if {[dict get $current legal] ne ""} {
        error "legal: a cell has one legal rule"
    }
    if {[catch {char::logic::parse $text} message]} {
        error "legal: $message"
    }
    dict set current legal $text
}

proc char::describe::Logic {kind} {
    variable current
    if {$kind ne "none"} {
        error "logic: the only kind is none, not \"$kind\""
    }
    dict set current logic $kind
}

proc char::describe::Arc {related output args} {
    variable current
    set options [Options "arc $related $output" $args {type sense when energy}]
    foreach key {type sense} {
        if {![dict exists $options $key]} {
            error "arc $related $output: no -$key"
        }
    }
    set types {combinational three_state_enable three_state_disable rising_edge falling_edge}
    if {[dict get $options type] ni $types} {
        error "arc $related $output: type must be one of $types"
    }
    if {[dict get $options sense] ni {positive_unate negative_unate non_unate}} {
        error "arc $related $output: unknown sense [dict get $options sense]"
    }
    if {[dict exists $options energy] && [dict get $options energy] ni {yes no}} {
        error "arc $related $output: -energy takes yes or no"
    }
    dict lappend current arcs [dict merge [dict create related $related output $output] $options]
}

proc char::describe::Capacitance {pin args} {
    variable current
    set options [Options "capacitance $pin" $args {when}]
    dict lappend current capacitance [dict merge [dict create pin $pin] $options]
}

proc char::describe::Leakage {args} {
    variable current
    dict set current leakage $args
}

proc char::describe::Power {pin args} {
    variable current
    set options [Options "power $pin" $args {when}]
    if {![dict exists $options when]} {
        error "power $pin: give -when, a state in which no output moves"
    }
    dict lappend current power [dict merge [dict create pin $pin] $options]
}

proc char::describe::Grid {args} {
    variable current
    set options [Options grid $args {name slews loads capacitance_slew}]
    dict for {key value} $options {
        if {$key eq "name"} {
            if {![regexp {^[a-z][a-z0-9]*$} $value]} {
                error "grid -name: give a lower-case word, not \"$value\""
            }
            dict set current grid name $value
        } else {
            dict set current grid $key [Numbers "grid -$key" $value]
        }
    }
}

# Latch, bit-line pairs and constraint slews
proc char::describe::Latch {state complement args} {
    variable current
    set options [Options "latch $state $complement" $args {enable data}]
    foreach key {enable data} {
        if {![dict exists $options $key]} {
            error "latch $state $complement: no -$key"
        }
    }
    if {[dict size [dict get $current latch]]} {
        error "latch $state $complement: a cell has one latch"
    }
    foreach name [list $state $complement] {
        NewName $name
    }
    if {$state eq $complement} {
        error "latch $state $complement: the two names must differ"
    }
    dict set current latch [dict merge [dict create state $state complement $complement] $options]
}

proc char::describe::Pair {args} {
    variable current
    if {[llength $args] == 0} {
        error "pair: name its pins"
    }
    dict lappend current pairs $args
}

proc char::describe::Constraint {args} {
    variable current
    set options [Options constraint $args {slews}]
    if {![dict exists $options slews]} {
        error "constraint: no -slews"
    }
    dict set current constraint [Numbers "constraint -slews" [dict get $options slews]]
}

proc char::describe::Verilog {text} {
    variable current
    dict set current verilog [string trim $text]
}

proc char::describe::NewName {name} {
    variable current
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} {
        error "bad pin name $name"
    }
    if {[dict exists $current pins $name] || $name in [names [dict get $current supplies]]
            || $name in [names [dict get $current nodes]]
            || $name in [dict values [dict filter [dict get $current latch] key state complement]]} {
        error "pin $name is described twice"
    }
}

proc char::describe::names {records} {
    set result {}
    foreach record $records {
        lappend result [dict get $record name]
    }
    return $result
}

# Read a description file
proc char::describe::read {path {name ""}} {
    variable current
    if {$name eq ""} {
        set name [file rootname [file tail $path]]
    }
    if {![file readable $path]} {
        error "no description $path"
    }
    set current [dict create name $name area "" supplies {} pins {} arcs {} capacitance {} \
        leakage {} power {} verilog "" latch {} pairs {} constraint {} logic "" nodes {} legal "" \
        grid [dict create name "" slews {0.01 0.04 0.12 0.35 1.0} loads {0.0005 0.002 0.006 0.016 0.04} \
            capacitance_slew 0.05]]

    set channel [open $path]
    set script [::read $channel]
    close $channel

    set interp [interp create -safe]
    foreach {command target} {
        area Area supply Supply input Input output Output arc Arc capacitance Capacitance
        leakage Leakage power Power grid Grid verilog Verilog latch Latch pair Pair constraint Constraint
        inout Inout node Node logic Logic legal Legal
    } {
        interp alias $interp $command {} char::describe::$target
    }
    set status [catch {$interp eval $script} message]
    interp delete $interp
    if {$status} {
        error "$path: $message"
    }
    if {[catch {Check $current} message]} {
        error "$path: $message"
    }
    return $current
}

proc char::describe::load {cell} {
    variable folder
    return [read [file join $folder $cell.tcl] $cell]
}

# Consistency of a description
proc char::describe::Check {cell} {
    if {[dict get $cell area] eq ""} {
        error "no area"
    }
    set roles {}
    foreach supply [dict get $cell supplies] {
        lappend roles [dict get $supply role]
    }
    foreach role {primary_power primary_ground} {
        if {$role ni $roles} {
            error "no $role supply"
        }
    }
    set inputs [inputs $cell]
    if {[llength $inputs] == 0 || [llength [outputs $cell]] == 0} {
        error "a cell needs inputs and outputs"
    }
    set named [concat $inputs [stored $cell]]
    dict for {name pin} [dict get $cell pins] {
        foreach key {complement same} {
            if {[dict exists $pin $key]} {
                set other [dict get $pin $key]
                set direction [dict get $pin direction]
                if {$other ni [independent $cell] || [dict get $cell pins $other direction] ne $direction} {
                    error "$direction $name: $key $other must be an independent $direction"
                }
            }
        }
        foreach key {function three_state settles} {
            if {[dict exists $pin $key]} {
                foreach used [char::logic::pins [dict get $pin $key]] {
                    if {$used ni $named} {
                        error "output $name: $key uses $used, which is no input"
                    }
                }
            }
        }
    }
    if {[dict get $cell logic] eq "none"} {
        CheckNone $cell
    } else {
        foreach name [outputs $cell] {
            if {![dict exists $cell pins $name function]} {
                error "output $name: no -function"
            }
            if {[dict exists $cell pins $name settles]} {
                error "output $name: -settles is for a cell with logic none"
            }
        }
    }
    foreach node [dict get $cell nodes] {
        set other [dict get $node [expr {[dict exists $node same] ? "same" : "complement"}]]
        if {$other ni [independent $cell]} {
            error "node [dict get $node name]: $other must be an independent input or inout"
        }
    }
    foreach name [char::logic::pins [dict get $cell legal]] {
        if {$name ni [inputs $cell]} {
            error "legal: $name is no input or inout"
        }
    }
    if {[dict size [dict get $cell latch]]} {
        CheckLatch $cell
    } elseif {[llength [dict get $cell pairs]] || [llength [dict get $cell constraint]]} {
        error "pairs and constraints need a latch"
    }
    foreach arc [dict get $cell arcs] {
        if {[dict get $arc related] ni [independent $cell]} {
            error "arc from [dict get $arc related]: related pin must be an independent input"
        }
        if {[dict get $arc output] ni [outputs $cell]} {
            error "arc to [dict get $arc output]: no such output"
        }
        if {[string match three_state* [dict get $arc type]] && ![dict exists $cell pins [dict get $arc output] three_state]} {
            error "arc to [dict get $arc output]: three-state arc on an output without three_state"
        }
        if {[string match *_edge [dict get $arc type]]
                && ([dict size [dict get $cell latch]] == 0 || [dict get $arc related] ne [dict get $cell latch enable])} {
            error "arc from [dict get $arc related]: an edge arc starts at the enable of a latch"
        }
    }
    foreach entry [concat [dict get $cell capacitance] [dict get $cell power]] {
        if {![dict exists $cell pins [dict get $entry pin]]} {
            error "no pin [dict get $entry pin]"
        }
    }
    foreach entry [dict get $cell power] {
        if {[dict get $cell pins [dict get $entry pin] direction] ne "input"} {
            error "power [dict get $entry pin]: only input pins take their own energy"
        }
    }
    if {[dict get $cell verilog] eq "" && [dict get $cell logic] ne "none"} {
        error "no verilog"
    }
}

# A cell with no logic: ports, capacitance and leakage only
proc char::describe::CheckNone {cell} {
    foreach name [outputs $cell] {
        if {[dict exists $cell pins $name function]} {
            error "output $name: a cell with logic none has no -function"
        }
    }
    foreach key {latch arcs power} {
        if {[llength [dict get $cell $key]]} {
            error "a cell with logic none takes no $key"
        }
    }
    if {[dict get $cell verilog] ne ""} {
        error "a cell with logic none takes no verilog"
    }
}

proc char::describe::CheckLatch {cell} {
    set latch [dict get $cell latch]
    foreach key {enable data} {
        if {[dict get $latch $key] ni [independent $cell]} {
            error "latch: -$key [dict get $latch $key] must be an independent input"
        }
    }
    if {[dict get $latch enable] eq [dict get $latch data]} {
        error "latch: enable and data must differ"
    }
    set lines [group $cell [dict get $latch data]]
    set paired {}
    foreach pair [dict get $cell pairs] {
        foreach pin $pair {
            if {$pin ni $lines || $pin in $paired} {
                error "pair $pair: $pin is no line of [dict get $latch data], or is paired twice"
            }
            lappend paired $pin
        }
    }
    if {[lsort $paired] ne [lsort $lines]} {
        error "pairs must hold every line of [dict get $latch data]: $lines"
    }
    if {[llength [dict get $cell constraint]] == 0} {
        error "a latch needs constraint -slews"
    }
}

# Pin lists. Inouts count as inputs, since every deck drives them from sources.
proc char::describe::inputs {cell} {
    set result {}
    dict for {name pin} [dict get $cell pins] {
        if {[dict get $pin direction] in {input inout}} {
            lappend result $name
        }
    }
    return $result
}

proc char::describe::outputs {cell} {
    set result {}
    dict for {name pin} [dict get $cell pins] {
        if {[dict get $pin direction] eq "output"} {
            lappend result $name
        }
    }
    return $result
}

# Names of the stored value and its complement
proc char::describe::stored {cell} {
    set latch [dict get $cell latch]
    if {[dict size $latch] == 0} {
        return {}
    }
    return [list [dict get $latch state] [dict get $latch complement]]
}

# Inputs that follow no other
proc char::describe::independent {cell} {
    set result {}
    foreach name [inputs $cell] {
        if {![dict exists $cell pins $name complement] && ![dict exists $cell pins $name same]} {
            lappend result $name
        }
    }
    return $result
}

# An independent input with the inputs that follow it
proc char::describe::group {cell name} {
    set result [list $name]
    foreach other [inputs $cell] {
        foreach key {complement same} {
            if {[dict exists $cell pins $other $key] && [dict get $cell pins $other $key] eq $name} {
                lappend result $other
            }
        }
    }
    return $result
}

# 1 where an input moves with the independent input it follows, 0 where against it
proc char::describe::polarity {cell name} {
    return [expr {![dict exists $cell pins $name complement]}]
}

# Levels of the inputs that follow others
proc char::describe::complete {cell levels} {
    foreach name [inputs $cell] {
        foreach key {complement same} {
            if {[dict exists $cell pins $name $key]} {
                set other [dict get $cell pins $name $key]
                if {[dict exists $levels $other]} {
                    dict set levels $name [expr {$key eq "same" ? [dict get $levels $other] : ![dict get $levels $other]}]
                }
            }
        }
    }
    return $levels
}

# Levels of inputs, stored value and outputs, for when strings
proc char::describe::known {cell levels} {
    set result [complete $cell $levels]
    foreach name [outputs $cell] {
        if {[dict exists $cell pins $name function] || [dict exists $cell pins $name settles]} {
            dict set result $name [lindex [output $cell $name $levels] 0]
        }
    }
    return $result
}

# Levels of the inner nodes in a legal state
proc char::describe::nodes {cell levels} {
    set levels [complete $cell $levels]
    set result {}
    foreach node [dict get $cell nodes] {
        if {[dict exists $node same]} {
            dict set result [dict get $node name] [dict get $levels [dict get $node same]]
        } else {
            dict set result [dict get $node name] [expr {![dict get $levels [dict get $node complement]]}]
        }
    }
    return $result
}

# Whether a state leaves the stored value free: the latch is shut, or its enable moves
proc char::describe::Holding {cell levels except} {
    set latch [dict get $cell latch]
    if {[dict size $latch] == 0} {
        return 0
    }
    set enable [dict get $latch enable]
    return [expr {$enable in $except || ([dict exists $levels $enable] && ![dict get $levels $enable])}]
}

# Whether the legal rule holds with the moving pins at both levels, or at either one where
# reach is any
proc char::describe::Allowed {cell levels except reach} {
    if {$reach ni {all any}} {
        error "reach must be all or any, not \"$reach\""
    }
    set legal [dict get $cell legal]
    if {$legal eq ""} {
        return 1
    }
    set count 0
    foreach level {0 1} {
        set probe $levels
        foreach name $except {
            dict set probe $name $level
        }
        incr count [char::logic::evaluate $legal [complete $cell $probe]]
    }
    return [expr {$reach eq "any" ? $count > 0 : $count == 2}]
}

# Legal side states that the when allows, with the stored value where the latch holds
proc char::describe::states {cell except {when ""} {reach all}} {
    set free {}
    foreach name [independent $cell] {
        if {$name ni $except} {
            lappend free $name
        }
    }
    foreach name $except {
        foreach member [group $cell $name] {
            if {$member in [char::logic::pins $when]} {
                error "when \"$when\" names $member, which moves"
            }
        }
    }
    set result {}
    foreach levels [char::logic::assignments $free] {
        set variants [list $levels]
        if {[Holding $cell $levels $except]} {
            set state [lindex [stored $cell] 0]
            set variants [list [dict merge $levels [dict create $state 0]] [dict merge $levels [dict create $state 1]]]
        }
        foreach levels $variants {
            if {$when ne ""} {
                set probe $levels
                foreach name $except {
                    dict set probe $name 0
                }
                if {![char::logic::evaluate $when [known $cell $probe]]} {
                    continue
                }
            }
            if {![Allowed $cell $levels $except $reach]} {
                continue
            }
            lappend result $levels
        }
    }
    return $result
}

# Output value and whether it floats
proc char::describe::output {cell name levels} {
    set levels [complete $cell $levels]
    set latch [dict get $cell latch]
    if {[dict size $latch]} {
        lassign [stored $cell] state complement
        set enable [dict get $latch enable]
        if {[dict exists $levels $enable] && [dict get $levels $enable]} {
            set value [dict get $levels [dict get $latch data]]
        } elseif {[dict exists $levels $state]} {
            set value [dict get $levels $state]
        } else {
            error "output $name: no stored value in $levels"
        }
        dict set levels $state $value
        dict set levels $complement [expr {!$value}]
    }
    set pin [dict get $cell pins $name]
    set floating 0
    if {[dict exists $pin three_state]} {
        set floating [char::logic::evaluate [dict get $pin three_state] $levels]
    }
    if {[dict exists $pin function]} {
        return [list [char::logic::evaluate [dict get $pin function] $levels] $floating]
    }
    if {[dict exists $pin settles]} {
        return [list [char::logic::evaluate [dict get $pin settles] $levels] $floating]
    }
    if {!$floating} {
        error "output $name: driven in $levels, with no -settles level"
    }
    return [list "" 1]
}
