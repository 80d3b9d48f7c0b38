package require tcltest 2.5
namespace import ::tcltest::*

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require lintel

# The rule of tspc_div23_x1, kept apart from lintel: on each rising CLK, A takes
# NOR(A, B) and B takes A AND MC. A state is written AB, and Q is A.
proc next_state {state mc} {
    if {![regexp {^[01][01]$} $state] || $mc ni {0 1}} {
        error "state $state with MC $mc is not two bits and a bit"
    }
    lassign [split $state ""] a b
    return [expr {!($a || $b)}][expr {$a && $mc}]
}

# Levels of Q (0 or 1) before each of the first count rising edges
proc expected_q {state mc count} {
    set levels {}
    for {set edge 1} {$edge <= $count} {incr edge} {
        lappend levels [string index $state 0]
        set state [next_state $state $mc]
    }
    return $levels
}

# A figure of a run, which must be there and be a finite number
proc figure {figures key} {
    if {![dict exists $figures $key]} {
        error "figure $key is missing"
    }
    set value [dict get $figures $key]
    if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
        error "figure $key is \"$value\", not a number"
    }
    return $value
}

# Q is sampled a quarter input period before each of rising edges 1 to 9. Every sample
# taken after the third edge must lie within 10 % of VDD of the rail that the rule
# gives from the start state. Returns the faults, none when the cell starts up.
proc start_faults {figures state mc} {
    set supply [figure $figures supply]
    set samples {}
    for {set edge 1} {$edge <= 9} {incr edge} {
        lappend samples [figure $figures q_sample_$edge]
    }
    set faults {}
    foreach volts [lrange $samples 3 end] level [lrange [expected_q $state $mc 9] 3 end] edge {4 5 6 7 8 9} {
        set rail [expr {$level ? $supply : 0.0}]
        if {abs($volts - $rail) > 0.1 * $supply} {
            lappend faults [format "Q before edge %d is %.3f V, more than 10 %% of VDD from %s" \
                $edge $volts [expr {$level ? "VDD" : "ground"}]]
        }
    }
    return $faults
}

# Q's rises around a step of MC. Before the step Q must rise every old_ratio input
# periods for at least 4 output periods. From two output periods of the new ratio after
# the step to the end of the run, each rise must come new_ratio input periods after the
# one before it, at least 4 times, and Q must keep rising until the run ends. A rise may
# be a quarter input period early or late.
proc step_faults {figures old_ratio new_ratio} {
    set period [figure $figures period]
    set step [figure $figures mc_step]
    set stop [figure $figures stop]
    set count [figure $figures q_rises]
    if {$count < 0 || $count != floor($count)} {
        error "figure q_rises is $count, not a count"
    }
    set rises {}
    for {set index 1} {$index <= $count} {incr index} {
        set rise [figure $figures q_rise_$index]
        if {[llength $rises] > 0 && $rise <= [lindex $rises end]} {
            error "figure q_rise_$index is not later than q_rise_[expr {$index - 1}]"
        }
        lappend rises $rise
    }

    set settled [expr {$step + 2 * $new_ratio * $period}]
    set faults {}
    set old_periods 0
    set new_periods 0
    foreach previous [lrange $rises 0 end-1] rise [lrange $rises 1 end] {
        if {$rise < $step} {
            set ratio $old_ratio
            incr old_periods
        } elseif {$rise > $settled} {
            set ratio $new_ratio
            incr new_periods
        } else {
            continue
        }
        set gap [expr {($rise - $previous) / $period}]
        if {abs($gap - $ratio) > 0.25} {
            lappend faults [format "Q rises at %.3f ns, %.3f input periods after the rise before, not %d" \
                [expr {$rise * 1e9}] $gap $ratio]
        }
    }
    if {$old_periods < 4} {
        lappend faults "Q runs $old_periods output periods before the step of MC, fewer than 4"
    }
    if {$new_periods < 4} {
        lappend faults "Q runs $new_periods output periods at the new ratio, fewer than 4"
    }
    if {[llength $rises] > 0 && $stop - [lindex $rises end] > ($new_ratio + 0.25) * $period} {
        lappend faults [format "Q does not rise after %.3f ns, though the run lasts to %.3f ns" \
            [expr {[lindex $rises end] * 1e9}] [expr {$stop * 1e9}]]
    }
    return $faults
}

