# rm_nor2_1: Y = !(A|B), two-input NOR of the match combine

source [file join [file dirname [info script]] paint.tcl]

set cell rm_nor2_1
paint::drawn_widths $cell {n 0.65 p 1.0}
set width [expr {3 * $tracks::site_width}]
set length $tracks::gate_length
set cut $paint::cut
set li_space 0.17

paint::frame $cell $width

lassign [tracks::rows $cell] nbottom ntop pbottom ptop

# contact columns at the contacted pitch, gates between them
set left $tracks::edge_diffusion
set pitch [expr {$cut + 2 * 0.055 + $length}]
lassign [lmap index {0 1 2} {expr {$left + 0.04 + $index * $pitch}}] outer_cut middle_cut end_cut
set a_gate [expr {$outer_cut + $cut + 0.055}]
set b_gate [expr {$a_gate + $pitch}]
set right [expr {$end_cut + $cut + 0.04}]
if {$right > $width - $tracks::edge_diffusion + 1e-6} {
    error "$cell: diffusion ends at $right, past the keep-out of the right side"
}

# n row: VGND, A, Y, B, VGND
paint::diffusion ndiff $left $nbottom $right $ntop
set ground_left [paint::diffusion_contacts ndiff $outer_cut $nbottom $ntop]
set y_low [paint::diffusion_contacts ndiff $middle_cut $nbottom $ntop x]
# one cut at the foot of the right VGND contact, for Y's run to pass over
set ground_right [paint::diffusion_contacts ndiff $end_cut $nbottom [expr {$nbottom + $cut + 0.12}]]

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

# Poly pads: A's left of its gate under the A pin, B's on its gate and one
# poly space clear of A's
set a_cut [paint::poly_contact $left [expr {$left + 0.27}] x]
set b_pad [expr {$a_gate + $length + 0.21}]
set b_cut [paint::poly_contact $b_pad [expr {$b_pad + 0.27}] x]

# input li to the mcons
set a_mcon [expr {[tracks::pin_x $cell A] - $cut / 2}]
set b_mcon [expr {[tracks::pin_x $cell B] - $cut / 2}]
paint::mcon $a_mcon $tracks::poly_cut_bottom
paint::rect locali $b_mcon $tracks::poly_cut_bottom $b_cut $tracks::poly_cut_top
paint::mcon $b_mcon $tracks::poly_cut_bottom

# supplies
foreach cuts [list $ground_left $ground_right] {
    lassign $cuts x1 y1 x2 y2
    paint::rect locali $x1 0 $x2 $y2
}
lassign $power x1 y1 x2 y2
paint::rect locali $x1 $y1 $x2 $tracks::row_height

# Y never crosses the contact band in li, which has no room for it beside
# the two pads. Its n contact runs right, over the short VGND contact, to an
# mcon under the Y pin, and the pin joins it to the p contact.
set y_x [tracks::pin_x $cell Y]
set y_mcon [expr {$y_x - $cut / 2}]
set run_bottom [expr {[lindex $ground_right 3] + 0.08 + $li_space}]
set run_top [expr {$run_bottom + $cut}]
if {$run_top + $li_space > $tracks::poly_cut_bottom + 1e-6} {
    error "$cell: Y's run up to $run_top leaves no li space below the poly pads"
}
paint::rect locali $middle_cut $run_bottom [expr {$y_mcon + $cut}] $run_top
paint::mcon $y_mcon $run_bottom
paint::mcon $y_mcon [lindex $y_high 1]

# pins
paint::pin_strip A [tracks::pin_x $cell A] input
paint::pin_strip B [tracks::pin_x $cell B] input
paint::pin_strip Y $y_x output

paint::wells $width
paint::implants $width high
paint::rails $width
paint::label_ports {A B VGND VNB VPB VPWR Y}
