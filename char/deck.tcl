# ngspice decks: one a run, every grid point in one .control loop

namespace eval char::deck {
    # Input ramps start here, after the operating point
    variable start 1e-10
    # Three-state outputs are pulled towards a rail through this resistance
    variable pull 1e5
    # A first guess at the settling time is this plus the load times this resistance
    variable settle {2e-10 2e4}
    # Windows double until the outputs settle, at most this often
    variable tries 6
    # Largest time step as a share of the window
    variable steps 200
    # An output has settled within this share of vdd from its rail
    variable settled 0.01
}

proc char::deck::spiceinit {} {
    return [join {
        "set num_threads=1"
        "set ng_nomodcheck"
        "set norefvalue"
        "set numdgt=10"
        "set ngbehavior=hsa"
    } \n]\n
}

# Ports of a subcircuit in the netlist, in order
proc char::deck::ports {netlist cell} {
    if {![file readable $netlist]} {
        error "cannot read netlist $netlist"
    }
    set channel [open $netlist]
    set text [read $channel]
    close $channel
    regsub -all {\n\+} $text " " text
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s+(.*)$} $line -> name rest] && [string equal -nocase $name $cell]} {
            set result {}
            foreach word [regexp -all -inline {\S+} $rest] {
                if {[string first = $word] >= 0} {
                    break
                }
                lappend result $word
            }
            return $result
        }
    }
    error "no .subckt $cell in $netlist"
}

proc char::deck::Number {value} {
    return [format %.10g $value]
}

proc char::deck::Level {corner level} {
    return [Number [expr {$level ? [dict get $corner vdd] : 0}]]
}

proc char::deck::Ramp {corner edge start ramp} {
    set levels [expr {$edge eq "rise" ? {0 1} : {1 0}}]
    return "\[ [Level $corner [lindex $levels 0]] [Level $corner [lindex $levels 1]] $start $ramp $ramp 1 2 \]"
}

proc char::deck::Static {corner level} {
    set value [Level $corner $level]
    return "\[ $value $value 0 1e-12 1e-12 1 2 \]"
}

proc char::deck::SupplyVoltage {corner supply} {
    return [Level $corner [expr {[dict get $supply role] in {primary_power nwell}}]]
}

# Title, models and netlist of a deck
proc char::deck::Head {cell corner netlist run} {
    set name [dict get $cell name]
    set ports [ports $netlist $name]
    set described [concat [char::describe::names [dict get $cell supplies]] [dict keys [dict get $cell pins]]]
    if {[lsort [string tolower $ports]] ne [lsort [string tolower $described]]} {
        error "ports of $name in $netlist ($ports) differ from its description ($described)"
    }

    set lines {}
    lappend lines "* $name [dict get $corner name] [dict get $run name]"
    lappend lines {*}[char::models::corner $corner]
    lappend lines ".temp [Number [dict get $corner temp]]"
    lappend lines ".param vdd=[Number [dict get $corner vdd]]"
    lappend lines ".include [file normalize $netlist]"
    lappend lines ""
    return [list $ports $lines]
}

# Testbench
proc char::deck::Bench {cell corner netlist run} {
    set name [dict get $cell name]
    set kind [dict get $run kind]
    lassign [Head $cell $corner $netlist $run] ports lines
    lappend lines "x_cell [join $ports] $name"

    # Supplies
    foreach supply [dict get $cell supplies] {
        set pin [dict get $supply name]
        lappend lines "v_$pin $pin 0 dc [SupplyVoltage $corner $supply]"
    }

    # Inputs
    foreach pin [char::describe::inputs $cell] {
        if {$kind eq "leakage"} {
            lappend lines "v_$pin $pin 0 dc 0"
        } else {
            lappend lines "v_$pin $pin 0 pulse(0 0 0 1e-12 1e-12 1 2)"
        }
    }

    # Outputs
    set lightest [expr {[lindex [dict get $cell grid loads] 0] * 1e-12}]
    foreach pin [char::describe::outputs $cell] {
        if {$kind eq "arc" && $pin eq [dict get $run arc output]} {
            variable pull
            lappend lines "c_load $pin 0 [Number $lightest]"
            lappend lines "v_pull_rail pull_rail 0 dc 0"
            lappend lines "v_pull_control pull_control 0 pulse(0 0 0 1e-12 1e-12 1 2)"
            lappend lines "b_pull $pin 0 i = v($pin, pull_rail) * v(pull_control) / [Number $pull]"
        } elseif {$kind eq "capacitance" && $pin eq [dict get $run entry pin]} {
            lappend lines "v_$pin $pin 0 pulse(0 0 0 1e-12 1e-12 1 2)"
        } else {
            lappend lines "c_$pin $pin 0 [Number $lightest]"
        }
    }
    lappend lines ""
    lappend lines ".option klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15"
    return $lines
}

