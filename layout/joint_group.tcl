# One joint group: a storage half of the STG DICE, an XNOR half and a tap column
#
# Coordinates below are rm_group1's, with the storage half at the left, away
# from the partner group. rm_group2 is drawn mirrored, and its XNOR half
# takes the own node on the n-channel enable instead of the p-channel one.
# The own node leaves the storage half on li and the shared node (B or D)
# on a met1 run under the VPWR rail.

source [file join [file dirname [info script]] dice_half.tcl]

namespace eval group {
    variable width [expr {$tracks::slice_sites * $tracks::site_width}]
}

# A box in the group's frame as cell coordinates, x sorted
proc group::place {x1 y1 x2 y2} {
    set left [dice::x $x1]
    set right [dice::x $x2]
    if {$left > $right} {
        lassign [list $right $left] left right
    }
    return [list $left $y1 $right $y2]
}

proc group::mcon {x y} {
    paint::mcon_at [list [dice::x $x] $y]
}

# Contact column of a diffusion row centred on x; returns the y extent of its li
proc group::contacts {type x y1 y2} {
    set half [expr {$paint::cut / 2}]
    set left [lindex [place [expr {$x - $half}] 0 [expr {$x + $half}] 0] 0]
    lassign [paint::diffusion_contacts $type $left $y1 $y2] - first - last
    return [list [expr {$first - 0.08}] [expr {$last + 0.08}]]
}

# Poly pad with its cut at licon bottom y, cut from x1; li covers it along x
proc group::pad {x1 y poly_left poly_right} {
    set cut $paint::cut
    dice::rect poly $poly_left [expr {$y - 0.05}] $poly_right [expr {$y + $cut + 0.05}]
    dice::rect polycont $x1 $y [expr {$x1 + $cut}] [expr {$y + $cut}]
    dice::rect locali [expr {$x1 - 0.08}] $y [expr {$x1 + $cut + 0.08}] [expr {$y + $cut}]
}

