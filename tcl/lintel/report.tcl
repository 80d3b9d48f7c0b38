package require Tcl 8.6
package require json
package provide lintel 0.1

namespace eval lintel {}

# Width and height in um from the SIZE line of a LEF file
proc lintel::lef_size {path} {
    if {![regexp {\mSIZE\s+([0-9.eE+-]+)\s+BY\s+([0-9.eE+-]+)} [read_file $path] -> width height]} {
        error "$path has no SIZE line"
    }
    return [list $width $height]
}

proc lintel::report {} {
    variable root

    # cell sizes
    set built {}
    foreach name [cells] {
        if {[file isfile [file join $root build lef $name.lef]]} {
            lappend built $name
        }
    }
    if {[llength $built] == 0} {
        puts "No cell is built yet."
    } else {
        puts [format "%-16s %9s %9s %10s" cell width_um height_um area_um2]
        foreach name $built {
            lassign [lef_size [file join $root build lef $name.lef]] width height
            puts [format "%-16s %9.3f %9.3f %10.3f" $name $width $height [expr {$width * $height}]]
        }
    }

    # sign-off verdict and areas
    set path [file join $root build signoff lintel report.json]
    if {[file isfile $path]} {
        if {[catch {::json::json2dict [read_file $path]} signoff]} {
            error "build/signoff/lintel/report.json does not parse: $signoff"
        }
        puts ""
        if {[dict exists $signoff verdict]} {
            puts "signoff verdict: [dict get $signoff verdict]"
        }
        if {[dict exists $signoff figures]} {
            set figures [dict get $signoff figures]
            foreach name [cells] {
                if {[dict exists $figures $name.area_um2]} {
                    puts [format "%-16s area_um2 %s (signoff lvs)" $name [dict get $figures $name.area_um2]]
                }
            }
        }
    }

    # rate bench figures, as the last lintel::fmax left them
    variable reference
    puts ""
    set results {}
    foreach name [concat [entries [cells]] [list $reference]] {
        foreach corner [dict keys [corners]] {
            if {![file isfile [rate_result_path $name $corner fmax]]} {
                puts [format "%-16s %-6s fmax not found (lintel::fmax makes it)" $name $corner]
                continue
            }
            set result [read_rate_result $name $corner fmax]
            dict set results $name $corner $result
            set clkq [dict get $result clkq]
            if {[dict get $clkq divides]} {
                set line [format "Clk-Q rise %.1f ps, fall %.1f ps, duty %.2f %% at %s GHz" \
                    [dict get $clkq clkq_rise_ps] [dict get $clkq clkq_fall_ps] [dict get $clkq duty_pct] [dict get $clkq rate]]
            } else {
                set line "does not divide at [dict get $clkq rate] GHz"
            }
            set run [expr {[dict exists $result pass_run] ? [dict get $result pass_run] : "no run"}]
            puts [format "%-16s %-6s fmax %s GHz (%s), %s" $name $corner [fmax_text $result] $run $line]
        }
    }
    puts ""
    print_misses $results

    # open items
    puts ""
    set path [file join $root signoff pending]
    if {[file isfile $path]} {
        puts "signoff/pending:"
        puts -nonewline [read_file $path]
    } else {
        puts "signoff/pending: no such file"
    }
}
