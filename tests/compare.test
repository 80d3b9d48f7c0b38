package require tcltest 2.5
namespace import ::tcltest::*

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require lintel

set cases [file join [file dirname [file normalize [info script]]] cases]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] lintel-compare-test-[pid]]
file delete -force $scratch
file mkdir $scratch
set old [file join $cases liberty_old.lib]
set delays {demo_tt/demo/Q/timing(CLK,rising_edge)}
set pulses {demo_tt/demo/CLK/timing(CLK,min_pulse_width)}

# A copy of liberty_old.lib with each from replaced by to. Each from must occur exactly
# once, so a test never compares two equal files by mistake.
proc variant {name args} {
    set text [lintel::read_file $::old]
    foreach {from to} $args {
        if {[regexp -all ***=$from $text] != 1} {
            error "\"$from\" does not occur exactly once in liberty_old.lib"
        }
        set text [string map [list $from $to] $text]
    }
    set path [file join $::scratch $name.lib]
    lintel::write_file $path $text
    return $path
}

proc outside_keys {result} {
    set keys {}
    foreach entry [dict get $result outside] {
        lappend keys [dict get $entry key]
    }
    return $keys
}

# A value of liberty_old.lib changed to new, compared with the original
proc changed {from to {pulse_step ""}} {
    outside_keys [lintel::compare_liberty $::old [variant changed $from $to] $pulse_step]
}

proc round6 {value} {
    format %.6g $value
}

# A folder of fmax results, one per cell and corner given as {cell corner fmax fail}
proc fmax_folder {name args} {
    set folder [file join $::scratch $name]
    file delete -force $folder
    file mkdir $folder
    foreach search $args {
        lassign $search cell corner fmax fail
        lintel::write_file [file join $folder $cell-$corner-fmax.dict] [dict create cell $cell corner $corner \
            search [dict create status found fmax $fmax fail $fail driver_limited 0] fmax $fmax]\n
    }
    return $folder
}

proc verdicts {result} {
    set lines {}
    dict for {cell corners} $result {
        dict for {corner pair} $corners {
            lappend lines [list $cell $corner [dict get $pair verdict] [format %.4g [dict get $pair band]]]
        }
    }
    return $lines
}

# reading values

test values-keys {each value is keyed by its place, tables by row and column} -body {
    set values [lintel::liberty_values $old]
    set result {}
    foreach key [list demo_tt/capacitive_load_unit demo_tt/lu_table_template(demo_delay)/index_2\[1\] \
            demo_tt/demo/area demo_tt/demo/leakage_power(CLK&Q)/value demo_tt/demo/CLK/capacitance \
            $pulses/fall_constraint\[0,1\] $delays/cell_rise\[1,0\] $delays/cell_rise/template \
            demo_tt/spare/Q/internal_power(CLK)/fall_power\[1,1\] demo_tt/demo/CLK/internal_power()/rise_power\[0,1\]] {
        lappend result [dict get $values $key]
    }
    set result
} -result {{1, pf} 0.1 21.7728 296.421 0.00315981 0.212359 0.262854 demo_delay 0.0211936 0}

test values-order {the pairs come in file order} -body {
    lrange [lintel::liberty_values $old] 0 7
} -result {demo_tt/delay_model table_lookup demo_tt/time_unit 1ns demo_tt/leakage_power_unit 1pW demo_tt/capacitive_load_unit {1, pf}}

test values-count {one pair per value: 45 in the units and templates, 97 in each cell} -body {
    expr {[llength [lintel::liberty_values $old]] / 2}
} -result 239

test values-real-library {the Liberty the writer made for the three cells reads} -body {
    set values [lintel::liberty_values [file join $lintel::root lib lintel_tt_1p20V_25C.lib]]
    dict get $values lintel_tt_1p20V_25C/tspc_div2_x1/Q/timing(CLK,rising_edge)/cell_rise\[4,4\]
} -match regexp -result {^[0-9.]+$}

