package require tcltest 2.5
namespace import ::tcltest::*

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require lintel

# Figures that signoff does not simulate again, or only within a factor of 1.35, are
# held here against a hand calculation or a plain ngspice deck from tests/cases/ on
# the characterised build. A build that is missing fails these tests.
set cases [file join [file dirname [file normalize [info script]]] cases]
set root $lintel::root

proc liberty {corner} {
    set path [file join $::root build lib [dict get [lintel::corner $corner] lib].lib]
    if {![file isfile $path]} {
        error "$path is missing; make char writes it"
    }
    return [lintel::read_file $path]
}

# Text of one cell's group in a Liberty file
proc cell_group {text cell} {
    set start [string first "cell (\"$cell\")" $text]
    if {$start < 0} {
        set start [string first "cell ($cell)" $text]
    }
    if {$start < 0} {
        error "no cell $cell in the Liberty"
    }
    set end [string first "\n  cell (" $text [expr {$start + 1}]]
    return [string range $text $start [expr {$end < 0 ? "end" : $end}]]
}

proc leakage {text when} {
    if {![regexp "when : \"[string map {& \\&} $when]\";\\s*value : (\[^;\]*);" $text -> value]} {
        error "no leakage_power when $when"
    }
    return [expr {$value * 1e-12}]
}

proc attribute {text name} {
    if {![regexp "\\m$name : (\[^;\]*);" $text -> value]} {
        error "no $name"
    }
    return $value
}

# Runs a plain deck beside the kit's .spiceinit and the extracted cell, and returns
# its "name = value" lines as a dict.
proc plain_run {deck {extra {}} {tag ""} {cell tspc_div2_x1}} {
    set folder [file join $::root build runs crosscheck-[file rootname $deck]$tag]
    file delete -force $folder
    file mkdir $folder
    set netlist [file join $::root build extracted $cell.spice]
    if {![file isfile $netlist]} {
        error "$netlist is missing; make cells writes it"
    }
    file copy $netlist [file join $folder netlist.spice]
    file copy [file join [lintel::kit_folder] libs.tech ngspice .spiceinit] $folder
    file copy [file join $::cases $deck] $folder
    dict for {name text} $extra {
        lintel::write_file [file join $folder $name] $text
    }
    set log [file join $folder ngspice.log]
    set status [lintel::inside $folder {
        lintel::run ngspice.log env PDK=ihp-sg13g2 ngspice -b $deck
    }]
    set text [lintel::read_file $log]
    if {$status ne 0 || [regexp -line {^\s*Error} $text]} {
        error "ngspice failed on $deck (exit $status), see $log"
    }
    set result {}
    foreach {- name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $text] {
        if {![string is double -strict $value]} {
            error "$deck printed $name = $value"
        }
        dict set result $name $value
    }
    return $result
}

# Result of lintel's fmax search and Clk-Q point, from the study stage
proc rate_result {cell corner} {
    set path [file join $::root build char $cell-$corner-fmax.dict]
    if {![file isfile $path]} {
        error "$path is missing; lintel::fmax writes it"
    }
    return [lintel::read_rate_result $cell $corner fmax]
}

proc ratio {measured reference} {
    return [format %.3f [expr {$measured / $reference}]]
}

