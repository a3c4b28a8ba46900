# Word 1 in the interleave of the track table, fixed before global placement.
# Its groups carry their own taps, so the kit's taps under it are removed.

source $::env(RM_TRACKS)

# row and first site of the word, counted from the core's lower left
set word_row 5
set word_site 20

set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
set row [lindex [$block getRows] $word_row]
if {$row eq ""} {
    error "place_word.tcl: no row $word_row"
}
set row_orient [$row getOrient]
set site_width [[$row getSite] getWidth]
set x [expr {[lindex [$row getOrigin] 0] + $word_site * $site_width}]
set y [lindex [$row getOrigin] 1]
set left $x

set nand4 0
foreach slot $tracks::interleave {
    lassign $slot index bit cell mirror
    switch -glob $cell {
        rm_group* {set name w1_b${bit}_g[string index $cell end]}
        rm_nand4_* {set name w1_nand4_$nand4; incr nand4}
        rm_nor2_* {set name w1_nor2}
        default {error "place_word.tcl: slot $index holds unknown cell $cell"}
    }
    set inst [$block findInst $name]
    if {$inst eq "NULL" || [[$inst getMaster] getName] ne $cell} {
        error "place_word.tcl: slot $index: no $cell instance $name"
    }

    # a mirrored slot is flipped about its vertical axis
    set orient $row_orient
    if {$mirror} {
        set orient [dict get {R0 MY MX R180} $row_orient]
    }
    place_inst -name $name -location [list [expr {double($x) / $dbu}] [expr {double($y) / $dbu}]] \
        -orientation $orient -status FIRM
    set x [expr {$x + [[$inst getMaster] getWidth]}]
}
set right $x

# kit taps that the word covers
set covered {}
foreach inst [$block getInsts] {
    if {[[$inst getMaster] getName] ne $::env(TAP_CELL_NAME)} {
        continue
    }
    lassign [$inst getLocation] tap_x tap_y
    set tap_right [expr {$tap_x + [[$inst getMaster] getWidth]}]
    if {$tap_y == $y && $tap_right > $left && $tap_x < $right} {
        lappend covered $inst
    }
}
foreach inst $covered {
    odb::dbInst_destroy $inst
}
set removed [llength $covered]
puts "place_word.tcl: word 1 at [expr {double($left) / $dbu}] to [expr {double($right) / $dbu}] um on row $word_row ($row_orient), $removed kit taps removed"
