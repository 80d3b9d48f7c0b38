package require Tcl 8.6
package provide lintel 0.1

namespace eval lintel {
    # the kit's flip-flop, wired as a divider on the same benches
    variable reference sg13g2_dfrbp_1
}

# Highest rate that divides. probe is a command prefix that takes a rate in GHz and
# returns a dict with divides and driver_swings (1 or 0). Returns a dict:
#   status found    fmax (last rate that divided), fail (least rate that did not),
#                   driver_limited (the driver stopped swinging at fail), tried
#   status failed   reason: the start did not divide, even halved
#   status limit    reason: no rate failed within the step limit; bound (the last rate
#                   that divided)
# The rate steps up from the start rather than bisecting a wide bracket, because a
# failing divider can divide by 4 and still toggle at a higher rate.
proc lintel::fmax_search {probe start halvings factor steps bisections} {
    set tried {}
    set rate $start
    for {set halved 0} {1} {incr halved} {
        set point [{*}$probe $rate]
        lappend tried $rate [dict get $point divides]
        if {[dict get $point divides]} {
            break
        }
        if {$halved == $halvings} {
            return [dict create status failed tried $tried reason [format \
                "does not divide at %.4g GHz, the start %.4g GHz halved %d times" $rate $start $halvings]]
        }
        set rate [expr {$rate / 2.0}]
    }

    set walk [walk $probe $rate $factor $steps]
    lappend tried {*}[dict get $walk tried]
    if {[dict get $walk fail] eq ""} {
        return [dict create status limit bound [dict get $walk pass] tried $tried reason [format \
            "divides at every step up to %.4g GHz, the step limit (%d steps), so fmax is not found" \
            [dict get $walk pass] $steps]]
    }

    set bracket [bisect $probe [dict get $walk pass] [dict get $walk fail] [dict get $walk failed] \
        $bisections arithmetic]
    return [dict create status found fmax [dict get $bracket pass] fail [dict get $bracket fail] \
        tried [concat $tried [dict get $bracket tried]] \
        driver_limited [expr {![dict get $bracket failed driver_swings]}]]
}

# From a rate that divides, multiplies the rate by factor until one fails, at most steps
# times. Returns the last pass, the first fail ("" at the step limit) with the figures
# of its run, and the rates tried.
proc lintel::walk {probe pass factor steps} {
    set tried {}
    for {set step 1} {$step <= $steps} {incr step} {
        set rate [expr {$pass * $factor}]
        set point [{*}$probe $rate]
        lappend tried $rate [dict get $point divides]
        if {![dict get $point divides]} {
            return [dict create pass $pass fail $rate failed $point tried $tried]
        }
        set pass $rate
    }
    return [dict create pass $pass fail "" failed {} tried $tried]
}

# Bisects between a rate that divides (pass) and one that does not (fail, whose run
# gave failed), at the arithmetic or geometric middle. Returns the last pass and the
# least fail, the figures of that fail's run, and the rates tried.
proc lintel::bisect {probe pass fail failed count middle} {
    set tried {}
    for {set step 0} {$step < $count} {incr step} {
        if {$middle eq "geometric"} {
            set rate [expr {sqrt($pass * $fail)}]
        } else {
            set rate [expr {($pass + $fail) / 2.0}]
        }
        set point [{*}$probe $rate]
        lappend tried $rate [dict get $point divides]
        if {[dict get $point divides]} {
            set pass $rate
        } else {
            set fail $rate
            set failed $point
        }
    }
    return [dict create pass $pass fail $fail failed $failed tried $tried]
}

