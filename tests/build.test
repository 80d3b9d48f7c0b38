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
file mkdir [file join $scratch signoff]
lintel::write_file [file join $scratch signoff pending] \
    "plan:cell-later      release 2: not drawn yet\nplan:doc-library     not written yet\n"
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

test build-unknown-cell {an unknown cell is refused and the drawn and planned ones listed} -setup {
    use_scratch
} -body {
    lintel::build nosuchcell
} -cleanup {
    use_real
} -returnCodes error -result {unknown cell nosuchcell (drawn: demo; planned: later)}

test planned-cells {the planned cells are the plan:cell- rows of signoff/pending} -setup {
    use_scratch
} -body {
    lintel::planned_cells
} -cleanup {
    use_real
} -result later

test planned-cells-missing {a missing signoff/pending fails with its name} -setup {
    use_scratch
    file rename [file join $scratch signoff pending] [file join $scratch signoff kept]
} -body {
    lintel::cell_list demo
} -cleanup {
    file rename [file join $scratch signoff kept] [file join $scratch signoff pending]
    use_real
} -returnCodes error -result {signoff/pending is missing, so the planned cells are not known}

test planned-cells-garbled {a plan:cell- row without a name and a reason fails with its line} -setup {
    use_scratch
    set saved [lintel::read_file [file join $scratch signoff pending]]
    lintel::write_file [file join $scratch signoff pending] "plan:cell-later\n"
} -body {
    lintel::planned_cells
} -cleanup {
    lintel::write_file [file join $scratch signoff pending] $saved
    use_real
} -returnCodes error -result {signoff/pending line 1 is a plan:cell- row without a cell name and a reason: plan:cell-later}

# Cell names on the real project. Every step that would run a tool is replaced by one
# that records its cells, so nothing is built or simulated.
proc record_calls {args} {
    set ::recorded {}
    set ::tool_runs 0
    rename lintel::run_tool saved_run_tool
    proc lintel::run_tool {args} {
        incr ::tool_runs
        error "run_tool is stubbed"
    }
    foreach name $args {
        rename lintel::$name saved_$name
        proc lintel::$name {args} [format {
            lappend ::recorded %1$s $args
            if {"%1$s" ne "build_cell"} {
                error "%1$s is stubbed"
            }
        } $name]
    }
}

proc restore_calls {args} {
    rename lintel::run_tool {}
    rename saved_run_tool lintel::run_tool
    foreach name $args {
        rename lintel::$name {}
        rename saved_$name lintel::$name
    }
}

test cell-names-typo {a name that is neither drawn nor planned stops every cell command before any run} -setup {
    record_calls build_cell ensure_built ensure_rates ensure_characterised
} -body {
    set messages {}
    foreach command {
        {lintel::fmax -cells tspc_div2x1 -corners tt}
        {lintel::fmin -cells {tspc_div2_x1 tspc_div2x1} -corners tt}
        {lintel::slews -cells tspc_div2x1 -corners tt}
        {lintel::char -cells tspc_div2x1 -corners tt}
        {lintel::build tspc_div2_x1 tspc_div2x1}
    } {
        catch $command message
        lappend messages [string match "unknown cell tspc_div2x1 (drawn: *tspc_div2_x1*; planned: *tspcso_div2_x1*)" $message]
    }
    list $messages $::tool_runs $::recorded
} -cleanup {
    restore_calls build_cell ensure_built ensure_rates ensure_characterised
} -result {{1 1 1 1 1} 0 {}}

test cell-names-planned-fmax {a planned name prints its line while a drawn cell in the same call goes on} -setup {
    record_calls ensure_rates
} -body {
    catch {lintel::fmax -cells {tspcso_div2_x1 tspc_div2_x1} -corners tt}
    set ::recorded
} -cleanup {
    restore_calls ensure_rates
} -output "tspcso_div2_x1 is planned but not drawn yet (no cells/tspcso_div2_x1/tspcso_div2_x1.sch and tspcso_div2_x1.tcl), so it is left out\n" \
    -result {ensure_rates {{tspc_div2_x1 sg13g2_dfrbp_1} tt fmax}}

test cell-names-planned-char {char leaves a planned cell out and runs the drawn one once} -setup {
    record_calls ensure_built
} -body {
    catch {lintel::char -cells {tspc_div2_x1 tspcso_div2_x1 tspc_div2_x1} -corners tt}
    set ::recorded
} -cleanup {
    restore_calls ensure_built
} -match glob -output "tspcso_div2_x1 is planned but not drawn yet*" -result {ensure_built tspc_div2_x1}

test cell-names-build-twice {a name given twice is built once, and all gives the drawn cells} -setup {
    record_calls build_cell
} -body {
    lintel::build tspc_div2_x1 tspc_div2_x1
    set once $::recorded
    set ::recorded {}
    lintel::build all
    list $once [lmap {name values} $::recorded {lindex $values 0}] [lintel::cells]
} -cleanup {
    restore_calls build_cell
} -match glob -result {{build_cell {tspc_div2_x1 *}} {c2mos_div2_x1 tgms_div2_x1 tspc_div23_x1 tspc_div2_x1} {c2mos_div2_x1 tgms_div2_x1 tspc_div23_x1 tspc_div2_x1}}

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
