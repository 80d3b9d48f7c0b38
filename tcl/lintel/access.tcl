package require Tcl 8.6
package provide lintel 0.1

namespace eval lintel {
    # pin-access rule
    variable access_least 2
    variable access_spacing 0.08
    variable access_orients {R0 MX}
    variable access_offsets 7
}

# Report of layout/pin_access.tcl as a dict of its pins, obstructions, access
# points, DRT-0073 pins and the error that stopped pin access
proc lintel::access_read {path} {
    if {![file isfile $path]} {
        error "$path is missing"
    }
    set report [dict create cell "" pins {} obstructions {} points {} none {} stopped ""]
    set ended 0
    set number 0
    foreach line [split [read_file $path] \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {$ended} {
            error "$path line $number follows the end line: $line"
        }
        set fields [regexp -all -inline {\S+} $line]
        set kind [lindex $fields 0]
        set cell [lindex $fields 1]
        if {$kind eq "pin" && [llength $fields] == 3 && ![dict exists $report pins [lindex $fields 2]]} {
            dict set report pins [lindex $fields 2] {}
        } elseif {$kind eq "shape" && [llength $fields] == 8 && [numbers_ok [lrange $fields 4 7]]
                && [dict exists $report pins [lindex $fields 2]]} {
            dict with report {
                dict lappend pins [lindex $fields 2] [lrange $fields 3 7]
            }
        } elseif {$kind eq "obstruction" && [llength $fields] == 7 && [numbers_ok [lrange $fields 3 6]]} {
            dict lappend report obstructions [lrange $fields 2 6]
        } elseif {$kind eq "point" && [llength $fields] == 9 && [numbers_ok [lrange $fields 5 6]]
                && [lindex $fields 8] in {on off} && [access_placement_ok [lindex $fields 2] [lindex $fields 3]]
                && [dict exists $report pins [lindex $fields 4]]} {
            dict lappend report points [lrange $fields 2 end]
        } elseif {$kind eq "none" && [llength $fields] == 5
                && [access_placement_ok [lindex $fields 2] [lindex $fields 3]]
                && [dict exists $report pins [lindex $fields 4]]} {
            dict lappend report none [lrange $fields 2 end]
        } elseif {$kind eq "stopped" && [llength $fields] > 1} {
            dict set report stopped [string trim [string range $line 7 end]]
            continue
        } elseif {$kind eq "end" && [llength $fields] == 1} {
            set ended 1
            continue
        } else {
            error "$path line $number does not parse: $line"
        }
        if {[dict get $report cell] eq ""} {
            dict set report cell $cell
        } elseif {$cell ne [dict get $report cell]} {
            error "$path line $number names cell $cell after [dict get $report cell]"
        }
    }
    if {!$ended} {
        error "$path has no end line, so pin access did not finish writing it"
    }
    if {[dict size [dict get $report pins]] == 0} {
        error "$path names no signal pin"
    }
    return $report
}

proc lintel::numbers_ok {values} {
    foreach value $values {
        if {![string is double -strict $value]} {
            return 0
        }
    }
    return 1
}

proc lintel::access_placement_ok {orient offset} {
    variable access_orients
    variable access_offsets
    return [expr {$orient in $access_orients && [string is integer -strict $offset]
        && $offset >= 0 && $offset < $access_offsets}]
}

# Access points more than spacing apart, taken greedily from each point on a
# Metal2 track in turn (the best start is kept), and whether one is on a track
proc lintel::access_count {points {spacing ""}} {
    variable access_spacing
    if {$spacing eq ""} {
        set spacing $access_spacing
    }
    set points [lsort -real -index 0 [lsort -real -index 1 $points]]
    set starts [lsearch -all -inline -index 2 $points on]
    set on_track [expr {[llength $starts] > 0}]
    if {!$on_track} {
        set starts [lrange $points 0 0]
    }
    set best 0
    foreach start $starts {
        set kept [list $start]
        foreach point $points {
            lassign $point x y
            set apart 1
            foreach other $kept {
                lassign $other other_x other_y
                if {hypot($x - $other_x, $y - $other_y) <= $spacing + 1e-9} {
                    set apart 0
                    break
                }
            }
            if {$apart} {
                lappend kept $point
            }
        }
        set best [expr {max($best, [llength $kept])}]
    }
    return [list $best $on_track]
}

