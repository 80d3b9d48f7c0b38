package require tcltest 2.5
namespace import ::tcltest::*

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require lintel

set cases [file join [file dirname [file normalize [info script]]] cases]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] lintel-access-test-[pid]]
file delete -force $scratch
file mkdir $scratch
set real_path $env(PATH)

# A report of pin A of cell demo: points gives each placement's points as
# {x y on|off} lists, and every placement it leaves out gets four points, one on a track.
proc report {points} {
    set entries {}
    foreach orient {R0 MX} {
        for {set offset 0} {$offset < 7} {incr offset} {
            set list {{0.3 1.6 on} {0.5 1.6 off} {0.7 1.6 off} {0.9 1.6 off}}
            if {[dict exists $points "$orient $offset"]} {
                set list [dict get $points "$orient $offset"]
            }
            foreach point $list {
                lassign $point x y on
                lappend entries [list $orient $offset A $x $y Metal1 $on]
            }
        }
    }
    return [dict create cell demo pins {A {{Metal1 0.39 1.5 1.05 1.82}}} obstructions {} \
        points $entries none {} stopped ""]
}

proc least {points} {
    lassign [lintel::access_judge [report $points]] rows faults
    return [list [dict get $rows A] [llength $faults]]
}

proc faults {report} {
    lindex [lintel::access_judge $report] 1
}

# counting
test access-count-apart {points just over 0.08 um apart count twice} -body {
    lintel::access_count {{0.5 1.6 on} {0.585 1.6 off}}
} -result {2 1}

test access-count-close {points 0.08 um apart count once} -body {
    lintel::access_count {{0.5 1.6 on} {0.58 1.6 off}}
} -result {1 1}

test access-count-diagonal {the distance is taken in the plane} -body {
    list [lintel::access_count {{0.5 1.6 on} {0.56 1.66 off}}] \
        [lintel::access_count {{0.5 1.6 on} {0.56 1.65 off}}]
} -result {{2 1} {1 1}}

test access-count-track-first {a point on a track is taken first, whatever its place} -body {
    lintel::access_count {{0.3 1.6 off} {0.34 1.6 on} {0.8 1.6 off}}
} -result {2 1}

test access-count-best-start {the count starts from the point on a track that gives the most} -body {
    lintel::access_count {{0 0 on} {0 0.07 on} {0.01 -0.05 off}}
} -result {2 1}

test access-count-no-track {points that all miss the tracks are counted but not on a track} -body {
    lintel::access_count {{0.3 1.6 off} {0.8 1.6 off}}
} -result {2 0}

# least count over the placements
test access-least-mx {the least count is found in MX when R0 has more} -body {
    least {{R0 2} {{0.3 1.6 on} {0.6 1.6 off} {0.9 1.6 off}} {MX 5} {{0.3 1.6 on} {0.6 1.6 off}}}
} -result {{2 MX 5 2} 0}

test access-least-order {the least count is found whichever placement comes first} -body {
    list [least {{R0 3} {{0.3 1.6 on} {0.6 1.6 off}} {MX 4} {{0.3 1.6 on} {0.6 1.6 off} {0.9 1.6 off}}}] \
        [least {{R0 3} {{0.3 1.6 on} {0.6 1.6 off} {0.9 1.6 off}} {MX 4} {{0.3 1.6 on} {0.6 1.6 off}}}]
} -result {{{2 R0 3 2} 0} {{2 MX 4 2} 0}}

test access-least-unequal {unequal counts give the smaller, in both orders} -body {
    set three {{0.3 1.6 on} {0.6 1.6 off} {1.0 1.6 off}}
    set four {{0.3 1.6 on} {0.6 1.6 off} {0.9 1.6 off} {1.2 1.6 off}}
    set result {}
    foreach points [list [dict create {R0 0} $three {R0 1} $three {R0 2} $three {R0 3} $three \
            {R0 4} $three {R0 5} $three {R0 6} $three {MX 0} $four {MX 1} $four {MX 2} $four {MX 3} $four \
            {MX 4} $four {MX 5} $four {MX 6} $four] \
            [dict create {R0 0} $four {R0 1} $four {R0 2} $four {R0 3} $four {R0 4} $four {R0 5} $four \
            {R0 6} $four {MX 0} $three {MX 1} $three {MX 2} $three {MX 3} $three {MX 4} $three \
            {MX 5} $three {MX 6} $three]] {
        lappend result [least $points]
    }
    set result
} -result {{{3 R0 0 3} 0} {{3 MX 0 3} 0}}