test values-two-timing-groups {two timing groups of one pin are told apart by timing_type} -setup {
    lintel::write_file [file join $scratch two.lib] [join {
        "library (two) \{"
        "  cell (c) \{"
        "    pin (Q) \{"
        "      timing () \{"
        "        related_pin : \"CLK\";"
        "        timing_type : rising_edge;"
        "        cell_rise (t) \{"
        "          values (\"0.1, 0.2\");"
        "        \}"
        "      \}"
        "      timing () \{"
        "        related_pin : \"CLK\";"
        "        timing_type : falling_edge;"
        "        cell_rise (t) \{"
        "          values (\"0.3, 0.4\");"
        "        \}"
        "      \}"
        "    \}"
        "  \}"
        "\}"
    } \n]\n
} -body {
    set values [lintel::liberty_values [file join $scratch two.lib]]
    list [dict get $values two/c/Q/timing(CLK,rising_edge)/cell_rise\[0,1\]] \
        [dict get $values two/c/Q/timing(CLK,falling_edge)/cell_rise\[0,1\]]
} -result {0.2 0.4}

test values-twice {two groups that give one key are an error} -setup {
    set text [lintel::read_file [file join $scratch two.lib]]
    lintel::write_file [file join $scratch twice.lib] [string map {falling_edge rising_edge} $text]
} -body {
    lintel::liberty_values [file join $scratch twice.lib]
} -returnCodes error -result "$scratch/twice.lib: two/c/Q/timing(CLK,rising_edge)/related_pin is written twice, at line 5 and line 12"

test values-missing {a missing file is an error} -body {
    lintel::liberty_values [file join $scratch none.lib]
} -returnCodes error -result "$scratch/none.lib is missing"

test values-garbled-line {a line that does not parse is an error naming the file and line} -body {
    lintel::liberty_values [variant garbled "    area : 21.7728;" "    area 21.7728"]
} -returnCodes error -result "$scratch/garbled.lib line 55 does not parse: area 21.7728"

test values-garbled-number {a table entry that is not a number is an error naming the line} -body {
    lintel::liberty_values [variant garbled {"0.172086, 0.41254"} {"0.172086, 0.4x254"}]
} -returnCodes error -result "$scratch/garbled.lib line 111: \"0.4x254\" is not a number"

test values-nan {NaN is no number} -body {
    lintel::liberty_values [variant garbled {"0.128536, 0.218366"} {"NaN, 0.218366"}]
} -returnCodes error -result "$scratch/garbled.lib line 81: \"NaN\" is not a number"

test values-row-without-comma {a values row without its comma before the next row is an error} -body {
    lintel::liberty_values [variant garbled "\"0.172086, 0.41254\", \\" "\"0.172086, 0.41254\" \\"]
} -returnCodes error -result "$scratch/garbled.lib line 112: a row after the last row of values (no comma before it)"

test values-short-row {a table with rows of unequal length is an error} -body {
    lintel::liberty_values [variant garbled {"0.172086, 0.41254"} {"0.172086"}]
} -returnCodes error -match glob -result "$scratch/garbled.lib line 110: the rows of */cell_rise hold 1 and 2 values"

test values-unclosed {a file that ends inside a group is an error} -body {
    lintel::liberty_values [variant garbled "  \}\n\}\n" "  \}\n"]
} -returnCodes error -result "$scratch/garbled.lib ends inside library (demo_tt) of line 2"

test values-empty {an empty file holds no library} -setup {
    lintel::write_file [file join $scratch empty.lib] ""
} -body {
    lintel::liberty_values [file join $scratch empty.lib]
} -returnCodes error -result "$scratch/empty.lib holds no library group"

# bands

test compare-identical {a file compared with itself has no value outside, and counts by cell and kind} -body {
    set result [lintel::compare_liberty $old $old]
    set counts {}
    dict for {kind summary} [dict get $result cells demo] {
        lappend counts $kind [dict get $summary count] [dict get $summary outside]
    }
    list [llength [dict get $result outside]] $counts
} -result {0 {exact 62 0 capacitance 3 0 pulse 4 0 energy 12 0 delay 8 0 transition 8 0}}

test compare-delay-percent {a delay 0.999 % off passes, 1.001 % off does not, up and down} -body {
    list [changed 0.41254 0.41666] [changed 0.41254 0.41667] [changed 0.41254 0.40842] [changed 0.41254 0.40841]
} -result [list {} [list $delays/cell_rise\[0,1\]] {} [list $delays/cell_rise\[0,1\]]]

