package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

# One folder a process, since others may run the tests in the same tree at once
set scratch [file join $root build tests generators [pid]]
file delete -force $scratch
file mkdir $scratch

if {![info exists env(PDK_ROOT)] || [auto_execok magic] eq ""} {
    error "the generator tests need Magic and PDK_ROOT"
}
set rc [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]

# A generator run on a copy of the layout folder and track table, with one
# line added to the table: its exit code, its error line and whether it wrote GDS
proc generate {name change} {
    global rc root scratch
    set tree [file join $scratch $name.[incr ::runs]]
    file mkdir $tree
    file copy [file join $root layout] [file join $root tech] $tree
    set channel [open [file join $tree tech tracks.tcl] a]
    puts $channel $change
    close $channel
    set build [file join $tree build]
    set code 0
    if {[catch {exec env CELL=$name BUILD=$build magic -dnull -noconsole -rcfile $rc \
            [file join $tree layout make.tcl] </dev/null 2>@1} output options]} {
        set error [dict get $options -errorcode]
        set code [expr {[lindex $error 0] eq "CHILDSTATUS" ? [lindex $error 2] : "failed"}]
    }
    set line ""
    regexp -line "^layout $name: (.*)$" $output -> line
    return [list $code $line [file exists [file join $build gds $name.gds]]]
}
set runs 0

# Each generator as the table stands, and one grid step either side of each width it draws
foreach {cell entry n p} {
    rm_group1 rm_group 0.42 1.0  rm_group2 rm_group 0.42 1.0
    rm_nand4_1 rm_nand4_1 0.65 1.0  rm_nand4_2 rm_nand4_2 0.65 1.0
    rm_nor2_1 rm_nor2_1 0.65 1.0  rm_nor2_2 rm_nor2_2 0.65 1.0
} {
    test generators-$cell-1 "$cell from the table as it stands is written" -body {
        generate $cell ""
    } -result {0 {} 1}
    foreach {type width device} [list n $n sky130_fd_pr__nfet_01v8 p $p sky130_fd_pr__pfet_01v8_hvt] {
        foreach step {-0.005 0.005} {
            set other [format %g [expr {$width + $step}]]
            test generators-$cell-$type$step "$cell with $type at $other um stops and names the width" -body {
                generate $cell "dict set tracks::sizes $entry $type $other"
            } -result [list 1 "$entry: $device width $other um, drawn only at $width um" 0]
        }
    }
}

test generators-trial {rm_nand4_1 at the trial's n of 0.42 um stops, where it once drew met1 errors and an open Y} -body {
    generate rm_nand4_1 {dict set tracks::sizes rm_nand4_1 n 0.42}
} -result {1 {rm_nand4_1: sky130_fd_pr__nfet_01v8 width 0.42 um, drawn only at 0.65 um} 0}

test generators-group-p75 {rm_group1 at the former XNOR pull-up of 0.75 um stops} -body {
    generate rm_group1 {dict set tracks::sizes rm_group p 0.75}
} -result {1 {rm_group: sky130_fd_pr__pfet_01v8_hvt width 0.75 um, drawn only at 1.0 um} 0}

test generators-number {a width that is no number stops} -body {
    generate rm_nor2_1 {dict set tracks::sizes rm_nor2_1 n 0.65um}
} -result {1 {rm_nor2_1: sky130_fd_pr__nfet_01v8 width "0.65um" in the track table is no number} 0}

test generators-missing {a cell with no p width in the table stops} -body {
    generate rm_nand4_2 {dict unset tracks::sizes rm_nand4_2 p}
} -result {1 {rm_nand4_2: no sky130_fd_pr__pfet_01v8_hvt width in the track table} 0}

test generators-entry {a cell with no entry at all stops} -body {
    generate rm_group2 {dict unset tracks::sizes rm_group}
} -result {1 {rm_group: no sky130_fd_pr__nfet_01v8 width in the track table} 0}

# Kept after a failure, to be read
if {$tcltest::numTests(Failed) == 0} {
    file delete -force $scratch
}
cleanupTests
