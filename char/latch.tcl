# Decks of latch cells and the searches for their constraints

namespace eval char::latch {
    # Every transient starts with the enable high, which writes the value that the case starts
    # from, since control mode has no nodeset. The enable shuts at shut, the other inputs take
    # their levels at settle, and the event starts at event.
    variable shut 2e-11
    variable settle 1.5e-10
    variable event 3e-10
    # Ramp before the event
    variable quick 2e-11
    # Bracket margin past the ramps
    variable gap 5e-11
    # Bisection runs after the ends
    variable count 10
    # A search's pulse opens this long after the lines have taken their levels. Shutting the
    # enable kicks the stored nodes by about 60 mV, and at ss with 8 fF the pull-ups take
    # about 1 ns to bring them back, so a pulse that opens sooner writes over a half-restored
    # value and finds a hold edge 2 ps early.
    variable rest 1.2e-9
    # The stated shortest pulse is the search's widened by this. Setup and hold take the stated
    # pulse, the worst that Liberty allows, and must not start on the edge of a failed write.
    variable widen 1.05
    # Setup and hold are stated this far past the last passing search point (ns, share), so
    # that a rerun with another time step still stores at the stated value
    variable guard {0.002 0.02}
    # A solver 10 times tighter in reltol and 4 times in step moves no search's edge by more
    # than this (ns). The most seen was 0.66 ps, at ss with both slews at 350 ps. The guard
    # band and the widening start this far past the last passing point, so that they also
    # hold against the edge at the tighter settings. tests/char_solver.test holds the worst
    # searches to it.
    variable tolerance 0.0008
    # Top of the pulse search
    variable longest 1e-9
    # A node is stored within this share of vdd of its rail, this long after the last edge ends,
    # having moved less than still times vdd over the window before. Near the edge of a write
    # the nodes hang between the rails and then settle, so a write that is still settling when
    # judged counts as lost. The constraint bench judges the same way.
    variable after 5e-9
    variable window 1e-9
    variable still 0.01
    variable rail 0.1
    # Solver and largest time step of the searches. With reltol 1e-3 the edges under a slow
    # WL ramp move by up to 2 ps.
    variable options "klu method=gear reltol=1e-4 chgtol=1e-16 trtol=0.15"
    variable step 2e-11
}

# Output loadings in pF: all heavy, then each side heavy alone with the other side lightest,
# then every lighter load of the grid on all outputs
proc char::latch::loadings {cell} {
    set loads [dict get $cell grid loads]
    set lightest [lindex $loads 0]
    set heaviest [lindex $loads end]
    lassign [char::describe::stored $cell] state complement
    set sides [list {} {}]
    set equal [lrepeat [llength $loads] {}]
    foreach pin [char::describe::outputs $cell] {
        set function [string trim [dict get $cell pins $pin function]]
        if {$function ni [list $state $complement]} {
            error "output $pin of a latch must be $state or $complement, not $function"
        }
        set true [expr {$function eq $state}]
        set index 0
        foreach load $loads {
            lset equal $index [dict merge [lindex $equal $index] [dict create $pin $load]]
            incr index
        }
        lset sides 0 [dict merge [lindex $sides 0] [dict create $pin [expr {$true ? $heaviest : $lightest}]]]
        lset sides 1 [dict merge [lindex $sides 1] [dict create $pin [expr {$true ? $lightest : $heaviest}]]]
    }
    set result {}
    foreach loading [concat [lrange $equal end end] $sides [lreverse [lrange $equal 0 end-1]]] {
        if {$loading ni $result} {
            lappend result $loading
        }
    }
    return $result
}

# Input level that writes a value
proc char::latch::Code {cell pin value} {
    return [expr {[char::describe::polarity $cell $pin] ? $value : !$value}]
}

proc char::latch::Lines {cell} {
    return [char::describe::group $cell [dict get $cell latch data]]
}