# Supply energy and leakage
proc char::deck::Energy {cell corner} {
    set lines {}
    set energy {}
    set power {}
    foreach supply [dict get $cell supplies] {
        set pin [dict get $supply name]
        set volts [SupplyVoltage $corner $supply]
        if {$volts == 0} {
            continue
        }
        lappend lines "meas tran charge_$pin integ i(v_$pin) from=0 to=\$&stop"
        lappend energy "$volts * charge_$pin"
        lappend power "$volts * i(v_$pin)\[0\]"
    }
    lappend lines "let energy = -([join $energy { + }])"
    lappend lines "let leakage = -([join $power { + }])"
    return $lines
}

# Static levels of the inputs that do not move
proc char::deck::Levels {cell corner levels} {
    set lines {}
    dict for {pin level} [char::describe::complete $cell $levels] {
        lappend lines "alter @v_$pin\[pulse\] = [Static $corner $level]"
    }
    return $lines
}

# Inputs that move: an independent pin and its complements
proc char::deck::Movers {cell corner pin edge} {
    variable start
    set lines {}
    foreach member [char::describe::group $cell $pin] {
        set memberedge [expr {[char::describe::polarity $cell $member] ? $edge : [char::plan::Opposite $edge]}]
        lappend lines "alter @v_$member\[pulse\] = [Ramp $corner $memberedge $start {$&ramp}]"
    }
    return $lines
}

# Transient, doubled until settled; the window counts from origin, the start of the event
proc char::deck::Window {corner checks load {origin ""}} {
    variable start
    variable settle
    variable tries
    variable steps
    variable settled
    set vdd [dict get $corner vdd]
    set lines {}
    lappend lines "let settle = [Number [lindex $settle 0]] + $load * [Number [lindex $settle 1]]"
    if {$origin eq ""} {
        set origin [Number $start]
    }
    lappend lines "let tries = 0"
    lappend lines "let done = 0"
    lappend lines "while done = 0"
    lappend lines "  let stop = $origin + ramp + settle"
    lappend lines "  let step = stop / $steps"
    lappend lines "  tran \$&step \$&stop 0 \$&step"
    if {[llength $checks] == 0} {
        lappend lines "  let done = 1"
    } else {
        set conditions {}
        foreach {pin level} $checks {
            set last "v($pin)\[length(v($pin)) - 1\]"
            if {$level eq "moved"} {
                lappend conditions "abs($last - v($pin)\[0\]) > [Number [expr {0.15 * $vdd}]]"
            } else {
                lappend conditions "abs($last - [Level $corner $level]) < [Number [expr {$settled * $vdd}]]"
            }
        }
        lappend lines "  if [join $conditions { & }]"
        lappend lines "    let done = 1"
        lappend lines "  else"
        lappend lines "    if tries = $tries"
        lappend lines "      break"
        lappend lines "    end"
        lappend lines "    let settle = settle * 2"
        lappend lines "    let tries = tries + 1"
        lappend lines "  end"
    }
    lappend lines "end"
    return $lines
}

proc char::deck::Indent {lines indent} {
    set result {}
    foreach line $lines {
        lappend result "$indent$line"
    }
    return $result
}

# Body lines run for every grid point: i over rows, and j over columns where given
proc char::deck::Loop {rows columns body} {
    if {$columns eq ""} {
        return [list "let i = 0" "while i < $rows" {*}[Indent $body "  "] "  let i = i + 1" "end"]
    }
    return [list "let i = 0" "while i < $rows" "  let j = 0" "  while j < $columns" \
        {*}[Indent $body "    "] "    let j = j + 1" "  end" "  let i = i + 1" "end"]
}

