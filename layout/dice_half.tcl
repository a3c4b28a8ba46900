# One joint group of the STG DICE: a storage half with its two write devices
#
# Group 1 holds PA NA PB ND WA WD on nodes A (own), B and D (shared). Group 2
# is the same drawing with C for A, D for B and B for D. Every vertical link
# across the band between the rows is a poly column: the NA gate climbs to
# the own-B pad under the p row, the PA gate drops to the own-D pad over the
# n row, and the straight A column carries A between its two pads. li then
# needs only three horizontal levels: L (own node, shared D), M (WL) and U
# (own node, shared B).

source [file join [file dirname [info script]] paint.tcl]

namespace eval dice {
    variable origin 0
    variable flip 0
    variable width [expr {7 * $tracks::site_width}]

    # band levels: licon cut bottoms
    variable level [dict create L 0.845 M 1.185 U 1.66]

    # n row, left to right: bit line, WL gate, own node, B gate, VGND,
    # own-node gate, D, WL gate, complement bit line
    variable ncontacts {0.28 0.71 1.14 1.775 2.205}
    variable ngates {0.495 0.925 1.355 1.99}

    # p row: B contact, PB on the straight column, VPWR, PA, own node
    variable pcontacts {1.14 1.57 2.63}
    variable pa_gate 2.415
}

proc dice::x {value} {
    variable origin
    variable flip
    variable width
    if {$flip} {
        return [expr {$origin + $width - $value}]
    }
    return [expr {$origin + $value}]
}

proc dice::rect {layer x1 y1 x2 y2} {
    set left [x $x1]
    set right [x $x2]
    if {$left > $right} {
        lassign [list $right $left] left right
    }
    paint::rect $layer $left $y1 $right $y2
}

# A 0.17 cut at local x, bottom y
proc dice::cut {layer x y} {
    rect $layer $x $y [expr {$x + $paint::cut}] [expr {$y + $paint::cut}]
}

proc dice::level {name} {
    variable level
    return [dict get $level $name]
}

# Poly pad on a band level, cut at local x, pad from x1 to x2
proc dice::pad {name cut_x x1 x2 {over 0.08}} {
    set bottom [level $name]
    rect poly $x1 [expr {$bottom - $over}] $x2 [expr {$bottom + $paint::cut + $over}]
    cut polycont $cut_x $bottom
}