test compare-delay-floor {a small transition 0.4999 ps off passes, 0.5 ps exactly too, 0.5001 ps does not} -body {
    list [changed 0.0280802 0.0285801] [changed 0.0280802 0.0285802] [changed 0.0280802 0.0285803] \
        [changed 0.0280802 0.0275803] [changed 0.0280802 0.0275801]
} -result [list {} {} [list $delays/rise_transition\[0,0\]] {} [list $delays/rise_transition\[0,0\]]]

test compare-energy {an energy 1.995 % off passes, 2.004 % off does not} -body {
    list [changed 0.0219461 0.022384] [changed 0.0219461 0.022386] [changed 0.0219461 0.0215062]
} -result [list {} [list demo_tt/demo/Q/internal_power(CLK)/rise_power\[0,0\]] \
    [list demo_tt/demo/Q/internal_power(CLK)/rise_power\[0,0\]]]

test compare-energy-zero {an energy of 0 must stay 0} -body {
    changed "demo_clock_energy) \{\n          index_1 (\"0.0102516, 0.256289\");\n          values (\"0, 0\");" \
        "demo_clock_energy) \{\n          index_1 (\"0.0102516, 0.256289\");\n          values (\"0, 1e-06\");"
} -result [list demo_tt/demo/CLK/internal_power()/rise_power\[0,1\]]

test compare-capacitance {a capacitance 1.997 % off passes, 2.003 % off does not} -body {
    list [changed 0.00315981 0.0032229] [changed 0.00315981 0.0032231] [changed 0.00315981 0.0030965]
} -result {{} demo_tt/demo/CLK/capacitance demo_tt/demo/CLK/capacitance}

test compare-pulse-default {the pulse band is the last bisection of the pulse search, from spec/char.tcl} -body {
    set step [dict get [lintel::compare_liberty $old $old] pulse_step]
    set expected [expr {double([lintel::setting pulse_factor]) ** (1.0 / 2 ** [lintel::setting pulse_bisections])}]
    list [expr {$step == $expected}] [expr {$step > 1}]
} -result {1 1}

test compare-pulse {a pulse width just inside one bisection step passes and just past does not, up and down} -body {
    set step [lintel::pulse_step]
    list [changed 0.128536 [round6 [expr {0.128536 * $step * 0.9998}]]] \
        [changed 0.128536 [round6 [expr {0.128536 * $step * 1.0002}]]] \
        [changed 0.128536 [round6 [expr {0.128536 / $step * 1.0002}]]] \
        [changed 0.128536 [round6 [expr {0.128536 / $step * 0.9998}]]]
} -result [list {} [list $pulses/rise_constraint\[0,0\]] {} [list $pulses/rise_constraint\[0,0\]]]

test compare-pulse-one-step-printed {widths exactly one bisection step apart, each printed to 6 digits, are inside} -body {
    # as 0.0336949 and 0.0332282 ns, the tspc_div2_x1 tt low pulse of the step-limit comparison
    set step [lintel::pulse_step]
    list [changed 0.128536 [round6 [expr {0.128536 / $step}]]] [changed 0.128536 [round6 [expr {0.128536 * $step}]]] \
        [changed 0.128536 [round6 [expr {0.128536 / $step * 0.99997}]]] \
        [changed 0.128536 [round6 [expr {0.128536 * $step * 1.00003}]]]
} -result [list {} {} [list $pulses/rise_constraint\[0,0\]] [list $pulses/rise_constraint\[0,0\]]]

test compare-pulse-given {a pulse step given replaces the default} -body {
    list [changed 0.128536 0.1298 1.01] [changed 0.128536 0.1299 1.01]
} -result [list {} [list $pulses/rise_constraint\[0,0\]]]

test compare-pulse-step-garbled {a pulse step that is no ratio of 1 or more is refused} -body {
    list [catch {lintel::compare_liberty $old $old abc} message] $message \
        [catch {lintel::compare_liberty $old $old 0.99} message] $message
} -result {1 {pulse_step abc is not a ratio of 1 or more} 1 {pulse_step 0.99 is not a ratio of 1 or more}}