# Pulse, setup and hold runs. Setup and hold are searched with each pair late alone, the other
# pair already at the written value, and with every line late together, which leaves all the
# nodes to flip against their loads.
proc char::latch::runs {cell} {
    set enable [dict get $cell latch enable]
    set loadings [loadings $cell]
    set pulse pulse_$enable
    set cases {}
    foreach data {1 0} {
        foreach loading $loadings {
            lappend cases [dict create data $data start [expr {!$data}] loading $loading]
        }
    }
    set result [list [dict create name $pulse kind pulse cases $cases]]
    foreach check {setup hold} {
        foreach data {1 0} {
            set cases {}
            foreach start [list [expr {!$data}] $data] {
                foreach loading $loadings {
                    lappend cases [dict create data $data start $start loading $loading]
                }
            }
            foreach pair [dict get $cell pairs] {
                lappend result [dict create name ${check}_[lindex $pair 0]_$data kind constraint check $check \
                    pair $pair late $pair data $data after $pulse cases $cases]
            }
            lappend result [dict create name ${check}_all_$data kind constraint check $check \
                late [Lines $cell] data $data after $pulse cases $cases]
        }
    }
    return $result
}

# Testbench
proc char::latch::Bench {cell corner netlist run} {
    set name [dict get $cell name]
    lassign [char::deck::Head $cell $corner $netlist $run] ports lines
    lappend lines "x_cell [join $ports] $name"
    foreach supply [dict get $cell supplies] {
        set pin [dict get $supply name]
        lappend lines "v_$pin $pin 0 dc [char::deck::SupplyVoltage $corner $supply]"
    }
    foreach pin [char::describe::inputs $cell] {
        lappend lines "v_$pin $pin 0 pwl(0 0 1 0)"
    }
    set lightest [char::deck::Number [expr {[lindex [dict get $cell grid loads] 0] * 1e-12}]]
    foreach pin [char::describe::outputs $cell] {
        lappend lines "c_$pin $pin 0 $lightest"
    }
    if {[dict get $run kind] in {pulse constraint}} {
        variable options
        lappend lines "" ".option $options"
    } else {
        lappend lines "" ".option klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15"
    }
    return $lines
}

# PWL source from a level and moves {start end level}
proc char::latch::Source {corner pin level moves} {
    set points [list 0 [char::deck::Level $corner $level]]
    foreach move $moves {
        lassign $move start end next
        foreach time [list $start $end] value [list $level $next] {
            lappend points [expr {[string is double -strict $time] ? [char::deck::Number $time] : "\$&$time"}] [char::deck::Level $corner $value]
        }
        set level $next
    }
    return "alter @v_$pin\[pwl\] = \[ [join $points] \]"
}

# Sources of one case
proc char::latch::Sources {cell corner levels movers edge} {
    variable shut
    variable settle
    variable event
    variable quick
    set latch [dict get $cell latch]
    set enable [dict get $latch enable]
    set data [dict get $latch data]
    set before [char::describe::complete $cell $levels]
    set after $before
    foreach pin $movers {
        set polarity [char::describe::polarity $cell $pin]
        dict set before $pin [expr {($edge eq "rise") != $polarity}]
        dict set after $pin [expr {($edge eq "rise") == $polarity}]
    }
    set value [expr {[dict get $before $enable] ? [dict get $before $data] : [dict get $levels [lindex [char::describe::stored $cell] 0]]}]

    set lines {}
    foreach pin [char::describe::inputs $cell] {
        if {$pin eq $enable} {
            set first 1
            set time $shut
        } elseif {$pin in [Lines $cell]} {
            set first [Code $cell $pin $value]
            set time $settle
        } else {
            set first [dict get $before $pin]
            set time $settle
        }
        set moves {}
        if {[dict get $before $pin] != $first} {
            lappend moves [list $time [expr {$time + $quick}] [dict get $before $pin]]
        }
        if {$pin in $movers} {
            lappend moves [list $event finish [dict get $after $pin]]
        }
        lappend lines [Source $corner $pin $first $moves]
    }
    return $lines
}

