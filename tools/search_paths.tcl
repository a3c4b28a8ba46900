# Worst search path of each word in a netlist, from its key ports to its MATCH port (OpenSTA)

# exit 1 is a word with a key that reaches no MATCH, exit 2 a check that cannot run
proc give_up {message} {
    puts "search_paths: $message"
    exit 2
}

# inputs: sta passes no arguments to its script, so they come from the environment
proc setting {name} {
    if {![info exists ::env($name)] || [string trim $::env($name)] eq ""} {
        give_up "$name is not set"
    }
    return [string trim $::env($name)]
}

set netlist [setting SEARCH_NETLIST]
set top [setting SEARCH_TOP]
set libraries [setting SEARCH_LIBERTY]
set sdc [setting SEARCH_SDC]
set outputs [setting SEARCH_OUTPUTS]
set keys [setting SEARCH_KEYS]
set spef [expr {[info exists ::env(SEARCH_SPEF)] ? [string trim $::env(SEARCH_SPEF)] : ""}]
foreach path [concat $netlist $libraries $sdc $spef] {
    if {![file isfile $path]} {
        give_up "$path: no such file"
    }
}

# Runs a command with the reader's messages kept aside, and gives up on an error
proc quietly {what script} {
    sta::redirect_string_begin
    set status [catch {uplevel 1 $script} message]
    set log [sta::redirect_string_end]
    if {$status} {
        give_up "$what: $message"
    }
    return $log
}

foreach library $libraries {
    quietly "read_liberty $library" {read_liberty $library}
}
quietly "read_verilog $netlist" {read_verilog $netlist}
quietly "link_design $top" {link_design $top}
quietly "read_sdc $sdc" {read_sdc $sdc}
if {$spef ne ""} {
    quietly "read_spef $spef" {read_spef $spef}
}

# The worst path from one set of key ports to one output, as start, arrival in ns, slack in ns
proc worst {from to} {
    foreach pattern [list $from $to] {
        if {[llength [get_ports -quiet $pattern]] == 0} {
            give_up "no port matches $pattern"
        }
    }
    set report [quietly "report_checks -from $from -to $to" {
        report_checks -from [get_ports $from] -to [get_ports $to] -path_delay max -format full -digits 3
    }]
    if {[regexp {No paths found} $report]} {
        return ""
    }
    if {![regexp -line {^Startpoint: (\S+)} $report -> start]
            || ![regexp -line {^\s*(-?[0-9.]+)\s+data arrival time} $report -> arrival]
            || ![regexp -line {^\s*(-?[0-9.]+)\s+slack \((MET|VIOLATED)\)} $report -> slack]} {
        give_up "cannot read the path from $from to $to:\n$report"
    }
    set through {}
    foreach {- pin cell} [regexp -all -inline -line {^\s*[-0-9.]+\s+[-0-9.]+ [v^] (\S+/\S+) \((\S+)\)$} $report] {
        lappend through "$pin ($cell)"
    }
    return [list $start $arrival $slack $through]
}

set missing {}
foreach output $outputs {
    foreach key $keys {
        set path [worst ${key}* $output]
        if {$path eq ""} {
            lappend missing "$key to $output"
            continue
        }
        lassign $path start arrival slack through
        puts [format "%s from %s: worst %s, arrival %.3f ns, slack %.3f ns, through %s" \
            $output $key $start $arrival $slack [join $through {, }]]
    }
}
if {[llength $missing]} {
    puts "search_paths: no timed path from [join $missing {, }]"
    exit 1
}
exit 0
