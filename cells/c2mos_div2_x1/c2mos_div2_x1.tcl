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

# Channel tracks, by the bottom edge of the cut and of the Metal1. T1 carries CK,
# T2 QN, T3 M, MB and CLK, and T4 CKB. T0 runs only where the PMOS row is narrow.
set t0 2.58
set t1 2.24
set t2 1.87
set t3 1.50
set t4 1.13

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

# Metal2 jumper at x through vias at each y
proc c2mos::jumper {x ys} {
    foreach y $ys {
        draw::via1 $x $y
    }
    set ys [lsort -real $ys]
    draw::rect metal2 [expr {$x - 0.105}] [expr {[lindex $ys 0] - 0.15}] \
        [expr {$x + 0.105}] [expr {[lindex $ys end] + 0.15}]
}

# diffusion: first inverter, second inverter and flip-flop, output inverter
draw::rect ndiff 0.30 $n_bottom 1.11 $n_tall
draw::rect pdiff 0.30 $p_tall 1.11 $p_top
foreach {left right top} [list 1.32 3.46 $n_wide 3.46 4.81 $n_feedback 4.81 6.00 $n_narrow \
        6.00 7.49 $n_wide 7.49 8.36 $n_feedback 8.36 9.17 $n_narrow] {
    draw::rect ndiff $left $n_bottom $right $top
}
foreach {left right bottom} [list 1.32 3.77 $p_wide 3.77 4.81 $p_feedback 4.81 6.00 $p_narrow \
        6.00 7.21 $p_wide 7.21 8.36 $p_feedback 8.36 9.17 $p_narrow] {
    draw::rect pdiff $left $bottom $right $p_top
}
draw::rect ndiff 9.42 $n_bottom 10.74 0.85
draw::rect pdiff 9.42 $p_wide 10.74 $p_top

# gates across both rows: CLK, CKB, CKB, D, MB, M, M, MB, SB, QN, QN, QN
set gate_bottom 0.30
set gate_top 3.48
foreach x {0.64 1.66 2.17 2.68 4.60 5.21 5.72 6.23 8.15 8.70 9.76 10.27} {
    draw::gate $x $gate_bottom $gate_top
}

# Each clocked transistor has a gate column of its own, PMOS-only or NMOS-only,
# because its partner in the same clocked inverter takes the other phase. One net
# per column lets each gate reach its track without crossing the other phase.
set pad_low [expr {$t4 - 0.07}]
set pad_high [expr {$t4 + 0.23}]
set strap_low [expr {$t1 - 0.07}]
set strap_high [expr {$t1 + 0.23}]
foreach x {2.99 7.84} { draw::gate $x $gate_bottom $pad_high }
foreach x {3.81 7.02} { draw::gate $x $gate_bottom $strap_high }
foreach x {3.30 7.53} { draw::gate $x $strap_low $gate_top }
foreach x {4.12 6.71} { draw::gate $x $pad_low $gate_top }

# supply contacts
c2mos::contact 0.37 n 0.59 2 rail 1.14
c2mos::contact 0.37 p 2.33 3 2.28 rail
foreach x {1.39 2.41} {
    c2mos::contact $x n 0.66 1 rail 0.87
    c2mos::contact $x p 2.67 2 2.62 rail
}
foreach x {4.88 5.96 8.43} {
    c2mos::contact $x n 0.55 1 rail 0.76
    c2mos::contact $x p 3.01 1 2.96 rail
}
foreach x {9.49 10.51} {
    c2mos::contact $x n 0.59 1 rail 0.80
    c2mos::contact $x p 2.67 2 2.62 rail
}

# CLK: gate contact left of the CLK gate
draw::poly_contact 0.40 $t3
draw::rect poly 0.33 [expr {$t3 - 0.07}] 0.64 [expr {$t3 + 0.23}]
draw::rect metal1 0.26 [expr {$t3 - 0.08}] 0.70 [expr {$t3 + 0.24}]

