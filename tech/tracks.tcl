# rugged-match track table: every coordinate the generators share, in um

namespace eval tracks {
    # site and row
    variable site_width 0.46
    variable row_height 2.72

    # rails, as in the kit's inv_1: met1 0.48 wide on y = 0 and 2.72, li1 0.17 wide
    variable rail_met1_half 0.24
    variable rail_li_half 0.085
    variable rail_contact_pitch 0.46
    variable rail_contact_offset 0.23

    # n-well, from the kit's inv_1 and tapvpwrvgnd_1
    variable nwell_bottom 1.305
    variable nwell_top 2.91
    variable nwell_overhang 0.19

    # implant strips across the whole cell width, from the kit's inv_1
    variable nsdm_bottom -0.19
    variable nsdm_top 1.015
    variable psdm_bottom 1.355
    variable psdm_top 2.91
    variable hvtp_bottom 1.25
    variable hvtp_top 2.72
    variable npc_bottom 0.975
    variable npc_top 1.345
    # NPC over all three pad levels of the DICE band, reaching the kit's strip
    variable npc_band {0.745 1.93}

    # Tap column, from the kit's tapvpwrvgnd_1. Its strips swap type: psdm
    # under the substrate tap and nsdm over the well tap, with a sliver of
    # the neighbours' type kept at each rail so the row's strips stay joined.
    variable tap_width 0.46
    variable tap_nsdm {{-0.19 0.19} {1.395 2.53}}
    variable tap_psdm {{0.19 0.975} {2.53 2.91}}
    variable tap_substrate {0.32 0.845}
    variable tap_well {1.525 2.40}
    variable tap_diffusion_inset 0.145

    # device rows
    variable nrow_bottom 0.235
    variable prow_top 2.485
    variable gate_length 0.15

    # poly contact band between the rows (licon cut edges)
    variable poly_cut_bottom 1.075
    variable poly_cut_top 1.245

    # keep-outs from a cell side, half the least spacing of each layer
    variable edge_diffusion 0.135
    variable edge_poly 0.105
    variable edge_li 0.085
    variable edge_met1 0.07

    # device sizes (width of one finger), every length gate_length
    variable sizes [dict create \
        rm_trinv_1 {n 0.42 p 0.75} \
        rm_dice {n 0.42 p 0.42} \
        rm_group {n 0.42 p 1.0} \
        rm_nand4_1 {n 0.65 p 1.0} rm_nor2_1 {n 0.65 p 1.0} \
        rm_nand4_2 {n 0.65 p 1.0} \
        rm_nor2_2 {n 0.65 p 1.0} \
    ]

    # Leaf pins on met1: x of each pin strip centre and the strip's y
    # extent. Leaves use no met2 or above, but for rm_dice, whose B link
    # between its halves crosses the D link and runs on met2.
    variable met1_pin_bottom 0.60
    variable met1_pin_top 2.12
    variable pins [dict create \
        rm_trinv_1 {A 0.23 EN 1.0 ENB 1.48 Z 1.875} \
        rm_dice {WL 1.1} \
        rm_nand4_1 {A 0.23 B 0.69 Y 1.15 C 1.61 D 2.07} rm_nor2_1 {A 0.23 B 0.69 Y 1.15} \
        rm_nand4_2 {A 0.23 B 1.61 Y 2.07 C 2.99 D 3.91} \
        rm_nor2_2 {A 0.23 B 0.69 Y 1.15} \
    ]

    # met1 pin pads of the storage leaves: bit lines over the n row, storage
    # nodes under the VPWR rail; x comes from the contacts below them
    variable pad_bands [dict create bitline {0.38 0.67} node {2.045 2.335}]

    # Joint groups, one slice each. rm_group1 is drawn with its storage half
    # at the left and its partner group to the right; rm_group2 is the
    # mirror image, and every group entry here is in rm_group1's frame.
    # Left to right: storage half, XNOR half, tap column.
    variable slice_sites 11
    variable group_tap 4.60

