package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set tool tools/rails.py
set cases build/tests/rails

proc python {} {
    if {![info exists ::env(PYTHON_EXE)] || $::env(PYTHON_EXE) eq ""} {
        error "PYTHON_EXE is not set"
    }
    return $::env(PYTHON_EXE)
}

# Exit code and output of a command
proc run {args} {
    if {[catch {exec {*}$args 2>@1} output options]} {
        regsub {\nchild process exited abnormally$} $output "" output
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return [list failed $output]
        }
        return [list [lindex $code 2] $output]
    }
    return [list 0 $output]
}

proc case {name} {
    global cases
    return [file join $cases $name.gds]
}

# One run of the tool over every generated case; each test reads its own line
set names {
    good good_narrow no_hvtp standardc_only tap_left tap_right tap_plain_strips plain_tap_strips
    rail_019 rail_narrow rail_wide li_narrow rail_gap rail_short no_rail
    nwell_left nwell_right nwell_low nwell_notch
    psdm_left nsdm_right hvtp_low nsdm_past psdm_high
    tall off_site no_psdm no_boundary split_boundary two_boundaries wrong_name fine_grid garbled truncated missing
}

proc line {name} {
    global batch names tool
    if {![info exists batch]} {
        lassign [run [python] $tool {*}[lmap one $names {case $one}]] code output
        set batch [dict create code $code]
        foreach text [split $output \n] {
            if {[regexp {^(\w+): (.*)$} $text -> cell rest]} {
                dict set batch $cell $rest
            } else {
                dict lappend batch unparsed $text
            }
        }
    }
    if {![dict exists $batch $name]} {
        error "no line for $name in: $batch"
    }
    return [dict get $batch $name]
}

