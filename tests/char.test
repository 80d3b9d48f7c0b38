package require tcltest 2.5
namespace import ::tcltest::*

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require lintel

set cases [file join [file dirname [file normalize [info script]]] cases]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] lintel-char-test-[pid]]
file delete -force $scratch
file mkdir $scratch
set real_root $lintel::root
file copy [file join $real_root signoff] [file join $scratch signoff]
set real_path $env(PATH)

# A stand-in for ngspice that prints its deck and exits with the status in the file
# status, if there is one, so each case chooses what the pool sees.
file mkdir [file join $scratch bin]
lintel::write_file [file join $scratch bin ngspice] \
    "#!/bin/sh\ncat \"\$2\"\nif \[ -f status \]; then exit \$(cat status); fi\nexit 0\n"
file attributes [file join $scratch bin ngspice] -permissions 0755

proc run_folder {name log {status ""}} {
    set folder [file join $::scratch build runs $name]
    file delete -force $folder
    file mkdir $folder
    file copy [file join $::cases $log] [file join $folder deck.sp]
    if {$status ne ""} {
        lintel::write_file [file join $folder status] $status\n
    }
    return build/runs/$name
}

proc use_fake {} {
    set lintel::root $::scratch
    set ::env(PATH) [file join $::scratch bin]:$::real_path
}

proc use_real {} {
    set lintel::root $::real_root
    set ::env(PATH) $::real_path
    set lintel::slots 0
}

# Counts the calls of a search's predicate and answers by a threshold.
proc below {limit value} {
    incr ::calls
    return [expr {$value < $limit}]
}

proc above {limit value} {
    incr ::calls
    return [expr {$value >= $limit}]
}

# table reader

test reader-good {figures come from the figure lines, and the end mark is not one} -setup {
    use_fake
    set folder [run_folder good log_good.log]
    file copy [file join $cases log_good.log] [file join $scratch $folder ngspice.log]
} -body {
    lintel::read_figures $folder {delay_rise delay_fall}
} -cleanup {
    use_real
} -result {delay_rise 9.06324E-11 delay_fall 1.30044E-10 slew_rise 2.52578E-11}

foreach {name log message} {
    cut-short log_cut_short.log {*stops before the end mark (run cut short)}
    garbled log_garbled.log {*garbled figure line "figure slew_rise = 2.52578E-11ps"*}
    empty-value log_empty_value.log {*garbled figure line "figure slew_rise ="*}
    not-a-number log_nan.log {*garbled figure line "figure slew_rise = nan"*}
    ngspice-error log_error.log {*ngspice reported an error: measure  slew_rise  trig(TRIG) : out of interval*}
} {
    test reader-$name "a log that is $name fails and names its run folder" -setup {
        use_fake
        set folder [run_folder $name $log]
        file copy [file join $cases $log] [file join $scratch $folder ngspice.log]
    } -body {
        lintel::read_figures $folder
    } -cleanup {
        use_real
    } -returnCodes error -match glob -result "build/runs/$name: $message"
}

test reader-missing-log {a run with no log fails} -setup {
    use_fake
    set folder [run_folder missing log_good.log]
} -body {
    lintel::read_figures $folder
} -cleanup {
    use_real
} -returnCodes error -result {build/runs/missing: ngspice wrote no log}

test reader-missing-figure {a figure that the caller expects and the log lacks fails} -setup {
    use_fake
    set folder [run_folder short log_good.log]
    file copy [file join $cases log_good.log] [file join $scratch $folder ngspice.log]
} -body {
    lintel::read_figures $folder {delay_rise energy_qrise}
} -cleanup {
    use_real
} -returnCodes error -result {build/runs/short: ngspice.log has no figure energy_qrise}

# job pool

test pool-exit-status {a run whose ngspice exits non-zero fails, even with good figures} -setup {
    use_fake
    set folder [run_folder status log_good.log 1]
} -body {
    lintel::simulate $folder deck
} -cleanup {
    use_real
} -returnCodes error -result {build/runs/status: ngspice exited with status 1 (see ngspice.log)}