# Draw one half at origin, mirrored when flip is set; returns local landing
# points as {name {x y}} for the cell that joins halves. The WL strip runs to
# wl_end, by default the half's inner side.
proc dice::half {at mirrored {wl_end ""}} {
    variable origin
    variable flip
    variable ncontacts
    variable ngates
    variable pcontacts
    variable pa_gate
    set origin $at
    set flip $mirrored

    set cut $paint::cut
    set half_gate [expr {$tracks::gate_length / 2}]
    lassign [tracks::rows rm_dice] nbottom ntop pbottom ptop
    set cap 0.13
    set L [level L]
    set M [level M]
    set U [level U]

    # n row with its contacts
    set first [lindex $ncontacts 0]
    set last [lindex $ncontacts end]
    rect ndiff [expr {$first - 0.145}] $nbottom [expr {$last + 0.145}] $ntop
    set ncut [expr {($nbottom + $ntop - $cut) / 2}]
    foreach centre $ncontacts {
        set left [expr {$centre - $cut / 2}]
        cut ndiffc $left $ncut
        rect locali $left [expr {$ncut - 0.08}] [expr {$left + $cut}] [expr {$ncut + $cut + 0.08}]
    }

    # p row with its contacts
    set pleft [expr {[lindex $pcontacts 0] - 0.145}]
    set pright [expr {[lindex $pcontacts end] + 0.145}]
    rect pdiff $pleft $pbottom $pright $ptop
    set pcut [expr {($pbottom + $ptop - $cut) / 2}]
    foreach centre $pcontacts {
        set left [expr {$centre - $cut / 2}]
        cut pdiffc $left $pcut
        rect locali $left [expr {$pcut - 0.08}] [expr {$left + $cut}] [expr {$pcut + $cut + 0.08}]
    }

    # gate columns
    lassign $ngates wl_left b_gate own_gate wl_right
    rect poly [expr {$wl_left - $half_gate}] [expr {$nbottom - $cap}] [expr {$wl_left + $half_gate}] [expr {$M + $cut + 0.05}]
    rect poly [expr {$b_gate - $half_gate}] [expr {$nbottom - $cap}] [expr {$b_gate + $half_gate}] [expr {$U + $cut + 0.08}]
    rect poly [expr {$own_gate - $half_gate}] [expr {$nbottom - $cap}] [expr {$own_gate + $half_gate}] [expr {$ptop + $cap}]
    rect poly [expr {$wl_right - $half_gate}] [expr {$nbottom - $cap}] [expr {$wl_right + $half_gate}] [expr {$M + $cut + 0.08}]
    rect poly [expr {$pa_gate - $half_gate}] [expr {$L - 0.08}] [expr {$pa_gate + $half_gate}] [expr {$ptop + $cap}]

    # high threshold pull-ups
    foreach gate [list $own_gate $pa_gate] {
        rect pmoshvt [expr {$gate - $half_gate}] $pbottom [expr {$gate + $half_gate}] $ptop
    }

    # poly pads: WL on M, B gate on U, own-node column on L and U, PA on L
    set wl_left_pad [expr {$wl_left - $half_gate - 0.16}]
    pad M [expr {$wl_left_pad + 0.08}] $wl_left_pad [expr {$wl_left_pad + 0.33}] 0.05
    set wl_right_pad [expr {$wl_right - 0.135}]
    pad M [expr {$wl_right_pad + 0.05}] $wl_right_pad [expr {$wl_right_pad + 0.27}]
    set b_pad [expr {$b_gate + $half_gate - 0.27}]
    pad U [expr {$b_pad + 0.05}] $b_pad [expr {$b_pad + 0.27}]
    set own_pad [expr {$own_gate - 0.135}]
    pad L [expr {$own_pad + 0.05}] $own_pad [expr {$own_pad + 0.27}]
    pad U [expr {$own_pad + 0.05}] $own_pad [expr {$own_pad + 0.27}]
    set pa_pad [expr {$pa_gate - $half_gate}]
    pad L [expr {$pa_pad + 0.05}] $pa_pad [expr {$pa_pad + 0.27}]

    # VGND and VPWR to the rails
    lassign $ncontacts bl own_n ground d_n nbl
    rect locali [expr {$ground - $cut / 2}] 0 [expr {$ground + $cut / 2}] [expr {$ncut + $cut}]
    lassign $pcontacts b_p power own_p
    rect locali [expr {$power - $cut / 2}] $pcut [expr {$power + $cut / 2}] $tracks::row_height

    # own node on L: n contact up, across to the straight column's pad
    set own_cut [expr {$own_pad + 0.05}]
    rect locali [expr {$own_n - $cut / 2}] $ncut [expr {$own_n + $cut / 2}] [expr {$L + $cut}]
    rect locali [expr {$own_n - $cut / 2}] $L [expr {$own_cut + $cut + 0.08}] [expr {$L + $cut}]

    # own node on U: p contact down, across to the same column's upper pad
    rect locali [expr {$own_p - $cut / 2}] $U [expr {$own_p + $cut / 2}] [expr {$pcut + $cut}]
    rect locali [expr {$own_cut - 0.08}] $U [expr {$own_p + $cut / 2}] [expr {$U + $cut}]

    # shared D on L: n contact up, across to the PA pad
    set pa_cut [expr {$pa_pad + 0.05}]
    rect locali [expr {$d_n - $cut / 2}] $ncut [expr {$d_n + $cut / 2}] [expr {$L + $cut}]
    rect locali [expr {$d_n - $cut / 2}] $L [expr {$pa_cut + $cut + 0.08}] [expr {$L + $cut}]

    # shared B on U: the B gate's pad up to the p contact
    set b_cut [expr {$b_pad + 0.05}]
    rect locali $b_cut [expr {$U - 0.08}] [expr {$b_cut + $cut}] [expr {$pcut + $cut + 0.08}]
    rect locali $b_cut [expr {$pcut - 0.08}] [expr {$b_p + $cut / 2}] [expr {$pcut + $cut + 0.08}]

    # WL on M across the half, short of the outer side
    if {$wl_end eq ""} {
        set wl_end $dice::width
    }
    rect locali $tracks::edge_li $M $wl_end [expr {$M + $cut}]

    # landing centres for mcons, in cell coordinates
    set middle [expr {$cut / 2}]
    return [dict create \
        bl [list [x $bl] [expr {$ncut + $middle}]] \
        nbl [list [x $nbl] [expr {$ncut + $middle}]] \
        own [list [x $own_p] [expr {$pcut + $middle}]] \
        shared_b [list [x [expr {$b_cut + $middle}]] [expr {$U + $middle}]] \
        shared_d [list [x $d_n] [expr {$L + $middle}]] \
        wl [list [x [expr {$own_cut + $middle}]] [expr {$M + $middle}]]]
}
