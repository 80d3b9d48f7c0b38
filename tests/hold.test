package require tcltest 2.5
namespace import ::tcltest::*

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require lintel

set root $lintel::root
set hold_ms 1.0
set store_farads 100e-12

lintel::extract_kit {sg13g2_buf_4 sg13g2_inv_1 sg13g2_dfrbp_1}
lintel::ensure_built {tspc_div2_x1 c2mos_div2_x1 tgms_div2_x1}

# Leak resistors that settle a floating Q towards level * VDD and move it by share of
# VDD over one stop, on the side farther from level
proc leaks {level share} {
    set tau [expr {$::hold_ms * 1e-3 / -log(1.0 - $share / max($level, 1.0 - $level))}]
    set parallel [expr {$tau / $::store_farads}]
    return [list up_ohms [format %.6g [expr {$parallel / $level}]] \
        down_ohms [format %.6g [expr {$parallel / (1.0 - $level)}]]]
}

# Every run of this file, started together so they share the cores
set runs {
    ideal       tests/cases/judge_hold_div2.sp        tt {delay_ps 50}
    low-30-9    tests/cases/judge_hold_float_low.sp   tt {leaks 0.3 0.09}
    low-70-9    tests/cases/judge_hold_float_low.sp   tt {leaks 0.7 0.09}
    low-30-11   tests/cases/judge_hold_float_low.sp   tt {leaks 0.3 0.11}
    high-30-9   tests/cases/judge_hold_float_high.sp  tt {leaks 0.3 0.09}
    high-70-9   tests/cases/judge_hold_float_high.sp  tt {leaks 0.7 0.09}
    div4        tests/cases/judge_hold_div4.sp        tt {delay_ps 50}
    running     tests/cases/judge_hold_running.sp     tt {delay_ps 50}
    tspc        bench/hold_tspc_div2_x1.sp            tt {}
    dfrbp       bench/hold_sg13g2_dfrbp_1.sp          ss {}
    delay-150   tests/cases/judge_hold_running.sp     tt {delay_ps 150}
    delay-1650  tests/cases/judge_hold_running.sp     tt {delay_ps 1650}
    delay-1750  tests/cases/judge_hold_running.sp     tt {delay_ps 1750}
    c2mos-tt    bench/hold_c2mos_div2_x1.sp           tt {}
    c2mos-ss    bench/hold_c2mos_div2_x1.sp           ss {}
    tgms-tt     bench/hold_tgms_div2_x1.sp            tt {}
    tgms-ss     bench/hold_tgms_div2_x1.sp            ss {}
}
set scripts {}
foreach {name deck corner params} $runs {
    if {[lindex $params 0] eq "leaks"} {
        set params [leaks {*}[lrange $params 1 end]]
    }
    set folder [lintel::write_deck_run test-hold-$name $deck $corner $params]
    set folders($name) $folder
    lappend scripts [list apply {{name folder} {
        if {[catch {lintel::simulate $folder run {} ""} figures]} {
            set figures [list error $figures]
        }
        set ::figures($name) $figures
    }} $name $folder]
}
lintel::parallel $scripts

proc figure {name key} {
    if {[dict exists $::figures($name) error]} {
        error [dict get $::figures($name) error]
    }
    return [dict get $::figures($name) $key]
}

proc near {name expected tolerance} {
    set move [figure $name hold_move_pct]
    expr {abs($move - $expected) <= $tolerance ? "ok" : "hold_move_pct $move, expected $expected"}
}

# The judge on ideal dividers

test hold-ideal {an ideal static divider holds in all four cases and keeps its sequence} -body {
    list [figure ideal hold_sequence] [figure ideal hold_offrail] [figure ideal hold_cases] \
        [expr {[figure ideal hold_move_pct] < 0.05}]
} -result {1 0 4 1}

# A Q that floats while CLK is low moves in the low stops only, and by the hand figure
# on the side farther from where it settles. Settling at 30 % and at 70 % of VDD puts
# the larger move on Q high and on Q low, so both orders of the stops are judged.
foreach {name expected} {low-30-9 9.0 low-70-9 9.0 low-30-11 11.0 high-30-9 9.0 high-70-9 9.0} {
    test hold-move-$name "a floating Q moves by the hand figure, $expected % of VDD ($name)" -body {
        list [near $name $expected 0.1] [figure $name hold_cases]
    } -result {ok 4}
}

test hold-divide-by-four {a divide-by-4 breaks the sequence} -body {
    figure div4 hold_sequence
} -result 0

test hold-no-stops {with a clock that never stops, no move is printed and the run is refused} -body {
    lintel::read_figures $folders(running) {hold_move_pct} ""
} -returnCodes error -match glob -result {*has no figure hold_move_pct}

test hold-no-stops-cases {with a clock that never stops, no case is held, so the sequence is not the exact one} -body {
    list [figure running hold_cases] [figure running hold_sequence]
} -result {0 0}

# The bench on real cells: the dynamic tspc_div2_x1 loses its state within 1 ms and the
# kit's static sg13g2_dfrbp_1 holds at ss

test hold-dynamic-cell {tspc_div2_x1 does not hold Q with CLK stopped for 1 ms} -body {
    list [expr {[figure tspc hold_move_pct] > 50}] [figure tspc hold_sequence]
} -result {1 0}

test hold-kit-flop {sg13g2_dfrbp_1 holds Q at ss and keeps its sequence} -body {
    list [expr {[figure dfrbp hold_move_pct] < 1}] [figure dfrbp hold_sequence] [figure dfrbp hold_cases]
} -result {1 1 4}

# The hold judge samples Q at fixed times, 100 ps before each input edge, because the
# clock stops. hold_q_gap_ps is the least time from a sample to a Q crossing. On the
# running clock of judge_hold_running.sp, with its 10 ps steps (the run running has a
# 50 ps flip-flop delay), an edge 100 ps later
# moves away from the sample before it and towards the sample after it. After a 1 ms
# stop the steps across an ideal divider's 10 ps Q ramp can be far longer than the
# ramp, so these cases do not use the stopped clock.
test hold-gap-after-sample {a Q edge 100 ps later lies 100 ps farther from the sample before it} -body {
    expr {abs([figure delay-150 hold_q_gap_ps] - [figure running hold_q_gap_ps] - 100) < 1}
} -result 1

test hold-gap-before-sample {a Q edge 100 ps later lies 100 ps nearer to the sample after it} -body {
    expr {abs([figure delay-1650 hold_q_gap_ps] - [figure delay-1750 hold_q_gap_ps] - 100) < 1}
} -result 1

# The samples are kept only where the static cells' Q edges land at least 100 ps from
# them, the guard that the division judge keeps around Q's own crossings.
foreach name {c2mos-tt c2mos-ss tgms-tt tgms-ss} {
    test hold-gap-$name "every Q crossing of $name on the hold bench lies at least 100 ps from a sample" -body {
        set gap [figure $name hold_q_gap_ps]
        list [expr {$gap >= 100}] [format %.1f $gap]
    } -match glob -result {1 *}
}

cleanupTests