# Lowest rate that divides, for dynamic cells. probe as for fmax_search. The rate goes
# down by decades from start until one fails (at most decades steps), and the last
# decade is bisected on a log scale. Returns a dict with status found, fmin and fail,
# or status failed or limit with a reason.
proc lintel::fmin_search {probe start decades bisections} {
    set tried {}
    set point [{*}$probe $start]
    lappend tried $start [dict get $point divides]
    if {![dict get $point divides]} {
        return [dict create status failed tried $tried reason [format \
            "does not divide at %.4g GHz, the start of the search" $start]]
    }
    set walk [walk $probe $start 0.1 $decades]
    lappend tried {*}[dict get $walk tried]
    if {[dict get $walk fail] eq ""} {
        return [dict create status limit tried $tried reason [format \
            "divides down to %.4g GHz, the step limit (%d decades), so fmin is not found" \
            [dict get $walk pass] $decades]]
    }
    set bracket [bisect $probe [dict get $walk pass] [dict get $walk fail] [dict get $walk failed] \
        $bisections geometric]
    return [dict create status found fmin [dict get $bracket pass] fail [dict get $bracket fail] \
        tried [concat $tried [dict get $bracket tried]]]
}

# One run of the cell's rate deck, bench/rate_CELL.sp
proc lintel::rate_run_name {cell corner rate} {
    return $cell-$corner-rate-[format %.6g $rate]GHz
}

# One run of the rate bench; cell is a study entry, a 2/3 cell at one MC level
proc lintel::rate_point {cell corner rate} {
    set name [rate_run_name $cell $corner $rate]
    set folder [write_deck_run $name bench/rate_[entry_cell $cell].sp $corner \
        [concat [list rate_ghz [format %.6g $rate]] [entry_params $cell]]]
    set figures [simulate $folder run [judge_figures] ""]
    if {[dict get $figures divides]} {
        foreach key {clkq_rise_ps clkq_fall_ps duty_pct} {
            if {![dict exists $figures $key]} {
                error "$folder: the cell divides but ngspice.log has no figure $key"
            }
        }
    }
    dict set figures folder $folder
    return $figures
}

# Figures that bench/divides.inc prints for every run it judges
proc lintel::judge_figures {} {
    return {divides driver_swings q_rises q_mistimed q_level_pct}
}

# One line on a judged run: whether it divides, and the judge's figures where it does not
proc lintel::division_text {figures} {
    if {[dict get $figures divides]} {
        return divides
    }
    set parts {}
    foreach key [lrange [judge_figures] 1 end] {
        lappend parts "$key [dict get $figures $key]"
    }
    return "does not divide ([join $parts {, }])"
}

# Specification rows of signoff/lintel.toml and its includes, by name
proc lintel::spec_rows {} {
    return [config_tables signoff/lintel.toml spec]
}

# Rate (GHz) of a row that sets rate_ghz, or "" where the row does not exist
proc lintel::row_rate {name} {
    set rows [spec_rows]
    if {![dict exists $rows $name]} {
        return ""
    }
    set row [dict get $rows $name]
    if {![dict exists $row at rate_ghz]} {
        error "specification row $name sets no rate_ghz"
    }
    return [dict get $row at rate_ghz]
}

# Rate of the Clk-Q and duty-cycle point at a corner: the rate of every duty row that
# holds at that corner alone, which must be one rate
proc lintel::clkq_rate {corner} {
    set rates {}
    dict for {name row} [spec_rows] {
        if {![dict exists $row figure] || ![string match *.duty_pct [dict get $row figure]]} {
            continue
        }
        if {![dict exists $row corners] || [dict get $row corners] ne [list $corner]} {
            continue
        }
        if {![dict exists $row at rate_ghz]} {
            error "duty row $name sets no rate_ghz"
        }
        lappend rates [dict get $row at rate_ghz]
    }
    set rates [lsort -unique -real $rates]
    if {[llength $rates] == 0} {
        error "no duty-cycle row of the specification holds at $corner alone, so the Clk-Q rate is not known"
    }
    if {[llength $rates] > 1} {
        error "the duty-cycle rows at $corner set different rates: [join $rates {, }] GHz"
    }
    return [lindex $rates 0]
}

# Start of the fmax search: the cell's floor rate at the corner, from its binding row,
# which it must meet anyway, or the setting fmax_new for a cell with no floor row
proc lintel::start_rate {cell corner} {
    set floor [row_rate ${cell}_floor_$corner]
    if {$floor ne ""} {
        return $floor
    }
    return [setting fmax_new]
}

