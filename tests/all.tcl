package require Tcl 8.6

set folder [file dirname [file normalize [info script]]]
set passed 0
set failed 0

# A test that fails and stays in is a listed miss: a row "test:NAME reason" in
# signoff/pending. It runs and is printed, but does not count as a failure. A listed
# test that passes, or does not run, counts as one, because its row must then go.
set misses {}
set pending [file join [file dirname $folder] signoff pending]
if {[file isfile $pending]} {
    set channel [open $pending]
    foreach line [split [read $channel] \n] {
        if {![string match test:* $line]} {
            continue
        }
        if {![regexp {^test:(\S+)\s+\S} $line -> name]} {
            puts "signoff/pending: a test row without a name and a reason: \"$line\""
            incr failed
            continue
        }
        lappend misses $name
    }
    close $channel
}
set missed {}

foreach file [lsort [glob -nocomplain -directory $folder *.test]] {
    set tail [file tail $file]
    puts $tail
    flush stdout
    set counts {}
    set failures {}
    set pipe [open |[list [info nameofexecutable] $file {*}$argv 2>@1] r]
    while {[gets $pipe line] >= 0} {
        puts $line
        if {[regexp {^[^:]+:\tTotal\t\d+\tPassed\t(\d+)\t\w+\t\d+\tFailed\t(\d+)} $line -> file_passed file_failed]} {
            set counts [list $file_passed $file_failed]
        }
        if {[regexp {^==== (\S+) FAILED$} $line -> name]} {
            lappend failures $name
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
    set file_failed [lindex $counts 1]
    foreach name $failures {
        if {$name in $misses} {
            lappend missed $name
            incr file_failed -1
        }
    }
    incr failed $file_failed
    if {$exited} {
        puts "$tail exited with an error: $message"
        incr failed
    }
}

foreach name $misses {
    if {$name ni $missed} {
        puts "test $name is listed as a miss in signoff/pending, but it did not fail; its row must go"
        incr failed
    }
}
if {[llength $missed] > 0} {
    puts "listed misses (signoff/pending): [join $missed {, }]"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
