package require tcltest 2.5
namespace import ::tcltest::*

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require lintel

set cases [file join [file dirname [file normalize [info script]]] cases]
set root $lintel::root
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] lintel-fmax-test-[pid]]
file delete -force $scratch
file mkdir [file join $scratch signoff]

# A stand-in for a rate run: divides below pass_below, the driver swings below
# swing_below, and "divides" again from again_from on, as a divider that divides by 4
# would look to a judge that only counts Q edges.
proc probe {pass_below swing_below again_from rate} {
    incr ::calls
    set divides [expr {$rate < $pass_below || ($again_from ne "" && $rate >= $again_from)}]
    return [dict create divides $divides driver_swings [expr {$rate < $swing_below}]]
}

proc fmin_probe {pass_from rate} {
    incr ::calls
    return [dict create divides [expr {$rate >= $pass_from}] driver_swings 1]
}

proc rounded {result keys} {
    set values {}
    foreach key $keys {
        set value [dict get $result $key]
        lappend values [expr {[string is double -strict $value] ? [format %.4g $value] : $value}]
    }
    return $values
}

# Runs a test deck from tests/cases at tt and returns its figures.
proc deck_run {deck params} {
    set name test-[file rootname $deck]
    foreach {key value} $params {
        append name -$key$value
    }
    set folder [lintel::write_deck_run $name tests/cases/$deck tt $params]
    return [lintel::simulate $folder run [lintel::judge_figures] ""]
}

proc fake_rate {deck rate rise fall {top 1.0} {bottom 0.0}} {
    deck_run $deck [list rate_ghz $rate q_top $top q_bottom $bottom q_rise_ps $rise q_fall_ps $fall]
}

# A Q of set shape beside an ideal CLK at 2 GHz (tests/cases/judge_shaped.sp), as a
# divide-by-2 unless the arguments say otherwise
proc shaped {args} {
    set params [dict merge {rate_ghz 2 divide_by 2 q_period 2 q_skew 0 q_sag 1 q_top 1 q_bottom 0} $args]
    deck_run judge_shaped.sp $params
}

# fmax search

test fmax-halved-at-limit {a start that divides only after the third halving is searched from there} -body {
    set ::calls 0
    set result [lintel::fmax_search {probe 1.01 99 {}} 8.0 3 1.05 16 3]
    list [dict get $result status] [lrange [dict get $result tried] 0 7]
} -result {found {8.0 0 4.0 0 2.0 0 1.0 1}}

test fmax-halved-past-limit {a start that needs a fourth halving fails with its reason} -body {
    lintel::fmax_search {probe 0.99 99 {}} 8.0 3 1.05 16 3
} -match glob -result {status failed tried * reason {does not divide at 1 GHz, the start 8 GHz halved 3 times}}

# The search as configured in spec/char.tcl: from a floor rate of 4.0 GHz, 20 steps
# of 5 % reach 4.0 * 1.05 ** 20 = 10.61 GHz.
proc configured {probe start} {
    lintel::fmax_search $probe $start [lintel::setting fmax_halvings] [lintel::setting fmax_factor] \
        [lintel::setting fmax_steps] [lintel::setting fmax_bisections]
}

test fmax-fails-at-last-step {a first failure at the last step is bisected into a figure} -body {
    # 4.0 * 1.05 ** 19 = 10.11 divides and 4.0 * 1.05 ** 20 = 10.61 does not
    set result [configured {probe 10.3 99 {}} 4.0]
    concat [rounded $result {status fmax fail}] [expr {[llength [dict get $result tried]] / 2}]
} -result {found 10.3 10.36 24}

test fmax-past-step-limit {a cell that still divides after the last step has no figure} -body {
    set result [configured {probe 10.7 99 {}} 4.0]
    list [dict get $result status] [dict exists $result fmax] [format %.4g [dict get $result bound]] [dict get $result reason]
} -result {limit 0 10.61 {divides at every step up to 10.61 GHz, the step limit (20 steps), so fmax is not found}}

test fmax-first-search {a cell of 5.1 GHz gets its figure on its first search from the 4.0 GHz floor} -body {
    rounded [configured {probe 5.1 99 {}} 4.0] {status fmax}
} -result {found 5.075}

test fmax-start-from-floor {the search starts at the cell's floor row, and at 2 GHz for a cell with none} -body {
    list [lintel::start_rate tspc_div2_x1 tt] [lintel::start_rate tspc_div2_x1 ss] [lintel::start_rate sg13g2_dfrbp_1 tt]
} -result {4.0 2.4 2.0}

