package require tcltest 2.5
namespace import ::tcltest::*

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require lintel

set cases [file join [file dirname [file normalize [info script]]] cases]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] lintel-views-test-[pid]]
file delete -force $scratch
file mkdir [file join $scratch cells demo] [file join $scratch build char] [file join $scratch build lef]
foreach file {demo/demo.sch demo/demo.tcl} {
    close [open [file join $scratch cells $file] w]
}
lintel::write_file [file join $scratch build lef demo.lef] "MACRO demo\n  SIZE 5.760 BY 3.780 ;\nEND demo\n"
set real_root $lintel::root
file copy [file join $real_root signoff] [file join $scratch signoff]

proc use_scratch {} {
    set lintel::root $::scratch
    file copy -force [file join $::cases demo-tt.dict] [file join $::scratch build char demo-tt.dict]
}

proc use_real {} {
    set lintel::root $::real_root
}

proc written {} {
    lintel::read_file [file join $::scratch build lib lintel_tt_1p20V_25C.lib]
}

test liberty-rise-fall {cell_rise holds the Q rise delays and cell_fall the Q fall, in ns} -setup {
    use_scratch
    lintel::liberty tt demo
} -body {
    list [dict get [lintel::liberty_table [written] demo Q cell_rise] values] \
        [dict get [lintel::liberty_table [written] demo Q cell_fall] values]
} -cleanup {
    use_real
} -result {{{0.1 0.3} {0.15 0.35}} {{0.12 0.32} {0.17 0.37}}}

test liberty-pulse {the high pulse is the rise constraint and the low pulse the fall} -setup {
    use_scratch
    lintel::liberty tt demo
} -body {
    list [dict get [lintel::liberty_table [written] demo CLK rise_constraint] values] \
        [dict get [lintel::liberty_table [written] demo CLK fall_constraint] values]
} -cleanup {
    use_real
} -result {{{0.09 0.19}} {{0.03 0.09}}}

test liberty-units {area, capacitance, leakage and max_transition in the library's units} -setup {
    use_scratch
    lintel::liberty tt demo
} -body {
    set text [written]
    foreach key {area capacitance rise_capacitance cell_leakage_power max_transition} {
        regexp "\\m$key : (\[^;\]*);" $text -> value
        lappend result $value
    }
    set result
} -cleanup {
    use_real
} -result {21.7728 0.0045 0.004 1.825e+06 0.2}

test liberty-energy {Q's rise and fall energies and CLK's fall energy in pJ} -setup {
    use_scratch
    lintel::liberty tt demo
} -body {
    list [lindex [dict get [lintel::liberty_table [written] demo Q rise_power] values] 0 0] \
        [lindex [dict get [lintel::liberty_table [written] demo Q fall_power] values] 0 0] \
        [dict get [lintel::liberty_table [written] demo CLK fall_power] values]
} -cleanup {
    use_real
} -result {0.006 0.012 {{0.008 0.0075}}}

test liberty-missing-char {a cell with no characterisation is an error naming the file} -setup {
    use_scratch
    file delete [file join $scratch build char demo-tt.dict]
} -body {
    lintel::liberty tt demo
} -cleanup {
    use_real
} -returnCodes error -match glob -result {build/char/demo-tt.dict is missing*}

test liberty-garbled-char {a characterisation that is no dict is an error} -setup {
    use_scratch
    lintel::write_file [file join $scratch build char demo-tt.dict] "cell demo corner \{tt\n"
} -body {
    lintel::liberty tt demo
} -cleanup {
    use_real
} -returnCodes error -result {build/char/demo-tt.dict does not hold a characterisation}

test liberty-unknown-corner {a corner the specification lacks is refused} -setup {
    use_scratch
} -body {
    lintel::liberty nokit demo
} -cleanup {
    use_real
} -returnCodes error -result {unknown corner nokit (known corners: tt, ss)}

test table-garbled {a table entry that is not a number is an error} -body {
    lintel::liberty_table "cell (demo) \{\n pin (Q) \{\n cell_rise (t) \{\n values (\"0.1, x\");\n \}\n" demo Q cell_rise
} -returnCodes error -result {cell_rise of demo/Q holds "x", not a number}

test table-missing {a table the cell lacks is an error} -body {
    lintel::liberty_table "cell (demo) \{\n pin (Q) \{\n \}\n" demo Q cell_fall
} -returnCodes error -result {pin Q of cell demo has no cell_fall table}