# Control block of a timing arc
proc char::deck::ArcControl {cell corner run} {
    variable start
    set vdd [dict get $corner vdd]
    set arc [dict get $run arc]
    set related [dict get $arc related]
    set output [dict get $arc output]
    set slews [llength [dict get $cell grid slews]]
    set loads [llength [dict get $cell grid loads]]
    set lines {}
    set index 0
    foreach case [dict get $run cases] {
        set edge [dict get $case related_edge]
        set outedge [dict get $case output_edge]
        lappend lines "" "* case $index: [dict get $case levels], $related $edge, $output $outedge"
        lappend lines {*}[Levels $cell $corner [dict get $case levels]]

        # Pull of a three-state output towards a rail
        switch -- [dict get $case pull] {
            none { set control [Static $corner 0] }
            held { set control "\[ 1 1 0 1e-12 1e-12 1 2 \]" }
            switched {
                # Let go between 40 and 50 ps, well before the ramp starts at 100 ps
                set control "\[ 1 0 [Number [expr {$start * 0.4}]] 1e-11 1e-11 1 2 \]"
            }
        }
        set rail [expr {[dict get $case pull] eq "held" ? [dict get $case final] : [dict get $case start]}]
        lappend lines "alter v_pull_rail dc = [Level $corner $rail]"
        lappend lines "alter @v_pull_control\[pulse\] = $control"

        set body {}
        lappend body "let ramp = slews\[i\] / 0.6"
        lappend body {*}[Movers $cell $corner $related $edge]
        lappend body "alter c_load = loads\[j\]"
        lappend body "let abstol = loads\[j\] * [Number $vdd] / 2e-9 / 1000"
        lappend body "option abstol = \$&abstol"
        set check [expr {[dict get $case measure] eq "move" ? "moved" : [dict get $case final]}]
        lappend body {*}[Window $corner [list $output $check] {loads[j]}]
        lappend body "if done = 0"
        lappend body "  echo \"unsettled case=$index slew=\$&i load=\$&j\" >> results.part"
        lappend body "end"
        set trigger "trig v($related) val=[Number [expr {$vdd / 2}]] $edge=1"
        if {[dict get $case measure] eq "delay"} {
            set low [Number [expr {0.2 * $vdd}]]
            set high [Number [expr {0.8 * $vdd}]]
            lappend body "meas tran delay $trigger targ v($output) val=[Number [expr {$vdd / 2}]] $outedge=1"
            if {$outedge eq "rise"} {
                lappend body "meas tran transition trig v($output) val=$low rise=1 targ v($output) val=$high rise=1"
            } else {
                lappend body "meas tran transition trig v($output) val=$high fall=1 targ v($output) val=$low fall=1"
            }
            set fields "delay=\$&delay transition=\$&transition"
            if {[dict get $arc type] eq "combinational"} {
                lappend body {*}[Energy $cell $corner]
                append fields " energy=\$&energy leakage=\$&leakage window=\$&stop"
            }
        } else {
            # Disabling: the time the pull takes to move the output a tenth of vdd
            set direction [expr {[dict get $case final] ? "rise" : "fall"}]
            set sign [expr {[dict get $case final] ? "+" : "-"}]
            lappend body "let origin = v($output)\[0\]"
            lappend body "let target = origin $sign [Number [expr {0.1 * $vdd}]]"
            lappend body "meas tran delay $trigger targ v($output) val=\$&target $direction=1"
            set fields "delay=\$&delay origin=\$&origin"
        }
        lappend body "echo \"point case=$index slew=\$&i load=\$&j $fields\" >> results.part"
        lappend body "destroy all"
        lappend lines {*}[Loop $slews $loads $body]
        incr index
    }
    return $lines
}

proc char::deck::CapacitanceControl {cell corner run} {
    variable start
    set vdd [dict get $corner vdd]
    set lightest [expr {[lindex [dict get $cell grid loads] 0] * 1e-12}]
    set lines {}
    set index 0
    foreach case [dict get $run cases] {
        set mover [dict get $case mover]
        set edge [dict get $case edge]
        lappend lines "" "* case $index: [dict get $case levels], $mover $edge"
        lappend lines "let ramp = [Number [expr {[dict get $cell grid capacitance_slew] * 1e-9 / 0.6}]]"
        lappend lines {*}[Levels $cell $corner [dict get $case levels]]
        set checks {}
        if {[dict get $cell pins $mover direction] eq "output"} {
            lappend lines "alter @v_$mover\[pulse\] = [Ramp $corner $edge $start {$&ramp}]"
        } else {
            lappend lines {*}[Movers $cell $corner $mover $edge]
            lassign [char::plan::Levels $mover $edge] before after
            foreach output [char::describe::outputs $cell] {
                lassign [char::describe::output $cell $output [dict merge [dict get $case levels] $after]] value floating
                if {!$floating} {
                    lappend checks $output $value
                }
            }

            # an inner node that follows the mover must settle too before its level is read
            dict for {node value} [char::describe::nodes $cell [dict merge [dict get $case levels] $after]] {
                lappend checks x_cell.$node $value
            }
        }
        lappend lines "option abstol = [Number [expr {$lightest * $vdd / 2e-9 / 1000}]]"
        lappend lines {*}[Window $corner $checks [Number $lightest]]
        lappend lines "if done = 0"
        lappend lines "  echo \"unsettled case=$index\" >> results.part"
        lappend lines "end"
        foreach pin [dict get $case pins] {
            lappend lines "meas tran charge_$pin integ i(v_$pin) from=0 to=\$&stop"
            lappend lines "let standing_$pin = i(v_$pin)\[0\]"
            lappend lines "echo \"charge case=$index pin=$pin charge=\$&charge_$pin standing=\$&standing_$pin window=\$&stop\" >> results.part"
        }
        lappend lines {*}[Nodes $cell $index]
        lappend lines "destroy all"
        incr index
    }
    return $lines
}