# Judging code on made-up figures

proc made_up_samples {levels {supply 1.2}} {
    set figures [dict create supply $supply]
    set edge 0
    foreach level $levels {
        dict set figures q_sample_[incr edge] [expr {$level * $supply}]
    }
    return $figures
}

# Rises every 2 ns from 0.6 ns, MC stepped at 13.1237 ns, then every 3 ns from 15.6 ns
proc made_up_rises {{changes {}}} {
    set rises {}
    for {set time 0.6} {$time < 13} {set time [expr {$time + 2}]} {
        lappend rises $time
    }
    for {set time 15.6} {$time < 34} {set time [expr {$time + 3}]} {
        lappend rises $time
    }
    foreach {index time} $changes {
        set rises [lreplace $rises $index-1 $index-1 {*}$time]
    }
    set figures [dict create period 1e-9 mc_step 13.1237e-9 stop 34.6237e-9 q_rises [llength $rises]]
    set index 0
    foreach time $rises {
        dict set figures q_rise_[incr index] [expr {$time * 1e-9}]
    }
    return $figures
}

test div23-rule-cycles {the rule divides by 2 with MC low, runs 00 10 01 with MC high and leaves 11 in one edge} -body {
    list [expected_q 00 0 5] [expected_q 00 1 7] [next_state 11 0] [next_state 11 1]
} -result {{0 1 0 1 0} {0 1 0 0 1 0 0} 00 01}

test div23-judge-start-right {the samples that the rule gives pass} -body {
    start_faults [made_up_samples [expected_q 11 1 9]] 11 1
} -result {}

test div23-judge-start-early-edges {samples off before the third edge are not judged} -body {
    start_faults [made_up_samples [lreplace [expected_q 01 0 9] 0 2 0.5 0.5 0.5]] 01 0
} -result {}

test div23-judge-start-late {a sequence one edge late past the third edge fails where it differs} -body {
    set levels [expected_q 11 1 9]
    set edges {}
    foreach fault [start_faults [made_up_samples [concat [lindex $levels 0] [lrange $levels 0 7]]] 11 1] {
        regexp {before edge (\d+)} $fault -> edge
        lappend edges $edge
    }
    set edges
} -result {4 5 7 8}

foreach {name level rail verdict} {
    high-inside 1.081 VDD {}
    high-past 1.079 VDD {{Q before edge 4 is 1.079 V, more than 10 % of VDD from VDD}}
    low-inside 0.119 ground {}
    low-past 0.121 ground {{Q before edge 4 is 0.121 V, more than 10 % of VDD from ground}}
} {
    test div23-judge-level-$name "a sample of $level V at VDD 1.2 V where Q is at $rail" -body {
        # Before edge 4, with MC high, Q is high from 10 and low from 00.
        set start [dict get {VDD 10 ground 00} $rail]
        set figures [made_up_samples [expected_q $start 1 9]]
        dict set figures q_sample_4 $level
        start_faults $figures $start 1
    } -result $verdict
}

test div23-judge-start-missing {a missing sample fails with its name} -body {
    start_faults [dict remove [made_up_samples [expected_q 00 0 9]] q_sample_6] 00 0
} -returnCodes error -result {figure q_sample_6 is missing}

test div23-judge-start-garbled {a supply that is not a number fails with its name} -body {
    start_faults [dict replace [made_up_samples [expected_q 00 0 9]] supply nan] 00 0
} -returnCodes error -result {figure supply is "nan", not a number}

test div23-judge-step-right {rises 2 periods apart before the step and 3 after it pass} -body {
    step_faults [made_up_rises] 2 3
} -result {}

foreach {name time verdict} {
    inside 33.84 {}
    past 33.86 {{Q rises at 33.860 ns, 3.260 input periods after the rise before, not 3}}
} {
    test div23-judge-gap-$name "a last rise at $time ns, $name a quarter period late" -body {
        step_faults [made_up_rises [list 14 $time]] 2 3
    } -result $verdict
}