# A stand-in kit tree: the kit's own layer map beside the given GDS, or without it
proc stand_in {name {gds ""} {layer_map 1}} {
    global cases
    set kit [file normalize [file join $cases pdk_$name]]
    file delete -force $kit
    file mkdir $kit/sky130A/libs.tech/klayout/tech $kit/sky130A/libs.ref/sky130_fd_sc_hd/gds
    if {$layer_map} {
        file link -symbolic $kit/sky130A/libs.tech/klayout/tech/sky130A.lyp \
            $::env(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp
    }
    if {$gds ne ""} {
        file copy $gds $kit/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds
    }
    return $kit
}

proc with_kit {kit args} {
    set saved $::env(PDK_ROOT)
    if {$kit eq ""} {
        unset ::env(PDK_ROOT)
    } else {
        set ::env(PDK_ROOT) $kit
    }
    set result [run {*}$args]
    set ::env(PDK_ROOT) $saved
    return $result
}

test rails-0 {the cases are generated} -body {
    file delete -force $cases
    run [python] tests/cases/rails/make_cases.py $cases
} -result {0 {}}

# cells that abut as the kit's do

test rails-1 {a four-site cell with the kit's rails, wells and strips passes} -body {
    line good
} -result ok

test rails-2 {a one-site cell passes} -body {
    line good_narrow
} -result ok

test rails-3 {a cell with no hvtp at all passes, and says so} -body {
    line no_hvtp
} -result {ok (no hvtp)}

test rails-4 {areaid.standardc stands for the boundary when there is no prBoundary} -body {
    line standardc_only
} -result ok

test rails-5 {a tap column on the left edge with the tap cell's strips passes} -body {
    line tap_left
} -result ok

test rails-6 {a tap column on the right edge with the tap cell's strips passes} -body {
    line tap_right
} -result ok

test rails-7 {a tap column under ordinary strips fails against the tap cell} -body {
    line tap_plain_strips
} -result {nsdm at the left edge y -0.190..1.015 where tapvpwrvgnd_1 has -0.190..0.190, 1.395..2.530; psdm at the left edge y 1.355..2.910 where tapvpwrvgnd_1 has 0.190..0.975, 2.530..2.910}

test rails-8 {tap strips with no tap column fail against inv_1} -body {
    line plain_tap_strips
} -result {nsdm at the left edge y -0.190..0.190, 1.395..2.530 where inv_1 has -0.190..1.015; psdm at the left edge y 0.190..0.975, 2.530..2.910 where inv_1 has 1.355..2.910}

# rails

test rails-10 {met1 rails of half-width 0.19 fail} -body {
    line rail_019
} -result {met1 VGND rail y -0.190..0.190 where inv_1 has -0.240..0.240; met1 VPWR rail y 2.530..2.910 where inv_1 has 2.480..2.960; met1 below the cell 0.190 out over the whole width where inv_1 has 0.240 out over the whole width; met1 above the cell 0.190 out over the whole width where inv_1 has 0.240 out over the whole width; met1 at the left edge y -0.190..0.190, 2.530..2.910 where inv_1 has -0.240..0.240, 2.480..2.960; met1 at the right edge y -0.190..0.190, 2.530..2.910 where inv_1 has -0.240..0.240, 2.480..2.960}

test rails-11 {a VGND rail one grid step narrower fails} -body {
    line rail_narrow
} -result {met1 VGND rail y -0.240..0.235 where inv_1 has -0.240..0.240; met1 at the left edge y -0.240..0.235, 2.480..2.960 where inv_1 has -0.240..0.240, 2.480..2.960; met1 at the right edge y -0.240..0.235, 2.480..2.960 where inv_1 has -0.240..0.240, 2.480..2.960}

test rails-12 {a VPWR rail one grid step wider fails} -body {
    line rail_wide
} -result {met1 VPWR rail y 2.475..2.960 where inv_1 has 2.480..2.960; met1 at the left edge y -0.240..0.240, 2.475..2.960 where inv_1 has -0.240..0.240, 2.480..2.960; met1 at the right edge y -0.240..0.240, 2.475..2.960 where inv_1 has -0.240..0.240, 2.480..2.960}

test rails-13 {an li1 rail one grid step narrower fails} -body {
    line li_narrow
} -match glob -result {li1 VPWR rail y 2.635..2.800 where inv_1 has 2.635..2.805; li1 above the cell 0.080 out over the whole width where inv_1 has 0.085 out over the whole width; *}

test rails-14 {a rail with a break fails} -body {
    line rail_gap
} -result {met1 VGND rail y none across the whole width at y 0.000 where inv_1 has -0.240..0.240; met1 below the cell 0.240 out over x 0.000..0.800, 0.240 out over x 0.940..1.840 where inv_1 has 0.240 out over the whole width}

test rails-15 {a rail one grid step short of the right edge fails} -body {
    line rail_short
} -result {met1 VPWR rail y none across the whole width at y 2.720 where inv_1 has 2.480..2.960; met1 above the cell 0.240 out over x 0.000..1.835 where inv_1 has 0.240 out over the whole width; met1 at the right edge y -0.240..0.240 where inv_1 has -0.240..0.240, 2.480..2.960}

test rails-16 {met1 with no rail fails} -body {
    line no_rail
} -match glob -result {met1 VGND rail y none across the whole width at y 0.000 where inv_1 has -0.240..0.240; met1 VPWR rail y none across the whole width at y 2.720 where inv_1 has 2.480..2.960; *}

# n-well

test rails-20 {an n-well 0.005 short on the left fails on the left only} -body {
    line nwell_left
} -result {nwell past the left edge 0.185 out over y 1.305..2.910 where inv_1 has 0.190 out over y 1.305..2.910}

test rails-21 {an n-well 0.005 short on the right fails on the right only} -body {
    line nwell_right
} -result {nwell past the right edge 0.185 out over y 1.305..2.910 where inv_1 has 0.190 out over y 1.305..2.910}

test rails-22 {an n-well one grid step low fails} -body {
    line nwell_low
} -match glob -result {nwell across the whole width y 1.300..2.910 where inv_1 has 1.305..2.910; nwell at the left edge y 1.300..2.910 *}

test rails-23 {an n-well with a stub past its overhang fails} -body {
    line nwell_notch
} -result {nwell past the left edge a polygon within 0.240 out over y 1.305..2.910 where inv_1 has 0.190 out over y 1.305..2.910}

# implant edges

test rails-30 {a psdm edge moved on the left only fails there} -body {
    line psdm_left
} -result {psdm at the left edge y 1.360..2.910 where inv_1 has 1.355..2.910}

test rails-31 {an nsdm edge moved on the right only fails there} -body {
    line nsdm_right
} -result {nsdm at the right edge y -0.190..1.020 where inv_1 has -0.190..1.015}

test rails-32 {an hvtp edge one grid step low fails} -body {
    line hvtp_low
} -result {hvtp at the left edge y 1.245..2.720 where inv_1 has 1.250..2.720; hvtp at the right edge y 1.245..2.720 where inv_1 has 1.250..2.720}

test rails-33 {nsdm one grid step past the left edge fails} -body {
    line nsdm_past
} -result {nsdm past the left edge 0.005 out over y -0.190..1.015 where inv_1 has none}

test rails-34 {psdm one grid step past the top fails} -body {
    line psdm_high
} -match glob -result {psdm above the cell 0.195 out over the whole width where inv_1 has 0.190 out over the whole width; *}

# frame and files

test rails-40 {a boundary one grid step tall fails} -body {
    line tall
} -match glob -result {height 2.725 where inv_1 has 2.720; *}

test rails-41 {a width off the site fails} -body {
    line off_site
} -result {width 1.845 is not a whole number of 0.460 sites}

test rails-42 {a missing layer cannot be checked} -body {
    line no_psdm
} -result {cannot check build/tests/rails/no_psdm.gds, no psdm 94/20}

test rails-43 {a cell with no boundary cannot be checked} -body {
    line no_boundary
} -result {cannot check build/tests/rails/no_boundary.gds, no cell boundary (prBoundary 235/4, areaid.standardc 81/4)}

test rails-43a {a boundary of two boxes cannot be checked} -body {
    line split_boundary
} -result {cannot check build/tests/rails/split_boundary.gds, prBoundary 235/4 is not one rectangle}

test rails-44 {boundary markers that disagree cannot be checked} -body {
    line two_boundaries
} -result {cannot check build/tests/rails/two_boundaries.gds, boundary markers disagree (prBoundary, areaid.standardc)}

test rails-45 {a file whose cell is named otherwise cannot be checked} -body {
    line wrong_name
} -result {cannot check build/tests/rails/wrong_name.gds, no cell of that name (top cells: good)}

test rails-46 {a file on another database unit fails} -body {
    line fine_grid
} -result {database unit 0.0005 um where the kit has 0.001 um}

test rails-47 {a garbled file cannot be checked} -body {
    line garbled
} -match glob -result {cannot check build/tests/rails/garbled.gds, not readable as GDS, *}

test rails-48 {a file cut short cannot be checked} -body {
    line truncated
} -match glob -result {cannot check build/tests/rails/truncated.gds, not readable as GDS, Unexpected end-of-file *}

test rails-49 {a missing file cannot be checked} -body {
    line missing
} -result {cannot check build/tests/rails/missing.gds, no such file}

# exit codes

test rails-50 {the run over every case fails} -body {
    line code
} -result 1

test rails-51 {one good cell exits 0} -body {
    run [python] $tool [case good]
} -result {0 {good: ok}}

test rails-52 {a good cell then a failing one exits 1 with both lines} -body {
    lassign [run [python] $tool [case good] [case nwell_left]] code output
    list $code [lmap text [split $output \n] {lindex [split $text :] 0}]
} -result {1 {good nwell_left}}

test rails-53 {a failing cell then a good one exits 1 with both lines} -body {
    lassign [run [python] $tool [case nwell_right] [case good]] code output
    list $code [lmap text [split $output \n] {lindex [split $text :] 0}]
} -result {1 {nwell_right good}}

test rails-54 {a missing file alone exits 1} -body {
    lindex [run [python] $tool [case missing]] 0
} -result 1

test rails-55 {a garbled file alone exits 1} -body {
    lindex [run [python] $tool [case garbled]] 0
} -result 1

test rails-56 {no file named is a usage error} -body {
    run [python] $tool
} -result {2 {rails: usage: rails.py CELL.gds ...}}

# the kit

test rails-60 {no PDK_ROOT fails} -body {
    with_kit "" [python] $tool [case good]
} -result {2 {rails: PDK_ROOT is not set}}

test rails-61 {a missing kit GDS fails} -body {
    with_kit [stand_in absent] [python] $tool [case good]
} -match glob -result {2 {rails: the kit's GDS */pdk_absent/*/sky130_fd_sc_hd.gds: no such file}}

test rails-62 {a garbled kit GDS fails} -body {
    with_kit [stand_in garbled $cases/kit/garbled.gds] [python] $tool [case good]
} -match glob -result {2 {rails: the kit's GDS *: not readable as GDS, *}}

test rails-63 {a kit GDS without the tap cell fails} -body {
    with_kit [stand_in inv_only $cases/kit/inv_only.gds] [python] $tool [case good]
} -match glob -result {2 {rails: the kit's GDS *: sky130_fd_sc_hd__tapvpwrvgnd_1: no cell of that name (top cells: sky130_fd_sc_hd__inv_1)}}

test rails-63a {kit cells that differ in their rails fail} -body {
    with_kit [stand_in disagree $cases/kit/disagree.gds] [python] $tool [case good]
} -result {2 {rails: the kit's cells differ in met1 VGND rail y: sky130_fd_sc_hd__inv_1 -0.240..0.240, sky130_fd_sc_hd__tapvpwrvgnd_1 -0.190..0.190}}

test rails-64 {a kit with no layer map fails} -body {
    with_kit [stand_in no_map $cases/kit/inv_only.gds 0] [python] $tool [case good]
} -match glob -result {2 {rails: cannot read the kit's layer map */pdk_no_map/sky130A/libs.tech/klayout/tech/sky130A.lyp: *}}

# our own cells

test rails-70 {rm_dice and rm_trinv_1 as built abut as the kit's cells} -body {
    lassign [run make build/gds/rm_dice.gds build/gds/rm_trinv_1.gds] code output
    if {$code != 0} {
        return "make: $output"
    }
    run [python] $tool build/gds/rm_dice.gds build/gds/rm_trinv_1.gds
} -result "0 {rm_dice: ok\nrm_trinv_1: ok}"

test rails-71 {rm_trinv_1 built from a track table with 0.19 um rails fails} -body {
    set tree [file join $cases tree]
    file delete -force $tree
    file mkdir $tree
    file copy layout tech $tree
    set path [file join $tree tech tracks.tcl]
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {[regsub -line {^(\s*variable rail_met1_half\s+)\S+} $text {\10.19} text] != 1} {
        error "no rail_met1_half in $path"
    }
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    lassign [run env CELL=rm_trinv_1 BUILD=[file join $tree build] magic -dnull -noconsole \
        -rcfile $::env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
        [file join $tree layout make.tcl] </dev/null] code output
    if {$code != 0} {
        return "magic: $output"
    }
    run [python] $tool [file join $tree build gds rm_trinv_1.gds]
} -result {1 {rm_trinv_1: met1 VGND rail y -0.190..0.190 where inv_1 has -0.240..0.240; met1 VPWR rail y 2.530..2.910 where inv_1 has 2.480..2.960; met1 below the cell 0.190 out over the whole width where inv_1 has 0.240 out over the whole width; met1 above the cell 0.190 out over the whole width where inv_1 has 0.240 out over the whole width; met1 at the left edge y -0.190..0.190, 2.530..2.910 where inv_1 has -0.240..0.240, 2.480..2.960; met1 at the right edge y -0.190..0.190, 2.530..2.910 where inv_1 has -0.240..0.240, 2.480..2.960}}

cleanupTests