proc lintel::rate_result_path {cell corner kind} {
    variable root
    return [file join $root build char $cell-$corner-$kind.dict]
}

# Is a rate result missing or older than what it was made from?
proc lintel::rate_result_stale {cell corner kind} {
    return [result_stale [rate_result_path $cell $corner $kind] bench/rate_[entry_cell $cell].sp]
}

# Is a result file missing or older than its deck (a path from the project root), the
# files the deck includes, the netlists of the cells it places, the settings or the
# sign-off configuration?
proc lintel::result_stale {path deck} {
    variable root
    if {![file isfile $path]} {
        return 1
    }
    set deck [file join $root $deck]
    set sources [deck_files $deck]
    lappend sources [file join $root spec char.tcl] {*}[glob -nocomplain -directory [file join $root signoff] *.toml]
    foreach name [deck_cells [inline_deck $deck]] {
        lappend sources [file join $root build extracted $name.spice]
    }
    set written [file mtime $path]
    foreach source $sources {
        if {![file isfile $source] || [file mtime $source] > $written} {
            return 1
        }
    }
    return 0
}

# A rate run for a search, which keeps the run folder of each rate it tries
proc lintel::rate_probe {cell corner kind rate} {
    set figures [rate_point $cell $corner $rate]
    set folder [dict get $figures folder]
    set text [division_text $figures]
    dict set ::lintel::rate_runs($cell,$corner,$kind) [format %.6g $rate] [list $folder $text]
    puts [format "%-16s %-4s %s %s GHz: %s (%s)" $cell $corner $kind [format %.6g $rate] $text $folder]
    flush stdout
    return $figures
}

# A search's result with the run folders of its figure (kind fmax or fmin) and of the
# rate that failed beside it
proc lintel::search_result {cell corner kind search} {
    set result [dict create cell $cell corner $corner search $search]
    if {[dict get $search status] eq "found"} {
        set runs $::lintel::rate_runs($cell,$corner,$kind)
        dict set result $kind [dict get $search $kind]
        dict set result pass_run [lindex [dict get $runs [format %.6g [dict get $search $kind]]] 0]
        lassign [dict get $runs [format %.6g [dict get $search fail]]] folder text
        dict set result fail_run $folder
        dict set result fail_text $text
    }
    return $result
}

# fmax search and the Clk-Q point of one cell at one corner, kept in build/char/
proc lintel::fmax_study {cell corner} {
    set start [start_rate $cell $corner]
    unset -nocomplain ::lintel::rate_runs($cell,$corner,fmax)
    set search [fmax_search [list [namespace current]::rate_probe $cell $corner fmax] $start \
        [setting fmax_halvings] [setting fmax_factor] [setting fmax_steps] [setting fmax_bisections]]
    set result [search_result $cell $corner fmax $search]
    dict set result start $start

    # The search's last pass and first fail can straddle the toggle-rate target, and
    # then one run at the target says which side of it the cell is on.
    set target [row_rate ${cell}_target_$corner]
    if {[straddles $search $target]} {
        set point [rate_point $cell $corner $target]
        dict set result target_run [dict create rate $target divides [dict get $point divides] \
            folder [dict get $point folder]]
    }

    set rate [clkq_rate $corner]
    set point [rate_point $cell $corner $rate]
    dict set result clkq [dict create rate $rate folder [dict get $point folder] divides [dict get $point divides]]
    if {[dict get $point divides]} {
        foreach key {clkq_rise_ps clkq_fall_ps duty_pct} {
            dict set result clkq $key [dict get $point $key]
        }
    }
    write_file [rate_result_path $cell $corner fmax] $result\n
    return $result
}

proc lintel::read_rate_result {cell corner kind} {
    set path [rate_result_path $cell $corner $kind]
    if {![file isfile $path]} {
        error "build/char/[file tail $path] is missing"
    }
    set result [string trim [read_file $path]]
    if {[catch {dict size $result}] || ![dict exists $result search status]} {
        error "build/char/[file tail $path] does not hold a rate search"
    }
    return $result
}

