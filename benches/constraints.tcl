# Setup, hold and pulse width of the storage cells against their Liberty

set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {corners liberty deck results} {
    source [file join $root char $part.tcl]
}

namespace eval constraints {
    # Cells under test; pairs give the true line first, nodes their level at stored 1
    variable cells {
        rm_dice {
            figure dice_failures
            write WL
            pairs {{BL1 nBL1} {BL2 nBL2}}
            supplies {VPWR 1 VPB 1 VGND 0 VNB 0}
            nodes {A 1 B 0 C 1 D 0}
        }
    }

    variable shortfall 0.3
    # Least shortfall, so that a constraint near zero still moves far enough to matter
    variable floor 5e-12

    # A run is judged this long after its last edge ends. It has stored when every node is
    # within rail times vdd of its rail and moved less than still times vdd over the window
    # before, so that a write still settling out of a hang between the rails is not stored.
    # The characteriser's searches judge the same way.
    variable settle 5e-9
    variable window 1e-9
    variable still 0.01
    variable rail 0.1
    # Quiet time between steps. WL shuts two steps before the pulse opens, and the kick of
    # its fall takes about 1 ns to die away at ss with 8 fF on the nodes.
    variable gap 6e-10
    # Solver and largest time step, the characteriser's
    variable options "klu method=gear reltol=1e-4 chgtol=1e-16 trtol=0.15"
    variable step 2e-11
}

# Liberty

proc constraints::TimeUnit {library} {
    set text [string trim [char::liberty::attribute $library time_unit]]
    if {![regexp {^([0-9.]+)\s*(ps|ns|us)$} $text -> number unit]} {
        error "Liberty time_unit \"$text\" is not understood"
    }
    return [expr {$number * [dict get {ps 1e-12 ns 1e-9 us 1e-6} $unit]}]
}

proc constraints::CapacitanceUnit {library} {
    foreach {key value} [lindex $library 2] {
        if {$key eq "capacitive_load_unit"} {
            lassign $value number unit
            set scales {ff 1e-15 pf 1e-12}
            set unit [string tolower $unit]
            if {![string is double -strict $number] || ![dict exists $scales $unit]} {
                error "Liberty capacitive_load_unit \"$value\" is not understood"
            }
            return [expr {$number * [dict get $scales $unit]}]
        }
    }
    error "Liberty has no capacitive_load_unit"
}

proc constraints::Number {group name} {
    set value [char::liberty::attribute $group $name]
    if {![string is double -strict $value]} {
        error "Liberty $name \"$value\" is not a number"
    }
    return $value
}

# Input share and full ramp per unit slew
proc constraints::thresholds {library} {
    set derate [Number $library slew_derate_from_library]
    set result {}
    foreach edge {rise fall} {
        set input [expr {[Number $library input_threshold_pct_$edge] / 100.0}]
        set lower [Number $library slew_lower_threshold_pct_$edge]
        set upper [Number $library slew_upper_threshold_pct_$edge]
        if {$upper <= $lower || $input <= 0 || $input >= 1} {
            error "Liberty thresholds for $edge are out of order"
        }
        dict set result $edge [dict create input $input ramp [expr {$derate * 100.0 / ($upper - $lower)}]]
    }
    return $result
}

proc constraints::Cell {library name} {
    set found [char::liberty::children $library cell $name]
    if {[llength $found] != 1} {
        error "Liberty has [llength $found] cells named $name"
    }
    return [lindex $found 0]
}

proc constraints::Pin {cell name} {
    foreach pin [char::liberty::children $cell pin] {
        if {$name in [lindex $pin 1]} {
            return $pin
        }
    }
    error "Liberty cell [lindex $cell 1] has no pin $name"
}

