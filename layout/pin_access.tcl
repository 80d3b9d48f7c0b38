# OpenROAD pin access of one cell, placed as a block would place it.

foreach name {CELL_LEF RUN_FOLDER PLATFORM_DIR ORIENTATIONS OFFSETS} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
}
set cell_lef $::env(CELL_LEF)
set folder $::env(RUN_FOLDER)
set platform $::env(PLATFORM_DIR)
foreach file [list $cell_lef $platform/lef/sg13g2_tech.lef $platform/lef/sg13g2_stdcell.lef \
        $platform/make_tracks.tcl] {
    if {![file isfile $file]} {
        error "$file is missing"
    }
}

set orients $::env(ORIENTATIONS)
set offsets $::env(OFFSETS)
set neighbours {sg13g2_buf_4 sg13g2_inv_1}
set def_orients {R0 N MX FS}

# platform
read_lef $platform/lef/sg13g2_tech.lef
read_lef $platform/lef/sg13g2_stdcell.lef

# One copy of the macro for each placement, so that the access points that pin
# access stores for a copy's pins belong to that placement alone. The database keeps
# them by master and by an index that the Tcl interface does not reach.
set channel [open $cell_lef r]
set text [read $channel]
close $channel
set macros [regexp -all -inline -line {^\s*MACRO\s+(\S+)\s*$} $text]
if {[llength $macros] != 2} {
    error "$cell_lef must hold exactly one MACRO, not [expr {[llength $macros] / 2}]"
}
set cell [lindex $macros 1]
set copies {}
foreach orient $orients {
    for {set offset 0} {$offset < $offsets} {incr offset} {
        set copy ${cell}__${orient}_$offset
        set renamed [regsub -all -line "^(\\s*(MACRO|FOREIGN|END)\\s+)${cell}\\M" $text "\\1$copy"]
        set path $folder/$copy.lef
        set channel [open $path w]
        puts -nonewline $channel $renamed
        close $channel
        read_lef $path
        dict set copies $copy [list $orient $offset]
    }
}

# placements
set db [ord::get_db]
set site ""
foreach lib [$db getLibs] {
    set found [$lib findSite CoreSite]
    if {$found ne "NULL"} {
        set site [$found getWidth]
        set height [$found getHeight]
    }
}
if {$site eq ""} {
    error "no library defines the site CoreSite"
}

# The 0.42 um Metal2 tracks meet the 0.48 um sites again every 7 sites, so each
# copy sits at k sites past such a point.
set period [expr {7 * $site}]
lassign $neighbours left right
set left_width [[$db findMaster $left] getWidth]
set right_width [[$db findMaster $right] getWidth]
set components {}
set nets {}
set row_length 0
dict for {copy place} $copies {
    lassign $place orient offset
    set master [$db findMaster $copy]
    if {$master eq "NULL"} {
        error "$cell_lef gave no macro $copy"
    }
    set row [lsearch $orients $orient]
    set y [expr {$row * $height}]
    set def_orient [dict get $def_orients $orient]
    if {$offset == 0} {
        set x 0
    }
    set origin [expr {(($x + $left_width + $period - 1) / $period) * $period + $offset * $site}]
    lappend components "- left_$copy $left + PLACED ( [expr {$origin - $left_width}] $y ) $def_orient ;"
    lappend components "- $copy $copy + PLACED ( $origin $y ) $def_orient ;"
    set x [expr {$origin + [$master getWidth]}]
    lappend components "- right_$copy $right + PLACED ( $x $y ) $def_orient ;"
    set x [expr {$x + $right_width + $site}]
    set row_length [expr {max($row_length, $x)}]
    foreach mterm [$master getMTerms] {
        if {[$mterm getSigType] eq "SIGNAL"} {
            lappend nets "- ${copy}_[$mterm getName] ( $copy [$mterm getName] ) ;"
        }
    }
}
set width [expr {($row_length + $period - 1) / $period * $period}]
set def $folder/placement.def
set channel [open $def w]
puts $channel "VERSION 5.8 ;\nDIVIDERCHAR \"/\" ;\nBUSBITCHARS \"\[\]\" ;\nDESIGN access ;"
puts $channel "UNITS DISTANCE MICRONS [$db getDbuPerMicron] ;"
puts $channel "DIEAREA ( 0 0 ) ( $width [expr {[llength $orients] * $height}] ) ;"
foreach orient $orients {
    set row [lsearch $orients $orient]
    puts $channel "ROW row$row CoreSite 0 [expr {$row * $height}] [dict get $def_orients $orient] DO [expr {$width / $site}] BY 1 STEP $site 0 ;"
}
puts $channel "COMPONENTS [llength $components] ;\n[join $components \n]\nEND COMPONENTS"
puts $channel "NETS [llength $nets] ;\n[join $nets \n]\nEND NETS\nEND DESIGN"
close $channel
read_def $def