test pool-parallel {jobs share two slots; one failure is raised after the others end} -setup {
    use_fake
    set lintel::slots 2
    array unset ::results
    set scripts {}
    foreach index {1 2 3 4} {
        run_folder job$index log_good.log
        lappend scripts [list lintel::keep ::results($index) lintel::simulate build/runs/job$index deck]
    }
    run_folder job5 log_cut_short.log
    lappend scripts [list lintel::keep ::results(5) lintel::simulate build/runs/job5 deck]
} -body {
    set caught [catch {lintel::parallel $scripts} message]
    list $caught $message [lsort [array names ::results]] [dict get $::results(4) delay_fall]
} -cleanup {
    use_real
} -result {1 {build/runs/job5: ngspice.log stops before the end mark (run cut short)} {1 2 3 4} 1.30044E-10}

test pool-stderr {a run whose command writes to standard error and exits 0 fails} -setup {
    set lintel::busy 1
    set ::outcome {}
    set channel [open |[list sh -c {echo noise >&2; exit 0}] r]
} -body {
    lintel::finished $channel build/runs/noisy [list set ::outcome]
    set ::outcome
} -cleanup {
    set lintel::busy 0
} -result {failed {build/runs/noisy: ngspice run failed: noise}}

test pool-no-ngspice {a missing ngspice fails the run rather than giving figures} -setup {
    use_fake
    set env(PATH) /nonexistent
    set folder [run_folder absent log_good.log]
} -body {
    lintel::simulate $folder deck
} -cleanup {
    use_real
} -returnCodes error -match glob -result {build/runs/absent: *}

# run folders

proc scratch_cell {} {
    file mkdir [file join $::scratch build extracted] [file join $::scratch bench]
    lintel::write_file [file join $::scratch build extracted demo.spice] \
        ".subckt demo CLK Q VDD VSS\nX0 Q qn VSS VSS sg13_lv_nmos w=0.5u l=0.13u\n.ends demo\n"
    lintel::write_file [file join $::scratch bench probe.sp] "title\n.end\n"
}

test run-folder-start {a port of the cell is a bench net, and any other net is inside Xdut} -setup {
    use_fake
    scratch_cell
} -body {
    set folder [lintel::write_run demo-run probe demo ss {slew 2e-11} {Q vdd QN 0} nodeset]
    set cell [lintel::read_file [file join $scratch $folder cell.spice]]
    list [lrange [split $cell \n] 2 end-1] [lintel::read_file [file join $scratch $folder params.spice]] \
        [string match "*mos_ss*.temp 125*vdd = 1.08*" [lintel::read_file [file join $scratch $folder corner.spice]]]
} -cleanup {
    use_real
} -result {{{Xdut CLK Q VDD VSS demo} {.nodeset v(q) = 1.08} {.nodeset v(xdut.qn) = 0}} {* run demo-run
.param slew = 2e-11
} 1}

test run-folder-bad-level {a start level other than vdd or 0 is refused} -setup {
    use_fake
    scratch_cell
} -body {
    lintel::write_run demo-run probe demo tt {} {QN high}
} -cleanup {
    use_real
} -returnCodes error -result {start level of QN must be vdd or 0, not high}

test run-folder-missing-netlist {a cell with no extracted netlist is refused with the command that writes it} -setup {
    use_fake
    scratch_cell
} -body {
    lintel::write_run other-run probe other tt {}
} -cleanup {
    use_real
} -returnCodes error -result {build/extracted/other.spice is missing (lintel::build other writes it)}

test run-folder-missing-bench {a bench that is not under bench/ is refused} -setup {
    use_fake
    scratch_cell
} -body {
    lintel::write_run demo-run nobench demo tt {}
} -cleanup {
    use_real
} -returnCodes error -result {bench/nobench.sp is missing}

# division

test divides-good {alternating levels within 10 % of the rails divide} -body {
    lintel::divides_by_two {0.0 1.2 0.0 1.2 0.119} 1.2
} -result {1 {}}

test divides-just-past-level {a level just past 10 % of VDD from its rail fails} -body {
    lintel::divides_by_two {0.0 1.2 0.121 1.2} 1.2
} -match glob -result {0 {Q level 2 is 0.121 V, not within 10 % of a rail}}

test divides-just-inside-high {a high level just inside 90 % of VDD passes} -body {
    lindex [lintel::divides_by_two {1.081 0.0 1.081} 1.2] 0
} -result 1

test divides-by-four {a divider that toggles every second edge fails} -body {
    lintel::divides_by_two {0.0 0.0 1.2 1.2 0.0} 1.2
} -result {0 {Q stays low across edge 1}}

