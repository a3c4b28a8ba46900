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

# Gate pad at the L level: poly from x1 to x2, cut from cut_x, li along
# x or y. Returns the li box.
proc group::pad {x1 x2 cut_x cover} {
    set cut $paint::cut
    set level [dice::level L]
    dice::rect poly $x1 [expr {$level - 0.08}] $x2 [expr {$level + $cut + 0.08}]
    dice::rect polycont $cut_x $level [expr {$cut_x + $cut}] [expr {$level + $cut}]
    if {$cover eq "x"} {
        set box [list [expr {$cut_x - 0.08}] $level [expr {$cut_x + $cut + 0.08}] [expr {$level + $cut}]]
    } else {
        set box [list $cut_x [expr {$level - 0.08}] [expr {$cut_x + $cut}] [expr {$level + $cut + 0.08}]]
    }
    dice::rect locali {*}$box
    return $box
}

# names: own, shared, landing, bl, nbl, key and the enable that takes the own node
proc group::draw {cell names} {
    variable width
    paint::drawn_widths rm_group {n 0.42 p 1.0}
    set mirrored [expr {[dict get $names own_enable] eq "n"}]
    set cut $paint::cut
    set half_cut [expr {$cut / 2}]
    set length $tracks::gate_length
    set half_gate [expr {$length / 2}]
    set cap 0.13
    paint::frame $cell $width

    # storage half at the outer side, WL strip short of the XNOR half
    set at [expr {$mirrored ? $width - $dice::width : 0}]
    set half [dice::half $at $mirrored 2.3]

    # XNOR half columns: n enable, key, p enable, each contact beside its gate
    lassign [tracks::rows rm_group] nbottom ntop pbottom ptop
    set key $tracks::group_key
    set step $tracks::group_contact
    set n_enable [expr {$key + [dict get $tracks::group_enable n]}]
    set p_enable [expr {$key + [dict get $tracks::group_enable p]}]
    set ground [expr {$n_enable - $step}]
    set n_output [expr {$key + $step}]
    set p_output [expr {$key - $step}]
    set power [expr {$p_enable + $step}]

    # n row: VGND, enable, key, Y; p row a column to the right: Y, key, enable, VPWR
    dice::rect ndiff [expr {$ground - 0.145}] $nbottom [expr {$n_output + 0.145}] $ntop
    dice::rect pdiff [expr {$p_output - 0.145}] $pbottom [expr {$power + 0.145}] $ptop
    set ground_top [lindex [contacts ndiff $ground $nbottom $ntop] 1]
    lassign [contacts ndiff $n_output $nbottom $ntop] n_output_bottom n_output_top
    set contacts_bottom $tracks::group_p_contacts
    set power_bottom [lindex [contacts pdiff $power $contacts_bottom $ptop] 0]
    lassign [contacts pdiff $p_output $contacts_bottom $ptop] p_output_bottom p_output_top
    dice::rect locali [expr {$ground - $half_cut}] 0 [expr {$ground + $half_cut}] $ground_top
    dice::rect locali [expr {$power - $half_cut}] $power_bottom [expr {$power + $half_cut}] $tracks::row_height

    # gates: the key crosses the band, each enable ends in its pad
    set level [dice::level L]
    set pad_bottom [expr {$level - 0.08}]
    dice::rect poly [expr {$key - $half_gate}] [expr {$nbottom - $cap}] [expr {$key + $half_gate}] [expr {$ptop + $cap}]
    dice::rect poly [expr {$n_enable - $half_gate}] [expr {$nbottom - $cap}] [expr {$n_enable + $half_gate}] $pad_bottom
    dice::rect poly [expr {$p_enable - $half_gate}] $pad_bottom [expr {$p_enable + $half_gate}] [expr {$ptop + $cap}]
    foreach gate [list $key $p_enable] {
        dice::rect pmoshvt [expr {$gate - $half_gate}] $pbottom [expr {$gate + $half_gate}] $ptop
    }

    # Pads on the L level. The key and p-enable cuts sit off their columns,
    # away from each other, so that the li of group 2's Y can climb between them.
    set offset $tracks::group_pad_offset
    set n_pad [pad [expr {$n_enable - 0.135}] [expr {$n_enable + 0.135}] [expr {$n_enable - $half_cut}] x]
    set key_cut [expr {$key - $offset - $half_cut}]
    set key_pad [pad [expr {$key_cut - 0.05}] [expr {$key + $half_gate}] $key_cut y]
    set p_cut [expr {$p_enable + $offset - $half_cut}]
    set p_pad [pad [expr {$p_enable - $half_gate}] [expr {$p_cut + $cut + 0.05}] $p_cut y]

    # storage half's own node: U strip out to the drop
    set drop $tracks::group_own_drop
    set drop_right [expr {$drop + $cut}]
    set U [dice::level U]
    lassign [dict get $half own] own_x own_y
    set own_inner [expr {$mirrored ? $width - $own_x : $own_x}]
    dice::rect locali [expr {$own_inner - $half_cut}] $U $drop_right [expr {$U + $cut}]
    lassign $tracks::group_shared_run run_bottom run_top
    set pin_half [expr {$half_cut + 0.03}]
    if {$mirrored} {
        # own node down the drop to its n enable pad
        dice::rect locali $drop $level $drop_right [expr {$U + $cut}]
        dice::rect locali $drop $level [lindex $n_pad 2] [expr {$level + $cut}]
        set own_label [place $drop $level $drop_right [expr {$level + $cut}]]
        set shared_x [expr {$p_cut + $half_cut}]

        # Y: n drain up to a track, across the key, up the p drain
        lassign $tracks::group_own_track track_bottom track_top
        dice::rect locali [expr {$n_output - $half_cut}] $n_output_bottom [expr {$n_output + $half_cut}] $track_top
        dice::rect locali [expr {$p_output - $half_cut}] $track_bottom [expr {$n_output + $half_cut}] $track_top
        dice::rect locali [expr {$p_output - $half_cut}] $track_bottom [expr {$p_output + $half_cut}] $p_output_top
        set y_x [tracks::pin_x $cell Y]
        set y_middle [expr {$track_top + $half_cut}]
        mcon $y_x $y_middle
        set y_boxes [list [place [expr {$y_x - $pin_half}] [expr {$y_middle - $half_cut - 0.06}] \
            [expr {$y_x + $pin_half}] [expr {$run_bottom - 0.14}]]]
    } else {
        # own node down the drop to a track over the pads, across to the p enable
        lassign $tracks::group_own_track track_bottom track_top
        dice::rect locali $drop $track_bottom $drop_right [expr {$U + $cut}]
        dice::rect locali $drop $track_bottom [lindex $p_pad 2] $track_top
        dice::rect locali [lindex $p_pad 0] [lindex $p_pad 1] [lindex $p_pad 2] $track_top
        set own_label [place $drop $track_bottom $drop_right $track_top]
        set shared_x $n_enable

        # Y: the n drain's li reaches out to an mcon, and met1 climbs to the p
        # drain. Pin boxes only abut, since Magic drops a label that overlaps another.
        lassign $tracks::group_output_met1 low_bottom top_bottom top_top
        set y_x [tracks::pin_x $cell Y]
        dice::rect locali [expr {$n_output - $half_cut}] $n_output_bottom [expr {$y_x + $half_cut}] $n_output_top
        set low_middle [expr {$low_bottom + 0.03 + $half_cut}]
        mcon $y_x $low_middle
        set top_middle [expr {($top_bottom + $top_top) / 2}]
        mcon $p_output $top_middle
        set y_boxes [list \
            [place [expr {$y_x - 0.145}] $low_bottom [expr {$y_x + 0.145}] $top_top] \
            [place [expr {$p_output - $half_cut - 0.06}] $top_bottom [expr {$y_x - 0.145}] $top_top]]
    }

    # shared node: U landing up to the run, across, down to its enable pad
    lassign [dict get $half shared_b] shared_half_x shared_y
    set shared_inner [expr {$mirrored ? $width - $shared_half_x : $shared_half_x}]
    mcon $shared_inner $shared_y
    dice::rect metal1 [expr {$shared_inner - 0.16}] [expr {$shared_y - 0.16}] [expr {$shared_inner + 0.16}] $run_top
    set run_box [place [expr {$shared_inner - 0.16}] $run_bottom [expr {$shared_x - $pin_half}] $run_top]
    paint::rect metal1 {*}$run_box
    set landing_box [place [expr {$shared_inner - 0.16}] [expr {$shared_y - 0.16}] [expr {$shared_inner + 0.16}] $run_bottom]
    mcon $shared_x [expr {$level + $half_cut}]
    set shared_box [place [expr {$shared_x - $pin_half}] [expr {$level - 0.06}] [expr {$shared_x + $pin_half}] $run_top]
    paint::rect metal1 {*}$shared_box

    # key pin over its pad, below group 2's Y pad
    set key_x [tracks::pin_x $cell IN]
    mcon $key_x [expr {$level + $half_cut}]
    set key_box [place [expr {$key_x - $pin_half}] $tracks::met1_pin_bottom [expr {$key_x + $pin_half}] [expr {$level + $cut + 0.06 + 0.125}]]
    paint::rect metal1 {*}$key_box

    foreach box $y_boxes {
        paint::rect metal1 {*}$box
    }

    # bit lines, as rm_dice draws them
    lassign [tracks::band bitline] bitline_bottom bitline_top
    foreach name {bl nbl} {
        lassign [dict get $half $name] x y
        paint::mcon_at [list $x [expr {$y + 0.05}]]
        paint::rect metal1 [expr {$x - 0.145}] $bitline_bottom [expr {$x + 0.145}] $bitline_top
        paint::pin [dict get $names $name] metal1 [expr {$x - 0.145}] $bitline_bottom [expr {$x + 0.145}] $bitline_top input
    }

    # WL pad on the half's M strip
    set wl_inner [tracks::pin_x $cell WL]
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
    foreach box $y_boxes {
        paint::pin Y metal1 {*}$box tristate
    }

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