# the flow's tracks and layers, then pin access as global_route.tcl runs it
source $platform/make_tracks.tcl
set_routing_layers -signal Metal2-Metal5
utl::teeStringBegin
set failed [catch {pin_access} message]
set log [utl::teeStringEnd]

# report
proc shape_line {head layer box micron} {
    set corners {}
    foreach value [list [$box xMin] [$box yMin] [$box xMax] [$box yMax]] {
        lappend corners [format %.3f [expr {double($value) / $micron}]]
    }
    return "$head [$layer getName] [join $corners]"
}

set block [ord::get_db_block]
set tracks [[$block findTrackGrid [[$db getTech] findLayer Metal2]] getGridX]
set micron [$db getDbuPerMicron]
set lines {}
set master [$db findMaster ${cell}__R0_0]
foreach mterm [$master getMTerms] {
    if {[$mterm getSigType] ne "SIGNAL"} {
        continue
    }
    lappend lines "pin $cell [$mterm getName]"
    foreach mpin [$mterm getMPins] {
        # Every layer of a pin is written, so a poly or cut shape in a port is judged too.
        foreach box [$mpin getGeometry] {
            set layer [$box getTechLayer]
            if {$layer ne "NULL"} {
                lappend lines [shape_line "shape $cell [$mterm getName]" $layer $box $micron]
            }
        }
    }
}
foreach box [$master getObstructions] {
    set layer [$box getTechLayer]
    if {$layer ne "NULL" && [$layer getType] eq "ROUTING"} {
        lappend lines [shape_line "obstruction $cell" $layer $box $micron]
    }
}
foreach point [$block getAccessPoints] {
    set mpin [$point getMPin]
    if {$mpin eq "NULL"} {
        continue
    }
    set mterm [$mpin getMTerm]
    set copy [[$mterm getMaster] getName]
    if {![dict exists $copies $copy]} {
        continue
    }
    lassign [dict get $copies $copy] orient offset
    # Points are kept relative to the placed origin, so a flipped copy's y is mirrored.
    lassign [$point getPoint] x y
    if {$orient eq "MX"} {
        set y [expr {$height - $y}]
    }
    set origin [lindex [[$block findInst $copy] getLocation] 0]
    set on [expr {($origin + $x) in $tracks ? "on" : "off"}]
    lappend lines [format "point %s %s %d %s %.3f %.3f %s %s" $cell $orient $offset [$mterm getName] \
        [expr {double($x) / $micron}] [expr {double($y) / $micron}] [[$point getLayer] getName] $on]
}
foreach {- instance pin} [regexp -all -inline {DRT-0073\] No access point for (\S+)/(\S+) } $log] {
    if {[dict exists $copies $instance]} {
        lappend lines "none $cell [join [dict get $copies $instance]] $pin"
    }
}
if {$failed} {
    lappend lines "stopped $message"
}
lappend lines end
set channel [open $folder/access.txt w]
puts $channel [join $lines \n]
close $channel
