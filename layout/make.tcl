# Magic batch entry: CELL and BUILD come from the environment
if {[catch {
    set cell $::env(CELL)
    source [file join [file dirname [info script]] $cell.tcl]
    set errors [paint::write $cell $::env(BUILD)]
    puts "$cell: Magic full DRC count $errors (tap rules fire on a lone tapless cell)"
} message]} {
    puts stderr "layout $::env(CELL): $message"
    exit 1
}
quit -noprompt
