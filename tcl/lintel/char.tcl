package require Tcl 8.6
package provide lintel 0.1

namespace eval lintel {}

# Settings from spec/char.tcl, read again only when the project root changes
proc lintel::setting {name} {
    variable root
    variable settings_root
    if {![info exists settings_root] || $settings_root ne $root} {
        set path [file join $root spec char.tcl]
        if {![file isfile $path]} {
            error "spec/char.tcl is missing"
        }
        if {[namespace exists ::lintel::settings]} {
            namespace delete ::lintel::settings
        }
        uplevel #0 [list source $path]
        set settings_root $root
    }
    if {![info exists ::lintel::settings::$name]} {
        error "spec/char.tcl sets no $name"
    }
    return [set ::lintel::settings::$name]
}

# Power-up nets of a cell, from its start key in signoff/lintel.toml
proc lintel::start_state {cell} {
    set cells [config_tables signoff/lintel.toml cell]
    if {![dict exists $cells $cell start]} {
        error "signoff/lintel.toml gives no start for $cell"
    }
    return [dict get $cells $cell start]
}

# Checks the Q levels read after each rising CLK edge from state 0 against a divider's
# sequence: high after edge i where i mod ratio is 1 and low otherwise, each within the
# level share of its rail. Returns {1 ""} or {0 reason}.
proc lintel::follows_sequence {levels vdd share ratio} {
    if {![string is integer -strict $ratio] || $ratio < 2} {
        error "the ratio must be a whole number of at least 2, not \"$ratio\""
    }
    if {[llength $levels] <= $ratio} {
        error "too few Q levels to judge a divide by $ratio ([llength $levels])"
    }
    set edge 1
    foreach level $levels {
        if {![string is double -strict $level]} {
            error "Q level after edge $edge is not a number: $level"
        }
        set high [expr {$edge % $ratio == 1}]
        if {$high ? $level < (1.0 - $share) * $vdd : $level > $share * $vdd} {
            return [list 0 [format "Q is %.3f V after edge %d, not within %g %% of %s" $level $edge \
                [expr {$share * 100}] [expr {$high ? "VDD" : "ground"}]]]
        }
        incr edge
    }
    return {1 {}}
}

# Each value the greatest of the lists at its place, for the pulse widths of the MC
# levels of a 2/3 cell
proc lintel::widest {lists} {
    if {[llength $lists] == 0} {
        error "no widths to take the widest of"
    }
    set result {}
    foreach list $lists {
        if {[llength $list] != [llength [lindex $lists 0]]} {
            error "width lists of [llength [lindex $lists 0]] and [llength $list] values"
        }
        set index 0
        foreach value $list {
            if {![string is double -strict $value]} {
                error "width $index is not a number: $value"
            }
            if {[llength $result] <= $index} {
                lappend result $value
            } elseif {$value > [lindex $result $index]} {
                lset result $index $value
            }
            incr index
        }
    }
    return $result
}

# Checks Q levels sampled just before successive rising CLK edges: each within the
# level share of its rail, and alternating. Returns {1 ""} or {0 reason}.
proc lintel::divides_by_two {levels vdd {share 0.1}} {
    if {[llength $levels] < 2} {
        error "too few Q levels to judge division ([llength $levels])"
    }
    set previous ""
    set index 0
    foreach level $levels {
        if {![string is double -strict $level]} {
            error "Q level $index is not a number: $level"
        }
        if {$level <= $share * $vdd} {
            set bit 0
        } elseif {$level >= (1.0 - $share) * $vdd} {
            set bit 1
        } else {
            return [list 0 [format "Q level %d is %.3f V, not within %g %% of a rail" \
                $index $level [expr {$share * 100}]]]
        }
        if {$previous ne "" && $bit == $previous} {
            return [list 0 "Q stays [expr {$bit ? {high} : {low}}] across edge $index"]
        }
        set previous $bit
        incr index
    }
    return {1 {}}
}

# Slowest slew search: start, start * factor, ... for at most steps lengthenings.
# divides is a command prefix that takes a slew and returns 1 or 0. Returns a dict:
#   status found   slowest (last slew that divides), failed (first that does not)
#   status end     slowest (the last slew of the search, which divided), reason
proc lintel::slew_search {divides start factor steps} {
    set slew $start
    set last ""
    for {set step 0} {$step <= $steps} {incr step} {
        if {![{*}$divides $slew]} {
            if {$last eq ""} {
                error [format "does not divide at the first CLK slew, %.1f ps" [expr {$slew * 1e12}]]
            }
            return [dict create status found slowest $last failed $slew steps $step]
        }
        set last $slew
        set slew [expr {$slew * $factor}]
    }
    return [dict create status end slowest $last steps $steps reason [format \
        "divides at every slew up to %.1f ps, the end of the search (%d steps), which is taken as its slowest slew" \
        [expr {$last * 1e12}] $steps]]
}

