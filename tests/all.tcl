# Every tests/*.test file in its own tclsh, with one count at the end

set here [file dirname [file normalize [info script]]]
cd [file dirname $here]

set passed 0
set failed 0
set broken {}
foreach path [lsort [glob -nocomplain -directory $here *.test]] {
    set name [file tail $path]
    puts "== $name"
    flush stdout
    set status [catch {exec [info nameofexecutable] $path 2>@1} output]
    puts $output
    if {![regexp -line {^\S+:\s+Total\s+(\d+)\s+Passed\s+(\d+)\s+\w+\s+(\d+)\s+Failed\s+(\d+)} $output -> total ok notrun bad]} {
        lappend broken $name
        incr failed
        continue
    }
    incr passed $ok
    # A test that could not run counts as failed
    incr failed [expr {$bad + $notrun}]
    if {$status && $bad == 0} {
        lappend broken $name
        incr failed
    }
}
if {[llength $broken]} {
    puts "test files that did not finish: [join $broken {, }]"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