test divides-garbled {a level that is not a number is an error} -body {
    lintel::divides_by_two {0.0 high 0.0} 1.2
} -returnCodes error -result {Q level 1 is not a number: high}

test sequence-divide-by-two {levels after each edge from state 0 that alternate from high pass} -body {
    lintel::follows_sequence {1.2 0.0 1.081 0.119 1.2} 1.2 0.1 2
} -result {1 {}}

test sequence-divide-by-three {high after edges 1 and 4 and low after the others pass a divide by 3} -body {
    lintel::follows_sequence {1.2 0.0 0.0 1.2 0.0 0.0 1.2} 1.2 0.1 3
} -result {1 {}}

test sequence-low-just-past {a low level just past 10 % of VDD fails, naming the edge} -body {
    lintel::follows_sequence {1.2 0.121 1.2} 1.2 0.1 2
} -result {0 {Q is 0.121 V after edge 2, not within 10 % of ground}}

test sequence-high-just-past {a high level just under 90 % of VDD fails} -body {
    lintel::follows_sequence {1.2 0.0 1.079} 1.2 0.1 2
} -result {0 {Q is 1.079 V after edge 3, not within 10 % of VDD}}

test sequence-divide-by-four-once {a divide by 3 that holds Q low one edge more fails where Q should rise} -body {
    lintel::follows_sequence {1.2 0.0 0.0 0.0 1.2 0.0} 1.2 0.1 3
} -result {0 {Q is 0.000 V after edge 4, not within 10 % of VDD}}

test sequence-divide-by-two-on-three {a divide by 2 fails a divide-by-3 sequence} -body {
    lindex [lintel::follows_sequence {1.2 0.0 1.2 0.0} 1.2 0.1 3] 0
} -result 0

test sequence-shifted {a divide by 2 that starts low fails at the first edge} -body {
    lintel::follows_sequence {0.0 1.2 0.0} 1.2 0.1 2
} -result {0 {Q is 0.000 V after edge 1, not within 10 % of VDD}}

test sequence-garbled {a level that is not a number is an error} -body {
    lintel::follows_sequence {1.2 low 1.2} 1.2 0.1 2
} -returnCodes error -result {Q level after edge 2 is not a number: low}

test sequence-too-few {fewer levels than the ratio and one is an error} -body {
    lintel::follows_sequence {1.2 0.0 0.0} 1.2 0.1 3
} -returnCodes error -result {too few Q levels to judge a divide by 3 (3)}

test sequence-bad-ratio {a ratio that is not a whole number is an error} -body {
    lintel::follows_sequence {1.2 0.0 1.2} 1.2 0.1 2.5
} -returnCodes error -result {the ratio must be a whole number of at least 2, not "2.5"}

test widest-both-orders {the widest of two width lists is taken value by value, whichever list comes first} -body {
    list [lintel::widest {{40e-12 90e-12 130e-12} {42e-12 88e-12 131e-12}}] \
        [lintel::widest {{42e-12 88e-12 131e-12} {40e-12 90e-12 130e-12}}]
} -result {{42e-12 90e-12 131e-12} {42e-12 90e-12 131e-12}}

test widest-one-list {a cell without MC keeps its own widths} -body {
    lintel::widest {{40e-12 90e-12}}
} -result {40e-12 90e-12}

test widest-unequal-lengths {lists of different lengths are an error} -body {
    lintel::widest {{40e-12 90e-12} {40e-12}}
} -returnCodes error -result {width lists of 2 and 1 values}

test widest-garbled {a width that is not a number is an error} -body {
    lintel::widest {{40e-12 90e-12} {failed 90e-12}}
} -returnCodes error -result {width 0 is not a number: failed}

test widest-none {no lists at all is an error} -body {
    lintel::widest {}
} -returnCodes error -result {no widths to take the widest of}

test pulse-level-needed {a 2/3 cell's pulse run without an MC level stops before it runs} -body {
    lintel::pulse_works tspc_div23_x1 tt low 15e-12 40e-12
} -returnCodes error -result {tspc_div23_x1 has an MC pin, so its pulse runs need an MC level of 0 or 1, not ""}

test pulse-level-refused {a pulse run of a cell without MC refuses an MC level} -body {
    lintel::pulse_works tspc_div2_x1 tt low 15e-12 40e-12 1
} -returnCodes error -result {tspc_div2_x1 has no MC pin, so its pulse runs take no MC level}