# faults in a report
test access-one-point {one placement with a single point fails, named} -body {
    faults [report {{MX 3} {{0.5 1.6 on} {0.55 1.62 off}}}]
} -result {{demo A in MX at offset 3 has 1 access point more than 0.08 um apart, where 2 are needed}}

test access-off-track {one placement with no point on a track fails, named} -body {
    faults [report {{R0 6} {{0.5 1.6 off} {0.9 1.6 off}}}]
} -result {{demo A in R0 at offset 6 has no access point on a Metal2 track}}

test access-missing-placement {a placement without points fails} -body {
    set value [report {}]
    dict set value points [lsearch -all -inline -not -index 1 [dict get $value points] 4]
    faults $value
} -result {{demo A in R0 at offset 4 has no access point in the database} {demo A in MX at offset 4 has no access point in the database}}

test access-stopped-counted {a run that pin access stopped fails even when every placement has points} -body {
    set value [report {}]
    dict set value stopped DRT-0073
    faults $value
} -result {{demo: pin access stopped (DRT-0073)}}

test access-drt-0073 {a pin that pin access gave up on fails, named, and the rest are not counted} -body {
    set value [report {}]
    dict set value points {}
    dict set value none {{MX 0 A}}
    dict set value stopped DRT-0073
    set found [faults $value]
    list [lindex $found 7] [llength $found] [lindex $found 0]
} -result {{demo A in MX at offset 0 has no access point (DRT-0073)} 14 {demo A in R0 at offset 0 was not counted, because pin access stopped (DRT-0073)}}

test access-metal2-pin {a pin with a Metal2 shape fails} -body {
    set value [report {}]
    dict set value pins A {{Metal1 0.39 1.5 1.05 1.82} {Metal2 0.6 0.4 0.8 2.7}}
    faults $value
} -result {{demo A is drawn on Metal1, Metal2, where a pin must be on Metal1 alone}}

test access-obstruction {an obstruction over a pin fails, one beside it does not} -body {
    set value [report {}]
    dict set value obstructions {{Metal1 1.23 1.5 1.4 1.82} {Metal2 0.3 1.4 1.1 1.9} {Metal1 1.0 1.7 1.3 1.9}}
    faults $value
} -result {{demo A is covered by an obstruction on Metal1 (1.0 1.7 1.3 1.9)}}

test access-obstruction-edge {an obstruction that meets the pin's edge passes, one 0.005 um over it fails} -body {
    set value [report {}]
    dict set value obstructions {{Metal1 1.05 1.5 1.3 1.82} {Metal1 0.1 1.82 0.5 2.0} {Metal1 1.045 1.0 1.3 1.4}}
    set first [faults $value]
    dict set value obstructions {{Metal1 1.045 1.5 1.3 1.82}}
    list $first [faults $value]
} -result {{} {{demo A is covered by an obstruction on Metal1 (1.045 1.5 1.3 1.82)}}}

# report files
test access-read-garbled {a line that does not parse fails, with its number} -body {
    lintel::access_read [file join $cases access_garbled.txt]
} -returnCodes error -match glob -result {*access_garbled.txt line 4 does not parse*}

test access-read-cut-short {a report without its end line fails} -body {
    lintel::access_read [file join $cases access_cut_short.txt]
} -returnCodes error -match glob -result {*has no end line*}

test access-read-two-cells {a report that names two cells fails} -body {
    lintel::access_read [file join $cases access_two_cells.txt]
} -returnCodes error -match glob -result {*line 3 names cell access_narrow after access_good}

test access-read-no-pin {a report without a signal pin fails} -body {
    lintel::access_read [file join $cases access_no_pin.txt]
} -returnCodes error -match glob -result {*names no signal pin}

test access-read-offset {an offset outside the 7 fails} -body {
    lintel::access_read [file join $cases access_bad_offset.txt]
} -returnCodes error -match glob -result {*line 3 does not parse*}

test access-read-unknown-pin {a point of a pin that the report does not declare fails} -body {
    set path [file join $scratch unknown_pin.txt]
    lintel::write_file $path "pin demo A\npoint demo R0 0 B 0.42 1.66 Metal1 on\nend\n"
    lintel::access_read $path
} -returnCodes error -match glob -result {*line 2 does not parse*}