test clk-capacitance-hand {CLK capacitance lies within 0.7 to 1.4 times a hand calculation from the CLK gates and wiring} -body {
    # Gate oxide and overlap from the kit's PSP cards (sg13g2_moslv_parm.lib):
    # toxo 2.2404 nm (nmos) and 1.9704 nm (pmos), lov 29.4 - 9.0 nm and 25.3 - 8.85 nm
    # on extracted devices. Inversion charge is counted from a 0.4 V threshold to the
    # rail through toxo plus 0.8 nm, the usual allowance for the inversion layer and
    # poly depletion; overlap charge through toxo on both sides of each gate.
    set permittivity [expr {3.9 * 8.854e-12}]
    set oxide {sg13_lv_nmos 2.2404e-9 sg13_lv_pmos 1.9704e-9}
    set overlap {sg13_lv_nmos 20.423e-9 sg13_lv_pmos 16.404e-9}
    set vdd 1.2
    set threshold 0.4
    set netlist [lintel::read_file [file join $::root build extracted tspc_div2_x1.spice]]
    set hand 0.0
    set gates 0
    foreach {- gate model width length} [regexp -all -inline -line \
            {^X\d+ \S+ (\S+) \S+ \S+ (sg13_lv_[np]mos) .*\mw=([0-9.]+)u l=([0-9.]+)u} $netlist] {
        if {$gate ne "CLK"} {
            continue
        }
        incr gates
        set tox [dict get $oxide $model]
        set area [expr {$width * $length * 1e-12}]
        set hand [expr {$hand + $permittivity * $area / ($tox + 0.8e-9) * ($vdd - $threshold) / $vdd
            + 2 * $permittivity * $width * 1e-6 * [dict get $overlap $model] / $tox}]
    }
    foreach {- a b value} [regexp -all -inline -line {^Cw\d+ (\S+) (\S+) (\S+)$} $netlist] {
        if {"CLK" in [list $a $b]} {
            set hand [expr {$hand + $value}]
        }
    }
    set measured [expr {[attribute [cell_group [liberty tt] tspc_div2_x1] capacitance] * 1e-12}]
    set share [ratio $measured $hand]
    list $gates [expr {$share >= 0.7 && $share <= 1.4}] $share
} -match glob -result {4 1 *}

test leakage-second-simulation {stopped-clock leakage at tt within 2 % of a plain operating point, both CLK levels} -body {
    set figures [plain_run leakage_op.sp]
    set text [cell_group [liberty tt] tspc_div2_x1]
    list [ratio [leakage $text !CLK&!Q] [dict get $figures clk_low_w]] \
        [ratio [leakage $text CLK&Q] [dict get $figures clk_high_w]]
} -match regexp -result {^(0\.9[89]\d|1\.0[012]\d) (0\.9[89]\d|1\.0[012]\d)$}

# The leakage operating points of a static cell must hold the state they are labelled
# with. With its master nets left at their CLK-low levels, c2mos_div2_x1 lands on Q
# high in state 0 with CLK high, and tspc_div2_x1, taken as static, lands on Q high
# with CLK stopped high as well; both are refused.
proc leakage_with {master script} {
    lintel::setting master_nets
    set kept $::lintel::settings::master_nets
    set ::lintel::settings::master_nets $master
    try {
        uplevel 1 $script
    } finally {
        set ::lintel::settings::master_nets $kept
    }
}

test leakage-static-states {each leakage operating point of c2mos_div2_x1 at tt holds its state} -body {
    set result [lintel::leakage_point c2mos_div2_x1 tt]
    set levels {}
    foreach key {level_clk0_q0 level_clk1_q0 level_clk0_q1 level_clk1_q1} {
        lappend levels [expr {round([dict get $result $key] / 1.2)}]
    }
    set levels
} -result {0 0 1 1}

test leakage-static-master-kept {with its master nets at their CLK-low levels, c2mos_div2_x1 is refused} -body {
    leakage_with {c2mos_div2_x1 {}} {lintel::leakage_point c2mos_div2_x1 tt}
} -returnCodes error -match glob -result {*c2mos_div2_x1 at tt with CLK high has Q at 1.200 V, not state 0}

test leakage-static-wrong-high {tspc_div2_x1 taken as static is refused, because its Q rises with CLK stopped high} -body {
    leakage_with {tspc_div2_x1 {}} {lintel::leakage_point tspc_div2_x1 tt}
} -returnCodes error -match glob -result {*tspc_div2_x1 at tt with CLK high has Q at 1.200 V, not state 0}