# Value and slews at the first or last entry of every axis
proc constraints::Point {library table scale at} {
    set name [lindex $table 1 0]
    set templates [char::liberty::children $library lu_table_template $name]
    if {[llength $templates] != 1} {
        error "Liberty has no single table template $name"
    }
    set template [lindex $templates 0]
    set rows [char::liberty::values $table]
    set result {}
    set sizes {}
    foreach axis {1 2} {
        if {![char::liberty::has $template variable_$axis]} {
            continue
        }
        set variable [char::liberty::attribute $template variable_$axis]
        set index [expr {[char::liberty::has $table index_$axis] ? $table : $template}]
        set entries [lmap entry [split [join [char::liberty::attribute $index index_$axis] ,] ,] {string trim $entry}]
        set entry [lindex $entries [dict get {first 0 last end} $at]]
        if {![string is double -strict $entry]} {
            error "Liberty [lindex $table 0] index_$axis \"$entry\" is not a number"
        }
        lappend sizes [llength $entries]
        switch -- $variable {
            related_pin_transition {dict set result related [expr {$entry * $scale}]}
            constrained_pin_transition {dict set result constrained [expr {$entry * $scale}]}
            default {error "Liberty template $name has variable $variable"}
        }
    }

    # One row for a table of one axis, a row for each index_1 entry for two
    if {[llength $sizes] == 1} {
        set shape [list 1 [lindex $sizes 0]]
    } else {
        set shape $sizes
    }
    if {[llength $rows] != [lindex $shape 0] || [llength [lsort -unique [lmap row $rows {llength $row}]]] != 1
            || [llength [lindex $rows 0]] != [lindex $shape 1]} {
        error "Liberty [lindex $table 0] table does not match its [join $sizes { by }] index"
    }
    set place [dict get {first 0 last end} $at]
    set row [expr {[llength $sizes] == 1 ? 0 : $place}]
    dict set result value [expr {[lindex $rows $row $place] * $scale}]
    return $result
}

proc constraints::Slews {constraint} {
    return [list [dict get $constraint related] [expr {[dict exists $constraint constrained] ? [dict get $constraint constrained] : ""}]]
}

proc constraints::Timing {pin related type} {
    set found {}
    foreach timing [char::liberty::children $pin timing] {
        if {[char::liberty::has $timing timing_type] && [char::liberty::attribute $timing timing_type] eq $type
                && ($related eq "" || ([char::liberty::has $timing related_pin] && [char::liberty::attribute $timing related_pin] eq $related))} {
            lappend found $timing
        }
    }
    return $found
}

# Constraints of one cell
proc constraints::liberty {path name description} {
    if {![file readable $path]} {
        error "cannot read Liberty $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {[catch {Constraints [char::liberty::parse $text] $name $description} result]} {
        error "$path: $result"
    }
    return $result
}

proc constraints::Constraints {library name description} {
    set scale [TimeUnit $library]
    set cell [Cell $library $name]
    set write [dict get $description write]
    set wl [Pin $cell $write]
    set constraints {}
    set missing {}
    foreach at {first last} {
        # Setup and hold
        set found {}
        foreach pin [concat {*}[dict get $description pairs]] {
            foreach kind {setup hold} {
                set timings [Timing [Pin $cell $pin] $write ${kind}_falling]
                if {[llength $timings] > 1} {
                    error "$name $pin has [llength $timings] ${kind}_falling groups on $write"
                }
                foreach edge {rise fall} {
                    set tables [char::liberty::children [lindex $timings 0] ${edge}_constraint]
                    if {[llength $timings] == 0 || [llength $tables] != 1} {
                        if {$at eq "first"} {
                            lappend missing "$kind $pin $edge"
                        }
                        continue
                    }
                    set point [Point $library [lindex $tables 0] $scale $at]
                    foreach axis {related constrained} {
                        if {![dict exists $point $axis]} {
                            error "$name $pin $kind $edge table has no $axis pin transition"
                        }
                    }
                    lappend found [dict merge $point [dict create kind $kind pin $pin edge $edge at $at]]
                }
            }
        }

        # The pulse as a table or an attribute; the attribute takes the WL slew of the first setup
        set pulses {}
        foreach timing [Timing $wl "" min_pulse_width] {
            foreach table [char::liberty::children $timing rise_constraint] {
                set point [Point $library $table $scale $at]
                if {![dict exists $point related]} {
                    if {![dict exists $point constrained]} {
                        error "$name $write min_pulse_width table has no transition index"
                    }
                    dict set point related [dict get $point constrained]
                }
                lappend pulses $point
            }
        }
        if {[char::liberty::has $wl min_pulse_width_high]} {
            set value [expr {[Number $wl min_pulse_width_high] * $scale}]
            set related [expr {[llength $found] ? [dict get [lindex $found 0] related] : 0}]
            lappend pulses [dict create value $value related $related]
        }
        if {[llength $pulses] == 0} {
            if {$at eq "first"} {
                lappend missing "pulse $write"
            }
        } elseif {[llength [lsort -unique -real [lmap pulse $pulses {dict get $pulse value}]]] > 1} {
            error "$name gives [llength $pulses] different min pulse widths on $write"
        } else {
            lappend found [dict merge [lindex $pulses 0] [dict create kind pulse pin $write edge rise at $at]]
        }

        # A table of one entry a side has its last point on its first
        if {$at eq "last" && [lmap constraint $found {Slews $constraint}] eq [lmap constraint $constraints {Slews $constraint}]} {
            break
        }
        lappend constraints {*}$found
    }
    if {[llength $missing]} {
        error "$name lacks [join $missing {, }]"
    }

    # Loads on the nodes
    set loads {}
    set capacitance [CapacitanceUnit $library]
    foreach node [dict keys [dict get $description nodes]] {
        dict set loads $node [expr {[Number [Pin $cell $node] max_capacitance] * $capacitance}]
    }
    return [dict create constraints $constraints thresholds [thresholds $library] loads $loads]
}

