# Model section of a corner, as .param and .include lines with absolute paths

namespace eval char::models {}

# Lines of a SPICE file with '+' continuations joined
proc char::models::Lines {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set result {}
    foreach line [split $text \n] {
        if {[regexp {^\+(.*)$} $line -> rest] && [llength $result]} {
            lset result end "[lindex $result end] [string trim $rest]"
        } else {
            lappend result $line
        }
    }
    return $result
}

proc char::models::Unquote {text} {
    return [string trim [string trim $text] {"'}]
}

# Corner swap of the resistor and capacitor models: res and cap are nom, high or low
proc char::models::swap {text res cap} {
    if {$res eq "nom" && $cap eq "nom"} {
        return $text
    }
    set tablename [dict get {nom typical high high low low} $res]
    set capname [dict get {nom typical high high low low} $cap]
    return [string map [list \
        res_typical__cap_typical res_${tablename}__cap_${capname} \
        res_nom res_$res \
        cap_nom cap_$cap] $text]
}

proc char::models::section {path name {res nom} {cap nom} {depth 0}} {
    if {$depth > 8} {
        error "model sections nest too deep at $path section $name"
    }
    if {![file readable $path]} {
        error "cannot read model library $path"
    }
    set folder [file dirname [file normalize $path]]

    # Section body
    set body {}
    set inside 0
    set found 0
    foreach line [Lines $path] {
        set text [string trim $line]
        if {!$inside} {
            if {[regexp -nocase {^\.lib\s+(\S+)\s*$} $text -> section] && [string equal -nocase $section $name]} {
                set inside 1
                set found 1
            }
            continue
        }
        if {[regexp -nocase {^\.endl\M} $text]} {
            set inside 0
            break
        }
        lappend body $text
    }
    if {!$found} {
        error "no section $name in $path"
    }
    if {$inside} {
        error "section $name in $path has no .endl"
    }

    # Resolved lines
    set result {}
    foreach text $body {
        set text [swap $text $res $cap]
        if {$text eq "" || [string index $text 0] eq "*"} {
            continue
        }
        if {[regexp -nocase {^\.param\s} $text]} {
            lappend result $text
        } elseif {[regexp -nocase {^\.include\s+(.+)$} $text -> target]} {
            set target [file normalize [file join $folder [Unquote $target]]]
            if {![file readable $target]} {
                error "model file $target of section $name is missing"
            }
            lappend result ".include $target"
        } elseif {[regexp -nocase {^\.lib\s+(\S+)\s+(\S+)\s*$} $text -> target inner]} {
            set target [file join $folder [Unquote $target]]
            lappend result {*}[section $target $inner $res $cap [expr {$depth + 1}]]
        } else {
            error "cannot use line \"$text\" of section $name in $path"
        }
    }
    return $result
}

# Lines for a corner dict from the limits file
proc char::models::corner {corner} {
    global env
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    set library [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    set res nom
    set cap nom
    if {[dict exists $corner res]} {
        set res [dict get $corner res]
        set cap [dict get $corner cap]
    }
    return [section $library [dict get $corner process] $res $cap]
}