# The pulse benches judge a short pulse out of each state. At the first CLK slew the
# Liberty's minimum high pulse of tspc_div2_x1 must fail 3 % short of the table and
# work 3 % past it, and 67.7 ps, what a search from Q high alone gave, must fail.
test pulse-high-both-states {the minimum high pulse of tspc_div2_x1 at tt fails 3 % short of the table, works 3 % past it, and fails at the one-state figure} -body {
    set table [lintel::liberty_table [liberty tt] tspc_div2_x1 CLK rise_constraint]
    set slew [expr {[lindex [dict get $table index_1] 0 0] * 1e-9}]
    set width [expr {[lindex [dict get $table values] 0 0] * 1e-9}]
    list [lintel::pulse_works tspc_div2_x1 tt high $slew [expr {0.97 * $width}]] \
        [lintel::pulse_works tspc_div2_x1 tt high $slew [expr {1.03 * $width}]] \
        [lintel::pulse_works tspc_div2_x1 tt high $slew 67.7e-12]
} -result {0 1 0}

test energy-second-simulation {two cycles' supply energy at tt within 10 % of the Liberty's energies at 20 ps and 5 fF} -body {
    set figures [plain_run energy_cycles.sp]
    set text [cell_group [liberty tt] tspc_div2_x1]
    set slew 0.020
    set load 0.005
    set rise [lintel::liberty_lookup [lintel::liberty_table $text tspc_div2_x1 Q rise_power] $slew $load]
    set fall [lintel::liberty_lookup [lintel::liberty_table $text tspc_div2_x1 Q fall_power] $slew $load]
    set clock [lintel::liberty_lookup [lintel::liberty_table $text tspc_div2_x1 CLK fall_power] $slew]
    # Q rises once and falls once, CLK falls twice, and the supply charges the 5 fF once.
    set liberty [expr {($rise + $fall + 2 * $clock) * 1e-12 + 5e-15 * 1.2 * 1.2}]
    set share [ratio $liberty [dict get $figures two_cycles_j]]
    list [expr {$share >= 0.9 && $share <= 1.1}] $share
} -match glob -result {1 *}

foreach {corner section supply temp} {tt mos_tt 1.2 25 ss mos_ss 1.08 125} {
    test max-transition-$corner "the cell divides at $corner with a CLK slew equal to its max_transition" -body {
        set slew [attribute [cell_group [liberty $corner] tspc_div2_x1] max_transition]
        set figures [plain_run divides_at_slew.sp [list slew.spice [join [list \
            ".lib cornerMOSlv.lib $section" ".temp $temp" ".param supply = $supply" ".param slew = ${slew}n"] \n]\n] -$corner]
        set levels {}
        foreach edge {2 3 4 5 6 7 8 9 10} {
            lappend levels [dict get $figures q$edge]
        }
        lintel::divides_by_two $levels $supply
    } -result {1 {}}
}

# Division judged by another method than bench/divides.inc, on Q as the plain deck
# rate_plain.sp wrote it: over the 40 input periods after 4 settling ones, Q's period
# from its first and last rising crossing of VDD/2 must be two input periods within
# 1 %, and Q's greatest and least values must reach within 10 % of each rail.
proc plain_division {folder supply period} {
    set path [file join $folder q.txt]
    if {![file isfile $path]} {
        error "$path is missing"
    }
    set begin [expr {0.3e-9 + 4 * $period}]
    set mid [expr {$supply / 2.0}]
    set rises {}
    set top -1e9
    set bottom 1e9
    set last {}
    foreach line [split [string trim [lintel::read_file $path]] \n] {
        if {[llength $line] != 2 || ![string is double -strict [lindex $line 0]]
                || ![string is double -strict [lindex $line 1]]} {
            error "$path: garbled line \"$line\""
        }
        lassign $line time level
        if {$time >= $begin} {
            set top [expr {max($top, $level)}]
            set bottom [expr {min($bottom, $level)}]
            lassign $last before was
            if {$last ne "" && $was <= $mid && $level > $mid} {
                lappend rises [expr {$before + ($mid - $was) * ($time - $before) / ($level - $was)}]
            }
        }
        set last [list $time $level]
    }
    set periods [expr {[llength $rises] - 1}]
    set share ""
    if {$periods > 0} {
        set share [expr {([lindex $rises end] - [lindex $rises 0]) / $periods / (2 * $period)}]
    }
    set divides [expr {$share ne "" && abs($share - 1) <= 0.01
        && $top >= 0.9 * $supply && $bottom <= 0.1 * $supply}]
    return [dict create divides $divides rises [llength $rises] period_share $share top $top bottom $bottom]
}