# Stimulus

proc constraints::short {value} {
    variable shortfall
    variable floor
    return [expr {$value - max($shortfall * abs($value), $floor)}]
}

# Straight ramps timed at the input threshold. An edge that starts before the one ahead of it
# ends turns where the two ramps cross, as a narrow WL pulse on slow ramps never reaches the
# rail; the characteriser's searches draw such a pulse the same way.
proc constraints::waveform {name level vdd thresholds edges} {
    set points [list 0 [expr {$level * $vdd}]]
    set previous 0
    set began -1
    foreach edge $edges {
        lassign $edge time direction slew
        if {$level == ($direction eq "rise")} {
            error "$name cannot $direction from level $level"
        }
        set full [expr {$slew * [dict get $thresholds $direction ramp]}]
        set share [dict get $thresholds $direction input]
        set start [expr {$time - $full * ($direction eq "rise" ? $share : 1 - $share)}]
        set level [expr {$direction eq "rise"}]
        set end [expr {$start + $full}]
        if {$start <= $began} {
            error "edges of $name overlap: one starts at [Picoseconds $start] ps, not after the one before it at [Picoseconds $began] ps"
        }
        if {$start < $previous} {
            # Both ramps run from the same rail towards the other, so they cross where their
            # shares of the swing add up to one
            set before [expr {$previous - $began}]
            set turn [expr {($before * $start + $full * $began + $before * $full) / ($before + $full)}]
            set share [expr {($turn - $began) / $before}]
            set peak [expr {$level ? (1 - $share) * $vdd : $share * $vdd}]
            lset points end-1 $turn
            lset points end $peak
            lappend points $end [expr {$level * $vdd}]
        } else {
            lappend points $start [expr {(1 - $level) * $vdd}] $end [expr {$level * $vdd}]
        }
        set began $start
        set previous $end
    }
    return [dict create points $points end $previous]
}

proc constraints::Edge {level} {
    return [expr {$level ? "rise" : "fall"}]
}

# Edges of every line in one run, with the pair under test late alone or all lines late together
proc constraints::run {description constraint value data width thresholds {lines pair}} {
    variable gap
    set kind [dict get $constraint kind]
    set wl [dict get $description write]
    set wlslew [dict get $constraint related]
    set lineslew [expr {[dict exists $constraint constrained] ? [dict get $constraint constrained] : $wlslew}]
    set longest 0
    foreach slew [list $wlslew $lineslew] {
        foreach edge {rise fall} {
            set longest [expr {max($longest, $slew * [dict get $thresholds $edge ramp])}]
        }
    }
    set space [expr {$gap + $longest}]

    # Pairs that move late
    set late {}
    set lead 0
    if {$kind eq "pulse"} {
        set width $value
    } else {
        foreach pair [dict get $description pairs] {
            if {[dict get $constraint pin] in $pair || $lines eq "all"} {
                lappend late $pair
            }
        }
        if {[llength $late] == 0 || $lines ni {pair all}} {
            error "no late lines for [Label $constraint] with \"$lines\""
        }
        set lead [expr {$kind eq "setup" ? $value : -$value}]
    }

    # WL high from the start writes the old value
    set first $space
    set steady [expr {$first + $space}]
    set fall [expr {$steady + $space + max($width, $lead)}]
    set change [expr {$fall - $lead}]
    set edges [dict create $wl [list [list $first fall $wlslew] [list [expr {$fall - $width}] rise $wlslew] [list $fall fall $wlslew]]]

    set old [expr {!$data}]
    set initial [dict create $wl 1]
    foreach pair [dict get $description pairs] {
        foreach line $pair true {1 0} {
            set before [expr {$true ? $old : $data}]
            set after [expr {$true ? $data : $old}]
            dict set initial $line $before
            set list {}
            if {$kind ne "setup" || $pair ni $late} {
                lappend list [list $steady [Edge $after] $lineslew]
            }
            if {$pair in $late} {
                set target [expr {$kind eq "setup" ? $after : $before}]
                lappend list [list $change [Edge $target] $lineslew]
            }
            dict set edges $line $list
        }
    }
    return [dict create initial $initial edges $edges data $data lines [expr {$kind eq "pulse" ? "all" : $lines}]]
}