# Runs the search of kind fmax (with its Clk-Q point) or fmin for each cell and corner
# whose result is missing or stale, all at once on the job pool
proc lintel::ensure_rates {names corners kind} {
    variable root
    foreach name [lsort -unique [lmap entry $names {entry_cell $entry}]] {
        ensure_deck bench/rate_$name.sp
    }
    file mkdir [file join $root build char]
    set scripts {}
    foreach name $names {
        foreach corner $corners {
            if {[rate_result_stale $name $corner $kind]} {
                lappend scripts [list [namespace current]::${kind}_study $name $corner]
            }
        }
    }
    parallel $scripts
}

# Prints the cells below the toggle-rate target, from below_target
proc lintel::print_misses {results} {
    set misses [below_target $results]
    if {[llength $misses] == 0} {
        puts "below the toggle-rate target: none of the cells with results"
        return
    }
    puts "below the toggle-rate target:"
    foreach miss $misses {
        puts "  $miss"
    }
}

# Cells and corners of a study command
proc lintel::study_options {given} {
    set options [options $given {-cells all -corners {tt ss}}]
    set names [cell_list [dict get $options -cells]]
    set corners [dict get $options -corners]
    foreach corner $corners {
        corner $corner
    }
    return [list $names $corners]
}

proc lintel::fmax_text {result} {
    set search [dict get $result search]
    if {[dict get $search status] ne "found"} {
        return [dict get $search status]
    }
    set text [format %.3g [dict get $search fmax]]
    if {[dict get $search driver_limited]} {
        append text " driver-limited"
    }
    if {[dict exists $result target_run]} {
        set run [dict get $result target_run]
        append text ", [expr {[dict get $run divides] ? "divides" : "fails"}] at [dict get $run rate]"
    }
    return $text
}

# fmax, Clk-Q and duty cycle of each cell beside the kit's sg13g2_dfrbp_1, from the
# rate bench on the extracted netlists. Searches whose results are missing or stale
# run first, all at once on the job pool.
proc lintel::fmax {args} {
    variable reference
    lassign [study_options $args] names corners
    set names [entries $names]
    lappend names $reference
    require_tools ngspice

    ensure_rates $names $corners fmax

    set results {}
    puts [format "%-16s %-6s %-26s %10s %8s %13s %13s %8s" cell corner fmax_GHz target_GHz \
        clkq_GHz clkq_rise_ps clkq_fall_ps duty_pct]
    foreach name $names {
        foreach corner $corners {
            set result [read_rate_result $name $corner fmax]
            dict set results $name $corner $result
            set target [row_rate ${name}_target_$corner]
            set clkq [dict get $result clkq]
            if {[dict get $clkq divides]} {
                set figures [list [format %.1f [dict get $clkq clkq_rise_ps]] \
                    [format %.1f [dict get $clkq clkq_fall_ps]] [format %.2f [dict get $clkq duty_pct]]]
            } else {
                set figures {"no division" - -}
            }
            puts [format "%-16s %-6s %-26s %10s %8s %13s %13s %8s" $name $corner [fmax_text $result] \
                [expr {$target eq "" ? "-" : $target}] [dict get $clkq rate] {*}$figures]
        }
    }

    print_misses $results
    puts "first rate that does not divide:"
    foreach name $names {
        foreach corner $corners {
            set result [dict get $results $name $corner]
            set search [dict get $result search]
            if {[dict get $search status] ne "found"} {
                puts "  $name $corner: [dict get $search reason]"
            } else {
                puts [format "  %s %s: %.6g GHz %s (%s)" $name $corner [dict get $search fail] \
                    [dict get $result fail_text] [dict get $result fail_run]]
            }
            if {[dict exists $result target_run]} {
                set run [dict get $result target_run]
                puts [format "  %s %s: the target %s GHz lies inside the last step; %s there (%s)" $name $corner \
                    [dict get $run rate] [expr {[dict get $run divides] ? "divides" : "does not divide"}] \
                    [dict get $run folder]]
            }
        }
    }
    return $results
}

# Does a search's bracket hold the target strictly between its last pass and first fail?
proc lintel::straddles {search target} {
    if {$target eq "" || [dict get $search status] ne "found"} {
        return 0
    }
    expr {[dict get $search fmax] < $target && $target < [dict get $search fail]}
}