# Least pulse width that works. works is a command prefix that takes a width and
# returns 1 or 0. From guess, widths step by factor towards the edge until one pass
# and one fail bracket it (at most steps), then the bracket is bisected. Returns the
# least passing width found; a width that is not bracketed is an error.
proc lintel::pulse_search {works guess factor steps bisections {floor 0}} {
    set width $guess
    set pass ""
    set fail ""
    if {[{*}$works $width]} {
        set pass $width
    } else {
        set fail $width
    }
    set step 0
    while {$pass eq "" || $fail eq ""} {
        if {$step == $steps} {
            if {$pass eq ""} {
                error [format "no pulse width up to %.1f ps works (step limit %d)" [expr {$fail * 1e12}] $steps]
            }
            error [format "the cell still works at %.1f ps, no failing pulse width is found (step limit %d)" \
                [expr {$pass * 1e12}] $steps]
        }
        incr step
        if {$pass eq ""} {
            set width [expr {$fail * $factor}]
            if {[{*}$works $width]} {
                set pass $width
            } else {
                set fail $width
            }
        } else {
            set width [expr {$pass / $factor}]
            if {$width <= $floor} {
                error [format "the cell still works at %.1f ps, at the least width the bench draws" \
                    [expr {$pass * 1e12}]]
            }
            if {[{*}$works $width]} {
                set pass $width
            } else {
                set fail $width
            }
        }
    }
    return [pulse_bisect $works $pass $fail $bisections]
}

# Bisects between a passing and a failing width, bisections times, on their geometric
# mean; returns the least passing width found
proc lintel::pulse_bisect {works pass fail bisections} {
    for {set step 0} {$step < $bisections} {incr step} {
        set width [expr {sqrt($pass * $fail)}]
        if {[{*}$works $width]} {
            set pass $width
        } else {
            set fail $width
        }
    }
    return $pass
}

# Interior points of a curve where the slope changes sharply: the chord between the
# two neighbours misses the point by more than share of its value and by more than
# floor. Returns the index of the steeper segment beside each such point.
proc lintel::sharp_bends {axis values {share 0.05} {floor 2e-12}} {
    if {[llength $axis] != [llength $values]} {
        error "axis and values differ in length"
    }
    set result {}
    for {set index 1} {$index < [llength $axis] - 1} {incr index} {
        lassign [lrange $axis [expr {$index - 1}] [expr {$index + 1}]] x0 x1 x2
        lassign [lrange $values [expr {$index - 1}] [expr {$index + 1}]] y0 y1 y2
        set chord [expr {$y0 + ($y2 - $y0) * ($x1 - $x0) / ($x2 - $x0)}]
        set miss [expr {abs($y1 - $chord)}]
        if {$miss > $share * abs($y1) && $miss > $floor} {
            set left [expr {abs(($y1 - $y0) / ($x1 - $x0))}]
            set right [expr {abs(($y2 - $y1) / ($x2 - $x1))}]
            lappend result [expr {$left > $right ? $index - 1 : $index}]
        }
    }
    return [lsort -integer -unique $result]
}

# The slew to add to an axis: the middle of the steeper segment beside a sharp bend in
# any of the curves (value lists over slews), the least such slew, or "" for none
proc lintel::bend_point {slews curves} {
    set added {}
    foreach values $curves {
        foreach index [sharp_bends $slews $values] {
            lappend added [expr {([lindex $slews $index] + [lindex $slews [expr {$index + 1}]]) / 2.0}]
        }
    }
    if {[llength $added] == 0} {
        return ""
    }
    return [lindex [lsort -real $added] 0]
}