proc plain_rate {rate tag} {
    set period [expr {1e-9 / $rate}]
    set extra [list rate.spice [join [list ".lib cornerMOSlv.lib mos_tt" ".temp 25" ".param supply = 1.2" \
        ".param period = $period" ".csparam period = {period}"] \n]\n]
    foreach {file cell} {buf.spice sg13g2_buf_4 inv.spice sg13g2_inv_1} {
        dict set extra $file [lintel::read_file [file join $::root build extracted $cell.spice]]
    }
    plain_run rate_plain.sp $extra -$tag
    plain_division [file join $::root build runs crosscheck-rate_plain-$tag] 1.2 $period
}

# fmax against the plain deck at 0.97 and 1.03 times the search's tt figure
foreach {tag share expected} {below 0.97 1 above 1.03 0} {
    test fmax-second-simulation-$tag "the plain deck at $share times the tt fmax gives divides = $expected" -body {
        set result [rate_result tspc_div2_x1 tt]
        dict get [plain_rate [expr {$share * [dict get $result fmax]}] $tag] divides
    } -result $expected
}

# Design review J1: tspc_div2_x1 divides at 5.23275 GHz at tt, where the judge that
# sampled Q at the input edges read a falling Q 11 ps after its crossing as off its rail.
test judge-j1-second-simulation {the plain deck divides at 5.23275 GHz at tt} -body {
    dict get [plain_rate 5.23275 j1] divides
} -result 1

test judge-j1-rate-bench {the rate bench divides at 5.23275 GHz at tt, with Q within 10 % of its rails} -body {
    set figures [lintel::rate_point tspc_div2_x1 tt 5.23275]
    list [dict get $figures divides] [dict get $figures q_rises] [dict get $figures q_mistimed] \
        [expr {[dict get $figures q_level_pct] <= 10}]
} -result {1 8 0 1}

# The second method on written waves: a missing file and a garbled line fail, and a
# divide-by-4 and a Q that stays 11 % from either rail do not divide, where 9 % does.
proc wave_case {name lines} {
    set folder [file join $::root build runs crosscheck-wave-$name]
    file delete -force $folder
    file mkdir $folder
    if {$lines ne ""} {
        lintel::write_file [file join $folder q.txt] [join $lines \n]\n
    }
    return $folder
}

# A square Q of the given period (in input periods of 1 ns) and levels, 0.3 ns in
proc square_wave {span top bottom} {
    set lines {}
    for {set step 0} {$step <= 440} {incr step} {
        set time [expr {$step * 0.1e-9}]
        set phase [expr {fmod($time - 0.3e-9 + 100 * $span * 1e-9, $span * 1e-9) / ($span * 1e-9)}]
        lappend lines [list $time [expr {$phase < 0.5 ? $top : $bottom}]]
    }
    return $lines
}

foreach {name span top bottom expected} {
    divide-by-two 2 1.2 0.0 1
    divide-by-four 4 1.2 0.0 0
    near-vdd 2 1.092 0.0 1
    short-of-vdd 2 1.068 0.0 0
    near-ground 2 1.2 0.108 1
    off-ground 2 1.2 0.132 0
} {
    test plain-division-$name "the second method on a written square Q ($name) gives divides = $expected" -body {
        dict get [plain_division [wave_case $name [square_wave $span $top $bottom]] 1.2 1e-9] divides
    } -result $expected
}

test plain-division-missing {a missing wave file fails} -body {
    plain_division [wave_case missing {}] 1.2 1e-9
} -returnCodes error -match glob -result {*q.txt is missing}

