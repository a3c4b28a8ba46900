# rm_nand4_2: Y = !(A&B&C&D), four-input NAND of the word's combine with two n fingers on each input

source [file join [file dirname [info script]] paint.tcl]

set cell rm_nand4_2
set width [expr {10 * $tracks::site_width}]
set length $tracks::gate_length
set cut $paint::cut

paint::drawn_widths $cell {n 0.65 p 1.0}
paint::frame $cell $width

lassign [tracks::rows $cell] nbottom ntop pbottom ptop

# Each input is a hairpin: its two n fingers are joined by a poly bar in the
# contact band, and one of them goes on up as its p gate. The two fingers
# share their middle contact, and the two hairpins of an island share the
# outer contact between them:
#   left island   n1 |A| Y |A| n1 |B| n2 |B| n1
#   right island  n3 |C| n2 |C| n3 |D| VGND |D| n3
# The internal nodes n1 to n3 are joined in li on two tracks over the n row.
set pitch 0.43
set to_finger [expr {$cut + ($pitch - $cut - $length) / 2}]
set contacts {}
set fingers {}
foreach start {0.175 2.535} {
    set xs {}
    for {set index 0} {$index < 5} {incr index} {
        lappend xs [expr {$start + $index * $pitch}]
    }
    lappend contacts $xs
    lappend fingers [lmap x [lrange $xs 0 3] {expr {$x + $to_finger}}]
}

lassign [list [expr {$nbottom + 0.06}] [expr {$nbottom + 0.06 + $cut}]] low_bottom low_top
lassign [list [expr {$ntop - 0.08 - $cut}] [expr {$ntop - 0.08}]] high_bottom high_top
set pad_bottom [expr {$tracks::poly_cut_bottom - 0.08}]
set pad_top [expr {$tracks::poly_cut_top + 0.08}]
set strip_bottom [expr {$tracks::poly_cut_top + 0.17}]
set strip_top [expr {$strip_bottom + $cut}]
set rail_li_bottom [expr {$tracks::row_height - $tracks::rail_li_half}]

# n islands and their cuts, one a contact, on the low or the high track
foreach xs $contacts {
    paint::diffusion ndiff [expr {[lindex $xs 0] - 0.04}] $nbottom [expr {[lindex $xs 4] + $cut + 0.04}] $ntop
}
foreach {island index track} {0 0 low 0 1 high 0 2 low 0 3 high 0 4 low 1 0 low 1 1 high 1 2 high 1 3 low 1 4 high} {
    set x [lindex $contacts $island $index]
    paint::rect ndiffc $x [set ${track}_bottom] [expr {$x + $cut}] [set ${track}_top]
}

# Internal nodes. n1 runs on the low track under Y and n2, n2 on the high
# track over n1 and n3. n3 climbs at its middle contact from the low track
# to the high one, over VGND.
lassign [lindex $contacts 0] n1_left y_n n1_middle n2_left n1_right
lassign [lindex $contacts 1] n3_left n2_right n3_middle ground n3_right
paint::rect locali [expr {$n1_left - 0.08}] $low_bottom [expr {$n1_right + $cut + 0.08}] $low_top
paint::rect locali [expr {$n2_left - 0.08}] $high_bottom [expr {$n2_right + $cut + 0.08}] $high_top
paint::rect locali [expr {$n3_left - 0.08}] $low_bottom [expr {$n3_middle + $cut}] $low_top
paint::rect locali $n3_middle $low_bottom [expr {$n3_middle + $cut}] [expr {$high_top + 0.08}]
paint::rect locali $n3_middle $high_bottom [expr {$n3_right + $cut + 0.08}] $high_top

# ground
paint::rect locali [expr {$ground - 0.08}] $low_bottom [expr {$ground + $cut + 0.08}] $low_top
paint::rect locali $ground 0 [expr {$ground + $cut}] $low_top

# p islands: VPWR |A| Y |B| VPWR and VPWR |C| Y |D| VPWR over the inner
# fingers. The Y strip crosses the islands' foot, so the VPWR cuts stand clear
# above it, and the Y cuts stop 0.17 under the VPWR rail's li.
set y_contacts {}
foreach island {0 1} {
    lassign [lrange [lindex $contacts $island] 1 3] left middle right
    paint::diffusion pdiff [expr {$left - 0.04}] $pbottom [expr {$right + $cut + 0.04}] $ptop
    foreach x [list $left $right] {
        set power [paint::cut_column pdiffc $x [expr {$strip_top + 0.25}] [expr {$ptop - 0.06}]]
        paint::rect locali $x [expr {[lindex $power 1] - 0.08}] [expr {$x + $cut}] $tracks::row_height
    }
    set output [paint::cut_column pdiffc $middle [expr {max($strip_bottom + 0.08, $pbottom + 0.05)}] [expr {$rail_li_bottom - 0.25}]]
    paint::cover $output y
    paint::rect locali $middle $strip_bottom [expr {$middle + $cut}] [lindex $output 1]
    lappend y_contacts $middle
}

# Hairpins: input, island, n-only finger, finger that goes on as the p gate
set cap 0.13
set hairpins {A 0 0 1 B 0 3 2 C 1 0 1 D 1 3 2}
foreach {name island lower upper} $hairpins {
    set low_x [lindex $fingers $island $lower]
    set high_x [lindex $fingers $island $upper]
    paint::gate $low_x [expr {$nbottom - $cap}] $pad_top
    paint::gate $high_x [expr {$nbottom - $cap}] [expr {$ptop + $cap}]
    paint::rect pmoshvt $high_x $pbottom [expr {$high_x + $length}] $ptop
    set left [expr {min($low_x, $high_x)}]
    set right [expr {max($low_x, $high_x) + $length}]
    paint::rect poly $left $pad_bottom $right $pad_top
}

# Poly cuts under the pins. A's sits right of its pin, 0.17 clear of the
# Y li that climbs from the n row, and A's pad reaches its bar.
set pad_middle [expr {($tracks::poly_cut_bottom + $tracks::poly_cut_top) / 2}]
foreach name {A B C D} {
    set x [tracks::pin_x $cell $name]
    set pad [expr {$name eq "A" ? $x + 0.04 : $x}]
    paint::poly_contact [expr {$pad - 0.135}] [expr {$pad + 0.135}] x
    paint::mcon_at [list $x $pad_middle]
}

# Y: the n contact climbs past A's bar to a strip across the foot of the
# p islands, which joins both p contacts and meets the Y pin
paint::rect locali [expr {$y_n - 0.08}] $high_bottom [expr {$y_n + $cut + 0.08}] $high_top
paint::rect locali $y_n $high_bottom [expr {$y_n + $cut}] $strip_top
paint::rect locali $y_n $strip_bottom [expr {[lindex $y_contacts end] + $cut}] $strip_top
paint::mcon_at [list [tracks::pin_x $cell Y] [expr {($strip_bottom + $strip_top) / 2}]]

# pins
foreach name {A B C D} {
    paint::pin_strip $name [tracks::pin_x $cell $name] input
}
paint::pin_strip Y [tracks::pin_x $cell Y] output

paint::wells $width
paint::implants $width high
paint::rails $width
paint::label_ports {A B C D VGND VNB VPB VPWR Y}
