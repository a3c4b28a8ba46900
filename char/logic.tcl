# Boolean expressions of Liberty functions and the input states that satisfy them

namespace eval char::logic {}

# Tokens
proc char::logic::tokens {text} {
    set result {}
    set position 0
    set length [string length $text]
    while {$position < $length} {
        set c [string index $text $position]
        if {[string is space $c]} {
            incr position
        } elseif {[string first $c "!&|^()"] >= 0} {
            lappend result $c
            incr position
        } elseif {[regexp -start $position {\A[A-Za-z_][A-Za-z0-9_\[\]]*} $text name]} {
            lappend result $name
            incr position [string length $name]
        } elseif {$c in {0 1}} {
            lappend result $c
            incr position
        } else {
            error "bad character '$c' in expression \"$text\""
        }
    }
    return $result
}

# Parse into a tree: {const V} {pin NAME} {not X} {and X Y} {xor X Y} {or X Y}
proc char::logic::parse {text} {
    variable tokens [tokens $text]
    variable source $text
    if {[llength $tokens] == 0} {
        error "empty expression"
    }
    set tree [ParseOr]
    if {[llength $tokens]} {
        error "unexpected '[lindex $tokens 0]' in expression \"$text\""
    }
    return $tree
}

proc char::logic::Next {} {
    variable tokens
    set token [lindex $tokens 0]
    set tokens [lrange $tokens 1 end]
    return $token
}

proc char::logic::ParseOr {} {
    variable tokens
    set left [ParseXor]
    while {[lindex $tokens 0] eq "|"} {
        Next
        set left [list or $left [ParseXor]]
    }
    return $left
}

proc char::logic::ParseXor {} {
    variable tokens
    set left [ParseAnd]
    while {[lindex $tokens 0] eq "^"} {
        Next
        set left [list xor $left [ParseAnd]]
    }
    return $left
}

proc char::logic::ParseAnd {} {
    variable tokens
    set left [ParseUnary]
    while {[lindex $tokens 0] eq "&"} {
        Next
        set left [list and $left [ParseUnary]]
    }
    return $left
}

proc char::logic::ParseUnary {} {
    variable tokens
    variable source
    set token [Next]
    switch -- $token {
        "" { error "expression \"$source\" ends early" }
        "!" { return [list not [ParseUnary]] }
        "(" {
            set inner [ParseOr]
            if {[Next] ne ")"} {
                error "missing ')' in expression \"$source\""
            }
            return $inner
        }
        0 - 1 { return [list const $token] }
        default {
            if {$token in {& | ^ )}} {
                error "unexpected '$token' in expression \"$source\""
            }
            return [list pin $token]
        }
    }
}

# Value of a tree under a dict of pin levels
proc char::logic::value {tree levels} {
    switch -- [lindex $tree 0] {
        const { return [lindex $tree 1] }
        pin {
            set name [lindex $tree 1]
            if {![dict exists $levels $name]} {
                error "no level for pin $name"
            }
            return [dict get $levels $name]
        }
        not { return [expr {![value [lindex $tree 1] $levels]}] }
        and { return [expr {[value [lindex $tree 1] $levels] && [value [lindex $tree 2] $levels]}] }
        or { return [expr {[value [lindex $tree 1] $levels] || [value [lindex $tree 2] $levels]}] }
        xor { return [expr {[value [lindex $tree 1] $levels] ^ [value [lindex $tree 2] $levels]}] }
    }
    error "bad expression tree $tree"
}

proc char::logic::evaluate {text levels} {
    return [value [parse $text] $levels]
}

proc char::logic::pins {text} {
    set result {}
    foreach token [tokens $text] {
        if {[regexp {^[A-Za-z_]} $token] && $token ni $result} {
            lappend result $token
        }
    }
    return $result
}

# Every assignment of the names
proc char::logic::assignments {names} {
    set result [list {}]
    foreach name $names {
        set next {}
        foreach partial $result {
            foreach level {0 1} {
                lappend next [dict merge $partial [dict create $name $level]]
            }
        }
        set result $next
    }
    return $result
}

# Liberty when string of a state, in the order of the names given
proc char::logic::when {names levels} {
    set terms {}
    foreach name $names {
        if {[dict get $levels $name]} {
            lappend terms $name
        } else {
            lappend terms "!$name"
        }
    }
    return [join $terms &]
}