test fmax-divide-by-four-band {a cell that fails from 3 GHz and toggles again from 4 GHz is never given a rate past 3 GHz} -body {
    set result [lintel::fmax_search {probe 3.0 99 4.0} 2.0 3 1.05 16 3]
    list [dict get $result status] [expr {[dict get $result fmax] < 3.0}] [expr {[dict get $result fail] >= 3.0}] \
        [expr {[dict get $result fail] < 3.1}]
} -result {found 1 1 1}

test fmax-driver-stops-first {the driver stops swinging below the cell's limit, so the figure is driver-limited} -body {
    dict get [lintel::fmax_search {probe 2.0 1.9 {}} 1.0 3 1.05 16 3] driver_limited
} -result 1

test fmax-cell-stops-first {the cell stops below the driver's limit, so the figure is not driver-limited} -body {
    dict get [lintel::fmax_search {probe 2.0 2.05 {}} 1.0 3 1.05 16 3] driver_limited
} -result 0

# fmin search

test fmin-fails-at-last-decade {a first failure at the fourth decade is bisected into a figure} -body {
    rounded [lintel::fmin_search {fmin_probe 1.01e-5} 0.1 4 2] {status fmin fail}
} -result {found 1.778e-5 1e-5}

test fmin-past-decade-limit {a cell that still divides four decades down has no figure} -body {
    set result [lintel::fmin_search {fmin_probe 0.99e-5} 0.1 4 2]
    list [dict get $result status] [dict exists $result fmin] [dict get $result reason]
} -result {limit 0 {divides down to 1e-05 GHz, the step limit (4 decades), so fmin is not found}}

test fmin-start-fails {a cell that fails at the start of the search has no figure} -body {
    dict get [lintel::fmin_search {fmin_probe 0.2} 0.1 4 2] reason
} -result {does not divide at 0.1 GHz, the start of the search}

test fmin-bisects-on-log-scale {the last decade is bisected at its geometric middle} -body {
    rounded [lintel::fmin_search {fmin_probe 3e-4} 0.1 4 2] {fmin fail}
} -result {0.0003162 0.0001778}

# toggle-rate target list

proc study {fmax} {
    dict create search [dict create status found fmax $fmax fail [expr {$fmax * 1.01}] driver_limited 0] \
        pass_run build/runs/run-$fmax
}

test target-tt-below {of two corners, only the one below its target is listed (tt below)} -body {
    lintel::below_target [dict create tspc_div2_x1 [dict create tt [study 5.9] ss [study 3.6]]]
} -result {{tspc_div2_x1 tt: fmax 5.9 GHz, target 6.0 GHz (build/runs/run-5.9)}}

test target-ss-below {of two corners, only the one below its target is listed (ss below)} -body {
    lintel::below_target [dict create tspc_div2_x1 [dict create tt [study 6.1] ss [study 3.4]]]
} -result {{tspc_div2_x1 ss: fmax 3.4 GHz, target 3.5 GHz (build/runs/run-3.4)}}

test target-no-figure {a search with no figure is listed with its reason, and a cell with no target row is not} -body {
    lintel::below_target [dict create tspc_div2_x1 [dict create tt {search {status limit reason {step limit}}}] \
        sg13g2_dfrbp_1 [dict create tt [study 1.0]]]
} -result {{tspc_div2_x1 tt: no fmax (step limit), target 6.0 GHz}}

# A search whose last pass and first fail straddle the target, with the run at the target
proc straddled {divides} {
    dict create search {status found fmax 5.98 fail 6.02 driver_limited 0} pass_run build/runs/run-5.98 \
        target_run [dict create rate 6.0 divides $divides folder build/runs/run-6]
}

test target-straddled-divides {a cell whose last pass is below the target but that divides at the target is not listed} -body {
    lintel::below_target [dict create tspc_div2_x1 [dict create tt [straddled 1]]]
} -result {}

test target-straddled-fails {a cell that does not divide at the target inside its last step is listed} -body {
    lintel::below_target [dict create tspc_div2_x1 [dict create tt [straddled 0]]]
} -result {{tspc_div2_x1 tt: fmax 5.98 GHz, target 6.0 GHz (build/runs/run-5.98)}}

