# Positive-edge TSPC divide-by-2, twelve sites wide.
# Gates run as vertical poly columns. The channel between the NMOS and PMOS rows
# carries four Metal1 tracks: A (1.00), B (1.34), C (1.68) and D (2.02).

set width [draw::frame 12]

set gate_top 3.36

# diffusion rows, stepped for the wider devices
# The inverter and stage-2 NMOS start at 0.48 rather than 0.59, which keeps their
# tops clear of the poly contacts on track B. MN3 is wider than MN2, so its
# diffusion runs 0.23 past the gate before stepping down, and MN2 sits 0.07 clear
# of the step.
draw::rect ndiff 0.30 0.48 1.55 1.19
draw::rect ndiff 1.55 0.59 2.50 1.19
draw::rect ndiff 2.50 0.59 3.25 1.33
draw::rect ndiff 3.46 0.59 4.08 1.09
draw::rect ndiff 4.08 0.48 4.67 1.31
draw::rect ndiff 4.67 0.48 5.43 1.20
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
draw::gate 4.74 0.30 2.25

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

# QN: inverter gate contact on B, MP4 drain over a jog on D, MN4 drain on A,
# and the D gate on B
draw::poly_contact 1.22 1.34 y
draw::rect metal1 1.22 1.00 1.38 2.18
draw::rect metal1 1.22 2.02 2.06 2.18
draw::cuts pdiffc 1.90 2.27 3
draw::rect metal1 1.90 2.02 2.06 3.16
draw::rect metal1 1.22 1.00 3.18 1.16
draw::cuts ndiffc 3.02 0.66 2
draw::rect metal1 3.02 0.61 3.18 1.50
draw::poly_contact 3.78 1.34
draw::rect metal1 3.02 1.34 3.99 1.50

# Y: MP4/MN5 gate contact on C, MP3 drain above it, MN2 drain at the right end
draw::poly_contact 1.73 1.68
draw::cuts pdiffc 2.51 2.61 2
draw::rect metal1 2.51 2.56 2.67 3.16
draw::rect metal1 2.39 2.56 2.67 2.72
draw::rect metal1 2.39 1.68 2.55 2.72
draw::cuts ndiffc 5.20 0.66 1
draw::rect metal1 5.20 0.61 5.36 1.84
draw::rect metal1 1.68 1.68 5.36 1.84

# CLK bar on D over the MP3/MN4 and MP2/MN3 gate contacts
# The bar is raised 0.07 off the track to widen its gap to Y on C.
# The MP3/MN4 cut sits on the right of its gate to keep clear of the Y riser.
draw::poly_contact 2.85 2.02
draw::poly_contact 4.21 2.02
set clk {2.80 2.09 4.42 2.38}
draw::rect metal1 {*}$clk

# X: MN2 gate carries it from the MN1 drain on A up to the MP2 drain
# The cut on B sits right of the gate to keep its pad clear of the MN3 step.
draw::cuts ndiffc 3.53 0.66 1
draw::rect metal1 3.53 0.61 3.69 1.16
draw::rect metal1 3.53 1.00 5.02 1.16
draw::poly_contact 4.81 1.34
draw::rect metal1 4.81 1.00 4.97 1.50
draw::poly_contact 4.74 2.02
draw::cuts pdiffc 4.55 2.61 2
draw::rect metal1 4.55 2.56 4.71 3.16
draw::rect metal1 4.69 2.02 4.85 2.72
draw::rect metal1 4.55 2.56 4.85 2.72

# pins, in the schematic's port order
draw::pin CLK 1 {*}$clk input
draw::pin Q 2 $q_left 0.61 $q_right 3.16 output
draw::pin VDD 3 0 3.56 $width 4.00 inout power
draw::pin VSS 4 0 -0.22 $width 0.22 inout ground
