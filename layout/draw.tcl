# Magic drawing procedures shared by the cell scripts.
# Coordinates are in microns, as the kit's magicrc sets them.

namespace eval draw {
    variable poly_enclosure 0.07
    variable cut 0.16
    variable cut_pitch 0.34
    variable endcap 0.05
}

proc draw::rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Contact strip holding count cuts, for Magic's squares-grid on the kit's cifoutput
proc draw::cuts {layer x y count} {
    variable cut
    variable cut_pitch
    set length [expr {$count * $cut_pitch - ($cut_pitch - $cut)}]
    rect $layer $x $y [expr {$x + $cut}] [expr {$y + $length}]
    return [expr {$y + $length}]
}

# Gate from bottom to top, left edge at x, length 0.13
proc draw::gate {x bottom top {length 0.13}} {
    rect poly $x $bottom [expr {$x + $length}] $top
}

# Poly contact whose cut has its lower left corner at (x, y); the pad is
# grown by the enclosure, and Metal1 is capped along x or y
proc draw::poly_contact {x y {caps x}} {
    variable cut
    variable endcap
    variable poly_enclosure
    set e $poly_enclosure
    rect poly [expr {$x - $e}] [expr {$y - $e}] [expr {$x + $cut + $e}] [expr {$y + $cut + $e}]
    rect polycont $x $y [expr {$x + $cut}] [expr {$y + $cut}]
    if {$caps eq "x"} {
        rect metal1 [expr {$x - $endcap}] $y [expr {$x + $cut + $endcap}] [expr {$y + $cut}]
    } else {
        rect metal1 $x [expr {$y - $endcap}] [expr {$x + $cut}] [expr {$y + $cut + $endcap}]
    }
}

# Drain or source contact of one cut at (x, y), with Metal1 capped along x
proc draw::drain {layer x y} {
    cuts $layer $x $y 1
    rect metal1 [expr {$x - 0.05}] $y [expr {$x + 0.21}] [expr {$y + 0.16}]
}

# Via1 centred on (x, y), Metal1 capped along x and Metal2 along y
proc draw::via1 {x y} {
    set half 0.1
    rect via1 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    set side [expr {$half + 0.005}]
    set cap [expr {$half + 0.05}]
    rect metal1 [expr {$x - $cap}] [expr {$y - $side}] [expr {$x + $cap}] [expr {$y + $side}]
    rect metal2 [expr {$x - $side}] [expr {$y - $cap}] [expr {$x + $side}] [expr {$y + $cap}]
}

# Rails, taps, wells, implant and outline of a cell that is sites wide
proc draw::frame {sites} {
    set width [template::width $sites]
    set height $template::height
    set rail [expr {$template::rail_width / 2.0}]

    # rails
    rect metal1 0 -$rail $width $rail
    rect metal1 0 [expr {$height - $rail}] $width [expr {$height + $rail}]

    # substrate and well taps under the rails, one cut a site as in the kit,
    # so that the cuts of cells sharing a rail fall on each other
    lassign $template::ptap_y bottom top
    rect psubdiff 0 $bottom $width $top
    lassign $template::ntap_y bottom top
    rect nsubdiff 0 $bottom $width $top
    for {set x $template::tap_cut_offset} {$x < $width} {set x [expr {$x + $template::site}]} {
        rect psubdiffcont $x -0.08 [expr {$x + 0.16}] 0.08
        rect nsubdiffcont $x [expr {$height - 0.08}] [expr {$x + 0.16}] [expr {$height + 0.08}]
    }

    # n-well
    set overhang $template::nwell_overhang
    lassign $template::nwell_y bottom top
    rect nwell -$overhang $bottom [expr {$width + $overhang}] $top

    # pSD as the kit draws it; Magic adds these hints to the pSD it derives
    set overhang $template::psd_overhang
    set hints {}
    foreach span [list $template::psd_tap_y $template::psd_pmos_y] {
        lassign $span bottom top
        lappend hints -$overhang $bottom [expr {$width + $overhang}] $top
    }
    property MASKHINTS_PSD [join $hints]

    # abutment box, written as prBoundary, and the macro class and site for LEF
    box 0um 0um ${width}um ${height}um
    property FIXED_BBOX [box values]
    property LEFclass CORE
    property LEFsite CoreSite
    property LEFsymmetry "X Y"
    return $width
}

# Metal1 pin with a label in the top cell
proc draw::pin {name index x1 y1 x2 y2 {direction input} {use signal}} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c metal1
    port make $index
    port class $direction
    port use $use
}