test compare-leakage {a leakage value that changes at all is outside} -body {
    set result [lintel::compare_liberty $old [variant changed 384.991 384.992]]
    list [outside_keys $result] [dict get [lindex [dict get $result outside] 0] kind]
} -result {demo_tt/demo/leakage_power(!CLK&!Q)/value exact}

test compare-index {an index value that changes at all is outside, under the library} -body {
    set result [lintel::compare_liberty $old [variant changed \
        "constrained_pin_transition;\n    index_1 (\"0.0102516, 0.256289\");\n  \}\n  lu_table_template (spare_delay)" \
        "constrained_pin_transition;\n    index_1 (\"0.0102516, 0.25629\");\n  \}\n  lu_table_template (spare_delay)"]]
    list [outside_keys $result] [dict get $result cells library exact outside]
} -result [list [list demo_tt/lu_table_template(demo_pulse)/index_1\[1\]] 1]

test compare-string {a string that changes is outside} -body {
    changed "function : \"IQ\";\n      max_capacitance : 0.1;\n      timing () \{\n        related_pin : \"CLK\";\n        timing_type : rising_edge;\n        timing_sense : non_unate;\n        cell_rise (demo_delay)" \
        "function : \"IQN\";\n      max_capacitance : 0.1;\n      timing () \{\n        related_pin : \"CLK\";\n        timing_type : rising_edge;\n        timing_sense : non_unate;\n        cell_rise (demo_delay)"
} -result {demo_tt/demo/Q/function}

# worst

proc worst {result cell kind field} {
    set worst [dict get $result cells $cell $kind $field]
    list [dict get $worst key] [format %.3g [dict get $worst deviation]]
}

test compare-worst-later {the larger relative deviation is the worst when it comes second} -body {
    set result [lintel::compare_liberty $old [variant changed 0.172086 0.172946 0.503342 0.507369]]
    list [worst $result demo delay relative] [worst $result demo delay absolute] [worst $result spare delay relative]
} -result [list [list $delays/cell_rise\[1,1\] 0.008] [list $delays/cell_rise\[1,1\] 0.00403] \
    [list demo_tt/spare/Q/timing(CLK,rising_edge)/cell_rise\[0,0\] 0]]

test compare-worst-first {the larger relative deviation is the worst when it comes first} -body {
    set result [lintel::compare_liberty $old [variant changed 0.172086 0.173463 0.503342 0.505859]]
    list [worst $result demo delay relative] [worst $result demo delay absolute]
} -result [list [list $delays/cell_rise\[0,0\] 0.008] [list $delays/cell_rise\[1,1\] 0.00252]]

test compare-worst-pulse {the worst pulse width is the larger ratio, whichever way it goes} -body {
    set up [lintel::compare_liberty $old [variant changed 0.128536 0.129 0.218366 0.216]]
    set down [lintel::compare_liberty $old [variant changed 0.128536 0.127 0.218366 0.219]]
    list [lindex [worst $up demo pulse relative] 0] [lindex [worst $down demo pulse relative] 0]
} -result [list $pulses/rise_constraint\[0,1\] $pulses/rise_constraint\[0,0\]]

# keys and files

test compare-missing-key {a key the new file lacks is an error naming it} -body {
    lintel::compare_liberty $old [variant lacking "    area : 21.7728;\n" ""]
} -returnCodes error -result "$scratch/lacking.lib lacks demo_tt/demo/area, which $cases/liberty_old.lib holds"

test compare-extra-key {a key only one file holds is an error naming it, in both orders} -setup {
    set extra [variant extra "    area : 21.7728;\n" "    area : 21.7728;\n    dont_use : true;\n"]
} -body {
    list [catch {lintel::compare_liberty $old $extra} message] $message \
        [catch {lintel::compare_liberty $extra $old} message] $message
} -result [list 1 "$scratch/extra.lib holds demo_tt/demo/dont_use, which $cases/liberty_old.lib lacks" \
    1 "$cases/liberty_old.lib lacks demo_tt/demo/dont_use, which $scratch/extra.lib holds"]