# slew search

test slew-fails-at-last-step {a failure at the eighth lengthening is found} -setup {
    set calls 0
} -body {
    # 20 ps * 1.5^8 = 512.6 ps fails, 341.7 ps divides
    set result [lintel::slew_search {below 400e-12} 20e-12 1.5 8]
    list [dict get $result status] [format %.1f [expr {[dict get $result slowest] * 1e12}]] $calls
} -result {found 341.7 9}

test slew-fails-just-past-end {a cell that would fail one step past the end takes the last slew, marked as the end} -setup {
    set calls 0
} -body {
    set result [lintel::slew_search {below 600e-12} 20e-12 1.5 8]
    list [dict get $result status] [format %.1f [expr {[dict get $result slowest] * 1e12}]] [dict get $result reason] $calls
} -result {end 512.6 {divides at every slew up to 512.6 ps, the end of the search (8 steps), which is taken as its slowest slew} 9}

test slew-end-at-twelve-steps {the search of spec/char.tcl ends at 2.6 ns after 13 runs} -setup {
    set calls 0
} -body {
    set result [lintel::slew_search {below 3e-9} [lintel::setting slew_start] [lintel::setting slew_factor] \
        [lintel::setting slew_steps]]
    list [dict get $result status] [format %.1f [expr {[dict get $result slowest] * 1e12}]] $calls
} -result {end 2594.9 13}

test slew-fails-at-twelfth-step {a failure at the last lengthening is found, not taken as the end} -setup {
    set calls 0
} -body {
    set result [lintel::slew_search {below 2.5e-9} 20e-12 1.5 12]
    list [dict get $result status] [format %.1f [expr {[dict get $result slowest] * 1e12}]] \
        [format %.1f [expr {[dict get $result failed] * 1e12}]] $calls
} -result {found 1730.0 2594.9 13}

test slew-fails-at-start {a cell that fails at the first slew is an error} -body {
    lintel::slew_search {below 10e-12} 20e-12 1.5 8
} -returnCodes error -result {does not divide at the first CLK slew, 20.0 ps}

test slew-axis-least-first {the axis ends at half the least corner, tt least} -body {
    lintel::slew_axis_end {tt {slowest 300e-12} ss {slowest 512e-12}}
} -result 1.5e-10

test slew-axis-least-second {the axis ends at half the least corner, ss least} -body {
    lintel::slew_axis_end {tt {slowest 512e-12} ss {slowest 300e-12}}
} -result 1.5e-10

test slew-axis-garbled {a corner with no usable slew is an error} -body {
    lintel::slew_axis_end {tt {slowest 512e-12} ss {slowest none}}
} -returnCodes error -result {the slew search at ss gave none}

# pulse-width search

test pulse-bracket-at-limit {a bracket found at the last allowed step is bisected} -setup {
    set calls 0
} -body {
    # from 100 ps, widths fall by 1.25 until 26.2 ps fails at the sixth step
    set width [lintel::pulse_search {above 30e-12} 100e-12 1.25 6 4]
    list [expr {$width >= 30e-12 && $width < 30e-12 * 1.25 ** (1.0 / 16) * 1.0001}] $calls
} -result {1 11}

test pulse-bracket-past-limit {a bracket that needs one more step than allowed fails with its reason} -body {
    lintel::pulse_search {above 20e-12} 100e-12 1.25 6 4
} -returnCodes error -result {the cell still works at 26.2 ps, no failing pulse width is found (step limit 6)}

test pulse-never-works {no working width within the limit fails with its reason} -body {
    lintel::pulse_search {above 1e-9} 100e-12 1.25 6 4
} -returnCodes error -result {no pulse width up to 381.5 ps works (step limit 6)}

test pulse-upward {a guess that fails steps up to a pass, then bisects} -body {
    set width [lintel::pulse_search {above 150e-12} 100e-12 1.25 6 4]
    expr {$width >= 150e-12 && $width < 150e-12 * 1.25 ** (1.0 / 16) * 1.0001}
} -result 1

test pulse-widen-start-works {a width that already works is kept after one run} -setup {
    set calls 0
} -body {
    list [lintel::pulse_widen {above 100e-12} 100e-12 1.25 6 4] $calls
} -result {100e-12 1}