test plain-division-garbled {a garbled wave line fails} -body {
    plain_division [wave_case garbled {{0 0} {1e-10 x}}] 1.2 1e-9
} -returnCodes error -match glob -result {*garbled line "1e-10 x"}

# Duty cycle against its hand calculation from the measured Clk-Q edges. The
# swapped edges would move it by twice the distance from 50 %, which is over 1 %.
foreach corner {tt ss} {
    test duty-hand-$corner "duty cycle at $corner within 0.3 % of 50 % + (fall - rise) / (2 T)" -body {
        set clkq [dict get [rate_result tspc_div2_x1 $corner] clkq]
        set period_ps [expr {1e3 / [dict get $clkq rate]}]
        set hand [expr {50 + 100 * ([dict get $clkq clkq_fall_ps] - [dict get $clkq clkq_rise_ps]) / (2 * $period_ps)}]
        set miss [expr {abs($hand - [dict get $clkq duty_pct])}]
        list [expr {$miss <= 0.3}] [expr {abs($hand - 50) > 0.5}] [format %.2f $hand] [format %.2f [dict get $clkq duty_pct]]
    } -match glob -result {1 1 * *}
}

# The same for the divide by 3 of tspc_div23_x1 with MC high: Q is high for one input
# period of three, plus the fall delay less the rise delay. A judge that took the
# ratio as 2 would read about 50 %.
foreach corner {tt ss} {
    test duty-hand-div3-$corner "divide-by-3 duty cycle at $corner within 0.3 % of 33.3 % + (fall - rise) / (3 T)" -body {
        set clkq [dict get [rate_result tspc_div23_x1_mc1 $corner] clkq]
        set period_ps [expr {1e3 / [dict get $clkq rate]}]
        set hand [expr {100.0 / 3 + 100 * ([dict get $clkq clkq_fall_ps] - [dict get $clkq clkq_rise_ps]) / (3 * $period_ps)}]
        set miss [expr {abs($hand - [dict get $clkq duty_pct])}]
        list [expr {$miss <= 0.3}] [format %.2f $hand] [format %.2f [dict get $clkq duty_pct]]
    } -match glob -result {1 * *}
}

# Lines of pulse.spice for the pulse plain decks at tt: the corner, supply, slew and
# width, and the cell's instance X1 with MC held at the level mc ("" for a cell
# without MC) and its power-up .ic
proc pulse_plain_lines {cell mc slew width} {
    set corner [lintel::corner tt]
    set supply [dict get $corner vdd]
    set lines [list ".lib cornerMOSlv.lib [dict get $corner section]" ".temp [dict get $corner temp]" \
        ".param supply = $supply" ".param slew = $slew" ".param width = $width"]
    if {$mc eq ""} {
        lappend lines "X1 CLK Q VDD VSS $cell"
    } else {
        lappend lines "X1 CLK MC Q VDD VSS $cell" "Vmc MC 0 [expr {$mc * $supply}]"
    }
    foreach {net level} [lintel::start_state $cell] {
        lappend lines ".ic v(x1.[string tolower $net]) = [expr {$level eq "vdd" ? $supply : 0}]"
    }
    return $lines
}

# One short low pulse on the plain deck pulse_low_plain.sp, ending with the third rising
# edge, judged by Q's least and greatest values over the low phase after each other
# rise, where the pulse benches read Q at instants. Returns the edges after which Q was
# off the rail that the cell's sequence gives (ratio 3 for a 2/3 cell with MC high).
proc low_pulse_plain {cell mc slew width tag} {
    set supply [dict get [lintel::corner tt] vdd]
    set ratio [expr {$mc ne "" && $mc ? 3 : 2}]
    set lines [pulse_plain_lines $cell $mc $slew $width]
    set figures [plain_run pulse_low_plain.sp [list pulse.spice [join $lines \n]\n] -$tag $cell]
    set wrong {}
    foreach edge {1 3 4 5 6} {
        if {$edge % $ratio == 1} {
            set off [expr {[dict get $figures qmin$edge] < 0.9 * $supply}]
        } else {
            set off [expr {[dict get $figures qmax$edge] > 0.1 * $supply}]
        }
        if {$off} {
            lappend wrong $edge
        }
    }
    return $wrong
}