test compare-missing-file {a missing file is an error, old or new} -body {
    list [catch {lintel::compare_liberty $old [file join $scratch none.lib]} message] $message \
        [catch {lintel::compare_liberty [file join $scratch none.lib] $old} message] $message
} -result [list 1 "$scratch/none.lib is missing" 1 "$scratch/none.lib is missing"]

test compare-garbled {a garbled line in the new file is an error} -body {
    lintel::compare_liberty $old [variant garbled "    area : 21.7728;" "    area : 21.7728"]
} -returnCodes error -result "$scratch/garbled.lib line 55 does not parse: area : 21.7728"

test compare-not-a-number {a capacitance that is no number is an error} -body {
    lintel::compare_liberty $old [variant garbled "capacitance : 0.00315981;" "capacitance : big;"]
} -returnCodes error -result "$scratch/garbled.lib: demo_tt/demo/CLK/capacitance is \"big\", not a number"

# fmax

test fmax-cases {both cells of the cases lie within one step} -body {
    verdicts [lintel::compare_fmax [file join $cases fmax_old] [file join $cases fmax_new]]
} -result {{demo tt inside 0.1} {spare tt inside 0.05}}

test fmax-values {the old and new fmax are returned beside the band} -body {
    set pair [dict get [lintel::compare_fmax [file join $cases fmax_old] [file join $cases fmax_new]] demo tt]
    list [dict get $pair old] [dict get $pair new]
} -result {5.0 5.09}

test fmax-step {a move just inside one step passes and just past does not, in both orders} -setup {
    set base [fmax_folder base {demo tt 5.0 5.1}]
    set inside [fmax_folder inside {demo tt 5.099 5.12}]
    set past [fmax_folder past {demo tt 5.101 5.12}]
} -body {
    list [verdicts [lintel::compare_fmax $base $inside]] [verdicts [lintel::compare_fmax $inside $base]] \
        [verdicts [lintel::compare_fmax $base $past]] [verdicts [lintel::compare_fmax $past $base]]
} -result {{{demo tt inside 0.1}} {{demo tt inside 0.1}} {{demo tt outside 0.1}} {{demo tt outside 0.1}}}

test fmax-larger-step {the band is the larger of the two steps, whichever search has it} -setup {
    set fine [fmax_folder fine {demo tt 5.0 5.02}]
    set coarse [fmax_folder coarse {demo tt 5.09 5.2}]
} -body {
    list [verdicts [lintel::compare_fmax $fine $coarse]] [verdicts [lintel::compare_fmax $coarse $fine]]
} -result {{{demo tt inside 0.11}} {{demo tt inside 0.11}}}

test fmax-missing-file {a result in one folder only is an error, in both orders} -setup {
    set one [fmax_folder one {demo tt 5.0 5.1}]
    set two [fmax_folder two {demo tt 5.0 5.1} {demo ss 3.0 3.1}]
} -body {
    list [catch {lintel::compare_fmax $two $one} message] $message [catch {lintel::compare_fmax $one $two} message] $message
} -result [list 1 "$scratch/one lacks demo-ss-fmax.dict, which $scratch/two holds" \
    1 "$scratch/one lacks demo-ss-fmax.dict, which $scratch/two holds"]

test fmax-undecided {a search that found no fmax is an error, old or new} -setup {
    set found [fmax_folder found {demo tt 5.0 5.1}]
    set limit [fmax_folder limit]
    lintel::write_file [file join $limit demo-tt-fmax.dict] "cell demo corner tt search {status limit bound 9.0 tried {} reason {divides at every step up to 9 GHz}}\n"
} -body {
    list [catch {lintel::compare_fmax $found $limit} message] $message [catch {lintel::compare_fmax $limit $found} message] $message
} -result [list 1 "$scratch/limit/demo-tt-fmax.dict: the search ended with status limit (divides at every step up to 9 GHz), so its fmax is undecided" \
    1 "$scratch/limit/demo-tt-fmax.dict: the search ended with status limit (divides at every step up to 9 GHz), so its fmax is undecided"]