test pulse-widen-just-past {a width just short of the least working one steps up once and bisects} -setup {
    set calls 0
} -body {
    set width [lintel::pulse_widen {above 100.1e-12} 100e-12 1.25 6 4]
    list [expr {$width >= 100.1e-12 && $width < 100.1e-12 * 1.25 ** (1.0 / 16) * 1.0001}] $calls
} -result {1 6}

test pulse-widen-at-limit {a pass found at the last allowed step is bisected} -setup {
    set calls 0
} -body {
    # 100 ps * 1.25^6 = 381.5 ps works and 305.2 ps fails
    set width [lintel::pulse_widen {above 350e-12} 100e-12 1.25 6 4]
    list [expr {$width >= 350e-12 && $width < 381.5e-12}] $calls
} -result {1 11}

test pulse-widen-past-limit {a search that never works within its steps fails with its reason} -body {
    lintel::pulse_widen {above 400e-12} 100e-12 1.25 6 4
} -returnCodes error -result {no pulse width up to 381.5 ps works (step limit 6)}

test pulse-widen-never-below-start {the widened width never falls under its start, whatever the works prefix says below it} -body {
    lintel::pulse_widen {below 50e-12} 100e-12 1.25 3 4
} -returnCodes error -result {no pulse width up to 195.3 ps works (step limit 3)}

test pulse-count-garbled {a number of short phases that is not a whole number of at least 1 stops before the run} -body {
    list [catch {lintel::pulse_run tspc_div2_x1 tt low 15e-12 40e-12 "" 2 2 0} zero] $zero \
        [catch {lintel::pulse_run tspc_div2_x1 tt low 15e-12 40e-12 "" 2 2 many} garbled] $garbled
} -result {1 {the number of short phases must be a whole number of at least 1, not "0"} 1 {the number of short phases must be a whole number of at least 1, not "many"}}

test pulse-count-too-long {a train that needs more edges than the bench draws stops before the run} -body {
    list [catch {lintel::pulse_run tspc_div23_x1 tt low 15e-12 40e-12 1 4 3 13} message] $message
} -result {1 {13 short phases from edge 4 take 17 edges, and bench/pulse_low.sp draws 16}}

test pulse-train-fits {the periodic runs of spec/char.tcl fit the bench from every state of a divide by 3} -body {
    expr {4 + [lintel::setting pulse_train] <= $::lintel::pulse_bench_edges}
} -result 1

# MC setup and hold search

test constraint-upward {a guess that fails moves up by doubled steps to a pass, then down by single steps to a fail, then bisects under 1 ps} -setup {
    set calls 0
} -body {
    # 0, 10 and 30 ps fail and 70 ps passes; 60, 50 and 40 ps pass and 30 ps fails; then
    # 35 ps passes, 32.5 and 33.75 ps fail and 34.375 ps passes
    lassign [lintel::constraint_search {above 34e-12} 0 10e-12 8 1e-12 10] value fail
    list [format %.3f [expr {$value * 1e12}]] [format %.3f [expr {$fail * 1e12}]] $calls
} -result {34.375 33.750 12}

test constraint-downward {a guess that works moves down by single steps to a negative value} -body {
    set value [lindex [lintel::constraint_search {above -47e-12} 0 10e-12 8 1e-12 10] 0]
    expr {$value >= -47e-12 && $value < -46e-12}
} -result 1

test constraint-window {a value that works again past the first failure below it is never reached} -body {
    # works from 20 ps up and in a window from -31 to -29 ps
    set value [lindex [lintel::constraint_search {apply {{value} {
        expr {$value >= 20e-12 || ($value >= -31e-12 && $value <= -29e-12)}
    }}} 50e-12 10e-12 8 1e-12 10] 0]
    expr {$value >= 20e-12 && $value < 21e-12}
} -result 1

test constraint-bracket-at-limit {a pass found at the eighth move up is bracketed and bisected} -body {
    # the moves up reach 2550 ps
    set value [lindex [lintel::constraint_search {above 2541e-12} 0 10e-12 8 1e-12 20] 0]
    expr {$value >= 2541e-12 && $value < 2542e-12}
} -result 1

test constraint-never-works {nothing working within the moves up fails with its reason} -body {
    lintel::constraint_search {above 2560e-12} 0 10e-12 8 1e-12 10
} -returnCodes error -result {nothing up to 2550.0 ps works (step limit 8)}