# Outputs near their rails at stop and still over the window before it. In a let line
# ngspice takes < for a redirection, so the comparison is lt.
proc char::latch::Stored {cell corner levels} {
    variable rail
    variable window
    variable still
    variable after
    # ngspice measures a window before the start of the run as 0 V without a word
    if {!($window > 0 && $window < $after)} {
        error [format "the judging window of %.3g ns must lie inside the %.3g ns after the last edge" [expr {$window * 1e9}] [expr {$after * 1e9}]]
    }
    set vdd [dict get $corner vdd]
    set lines [list "let last = length(time) - 1" "let quiet = stop - [char::deck::Number $window]"]
    set terms {}
    foreach pin [char::describe::outputs $cell] {
        set level [lindex [char::describe::output $cell $pin $levels] 0]
        lappend lines "meas tran high_$pin max v($pin) from=\$&quiet to=\$&stop"
        lappend lines "meas tran low_$pin min v($pin) from=\$&quiet to=\$&stop"
        lappend terms "(abs(v($pin)\[last\] - [char::deck::Level $corner $level]) lt [char::deck::Number [expr {$rail * $vdd}]])"
        lappend terms "((high_$pin - low_$pin) lt [char::deck::Number [expr {$still * $vdd}]])"
    }
    lappend lines "let outcome = [join $terms { & }]"
    return $lines
}

# Supply charge from the event on. Leakage comes from the operating point, which holds the
# same stored value, because the transient's current is no finer than its abstol.
proc char::latch::Energy {cell corner} {
    variable event
    set lines {}
    set energy {}
    set power {}
    foreach supply [dict get $cell supplies] {
        set pin [dict get $supply name]
        set volts [char::deck::SupplyVoltage $corner $supply]
        if {$volts == 0} {
            continue
        }
        lappend lines "meas tran charge_$pin integ i(v_$pin) from=[char::deck::Number $event] to=\$&stop"
        lappend energy "$volts * charge_$pin"
        lappend power "$volts * i(v_$pin)\[0\]"
    }
    lappend lines "let energy = -([join $energy { + }])"
    lappend lines "let leakage = -([join $power { + }])"
    lappend lines "let window = stop - [char::deck::Number $event]"
    return $lines
}

# Edge and transparent arcs
proc char::latch::ArcControl {cell corner run} {
    variable event
    set vdd [dict get $corner vdd]
    set arc [dict get $run arc]
    set related [dict get $arc related]
    set output [dict get $arc output]
    set slews [llength [dict get $cell grid slews]]
    set loads [llength [dict get $cell grid loads]]
    set half [char::deck::Number [expr {$vdd / 2}]]
    set lines {}
    set index 0
    foreach case [dict get $run cases] {
        set edge [dict get $case related_edge]
        set outedge [dict get $case output_edge]
        set levels [dict get $case levels]
        lappend lines "" "* case $index: $levels, $related $edge, $output $outedge"
        set point {}
        lappend point "let ramp = slews\[i\] / 0.6"
        lappend point "let finish = [char::deck::Number $event] + ramp"
        lappend point {*}[Sources $cell $corner $levels [char::describe::group $cell $related] $edge]
        lappend point "alter c_$output = loads\[j\]"
        lappend point "let abstol = loads\[j\] * [char::deck::Number $vdd] / 2e-9 / 1000"
        lappend point "option abstol = \$&abstol"
        lappend point {*}[char::deck::Window $corner [list $output [dict get $case final]] {loads[j]} [char::deck::Number $event]]
        lappend point "if done = 0"
        lappend point "  echo \"unsettled case=$index slew=\$&i load=\$&j\" >> results.part"
        lappend point "end"
        set after "td=[char::deck::Number $event]"
        lappend point "meas tran delay trig v($related) val=$half $after $edge=1 targ v($output) val=$half $after $outedge=1"
        set low [char::deck::Number [expr {0.2 * $vdd}]]
        set high [char::deck::Number [expr {0.8 * $vdd}]]
        if {$outedge eq "rise"} {
            lappend point "meas tran transition trig v($output) val=$low $after rise=1 targ v($output) val=$high $after rise=1"
        } else {
            lappend point "meas tran transition trig v($output) val=$high $after fall=1 targ v($output) val=$low $after fall=1"
        }
        lappend point {*}[Energy $cell $corner]
        lappend point "echo \"point case=$index slew=\$&i load=\$&j delay=\$&delay transition=\$&transition energy=\$&energy leakage=\$&leakage window=\$&window\" >> results.part"
        lappend point "destroy all"
        lappend lines {*}[char::deck::Loop $slews $loads $point]
        incr index
    }
    return $lines
}