test fmax-garbled {a file that holds no rate search is an error} -setup {
    set found [fmax_folder found {demo tt 5.0 5.1}]
    set garbled [fmax_folder garbled]
    lintel::write_file [file join $garbled demo-tt-fmax.dict] "cell demo corner \{tt\n"
} -body {
    lintel::compare_fmax $found $garbled
} -returnCodes error -result "$scratch/garbled/demo-tt-fmax.dict does not hold a rate search"

test fmax-fail-below {a search whose fail is not above its fmax is an error} -setup {
    set found [fmax_folder found {demo tt 5.0 5.1}]
    set reversed [fmax_folder reversed {demo tt 5.1 5.0}]
} -body {
    lintel::compare_fmax $found $reversed
} -returnCodes error -result "$scratch/reversed/demo-tt-fmax.dict: the search's fail 5.0 GHz is not above its fmax 5.1 GHz"

test fmax-empty {a folder without results is an error, and so is a missing folder} -setup {
    set found [fmax_folder found {demo tt 5.0 5.1}]
    set empty [fmax_folder empty]
} -body {
    list [catch {lintel::compare_fmax $found $empty} message] $message \
        [catch {lintel::compare_fmax [file join $scratch nowhere] $found} message] $message
} -result [list 1 "$scratch/empty holds no CELL-CORNER-fmax.dict" 1 "$scratch/nowhere is missing"]

# report

test report-outside {the report counts the values outside and returns normally} -setup {
    set new [variant report 0.41254 0.41667 384.991 384.992]
    set base [fmax_folder base {demo tt 5.0 5.1}]
    set past [fmax_folder past {demo tt 5.101 5.12}]
} -body {
    dict get [lintel::compare -liberty [list $old $new $old $old] -fmax [list $base $past]] outside
} -output {*  demo             delay              8        1  1 % or 0.5 ps  1.001 % at *
*    demo_tt/demo/leakage_power(!CLK&!Q)/value (exact, identical): 384.991 to 384.992, 0.0002597 %
*  demo             tt              5      5.101        0.1  outside
3 values outside their band
} -match glob -result 3

test report-none {a report with nothing outside ends with 0} -body {
    lintel::compare -fmax [list [file join $cases fmax_old] [file join $cases fmax_new]]
} -output {*0 values outside their band
} -match glob -result {liberty {} fmax *}

test report-errors {a report on a missing file or an undecided search is an error} -setup {
    set found [fmax_folder found {demo tt 5.0 5.1}]
    set limit [fmax_folder limit]
    lintel::write_file [file join $limit demo-tt-fmax.dict] "cell demo corner tt search {status failed reason {does not divide}}\n"
} -body {
    list [catch {lintel::compare -liberty [list $old [file join $scratch none.lib]]} message] $message \
        [catch {lintel::compare -fmax [list $found $limit]} message] $message
} -result [list 1 "$scratch/none.lib is missing" \
    1 "$scratch/limit/demo-tt-fmax.dict: the search ended with status failed (does not divide), so its fmax is undecided"]

test report-options {the report needs something to compare, in pairs} -body {
    list [catch {lintel::compare} message] $message [catch {lintel::compare -liberty $old} message] $message \
        [catch {lintel::compare -fmax $scratch} message] $message
} -result [list 1 {nothing to compare: give -liberty {OLD NEW ...}, -fmax {OLD NEW} or both} \
    1 "-liberty takes pairs of an old and a new file: $old" 1 "-fmax takes an old and a new folder: $scratch"]

test report-tool {tools/lintel prints the report and exits 0 with values outside, 1 on an error} -setup {
    set new [variant report 0.41254 0.41667]
    set saved [expr {[info exists env(TCLLIBPATH)] ? $env(TCLLIBPATH) : ""}]
    set env(TCLLIBPATH) [file join $lintel::root tcl]
} -body {
    set tool [file join $lintel::root tools lintel]
    set text [exec [info nameofexecutable] $tool [list lintel::compare -liberty [list $old $new]]]
    set failed [catch {exec [info nameofexecutable] $tool [list lintel::compare -liberty [list $old [file join $scratch none.lib]]]} message]
    list [lindex [split $text \n] end] $failed $message
} -cleanup {
    set env(TCLLIBPATH) $saved
} -result [list {1 values outside their band} 1 "lintel: $scratch/none.lib is missing"]

file delete -force $scratch
cleanupTests