    # XNOR half: the key column next to Y, each enable at its rail. The two
    # rows are a column apart, n-channel enable left of the key and
    # p-channel enable right of it, so that the three gate pads share the
    # one pad level between rows this wide.
    variable group_key 3.635
    variable group_enable {n -0.65 p 0.48}
    # contact centre beside a gate
    variable group_contact 0.215
    # XNOR p contacts start here, clear of group 1's own-node track below them
    variable group_p_contacts 1.625
    # group 1's own node crosses the XNOR half on li from the drop to its p enable
    variable group_own_track {1.265 1.435}
    # own node's drop from the storage half
    variable group_own_drop 2.81
    # NPC over the storage half's three pad levels, then over the XNOR pads only
    variable group_npc {{0 0.745 3.0 1.93} {3.0 0.745 5.06 1.115}}
    # met1 run of the shared node, under the VPWR rail
    variable group_shared_run {2.00 2.23}
    # group 1's Y: n drain up to the p drain on met1, clear of IN
    variable group_output_met1 {0.38 1.74 2.03}

    # Slot order of the word, left to right: slot, bit, cell, mirror. Bits
    # pair up within a nibble, and the right-hand pair of a nibble is the
    # mirror image of the left-hand one, so that its match runs go left.
    # The storage ends of one bit's groups are then two slots apart.
    variable interleave {
        {0 0 rm_group1 0} {1 1 rm_group1 0} {2 0 rm_group2 0} {3 1 rm_group2 0}
        {4 - rm_nand4_2 0}
        {5 3 rm_group2 1} {6 2 rm_group2 1} {7 3 rm_group1 1} {8 2 rm_group1 1}
        {9 - rm_nor2_2 0}
        {10 4 rm_group1 0} {11 5 rm_group1 0} {12 4 rm_group2 0} {13 5 rm_group2 0}
        {14 - rm_nand4_2 0}
        {15 7 rm_group2 1} {16 6 rm_group2 1} {17 7 rm_group1 1} {18 6 rm_group1 1}
    }

    # met2 to met4 for the word; the leaves leave these free
    variable met2_tracks {0.17 0.51 0.85 1.19 1.53 1.87 2.21 2.55}
    variable met2_rail_tracks {0.17 2.55}
    variable met2_runs_at_landing 5
    variable met3_per_slice 3
    variable met4_tracks {VGND 0.31 WL 0.93 COMBINE 1.55 VPWR 2.17}
}

# Group pins (landings of the word's met2 and met3): WL on the storage half,
# IN over the key pad, the shared node over its enable pad, and Y. IN stays
# left of the shared node's landing in group 1 and right of it in group 2's
# frame, so that no via2 landing of a pair sees more than five met2 runs.
namespace eval tracks {
    variable group_pad_offset 0.165
    dict set pins rm_group1 [list WL 1.1 IN [expr {$group_key - $group_pad_offset}] \
        SHARED [expr {$group_key + [dict get $group_enable n]}] Y [expr {$group_key + $group_contact + 0.09}]]
    dict set pins rm_group2 [list WL 1.1 IN [expr {$group_key - $group_pad_offset}] \
        SHARED [expr {$group_key + [dict get $group_enable p] + $group_pad_offset}] Y [expr {$group_key - $group_contact}]]
}

proc tracks::track_x {index} {
    variable site_width
    return [expr {$site_width * ($index + 0.5)}]
}

proc tracks::size {cell type} {
    variable sizes
    return [dict get $sizes $cell $type]
}

# Device rows of a cell's sizes: n bottom and top, p bottom and top
proc tracks::rows {cell} {
    variable nrow_bottom
    variable prow_top
    return [list $nrow_bottom [expr {$nrow_bottom + [size $cell n]}] [expr {$prow_top - [size $cell p]}] $prow_top]
}

proc tracks::band {name} {
    variable pad_bands
    return [dict get $pad_bands $name]
}

proc tracks::pin_x {cell pin} {
    variable pins
    return [dict get $pins $cell $pin]
}