# names: own, shared, landing, bl, nbl, key and the enable that takes the own node
proc group::draw {cell names} {
    variable width
    set mirrored [expr {[dict get $names own_enable] eq "n"}]
    set cut $paint::cut
    set half_cut [expr {$cut / 2}]
    set length $tracks::gate_length
    set cap 0.13
    paint::frame $cell $width

    # storage half at the outer side, WL strip short of the XNOR half
    set at [expr {$mirrored ? $width - $dice::width : 0}]
    set half [dice::half $at $mirrored 2.3]

    # XNOR half: supply contact, key gate, enable gate, Y contact
    lassign [tracks::rows rm_group] nbottom ntop pbottom ptop
    set left $tracks::group_xnor
    set supply [expr {$left + 0.145}]
    set key [expr {$supply + 0.215}]
    set enable [expr {$key + 0.36}]
    set output [expr {$enable + 0.215}]
    set right [expr {$output + 0.145}]

    dice::rect ndiff $left $nbottom $right $ntop
    dice::rect pdiff $left $pbottom $right $ptop
    set ground_top [lindex [contacts ndiff $supply $nbottom $ntop] 1]
    set power_bottom [lindex [contacts pdiff $supply $pbottom $ptop] 0]
    contacts ndiff $output $nbottom $ntop
    contacts pdiff $output $pbottom $ptop

    # supplies to the rails
    dice::rect locali [expr {$supply - $half_cut}] 0 [expr {$supply + $half_cut}] $ground_top
    dice::rect locali [expr {$supply - $half_cut}] $power_bottom [expr {$supply + $half_cut}] $tracks::row_height

    # gates: the key column crosses the band, the two enables meet in it
    set lower [dice::level L]
    set upper $tracks::group_upper_pad
    set half_gate [expr {$length / 2}]
    dice::rect poly [expr {$key - $half_gate}] [expr {$nbottom - $cap}] [expr {$key + $half_gate}] [expr {$ptop + $cap}]
    dice::rect poly [expr {$enable - $half_gate}] [expr {$nbottom - $cap}] [expr {$enable + $half_gate}] [expr {$lower + $cut + 0.05}]
    dice::rect poly [expr {$enable - $half_gate}] [expr {$upper - 0.05}] [expr {$enable + $half_gate}] [expr {$ptop + $cap}]
    foreach gate [list $key $enable] {
        dice::rect pmoshvt [expr {$gate - $half_gate}] $pbottom [expr {$gate + $half_gate}] $ptop
    }

    # pads: the key left of its column, the enables right of theirs; the
    # key pad sits on the level that the own node's li does not cross
    set key_cut [expr {$key - $half_gate - $cut}]
    set key_level [expr {$mirrored ? $upper : $lower}]
    pad $key_cut $key_level [expr {$key_cut - 0.08}] [expr {$key + $half_gate}]
    set enable_cut [expr {$enable + $half_gate}]
    foreach level [list $lower $upper] {
        pad $enable_cut $level [expr {$enable - $half_gate}] [expr {$enable_cut + $cut + 0.08}]
    }

    # Y: both drains to a strip beside them
    set strip [expr {$enable_cut + $cut + 0.08 + 0.17}]
    set strip_right [expr {$strip + $cut}]
    set n_middle [expr {($nbottom + $ntop) / 2}]
    dice::rect locali [expr {$output - $half_cut}] [expr {$n_middle - $half_cut}] $strip_right [expr {$n_middle + $half_cut}]
    set p_join 2.0
    dice::rect locali [expr {$output - $half_cut}] $p_join $strip_right [expr {$p_join + $cut}]
    dice::rect locali $strip [expr {$n_middle - $half_cut}] $strip_right [expr {$p_join + $cut}]

    # own node: the half's U strip out to the drop, down to its enable pad
    set drop $tracks::group_own_drop
    set drop_right [expr {$drop + $cut}]
    set U [dice::level U]
    lassign [dict get $half own] own_x own_y
    set own_inner [expr {$mirrored ? $width - $own_x : $own_x}]
    dice::rect locali [expr {$own_inner - $half_cut}] $U $drop_right [expr {$U + $cut}]
    set target [expr {$mirrored ? $lower : $upper}]
    dice::rect locali $drop $target $drop_right [expr {$U + $cut}]
    dice::rect locali $drop $target [expr {$enable_cut + $cut + 0.08}] [expr {$target + $cut}]
    set own_label [place $drop $target $drop_right [expr {$target + $cut}]]
    set pin_half [expr {$half_cut + 0.03}]

    # shared node: U landing up to the run, across, down to the other pad
    lassign $tracks::group_shared_run run_bottom run_top
    lassign [dict get $half shared_b] shared_x shared_y
    set shared_inner [expr {$mirrored ? $width - $shared_x : $shared_x}]
    mcon $shared_inner $shared_y
    dice::rect metal1 [expr {$shared_inner - 0.16}] [expr {$shared_y - 0.16}] [expr {$shared_inner + 0.16}] $run_top
    set shared_pin [tracks::pin_x rm_group SHARED]
    set run_box [place [expr {$shared_inner - 0.16}] $run_bottom [expr {$shared_pin - $pin_half}] $run_top]
    paint::rect metal1 {*}$run_box
    set landing_box [place [expr {$shared_inner - 0.16}] [expr {$shared_y - 0.16}] [expr {$shared_inner + 0.16}] $run_bottom]
    set other [expr {$mirrored ? $upper : $lower}]
    set other_middle [expr {$other + $half_cut}]
    mcon $shared_pin $other_middle
    set shared_box [place [expr {$shared_pin - $pin_half}] [expr {$other_middle - $half_cut - 0.06}] [expr {$shared_pin + $pin_half}] $run_top]
    paint::rect metal1 {*}$shared_box

    # key pin over its pad
    set key_x [tracks::pin_x rm_group IN]
    set key_middle [expr {$key_level + $half_cut}]
    mcon $key_x $key_middle
    set key_box [place [expr {$key_x - $pin_half}] $tracks::met1_pin_bottom [expr {$key_x + $pin_half}] [expr {$run_bottom - 0.14}]]
    paint::rect metal1 {*}$key_box

    # Y pin over the strip
    set y_x [tracks::pin_x rm_group Y]
    mcon $y_x [dice::level M]
    set y_box [place [expr {$y_x - $pin_half}] $tracks::met1_pin_bottom [expr {$y_x + $pin_half}] $tracks::met1_pin_top]
    paint::rect metal1 {*}$y_box

    # bit lines, as rm_dice draws them
    lassign [tracks::band bitline] bitline_bottom bitline_top
    foreach name {bl nbl} {
        lassign [dict get $half $name] x y
        paint::mcon_at [list $x [expr {$y + 0.05}]]
        paint::rect metal1 [expr {$x - 0.145}] $bitline_bottom [expr {$x + 0.145}] $bitline_top
        paint::pin [dict get $names $name] metal1 [expr {$x - 0.145}] $bitline_bottom [expr {$x + 0.145}] $bitline_top input
    }

    # WL pad on the half's M strip
    set wl_inner [tracks::pin_x rm_group WL]
    set wl_y [expr {[dice::level M] + $half_cut}]
    mcon $wl_inner $wl_y
    set wl_box [place [expr {$wl_inner - 0.145}] [expr {$wl_y - 0.145}] [expr {$wl_inner + 0.145}] [expr {$wl_y + 0.145}]]
    paint::rect metal1 {*}$wl_box
    paint::pin WL metal1 {*}$wl_box input

    # the half's L landing is the other shared node's pin
    lassign [dict get $half shared_d] x y
    paint::mcon_at [list $x $y]
    paint::square metal1 [list $x $y] 0.16
    paint::pin [dict get $names landing] metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}] inout

    foreach shape [list $shared_box $run_box $landing_box] {
        paint::pin [dict get $names shared] metal1 {*}$shape inout
    }
    paint::pin [dict get $names key] metal1 {*}$key_box input
    paint::pin Y metal1 {*}$y_box tristate

    # tap column at the partner side
    set tap [lindex [place $tracks::group_tap 0 [expr {$tracks::group_tap + $tracks::tap_width}] 0] 0]
    paint::tap_column $tap
    set npc [lmap area $tracks::group_npc {place {*}$area}]
    paint::wells $width 0
    paint::implants $width high [list $tap] $npc
    paint::rails $width
    paint::label_ports [list WL [dict get $names bl] [dict get $names nbl] [dict get $names key] VGND VPWR B D Y]

    # the own node is labelled for probes
    box values {*}[lmap value $own_label {paint::um $value}]
    label [dict get $names own] FreeSans 0.1um 0 0 0 c locali
}