# Lines for each cell and corner whose fmax misses its toggle-rate target row, or whose
# search found no fmax; results maps cell and corner to an fmax_study result. A cell
# whose run at the target divides meets it, whatever the search's last pass.
proc lintel::below_target {results} {
    set lines {}
    dict for {name corners} $results {
        dict for {corner result} $corners {
            set target [row_rate ${name}_target_$corner]
            if {$target eq ""} {
                continue
            }
            set search [dict get $result search]
            if {[dict get $search status] ne "found"} {
                lappend lines "$name $corner: no fmax ([dict get $search reason]), target $target GHz"
            } elseif {[dict exists $result target_run] && [dict get $result target_run divides]} {
                continue
            } elseif {[dict get $search fmax] < $target} {
                lappend lines [format "%s %s: fmax %.3g GHz, target %s GHz (%s)" $name $corner \
                    [dict get $search fmax] $target [dict get $result pass_run]]
            }
        }
    }
    return $lines
}

# A run of the fmin search. Far below the lowest-rate row the floating nodes of a
# dynamic cell can stop ngspice with "timestep too small". Such a run counts as a rate
# that does not divide, with the solver's message as its reason; any other failure
# stops the search.
proc lintel::fmin_run {cell corner rate} {
    variable root
    if {![catch {rate_probe $cell $corner fmin $rate} figures]} {
        return $figures
    }
    set message $figures
    set folder build/runs/[rate_run_name $cell $corner $rate]
    set log [file join $root $folder ngspice.log]
    if {![file isfile $log] || ![regexp {Timestep too small[^\n]*} [read_file $log] reason]} {
        error $message
    }
    set text "does not divide (ngspice stopped: [string trim $reason])"
    dict set ::lintel::rate_runs($cell,$corner,fmin) [format %.6g $rate] [list $folder $text]
    puts [format "%-16s %-4s fmin %s GHz: %s (%s)" $cell $corner [format %.6g $rate] $text $folder]
    flush stdout
    return [dict create divides 0 folder $folder]
}

# fmin search of one dynamic cell at one corner, kept in build/char/
proc lintel::fmin_study {cell corner} {
    unset -nocomplain ::lintel::rate_runs($cell,$corner,fmin)
    set search [fmin_search [list [namespace current]::fmin_run $cell $corner] \
        [setting fmin_start] [setting fmin_decades] [setting fmin_bisections]]
    set result [search_result $cell $corner fmin $search]
    write_file [rate_result_path $cell $corner fmin] $result\n
    return $result
}

# Lowest rate that divides, for each dynamic cell: a cell with a lowest-rate row in the
# specification. This is a study; the binding row is the one fixed rate that signoff runs.
proc lintel::fmin {args} {
    lassign [study_options $args] names corners
    set names [entries $names]
    set rows [spec_rows]
    set dynamic {}
    foreach name $names {
        if {[dict exists $rows ${name}_lowest_rate]} {
            lappend dynamic $name
        } else {
            puts "$name has no lowest-rate row, so it is taken as a static cell and has no fmin"
        }
    }
    require_tools ngspice
    ensure_rates $dynamic $corners fmin

    set results {}
    puts [format "%-16s %-6s %10s %10s  %s" cell corner fmin_MHz row_MHz run]
    foreach name $dynamic {
        set row [row_rate ${name}_lowest_rate]
        foreach corner $corners {
            set result [read_rate_result $name $corner fmin]
            dict set results $name $corner $result
            set search [dict get $result search]
            if {[dict get $search status] eq "found"} {
                puts [format "%-16s %-6s %10.4g %10.4g  %s" $name $corner [expr {[dict get $search fmin] * 1e3}] \
                    [expr {$row * 1e3}] [dict get $result pass_run]]
            } else {
                puts [format "%-16s %-6s %10s %10.4g  %s" $name $corner [dict get $search status] \
                    [expr {$row * 1e3}] [dict get $search reason]]
            }
        }
    }
    return $results
}
