# rm_nor2_1: Y = !(A|B), two-input NOR of the match combine

source [file join [file dirname [info script]] paint.tcl]

set cell rm_nor2_1
set width [expr {4 * $tracks::site_width}]
set length $tracks::gate_length
set cut $paint::cut

paint::frame $cell $width

lassign [tracks::rows $cell] nbottom ntop pbottom ptop

# Gate columns and contacts, left edges. The rows stand at the right, and
# the A pad sits at the left under the A pin.
set a_gate 0.86
set b_gate 1.29
set outer_cut 0.635
set middle_cut 1.065
set end_cut 1.495
set left [expr {$outer_cut - 0.04}]
set right [expr {$end_cut + $cut + 0.04}]

# n row: VGND, A, Y, B, VGND
paint::diffusion ndiff $left $nbottom $right $ntop
set ground_left [paint::diffusion_contacts ndiff $outer_cut $nbottom $ntop]
set y_low [paint::diffusion_contacts ndiff $middle_cut $nbottom $ntop x]
set ground_right [paint::diffusion_contacts ndiff $end_cut $nbottom $ntop]

# p row: VPWR, A, stack node, B, Y
paint::diffusion pdiff $left $pbottom $right $ptop
set power [paint::diffusion_contacts pdiff $outer_cut $pbottom $ptop]
set y_high [paint::diffusion_contacts pdiff $end_cut $pbottom $ptop x]

# gates
set cap 0.13
foreach x [list $a_gate $b_gate] {
    paint::gate $x [expr {$nbottom - $cap}] [expr {$ptop + $cap}]
    paint::rect pmoshvt $x $pbottom [expr {$x + $length}] $ptop
}

# poly pads
set pad_bottom [expr {$tracks::poly_cut_bottom - 0.08}]
set pad_top [expr {$tracks::poly_cut_top + 0.08}]
set a_cut [paint::poly_contact 0.245 0.515]
paint::rect poly 0.515 $pad_bottom [expr {$a_gate + $length}] $pad_top
set b_cut [paint::poly_contact 1.22 1.49 x]

# input li to the mcons
set a_mcon 0.145
set b_mcon 0.635
paint::rect locali $a_mcon $pad_bottom [expr {$a_cut + $cut}] $pad_top
paint::mcon $a_mcon $tracks::poly_cut_bottom

# B's li runs back under the Y pin
paint::rect locali $b_mcon $tracks::poly_cut_bottom $b_cut $tracks::poly_cut_top
paint::mcon $b_mcon $tracks::poly_cut_bottom

# supplies
foreach cuts [list $ground_left $ground_right] {
    lassign $cuts x1 y1 x2 y2
    paint::rect locali $x1 0 $x2 $y2
}
lassign $power x1 y1 x2 y2
paint::rect locali $x1 $y1 $x2 $tracks::row_height

# Y has an mcon on its n contact, and a strip from its p contact over the
# p row, clear of B's li, to an mcon under the same pin
set y_x [tracks::pin_x $cell Y]
set y_mcon [expr {$y_x - $cut / 2}]
paint::mcon $y_mcon [expr {[lindex $y_low 3] - $cut}]
set strip_bottom [expr {$tracks::poly_cut_top + 0.17}]
set strip_top [expr {$strip_bottom + $cut}]
paint::rect locali $y_mcon $strip_bottom [expr {$end_cut + $cut}] $strip_top
paint::rect locali $end_cut $strip_bottom [expr {$end_cut + $cut}] [lindex $y_high 3]
paint::mcon $y_mcon $strip_bottom

# pins
paint::pin_strip A [tracks::pin_x $cell A] input
paint::pin_strip B [tracks::pin_x $cell B] input
paint::pin_strip Y $y_x output

paint::wells $width
paint::implants $width high
paint::rails $width
paint::label_ports {A B VGND VNB VPB VPWR Y}