foreach {name fmax fail expected} {
    inside 5.98 6.02 1   below-pass 6.01 6.05 0   at-fail 5.95 6.0 0   above-fail 5.9 5.95 0
} {
    test straddles-$name "a bracket from $fmax to $fail GHz straddles a 6.0 GHz target: $expected" -body {
        lintel::straddles [dict create status found fmax $fmax fail $fail] 6.0
    } -result $expected
}

test straddles-no-figure {a search with no figure or a cell with no target row straddles nothing} -body {
    list [lintel::straddles {status limit} 6.0] [lintel::straddles {status found fmax 5.98 fail 6.02} {}]
} -result {0 0}

# specification rows

test clkq-rate-from-rows {the Clk-Q rate of each corner is that of its duty rows} -body {
    list [lintel::clkq_rate tt] [lintel::clkq_rate ss]
} -result {2.0 1.0}

test clkq-rate-disagree {duty rows at one corner with two rates are an error} -setup {
    file copy -force [file join $cases config_duty_tt.toml] [file join $scratch signoff lintel.toml]
    set lintel::root $scratch
} -body {
    lintel::clkq_rate tt
} -cleanup {
    set lintel::root $root
} -returnCodes error -result {the duty-cycle rows at tt set different rates: 2.0, 2.5 GHz}

test clkq-rate-none {a corner with no duty row is an error} -setup {
    file copy -force [file join $cases config_duty_tt.toml] [file join $scratch signoff lintel.toml]
    set lintel::root $scratch
} -body {
    lintel::clkq_rate ss
} -cleanup {
    set lintel::root $root
} -returnCodes error -result {no duty-cycle row of the specification holds at ss alone, so the Clk-Q rate is not known}

test row-rate {a row's rate comes from its at table, a missing row gives none, and a stretch row reads as true} -setup {
    file copy -force [file join $cases config_duty_tt.toml] [file join $scratch signoff lintel.toml]
    set lintel::root $scratch
} -body {
    list [lintel::row_rate second_target_tt] [lintel::row_rate nothing_tt] \
        [dict get [lintel::spec_rows] second_target_tt stretch]
} -cleanup {
    set lintel::root $root
} -result {6.0 {} 1}

test row-rate-garbled {an at table whose value is neither a string nor a number is an error naming its line} -setup {
    file copy -force [file join $cases config_garbled_at.toml] [file join $scratch signoff lintel.toml]
    set lintel::root $scratch
} -body {
    lintel::row_rate first_floor_tt
} -cleanup {
    set lintel::root $root
} -returnCodes error -result {signoff/lintel.toml line 6: rate_ghz = fast is not a key and a string or number}

test rate-result-garbled {a kept rate result that does not hold a search is an error, and a missing one too} -setup {
    file mkdir [file join $scratch build char]
    lintel::write_file [file join $scratch build char demo-tt-fmax.dict] "cell demo corner tt fmax\n"
    set lintel::root $scratch
} -body {
    list [catch {lintel::read_rate_result demo tt fmax} message] $message \
        [catch {lintel::read_rate_result demo ss fmax} message] $message
} -cleanup {
    set lintel::root $root
} -result {1 {build/char/demo-tt-fmax.dict does not hold a rate search} 1 {build/char/demo-ss-fmax.dict is missing}}

# plain deck reader

test plain-reader-good {figures come from "name = value" lines, and ngspice's own measure lines are passed over} -setup {
    file mkdir [file join $scratch build runs plain]
    file copy -force [file join $cases log_plain_good.log] [file join $scratch build runs plain ngspice.log]
    set lintel::root $scratch
} -body {
    lintel::read_figures build/runs/plain {divides duty_pct} ""
} -cleanup {
    set lintel::root $root
} -result {divides 1 driver_swings 1 q_rises 8 q_mistimed 0 q_level_pct 0.840276 clkq_rise_ps 102.83 clkq_fall_ps 141.33 duty_pct 53.866}

foreach {name log message} {
    empty log_plain_empty.log {*garbled figure line "duty_pct = "*}
    cut-short log_plain_cut_short.log {*stops before the end mark*}
} {
    test plain-reader-$name "a plain log that is $name fails" -setup {
        file mkdir [file join $scratch build runs plain]
        file copy -force [file join $cases $log] [file join $scratch build runs plain ngspice.log]
        set lintel::root $scratch
    } -body {
        lintel::read_figures build/runs/plain {divides} ""
    } -cleanup {
        set lintel::root $root
    } -returnCodes error -match glob -result $message
}

# deck writer

