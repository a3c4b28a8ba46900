# Liberty from the results of every run of a cell, and a reader for what it writes

namespace eval char::liberty {}

proc char::liberty::Number {value} {
    set text [format %.10f $value]
    if {$text eq "-0.0000000000"} {
        set text 0.0000000000
    }
    return $text
}

proc char::liberty::List {values} {
    set result {}
    foreach value $values {
        lappend result [Number $value]
    }
    return "\"[join $result {, }]\""
}

# Area from the SIZE of a LEF macro
proc char::liberty::lefarea {path cell} {
    if {![file readable $path]} {
        error "no LEF $path for the area of $cell"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set inside 0
    foreach line [split $text \n] {
        if {[regexp {^\s*MACRO\s+(\S+)} $line -> name]} {
            set inside [expr {$name eq $cell}]
        }
        if {$inside && [regexp {^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;} $line -> width height]} {
            if {![string is double -strict $width] || ![string is double -strict $height] || $width <= 0 || $height <= 0} {
                error "$path: bad SIZE of $cell"
            }
            return [expr {$width * $height}]
        }
    }
    error "$path: no SIZE for MACRO $cell"
}

# Area from a size given by hand as WIDTH HEIGHT, in um
proc char::liberty::sizearea {size cell} {
    if {[llength $size] != 2} {
        error "size of $cell: give width and height, not \"$size\""
    }
    lassign $size width height
    if {![string is double -strict $width] || ![string is double -strict $height] || $width <= 0 || $height <= 0} {
        error "size of $cell: \"$size\" is no width and height"
    }
    return [expr {$width * $height}]
}

# Slowest case at a grid point
proc char::liberty::slowest {table cases slew load} {
    set best ""
    foreach case $cases {
        set delay [dict get $table [list $case $slew $load] delay]
        if {$best eq "" || $delay > $worst} {
            set best $case
            set worst $delay
        }
    }
    return $best
}

proc char::liberty::Greatest {values} {
    set result [lindex $values 0]
    foreach value $values {
        if {$value > $result} {
            set result $value
        }
    }
    return $result
}

proc char::liberty::Cases {run key value} {
    set result {}
    set index 0
    foreach case [dict get $run cases] {
        if {[dict get $case $key] eq $value} {
            lappend result $index
        }
        incr index
    }
    return $result
}

# Tables of one timing arc
proc char::liberty::ArcTables {cell corner run table} {
    set vdd [dict get $corner vdd]
    set loads [dict get $cell grid loads]
    set type [dict get $run arc type]
    set powered [expr {$type in {combinational rising_edge falling_edge}
        && !([dict exists $run arc energy] && [dict get $run arc energy] eq "no")}]
    set result {}
    foreach edge {rise fall} {
        set cases [Cases $run output_edge $edge]
        if {[llength $cases] == 0} {
            continue
        }
        set delays {}
        set transitions {}
        set energies {}
        for {set i 0} {$i < [llength [dict get $cell grid slews]]} {incr i} {
            set delayrow {}
            set transitionrow {}
            set energyrow {}
            for {set j 0} {$j < [llength $loads]} {incr j} {
                set case [slowest $table $cases $i $j]
                set fields [dict get $table [list $case $i $j]]
                lappend delayrow [expr {[dict get $fields delay] * 1e9}]
                if {$type ne "three_state_disable"} {
                    lappend transitionrow [expr {abs([dict get $fields transition]) * 1e9}]
                }
                if {$powered} {
                    set load [expr {[lindex $loads $j] * 1e-12}]
                    set values {}
                    foreach other $cases {
                        set fields [dict get $table [list $other $i $j]]
                        lassign [Beside $cell $run $other] count beside
                        set value [expr {[dict get $fields energy] - [dict get $fields leakage] * [dict get $fields window] - 0.5 * ($load + $beside) * $vdd * $vdd}]
                        lappend values [expr {$value / $count}]
                    }
                    lappend energyrow [expr {[Greatest $values] * 1e12}]
                }
            }
            lappend delays $delayrow
            lappend transitions $transitionrow
            lappend energies $energyrow
        }
        dict set result cell_$edge $delays
        if {$type ne "three_state_disable"} {
            dict set result ${edge}_transition $transitions
        }
        if {$powered} {
            dict set result ${edge}_power $energies
        }
    }
    return $result
}

# Slew limits from the largest slew index the tables hold
proc char::liberty::Largest {name values} {
    if {[llength $values] == 0} {
        error "$name: no slews"
    }
    foreach value $values {
        if {![string is double -strict $value] || $value <= 0} {
            error "$name: \"$value\" is no slew"
        }
    }
    return [Greatest $values]
}

# Limit of a pin, or "" for a pin of no table. The enable and the bit lines of a latch
# also index its constraint tables, so they stop at the lesser of the two grids.
proc char::liberty::SlewLimit {cell pin} {
    set description [dict get $cell pins $pin]
    set direction [dict get $description direction]
    if {[dict get $cell logic] eq "none" || ($direction eq "output" && ![dict exists $description function])} {
        return ""
    }
    set name [dict get $cell name]
    set limit [Largest "grid -slews of $name" [dict get $cell grid slews]]
    set latch [dict get $cell latch]
    if {$direction ne "output" && [dict size $latch]} {
        set paired [expr {$pin eq [dict get $latch enable]}]
        foreach pair [dict get $cell pairs] {
            if {$pin in $pair} {
                set paired 1
            }
        }
        if {$paired} {
            set limit [expr {min($limit, [Largest "constraint -slews of $name" [dict get $cell constraint]])}]
        }
    }
    return $limit
}

# Library default: the least over cells with tables, or "" when no cell has any
proc char::liberty::DefaultLimit {cells} {
    set limits {}
    foreach cell $cells {
        if {[dict get $cell logic] ne "none"} {
            lappend limits [Largest "grid -slews of [dict get $cell name]" [dict get $cell grid slews]]
        }
    }
    if {[llength $limits] == 0} {
        return ""
    }
    return [tcl::mathfunc::min {*}$limits]
}

# Outputs that switch with the arc's output in a case, and the lightest load of each other one.
# A latch's nodes flip together on a write, so each output carries its share of the energy.
proc char::liberty::Beside {cell run index} {
    set case [lindex [dict get $run cases] $index]
    set related [dict get $run arc related]
    lassign [char::plan::Levels $related [dict get $case related_edge]] before after
    set lightest [expr {[lindex [dict get $cell grid loads] 0] * 1e-12}]
    set count 0
    set beside 0.0
    foreach output [char::describe::outputs $cell] {
        set first [char::describe::output $cell $output [dict merge [dict get $case levels] $before]]
        set second [char::describe::output $cell $output [dict merge [dict get $case levels] $after]]
        if {$first eq $second} {
            continue
        }
        incr count
        if {$output ne [dict get $run arc output]} {
            set beside [expr {$beside + $lightest}]
        }
    }
    if {$count == 0} {
        error "arc [dict get $run name] case $index: no output switches"
    }
    return [list $count $beside]
}

# Pin capacitance in pF
proc char::liberty::Capacitances {corner run table} {
    set vdd [dict get $corner vdd]
    set result {}
    set index 0
    foreach case [dict get $run cases] {
        foreach pin [dict get $case pins] {
            set fields [dict get $table [list $index $pin]]
            set charge [expr {-([dict get $fields charge] - [dict get $fields standing] * [dict get $fields window])}]
            set edge [dict get $case edges $pin]
            if {($edge eq "rise") != ($charge > 0)} {
                error "capacitance of $pin: a $edge edge took a charge of $charge C"
            }
            set value [expr {abs($charge) / $vdd * 1e12}]
            if {![dict exists $result $pin $edge] || $value > [dict get $result $pin $edge]} {
                dict set result $pin $edge $value
            }
        }
        incr index
    }
    return $result
}

# Leakage states in nW
proc char::liberty::Leakages {run table} {
    set result {}
    set index 0
    foreach case [dict get $run cases] {
        set power [dict get $table [list $index] power]
        if {$power < 0} {
            error "leakage of [dict get $case when] is negative: $power W"
        }
        lappend result [dict get $case when] [expr {$power * 1e9}]
        incr index
    }
    return $result
}

# Input pin energy in pJ
proc char::liberty::InputEnergy {cell run table} {
    set result {}
    foreach edge {rise fall} {
        set cases [Cases $run edge $edge]
        set row {}
        for {set i 0} {$i < [llength [dict get $cell grid slews]]} {incr i} {
            set values {}
            foreach case $cases {
                set fields [dict get $table [list $case $i 0]]
                lappend values [expr {[dict get $fields energy] - [dict get $fields leakage] * [dict get $fields window]}]
            }
            lappend row [expr {[Greatest $values] * 1e12}]
        }
        dict set result $edge $row
    }
    return $result
}

# Figures of a cell at a corner
proc char::liberty::measure {cell corner folder} {
    set data [dict create arcs {} capacitance {} leakage {} power {} pulse {} constraints {}]
    foreach run [char::plan::runs $cell] {
        set path [file join $folder [dict get $run name] results.txt]
        set table [char::results::table $cell $corner $run $path]
        char::results::log [file join $folder [dict get $run name] run.log]
        switch -- [dict get $run kind] {
            arc {
                dict lappend data arcs [list [dict get $run arc] [ArcTables $cell $corner $run $table]]
            }
            capacitance {
                dict for {pin values} [Capacitances $corner $run $table] {
                    if {[dict exists $data capacitance $pin]} {
                        error "capacitance of $pin is measured twice"
                    }
                    dict set data capacitance $pin $values
                }
            }
            leakage {
                dict set data leakage [Leakages $run $table]
            }
            power {
                dict lappend data power [list [dict get $run entry] [InputEnergy $cell $run $table]]
            }
            pulse {
                dict set data pulse [char::latch::shortest $cell $run $table]
            }
            constraint {
                # A run with every line late bounds each pair's lines as well
                set count [llength [dict get $cell constraint]]
                set pair [expr {[dict exists $run pair] ? [lindex [dict get $run pair] 0] : "*"}]
                set key [list [dict get $run check] $pair [dict get $run data]]
                dict set data constraints $key [char::latch::guarded [char::latch::worst [dict get $run name] [char::latch::bounds $run $table] $count $count]]
            }
        }
    }
    return $data
}

# Text writer
proc char::liberty::Group {indent head body} {
    return [list "$indent$head \{" {*}$body "$indent\}"]
}

proc char::liberty::Table {indent name template index1 index2 rows} {
    set lines [list "$indent$name (\"$template\") \{" "$indent    index_1 ([List $index1]);"]
    if {$index2 ne ""} {
        lappend lines "$indent    index_2 ([List $index2]);"
        set texts {}
        foreach row $rows {
            lappend texts [List $row]
        }
        lappend lines "$indent    values ([join $texts ", \\\n$indent        "]);"
    } else {
        lappend lines "$indent    values ([List $rows]);"
    }
    lappend lines "$indent\}"
    return $lines
}

proc char::liberty::Templates {cell} {
    set slews [dict get $cell grid slews]
    set loads [dict get $cell grid loads]
    set size [llength $slews]x[llength $loads]
    set name [dict get $cell grid name]
    if {$name ne ""} {
        set size ${name}_$size
    }
    set constrained [dict get $cell constraint]
    set count [llength $constrained]
    return [dict create delay delay_$size energy energy_$size input energy_[llength $slews] \
        constraint constraint_${count}x$count pulse pulse_$count \
        slews $slews loads $loads constrained $constrained]
}

proc char::liberty::Header {corner cells} {
    set vdd [Number [dict get $corner vdd]]
    set temp [Number [dict get $corner temp]]
    set condition [char::corners::condition $corner]
    set lines {}
    lappend lines "    technology (\"cmos\");"
    lappend lines "    delay_model : \"table_lookup\";"
    lappend lines "    time_unit : \"1ns\";"
    lappend lines "    voltage_unit : \"1V\";"
    lappend lines "    current_unit : \"1mA\";"
    lappend lines "    pulling_resistance_unit : \"1kohm\";"
    lappend lines "    leakage_power_unit : \"1nW\";"
    lappend lines "    capacitive_load_unit (1, \"pf\");"
    lappend lines "    default_cell_leakage_power : 0;"
    lappend lines "    default_fanout_load : 1;"
    lappend lines "    default_inout_pin_cap : 0;"
    lappend lines "    default_input_pin_cap : 0;"
    set limit [DefaultLimit $cells]
    if {$limit ne ""} {
        lappend lines "    default_max_transition : [Number $limit];"
    }
    lappend lines "    default_output_pin_cap : 0;"
    lappend lines "    nom_process : 1;"
    lappend lines "    nom_voltage : $vdd;"
    lappend lines "    nom_temperature : $temp;"
    lappend lines {*}[Group "    " "operating_conditions (\"$condition\")" [list \
        "        process : 1;" \
        "        voltage : $vdd;" \
        "        temperature : $temp;"]]
    lappend lines "    default_operating_conditions : \"$condition\";"
    foreach {pin level} [list VPWR $vdd VGND 0 VPB $vdd VNB 0] {
        lappend lines "    voltage_map (\"$pin\", $level);"
    }
    foreach edge {rise fall} {
        lappend lines "    input_threshold_pct_$edge : 50;"
        lappend lines "    output_threshold_pct_$edge : 50;"
        lappend lines "    slew_lower_threshold_pct_$edge : 20;"
        lappend lines "    slew_upper_threshold_pct_$edge : 80;"
    }
    lappend lines "    slew_derate_from_library : 1;"

    # Templates of every grid in use; a name that two grids would share fails
    set done {}
    foreach cell $cells {
        if {[dict get $cell logic] eq "none"} {
            continue
        }
        set templates [Templates $cell]
        set slews [dict get $templates slews]
        set loads [dict get $templates loads]
        set groups [list \
            lu_table_template delay [list \
                "        variable_1 : input_net_transition;" \
                "        variable_2 : total_output_net_capacitance;" \
                "        index_1 ([List $slews]);" \
                "        index_2 ([List $loads]);"] \
            power_lut_template energy [list \
                "        variable_1 : input_transition_time;" \
                "        variable_2 : total_output_net_capacitance;" \
                "        index_1 ([List $slews]);" \
                "        index_2 ([List $loads]);"] \
            power_lut_template input [list \
                "        variable_1 : input_transition_time;" \
                "        index_1 ([List $slews]);"]]
        set constrained [dict get $templates constrained]
        if {[llength $constrained]} {
            lappend groups lu_table_template constraint [list \
                "        variable_1 : related_pin_transition;" \
                "        variable_2 : constrained_pin_transition;" \
                "        index_1 ([List $constrained]);" \
                "        index_2 ([List $constrained]);"]
            lappend groups lu_table_template pulse [list \
                "        variable_1 : related_pin_transition;" \
                "        index_1 ([List $constrained]);"]
        }
        foreach {type key body} $groups {
            set name [dict get $templates $key]
            if {[dict exists $done $name]} {
                if {[dict get $done $name] ne $body} {
                    error "two grids would share the template name $name"
                }
                continue
            }
            dict set done $name $body
            lappend lines {*}[Group "    " "$type (\"$name\")" $body]
        }
    }
    return $lines
}

proc char::liberty::Cell {cell corner area data} {
    set templates [Templates $cell]
    set slews [dict get $templates slews]
    set loads [dict get $templates loads]
    set lines {}
    lappend lines "        area : [Number $area];"

    # Leakage
    set total 0.0
    set count 0
    foreach {when value} [dict get $data leakage] {
        lappend lines {*}[Group "        " "leakage_power ()" [list \
            "            when : \"$when\";" \
            "            value : [Number $value];"]]
        set total [expr {$total + $value}]
        incr count
    }
    if {$count == 0} {
        error "no leakage state of [dict get $cell name]"
    }
    lappend lines "        cell_leakage_power : [Number [expr {$total / $count}]];"

    # Supply pins
    foreach supply [dict get $cell supplies] {
        set pin [dict get $supply name]
        set role [dict get $supply role]
        set body [list "            pg_type : \"$role\";" "            voltage_name : \"$pin\";"]
        if {$role in {nwell pwell}} {
            lappend body "            physical_connection : \"device_layer\";"
        }
        lappend lines {*}[Group "        " "pg_pin (\"$pin\")" $body]
    }

    # Storage
    set latch [dict get $cell latch]
    if {[dict size $latch]} {
        lappend lines {*}[Group "        " "latch (\"[dict get $latch state]\", \"[dict get $latch complement]\")" [list \
            "            enable : \"[dict get $latch enable]\";" \
            "            data_in : \"[dict get $latch data]\";"]]
    }
    set power ""
    set ground ""
    foreach supply [dict get $cell supplies] {
        switch -- [dict get $supply role] {
            primary_power { set power [dict get $supply name] }
            primary_ground { set ground [dict get $supply name] }
        }
    }

    # Signal pins
    dict for {pin description} [dict get $cell pins] {
        set body {}
        lappend body "            direction : \"[dict get $description direction]\";"
        lappend body "            related_power_pin : \"$power\";"
        lappend body "            related_ground_pin : \"$ground\";"
        if {[dict exists $data capacitance $pin] && [dict get $description direction] eq "inout"} {
            # An inout is a storage node that the cell itself holds at one level, so on one edge its
            # source also carries the holding device's current until the inner node flips. Only the
            # lesser edge is a capacitance.
            set rise [dict get $data capacitance $pin rise]
            set fall [dict get $data capacitance $pin fall]
            lappend body "            capacitance : [Number [expr {min($rise, $fall)}]];"
        } elseif {[dict exists $data capacitance $pin]} {
            set rise [dict get $data capacitance $pin rise]
            set fall [dict get $data capacitance $pin fall]
            lappend body "            capacitance : [Number [expr {($rise + $fall) / 2}]];"
            lappend body "            rise_capacitance : [Number $rise];"
            lappend body "            fall_capacitance : [Number $fall];"
        } elseif {[dict get $description direction] in {input inout}} {
            error "[dict get $description direction] $pin has no capacitance"
        } elseif {[dict exists $description three_state]} {
            error "three-state output $pin has no capacitance"
        }
        set limit [SlewLimit $cell $pin]
        if {$limit ne "" && [dict get $description direction] ne "output"} {
            lappend body "            max_transition : [Number $limit];"
        }
        if {[dict get $description direction] eq "output" && ![dict exists $description function]} {
            # No function, arcs or load limit: the cell's logic lives in its pair
            if {[dict exists $description three_state]} {
                lappend body "            three_state : \"[dict get $description three_state]\";"
            }
        } elseif {[dict get $description direction] eq "output"} {
            lappend body "            function : \"[dict get $description function]\";"
            if {[dict exists $description three_state]} {
                lappend body "            three_state : \"[dict get $description three_state]\";"
            }
            lappend body "            max_capacitance : [Number [lindex $loads end]];"
            lappend body "            max_transition : [Number $limit];"
            foreach item [dict get $data arcs] {
                lassign $item arc tables
                if {[dict get $arc output] ne $pin} {
                    continue
                }
                set timing {}
                lappend timing "                related_pin : \"[dict get $arc related]\";"
                lappend timing "                timing_type : \"[dict get $arc type]\";"
                lappend timing "                timing_sense : \"[dict get $arc sense]\";"
                if {[dict exists $arc when]} {
                    lappend timing "                when : \"[dict get $arc when]\";"
                }
                foreach name {cell_rise rise_transition cell_fall fall_transition} {
                    if {[dict exists $tables $name]} {
                        lappend timing {*}[Table "                " $name [dict get $templates delay] $slews $loads [dict get $tables $name]]
                    } elseif {[dict get $arc type] eq "three_state_disable" && [string match *_transition $name]} {
                        # An output that turns off has no slew, and OpenSTA wants the table all the same
                        lappend timing {*}[Group "                " "$name (\"scalar\")" [list "                    values (\"0\");"]]
                    }
                }
                lappend body {*}[Group "            " "timing ()" $timing]
                if {[dict exists $tables rise_power] || [dict exists $tables fall_power]} {
                    set energy {}
                    lappend energy "                related_pin : \"[dict get $arc related]\";"
                    if {[dict exists $arc when]} {
                        lappend energy "                when : \"[dict get $arc when]\";"
                    }
                    foreach name {rise_power fall_power} {
                        if {[dict exists $tables $name]} {
                            lappend energy {*}[Table "                " $name [dict get $templates energy] $slews $loads [dict get $tables $name]]
                        }
                    }
                    lappend body {*}[Group "            " "internal_power ()" $energy]
                }
            }
        }
        foreach item [dict get $data power] {
            lassign $item entry values
            if {[dict get $entry pin] ne $pin} {
                continue
            }
            set energy [list "                when : \"[dict get $entry when]\";"]
            foreach edge {rise fall} {
                lappend energy {*}[Table "                " ${edge}_power [dict get $templates input] $slews "" [dict get $values $edge]]
            }
            lappend body {*}[Group "            " "internal_power ()" $energy]
        }
        lappend body {*}[Constraints $cell $data $pin]
        lappend lines {*}[Group "        " "pin (\"$pin\")" $body]
    }
    return $lines
}

# Larger entry of two tables of the same shape, or the second where the first is empty
proc char::liberty::Larger {first second} {
    if {$first eq ""} {
        return $second
    }
    if {[llength $first] != [llength $second]} {
        error "tables of [llength $first] and [llength $second] rows cannot be compared"
    }
    set result {}
    foreach one $first two $second {
        if {[llength $one] != [llength $two]} {
            error "table rows of [llength $one] and [llength $two] entries cannot be compared"
        }
        lappend result [lmap a $one b $two {expr {max($a, $b)}}]
    }
    return $result
}

# Setup and hold of a bit line, the worst of its pair late alone and every line late, and the
# shortest pulse of the enable, as timing groups
proc char::liberty::Constraints {cell data pin} {
    set latch [dict get $cell latch]
    if {[dict size $latch] == 0} {
        return {}
    }
    set templates [Templates $cell]
    set slews [dict get $templates constrained]
    set enable [dict get $latch enable]
    set lines {}
    if {$pin eq $enable} {
        if {[llength [dict get $data pulse]] != [llength $slews]} {
            error "no shortest pulse of $pin"
        }
        set timing [list "                related_pin : \"$enable\";" "                timing_type : \"min_pulse_width\";"]
        lappend timing {*}[Table "                " rise_constraint [dict get $templates pulse] $slews "" [dict get $data pulse]]
        lappend lines {*}[Group "            " "timing ()" $timing]
    }
    foreach pair [dict get $cell pairs] {
        if {$pin ni $pair} {
            continue
        }
        set polarity [char::describe::polarity $cell $pin]
        foreach check {setup hold} {
            set timing [list "                related_pin : \"$enable\";" "                timing_type : \"${check}_falling\";"]
            foreach edge {rise fall} {
                # Setup writes the level its edge brings, hold keeps the level its edge leaves
                set level [expr {($edge eq "rise") == ($check eq "setup")}]
                set written [expr {$polarity ? $level : !$level}]
                set table {}
                foreach late [list [lindex $pair 0] *] {
                    set key [list $check $late $written]
                    if {![dict exists $data constraints $key]} {
                        error "no $check of $pin writing $written with [expr {$late eq "*" ? "every line" : "its pair"}] late"
                    }
                    set table [Larger $table [dict get $data constraints $key]]
                }
                lappend timing {*}[Table "                " ${edge}_constraint [dict get $templates constraint] \
                    $slews $slews $table]
            }
            lappend lines {*}[Group "            " "timing ()" $timing]
        }
    }
    return $lines
}

# Whole library: cells is a list of {cell area data}
proc char::liberty::text {name corner cells} {
    set descriptions {}
    foreach item $cells {
        lappend descriptions [lindex $item 0]
    }
    set lines [list "/* Generated by char/char.tcl from ngspice runs on the extracted cells; do not edit. */"]
    lappend lines "library (\"$name\") \{"
    lappend lines {*}[Header $corner $descriptions]
    foreach item $cells {
        lassign $item cell area data
        lappend lines "" {*}[Group "    " "cell (\"[dict get $cell name]\")" [Cell $cell $corner $area $data]]
    }
    lappend lines "\}"
    return [join $lines \n]\n
}

# Reader: groups as {type arguments attributes children}
proc char::liberty::parse {text} {
    regsub -all {/\*.*?\*/} $text "" text
    regsub -all {\\\n} $text " " text
    set tokens {}
    set pattern {\s*("(?:[^"\\]|\\.)*"|[A-Za-z0-9_.+\-!&|^'\[\]]+|[(){};:,])}
    set position 0
    set length [string length $text]
    while {$position < $length} {
        if {![regexp -start $position -indices $pattern $text whole token]} {
            if {[string trim [string range $text $position end]] eq ""} {
                break
            }
            error "Liberty: cannot read near \"[string range $text $position [expr {$position + 40}]]\""
        }
        lappend tokens [string range $text {*}$token]
        set position [expr {[lindex $whole 1] + 1}]
    }
    variable stream $tokens
    variable cursor 0
    set root [Statement]
    if {$cursor != [llength $stream]} {
        error "Liberty: text after the library group"
    }
    if {[lindex $root 0] ne "group"} {
        error "Liberty: no library group"
    }
    return [lrange $root 1 end]
}

proc char::liberty::Take {{expected ""}} {
    variable stream
    variable cursor
    if {$cursor >= [llength $stream]} {
        error "Liberty: text ends early"
    }
    set token [lindex $stream $cursor]
    incr cursor
    if {$expected ne "" && $token ne $expected} {
        error "Liberty: expected '$expected', found '$token'"
    }
    return $token
}

proc char::liberty::Peek {} {
    variable stream
    variable cursor
    return [lindex $stream $cursor]
}

proc char::liberty::Unquote {token} {
    if {[string index $token 0] eq "\""} {
        return [string range $token 1 end-1]
    }
    return $token
}

# Group or attribute
proc char::liberty::Statement {} {
    set name [Take]
    if {[Peek] eq ":"} {
        Take :
        set value [Take]
        Take \;
        return [list attribute $name [Unquote $value]]
    }
    Take (
    set arguments {}
    while {[Peek] ne ")"} {
        set token [Take]
        if {$token ne ","} {
            lappend arguments [Unquote $token]
        }
    }
    Take )
    if {[Peek] eq "\{"} {
        Take "\{"
        set attributes {}
        set children {}
        while {[Peek] ne "\}"} {
            set item [Statement]
            if {[lindex $item 0] eq "group"} {
                lappend children [lrange $item 1 end]
            } else {
                lappend attributes [lindex $item 1] [lindex $item 2]
            }
        }
        Take "\}"
        return [list group $name $arguments $attributes $children]
    }
    if {[Peek] eq ";"} {
        Take \;
    }
    return [list complex $name $arguments]
}

# Child groups
proc char::liberty::children {group type {argument ""}} {
    set result {}
    foreach child [lindex $group 3] {
        if {[lindex $child 0] eq $type && ($argument eq "" || [lindex $child 1 0] eq $argument)} {
            lappend result $child
        }
    }
    return $result
}

proc char::liberty::attribute {group name} {
    foreach {key value} [lindex $group 2] {
        if {$key eq $name} {
            return $value
        }
    }
    error "Liberty group [lindex $group 0] [lindex $group 1] has no $name"
}

proc char::liberty::has {group name} {
    foreach {key value} [lindex $group 2] {
        if {$key eq $name} {
            return 1
        }
    }
    return 0
}

# Table values, row by row
proc char::liberty::values {group} {
    set rows {}
    foreach {key value} [lindex $group 2] {
        if {$key eq "values"} {
            foreach text $value {
                set row {}
                foreach number [split $text ,] {
                    set number [string trim $number]
                    if {![string is double -strict $number]} {
                        error "Liberty: \"$number\" in a table is not a number"
                    }
                    lappend row $number
                }
                lappend rows $row
            }
            return $rows
        }
    }
    error "Liberty table [lindex $group 0] has no values"
}
