# rm_trinv_1: three-state inverter, Z = !A while EN = 1 and ENB = 0
#
# Both rows run source contact, A gate, stack node, enable gate, Z contact
# from left to right. The p row is longer so that the ENB gate stands clear
# of the EN gate, which lets both enable pads sit in the one contact band.

source [file join [file dirname [info script]] paint.tcl]

set cell rm_trinv_1
set width [expr {5 * $tracks::site_width}]
set length $tracks::gate_length

paint::frame $cell $width

lassign [tracks::rows $cell] nbottom ntop pbottom ptop

set left 0.22
set source_cut 0.28
set a_gate 0.505
set en_gate 0.865
set n_drain_cut 1.07
set n_right 1.30
set enb_gate 1.375
set p_drain_cut 1.58
set p_right 1.81

# n row
paint::diffusion ndiff $left $nbottom $n_right $ntop
paint::diffusion_contacts ndiff $source_cut $nbottom $ntop
paint::diffusion_contacts ndiff $n_drain_cut $nbottom $ntop x

# p row
paint::diffusion pdiff $left $pbottom $p_right $ptop
paint::diffusion_contacts pdiff $source_cut $pbottom $ptop
paint::diffusion_contacts pdiff $p_drain_cut $pbottom $ptop x

# gates
set cap 0.13
paint::gate $a_gate [expr {$nbottom - $cap}] [expr {$ptop + $cap}]
paint::gate $en_gate [expr {$nbottom - $cap}] [expr {$tracks::poly_cut_top + 0.08}]
paint::gate $enb_gate [expr {$tracks::poly_cut_bottom - 0.08}] [expr {$ptop + $cap}]

# high threshold pull-ups
foreach gate [list $a_gate $enb_gate] {
    paint::rect pmoshvt $gate $pbottom [expr {$gate + $length}] $ptop
}

# poly pads
set a_cut [paint::poly_contact [expr {$source_cut - 0.045}] $a_gate x]
set en_cut [paint::poly_contact $en_gate [expr {$en_gate + 0.27}] x]
set enb_cut [paint::poly_contact [expr {$enb_gate - 0.03}] [expr {$enb_gate + 0.24}]]

# supplies
paint::rect locali $source_cut 0 [expr {$source_cut + $paint::cut}] [expr {($nbottom + $ntop) / 2}]
paint::rect locali $source_cut [expr {($pbottom + $ptop) / 2}] [expr {$source_cut + $paint::cut}] $tracks::row_height

# output: n drain across to a strip that climbs to the p drain
set z_strip 1.79
set z_low [expr {$nbottom + 0.07}]
set z_right [expr {$z_strip + $paint::cut}]
paint::rect locali $n_drain_cut $z_low $z_right [expr {$z_low + $paint::cut}]
paint::rect locali $z_strip $z_low $z_right [expr {$pbottom + 0.08}]
paint::rect locali [expr {$p_drain_cut - 0.08}] [expr {$pbottom + 0.075}] $z_right [expr {$ptop - 0.075}]

# li under the A pin
set pin_y $tracks::poly_cut_bottom
set a_x [tracks::pin_x $cell A]
paint::rect locali [expr {$a_x - $paint::cut / 2}] $pin_y [expr {$a_cut + $paint::cut}] [expr {$pin_y + $paint::cut}]

# pins
paint::met1_pin A $a_x $pin_y input
paint::met1_pin EN [tracks::pin_x $cell EN] $pin_y input
paint::met1_pin ENB [tracks::pin_x $cell ENB] $pin_y input
paint::met1_pin Z [tracks::pin_x $cell Z] $pin_y output

paint::wells $width
paint::implants $width high
paint::rails $width
paint::label_ports {A EN ENB VGND VNB VPB VPWR Z}