test inline-deck {project includes are put in line, $ROOT ones and those relative to their file} -body {
    set text [lintel::inline_deck [file join $root bench rate_tspc_div2_x1.sp]]
    list [string match "lintel rate bench for tspc_div2_x1\n*" $text] [regexp -line {^\s*let outputs = 8$} $text] [regexp -line {^let q_points = length\(time\)$} $text] \
        [regexp -nocase -line {^\s*\.include} $text] [lintel::deck_cells $text]
} -result {1 1 1 0 {sg13g2_buf_4 sg13g2_inv_1 tspc_div2_x1}}

test deck-files {the files of a deck are the deck and every project file it includes} -body {
    set files {}
    foreach path [lintel::deck_files [file join $root bench rate_tspc_div2_x1.sp]] {
        lappend files [file tail $path]
    }
    set files
} -result {crossings.inc divides.inc rate.inc rate_tspc_div2_x1.sp}

test deck-cells-defined {a subcircuit the deck defines is not a cell to supply} -body {
    lintel::deck_cells [lintel::inline_deck [file join $root tests cases judge_rate_div4.sp]]
} -result {sg13g2_buf_4 sg13g2_inv_1}

test inline-deck-missing {an include that is missing is an error naming it} -setup {
    file mkdir [file join $scratch bench]
    lintel::write_file [file join $scratch bench broken.sp] "broken deck\n.include \$ROOT/bench/absent.inc\n.end\n"
    set lintel::root $scratch
} -body {
    lintel::inline_deck [file join $scratch bench broken.sp]
} -cleanup {
    set lintel::root $root
} -returnCodes error -result {bench/absent.inc is missing}

test deck-run-unused-parameter {a parameter that the deck never uses is refused, as signoff refuses it} -body {
    lintel::write_deck_run test-unused bench/rate_tspc_div2_x1.sp tt {rate_ghz 2 slew_ps 30}
} -returnCodes error -result {bench/rate_tspc_div2_x1.sp never uses {slew_ps}, which the run sets}

test deck-run-garbled-parameter {a parameter that is not a number is refused} -body {
    lintel::write_deck_run test-garbled bench/rate_tspc_div2_x1.sp tt {rate_ghz fast}
} -returnCodes error -result {parameter rate_ghz of run test-garbled is fast, not a number}

test deck-run-missing-cell {a placed cell with no extracted netlist is refused with the command that writes it} -setup {
    file mkdir [file join $scratch bench] [file join $scratch build extracted]
    foreach file {lintel.toml lintel.limits.toml} {
        file copy -force [file join $root signoff $file] [file join $scratch signoff $file]
    }
    lintel::write_file [file join $scratch bench lone.sp] "lone cell\nXdut CLK Q VDD VSS absent_cell\n.end\n"
    set lintel::root $scratch
} -body {
    lintel::write_deck_run test-lone bench/lone.sp tt {}
} -cleanup {
    set lintel::root $root
} -returnCodes error -result {build/extracted/absent_cell.spice is missing (lintel::build writes it)}

# fmin runs that stop the solver

proc stopped_probe {text script} {
    set folder [file join $::scratch build runs demo-tt-rate-1e-05GHz]
    file mkdir $folder
    lintel::write_file [file join $folder ngspice.log] $text
    rename lintel::rate_probe saved_rate_probe
    proc lintel::rate_probe {args} {
        error "build/runs/demo-tt-rate-1e-05GHz: ngspice exited with status 1 (see ngspice.log)"
    }
    set lintel::root $::scratch
    try {
        uplevel 1 $script
    } finally {
        set lintel::root $::root
        rename lintel::rate_probe {}
        rename saved_rate_probe lintel::rate_probe
        file delete -force $folder
    }
}

test fmin-stopped-run {a run that ngspice stops with timestep too small counts as a rate that does not divide} -body {
    stopped_probe "doAnalyses: TRAN:  Timestep too small; time = 0.0028, timestep = 2.5e-18: trouble with node \"xdut.bn\"\n" {
        set figures [lintel::fmin_run demo tt 1e-5]
    }
    list [dict get $figures divides] [dict get $::lintel::rate_runs(demo,tt,fmin) 1e-05]
} -cleanup {
    unset -nocomplain ::lintel::rate_runs(demo,tt,fmin)
} -match glob -output {*ngspice stopped: Timestep too small*} \
    -result {0 {build/runs/demo-tt-rate-1e-05GHz {does not divide (ngspice stopped: Timestep too small; time = 0.0028, timestep = 2.5e-18: trouble with node "xdut.bn")}}}

