# Painting procedures shared by every rugged-match generator (Magic, sky130A)

source [file join [file dirname [info script]] .. tech tracks.tcl]

namespace eval paint {
    variable ports [dict create]
    variable cut 0.17
    variable cut_space 0.17
    variable mcon_space 0.19
    # options of lef write; a generator may set its own
    variable lef_options -hide
}

proc paint::um {value} {
    return [format %.3fum $value]
}

proc paint::rect {layer x1 y1 x2 y2} {
    if {$x2 <= $x1 || $y2 <= $y1} {
        error "empty $layer box $x1 $y1 $x2 $y2"
    }
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# Mask hints are read in lambda (0.01 um), halves allowed
proc paint::hint {mask boxes} {
    set values {}
    foreach one $boxes {
        foreach value $one {
            lappend values [format %g [expr {round($value * 200) / 2.0}]]
        }
    }
    property MASKHINTS_$mask [join $values]
}

# Cuts of one size along y, centred, as many as fit; returns their extent
proc paint::cut_column {layer x1 y1 y2 {space ""}} {
    variable cut
    variable cut_space
    if {$space eq ""} {
        set space $cut_space
    }
    set count [expr {int(floor(($y2 - $y1 + $space) / ($cut + $space) + 1e-9))}]
    if {$count < 1} {
        error "no $layer cut fits between $y1 and $y2"
    }
    set used [expr {$count * $cut + ($count - 1) * $space}]
    set y [expr {$y1 + ($y2 - $y1 - $used) / 2.0}]
    set y [expr {round($y * 200) / 200.0}]
    set first $y
    for {set index 0} {$index < $count} {incr index} {
        rect $layer $x1 $y [expr {$x1 + $cut}] [expr {$y + $cut}]
        set y [expr {$y + $cut + $space}]
    }
    return [list $x1 $first [expr {$x1 + $cut}] [expr {$y - $space}]]
}


# A generator draws each device type at one width; any other width in the
# track table stops it with the entry, the device and the width
proc paint::drawn_widths {entry widths} {
    foreach {type width} $widths {
        set device [dict get {n sky130_fd_pr__nfet_01v8 p sky130_fd_pr__pfet_01v8_hvt} $type]
        if {![dict exists $tracks::sizes $entry $type]} {
            error "$entry: no $device width in the track table"
        }
        set size [dict get $tracks::sizes $entry $type]
        if {![string is double -strict $size]} {
            error "$entry: $device width \"$size\" in the track table is no number"
        }
        if {abs($size - $width) > 1e-6} {
            error "$entry: $device width $size um, drawn only at $width um"
        }
    }
}

# Cell frame
proc paint::frame {cell width} {
    load $cell -quiet
    select top cell
    erase *
    property FIXED_BBOX "0 0 [expr {round($width * 100)}] [expr {round($tracks::row_height * 100)}]"
    property LEFclass CORE
    property LEFsite unithd
    property LEFsymmetry "X Y"
}

# met1 and li1 rails with their contacts
proc paint::rails {width} {
    variable cut
    set height $tracks::row_height
    foreach {y net} [list 0 VGND $height VPWR] {
        rect metal1 0 [expr {$y - $tracks::rail_met1_half}] $width [expr {$y + $tracks::rail_met1_half}]
        rect locali 0 [expr {$y - $tracks::rail_li_half}] $width [expr {$y + $tracks::rail_li_half}]
        for {set x $tracks::rail_contact_offset} {$x < $width} {set x [expr {$x + $tracks::rail_contact_pitch}]} {
            rect viali [expr {$x - $cut / 2}] [expr {$y - $cut / 2}] [expr {$x + $cut / 2}] [expr {$y + $cut / 2}]
        }
        pin $net metal1 0 [expr {$y - $tracks::rail_met1_half}] $width [expr {$y + $tracks::rail_met1_half}] inout [expr {$net eq "VGND" ? "ground" : "power"}]
    }
}

# n-well over the p row, p-well marker under the n row, body labels
# A tapped cell ties its bodies to the rails, so it has no body pins
proc paint::wells {width {body_pins 1}} {
    set over $tracks::nwell_overhang
    rect nwell -$over $tracks::nwell_bottom [expr {$width + $over}] $tracks::nwell_top
    rect pwell 0 0 $width [expr {$tracks::nwell_bottom - 0.3}]
    if {!$body_pins} {
        return
    }
    set top [expr {$tracks::prow_top - 0.1}]
    set bottom [expr {$tracks::nrow_bottom + 0.1}]
    pin VPB nwell 0 [expr {$top - 0.1}] 0.1 $top inout power
    pin VNB pwell 0 $bottom 0.1 [expr {$bottom + 0.1}] inout ground
}

# Implant strips across the whole width; a tapped cell passes its tap
# columns. npc is a band {bottom top} across the width, or a list of boxes.
proc paint::implants {width {threshold standard} {taps {}} {npc {}}} {
    if {$npc eq ""} {
        set npc [list $tracks::npc_bottom $tracks::npc_top]
    }
    if {[llength [lindex $npc 0]] == 1} {
        set npc [list [list 0 [lindex $npc 0] $width [lindex $npc 1]]]
    }
    set nsdm {}
    set psdm {}
    set pieces {}
    set left 0
    foreach tap [lsort -real $taps] {
        if {$tap > $left} {
            lappend nsdm [list $left $tracks::nsdm_bottom $tap $tracks::nsdm_top]
            lappend psdm [list $left $tracks::psdm_bottom $tap $tracks::psdm_top]
            lappend pieces [list $left $tap]
        }
        set right [expr {$tap + $tracks::tap_width}]
        foreach span $tracks::tap_nsdm {
            lappend nsdm [list $tap {*}[lindex $span 0] $right {*}[lindex $span 1]]
        }
        foreach span $tracks::tap_psdm {
            lappend psdm [list $tap {*}[lindex $span 0] $right {*}[lindex $span 1]]
        }
        set left $right
    }
    if {$left < $width} {
        lappend nsdm [list $left $tracks::nsdm_bottom $width $tracks::nsdm_top]
        lappend psdm [list $left $tracks::psdm_bottom $width $tracks::psdm_top]
        lappend pieces [list $left $width]
    }
    hint NSDM $nsdm
    hint PSDM $psdm

    # NPC stops at each tap column; HVTP runs on across it, as over the kit's tap cell
    set npcs {}
    foreach piece $pieces {
        lassign $piece x1 x2
        foreach area $npc {
            lassign $area left bottom right top
            set left [expr {max($left, $x1)}]
            set right [expr {min($right, $x2)}]
            if {$right > $left} {
                lappend npcs [list $left $bottom $right $top]
            }
        }
    }
    hint NPC $npcs
    if {$threshold eq "high"} {
        hint HVTP [list [list 0 $tracks::hvtp_bottom $width $tracks::hvtp_top]]
    }
}

# A diffusion strip with source and drain contacts; gates are painted apart
proc paint::diffusion {type x1 y1 x2 y2} {
    rect $type $x1 $y1 $x2 $y2
}

proc paint::diffusion_contacts {type x1 y1 y2 {cover y}} {
    set contact [dict get {ndiff ndiffc pdiff pdiffc} $type]
    set cuts [cut_column $contact $x1 [expr {$y1 + 0.06}] [expr {$y2 - 0.06}]]
    cover $cuts $cover
    return $cuts
}

# li over a cut column: 0.08 past the cuts along y, or along x
proc paint::cover {cuts direction} {
    lassign $cuts x1 y1 x2 y2
    if {$direction eq "y"} {
        rect locali $x1 [expr {$y1 - 0.08}] $x2 [expr {$y2 + 0.08}]
    } else {
        rect locali [expr {$x1 - 0.08}] $y1 [expr {$x2 + 0.08}] $y2
    }
}

# Gate poly with its end caps past the diffusion
proc paint::gate {x y1 y2} {
    rect poly $x $y1 [expr {$x + $tracks::gate_length}] $y2
}

# Poly pad in the contact band, its cut and li cover
proc paint::poly_contact {x1 x2 {cover y}} {
    set bottom $tracks::poly_cut_bottom
    set top $tracks::poly_cut_top
    rect poly $x1 [expr {$bottom - 0.08}] $x2 [expr {$top + 0.08}]
    set middle [expr {($x1 + $x2) / 2.0}]
    set left [expr {round(($middle - $paint::cut / 2) * 200) / 200.0}]
    rect polycont $left $bottom [expr {$left + $paint::cut}] $top
    cover [list $left $bottom [expr {$left + $paint::cut}] $top] $cover
    return $left
}

# li to met1 contact
proc paint::mcon {x y} {
    rect viali $x $y [expr {$x + $paint::cut}] [expr {$y + $paint::cut}]
}

# The same, centred on a point {x y}
proc paint::mcon_at {point} {
    lassign $point x y
    mcon [expr {$x - $paint::cut / 2}] [expr {$y - $paint::cut / 2}]
}

# Square of a layer about a point, half its side given
proc paint::square {layer point half} {
    lassign $point x y
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# via1 about a point with its met2 cover; the met1 below is the caller's
proc paint::via1_at {point} {
    square via1 $point 0.13
    square metal2 $point 0.16
}

# Ports are recorded as painted and labelled in the schematic's order at the
# end. A second call with the same name adds a shape to that port, so that the
# LEF's PIN holds all of the net's metal on that layer.
proc paint::pin {name layer x1 y1 x2 y2 direction {use signal}} {
    variable ports
    set shape [list $layer $x1 $y1 $x2 $y2]
    if {[dict exists $ports $name]} {
        dict with ports $name {
            if {$direction ne $class || $use ne $kind} {
                error "port $name: $direction $use, first given as $class $kind"
            }
            lappend shapes $shape
        }
    } else {
        dict set ports $name [dict create class $direction kind $use shapes [list $shape]]
    }
}

proc paint::label_ports {order} {
    variable ports
    if {[lsort [dict keys $ports]] ne [lsort $order]} {
        error "ports drawn: [dict keys $ports]; ports wanted: $order"
    }
    foreach name $order {
        foreach shape [dict get $ports $name shapes] {
            lassign $shape layer x1 y1 x2 y2
            box values [um $x1] [um $y1] [um $x2] [um $y2]
            label $name FreeSans 0.1um 0 0 0 c $layer
            port make
            port class [dict get $ports $name class]
            port use [dict get $ports $name kind]
        }
    }
    set ports [dict create]
}

# Vertical met1 pin across the pin band, centred on x. The default 0.29 um
# takes a via1 without a patch; rm_trinv_1's narrower strips predate it.
proc paint::pin_strip {name x direction {half 0.145}} {
    set left [expr {$x - $half}]
    set right [expr {$x + $half}]
    rect metal1 $left $tracks::met1_pin_bottom $right $tracks::met1_pin_top
    pin $name metal1 $left $tracks::met1_pin_bottom $right $tracks::met1_pin_top $direction
}

# The same, 0.23 um wide, with its mcon at y
proc paint::met1_pin {name x y direction} {
    mcon [expr {$x - $paint::cut / 2}] $y
    pin_strip $name $x $direction [expr {$paint::cut / 2 + 0.03}]
}

# Well and substrate taps in a tap column at x
proc paint::tap_column {x} {
    set inset $tracks::tap_diffusion_inset
    set left [expr {$x + $inset}]
    set right [expr {$x + $tracks::tap_width - $inset}]
    lassign $tracks::tap_substrate bottom top
    rect psubdiff $left $bottom $right $top
    cut_column psubdiffcont [expr {$left}] [expr {$bottom + 0.06}] [expr {$top - 0.06}]
    rect locali [expr {$left - 0.06}] 0 [expr {$right + 0.06}] $top
    lassign $tracks::tap_well bottom top
    rect nsubdiff $left $bottom $right $top
    cut_column nsubdiffcont [expr {$left}] [expr {$bottom + 0.06}] [expr {$top - 0.06}]
    rect locali [expr {$left - 0.06}] $bottom [expr {$right + 0.06}] $tracks::row_height
}

# GDS and LEF out of the open cell; returns Magic's DRC error count
proc paint::write {cell folder} {
    variable lef_options
    select top cell
    drc style drc(full)
    drc check
    drc catchup
    set errors [drc listall count total]
    file mkdir [file join $folder gds] [file join $folder lef]
    gds write [file join $folder gds $cell.gds]
    set path [file join $folder lef $cell.lef]
    lef write $path {*}$lef_options
    set channel [open $path]
    set text [read $channel]
    close $channel
    set channel [open $path w]
    puts -nonewline $channel "# Generated by layout/make.tcl from layout/$cell.tcl with Magic's lef write; do not edit.\n$text"
    close $channel
    return $errors
}