# Least count of each pin over every placement, and the faults, from one report
proc lintel::access_judge {report} {
    variable access_least
    variable access_spacing
    variable access_orients
    variable access_offsets
    set cell [dict get $report cell]
    set stopped [dict get $report stopped]
    set rows {}
    set faults {}

    set none {}
    foreach entry [dict get $report none] {
        dict set none [join $entry] 1
    }
    set points {}
    foreach entry [dict get $report points] {
        lassign $entry orient offset pin x y layer on
        dict lappend points [list $orient $offset $pin] [list $x $y $on]
    }

    foreach pin [lsort [dict keys [dict get $report pins]]] {
        set shapes [dict get $report pins $pin]
        set layers [lsort -unique [lmap shape $shapes {lindex $shape 0}]]
        if {$layers ne "Metal1"} {
            set text [expr {[llength $layers] ? "drawn on [join $layers {, }]" : "drawn on no metal"}]
            lappend faults "$cell $pin is $text, where a pin must be on Metal1 alone"
        }
        foreach shape $shapes {
            lassign $shape layer x1 y1 x2 y2
            foreach obstruction [dict get $report obstructions] {
                lassign $obstruction other_layer left bottom right top
                if {$other_layer eq $layer && min($x2, $right) > max($x1, $left)
                        && min($y2, $top) > max($y1, $bottom)} {
                    lappend faults "$cell $pin is covered by an obstruction on $layer ($left $bottom $right $top)"
                }
            }
        }
        set least ""
        foreach orient $access_orients {
            for {set offset 0} {$offset < $access_offsets} {incr offset} {
                set key [list $orient $offset $pin]
                set where "$cell $pin in $orient at offset $offset"
                if {[dict exists $none [join $key]]} {
                    lappend faults "$where has no access point (DRT-0073)"
                    set count 0
                    set raw 0
                } elseif {![dict exists $points $key]} {
                    if {$stopped ne ""} {
                        lappend faults "$where was not counted, because pin access stopped ($stopped)"
                    } else {
                        lappend faults "$where has no access point in the database"
                    }
                    continue
                } else {
                    set raw [llength [dict get $points $key]]
                    lassign [access_count [dict get $points $key]] count on_track
                    if {$count < $access_least} {
                        set text [expr {$count == 1 ? "point" : "points"}]
                        lappend faults "$where has $count access $text more than $access_spacing um apart,\
                            where $access_least are needed"
                    } elseif {!$on_track} {
                        lappend faults "$where has no access point on a Metal2 track"
                    }
                }
                if {$least eq "" || $count < [lindex $least 0]} {
                    set least [list $count $orient $offset $raw]
                }
            }
        }
        if {$least ne ""} {
            dict set rows $pin $least
        } else {
            dict set rows $pin {}
        }
    }
    if {$stopped ne "" && [llength $faults] == 0} {
        lappend faults "$cell: pin access stopped ($stopped)"
    }
    return [list $rows $faults]
}

# Runs layout/pin_access.tcl on each cell's LEF, one OpenROAD run a folder
proc lintel::access_run {lefs} {
    global env
    variable root
    variable access_orients
    variable access_offsets
    if {![info exists env(FLOW_HOME)] || $env(FLOW_HOME) eq ""} {
        error "FLOW_HOME is not set (it must hold the flow scripts' platform ihp-sg13g2)"
    }
    set platform [file join $env(FLOW_HOME) platforms ihp-sg13g2]
    if {![file isdirectory $platform]} {
        error "the flow scripts have no platform ihp-sg13g2 under $env(FLOW_HOME)"
    }
    require_tools openroad
    set script [file join $root layout pin_access.tcl]
    set names {}
    set scripts {}
    foreach lef $lefs {
        set lef [file normalize [file join $root $lef]]
        if {![file isfile $lef]} {
            error "LEF $lef is missing"
        }
        set name [file rootname [file tail $lef]]
        if {$name in $names} {
            error "two LEF files are named $name.lef, and each needs a run folder of its own"
        }
        lappend names $name
        set folder build/runs/access-$name
        set path [file join $root $folder]
        file delete -force $path
        file mkdir $path
        lappend scripts [list lintel::run_tool $folder openroad [list env CELL_LEF=$lef RUN_FOLDER=$path \
            PLATFORM_DIR=$platform ORIENTATIONS=$access_orients OFFSETS=$access_offsets \
            sh -c {cd "$1" && exec openroad -no_init -no_splash -exit "$2" > openroad.log 2>&1} sh $path $script]]
    }
    parallel $scripts
    set reports {}
    foreach name $names {
        lappend reports $name [access_read [file join $root build runs access-$name access.txt]]
    }
    return $reports
}

# Pin access of every cell (or of the LEF files given), as a block would route them
proc lintel::access {args} {
    set options [options $args {-cells all -lefs {}}]
    set lefs [dict get $options -lefs]
    if {[llength $lefs] == 0} {
        set names [cell_list [dict get $options -cells]]
        ensure_built $names
        foreach name $names {
            lappend lefs build/lef/$name.lef
        }
    }
    set reports [access_run $lefs]

    puts [format "%-16s %-5s %5s  %-10s %s" cell pin least placement points]
    set faults {}
    dict for {name report} $reports {
        lassign [access_judge $report] rows cell_faults
        dict for {pin least} $rows {
            if {$least eq ""} {
                puts [format "%-16s %-5s %5s" [dict get $report cell] $pin "not counted"]
                continue
            }
            lassign $least count orient offset raw
            puts [format "%-16s %-5s %5d  %-10s %d" [dict get $report cell] $pin $count "$orient +$offset" $raw]
        }
        lappend faults {*}$cell_faults
    }
    flush stdout
    if {[llength $faults] > 0} {
        error "pin access failed:\n[join $faults \n]"
    }
    return [dict keys $reports]
}