proc char::latch::CapacitanceControl {cell corner run} {
    variable event
    set vdd [dict get $corner vdd]
    set lightest [expr {[lindex [dict get $cell grid loads] 0] * 1e-12}]
    set lines {}
    set index 0
    foreach case [dict get $run cases] {
        set mover [dict get $case mover]
        set edge [dict get $case edge]
        set levels [dict get $case levels]
        lappend lines "" "* case $index: $levels, $mover $edge"
        lappend lines "let ramp = [char::deck::Number [expr {[dict get $cell grid capacitance_slew] * 1e-9 / 0.6}]]"
        lappend lines "let finish = [char::deck::Number $event] + ramp"
        lappend lines {*}[Sources $cell $corner $levels [char::describe::group $cell $mover] $edge]
        lassign [char::plan::Levels $mover $edge] before after
        set checks {}
        foreach output [char::describe::outputs $cell] {
            lappend checks $output [lindex [char::describe::output $cell $output [dict merge $levels $after]] 0]
        }
        lappend lines "option abstol = [char::deck::Number [expr {$lightest * $vdd / 2e-9 / 1000}]]"
        lappend lines {*}[char::deck::Window $corner $checks [char::deck::Number $lightest] [char::deck::Number $event]]
        lappend lines "if done = 0"
        lappend lines "  echo \"unsettled case=$index\" >> results.part"
        lappend lines "end"
        foreach pin [dict get $case pins] {
            lappend lines "meas tran charge_$pin integ i(v_$pin) from=[char::deck::Number $event] to=\$&stop"
            lappend lines "let standing_$pin = i(v_$pin)\[0\]"
            lappend lines "let window = stop - [char::deck::Number $event]"
            lappend lines "echo \"charge case=$index pin=$pin charge=\$&charge_$pin standing=\$&standing_$pin window=\$&window\" >> results.part"
        }
        lappend lines "destroy all"
        incr index
    }
    return $lines
}

proc char::latch::PowerControl {cell corner run} {
    variable event
    set vdd [dict get $corner vdd]
    set lightest [expr {[lindex [dict get $cell grid loads] 0] * 1e-12}]
    set slews [llength [dict get $cell grid slews]]
    set lines {}
    set index 0
    foreach case [dict get $run cases] {
        set mover [dict get $case mover]
        set edge [dict get $case edge]
        set levels [dict get $case levels]
        lappend lines "" "* case $index: $levels, $mover $edge"
        lappend lines "option abstol = [char::deck::Number [expr {$lightest * $vdd / 2e-9 / 1000}]]"
        set point {}
        lappend point "let ramp = slews\[i\] / 0.6"
        lappend point "let finish = [char::deck::Number $event] + ramp"
        lappend point {*}[Sources $cell $corner $levels [char::describe::group $cell $mover] $edge]
        lappend point {*}[char::deck::Window $corner {} [char::deck::Number $lightest] [char::deck::Number $event]]
        lappend point {*}[Energy $cell $corner]
        lappend point "echo \"point case=$index slew=\$&i load=0 energy=\$&energy leakage=\$&leakage window=\$&window\" >> results.part"
        lappend point "destroy all"
        lappend lines {*}[char::deck::Loop $slews "" $point]
        incr index
    }
    return $lines
}