test fmin-other-failure {a run that fails for any other reason stops the search} -body {
    stopped_probe "Error: could not find a valid modelname\n" {
        lintel::fmin_run demo tt 1e-5
    }
} -returnCodes error -result {build/runs/demo-tt-rate-1e-05GHz: ngspice exited with status 1 (see ngspice.log)}

test fmin-missing-log {a failed run with no log stops the search} -body {
    set lintel::root $::scratch
    rename lintel::rate_probe saved_rate_probe
    proc lintel::rate_probe {args} {
        error "build/runs/none-tt-rate-1e-05GHz: ngspice could not be started"
    }
    lintel::fmin_run none tt 1e-5
} -cleanup {
    set lintel::root $::root
    rename lintel::rate_probe {}
    rename saved_rate_probe lintel::rate_probe
} -returnCodes error -result {build/runs/none-tt-rate-1e-05GHz: ngspice could not be started}

test planned-cell {a planned cell gives a line, not an error, and the drawn cells stay} -body {
    lintel::cell_list {tspc_div2_x1 tspcso_div2_x1 c2mos_div2_x1}
} -output "tspcso_div2_x1 is planned but not drawn yet (no cells/tspcso_div2_x1/tspcso_div2_x1.sch and tspcso_div2_x1.tcl), so it is left out\n" \
    -result {c2mos_div2_x1 tspc_div2_x1}

test report-not-found {a cell with no rate result is reported as not found, with the command that makes it} -setup {
    foreach file {lintel.toml lintel.limits.toml} {
        file copy -force [file join $root signoff $file] [file join $scratch signoff $file]
    }
    set lintel::root $scratch
} -body {
    lintel::report
} -cleanup {
    set lintel::root $root
} -match glob -output {*sg13g2_dfrbp_1   tt     fmax not found (lintel::fmax makes it)
sg13g2_dfrbp_1   ss     fmax not found (lintel::fmax makes it)*}

# The division judge and the Clk-Q measures of bench/rate.inc on ideal dividers

lintel::extract_kit {sg13g2_buf_4 sg13g2_inv_1}

test judge-divide-by-two {an ideal divide-by-2 divides, with 8 Q rises on time} -body {
    rounded [fake_rate judge_rate_div2.sp 2 50 80] {divides driver_swings q_rises q_mistimed}
} -result {1 1 8 0}

test judge-divide-by-three {an ideal divide-by-3 does not divide by 2: too few rises, each a period late} -body {
    set figures [fake_rate judge_rate_div3.sp 2 50 80]
    list [dict get $figures divides] [expr {[dict get $figures q_rises] in {5 6}}] \
        [expr {[dict get $figures q_mistimed] == [dict get $figures q_rises] - 1}]
} -result {0 1 1}

test judge-divide-by-four {an ideal divide-by-4 does not divide by 2: 4 rises, each two periods late} -body {
    rounded [fake_rate judge_rate_div4.sp 2 50 80] {divides driver_swings q_rises q_mistimed}
} -result {0 1 4 3}

# Q levels just inside and just past 10 % of each rail; q_level_pct is the distance
foreach {name top bottom expected level} {
    top-inside 0.91 0.0 1 9   top-past 0.89 0.0 0 11
    bottom-inside 1.0 0.09 1 9   bottom-past 1.0 0.11 0 11
} {
    test judge-level-$name "a Q from [expr {$bottom * 100}] to [expr {$top * 100}] % of VDD gives divides = $expected" -body {
        set figures [fake_rate judge_rate_div2.sp 2 50 80 $top $bottom]
        list [dict get $figures divides] [expr {abs([dict get $figures q_level_pct] - $level) < 0.01}]
    } -result [list $expected 1]
}

# Design review J1: with an ideal CLK at 2 GHz, a flip-flop delay of 481.5 ps puts each
# Q crossing 1 ps before the next CLK ramp starts, where a judge that samples Q at the
# input edges reads it off its rail.
test judge-edge-before-input-edge {a divider whose Q edges cross 1 ps before the input edges divides} -body {
    set figures [deck_run judge_clock.sp {rate_ghz 2 clk_top 1.0 clk_bottom 0.0 q_rise_ps 481.5 q_fall_ps 481.5}]
    list {*}[rounded $figures {divides q_rises q_mistimed}] \
        [expr {abs([dict get $figures q_rise_lead_ps] - 1) < 0.3}] [expr {abs([dict get $figures q_fall_lead_ps] - 1) < 0.3}]
} -result {1 8 0 1 1}