# Stored values a constraint writes: setup writes the level its edge brings, hold the
# level its edge leaves, and the pulse both
proc constraints::written {description constraint} {
    set kind [dict get $constraint kind]
    if {$kind eq "pulse"} {
        return {1 0}
    }
    set level [expr {[dict get $constraint edge] eq "rise"}]
    set true [expr {[dict get $constraint pin] in [lmap pair [dict get $description pairs] {lindex $pair 0}]}]
    set after [expr {$true ? $level : !$level}]
    return [expr {$kind eq "setup" ? $after : !$after}]
}

# The runs of each constraint: stated and short, with its pair late alone and with all lines
# late together, at both data values for the pulse. Setup and hold take a WL pulse of the
# stated width at the same point, the narrowest allowed and the worst for hold.
proc constraints::runs {description constraints thresholds} {
    set widths {}
    foreach constraint $constraints {
        if {[dict get $constraint kind] eq "pulse"} {
            dict set widths [dict get $constraint at] [dict get $constraint value]
        }
    }
    set result {}
    set index 0
    foreach constraint $constraints {
        set at [dict get $constraint at]
        if {![dict exists $widths $at]} {
            error "no pulse width at the $at point for [Label $constraint]"
        }
        set modes [expr {[dict get $constraint kind] eq "pulse" ? "all" : {pair all}}]
        foreach lines $modes {
            foreach data [written $description $constraint] {
                foreach where {stated short} {
                    set value [dict get $constraint value]
                    if {$where eq "short"} {
                        set value [short $value]
                    }
                    set run [run $description $constraint $value $data [dict get $widths $at] $thresholds $lines]
                    lappend result [dict merge $run [dict create constraint $constraint index $index at $where value $value]]
                }
            }
        }
        incr index
    }
    return $result
}

# Deck

proc constraints::Picoseconds {seconds} {
    return [format %.1f [expr {$seconds * 1e12}]]
}

proc constraints::Net {port} {
    return [string tolower $port]
}

proc constraints::deck {name description loads runs vdd thresholds header netlist} {
    variable settle
    variable window
    variable options
    variable step
    # ngspice measures a window past the end of the run as 0 V without a word
    if {!($window > 0 && $window < $settle)} {
        error "the judging window of [Picoseconds $window] ps must lie inside the [Picoseconds $settle] ps after the last edge"
    }
    set ports [char::deck::ports $netlist $name]
    set supplies [dict get $description supplies]
    set lines [list "* constraints of $name" ".include $header" ".include $netlist" ""]
    set sources [dict keys [dict get [lindex $runs 0] edges]]
    set nets {}
    foreach port $ports {
        if {[dict exists $supplies $port]} {
            lappend nets [expr {[dict get $supplies $port] ? "vpwr" : "0"}]
        } elseif {$port in $sources || [dict exists $loads $port]} {
            lappend nets [Net $port]
        } else {
            error "$netlist: port $port of $name is neither a supply, a line nor a node"
        }
    }
    lappend lines "x_cell [join $nets] $name" "v_vpwr vpwr 0 [char::deck::Number $vdd]"
    foreach line $sources {
        lappend lines "v_[Net $line] [Net $line] 0 pwl(0 0 1 0)"
    }
    dict for {node load} $loads {
        if {[lsearch -exact $ports $node] < 0} {
            error "$netlist: $name has no port $node"
        }
        lappend lines "c_[Net $node] [Net $node] 0 [char::deck::Number $load]"
    }
    lappend lines "" ".option $options" ".control" "set num_threads=1"

    set number 0
    foreach run $runs {
        set end 0
        foreach line $sources {
            set wave [waveform $line [dict get $run initial $line] $vdd $thresholds [dict get $run edges $line]]
            set end [expr {max($end, [dict get $wave end])}]
            set points [lmap point [dict get $wave points] {char::deck::Number $point}]
            lappend lines "alter @v_[Net $line]\[pwl\] = \[ [join $points] \]"
        }
        set largest [char::deck::Number $step]
        set stop [char::deck::Number [expr {$end + $settle}]]
        set quiet [char::deck::Number [expr {$end + $settle - $window}]]
        lappend lines "tran $largest $stop 0 $largest" "let last = length(time) - 1"
        set levels {}
        set swings {}
        foreach node [dict keys $loads] {
            set net [Net $node]
            lappend lines "let node_$net = v($net)\[last\]" \
                "meas tran high_$net max v($net) from=$quiet to=$stop" \
                "meas tran low_$net min v($net) from=$quiet to=$stop" \
                "let swing_$net = high_$net - low_$net"
            lappend levels "\$&node_$net"
            lappend swings "\$&swing_$net"
        }
        lappend lines "echo result $number [join $levels] [join $swings]"
        incr number
    }
    lappend lines "quit" ".endc" ".end"
    return [join $lines \n]\n
}