# CKB: drains of the first inverter, track T4 to every CKB gate
draw::cuts ndiffc 0.88 0.59 2
draw::cuts pdiffc 0.88 2.33 3
draw::rect metal1 0.88 0.54 1.04 3.22
c2mos::track 0.88 7.95 $t4
foreach x {1.645 2.155 3.06 4.19 6.61 7.74} {
    draw::poly_contact $x $t4
}

# CK: drains of the second inverter, Metal2 jumper across CKB, track T1, and two
# straps that each join a PMOS-only and an NMOS-only CK gate
c2mos::contact 1.90 n 0.66 1 0.61 0.87
c2mos::contact 1.90 p 2.67 2 $t1 3.22
draw::rect metal1 1.83 0.53 2.13 0.88
c2mos::jumper 1.98 {0.74 2.92}
c2mos::track 1.90 7.47 $t1
foreach {left right cut} {3.30 3.94 3.54 7.02 7.66 7.26} {
    draw::rect poly $left $strap_low $right $strap_high
    draw::poly_contact $cut $t1
}

# M: drains of both master stacks. The NMOS contact sits under the PMOS-only
# CK gate, left of the PMOS contact, to keep the wide diffusion clear of the
# NMOS-only gate beyond it.
c2mos::contact 3.23 n 0.66 1 0.61 0.87
draw::rect metal1 3.16 0.53 3.77 0.88
c2mos::contact 3.54 p 2.67 2 2.62 3.22
c2mos::jumper 3.62 [list 0.74 [expr {$t3 + 0.08}] 2.92]
c2mos::track 3.47 5.19 $t3
draw::poly_contact 4.98 $t3
draw::rect poly 4.91 [expr {$t3 - 0.07}] 5.21 [expr {$t3 + 0.23}]
draw::rect poly 5.21 0.85 5.85 0.98

# MB: drains of the M inverter, jumper, track T0 to the master feedback gate
# and track T3 to the slave input gate
c2mos::contact 5.45 n 0.55 1 0.50 0.76
draw::rect metal1 5.38 0.48 5.68 0.78
c2mos::contact 5.45 p 3.01 1 $t0 3.22
draw::rect metal1 5.38 $t0 5.68 3.025
c2mos::jumper 5.53 [list 0.63 [expr {$t3 + 0.08}] 2.92]
c2mos::track 4.45 5.61 $t0
draw::poly_contact 4.50 $t0
c2mos::track 5.38 6.34 $t3
draw::poly_contact 6.13 $t3

# QN: drains of both slave stacks, with the PMOS contact left of the NMOS one
# as for M, jumper, track T2 from the D gate to the QN inverter, and a poly
# strap under SB and Q to the output fingers
c2mos::contact 7.26 n 0.66 1 0.61 0.87
draw::rect metal1 6.88 0.53 7.49 0.88
c2mos::contact 6.95 p 2.67 2 2.62 3.22
c2mos::jumper 7.03 [list 0.74 [expr {$t2 + 0.08}] 2.92]
c2mos::track 2.615 8.72 $t2
draw::poly_contact 2.665 $t2
draw::poly_contact 8.56 $t2 y
draw::rect poly 8.49 [expr {$t2 - 0.07}] 8.70 [expr {$t2 + 0.23}]
draw::rect poly 8.83 $t2 10.40 [expr {$t2 + 0.13}]

# SB: drains of the QN inverter and track T0 to the slave feedback gate
c2mos::contact 8.94 n 0.55 1 0.50 3.22
draw::cuts pdiffc 8.94 3.01 1
c2mos::track 8.00 9.10 $t0
draw::poly_contact 8.05 $t0

# Q, centred on pin track 21
draw::cuts ndiffc 10.00 0.59 1
draw::cuts pdiffc 10.00 2.67 2
draw::rect metal1 10.00 0.54 10.16 3.22

# pins, in the schematic's port order
draw::pin CLK 1 0.26 [expr {$t3 - 0.08}] 0.70 [expr {$t3 + 0.24}] input
draw::pin Q 2 10.00 0.54 10.16 3.22 output
draw::pin VDD 3 0 3.56 $width 4.00 inout power
draw::pin VSS 4 0 -0.22 $width 0.22 inout ground