# Rises that come alternately q_skew early and late, against the quarter period
foreach {name skew expected mistimed} {inside 0.24 1 0 past 0.26 0 7} {
    test judge-interval-$name "rises off by $skew input periods give divides = $expected" -body {
        rounded [shaped q_skew $skew] {divides q_rises q_mistimed}
    } -result [list $expected 8 $mistimed]
}

test judge-shaped-divider {the shaped Q as a clean divide-by-2 divides} -body {
    rounded [shaped] {divides q_rises q_mistimed}
} -result {1 8 0}

# Design review V1: Q reaches VDD after each rise and sags linearly to 70 % of VDD by
# its fall. The judge reads Q up to the guard of 100 ps before the fall crossing, at
# 402.9 ps of the 500 ps high time, where the hand figure is 1.2 - 0.36 * 392.9 / 490
# = 0.911 V, 24.05 % of VDD from the rail.
test judge-sag {a Q that sags to 70 % of VDD before its fall does not divide} -body {
    set figures [shaped q_sag 0.7]
    list [dict get $figures divides] [dict get $figures q_rises] [expr {abs([dict get $figures q_level_pct] - 24.05) < 0.2}]
} -result {0 8 1}

# Every rise within a quarter period of its place, but 7 or 9 of them in the window
foreach {name span rises} {seven 2.24 7 nine 1.78 9} {
    test judge-rises-$name "a Q of period $span input periods rises $rises times and does not divide" -body {
        rounded [shaped q_period $span] {divides q_rises q_mistimed}
    } -result [list 0 $rises 0]
}

# Q held at VDD / 2 on both levels of the wave; rounding at its breakpoints can count
# as crossings, so only the verdict and the level are fixed.
test judge-mid-rail {a Q stopped at mid-rail does not divide} -body {
    rounded [shaped q_top 0.5 q_bottom 0.5] {divides q_level_pct}
} -result {0 50}

test judge-missing-q {a bench with no net q fails, naming v(q)} -body {
    deck_run judge_no_q.sp {rate_ghz 2}
} -returnCodes error -match glob -result {*ngspice reported an error: RHS "length(v(q))" invalid*}

test judge-garbled-ratio {a ratio that is not a whole number fails, naming ratio} -body {
    shaped divide_by 2.5
} -returnCodes error -match glob -result {*division judge: ratio is 2.5, not a whole number of input periods*}

foreach {name top bottom expected} {
    top-inside 0.91 0.0 1   top-past 0.89 0.0 0
    bottom-inside 1.0 0.09 1   bottom-past 1.0 0.11 0
} {
    test judge-driver-$name "a CLK from [expr {$bottom * 100}] to [expr {$top * 100}] % of VDD gives driver_swings = $expected" -body {
        rounded [deck_run judge_clock.sp [list rate_ghz 2 clk_top $top clk_bottom $bottom q_rise_ps 5 q_fall_ps 5]] \
            {driver_swings divides}
    } -result [list $expected $expected]
}

# With flip-flop delays of 50 ps (rise) and 80 ps (fall) and a 10 ps output ramp, Clk-Q
# is the delay plus 5 ps, and the duty cycle is 50 % + (fall - rise) / (2 T).
foreach {name rise fall} {slower-fall 50 80 slower-rise 80 50} {
    test judge-clkq-$name "Clk-Q and duty on an ideal divider with Q rise $rise ps and fall $fall ps" -body {
        set figures [fake_rate judge_rate_div2.sp 2 $rise $fall]
        set hand [expr {50 + 100 * ($fall - $rise) / (2 * 500.0)}]
        list [expr {abs([dict get $figures clkq_rise_ps] - $rise - 5) < 4}] \
            [expr {abs([dict get $figures clkq_fall_ps] - $fall - 5) < 4}] \
            [expr {abs([dict get $figures duty_pct] - $hand) < 0.3}]
    } -result {1 1 1}
}

test fmax-driver-limited-run {an ideal divider's fmax on the rate bench is set by sg13g2_buf_4, and marked so} -body {
    set probe {apply {{rate} {fake_rate judge_rate_div2.sp [format %.6g $rate] 5 5}}}
    set result [lintel::fmax_search $probe 8.0 3 1.05 16 3]
    list [dict get $result status] [dict get $result driver_limited]
} -result {found 1}

file delete -force $scratch
cleanupTests
