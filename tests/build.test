package require tcltest 2.5
namespace import ::tcltest::*

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require lintel

# Error paths run in a scratch project of their own, so a build that got past its checks
# would write there and never into the real build folder.
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] lintel-build-test-[pid]]
file delete -force $scratch
file mkdir [file join $scratch cells demo] [file join $scratch cells half] [file join $scratch bin]
foreach file {demo/demo.sch demo/demo.tcl half/half.sch} {
    close [open [file join $scratch cells $file] w]
}
file link -symbolic [file join $scratch bin tclsh] [info nameofexecutable]

set real_root $lintel::root
set real_path $env(PATH)

proc use_scratch {} {
    set lintel::root $::scratch
}

proc use_real {} {
    set lintel::root $::real_root
    set ::env(PATH) $::real_path
    set lintel::kit ihp-sg13g2
}

test cells-scratch {only folders with both NAME.sch and NAME.tcl are cells} -setup {
    use_scratch
} -body {
    lintel::cells
} -cleanup {
    use_real
} -result demo

test cells-real {the first divider is a known cell} -body {
    expr {"tspc_div2_x1" in [lintel::cells]}
} -result 1

test build-unknown-cell {an unknown cell is refused and the known ones listed} -setup {
    use_scratch
} -body {
    lintel::build nosuchcell
} -cleanup {
    use_real
} -returnCodes error -match glob -result {unknown cell nosuchcell (known cells: demo)}

test build-missing-tool {a tool missing from PATH is named} -setup {
    use_scratch
    set env(PATH) [file join $scratch bin]
} -body {
    lintel::build demo
} -cleanup {
    use_real
} -returnCodes error -match glob -result {*xschem*not found on PATH}

test build-missing-tool-writes-nothing {build all stops on a missing tool before writing to build/} -setup {
    use_scratch
    set env(PATH) [file join $scratch bin]
} -body {
    set message [expr {[catch {lintel::build all} result] ? $result : "built"}]
    list $message [file exists [file join $scratch build]]
} -cleanup {
    use_real
} -match glob -result {{*not found on PATH} 0}

test build-missing-kit {a kit that is not under PDK_ROOT is named} -setup {
    use_scratch
    set lintel::kit nokit
} -body {
    lintel::build demo
} -cleanup {
    use_real
} -returnCodes error -match glob -result {kit nokit is not installed under PDK_ROOT (*)}

test build-unset-pdk-root {an unset PDK_ROOT is reported} -setup {
    use_scratch
    set saved_root [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : ""}]
    unset -nocomplain env(PDK_ROOT)
} -body {
    lintel::build demo
} -cleanup {
    if {$saved_root ne ""} {
        set env(PDK_ROOT) $saved_root
    }
    use_real
} -returnCodes error -match glob -result {PDK_ROOT is not set*}

test report-garbled-signoff {a sign-off report that does not parse is an error} -setup {
    use_scratch
    file mkdir [file join $scratch build signoff lintel]
    lintel::write_file [file join $scratch build signoff lintel report.json] {["verdict", }
} -body {
    lintel::report
} -cleanup {
    file delete -force [file join $scratch build]
    use_real
} -returnCodes error -match glob -result {build/signoff/lintel/report.json does not parse*}

test report-lef-without-size {a LEF with no SIZE line is an error} -setup {
    set lef [file join $scratch broken.lef]
    lintel::write_file $lef "MACRO demo\n  CLASS CORE ;\nEND demo\n"
} -body {
    lintel::lef_size $lef
} -cleanup {
    file delete $lef
} -returnCodes error -match glob -result {*has no SIZE line}

test report-lef-size {width and height come from the SIZE line} -setup {
    set lef [file join $scratch demo.lef]
    lintel::write_file $lef "MACRO demo\n  SIZE 5.760 BY 3.780 ;\nEND demo\n"
} -body {
    lintel::lef_size $lef
} -cleanup {
    file delete $lef
} -result {5.760 3.780}

file delete -force $scratch
cleanupTests
