# rm_nor2_2: Y = !(A|B), two fingers a device, the word's match combine

source [file join [file dirname [info script]] paint.tcl]

set cell rm_nor2_2
paint::drawn_widths $cell {n 0.65 p 1.0}
set width [expr {5 * $tracks::site_width}]
set length $tracks::gate_length
set cut $paint::cut
set li_space 0.17

paint::frame $cell $width

lassign [tracks::rows $cell] nbottom ntop pbottom ptop

# Contact columns at the contacted pitch and gates between them, A B B A,
# so that the two B gates meet in poly
set left $tracks::edge_diffusion
set pitch [expr {$cut + 2 * 0.055 + $length}]
set columns [lmap index {0 1 2 3 4} {expr {$left + 0.04 + $index * $pitch}}]
set gates [lmap column [lrange $columns 0 3] {expr {$column + $cut + 0.055}}]
lassign $gates a_left b_left b_right a_right
set right [expr {[lindex $columns end] + $cut + 0.04}]
if {$right > $width - $tracks::edge_diffusion + 1e-6} {
    error "$cell: diffusion ends at $right, past the keep-out of the right side"
}

# n row: VGND, A, Y, B, VGND, B, Y, A, VGND
paint::diffusion ndiff $left $nbottom $right $ntop
set grounds {}
foreach index {0 4} {
    lappend grounds [paint::diffusion_contacts ndiff [lindex $columns $index] $nbottom $ntop]
}
# one cut at the foot of the middle VGND contact, for Y's run to pass over
lappend grounds [paint::diffusion_contacts ndiff [lindex $columns 2] $nbottom [expr {$nbottom + $cut + 0.12}]]
foreach index {1 3} {
    paint::diffusion_contacts ndiff [lindex $columns $index] $nbottom $ntop x
}

# The p row runs VPWR, A, stack node, B, Y, B, stack node, A, VPWR. Its cuts
# stay in the upper part of the row, so that A's run passes below them.
set a_run_bottom [expr {$tracks::poly_cut_top + $li_space}]
set a_run_top [expr {$a_run_bottom + $cut}]
set p_cut_bottom [expr {$a_run_top + $li_space + 0.08}]
paint::diffusion pdiff $left $pbottom $right $ptop
set powers {}
foreach index {0 4} {
    lappend powers [paint::diffusion_contacts pdiff [lindex $columns $index] [expr {$p_cut_bottom - 0.06}] $ptop]
}
set y_high [paint::diffusion_contacts pdiff [lindex $columns 2] [expr {$p_cut_bottom - 0.06}] $ptop x]

# gates
set cap 0.13
foreach x $gates {
    paint::gate $x [expr {$nbottom - $cap}] [expr {$ptop + $cap}]
    paint::rect pmoshvt $x $pbottom [expr {$x + $length}] $ptop
}

# Poly pads, each one poly space clear of the gate to its left. B's pad
# runs on as a bar to the right-hand B gate.
set pad_bottom [expr {$tracks::poly_cut_bottom - 0.08}]
set pad_top [expr {$tracks::poly_cut_top + 0.08}]
set a_left_cut [paint::poly_contact $left [expr {$left + 0.27}] x]
set b_pad [expr {$a_left + $length + 0.21}]
set b_cut [paint::poly_contact $b_pad [expr {$b_pad + 0.27}] x]
paint::rect poly [expr {$b_pad + 0.27}] $pad_bottom [expr {$b_right + $length}] $pad_top
set a_pad [expr {$b_right + $length + 0.21}]
set a_right_cut [paint::poly_contact $a_pad [expr {$a_pad + 0.27}] x]

# A's pads meet on a run over the bottom of the p row
set a_left_li [expr {$a_left_cut - 0.08}]
set a_right_li [expr {$a_right_cut + $cut + 0.08}]
paint::rect locali $a_left_li $tracks::poly_cut_bottom [expr {$a_left_cut + $cut + 0.08}] $a_run_top
paint::rect locali [expr {$a_right_cut - 0.08}] $tracks::poly_cut_bottom $a_right_li $a_run_top
paint::rect locali $a_left_li $a_run_bottom $a_right_li $a_run_top

# input li to the mcons
set a_mcon [expr {[tracks::pin_x $cell A] - $cut / 2}]
set b_mcon [expr {[tracks::pin_x $cell B] - $cut / 2}]
paint::mcon $a_mcon $tracks::poly_cut_bottom
paint::rect locali $b_mcon $tracks::poly_cut_bottom $b_cut $tracks::poly_cut_top
paint::mcon $b_mcon $tracks::poly_cut_bottom

# supplies
foreach cuts $grounds {
    lassign $cuts x1 y1 x2 y2
    paint::rect locali $x1 0 $x2 $y2
}
foreach cuts $powers {
    lassign $cuts x1 y1 x2 y2
    paint::rect locali $x1 $y1 $x2 $tracks::row_height
}

# Y: both n contacts meet on a run over the short middle VGND contact, with
# an mcon under the Y pin. The pin joins it to the p contact.
set y_x [tracks::pin_x $cell Y]
set y_mcon [expr {$y_x - $cut / 2}]
set run_bottom [expr {[lindex $grounds end 3] + 0.08 + $li_space}]
set run_top [expr {$run_bottom + $cut}]
if {$run_top + $li_space > $tracks::poly_cut_bottom + 1e-6} {
    error "$cell: Y's run up to $run_top leaves no li space below the poly pads"
}
paint::rect locali [lindex $columns 1] $run_bottom [expr {[lindex $columns 3] + $cut}] $run_top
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