# Stores the result of a command in a variable, for scripts run by lintel::parallel
proc lintel::keep {variable args} {
    set $variable [uplevel #0 $args]
}

# Run folder name for one point
proc lintel::run_name {cell corner bench args} {
    set name $cell-$corner-$bench
    foreach {key value} $args {
        append name -$key[format %.6g [expr {$value * 1e12}]]
    }
    return $name
}

proc lintel::seconds_text {value} {
    return [format %.6g $value]
}

# Does the cell (a study entry) divide with this CLK slew? Used by the slew search.
proc lintel::slew_divides {cell corner slew} {
    set folder [write_deck_run [run_name $cell $corner slew slew $slew] bench/slew_[entry_cell $cell].sp $corner \
        [concat [list slew_ps [format %.6g [expr {$slew * 1e12}]]] [entry_params $cell]]]
    return [dict get [simulate $folder run divides ""] divides]
}

# Does the cell follow its sequence around short CLK phases of width from each of its
# states? polarity is high or low; a 2/3 cell runs at an MC level, and divides by 3 with
# MC high. count is the number of short phases in a row: 1 for one short pulse among
# normal phases, more for a periodic clock whose every phase of that polarity is the
# width. Each state has a run of its own, with the first short phase at the edge that
# leaves it, because a pulse out of one state can leave the cell readier for the next
# one. The state that failed last in the same table runs first, which only saves runs.
proc lintel::pulse_works {cell corner polarity slew width {level ""} {count 1}} {
    set ratio 2
    if {[llength [mc_levels $cell]] > 0} {
        if {$level ni {0 1}} {
            error "$cell has an MC pin, so its pulse runs need an MC level of 0 or 1, not \"$level\""
        }
        set ratio [expr {$level ? 3 : 2}]
    } elseif {$level ne ""} {
        error "$cell has no MC pin, so its pulse runs take no MC level"
    }
    set key $cell,$corner,$polarity,$level,$count
    set order {}
    for {set pulse 2} {$pulse <= $ratio + 1} {incr pulse} {
        lappend order $pulse
    }
    if {[info exists ::lintel::pulse_failed($key)]} {
        set first $::lintel::pulse_failed($key)
        set order [linsert [lsearch -all -inline -not -exact $order $first] 0 $first]
    }
    foreach pulse $order {
        if {![pulse_run $cell $corner $polarity $slew $width $level $pulse $ratio $count]} {
            set ::lintel::pulse_failed($key) $pulse
            return 0
        }
    }
    return 1
}

# Most edges that the pulse benches draw
namespace eval lintel {
    variable pulse_bench_edges 16
}

# One run of a pulse bench, with count short phases from edge pulse on: does Q follow
# the sequence of a divide by ratio after every edge? The run goes on for one normal
# edge after the last short phase, and for at least ratio + 1 edges, because a 2/3 cell
# that loads B wrongly shows it on Q one edge later.
proc lintel::pulse_run {cell corner polarity slew width level pulse ratio {count 1}} {
    set vdd [dict get [corner $corner] vdd]
    set half [expr {max(1e-9, $slew / 0.6 + 0.6e-9)}]
    set bench pulse_$polarity
    if {![string is integer -strict $count] || $count < 1} {
        error "the number of short phases must be a whole number of at least 1, not \"$count\""
    }
    set edges [expr {max($pulse + $count - 1, $ratio) + 1}]
    if {$edges > $::lintel::pulse_bench_edges} {
        error "$count short phases from edge $pulse take $edges edges, and bench/$bench.sp draws $::lintel::pulse_bench_edges"
    }
    set params [list slew [seconds_text $slew] width [seconds_text $width] half [seconds_text $half] \
        pulse $pulse count $count edges $edges pulseedge [seconds_text [setting pulse_edge]]]
    set tag $bench
    if {$level ne ""} {
        lappend params mc $level
        append tag -mc$level
    }
    append tag -edge$pulse
    if {$count > 1} {
        append tag -count$count
    }
    set folder [write_run [run_name $cell $corner $tag slew $slew width $width] $bench $cell $corner \
        $params [start_state $cell]]
    set names {}
    for {set edge 1} {$edge <= $edges} {incr edge} {
        lappend names q$edge
    }
    set figures [simulate $folder $bench $names]
    set levels {}
    foreach name $names {
        lappend levels [dict get $figures $name]
    }
    return [lindex [follows_sequence $levels $vdd [setting level_share] $ratio] 0]
}

# Stops where a Q transition in the tables (s; rows by slew, columns by load in pF) is
# faster than the arc bench's step limit assumes
proc lintel::check_q_edges {cell corner slews loads tables} {
    set edge [setting q_edge]
    foreach {sense table} $tables {
        if {[llength $table] != [llength $slews]} {
            error "$cell $corner: the $sense transition table has [llength $table] rows for [llength $slews] slews"
        }
        foreach slew $slews row $table {
            if {[llength $row] != [llength $loads]} {
                error "$cell $corner: the $sense transition row at slew $slew has [llength $row] values for [llength $loads] loads"
            }
            foreach load $loads value $row {
                if {![string is double -strict $value]} {
                    error "$cell $corner: the $sense transition at slew $slew, load $load pF is not a number: $value"
                }
                if {$value < $edge * (1 - 1e-9)} {
                    error [format "%s %s: Q %s transition %.2f ps at CLK slew %.1f ps and load %g pF is faster than the %.2f ps that the arc bench's step limit assumes (q_edge in spec/char.tcl)" \
                        $cell $corner $sense [expr {$value * 1e12}] [expr {$slew * 1e12}] $load [expr {$edge * 1e12}]]
                }
            }
        }
    }
}

# One point of the CLK to Q tables. A 2/3 cell runs at an MC level; with MC high its Q
# rises on the fourth edge, and only the delays and transitions of that run are used.
proc lintel::arc_point {cell corner slew load {level ""}} {
    # Q must settle well before each half period ends, because the leakage that is taken
    # off the energy comes from the last 200 ps: 20 ns per pF covers about 15 Q time constants.
    set half [expr {1.0e-9 + $slew / 0.6 + $load * 20e-9}]
    set params [list slew [seconds_text $slew] cload ${load}p half [seconds_text $half] \
        qedge [seconds_text [setting q_edge]] rise_edge 3]
    set bench arc
    if {$level ne ""} {
        dict set params mc $level
        dict set params rise_edge [expr {3 + $level}]
        set bench arc-mc$level
    }
    set folder [write_run [run_name $cell $corner $bench slew $slew load [expr {$load * 1e-12}]] arc $cell $corner \
        $params [start_state $cell]]
    return [simulate $folder arc {delay_rise delay_fall slew_rise slew_fall energy_qrise energy_qfall
        energy_clkfall cap_clk_rise cap_clk_fall}]
}

# Leakage with CLK stopped low and high, in state 0 (the power-up nets) and state 1
# (every power-up net inverted, or the nets that spec/char.tcl gives for Q high), keyed
# leak_clkC_qQ, with _mcM added for each MC level of a 2/3 cell. Each operating point is
# a run of its own, because a static cell's master nets take other levels with CLK high.
proc lintel::leakage_point {cell corner} {
    set vdd [dict get [corner $corner] vdd]
    set share [setting level_share]
    set master {}
    set static [dict exists [setting master_nets] $cell]
    if {$static} {
        set master [dict get [setting master_nets] $cell]
    }
    set levels [mc_levels $cell]
    if {[llength $levels] == 0} {
        set levels {""}
    }
    set runs {}
    foreach mc $levels {
        foreach state {0 1} {
            foreach clock {0 1} {
                lappend runs $mc $state $clock
            }
        }
    }
    set result {}
    foreach {mc state clock} $runs {
        set nets [list Q [expr {$state ? "vdd" : "0"}]]
        if {$state && [dict exists [setting high_nets] $cell]} {
            lappend nets {*}[dict get [setting high_nets] $cell]
        } else {
            foreach {net start} [start_state $cell] {
                set invert $state
                if {$clock == 1 && [lsearch -exact -nocase $master $net] >= 0} {
                    set invert [expr {!$invert}]
                }
                if {$invert} {
                    set start [expr {$start eq "vdd" ? "0" : "vdd"}]
                }
                lappend nets $net $start
            }
        }
        set params [list clock $clock]
        set suffix ""
        if {$mc ne ""} {
            lappend params mc $mc
            set suffix _mc$mc
        }
        set folder [write_run [run_name $cell $corner leakage-clk$clock-q$state$suffix] leakage $cell $corner \
            $params $nets nodeset]
        set figures [simulate $folder leakage {leak q}]
        set level [dict get $figures q]

        # A static cell holds its state in both phases, so its Q must be the state's.
        if {$static} {
            set rail [expr {$state ? $vdd : 0.0}]
            if {abs($level - $rail) > $share * $vdd} {
                error [format "%s: the operating point of %s at %s with CLK %s has Q at %.3f V, not state %d" \
                    $folder $cell $corner [expr {$clock ? "high" : "low"}] $level $state]
            }
        }
        dict set result leak_clk${clock}_q$state$suffix [dict get $figures leak]
        dict set result level_clk${clock}_q$state$suffix [dict get $figures q]
    }
    return $result
}

# Slew search at one corner; its slowest is the slew that the axis may reach
proc lintel::slew_limit {cell corner} {
    set result [slew_search [list [namespace current]::slew_divides $cell $corner] \
        [setting slew_start] [setting slew_factor] [setting slew_steps]]
    if {[dict get $result status] eq "found"} {
        puts [format "%-16s %s slowest CLK slew that divides %.1f ps, fails at %.1f ps" $cell $corner \
            [expr {[dict get $result slowest] * 1e12}] [expr {[dict get $result failed] * 1e12}]]
    } else {
        puts [format "%-16s %s %s" $cell $corner [dict get $result reason]]
    }
    return $result
}

# Slowest CLK slew that divides, for each cell and corner beside the kit's
# sg13g2_dfrbp_1. Our cells take it from their characterisation, and the reference
# from a search of its own on the same bench, kept in build/char/.
proc lintel::slews {args} {
    variable root
    variable reference
    lassign [study_options $args] names corners
    require_tools ngspice
    ensure_characterised $names $corners
    ensure_deck bench/slew_$reference.sp
    set scripts {}
    foreach corner $corners {
        set path [file join $root build char $reference-$corner-slew.dict]
        if {[result_stale $path bench/slew_$reference.sp]} {
            lappend scripts [list [namespace current]::reference_slew $reference $corner $path]
        }
    }
    parallel $scripts

    # a cell's search is its characterisation's slew_search, the reference's its own file
    set searches {}
    foreach name [concat $names [list $reference]] {
        foreach corner $corners {
            set tail [expr {$name eq $reference ? "$name-$corner-slew.dict" : "$name-$corner.dict"}]
            set search [string trim [read_file [file join $root build char $tail]]]
            if {$name ne $reference && [catch {dict get $search slew_search} found]} {
                error "build/char/$tail holds no slew search"
            }
            # a 2/3 cell has a search at each MC level
            if {$name ne $reference && [dict exists $search slew_searches]} {
                dict for {entry found} [dict get $search slew_searches] {
                    lappend searches $entry $corner $found build/char/$tail
                }
                continue
            }
            if {$name ne $reference} {
                set search $found
            }
            lappend searches $name $corner $search build/char/$tail
        }
    }
    puts [join [slew_rows $searches] \n]
    set results {}
    foreach {name corner search path} $searches {
        dict set results $name $corner $search
    }
    return $results
}

# Lines of the slews table from name, corner, search result and file, four at a time
proc lintel::slew_rows {searches} {
    set lines [list [format "%-16s %-6s %12s  %s" cell corner slowest_ps search]]
    foreach {name corner search path} $searches {
        if {[catch {dict get $search status} status] || $status ni {found end}
                || [catch {dict get $search slowest} slowest] || ![string is double -strict $slowest]} {
            error "$path holds no slew search"
        }
        if {$status eq "found"} {
            if {[catch {dict get $search failed} failed] || ![string is double -strict $failed]} {
                error "$path holds no failing slew"
            }
            set text [format "fails at %.1f ps" [expr {$failed * 1e12}]]
        } else {
            set text "end of the search"
        }
        lappend lines [format "%-16s %-6s %12.1f  %s" $name $corner [expr {$slowest * 1e12}] $text]
    }
    return $lines
}

proc lintel::reference_slew {cell corner path} {
    write_file $path [slew_limit $cell $corner]\n
}

# End of the CLK slew axis: half the least slew that divided at any corner, so every
# corner's Liberty has the same axis. searches maps corner (with the MC level of a 2/3
# cell) to a slew_limit result.
proc lintel::slew_axis_end {searches} {
    set least ""
    dict for {corner search} $searches {
        if {![dict exists $search slowest]} {
            error "the slew search at $corner gave no slew that divides"
        }
        set divides [dict get $search slowest]
        if {![string is double -strict $divides] || $divides <= 0} {
            error "the slew search at $corner gave $divides"
        }
        if {$least eq "" || $divides < $least} {
            set least $divides
        }
    }
    if {$least eq ""} {
        error "no slew search to take the axis from"
    }
    return [expr {$least / 2.0}]
}

# Characterises cells at corners and writes build/char/CELL-CORNER.dict for the view writer
proc lintel::char {args} {
    variable root
    set options [options $args {-cells all -corners {tt ss}}]
    set names [cell_list [dict get $options -cells]]
    set corners [dict get $options -corners]
    foreach corner $corners {
        corner $corner
    }
    require_tools ngspice
    ensure_built $names
    foreach name $names {
        ensure_deck bench/slew_$name.sp
    }
    foreach bench {arc pulse_high pulse_low leakage constraint} {
        extract_kit [deck_cells [read_file [file join $root bench $bench.sp]]]
    }
    file mkdir [file join $root build char]

    # Slew bench at every corner of the specification and every MC level, even where
    # fewer corners are asked for, because the axis ends at half the least result and
    # must be the same in every corner's Liberty.
    array unset ::lintel::slews
    set scripts {}
    foreach name $names {
        foreach entry [entries [list $name]] {
            foreach corner [dict keys [corners]] {
                lappend scripts [list [namespace current]::keep ::lintel::slews($entry,$corner) \
                    [namespace current]::slew_limit $entry $corner]
            }
        }
    }
    parallel $scripts

    set scripts {}
    foreach name $names {
        set searches {}
        foreach entry [entries [list $name]] {
            foreach corner [dict keys [corners]] {
                dict set searches "$corner [entry_params $entry]" $::lintel::slews($entry,$corner)
            }
        }
        set last [slew_axis_end $searches]
        foreach corner $corners {
            set own {}
            foreach entry [entries [list $name]] {
                dict set own $entry $::lintel::slews($entry,$corner)
            }
            lappend scripts [list [namespace current]::char_cell $name $corner $last $own]
        }
    }
    parallel $scripts
    return $names
}

# searches maps each study entry of the cell to its slew search at this corner
proc lintel::char_cell {name corner last searches} {
    variable root
    set slews {}
    foreach share [setting slew_shares] {
        lappend slews [expr {$share * $last}]
    }
    set loads [setting loads]
    set levels [mc_levels $name]

    # The slew search kept as the cell's is the one with the least slowest slew.
    set search ""
    dict for {entry found} $searches {
        if {$search eq "" || [dict get $found slowest] < [dict get $search slowest]} {
            set search $found
        }
    }
    set result [dict create cell $name corner $corner slew_search $search max_transition $last]
    if {[llength $levels] > 0} {
        dict set result slew_searches $searches
    }

    # CLK to Q grid, all points at once, at each MC level of a 2/3 cell
    set scripts {}
    foreach slew $slews {
        foreach load $loads {
            lappend scripts {*}[arc_scripts $name $corner $slew $load]
        }
    }
    if {[llength $levels] > 0} {
        lappend scripts [list [namespace current]::constraint_tables $name $corner $last]
    }
    lappend scripts [list [namespace current]::keep ::lintel::points($name,$corner,leakage) \
        [namespace current]::leakage_point $name $corner]

    # pulse widths at each MC level of a 2/3 cell, each search starting from its
    # neighbour's result
    set pulse_levels [expr {[llength $levels] > 0 ? $levels : [list {}]}]
    foreach polarity {high low} {
        foreach level $pulse_levels {
            lappend scripts [list [namespace current]::keep ::lintel::pulse_widths($name,$corner,$polarity,$level) \
                [namespace current]::pulse_chain $name $corner $polarity $last $level]
        }
    }
    parallel $scripts

    # a point where the slew axis bends sharply, at most one
    set curves {}
    foreach load [list [lindex $loads 0] [lindex $loads end]] {
        foreach key {delay_rise delay_fall} {
            set values {}
            foreach slew $slews {
                lappend values [dict get $::lintel::points($name,$corner,$slew,$load) $key]
            }
            lappend curves $values
        }
    }
    set slew [bend_point $slews $curves]
    if {$slew ne ""} {
        puts [format "%-16s %s adds CLK slew %.1f ps where the delay bends" $name $corner [expr {$slew * 1e12}]]
        set scripts {}
        foreach load $loads {
            lappend scripts {*}[arc_scripts $name $corner $slew $load]
        }
        parallel $scripts
        set slews [lsort -real [concat $slews $slew]]
    }

    dict set result slews $slews
    dict set result loads $loads
    foreach key {delay_rise delay_fall slew_rise slew_fall energy_qrise energy_qfall} {
        set table {}
        foreach slew $slews {
            set row {}
            foreach load $loads {
                lappend row [dict get $::lintel::points($name,$corner,$slew,$load) $key]
            }
            lappend table $row
        }
        dict set result $key $table
    }
    check_q_edges $name $corner $slews $loads \
        [list rise [dict get $result slew_rise] fall [dict get $result slew_fall]]
    set row {}
    foreach slew $slews {
        lappend row [dict get $::lintel::points($name,$corner,$slew,[lindex $loads 0]) energy_clkfall]
    }
    dict set result energy_clkfall $row

    # CLK capacitance at the middle slew and the least load
    set point $::lintel::points($name,$corner,[lindex $slews [expr {[llength $slews] / 2}]],[lindex $loads 0])
    dict set result cap_clk_rise [dict get $point cap_clk_rise]
    dict set result cap_clk_fall [dict get $point cap_clk_fall]
    dict set result leakage $::lintel::points($name,$corner,leakage)
    # A min_pulse_width table has no when, so it keeps the wider width of the MC levels.
    set pulse [dict create slews [pulse_slews $last]]
    foreach polarity {high low} {
        set tables {}
        foreach level $pulse_levels {
            lappend tables $::lintel::pulse_widths($name,$corner,$polarity,$level)
            if {$level ne ""} {
                dict set pulse ${polarity}_mc$level $::lintel::pulse_widths($name,$corner,$polarity,$level)
            }
        }
        dict set pulse $polarity [widest $tables]
    }
    dict set result pulse $pulse
    array unset ::lintel::pulse_widths $name,$corner,*
    array unset ::lintel::pulse_failed $name,$corner,*
    if {[llength $levels] > 0} {
        dict set result constraints $::lintel::constraints($name,$corner)
        unset ::lintel::constraints($name,$corner)
    }

    write_file [file join $root build char $name-$corner.dict] $result\n
    array unset ::lintel::points $name,$corner,*
}

# Least value that works, for a works prefix that takes a value and gives 1 or 0. The
# search comes from the side that works: from guess it moves up by step, doubled after
# each move, until a value works, then down by step until one fails (at most steps
# moves each way), and the last step is bisected until it is narrower than resolution,
# at most bisections times. Coming from the working side keeps a narrow window that
# works again beyond the first failure out of the figure. Returns the least pass and the
# greatest fail.
proc lintel::constraint_search {works guess step steps resolution bisections} {
    set pass ""
    set value $guess
    set move $step
    for {set count 0} {$pass eq ""} {incr count} {
        if {$count > $steps} {
            error [format "nothing up to %.1f ps works (step limit %d)" [expr {$fail * 1e12}] $steps]
        }
        if {[{*}$works $value]} {
            set pass $value
        } else {
            set fail $value
            set value [expr {$value + $move}]
            set move [expr {2 * $move}]
        }
    }
    if {![info exists fail] || $fail < $pass - $step} {
        set fail ""
        for {set count 0} {$fail eq ""} {incr count} {
            if {$count == $steps} {
                error [format "the cell still works at %.1f ps, no failing value is found (step limit %d)" \
                    [expr {$pass * 1e12}] $steps]
            }
            set value [expr {$pass - $step}]
            if {[{*}$works $value]} {
                set pass $value
            } else {
                set fail $value
            }
        }
    }
    for {set count 0} {$count < $bisections && $pass - $fail > $resolution} {incr count} {
        set value [expr {($pass + $fail) / 2.0}]
        if {[{*}$works $value]} {
            set pass $value
        } else {
            set fail $value
        }
    }
    return [list $pass $fail]
}

# One run of the constraint bench: MC moves on edge (rise or fall, or is held high)
# at offset from the second CLK edge; returns its figures
proc lintel::constraint_run {cell corner tag edge slew mcslew offset} {
    set vdd [dict get [corner $corner] vdd]
    set share [setting level_share]
    lassign [dict get {rise {0 1} fall {1 0} high {1 1}} $edge] from to
    set folder [write_run [run_name $cell $corner $tag slew $slew mcslew $mcslew offset $offset] constraint \
        $cell $corner [list slew [seconds_text $slew] mcslew [seconds_text $mcslew] offset [seconds_text $offset] \
        mc_from $from mc_to $to bnedge [seconds_text [setting bn_edge]]] [start_state $cell]]
    set figures [simulate $folder constraint {q1 q2 q3 bn bn_delay bn_fall cap_mc}]
    if {[dict get $figures q1] < (1 - $share) * $vdd || [dict get $figures q2] > $share * $vdd} {
        error [format "%s: Q is not high after the first edge and low after the second (%.3f and %.3f V)" \
            $folder [dict get $figures q1] [dict get $figures q2]]
    }
    dict set figures folder $folder
    return $figures
}

# Reference for the setup and hold runs at one CLK and MC slew, which set the clock
# period of the bench: the delay from the second CLK edge to BN's fall with MC held
# high, which loads B with 1
proc lintel::constraint_reference {cell corner slew mcslew} {
    set high [constraint_run $cell $corner reference high $slew $mcslew 0]
    set delay [dict get $high bn_delay]
    if {$delay <= 0} {
        error "[dict get $high folder]: BN does not fall with MC held high"
    }
    check_bn_edge [dict get $high folder] [dict get $high bn_fall]
    return $delay
}

# Stops where BN falls faster than the constraint bench's step limit assumes
proc lintel::check_bn_edge {folder fall} {
    set edge [setting bn_edge]
    if {![string is double -strict $fall] || $fall <= 0} {
        error "$folder: BN fall time $fall is not a positive number"
    }
    if {$fall < $edge * (1 - 1e-9)} {
        error [format "%s: BN falls in %.2f ps, faster than the %.2f ps that the constraint bench's step limit assumes (bn_edge in spec/char.tcl)" \
            $folder [expr {$fall * 1e12}] [expr {$edge * 1e12}]]
    }
}

# Does the 2/3 cell load B as it should, with MC moving on edge (rise or fall) at
# value before (setup) or after (hold) the second CLK edge? Setup asks for the new MC
# in B and hold for the old one. Where B must take 1, BN must fall no more than the
# push-out share later than with MC held high and end within the level share of
# ground; where B must stay 0, BN must end within the level share of VDD. Q must be
# right one edge later as well. Near the boundary BN can stop at mid-rail or fall late,
# which neither rule lets through. BN dips on every edge that keeps it high, because
# the n-latch's clocked NMOS opens before its precharged gate falls, and a slow MC
# deepens the dip; that is not judged, because B's only load, A's first stage, reads
# BN while CLK is low.
proc lintel::constraint_works {cell corner kind edge slew mcslew value} {
    set vdd [dict get [corner $corner] vdd]
    set share [setting level_share]
    set offset [expr {$kind eq "setup" ? -$value : $value}]
    set figures [constraint_run $cell $corner $kind-$edge $edge $slew $mcslew $offset]
    set stored [expr {($kind eq "setup") == ($edge eq "rise")}]
    set q3 [dict get $figures q3]
    set reference $::lintel::bn_references($cell,$corner,$slew,$mcslew)
    if {$stored} {
        set limit [expr {(1 + [setting constraint_pushout]) * $reference}]
        set delay [dict get $figures bn_delay]
        return [expr {$delay > 0 && $delay <= $limit && [dict get $figures bn] <= $share * $vdd
            && $q3 <= $share * $vdd}]
    }
    return [expr {[dict get $figures bn] >= (1 - $share) * $vdd && $q3 >= (1 - $share) * $vdd}]
}

# MC setup and hold tables of a 2/3 cell at one corner, each over CLK slew and MC slew
# on the pulse-width axis, with the MC capacitance at the middle point
proc lintel::constraint_tables {name corner last} {
    set slews [pulse_slews $last]
    set scripts {}
    foreach slew $slews {
        foreach mcslew $slews {
            lappend scripts [list [namespace current]::keep ::lintel::bn_references($name,$corner,$slew,$mcslew) \
                [namespace current]::constraint_reference $name $corner $slew $mcslew]
        }
    }
    parallel $scripts
    set scripts {}
    foreach kind {setup hold} {
        foreach edge {rise fall} {
            lappend scripts [list [namespace current]::constraint_chain $name $corner $kind $edge $slews]
        }
    }
    parallel $scripts
    array unset ::lintel::bn_references $name,$corner,*
    set result [dict create slews $slews]
    foreach kind {setup hold} {
        foreach edge {rise fall} {
            # rows by MC slew, columns by CLK slew, as the Liberty template reads them
            set table {}
            foreach mcslew $slews {
                set row {}
                foreach slew $slews {
                    lappend row $::lintel::constraint_values($name,$corner,$kind,$edge,$slew,$mcslew)
                }
                lappend table $row
            }
            dict set result ${kind}_$edge $table
        }
    }
    # MC charge over swing from one run a edge at the middle slews, with MC moving 0.4 ns
    # before the edge, while CLK is low and B's first stage follows it
    set middle [lindex $slews 1]
    foreach edge {rise fall} {
        set figures [constraint_run $name $corner capacitance $edge $middle $middle -0.4e-9]
        dict set result cap_mc_$edge [dict get $figures cap_mc]
    }
    array unset ::lintel::constraint_values $name,$corner,*
    set ::lintel::constraints($name,$corner) $result
}

# One table (setup or hold, for a rise or fall of MC), its points taken in a snake over
# CLK slew and MC slew so that each search starts from its neighbour's result
proc lintel::constraint_chain {name corner kind edge slews} {
    set guess [dict get [setting constraint_guess] ${kind}_$edge]
    set settings [list [setting constraint_step] [setting constraint_steps] [setting constraint_resolution] \
        [setting constraint_bisections]]
    set order $slews
    foreach slew $slews {
        foreach mcslew $order {
            set works [list [namespace current]::constraint_works $name $corner $kind $edge $slew $mcslew]
            set guess [lindex [constraint_search $works $guess {*}$settings] 0]
            set ::lintel::constraint_values($name,$corner,$kind,$edge,$slew,$mcslew) $guess
        }
        set order [lreverse $order]
    }
}

# Scripts for one CLK to Q point. A 2/3 cell runs at both MC levels, and the point
# keeps, for each edge of Q, the delay and transition of the slower level, because a
# table without a when condition must hold the slowest side state; the energies come
# from MC low, where every rising edge toggles Q.
proc lintel::arc_scripts {name corner slew load} {
    set levels [mc_levels $name]
    set key ::lintel::points($name,$corner,$slew,$load)
    if {[llength $levels] == 0} {
        return [list [list [namespace current]::keep $key [namespace current]::arc_point $name $corner $slew $load]]
    }
    return [list [list apply {{key name corner slew load} {
        set low [lintel::arc_point $name $corner $slew $load 0]
        set high [lintel::arc_point $name $corner $slew $load 1]
        set $key [lintel::slower_point $low $high]
    }} $key $name $corner $slew $load]]
}

# Arc figures of MC low with the delay and transition of each Q edge taken from the
# level whose delay is longer
proc lintel::slower_point {low high} {
    set result $low
    foreach {delay transition} {delay_rise slew_rise delay_fall slew_fall} {
        if {[dict get $high $delay] > [dict get $low $delay]} {
            dict set result $delay [dict get $high $delay]
            dict set result $transition [dict get $high $transition]
        }
    }
    return $result
}

proc lintel::pulse_slews {last} {
    set slews {}
    foreach share [setting pulse_shares] {
        lappend slews [expr {$share * $last}]
    }
    return $slews
}

# Widths of one pulse table at an MC level ("" for a cell without MC), each search
# starting from its neighbour's result. At each slew the least width of one short pulse
# is found first; where a periodic clock whose every phase of the polarity is that wide
# (pulse_train short phases in a row) loses the sequence, the width grows until the
# train keeps it, so each point keeps the wider of the two.
proc lintel::pulse_chain {name corner polarity last level} {
    set guess [setting pulse_guess]
    set widths {}
    foreach slew [pulse_slews $last] {
        set works [list apply {{name corner polarity slew level width} {
            lintel::pulse_works $name $corner $polarity $slew $width $level
        }} $name $corner $polarity $slew $level]
        set width [pulse_search $works $guess [setting pulse_factor] [setting pulse_steps] \
            [setting pulse_bisections] 1e-12]
        set train [list apply {{name corner polarity slew level count width} {
            lintel::pulse_works $name $corner $polarity $slew $width $level $count
        }} $name $corner $polarity $slew $level [setting pulse_train]]
        set width [pulse_widen $train $width [setting pulse_factor] [setting pulse_steps] \
            [setting pulse_bisections]]
        lappend widths $width
        set guess $width
    }
    return $widths
}

# Least width from start up that works, for a works prefix that takes a width and
# returns 1 or 0: start itself where it works; otherwise widths step up by factor until
# one works (at most steps), and the last step is bisected. A search that never works
# is an error.
proc lintel::pulse_widen {works start factor steps bisections} {
    if {[{*}$works $start]} {
        return $start
    }
    set fail $start
    set pass ""
    for {set step 1} {$step <= $steps} {incr step} {
        set width [expr {$fail * $factor}]
        if {[{*}$works $width]} {
            set pass $width
            break
        }
        set fail $width
    }
    if {$pass eq ""} {
        error [format "no pulse width up to %.1f ps works (step limit %d)" [expr {$fail * 1e12}] $steps]
    }
    return [pulse_bisect $works $pass $fail $bisections]
}

# Characterises the cells whose results at a corner are missing or older than their
# extracted netlist, the benches, spec/char.tcl or the sign-off configuration, which
# gives the corners and the power-up nets
proc lintel::ensure_characterised {names corners} {
    variable root
    ensure_built $names
    # Every bench but the rate decks and the reference's decks, which the
    # characterisation never runs
    variable reference
    set sources {}
    foreach path [glob -nocomplain -directory [file join $root bench] *] {
        set tail [file tail $path]
        if {![string match rate* $tail] && ![string match *_$reference.sp $tail]} {
            lappend sources $path
        }
    }
    lappend sources [file join $root spec char.tcl] {*}[glob -nocomplain -directory [file join $root signoff] *.toml]
    set stale {}
    foreach name $names {
        foreach corner $corners {
            set path [file join $root build char $name-$corner.dict]
            if {![file isfile $path]} {
                lappend stale $name
                break
            }
            set written [file mtime $path]
            foreach source [concat $sources [list [file join $root build extracted $name.spice]]] {
                if {[file mtime $source] > $written} {
                    lappend stale $name
                    break
                }
            }
        }
    }
    if {[llength $stale] > 0} {
        char -cells [lsort -unique $stale] -corners $corners
    }
}

# Builds the cells whose extracted netlist is missing or older than their sources
proc lintel::ensure_built {names} {
    variable root
    set sources [glob -nocomplain -directory [file join $root layout] *.tcl]
    lappend sources [file join $root signoff lintel.toml]
    set stale {}
    foreach name $names {
        set netlist [file join $root build extracted $name.spice]
        if {![file isfile $netlist]} {
            lappend stale $name
            continue
        }
        set built [file mtime $netlist]
        foreach source [concat $sources [glob -nocomplain -directory [file join $root cells $name] *]] {
            if {[file mtime $source] > $built} {
                lappend stale $name
                break
            }
        }
    }
    if {[llength $stale] > 0} {
        build {*}$stale
    }
}
