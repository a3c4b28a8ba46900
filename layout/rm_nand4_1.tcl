# rm_nand4_1: Y = !(A&B&C&D), four-input NAND of the match combine

source [file join [file dirname [info script]] paint.tcl]

set cell rm_nand4_1
set width [expr {5 * $tracks::site_width}]
set length $tracks::gate_length
set cut $paint::cut

paint::drawn_widths $cell {n 0.65 p 1.0}
paint::frame $cell $width

lassign [tracks::rows $cell] nbottom ntop pbottom ptop

# Gate columns and contacts, left edges. The n row has contacts only at its
# ends, so the stack takes the p row's pitch, and B to C is wider for the pads.
set gates [dict create A 0.40 B 0.83 C 1.31 D 1.74]
set y_cut 0.175
set ground_cut 1.945
set power_cuts {0.175 1.035 1.945}
set output_cuts {0.605 1.515}
set left [expr {$y_cut - 0.04}]
set right [expr {$ground_cut + $cut + 0.04}]

# n row: Y, the stack, VGND
paint::diffusion ndiff $left $nbottom $right $ntop
set y_cuts [paint::diffusion_contacts ndiff $y_cut $nbottom $ntop x]
set ground [paint::diffusion_contacts ndiff $ground_cut $nbottom $ntop x]

# p row. The output strip crosses the row's foot, so the VPWR cuts stand
# clear above it, and the Y cuts stop 0.17 under the VPWR rail's li.
set pad_bottom [expr {$tracks::poly_cut_bottom - 0.08}]
set pad_top [expr {$tracks::poly_cut_top + 0.08}]
set strip_bottom [expr {$pad_top + 0.17}]
set strip_top [expr {$strip_bottom + $cut}]
set rail_li_bottom [expr {$tracks::row_height - $tracks::rail_li_half}]
paint::diffusion pdiff $left $pbottom $right $ptop
foreach x $power_cuts {
    set power [paint::cut_column pdiffc $x [expr {$strip_top + 0.25}] [expr {$ptop - 0.06}]]
    paint::rect locali $x [expr {[lindex $power 1] - 0.08}] [expr {$x + $cut}] $tracks::row_height
}
foreach x $output_cuts {
    set output [paint::cut_column pdiffc $x [expr {$strip_bottom + 0.08}] [expr {$rail_li_bottom - 0.25}]]
    paint::cover $output y
}

# gates, all high threshold in the p row
set cap 0.13
dict for {name x} $gates {
    paint::gate $x [expr {$nbottom - $cap}] [expr {$ptop + $cap}]
    paint::rect pmoshvt $x $pbottom [expr {$x + $length}] $ptop
}

# Poly pads in the contact band. Each cut sits off its column's centre so
# that its li ends 0.17 short of the next pin's mcon.
set pads [dict create A {0.245 0.515} B {0.77 1.04} C {1.25 1.52} D {1.785 2.055}]
set cuts {}
dict for {name span} $pads {
    dict set cuts $name [paint::poly_contact {*}$span]
}

# input li to the mcons
set mcons [dict create A 0.145 B 0.635 C 1.495 D 1.985]
dict for {name x} $mcons {
    set cut_left [dict get $cuts $name]
    set from [expr {min($x, $cut_left)}]
    set to [expr {max($x, $cut_left) + $cut}]
    paint::rect locali $from $pad_bottom $to $pad_top
    paint::mcon $x $tracks::poly_cut_bottom
}

# ground
paint::rect locali $ground_cut 0 [expr {$ground_cut + $cut}] [lindex $ground 3]

# Y from the n contact runs over the stack, and the p contacts meet on a
# strip across the foot of the p row. The Y pin joins the two.
set y_x [tracks::pin_x $cell Y]
set y_mcon [expr {$y_x - $cut / 2}]
set run_top [lindex $y_cuts 3]
set run_bottom [expr {$run_top - $cut}]
paint::rect locali [expr {$y_cut - 0.08}] $run_bottom [expr {$y_mcon + $cut}] $run_top
paint::mcon $y_mcon $run_bottom

set first [lindex $output_cuts 0]
set last [lindex $output_cuts end]
paint::rect locali $first $strip_bottom [expr {$last + $cut}] $strip_top
foreach x $output_cuts {
    paint::rect locali $x $strip_bottom [expr {$x + $cut}] [expr {[lindex $output 1] - 0.08}]
}
paint::mcon $y_mcon $strip_bottom

# pins
foreach name {A B C D} {
    paint::pin_strip $name [tracks::pin_x $cell $name] input
}
paint::pin_strip Y $y_x output

paint::wells $width
paint::implants $width high
paint::rails $width
paint::label_ports {A B C D VGND VNB VPB VPWR Y}