# Leakage: one instance a state, each held by .nodeset lines, in one operating point
proc char::latch::LeakageText {cell corner netlist run} {
    set name [dict get $cell name]
    lassign [char::deck::Head $cell $corner $netlist $run] ports lines
    set roles {}
    foreach supply [dict get $cell supplies] {
        dict set roles [dict get $supply name] [char::deck::SupplyVoltage $corner $supply]
    }
    set control {}
    set index 0
    foreach case [dict get $run cases] {
        set levels [dict get $case levels]
        set inputs [char::describe::complete $cell $levels]
        lappend lines "* case $index: [dict get $case when]"
        set nodes {}
        foreach port $ports {
            lappend nodes ${port}_$index
        }
        lappend lines "x_state$index [join $nodes] $name"
        set terms {}
        foreach port $ports {
            if {[dict exists $roles $port]} {
                set volts [dict get $roles $port]
            } elseif {[dict exists $inputs $port]} {
                set volts [char::deck::Level $corner [dict get $inputs $port]]
            } else {
                continue
            }
            lappend lines "v_${port}_$index ${port}_$index 0 dc $volts"
            lappend terms "$volts * i(v_${port}_$index)"
        }
        set held {}
        foreach pin [char::describe::outputs $cell] {
            set level [lindex [char::describe::output $cell $pin $levels] 0]
            lappend held "v(${pin}_$index)=[char::deck::Level $corner $level]"
            lappend lines "c_${pin}_$index ${pin}_$index 0 [char::deck::Number [expr {[lindex [dict get $cell grid loads] 0] * 1e-12}]]"
        }
        lappend lines ".nodeset [join $held]"
        lappend control "let power = -([join $terms { + }])"
        lappend control "echo \"leakage case=$index power=\$&power\" >> results.part"
        foreach pin [char::describe::outputs $cell] {
            lappend control "let volts = v(${pin}_$index)"
            lappend control "echo \"node case=$index pin=$pin volts=\$&volts\" >> results.part"
        }
        lappend lines ""
        incr index
    }
    lappend lines ".option klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15" "" ".control"
    lappend lines "echo \"begin $name [dict get $corner name] [dict get $run name]\" > results.part"
    lappend lines "option abstol = 1e-16"
    lappend lines "option gmin = 1e-12" "op" "destroy all" "option gmin = 1e-15" "op"
    lappend lines {*}$control
    lappend lines "echo \"end\" >> results.part" ".endc" ".end"
    return [join $lines \n]\n
}

# A bisection of count runs after the two ends. The body reads value and sets outcome to 1
# where the cell stores; the search stops after the ends when they do not hold the answer.
# The outcome goes through a shell variable because destroy takes the vectors of the run with it.
proc char::latch::search {count top bottom body record} {
    set lines {}
    lappend lines "let top = $top"
    lappend lines "let bottom = $bottom"
    lappend lines "let pass = top"
    lappend lines "let fail = bottom"
    lappend lines "let stored_top = 0"
    lappend lines "let stored_bottom = 1"
    lappend lines "let runs = 0"
    lappend lines "let k = 0"
    lappend lines "while k < [expr {$count + 2}]"
    lappend lines "  let value = (pass + fail) / 2"
    lappend lines "  if k = 0"
    lappend lines "    let value = top"
    lappend lines "  end"
    lappend lines "  if k = 1"
    lappend lines "    let value = bottom"
    lappend lines "  end"
    lappend lines {*}[char::deck::Indent $body "  "]
    lappend lines "  set outcome = \"\$&outcome\""
    lappend lines "  destroy all"
    lappend lines "  let stored = \$outcome"
    lappend lines "  let runs = runs + 1"
    lappend lines "  if k = 0"
    lappend lines "    let stored_top = stored"
    lappend lines "  end"
    lappend lines "  if k = 1"
    lappend lines "    let stored_bottom = stored"
    lappend lines "  end"
    lappend lines "  if k > 1"
    lappend lines "    if stored = 1"
    lappend lines "      let pass = value"
    lappend lines "    else"
    lappend lines "      let fail = value"
    lappend lines "    end"
    lappend lines "  end"
    lappend lines "  if stored_top = 0"
    lappend lines "    break"
    lappend lines "  end"
    lappend lines "  if k = 1"
    lappend lines "    if stored_bottom = 1"
    lappend lines "      break"
    lappend lines "    end"
    lappend lines "  end"
    lappend lines "  let k = k + 1"
    lappend lines "end"
    lappend lines "echo \"search $record top=\$&top bottom=\$&bottom stored_top=\$&stored_top stored_bottom=\$&stored_bottom pass=\$&pass fail=\$&fail runs=\$&runs\" >> results.part"
    return $lines
}