# Point of the Liberty's minimum low pulse of a cell at tt: CLK slew and width (s)
proc low_pulse_point {cell point} {
    set table [lintel::liberty_table [liberty tt] $cell CLK fall_constraint]
    return [list [expr {[lindex [dict get $table index_1] 0 $point] * 1e-9}] \
        [expr {[lindex [dict get $table values] 0 $point] * 1e-9}]]
}

# With MC high, a 39.6 ps low pulse that ends with the edge out of state 01 leaves B at
# 1, so Q rises one edge late, and the table must not allow that pulse.
test pulse-low-div23-mc-high-state-01 "at tt and the first CLK slew, a 39.6 ps low pulse from state 01 with MC high miscounts tspc_div23_x1, and its minimum low pulse is wider" -body {
    lassign [low_pulse_point tspc_div23_x1 0] slew width
    set wrong [low_pulse_plain tspc_div23_x1 1 $slew 39.6e-12 div23-mc1-state01]
    list [format %.3f [expr {$slew * 1e12}]] [lindex $wrong 0] [expr {$width > 39.6e-12}] [format %.1f [expr {$width * 1e12}]]
} -match glob -result {15.377 4 1 *}

# From Q low at the second CLK slew, a 125.9 ps low pulse leaves QN between the rails,
# so Q sags in the following low phase before the next rise.
test pulse-low-div2-slow-slew-q-low "at tt and 233.543 ps CLK slew, a 125.9 ps low pulse from Q low leaves Q of tspc_div2_x1 off its rail before the next rise, and its minimum low pulse is wider" -body {
    lassign [low_pulse_point tspc_div2_x1 1] slew width
    set wrong [low_pulse_plain tspc_div2_x1 "" $slew 125.9e-12 div2-slew2-q0]
    list [format %.3f [expr {$slew * 1e12}]] [lindex $wrong 0] [expr {$width > 125.9e-12}] [format %.1f [expr {$width * 1e12}]]
} -match glob -result {233.543 3 1 *}

# A train of count short low phases on the plain deck pulse_train_plain.sp, from the
# one before rise first on, each width long, at tt. Q and CLK are judged by their
# crossings of VDD/2: returns the CLK rises (counted from the first) after which Q rose.
proc low_train_plain {cell mc slew width first count tag} {
    set supply [dict get [lintel::corner tt] vdd]
    set lines [pulse_plain_lines $cell $mc $slew $width]
    lappend lines ".param first = $first" ".param count = $count"
    plain_run pulse_train_plain.sp [list pulse.spice [join $lines \n]\n] -$tag $cell
    return [rise_edges [file join $::root build runs crosscheck-pulse_train_plain-$tag waves.txt] $supply]
}

# CLK rises, counted from the first, after which Q rose through VDD/2, from a wave file
# of ngspice's wrdata with the columns time, CLK, time, Q
proc rise_edges {path supply} {
    if {![file isfile $path]} {
        error "$path is missing"
    }
    set mid [expr {$supply / 2.0}]
    set clock 0
    set edges {}
    set last {}
    foreach line [split [string trim [lintel::read_file $path]] \n] {
        if {[llength $line] != 4} {
            error "$path: garbled line \"$line\""
        }
        foreach value $line {
            if {![string is double -strict $value]} {
                error "$path: garbled line \"$line\""
            }
        }
        lassign $line - clk - q
        if {$last ne ""} {
            lassign $last was_clk was_q
            if {$was_clk <= $mid && $clk > $mid} {
                incr clock
            }
            if {$was_q <= $mid && $q > $mid} {
                lappend edges $clock
            }
        }
        set last [list $clk $q]
    }
    return $edges
}