# Final node voltages, then each node's swing over the window, by run
proc constraints::results {path count width} {
    char::results::log $path
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set result [dict create]
    foreach line $lines {
        if {![regexp {^result\M} $line]} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set number [lindex $words 1]
        if {[llength $words] != 2 * $width + 2 || ![string is digit -strict $number] || $number >= $count} {
            error "$path: cannot read \"$line\""
        }
        if {[dict exists $result $number]} {
            error "$path: run $number reported twice"
        }
        dict set result $number [lmap word [lrange $words 2 end] {char::results::Value $word "$path run $number"}]
    }
    for {set number 0} {$number < $count} {incr number} {
        if {![dict exists $result $number]} {
            error "$path: no result for run $number"
        }
    }
    return $result
}

# Judgement

# Outcome of one run: stored, moving (near the rails but still settling) or lost
proc constraints::outcome {description data values vdd} {
    variable rail
    variable still
    set count [dict size [dict get $description nodes]]
    if {[llength $values] != 2 * $count} {
        error "[llength $values] values where $count levels and $count swings were expected"
    }
    set result stored
    foreach {node level} [dict get $description nodes] voltage [lrange $values 0 $count-1] swing [lrange $values $count end] {
        set expected [expr {$data ? $level : !$level}]
        if {$swing < 0} {
            error "$node has a negative swing, $swing V"
        }
        if {abs($voltage - $expected * $vdd) > $rail * $vdd} {
            set result lost
        } elseif {$swing >= $still * $vdd && $result eq "stored"} {
            set result moving
        }
    }
    return $result
}

# A constraint holds when every run at its value stores and some run short of it does not
proc constraints::verdict {stated short} {
    set reasons {}
    if {0 in $stated} {
        lappend reasons "not stored at the stated value"
    }
    if {0 ni $short} {
        lappend reasons "still stored when short"
    }
    return $reasons
}

# The judgement as the output states it
proc constraints::rule {} {
    variable settle
    variable window
    variable still
    variable rail
    return [format "judged %.3g ns after the last edge: stored when every node is within %.3g%% of vdd of its rail and moved less than %.3g%% of vdd over the last %.3g ns" \
        [expr {$settle * 1e9}] [expr {$rail * 100}] [expr {$still * 100}] [expr {$window * 1e9}]]
}

proc constraints::Label {constraint} {
    return "[dict get $constraint kind] [dict get $constraint pin] [dict get $constraint edge]"
}

# Rows and failure count
proc constraints::judge {description runs results vdd} {
    set rows {}
    set outcomes [dict create]
    set number 0
    foreach run $runs {
        set constraint [dict get $run constraint]
        set key [list [dict get $run index] [Label $constraint] [Slews $constraint]]
        set data [dict get $run data]
        if {[catch {outcome $description $data [dict get $results $number] $vdd} outcome]} {
            error "run $number: $outcome"
        }
        dict lappend outcomes $key [list [dict get $run at] [dict get $run lines] $data [dict get $run value] $outcome]
        incr number
    }
    set failures 0
    dict for {key list} $outcomes {
        lassign $key index label slews
        set stated {}
        set short {}
        set cases [dict create]
        foreach entry $list {
            lassign $entry at lines data value outcome
            lappend $at [expr {$outcome eq "stored"}]
            dict set cases [list $lines $data] $at [list $value $outcome]
        }
        set reasons [verdict $stated $short]
        if {[llength $reasons]} {
            incr failures
        }
        set slews [join [lmap slew $slews {if {$slew eq ""} continue; Picoseconds $slew}] /]
        dict for {case pair} $cases {
            lassign $case lines data
            lassign [dict get $pair stated] value atstated
            lassign [dict get $pair short] shortvalue atshort
            lappend rows [list $label $slews $lines $data [Picoseconds $value] [Word $atstated] \
                [Picoseconds $shortvalue] [Word $atshort] [expr {[llength $reasons] ? [join $reasons {; }] : "ok"}]]
        }
    }
    return [dict create rows $rows failures $failures]
}

