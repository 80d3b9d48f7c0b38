# Positive-edge C2MOS divide-by-2 with static feedback, twenty-three sites wide.

set width [draw::frame 23]

# row edges, tall for the first inverter and minimum width for feedback
set n_bottom 0.48
set n_tall 1.25
set n_wide 0.99
set n_narrow 0.78
set n_feedback 0.63
set p_top 3.30
set p_tall 2.22
set p_wide 2.58
set p_narrow 2.88
set p_feedback 3.15

# Channel levels, by the bottom edge of the cut and of the Metal1. The M, MB and
# QN drains cross the channel on a gate column of their own net rather than on
# Metal1, which leaves levels 3 (CK) and 4 (CKB) unbroken from the second
# inverter to the slave. M takes levels 1 and 5, MB 2 and 6, and QN 1 and 5.
# Levels 1 and 6 take a poly contact only beside narrow diffusion.
set y1 0.92
set y2 1.26
set y3 1.60
set y4 1.94
set y5 2.28
set y6 2.62

namespace eval c2mos {}

proc c2mos::track {left right y} {
    draw::rect metal1 $left $y $right [expr {$y + 0.16}]
}

# Diffusion contact with its Metal1 from bottom to top, where "rail" reaches the rail
proc c2mos::contact {x kind cut count bottom top} {
    if {$kind eq "n"} {
        draw::cuts ndiffc $x $cut $count
        if {$bottom eq "rail"} { set bottom 0 }
    } else {
        draw::cuts pdiffc $x $cut $count
        if {$top eq "rail"} { set top $template::height }
    }
    draw::rect metal1 $x $bottom [expr {$x + 0.16}] $top
}

# NMOS supply contact capped along x, so that level 1 can pass 0.21 above it
proc c2mos::low_supply {x cut} {
    draw::cuts ndiffc $x $cut 1
    set top [expr {$cut + 0.16}]
    draw::rect metal1 $x 0 [expr {$x + 0.16}] $top
    draw::rect metal1 [expr {$x - 0.05}] $cut [expr {$x + 0.21}] $top
}

# diffusion: first inverter, then one strip from the second inverter to the QN
# inverter, then the output inverter
draw::rect ndiff 0.30 $n_bottom 1.11 $n_tall
draw::rect pdiff 0.30 $p_tall 1.11 $p_top
foreach {left right top} [list 1.32 2.53 $n_wide 2.53 3.72 $n_narrow 3.72 5.07 $n_feedback \
        5.07 7.49 $n_wide 7.49 8.36 $n_feedback 8.36 9.17 $n_narrow] {
    draw::rect ndiff $left $n_bottom $right $top
}
foreach {left right bottom} [list 1.32 2.53 $p_wide 2.53 3.72 $p_narrow 3.72 4.76 $p_feedback \
        4.76 7.21 $p_wide 7.21 8.36 $p_feedback 8.36 9.17 $p_narrow] {
    draw::rect pdiff $left $bottom $right $p_top
}
draw::rect ndiff 9.42 $n_bottom 10.74 0.85
draw::rect pdiff 9.42 $p_wide 10.74 $p_top

# gates across both rows: CLK, CKB, CKB, M, M, MB, D, MB, SB, QN, QN, QN
set gate_bottom 0.30
set gate_top 3.48
foreach x {0.64 1.66 2.17 2.74 3.25 3.80 5.72 6.23 8.15 8.70 9.76 10.27} {
    draw::gate $x $gate_bottom $gate_top
}

# Each clocked transistor has a gate column of its own, PMOS-only or NMOS-only,
# because its partner in the same clocked inverter takes the other phase. The CK
# pair of each latch is one poly Z whose strap runs just under the PMOS row.
set strap_low 2.35
set strap_high 2.48
set pad_low [expr {$y4 - 0.07}]
set pad_high [expr {$y4 + 0.23}]
foreach x {5.41 7.84} { draw::gate $x $gate_bottom $pad_high }
foreach x {4.28 6.71} { draw::gate $x $pad_low $gate_top }
foreach x {4.59 7.02} { draw::gate $x $gate_bottom $strap_high }
foreach x {5.10 7.53} { draw::gate $x $strap_low $gate_top }
foreach {left right} {4.59 5.23 7.02 7.66} {
    draw::rect poly $left $strap_low $right $strap_high
}