test access-read-repeated-pin {a pin declared twice fails} -body {
    set path [file join $scratch repeated_pin.txt]
    lintel::write_file $path "pin demo A\nshape demo A Metal1 0.39 1.5 1.05 1.82\npin demo A\nend\n"
    lintel::access_read $path
} -returnCodes error -match glob -result {*line 3 does not parse*}

test access-read-missing {a missing report fails} -body {
    lintel::access_read [file join $scratch none.txt]
} -returnCodes error -match glob -result {*none.txt is missing}

# OpenROAD on LEF files
test access-missing-lef {a missing LEF fails before OpenROAD starts} -body {
    lintel::access -lefs [list [file join $scratch none.lef]]
} -returnCodes error -match glob -result {LEF *none.lef is missing}

test access-same-name {two LEF files of one name fail before OpenROAD starts} -body {
    file mkdir [file join $scratch copy]
    file copy -force [file join $cases access_good.lef] [file join $scratch copy access_good.lef]
    lintel::access -lefs [list [file join $cases access_good.lef] [file join $scratch copy access_good.lef]]
} -returnCodes error -match glob -result {two LEF files are named access_good.lef*}

test access-no-flow {a missing FLOW_HOME fails} -setup {
    set flow $env(FLOW_HOME)
    unset env(FLOW_HOME)
} -body {
    lintel::access -lefs [list [file join $cases access_good.lef]]
} -cleanup {
    set env(FLOW_HOME) $flow
} -returnCodes error -match glob -result {FLOW_HOME is not set*}

test access-two-macros {a LEF with two macros stops OpenROAD, and the run fails} -body {
    lintel::access -lefs [list [file join $cases access_two_macros.lef]]
} -returnCodes error -result {build/runs/access-access_two_macros: openroad exited with status 1 (see openroad.log)}

test access-missing-openroad {OpenROAD missing from PATH fails} -setup {
    file mkdir [file join $scratch bin]
    set env(PATH) [file join $scratch bin]
} -body {
    lintel::access -lefs [list [file join $cases access_good.lef]]
} -cleanup {
    set env(PATH) $real_path
} -returnCodes error -match glob -result {openroad not found on PATH}

test access-cases {the good pin passes, and each narrowed, covered, squeezed or poly-joined pin fails, named} -body {
    set names {access_good access_narrow access_covered_metal1 access_covered_metal2 access_squeezed access_gatpoly}
    set lefs [lmap name $names {file join $cases $name.lef}]
    catch {lintel::access -lefs $lefs} message
    set result {}
    foreach name $names {
        set lines [lsearch -all -inline -glob [split $message \n] "$name A *"]
        lappend result $name [llength $lines] [lindex $lines 0]
    }
    set result
} -result {access_good 0 {} access_narrow 14 {access_narrow A in R0 at offset 0 has no access point (DRT-0073)} access_covered_metal1 1 {access_covered_metal1 A is covered by an obstruction on Metal1 (0.300 1.400 1.140 1.920)} access_covered_metal2 14 {access_covered_metal2 A in R0 at offset 0 has no access point (DRT-0073)} access_squeezed 12 {access_squeezed A in R0 at offset 0 has no access point on a Metal2 track} access_gatpoly 1 {access_gatpoly A is drawn on GatPoly, Metal1, where a pin must be on Metal1 alone}}

# The copies stand at multiples of 3.36 um plus the offset in sites, so a point is
# on a 0.42 um track exactly where x + 0.06 um times the offset is a whole number
# of tracks; this follows from the pitches alone, not from the database's tracks.
test access-track-pitches {the on-track mark agrees with the track positions from the pitches, and every point lies on the pin in both orientations} -body {
    lintel::access -lefs [list [file join $cases access_good.lef]]
    set report [lintel::access_read [file join [file dirname [file dirname [info script]]] \
        build runs access-access_good access.txt]]
    set wrong {}
    set on 0
    foreach point [dict get $report points] {
        lassign $point orient offset pin x y layer mark
        set tracks [expr {($x + 0.06 * $offset) / 0.42}]
        set hand [expr {abs($tracks - round($tracks)) < 1e-6 ? "on" : "off"}]
        if {$hand ne $mark || $x < 0.39 || $x > 1.05 || $y < 1.5 || $y > 1.82} {
            lappend wrong $point
        }
        incr on [expr {$mark eq "on"}]
    }
    list [llength $wrong] [expr {$on >= 14}]
} -result {0 1}

file delete -force $scratch
cleanupTests