# Level of each inner node at the end of a transient, or at an operating point, which
# results.tcl holds to the state. ngspice will not index the scalar of an operating point.
proc char::deck::Nodes {cell index {analysis tran}} {
    set lines {}
    foreach node [char::describe::names [dict get $cell nodes]] {
        set probe "v(x_cell.$node)"
        if {$analysis eq "op"} {
            lappend lines "let node_$node = $probe"
        } else {
            lappend lines "let node_$node = $probe\[length($probe) - 1\]"
        }
        lappend lines "echo \"node case=$index pin=$node volts=\$&node_$node\" >> results.part"
    }
    return $lines
}

proc char::deck::LeakageControl {cell corner run} {
    set lines {}
    set index 0
    foreach case [dict get $run cases] {
        lappend lines "" "* case $index: [dict get $case when]"
        set terms {}
        foreach supply [dict get $cell supplies] {
            set pin [dict get $supply name]
            lappend terms "[SupplyVoltage $corner $supply] * i(v_$pin)"
        }
        dict for {pin level} [char::describe::complete $cell [dict get $case levels]] {
            lappend lines "alter v_$pin dc = [Level $corner $level]"
            lappend terms "[Level $corner $level] * i(v_$pin)"
        }
        lappend lines "option gmin = 1e-12"
        lappend lines "op"
        lappend lines "option gmin = 1e-15"
        lappend lines "op"
        lappend lines "let power = -([join $terms { + }])"
        lappend lines "echo \"leakage case=$index power=\$&power\" >> results.part"
        lappend lines {*}[Nodes $cell $index op]
        lappend lines "destroy all"
        incr index
    }
    return $lines
}

proc char::deck::PowerControl {cell corner run} {
    set vdd [dict get $corner vdd]
    set lightest [expr {[lindex [dict get $cell grid loads] 0] * 1e-12}]
    set slews [llength [dict get $cell grid slews]]
    set lines {}
    set index 0
    foreach case [dict get $run cases] {
        set mover [dict get $case mover]
        set edge [dict get $case edge]
        lappend lines "" "* case $index: [dict get $case levels], $mover $edge"
        lappend lines {*}[Levels $cell $corner [dict get $case levels]]
        lappend lines "option abstol = [Number [expr {$lightest * $vdd / 2e-9 / 1000}]]"
        set body {}
        lappend body "let ramp = slews\[i\] / 0.6"
        lappend body {*}[Movers $cell $corner $mover $edge]
        lappend body {*}[Window $corner {} [Number $lightest]]
        lappend body {*}[Energy $cell $corner]
        lappend body "echo \"point case=$index slew=\$&i load=0 energy=\$&energy leakage=\$&leakage window=\$&stop\" >> results.part"
        lappend body "destroy all"
        lappend lines {*}[Loop $slews "" $body]
        incr index
    }
    return $lines
}

# Whole deck of one run
proc char::deck::text {cell corner netlist run {pulses {}}} {
    if {[dict size [dict get $cell latch]]} {
        return [char::latch::text $cell $corner $netlist $run $pulses]
    }
    set lines [Bench $cell $corner $netlist $run]
    lappend lines "" ".control"
    set slews {}
    foreach slew [dict get $cell grid slews] {
        lappend slews [Number [expr {$slew * 1e-9}]]
    }
    set loads {}
    foreach load [dict get $cell grid loads] {
        lappend loads [Number [expr {$load * 1e-12}]]
    }
    lappend lines "echo \"begin [dict get $cell name] [dict get $corner name] [dict get $run name]\" > results.part"
    # ngspice takes a vector of one as a scalar and will not index it, so each list ends in an unused 0
    lappend lines "compose slews values [join $slews] 0"
    lappend lines "compose loads values [join $loads] 0"
    switch -- [dict get $run kind] {
        arc { lappend lines {*}[ArcControl $cell $corner $run] }
        capacitance { lappend lines {*}[CapacitanceControl $cell $corner $run] }
        leakage {
            lappend lines "option abstol = 1e-16"
            lappend lines {*}[LeakageControl $cell $corner $run]
        }
        power { lappend lines {*}[PowerControl $cell $corner $run] }
    }
    lappend lines "echo \"end\" >> results.part"
    lappend lines ".endc" ".end"
    return [join $lines \n]\n
}

# Deck and .spiceinit in a run folder
proc char::deck::write {cell corner netlist run folder {pulses {}}} {
    set deck [text $cell $corner $netlist $run $pulses]
    file mkdir $folder
    set channel [open [file join $folder .spiceinit] w]
    puts -nonewline $channel [spiceinit]
    close $channel
    set channel [open [file join $folder deck.sp] w]
    puts -nonewline $channel $deck
    close $channel
}
