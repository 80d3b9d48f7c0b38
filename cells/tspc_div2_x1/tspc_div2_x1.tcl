# Positive-edge TSPC divide-by-2, twelve sites wide.
# Gates run as vertical poly columns. The channel between the NMOS and PMOS rows
# carries four Metal1 tracks: A (1.00), B (1.34), C (1.68) and the CLK bar on D (2.02).

set width [draw::frame 12]

set gate_top 3.36

# diffusion rows, stepped for the wider devices
# The inverter and stage-2 NMOS start at 0.48 rather than 0.59, which keeps their
# tops clear of the poly contacts on track B.
draw::rect ndiff 0.30 0.48 1.55 1.19
draw::rect ndiff 1.55 0.59 2.50 1.19
draw::rect ndiff 2.50 0.59 3.25 1.33
draw::rect ndiff 3.46 0.59 4.08 1.09
draw::rect ndiff 4.08 0.48 5.31 1.20
draw::rect pdiff 0.30 2.62 1.43 3.18
draw::rect pdiff 1.43 2.06 2.13 3.18
draw::rect pdiff 2.44 2.34 4.78 3.18

# gates: inverter fingers (QN), MP4/MN5 (Y), MP3/MN4 (CLK), MP1/MN1 (D),
# MP2/MN3 (CLK), and MN2 (X) below the PMOS row only
foreach x {0.64 1.15 4.31} {
    draw::gate $x 0.30 $gate_top
}
foreach x {1.66 2.78 3.80} {
    draw::gate $x 0.41 $gate_top
}
draw::gate 4.62 0.30 2.25

# The inverter fingers are joined above the PMOS row, because their NMOS
# gates leave no room for a strap below.
draw::rect poly 0.64 $gate_top 1.28 3.49

# supply contacts
foreach x {0.37 1.39 4.04} {
    draw::cuts ndiffc $x 0.66 1
    draw::rect metal1 [expr {$x - 0.05}] 0 [expr {$x + 0.21}] 0.82
}
foreach x {0.37 1.39} {
    draw::cuts pdiffc $x 2.81 1
    draw::rect metal1 $x 2.76 [expr {$x + 0.16}] $template::height
}
draw::cuts pdiffc 3.275 2.61 2
draw::rect metal1 3.275 2.56 3.435 $template::height

# Q, centred on the second pin track, with a bar out to the left for Via1
set q_left [expr {2 * $template::pin_pitch - 0.08}]
set q_right [expr {$q_left + 0.16}]
draw::cuts ndiffc $q_left 0.66 1
draw::cuts pdiffc $q_left 2.81 1
draw::rect metal1 $q_left 0.61 $q_right 3.16
draw::rect metal1 0.20 1.60 $q_right 1.89

# QN: inverter gate contact and MP4 drain, down to B for the MN4 drain and D gate
draw::poly_contact 1.22 1.34 y
draw::cuts pdiffc 1.90 2.27 3
draw::rect metal1 1.90 1.34 2.06 3.16
draw::cuts ndiffc 3.02 0.66 2
draw::rect metal1 3.02 0.61 3.18 1.50
draw::poly_contact 3.785 1.34
draw::rect metal1 1.22 1.34 3.995 1.50

# Y: MP4/MN5 gate reaches under QN on a poly spur to the contact on C,
# MP3 drain above it, MN2 drain at the right end
draw::rect poly 1.79 1.70 2.29 1.83
draw::poly_contact 2.29 1.68
draw::cuts pdiffc 2.51 2.61 2
draw::rect metal1 2.51 2.56 2.67 3.16
draw::rect metal1 2.24 2.56 2.67 2.72
draw::rect metal1 2.24 1.68 2.40 2.72
draw::cuts ndiffc 5.08 0.66 1
draw::rect metal1 5.08 0.61 5.24 1.84
draw::rect metal1 2.24 1.68 5.24 1.84

# CLK bar on D over the MP3/MN4 and MP2/MN3 gate contacts
# The MP3/MN4 cut sits on the right of its gate to keep the poly clear of the Y spur.
draw::poly_contact 2.78 2.02
draw::poly_contact 4.21 2.02
set clk {2.73 2.02 4.42 2.31}
draw::rect metal1 {*}$clk

# X: MN2 gate carries it from the MN1 drain on A up to the MP2 drain
draw::cuts ndiffc 3.53 0.66 1
draw::rect metal1 3.53 0.61 3.69 1.16
draw::rect metal1 3.53 1.00 4.90 1.16
draw::poly_contact 4.69 1.34
draw::rect metal1 4.69 1.00 4.85 1.50
draw::poly_contact 4.69 2.02
draw::cuts pdiffc 4.55 2.61 2
draw::rect metal1 4.55 2.56 4.71 3.16
draw::rect metal1 4.64 2.02 4.80 2.72

# pins, in the schematic's port order
draw::pin CLK 1 {*}$clk input
draw::pin Q 2 $q_left 0.61 $q_right 3.16 output
draw::pin VDD 3 0 3.56 $width 4.00 inout power
draw::pin VSS 4 0 -0.22 $width 0.22 inout ground