# WL pulse of 50% width "width" from open, on ramps of "ramp": a trapezoid, or a triangle short of vdd
proc char::latch::Pulse {corner} {
    set vdd [char::deck::Number [dict get $corner vdd]]
    set lines {}
    lappend lines "let climb = (width + ramp) / 2"
    lappend lines "if climb > ramp"
    lappend lines "  let climb = ramp"
    lappend lines "end"
    lappend lines "let peak = $vdd * climb / ramp"
    lappend lines "let top_start = open + climb"
    lappend lines "let top_end = open + width + ramp - climb"
    lappend lines "if top_end < top_start + 1e-15"
    lappend lines "  let top_end = top_start + 1e-15"
    lappend lines "end"
    lappend lines "let shut_end = open + width + ramp"
    return $lines
}

proc char::latch::EnableSource {cell corner} {
    variable shut
    variable quick
    set enable [dict get $cell latch enable]
    set vdd [char::deck::Number [dict get $corner vdd]]
    return "alter @v_$enable\[pwl\] = \[ 0 $vdd [char::deck::Number $shut] $vdd [char::deck::Number [expr {$shut + $quick}]] 0 \$&open 0 \$&top_start \$&peak \$&top_end \$&peak \$&shut_end 0 \]"
}

# Bit line from the start value
proc char::latch::LineSource {cell corner pin start levels move} {
    variable settle
    variable quick
    set first [Code $cell $pin $start]
    set moves {}
    lassign $levels before after
    if {$before != $first} {
        lappend moves [list $settle [expr {$settle + $quick}] $before]
    }
    if {$move} {
        lappend moves [list move move_end $after]
    }
    return [Source $corner $pin $first $moves]
}

proc char::latch::Loads {loading} {
    set lines {}
    dict for {pin load} $loading {
        lappend lines "alter c_$pin = [char::deck::Number [expr {$load * 1e-12}]]"
    }
    return $lines
}

proc char::latch::Transient {} {
    variable step
    set largest [char::deck::Number $step]
    return "tran $largest \$&stop 0 $largest"
}

# Shortest pulse that writes each value over the other
proc char::latch::PulseControl {cell corner run} {
    variable settle
    variable quick
    variable rest
    variable count
    variable longest
    variable after
    set slews [llength [dict get $cell constraint]]
    set lines {}
    set index 0
    foreach case [dict get $run cases] {
        set data [dict get $case data]
        set start [dict get $case start]
        lappend lines "" "* case $index: write $data over $start, loads [dict get $case loading]"
        lappend lines {*}[Loads [dict get $case loading]]
        set point {}
        lappend point "let ramp = related\[i\] / 0.6"
        lappend point "let open = [char::deck::Number [expr {$settle + $quick + $rest}]]"
        set body {}
        lappend body "let width = value"
        lappend body {*}[Pulse $corner]
        lappend body "let stop = shut_end + [char::deck::Number $after]"
        lappend body [EnableSource $cell $corner]
        foreach pin [Lines $cell] {
            set level [Code $cell $pin $data]
            lappend body [LineSource $cell $corner $pin $start [list $level $level] 0]
        }
        lappend body [Transient]
        lappend body {*}[Stored $cell $corner [dict create [dict get $cell latch enable] 0 [lindex [char::describe::stored $cell] 0] $data]]
        lappend point {*}[search $count [char::deck::Number $longest] 0 $body "case=$index related=\$&i constrained=0"]
        lappend lines {*}[char::deck::Loop $slews "" $point]
        incr index
    }
    return $lines
}

