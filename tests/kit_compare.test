package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set tool [file join $root tools kit_compare.tcl]
set ours [file join $root lib rugged_match__tt_025C_1v80.lib]
set kit [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__tt_025C_1v80.lib]

# One folder a process, since others may run the tests in the same tree at once
set scratch [file join $root build tests kit_compare [pid]]
file delete -force $scratch
file mkdir $scratch

if {[auto_execok sta] eq ""} {
    error "the kit comparison tests need OpenSTA (sta)"
}

proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Exit code and the tool's table and message lines
proc compare {args} {
    global tool ours kit scratch
    set settings [dict merge [dict create COMPARE_OURS $ours COMPARE_KIT $kit COMPARE_DIR [file join $scratch run]] $args]
    set command [list env -u COMPARE_OURS]
    dict for {name value} $settings {
        if {$value ne ""} {
            lappend command $name=$value
        }
    }
    set code 0
    if {[catch {exec {*}$command sta -no_init -exit $tool 2>@1} output options]} {
        set code [lindex [dict get $options -errorcode] end]
    }
    return [list $code [regexp -all -inline -line {^(?:rm_|kit_compare|cell ).*$} $output]]
}

# A table entry of our Liberty at a grid point, in ps
proc entry {cell related table slew load} {
    global ours
    set text [slurp $ours]
    set start [string first "cell (\"$cell\")" $text]
    set start [string first "related_pin : \"$related\"" $text $start]
    set pattern [format {%s \("\w+"\) \{\s*index_1 \("([^"]+)"\);\s*index_2 \("([^"]+)"\);\s*values \(([^;]*)\);} $table]
    if {![regexp -start $start $pattern $text -> slews loads values]} {
        error "no $table of $cell from $related"
    }
    set row [lsearch -exact -real [split [string map {" " ""} $slews] ,] $slew]
    set column [lsearch -exact -real [split [string map {" " ""} $loads] ,] $load]
    set rows [regexp -all -inline {"[^"]+"} $values]
    set value [lindex [split [string trim [lindex $rows $row] {"}] ,] $column]
    return [format %.1f [expr {[string trim $value] * 1e3}]]
}

test kit_compare-1 {every pair has a row, and our rm_nand4_1 figures are its own table entries at 0.12 ns and 6 fF, rise and fall in their places} -body {
    lassign [compare] code lines
    set row [lsearch -inline $lines rm_nand4_1*]
    lassign $row - kit_cell - - rise - fall
    list $code [llength $lines] $kit_cell $rise $fall \
        [expr {$rise eq [entry rm_nand4_1 A cell_rise 0.12 0.006]}] [expr {$fall eq [entry rm_nand4_1 A cell_fall 0.12 0.006]}]
} -result {0 8 sky130_fd_sc_hd__nand4_1 129.6 133.8 1 1}

test kit_compare-2 {an unset Liberty cannot run} -body {
    compare COMPARE_OURS ""
} -result {2 {{kit_compare: COMPARE_OURS is not set}}}

test kit_compare-3 {a Liberty without one of the cells cannot run} -body {
    set text [slurp $ours]
    set copy [file join $scratch short.lib]
    set channel [open $copy w]
    puts -nonewline $channel [string map {{cell ("rm_nor2_2")} {cell ("rm_nokit_2")}} $text]
    close $channel
    lindex [compare COMPARE_OURS $copy] 1 end
} -match glob -result {kit_compare: */short.lib: no cell rm_nor2_2}

test kit_compare-4 {a missing kit Liberty cannot run} -body {
    compare COMPARE_KIT [file join $scratch absent.lib]
} -match glob -result {2 {{kit_compare: */absent.lib: no such file}}}

# Kept after a failure, to be read
if {$tcltest::numTests(Failed) == 0} {
    file delete -force $scratch
}
cleanupTests
