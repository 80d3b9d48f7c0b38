# Positive-edge TSPC divide-by-2, twelve sites wide.
# Gates run as vertical poly columns. The channel between the NMOS and PMOS rows
# carries four Metal1 tracks: A (1.00), B (1.34), C (1.68) and D (2.02), plus
# track E (2.37) over the PMOS n1 diffusion.

set width [draw::frame 12]

set gate_top 3.36

# diffusion rows, stepped for the wider devices
# The inverter and stage-2 NMOS start at 0.48 rather than 0.59, which keeps their
# tops clear of the poly contacts on track B.
draw::rect ndiff 0.30 0.48 1.55 1.19
draw::rect ndiff 1.55 0.59 2.40 1.19
draw::rect ndiff 2.40 0.59 3.15 1.33
draw::rect ndiff 3.36 0.59 3.98 1.09
draw::rect ndiff 3.98 0.48 5.21 1.20
draw::rect pdiff 0.30 2.62 1.43 3.18
draw::rect pdiff 1.43 2.06 2.13 3.18
draw::rect pdiff 2.34 2.34 4.73 3.18

# gates: inverter fingers (QN), MP4/MN5 (Y), MP2/MN4 (CLK), MP1/MN1 (D),
# MP3/MN3 (CLK), and MN2 (X) below the channel only
foreach x {0.64 1.15 4.21} {
    draw::gate $x 0.30 $gate_top
}
foreach x {1.66 2.68 3.70} {
    draw::gate $x 0.41 $gate_top
}
draw::gate 4.52 0.30 1.34

# The inverter fingers are joined above the PMOS row, because their NMOS
# gates leave no room for a strap below.
draw::rect poly 0.64 $gate_top 1.28 3.49

# supply contacts
foreach x {0.37 1.39 3.94} {
    draw::cuts ndiffc $x 0.66 1
    draw::rect metal1 [expr {$x - 0.05}] 0 [expr {$x + 0.21}] 0.82
}
foreach x {0.37 1.39} {
    draw::cuts pdiffc $x 2.81 1
    draw::rect metal1 $x 2.76 [expr {$x + 0.16}] $template::height
}
draw::cuts pdiffc 3.94 2.61 2
draw::rect metal1 3.94 2.56 4.10 $template::height

# Q, centred on the second pin track
set q_left [expr {2 * $template::pin_pitch - 0.08}]
set q_right [expr {$q_left + 0.16}]
draw::cuts ndiffc $q_left 0.66 1
draw::cuts pdiffc $q_left 2.81 1
draw::rect metal1 $q_left 0.61 $q_right 3.16

# QN: inverter gate contact on B, MP4 drain on D, MN4 drain and D gate on B
draw::poly_contact 1.22 1.34 y
draw::rect metal1 1.22 1.29 1.38 2.18
draw::cuts pdiffc 1.90 2.27 3
draw::rect metal1 1.90 2.02 2.06 3.16
draw::rect metal1 1.22 2.02 2.06 2.18
draw::cuts ndiffc 2.92 0.66 2
draw::rect metal1 2.92 0.61 3.08 1.50
draw::poly_contact 3.685 1.34
draw::rect metal1 1.22 1.34 3.895 1.50

# Y: MP4/MN5 gate contact on C, drains of MP3 and MN2 at the right end
draw::poly_contact 1.73 1.68
draw::cuts pdiffc 4.50 2.61 2
draw::rect metal1 4.50 1.68 4.66 3.16
draw::cuts ndiffc 4.98 0.66 1
draw::rect metal1 4.98 0.61 5.14 1.84
draw::rect metal1 1.68 1.68 5.14 1.84

# CLK on D between the MP2/MN4 and MP3/MN3 gates
draw::poly_contact 2.665 2.02
draw::poly_contact 4.11 2.02
draw::rect metal1 2.615 2.02 4.32 2.18

# X: MP2 drain over track E, a Metal2 jumper down to track A,
# MN1 drain, and the MN2 gate contact on B
draw::cuts pdiffc 2.41 2.61 2
draw::rect metal1 2.41 2.37 2.57 3.16
draw::rect metal1 2.41 2.37 3.66 2.58
draw::via1 3.51 2.475
draw::cuts ndiffc 3.43 0.66 1
draw::rect metal1 3.43 0.61 3.59 1.16
draw::via1 3.51 1.055
draw::rect metal2 3.405 0.905 3.615 2.625
draw::rect metal1 3.36 1.00 4.80 1.16
draw::poly_contact 4.59 1.34
draw::rect metal1 4.59 1.00 4.75 1.50

# pins, in the schematic's port order
draw::pin CLK 1 2.615 2.02 4.32 2.18 input
draw::pin Q 2 $q_left 0.61 $q_right 3.16 output
draw::pin VDD 3 0 3.56 $width 4.00 inout power
draw::pin VSS 4 0 -0.22 $width 0.22 inout ground