# Setup or hold of the late lines
proc char::latch::ConstraintControl {cell corner run} {
    variable settle
    variable quick
    variable rest
    variable gap
    variable count
    variable after
    set check [dict get $run check]
    set late [dict get $run late]
    set data [dict get $run data]
    set slews [llength [dict get $cell constraint]]
    set lines {}
    set index 0
    foreach case [dict get $run cases] {
        set start [dict get $case start]
        lappend lines "" "* case $index: $check of $late writing $data over $start, loads [dict get $case loading]"
        lappend lines {*}[Loads [dict get $case loading]]
        set point {}
        lappend point "let ramp = related\[i\] / 0.6"
        lappend point "let shift = constrained\[j\] / 0.6"
        lappend point "let width = pulses\[i\]"
        lappend point "let open = [char::deck::Number [expr {$settle + $quick + $rest}]] + shift + [char::deck::Number $gap]"
        lappend point "let fall = open + width + ramp / 2"
        set body {}
        if {$check eq "setup"} {
            set top "width + ramp / 2 + shift / 2 + [char::deck::Number $gap]"
            set bottom "-(ramp / 2 + shift / 2 + [char::deck::Number $gap])"
            lappend body "let move = fall - value - shift / 2"
        } else {
            set top "ramp / 2 + shift / 2 + [char::deck::Number $gap]"
            set bottom "-(width + ramp / 2 + shift / 2 + [char::deck::Number $gap])"
            lappend body "let move = fall + value - shift / 2"
        }
        lappend body "let move_end = move + shift"
        lappend body {*}[Pulse $corner]
        lappend body "let stop = shut_end + [char::deck::Number $after]"
        lappend body "if move_end > shut_end"
        lappend body "  let stop = move_end + [char::deck::Number $after]"
        lappend body "end"
        lappend body [EnableSource $cell $corner]
        foreach pin [Lines $cell] {
            set written [Code $cell $pin $data]
            set moving [expr {$pin in $late}]
            if {$check eq "setup"} {
                set levels [expr {$moving ? [list [expr {!$written}] $written] : [list $written $written]}]
            } else {
                set levels [expr {$moving ? [list $written [expr {!$written}]] : [list $written $written]}]
            }
            lappend body [LineSource $cell $corner $pin $start $levels $moving]
        }
        lappend body [Transient]
        lappend body {*}[Stored $cell $corner [dict create [dict get $cell latch enable] 0 [lindex [char::describe::stored $cell] 0] $data]]
        lappend point {*}[search $count $top $bottom $body "case=$index related=\$&i constrained=\$&j"]
        lappend lines {*}[char::deck::Loop $slews $slews $point]
        incr index
    }
    return $lines
}

# Whole deck of one run
proc char::latch::text {cell corner netlist run pulses} {
    if {[dict get $run kind] eq "leakage"} {
        return [LeakageText $cell $corner $netlist $run]
    }
    set lines [Bench $cell $corner $netlist $run]
    lappend lines "" ".control"
    lappend lines "echo \"begin [dict get $cell name] [dict get $corner name] [dict get $run name]\" > results.part"
    # ngspice takes a vector of one as a scalar and will not index it, so each list ends in an unused 0
    set lists [dict create slews [dict get $cell grid slews] related [dict get $cell constraint] constrained [dict get $cell constraint]]
    dict for {name values} $lists {
        lappend lines "compose $name values [lmap value $values {char::deck::Number [expr {$value * 1e-9}]}] 0"
    }
    lappend lines "compose loads values [lmap value [dict get $cell grid loads] {char::deck::Number [expr {$value * 1e-12}]}] 0"
    switch -- [dict get $run kind] {
        arc { lappend lines {*}[ArcControl $cell $corner $run] }
        capacitance { lappend lines {*}[CapacitanceControl $cell $corner $run] }
        power { lappend lines {*}[PowerControl $cell $corner $run] }
        pulse { lappend lines {*}[PulseControl $cell $corner $run] }
        constraint {
            if {[llength $pulses] != [llength [dict get $cell constraint]]} {
                error "[dict get $run name] needs one shortest pulse for each WL slew, not \"$pulses\""
            }
            lappend lines "compose pulses values [lmap value $pulses {char::deck::Number [expr {$value * 1e-9}]}] 0"
            lappend lines {*}[ConstraintControl $cell $corner $run]
        }
    }
    lappend lines "echo \"end\" >> results.part"
    lappend lines ".endc" ".end"
    return [join $lines \n]\n
}