test div23-judge-step-unsettled {a rise off its place inside the two settling output periods is not judged, one after them is} -body {
    list [step_faults [made_up_rises {8 16.4}] 2 3] [llength [step_faults [made_up_rises {10 21.0}] 2 3]]
} -result {{} 2}

test div23-judge-step-stops {a Q that stops rising before the run ends fails} -body {
    step_faults [made_up_rises {14 {}}] 2 3
} -result {{Q does not rise after 30.600 ns, though the run lasts to 34.624 ns}}

test div23-judge-step-short {too few output periods before the step fail} -body {
    step_faults [dict replace [made_up_rises] mc_step 6.5e-9] 2 3
} -match glob -result {*Q runs 2 output periods before the step of MC, fewer than 4*}

test div23-judge-step-garbled {a rise that is not a number fails with its name} -body {
    step_faults [dict replace [made_up_rises] q_rise_3 fast] 2 3
} -returnCodes error -result {figure q_rise_3 is "fast", not a number}

test div23-judge-step-missing {a missing rise fails with its name} -body {
    step_faults [dict remove [made_up_rises] q_rise_9] 2 3
} -returnCodes error -result {figure q_rise_9 is missing}

# Runs on the cell, started together so they share the cores

lintel::extract_kit {sg13g2_buf_4 sg13g2_inv_1}
lintel::ensure_built tspc_div23_x1

set runs {}
foreach corner {tt ss} {
    foreach mc {0 1} {
        foreach state {00 01 10 11} {
            lassign [split $state ""] a b
            lappend runs start-$corner-mc$mc-$state tests/cases/div23_start.sp $corner \
                [list mc $mc an [expr {1 - $a}] bn [expr {1 - $b}]]
        }
    }
    lappend runs mc-rise-$corner tests/cases/div23_mc_step.sp $corner {mc_before 0}
    lappend runs mc-fall-$corner tests/cases/div23_mc_step.sp $corner {mc_before 1}
}
set scripts {}
foreach {name deck corner params} $runs {
    set folder [lintel::write_deck_run test-div23-$name $deck $corner $params]
    lappend scripts [list apply {{name folder} {
        if {[catch {lintel::simulate $folder run {} ""} figures]} {
            set figures [list error $figures]
        }
        set ::results($name) $figures
    }} $name $folder]
}
lintel::parallel $scripts

proc run_figures {name} {
    if {[dict exists $::results($name) error]} {
        error [dict get $::results($name) error]
    }
    return $::results($name)
}

# Start-up from each state within three edges

foreach corner {tt ss} {
    foreach mc {0 1} {
        foreach state {00 01 10 11} {
            test div23-start-$corner-mc$mc-$state "from state $state (AB) with MC $mc at $corner, Q follows the rule after the third edge" -body {
                set figures [run_figures start-$corner-mc$mc-$state]
                set faults [start_faults $figures $state $mc]
                if {[llength $faults] == 0} {
                    return ok
                }
                set samples {}
                for {set edge 1} {$edge <= 9} {incr edge} {
                    lappend samples [format %.3f [dict get $figures q_sample_$edge]]
                }
                return "state $state (AB), MC $mc, $corner: Q before edges 1 to 9 is $samples V,\
                    the rule gives [expected_q $state $mc 9]; [join $faults {; }]"
            } -result ok
        }
    }
}

# MC stepped while the cell divides

foreach corner {tt ss} {
    foreach {name old_ratio new_ratio} {rise 2 3 fall 3 2} {
        test div23-mc-$name-$corner "MC stepped from ratio $old_ratio to $new_ratio at $corner: Q rises every $new_ratio input periods within two output periods" -body {
            set faults [step_faults [run_figures mc-$name-$corner] $old_ratio $new_ratio]
            expr {[llength $faults] == 0 ? "ok" : "$corner, ratio $old_ratio to $new_ratio: [join $faults {; }]"}
        } -result ok
    }
}

cleanupTests