# The CLK rises after which Q must rise in the first edges of a divide by ratio
proc rise_sequence {ratio edges} {
    set result {}
    for {set edge 1} {$edge <= $edges} {incr edge} {
        if {$edge % $ratio == 1} {
            lappend result $edge
        }
    }
    return $result
}

# The crossing judge on written waves: Q rising after the first and third of four CLK
# rises, a Q that dips back below VDD/2 and rises again in one phase (two rises),
# and a missing file and a garbled line, which fail
test rise-edges-divide-by-two {Q rising after CLK rises 1 and 3 gives {1 3}} -body {
    rise_edges [file join [wave_case rises-two {{0 0 0 0} {1 1.2 1 0} {2 1.2 2 1.2} {3 0 3 1.2} {4 1.2 4 1.2}
        {5 1.2 5 0} {6 0 6 0} {7 1.2 7 0} {8 1.2 8 1.2} {9 0 9 1.2}}] q.txt] 1.2
} -result {1 3}

test rise-edges-glitch {a Q that falls back through VDD/2 and rises again counts twice} -body {
    rise_edges [file join [wave_case rises-glitch {{0 0 0 0} {1 1.2 1 0.7} {2 1.2 2 0.5} {3 1.2 3 0.7}}] q.txt] 1.2
} -result {1 1}

test rise-edges-missing {a missing wave file fails} -body {
    rise_edges [file join [wave_case rises-missing {}] q.txt] 1.2
} -returnCodes error -match glob -result {*is missing}

test rise-edges-garbled {a garbled wave line fails} -body {
    rise_edges [file join [wave_case rises-garbled {{0 0 0 0} {1 1.2 1 x}}] q.txt] 1.2
} -returnCodes error -match glob -result {*garbled line "1 1.2 1 x"}

# At the slowest CLK slew, twelve low phases in a row of 150.9 ps with MC high, from
# the one that ends the edge out of state 10, recharge YA and YB only part of the way,
# the deficits add up and Q rises one edge late; the table must ask for a wider pulse.
test pulse-low-div23-train "at tt and 384.434 ps CLK slew, twelve low phases of 150.9 ps from state 10 with MC high miscount tspc_div23_x1, and its minimum low pulse is wider" -body {
    lassign [low_pulse_point tspc_div23_x1 2] slew width
    set edges [low_train_plain tspc_div23_x1 1 $slew 150.9e-12 2 12 div23-mc1-train]
    list [format %.3f [expr {$slew * 1e12}]] [expr {$edges ne [rise_sequence 3 16]}] \
        [expr {$width > 150.9e-12}] [format %.1f [expr {$width * 1e12}]]
} -match glob -result {384.434 1 1 *}

# Twelve low phases of 1.05 times the table at the slowest CLK slew with MC high,
# from each state, keep the divide by 3 on Q's crossings
foreach {first state} {2 10 3 01 4 00} {
    test pulse-low-div23-train-table-state-$state "at tt and 384.434 ps CLK slew, twelve low phases of 1.05 times the minimum low pulse from state $state with MC high keep tspc_div23_x1 dividing by 3" -body {
        lassign [low_pulse_point tspc_div23_x1 2] slew width
        low_train_plain tspc_div23_x1 1 $slew [expr {1.05 * $width}] $first 12 div23-mc1-table-$state
    } -result [rise_sequence 3 16]
}

# MC setup and hold of tspc_div23_x1, which signoff does not simulate again (no input
# sequence of its own reaches state 10). A plain deck with its own clock and MC sources
# and a longer clock period reads B on its n-latch output at the end of the edge's high
# phase against VDD/2, where lintel's bench asks for BN's fall within 10 % of its delay
# with MC held, or BN within 10 % of VDD, and Q right one edge later. Each kind is taken
# from its table for a falling MC at the fastest CLK and MC slews, where MC moving 5 ps
# inside the figure must land on the right side and 15 ps outside it on the other. The
# setup is about 61 ps and the hold about -58 ps there, so a factor of 2, a swapped MC
# edge (about 11 ps and 6 ps for a rising MC) or a swapped sense all fail. At slow slews
# B can take hundreds of ps to settle near the figure, which the two methods read
# differently.
proc mc_table_point {kind edge {point 0}} {
    set group [expr {$edge eq "rise" ? "rise_constraint" : "fall_constraint"}]
    set table [lintel::liberty_table [liberty tt] tspc_div23_x1 MC $group "timing_type : ${kind}_rising;"]
    set mcslew [lindex [dict get $table index_1] 0 $point]
    set slew [lindex [dict get $table index_2] 0 $point]
    set value [lindex [dict get $table values] $point $point]
    return [list [expr {$slew * 1e-9}] [expr {$mcslew * 1e-9}] [expr {$value * 1e-9}]]
}

