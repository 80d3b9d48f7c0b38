package require tcltest 2.5
namespace import ::tcltest::*

# tests/all.tcl on a scratch copy with small test files and a pending list of its own
set runner [file join [file dirname [file normalize [info script]]] all.tcl]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] lintel-runner-test-[pid]]

proc write {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Runs the copy with a test file holding one passing and one failing case, and with
# the given pending rows (or no pending file); returns the closing line and any line
# that names a miss
proc run_with {pending} {
    file delete -force $::scratch
    file mkdir [file join $::scratch tests]
    file copy $::runner [file join $::scratch tests all.tcl]
    write [file join $::scratch tests demo.test] [join {
        {package require tcltest 2.5}
        {namespace import ::tcltest::*}
        {test good {passes} -body {expr 1} -result 1}
        {test bad {fails} -body {expr 1} -result 2}
        {cleanupTests}
    } \n]\n
    if {$pending ne "none"} {
        write [file join $::scratch signoff pending] $pending
    }
    catch {exec [info nameofexecutable] [file join $::scratch tests all.tcl] 2>@1} output
    set lines {}
    foreach line [split $output \n] {
        if {[regexp {passed, \d+ failed$|miss|signoff/pending} $line]} {
            lappend lines $line
        }
    }
    return $lines
}

test runner-unlisted-failure {a failing test with no row counts as a failure} -body {
    run_with "other:row    a row of another kind\n"
} -result {{1 passed, 1 failed}}

test runner-no-pending {with no pending file a failing test counts as a failure} -body {
    run_with none
} -result {{1 passed, 1 failed}}

test runner-listed-miss {a failing test with a test: row is a listed miss, not a failure} -body {
    run_with "test:bad    fails on purpose\n"
} -result {{listed misses (signoff/pending): bad} {1 passed, 0 failed}}

test runner-listed-pass {a listed test that passes counts as a failure, because its row must go} -body {
    run_with "test:good    listed by mistake\n"
} -result {{test good is listed as a miss in signoff/pending, but it did not fail; its row must go} {1 passed, 2 failed}}

test runner-listed-absent {a listed test that does not exist counts as a failure} -body {
    run_with "test:absent    no such test\ntest:bad    fails on purpose\n"
} -result {{test absent is listed as a miss in signoff/pending, but it did not fail; its row must go} {listed misses (signoff/pending): bad} {1 passed, 1 failed}}

test runner-row-without-reason {a test: row with no reason counts as a failure and lists nothing} -body {
    run_with "test:bad\n"
} -result {{signoff/pending: a test row without a name and a reason: "test:bad"} {1 passed, 2 failed}}

file delete -force $scratch
cleanupTests