test constraint-always-works {no failing value within the moves down fails with its reason} -body {
    lintel::constraint_search {above -1e-9} 0 10e-12 8 1e-12 10
} -returnCodes error -result {the cell still works at -80.0 ps, no failing value is found (step limit 8)}

test constraint-bisection-count {the bisections stop at their count before the resolution} -setup {
    set calls 0
} -body {
    # 0, 10 and 30 ps fail, 70, 60, 50 and 40 ps pass, 30 ps fails; 35 ps fails, 37.5 and
    # 36.25 ps pass
    lassign [lintel::constraint_search {above 36e-12} 0 10e-12 8 0 3] value fail
    list [format %.2f [expr {$value * 1e12}]] [format %.2f [expr {$fail * 1e12}]] $calls
} -result {36.25 35.00 11}

# slower MC level of a CLK to Q point

test slower-level-high {each Q edge takes the delay and transition of the slower level, MC high slower on rise} -body {
    lintel::slower_point {delay_rise 100 slew_rise 30 delay_fall 90 slew_fall 20 energy_qrise 5} \
        {delay_rise 101 slew_rise 33 delay_fall 89 slew_fall 25 energy_qrise 7}
} -result {delay_rise 101 slew_rise 33 delay_fall 90 slew_fall 20 energy_qrise 5}

test slower-level-low {each Q edge takes the delay and transition of the slower level, MC low slower on rise} -body {
    lintel::slower_point {delay_rise 101 slew_rise 30 delay_fall 89 slew_fall 20 energy_qrise 5} \
        {delay_rise 100 slew_rise 33 delay_fall 90 slew_fall 25 energy_qrise 7}
} -result {delay_rise 101 slew_rise 30 delay_fall 90 slew_fall 25 energy_qrise 5}

test slower-level-missing {a point without a delay is an error} -body {
    lintel::slower_point {delay_rise 101 slew_rise 30} {delay_rise 100 slew_rise 33 delay_fall 90 slew_fall 25}
} -returnCodes error -match glob -result {*delay_fall*}

# study entries of 2/3 cells

test entries-levels {a 2/3 cell gives an entry at each MC level, a divide by 2 one entry} -body {
    set entries [lintel::entries {tspc_div2_x1 tspc_div23_x1}]
    list $entries [lmap entry $entries {lintel::entry_cell $entry}] [lmap entry $entries {lintel::entry_params $entry}]
} -result {{tspc_div2_x1 tspc_div23_x1_mc0 tspc_div23_x1_mc1} {tspc_div2_x1 tspc_div23_x1 tspc_div23_x1} {{} {mc 0} {mc 1}}}

test entries-plain-name {a name ending in _mc1 that is no 2/3 cell is its own cell} -body {
    list [lintel::entry_cell tspc_div2_x1_mc1] [lintel::entry_params tspc_div2_x1_mc1] [lintel::mc_levels sg13g2_dfrbp_1]
} -result {tspc_div2_x1_mc1 {} {}}

# sharp bends

test bends-steeper-left {a bend whose left segment is steeper adds a point on the left} -body {
    lintel::sharp_bends {0 1 2 3} {0 100e-12 110e-12 120e-12}
} -result 0

test bends-steeper-right {a bend whose right segment is steeper adds a point on the right} -body {
    lintel::sharp_bends {0 1 2 3} {0 10e-12 20e-12 120e-12}
} -result 2

test bends-straight {a straight curve has no bend} -body {
    lintel::sharp_bends {0 1 2 3} {10e-12 20e-12 30e-12 40e-12}
} -result {}

test bends-just-under-share {a miss just under 5 % of the value is no bend} -body {
    # chord through the neighbours gives 100 ps at the middle; 104.9 ps misses by 4.7 %
    lintel::sharp_bends {0 1 2} {50e-12 104.9e-12 150e-12}
} -result {}

test bends-just-over-share {a miss just over 5 % of the value is a bend} -body {
    lintel::sharp_bends {0 1 2} {50e-12 105.6e-12 150e-12}
} -result 0

# settings