# Searches of a run by case and point: the passing value, or "" where the late lines never
# lose the write. That happens where the cell held the value already and one pair alone cannot
# flip it; a pulse that writes at zero width, or a top that does not store, fails.
proc char::latch::bounds {run table} {
    variable count
    set name [dict get $run name]
    set result {}
    dict for {key fields} $table {
        lassign $key case related constrained
        set where "$name case $case at slews $related/$constrained"
        set runs [dict get $fields runs]
        if {$runs != round($runs)} {
            error "$where: $runs runs"
        }
        set runs [expr {round($runs)}]
        if {![dict get $fields stored_top]} {
            error "$where: the cell does not store even at the top of the bracket, [format %g [dict get $fields top]] s"
        }
        if {[dict get $fields stored_bottom]} {
            if {[dict get $run kind] eq "pulse"} {
                error "$where: the cell stores even at the bottom of the bracket, [format %g [dict get $fields bottom]] s"
            }
            if {$runs != 2} {
                error "$where: $runs runs where the two ends were expected"
            }
            dict set result $key ""
            continue
        }
        set pass [dict get $fields pass]
        set fail [dict get $fields fail]
        set span [expr {([dict get $fields top] - [dict get $fields bottom]) / pow(2, $count)}]
        if {$runs != $count + 2} {
            error "$where: $runs runs where [expr {$count + 2}] were expected"
        }
        # Records carry six digits, so a step may look a little wider than it was
        if {!($pass > $fail) || $pass - $fail > $span * 1.05} {
            error "$where: pass $pass s and fail $fail s are not one step of the bracket apart"
        }
        dict set result $key $pass
    }
    return $result
}

# Worst bound at each point, in ns
proc char::latch::worst {name bounds rows columns} {
    set table {}
    for {set i 0} {$i < $rows} {incr i} {
        set row {}
        for {set j 0} {$j < $columns} {incr j} {
            set found ""
            dict for {key value} $bounds {
                lassign $key case related constrained
                if {$related == $i && $constrained == $j && $value ne "" && ($found eq "" || $value > $found)} {
                    set found $value
                }
            }
            if {$found eq ""} {
                error "$name: no case bounds the point at slews $i/$j"
            }
            lappend row [expr {$found * 1e9}]
        }
        lappend table $row
    }
    return $table
}

# Setup or hold table with the guard band added, in ns
proc char::latch::guarded {table} {
    variable guard
    variable tolerance
    lassign $guard least share
    return [lmap row $table {lmap value $row {expr {$value + $tolerance + max($least, $share * abs($value))}}}]
}

# Stated shortest pulse from the last passing width, in ns
proc char::latch::stated {width} {
    variable widen
    variable tolerance
    return [expr {($width + $tolerance) * $widen}]
}

# Stated shortest pulse at each WL slew, in ns
proc char::latch::shortest {cell run table} {
    set rows [worst [dict get $run name] [bounds $run $table] [llength [dict get $cell constraint]] 1]
    return [lmap row $rows {stated [lindex $row 0]}]
}

proc char::latch::pulses {cell corner folder} {
    set run [char::plan::run $cell pulse_[dict get $cell latch enable]]
    return [shortest $cell $run [char::results::table $cell $corner $run [file join $folder [dict get $run name] results.txt]]]
}