# supply contacts
c2mos::contact 0.37 n 0.59 2 rail 1.14
c2mos::contact 0.37 p 2.33 3 2.28 rail
foreach x {1.39 5.96} {
    c2mos::contact $x n 0.66 1 rail 0.87
    c2mos::contact $x p 2.67 2 2.62 rail
}
c2mos::contact 2.41 n 0.55 1 rail 0.76
foreach x {3.49 8.43} {
    c2mos::low_supply $x 0.55
}
foreach x {2.41 3.49 8.43} {
    c2mos::contact $x p 3.01 1 2.96 rail
}
foreach x {9.49 10.51} {
    c2mos::contact $x n 0.59 1 rail 0.80
    c2mos::contact $x p 2.67 2 2.62 rail
}

# CLK: gate contact left of the CLK gate, inside a bar that the CKB drains pass
# above and below
set clk_bottom 1.47
set clk_top 1.79
draw::poly_contact 0.40 1.55
draw::rect poly 0.33 1.48 0.64 1.78
draw::rect metal1 0.26 $clk_bottom 1.22 $clk_top

# CKB: drains of the first inverter, each to the left CKB gate, a poly strap to
# the right one, and level 4 to every CKB gate
draw::cuts ndiffc 0.88 0.59 2
draw::cuts pdiffc 0.88 2.33 3
draw::rect metal1 0.88 0.54 1.04 1.29
draw::rect metal1 0.88 2.24 1.04 3.22
foreach y {1.13 2.24} {
    c2mos::track 0.88 1.66 $y
    draw::poly_contact 1.45 $y
}
draw::rect poly 1.79 $y4 2.17 [expr {$y4 + 0.13}]
draw::poly_contact 2.29 $y4
c2mos::track 2.24 7.95 $y4
foreach x {4.18 5.31 6.61 7.74} {
    draw::poly_contact $x $y4
}

# CK: drains of the second inverter, and level 3 to the Z of each latch
c2mos::contact 1.90 n 0.66 1 0.61 3.22
draw::cuts pdiffc 1.90 2.67 2
c2mos::track 1.90 7.30 $y3
foreach x {4.66 7.09} {
    draw::poly_contact $x $y3
}

# M inverter: its gates joined by poly above the NMOS, and M from both master
# drains on levels 1 and 5 to the right gate
draw::rect poly 2.74 0.85 3.38 0.98
foreach y [list $y1 $y5] {
    draw::poly_contact 3.37 $y
}
c2mos::contact 5.14 n 0.66 1 0.61 [expr {$y1 + 0.16}]
c2mos::track 3.32 5.30 $y1
c2mos::contact 4.83 p 2.67 2 $y5 3.22
c2mos::track 3.32 4.99 $y5

# MB: NMOS drain on level 2 to both MB gates, PMOS drain on level 6 to the
# master feedback gate, which joins the two
c2mos::contact 2.98 n 0.55 1 0.50 [expr {$y2 + 0.16}]
c2mos::contact 2.98 p 3.01 1 $y6 3.22
c2mos::track 2.98 6.425 $y2
c2mos::track 2.98 4.08 $y6
foreach {x y} [list 3.87 $y2 3.87 $y6 6.215 $y2] {
    draw::poly_contact $x $y
}

# QN: slave drains on levels 1 and 5 to the QN inverter gate, level 5 on to
# the D gate, and a poly strap under SB and Q to the output fingers
c2mos::contact 7.26 n 0.66 1 0.61 [expr {$y1 + 0.16}]
c2mos::contact 6.95 p 2.67 2 $y5 3.22
c2mos::track 7.26 8.74 $y1
c2mos::track 5.74 8.74 $y5
foreach {x y} [list 5.79 $y5 8.53 $y1 8.53 $y5] {
    draw::poly_contact $x $y
}
draw::rect poly 8.83 1.87 10.40 2.00

# SB: drains of the QN inverter and level 3 to the slave feedback gate
c2mos::contact 8.94 n 0.55 1 0.50 3.22
draw::cuts pdiffc 8.94 3.01 1
c2mos::track 8.17 9.10 $y3
draw::poly_contact 8.22 $y3

# Q: drains of the output inverter and a bar across the channel for the pin
set q_bottom 1.46
set q_top 1.78
draw::cuts ndiffc 10.00 0.59 1
draw::cuts pdiffc 10.00 2.67 2
draw::rect metal1 10.00 0.54 10.16 3.22
draw::rect metal1 9.58 $q_bottom 10.58 $q_top

# pins, in the schematic's port order
draw::pin CLK 1 0.26 $clk_bottom 1.22 $clk_top input
draw::pin Q 2 9.58 $q_bottom 10.58 $q_top output
draw::pin VDD 3 0 3.56 $width 4.00 inout power
draw::pin VSS 4 0 -0.22 $width 0.22 inout ground