test config-merged {entries of an array table merge by name across the included file, in file order} -setup {
    set lintel::root $cases
} -body {
    lintel::config_tables config_main.toml corner
} -cleanup {
    use_real
} -result {tt {name tt lib {build/lib/demo_tt.lib {build/lib/more # not a comment.lib}} process tt vdd 1.20 temp 25} cold {name cold process ff vdd 1.32 temp -40}}

test config-inline-table {an inline table of strings becomes net and level pairs} -setup {
    set lintel::root $cases
} -body {
    dict get [lintel::config_tables config_main.toml cell] demo start
} -cleanup {
    use_real
} -result {QN vdd X 0}

test config-garbled {a line inside an entry that does not parse is an error naming it} -setup {
    set lintel::root $cases
} -body {
    lintel::config_tables config_garbled.toml corner
} -cleanup {
    use_real
} -returnCodes error -result {config_garbled.toml line 4: 1.20 V is not a string, number, array or inline table}

test config-missing-include {an included file that is missing is an error} -setup {
    set lintel::root $cases
} -body {
    lintel::config_tables config_no_include.toml corner
} -cleanup {
    use_real
} -returnCodes error -result {config_absent.toml is missing}

test corners-from-config {the corners, with their model section and Liberty name, come from the sign-off configuration} -body {
    lintel::corners
} -result {tt {section mos_tt vdd 1.20 temp 25 lib lintel_tt_1p20V_25C} ss {section mos_ss vdd 1.08 temp 125 lib lintel_ss_1p08V_125C}}

test start-from-config {a cell's power-up nets come from its start key in the sign-off configuration} -body {
    lintel::start_state tspc_div2_x1
} -result {QN vdd}

test start-missing {a cell with no start key is an error} -body {
    lintel::start_state nocell
} -returnCodes error -result {signoff/lintel.toml gives no start for nocell}

test options-unknown {an unknown option is refused and the known ones listed} -body {
    lintel::char -cell tspc_div2_x1
} -returnCodes error -result {unknown option -cell (options: -cells, -corners)}

test options-odd {options that do not come in pairs are refused} -body {
    lintel::views -cells
} -returnCodes error -result {options come in pairs: -cells}

test char-unknown-corner {a corner the specification lacks is refused before any run} -body {
    lintel::char -cells tspc_div2_x1 -corners nokit
} -returnCodes error -result {unknown corner nokit (known corners: tt, ss)}

test bend-point-none {straight curves add no slew} -body {
    lintel::bend_point {10e-12 20e-12 40e-12} {{1e-10 2e-10 4e-10} {3e-10 3e-10 3e-10}}
} -result {}

test bend-point-least-first {of two bends, the lesser added slew is taken, first curve lesser} -body {
    # the first curve bends at 20 ps with its steeper segment on the left (15 ps added),
    # the second at 40 ps with its steeper segment on the right (60 ps added)
    set slews {10e-12 20e-12 40e-12 80e-12}
    lintel::bend_point $slews {{0 100e-12 110e-12 130e-12} {0 10e-12 30e-12 230e-12}}
} -result 1.5e-11

test bend-point-least-second {of two bends, the lesser added slew is taken, second curve lesser} -body {
    set slews {10e-12 20e-12 40e-12 80e-12}
    lintel::bend_point $slews {{0 10e-12 30e-12 230e-12} {0 100e-12 110e-12 130e-12}}
} -result 1.5e-11

# The arc bench assumes Q edges no faster than q_edge in spec/char.tcl (14 ps).
set edge_slews {10e-12 100e-12}
set edge_loads {0.001 0.1}
set edge_rise {{20e-12 200e-12} {21e-12 201e-12}}

test q-edge-at-bound {transitions equal to the assumed fastest edge pass} -body {
    lintel::check_q_edges tspc_div2_x1 tt $edge_slews $edge_loads \
        [list rise $edge_rise fall {{14e-12 14e-12} {14e-12 14e-12}}]
} -result {}

test q-edge-just-past-bound {a fall 0.1 ps faster than the assumed edge stops, naming the point} -body {
    lintel::check_q_edges tspc_div2_x1 tt $edge_slews $edge_loads \
        [list rise $edge_rise fall {{20e-12 200e-12} {20e-12 13.9e-12}}]
} -returnCodes error -result {tspc_div2_x1 tt: Q fall transition 13.90 ps at CLK slew 100.0 ps and load 0.1 pF is faster than the 14.00 ps that the arc bench's step limit assumes (q_edge in spec/char.tcl)}

test q-edge-rise {a rise just under 14 ps stops} -body {
    lintel::check_q_edges c2mos_div2_x1 ss $edge_slews $edge_loads \
        [list rise {{13.9e-12 200e-12} {21e-12 201e-12}} fall $edge_rise]
} -returnCodes error -result {c2mos_div2_x1 ss: Q rise transition 13.90 ps at CLK slew 10.0 ps and load 0.001 pF is faster than the 14.00 ps that the arc bench's step limit assumes (q_edge in spec/char.tcl)}

test q-edge-garbled {a transition that is not a number stops} -body {
    lintel::check_q_edges tspc_div2_x1 tt $edge_slews $edge_loads \
        [list rise {{20e-12 failed} {21e-12 201e-12}} fall $edge_rise]
} -returnCodes error -result {tspc_div2_x1 tt: the rise transition at slew 10e-12, load 0.1 pF is not a number: failed}

test q-edge-short-row {a row with a value missing stops} -body {
    lintel::check_q_edges tspc_div2_x1 tt $edge_slews $edge_loads \
        [list rise {{20e-12} {21e-12 201e-12}} fall $edge_rise]
} -returnCodes error -result {tspc_div2_x1 tt: the rise transition row at slew 10e-12 has 1 values for 2 loads}

test q-edge-missing-row {a table with a row missing stops} -body {
    lintel::check_q_edges tspc_div2_x1 tt $edge_slews $edge_loads \
        [list rise {{20e-12 200e-12}} fall $edge_rise]
} -returnCodes error -result {tspc_div2_x1 tt: the rise transition table has 1 rows for 2 slews}

# The constraint bench assumes BN falls no faster than bn_edge in spec/char.tcl (20 ps).
test bn-edge-at-bound {a reference BN fall equal to the assumed fastest edge passes} -body {
    lintel::check_bn_edge build/runs/r 20e-12
} -result {}

test bn-edge-just-past-bound {a reference BN fall 0.1 ps faster than the assumed edge stops, naming the run} -body {
    lintel::check_bn_edge build/runs/r 19.9e-12
} -returnCodes error -result {build/runs/r: BN falls in 19.90 ps, faster than the 20.00 ps that the constraint bench's step limit assumes (bn_edge in spec/char.tcl)}

test bn-edge-not-measured {a reference run whose BN fall was not measured stops} -body {
    lintel::check_bn_edge build/runs/r 0
} -returnCodes error -result {build/runs/r: BN fall time 0 is not a positive number}

test bn-edge-garbled {a BN fall time that is not a number stops} -body {
    lintel::check_bn_edge build/runs/r failed
} -returnCodes error -result {build/runs/r: BN fall time failed is not a positive number}

test slew-rows-found-and-end {the slews table marks a found slew and the end of the search} -body {
    join [lintel::slew_rows {
        tspc_div2_x1 tt {status found slowest 1.72995e-09 failed 2.59493e-09 steps 12} build/char/a.dict
        sg13g2_dfrbp_1 ss {status end slowest 2.59493e-09 steps 12 reason r} build/char/b.dict
    }] \n
} -result {cell             corner   slowest_ps  search
tspc_div2_x1     tt           1730.0  fails at 2594.9 ps
sg13g2_dfrbp_1   ss           2594.9  end of the search}

test slew-rows-limit-status {a search that ended without a figure stops, naming its file} -body {
    lintel::slew_rows {tgms_div2_x1 tt {status limit steps 8 reason r} build/char/tgms_div2_x1-tt.dict}
} -returnCodes error -result {build/char/tgms_div2_x1-tt.dict holds no slew search}

test slew-rows-garbled {a garbled search result stops, naming its file} -body {
    lintel::slew_rows {c2mos_div2_x1 ss {status found slowest} build/char/c2mos_div2_x1-ss.dict}
} -returnCodes error -result {build/char/c2mos_div2_x1-ss.dict holds no slew search}

test slew-rows-no-failing-slew {a found search without its failing slew stops} -body {
    lintel::slew_rows {c2mos_div2_x1 ss {status found slowest 1e-9} build/char/c2mos_div2_x1-ss.dict}
} -returnCodes error -result {build/char/c2mos_div2_x1-ss.dict holds no failing slew}

file delete -force $scratch
cleanupTests
