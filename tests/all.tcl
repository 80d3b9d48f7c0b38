package require Tcl 8.6

set folder [file dirname [file normalize [info script]]]
set passed 0
set failed 0

foreach file [lsort [glob -nocomplain -directory $folder *.test]] {
    set tail [file tail $file]
    puts $tail
    flush stdout
    set counts {}
    set pipe [open |[list [info nameofexecutable] $file {*}$argv 2>@1] r]
    while {[gets $pipe line] >= 0} {
        puts $line
        if {[regexp {^[^:]+:\tTotal\t\d+\tPassed\t(\d+)\t\w+\t\d+\tFailed\t(\d+)} $line -> file_passed file_failed]} {
            set counts [list $file_passed $file_failed]
        }
    }
    flush stdout
    set exited [catch {close $pipe} message]

    # A file that stops early leaves no totals behind, so it counts as one failure.
    if {[llength $counts] == 0} {
        puts "$tail stopped before its totals: $message"
        incr failed
        continue
    }
    incr passed [lindex $counts 0]
    incr failed [lindex $counts 1]
    if {$exited} {
        puts "$tail exited with an error: $message"
        incr failed
    }
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