proc b_stored {edge slew mcslew offset tag} {
    lassign [expr {$edge eq "rise" ? {0 1} : {1 0}}] from to
    set text [join [list ".param slew = $slew" ".param mcslew = $mcslew" ".param offset = $offset" \
        ".param mc_from = $from" ".param mc_to = $to"] \n]
    return [dict get [plain_run mc_constraint_plain.sp [list mc.spice $text\n] -$tag tspc_div23_x1] stored]
}

# A falling MC loads B with 0 where it lands before the boundary and leaves 1 in B
# where it lands after it.
foreach kind {setup hold} {
    test mc-$kind-fall-second-simulation "MC $kind for a fall of MC at tt, 5 ps inside and 15 ps outside the table's first figure" -body {
        lassign [mc_table_point $kind fall] slew mcslew value
        if {$kind eq "setup"} {
            set inside [b_stored fall $slew $mcslew [expr {-$value - 5e-12}] $kind-fall-inside]
            set outside [b_stored fall $slew $mcslew [expr {-$value + 15e-12}] $kind-fall-outside]
            list $inside $outside [expr {abs($value) > 30e-12}]
        } else {
            set inside [b_stored fall $slew $mcslew [expr {$value + 5e-12}] $kind-fall-inside]
            set outside [b_stored fall $slew $mcslew [expr {$value - 15e-12}] $kind-fall-outside]
            list $inside $outside [expr {abs($value) > 30e-12}]
        }
    } -result [expr {$kind eq "setup" ? {0 1 1} : {1 0 1}}]
}

# At the slowest point of the rising-MC setup table, where both ramps are 384.434 ps, an
# MC that rises 15.6 ps after the CLK edge leaves B at 0 on the plain deck, so the table
# must ask for MC to rise before that.
test mc-setup-rise-slowest-point "at tt and both slews 384.434 ps, MC rising 15.6 ps after CLK loads B with 0, and the rising-MC setup asks for an earlier MC" -body {
    lassign [mc_table_point setup rise end] slew mcslew value
    set stored [b_stored rise $slew $mcslew 15.6e-12 setup-rise-late]
    list [format %.3f [expr {$slew * 1e12}]] [format %.3f [expr {$mcslew * 1e12}]] $stored \
        [expr {$value > -15.6e-12}] [format %.1f [expr {$value * 1e12}]]
} -match glob -result {384.434 384.434 0 1 *}

# The clock-slew row of each cell simulates the CLK max_transition of the committed
# Liberty, at both corners.
foreach entry [lintel::entries [lintel::cells]] {
    test clock-slew-row-$entry "the clock-slew row of $entry equals its CLK max_transition at tt and ss" -body {
        set row [dict get [lintel::spec_rows] ${entry}_clock_slew]
        set cell [lintel::entry_cell $entry]
        set slews {}
        foreach corner {tt ss} {
            set path [file join $::root lib [dict get [lintel::corner $corner] lib].lib]
            lappend slews [expr {1e3 * [attribute [cell_group [lintel::read_file $path] $cell] max_transition]}]
        }
        list [expr {abs([dict get $row at slew_ps] - [lindex $slews 0]) < 0.01}] \
            [expr {abs([lindex $slews 0] - [lindex $slews 1]) < 0.01}]
    } -result {1 1}
}

cleanupTests