proc constraints::Word {outcome} {
    return [dict get {stored stored moving moving lost {not stored}} $outcome]
}

proc constraints::table {rows} {
    set head {constraint {slews ps} late writes {stated ps} {at stated} {short ps} {at short} result}
    set widths {}
    foreach column $head {
        lappend widths [string length $column]
    }
    foreach row $rows {
        set index 0
        foreach cell $row {
            lset widths $index [expr {max([lindex $widths $index], [string length $cell])}]
            incr index
        }
    }
    set text {}
    foreach row [concat [list $head] $rows] {
        set line {}
        foreach cell $row width $widths {
            lappend line [format %-${width}s $cell]
        }
        lappend text [string trimright [join $line "  "]]
    }
    return [join $text \n]
}

# Command

proc constraints::Environment {name} {
    global env
    if {![info exists env($name)] || $env($name) eq ""} {
        error "$name is not set"
    }
    return $env($name)
}

proc constraints::main {arguments} {
    variable cells
    global root
    set options [dict create]
    foreach {option value} $arguments {
        if {$option ne "--liberty" || $value eq ""} {
            error "usage: tclsh benches/constraints.tcl ?--liberty FILE?"
        }
        dict set options liberty $value
    }

    set corner [dict create process [Environment SIGNOFF_PROCESS] temp [Environment SIGNOFF_TEMP] vdd [Environment SIGNOFF_VDD]]
    set vdd [dict get $corner vdd]
    if {![string is double -strict $vdd] || $vdd <= 0} {
        error "SIGNOFF_VDD \"$vdd\" is not a voltage"
    }
    set header [file normalize [Environment SIGNOFF_HEADER]]
    set netlist [file normalize [Environment SIGNOFF_NETLIST]]
    set folder [file normalize [Environment SIGNOFF_DIR]]
    foreach path [list $header $netlist] {
        if {![file readable $path]} {
            error "cannot read $path"
        }
    }
    set liberty [file join $root lib rugged_match__[char::corners::condition $corner].lib]
    if {[dict exists $options liberty]} {
        set liberty [file normalize [dict get $options liberty]]
    }
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on PATH"
    }

    file mkdir $folder
    set init [file join $folder .spiceinit]
    if {![file exists $init]} {
        set channel [open $init w]
        puts -nonewline $channel [char::deck::spiceinit]
        close $channel
    }

    set figures {}
    dict for {name description} $cells {
        set data [liberty $liberty $name $description]
        set thresholds [dict get $data thresholds]
        set runs [runs $description [dict get $data constraints] $thresholds]
        set deck [file join $folder constraints_$name.sp]
        set log [file join $folder constraints_$name.log]
        set channel [open $deck w]
        puts -nonewline $channel [deck $name $description [dict get $data loads] $runs $vdd $thresholds $header $netlist]
        close $channel
        set here [pwd]
        cd $folder
        set status [catch {exec -ignorestderr -- {*}[auto_execok ngspice] -b $deck >& $log} message]
        cd $here
        if {$status} {
            error "ngspice failed on $deck: $message"
        }
        set results [results $log [llength $runs] [dict size [dict get $data loads]]]
        set judged [judge $description $runs $results $vdd]
        puts "$name at [Environment SIGNOFF_CORNER], [file tail $liberty], first and last table entry on every axis"
        puts [rule]
        puts [table [dict get $judged rows]]
        puts ""
        lappend figures "[dict get $description figure] = [dict get $judged failures]"
    }
    puts [join $figures \n]
}

if {[file normalize [info script]] eq [file normalize $argv0]} {
    if {[catch {constraints::main $argv} message]} {
        puts stderr "constraints: $message"
        exit 1
    }
}