test lookup-grid-and-between {lookup returns grid values and interpolates between them} -body {
    set table {index_1 {{1 3}} index_2 {{10 20}} values {{1.0 2.0} {3.0 4.0}}}
    list [lintel::liberty_lookup $table 1 10] [lintel::liberty_lookup $table 3 20] [lintel::liberty_lookup $table 2 15]
} -result {1.0 4.0 2.5}

test lookup-second-segment {lookup past the first segment of a three-point axis} -body {
    set table {index_1 {{1 2 4}} values {{1.0 2.0 6.0}}}
    list [lintel::liberty_lookup $table 3] [lintel::liberty_lookup $table 1.5]
} -result {4.0 1.5}

test lookup-clamps {lookup outside the axes takes the nearest edge, below and above} -body {
    set table {index_1 {{1 3}} values {{1.0 3.0}}}
    list [lintel::liberty_lookup $table 0] [lintel::liberty_lookup $table 9]
} -result {1.0 3.0}

test verilog-delays {the specify delays are the tt table's rise then fall at the second slew and load} -setup {
    use_scratch
    lintel::liberty tt demo
    lintel::verilog demo
} -body {
    set text [lintel::read_file [file join $scratch build verilog demo.v]]
    list [string match {// Generated by lintel::verilog*} $text] \
        [regexp -inline {\(posedge CLK => \(Q : 1'bx\)\) = \([^)]*\);} $text]
} -cleanup {
    use_real
} -result {1 {{(posedge CLK => (Q : 1'bx)) = (0.3500, 0.3700);}}}

test verilog-missing-liberty {the Verilog writer needs the tt Liberty} -setup {
    use_scratch
    file delete -force [file join $scratch build lib]
} -body {
    lintel::verilog demo
} -cleanup {
    use_real
} -returnCodes error -match glob -result {build/lib/lintel_tt_1p20V_25C.lib is missing*}

proc stub_char {} {
    rename lintel::char saved_char
    rename lintel::ensure_built saved_built
    proc lintel::char {args} {
        lappend ::chars $args
    }
    proc lintel::ensure_built {names} {}
    set ::chars {}
    file mkdir [file join $::scratch bench] [file join $::scratch spec] [file join $::scratch build extracted]
    foreach file {bench/arc.sp spec/char.tcl build/extracted/demo.spice} {
        lintel::write_file [file join $::scratch $file] "\n"
        file mtime [file join $::scratch $file] 1000000000
    }
    foreach file [glob -directory [file join $::scratch signoff] *.toml] {
        file mtime $file 1000000000
    }
    foreach corner {tt ss} {
        file copy -force [file join $::cases demo-tt.dict] [file join $::scratch build char demo-$corner.dict]
        file mtime [file join $::scratch build char demo-$corner.dict] 1000000100
    }
}

proc unstub_char {} {
    rename lintel::char {}
    rename lintel::ensure_built {}
    rename saved_char lintel::char
    rename saved_built lintel::ensure_built
}

test views-fresh-results {results newer than every source are not characterised again} -setup {
    use_scratch
    stub_char
} -body {
    lintel::ensure_characterised demo {tt ss}
    set ::chars
} -cleanup {
    unstub_char
    use_real
} -result {}

test views-stale-bench {a bench newer than the results characterises the cell again at every corner asked for} -setup {
    use_scratch
    stub_char
    file mtime [file join $scratch bench arc.sp] 1000000200
} -body {
    lintel::ensure_characterised demo {tt ss}
    set ::chars
} -cleanup {
    unstub_char
    use_real
} -result {{-cells demo -corners {tt ss}}}

test views-stale-config {a sign-off configuration newer than the results characterises the cell again} -setup {
    use_scratch
    stub_char
    file mtime [file join $scratch signoff lintel.limits.toml] 1000000200
} -body {
    lintel::ensure_characterised demo {tt ss}
    set ::chars
} -cleanup {
    unstub_char
    use_real
} -result {{-cells demo -corners {tt ss}}}

test views-missing-corner {a corner with no results characterises the cell} -setup {
    use_scratch
    stub_char
    file delete [file join $scratch build char demo-ss.dict]
} -body {
    lintel::ensure_characterised demo {tt ss}
    set ::chars
} -cleanup {
    unstub_char
    use_real
} -result {{-cells demo -corners {tt ss}}}

test views-needs-tt {views without tt is refused, because the Verilog delays come from tt} -body {
    lintel::views -corners ss
} -returnCodes error -result {the Verilog delays come from tt, so -corners must include tt}

file delete -force $scratch
cleanupTests
