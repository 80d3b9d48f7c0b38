# TSPC dual-modulus 2/3 prescaler, twenty-four sites wide.
# Left to right: B's second and third stages on one diffusion, A's first,
# second and third stages, the output inverter and B's first stage with MC at
# the right end. Every N drain contact sits on track A (cut 0.96), every P
# drain contact on track E (cut 2.53, or 2.81 on the 0.56 um inverter fingers),
# and the channel holds tracks B (1.34), C (1.68) and D (2.16). Supply contacts
# sit at the outer edge of each row, so A and E pass under and over them.

set width [draw::frame 24]

# gate columns
set g1 0.60
set g2 1.03
set g3 1.54
set g4 2.05
set g5 3.07
set g6 3.58
set g7 4.09
set g8 5.11
set g9 5.54
set g10 6.73
set g11 7.24
set g12 8.26
set g13 8.77
set g14 9.79
set g15 10.30
set g16 10.81

set n_bottom 0.48
set p_top 3.30
set gate_bottom 0.30
set gate_top 3.48

# NMOS diffusion
# A wider device in a series pair runs 0.23 past its gate before the step,
# and the narrower gate sits 0.07 clear of it.
draw::rect ndiff 0.26 $n_bottom 0.80 1.20
draw::rect ndiff 0.80 $n_bottom 1.39 1.31
draw::rect ndiff 1.39 $n_bottom 1.82 1.08
draw::rect ndiff 1.82 $n_bottom 2.52 1.22
draw::rect ndiff 2.73 $n_bottom 4.05 1.20
draw::rect ndiff 4.77 $n_bottom 5.47 1.31
draw::rect ndiff 5.47 $n_bottom 6.01 1.20
draw::rect ndiff 6.39 $n_bottom 7.01 1.38
draw::rect ndiff 7.01 $n_bottom 7.71 1.59
draw::rect ndiff 7.92 $n_bottom 9.24 1.19
draw::rect ndiff 9.96 $n_bottom 11.28 1.20

# NWell and pSD step up over MNA5
# NW.d and pSD.j leave 0.96 um of NMOS width under the frame's NWell and pSD,
# so both are lifted by 0.20 over the 1.11 um MNA5 and 0.31 either side of it.
lassign {6.70 8.02} left right
box ${left}um 1.75um ${right}um 1.95um
erase nwell
set overhang $template::psd_overhang
set far [expr {$width + $overhang}]
lassign $template::psd_tap_y bottom top
set hints [list -$overhang $bottom $far $top]
lassign $template::psd_pmos_y bottom top
lappend hints -$overhang $bottom $left $top
lappend hints $left [expr {$bottom + 0.20}] $right $top
lappend hints $right $bottom $far $top
property MASKHINTS_PSD [join $hints]

# PMOS diffusion
# MPB5 and MPA5 are drawn as two 0.84 um fingers each. MPA5's diffusion steps
# down to the inverter's 0.56 um fingers 0.23 past its second gate.
draw::rect pdiff 0.69 2.46 2.52 $p_top
draw::rect pdiff 2.73 2.46 4.56 $p_top
draw::rect pdiff 4.77 2.46 5.58 $p_top
draw::rect pdiff 6.39 2.46 7.60 $p_top
draw::rect pdiff 7.60 2.74 9.24 $p_top
draw::rect pdiff 9.45 2.46 11.28 $p_top

# gates running through both rows: MPB4/MNB4 (CLK), MPB5/MNB6 (YB),
# MPA2/MNA2 (BN), MPA1/MNA1 (AN), MPA4/MNA4 (CLK), MPA5/MNA6 (YA),
# MPB1/MNB1 (Q) and MPB2/MNB2 (MC)
foreach x [list $g2 $g3 $g5 $g6 $g8 $g10 $g15 $g16] {
    draw::gate $x $gate_bottom $gate_top
}

# second fingers of MPB5 and MPA5, joined to the first above the PMOS row
foreach x [list $g3 $g10] {
    draw::gate [expr {$x + 0.51}] 2.28 3.56
    draw::rect poly $x 3.43 [expr {$x + 0.64}] 3.56
}

# NMOS-only gates: MNB3 (XB), MNB5 (CLK), MNA3 (XA), MNA5 (CLK)
draw::gate $g1 $gate_bottom 1.57
draw::gate $g4 $gate_bottom 1.61
draw::gate $g9 $gate_bottom 2.39
draw::gate $g11 $gate_bottom 1.66

# PMOS-only gates: MPA3 (CLK) and MPB3 (CLK)
draw::gate $g7 1.61 $gate_top
draw::gate $g14 1.75 $gate_top

# Output inverter fingers are split around the CLK bridge. Their NMOS halves
# are joined on track B and their PMOS halves on track D.
foreach x [list $g12 $g13] {
    draw::gate $x $gate_bottom 1.57
    draw::gate $x 2.09 $gate_top
}
draw::rect poly $g12 1.44 [expr {$g13 + 0.13}] 1.57
draw::rect poly $g12 2.09 [expr {$g13 + 0.13}] 2.22

# CLK bridge on poly from the MNA5 gate to the MPB3 gate, under AN, Q and the
# inverter
draw::rect poly [expr {$g11 + 0.13}] 1.75 [expr {$g14 + 0.13}] 1.91

# supply contacts
foreach x {1.27 2.80 4.84 6.46 7.99 9.01 11.05} {
    draw::cuts ndiffc $x 0.55 1
    draw::rect metal1 [expr {$x - 0.05}] 0 [expr {$x + 0.21}] 0.71
}
foreach x {1.27 2.29 3.31 4.84 6.46 7.48 9.01 10.54} {
    draw::cuts pdiffc $x 3.07 1
    draw::rect metal1 [expr {$x - 0.05}] 3.07 [expr {$x + 0.21}] $template::height
}

# CLK bar on track C over the gate contacts from MPB4/MNB4 to MNA5
# The MNA5 contact is capped along y to keep the bar 0.18 clear of AN, and its
# cut sits 0.05 up to clear the MNA5 diffusion by 0.14.
draw::poly_contact 1.03 1.68
draw::poly_contact 2.05 1.68
draw::poly_contact 4.09 1.68
draw::poly_contact 5.13 1.68
draw::poly_contact 7.14 1.73 y
set clk {0.98 1.68 7.30 1.89}
draw::rect metal1 {*}$clk

# YB: NMOS drain along A, PMOS drain along E, both to the MPB5/MNB6 gate
draw::drain ndiffc 0.33 0.96
draw::drain pdiffc 0.76 2.53
draw::rect metal1 0.33 0.96 1.69 1.12
draw::poly_contact 1.53 1.34
draw::rect metal1 1.53 0.96 1.69 1.50
draw::rect metal1 0.76 2.53 1.60 2.69
draw::poly_contact 1.44 2.16 y
draw::rect metal1 1.44 2.11 1.60 2.69

# BN: from the MPB5/MNB5 drains to the MPA2/MNA2 gate on B and D
draw::drain ndiffc 2.29 0.96
draw::cuts pdiffc 1.78 2.53 1
draw::rect metal1 1.78 2.16 1.94 2.74
draw::rect metal1 1.78 2.16 3.12 2.32
draw::poly_contact 2.96 2.16
draw::rect metal1 2.29 0.96 2.45 1.50
draw::rect metal1 2.29 1.34 3.12 1.50
draw::poly_contact 2.96 1.34

# na1: the two MPA2/MPA1 drains joined along E under the VDD contact
draw::drain pdiffc 2.80 2.53
draw::drain pdiffc 3.82 2.53
draw::rect metal1 2.80 2.53 3.98 2.69

# XA: from the MNA1 and MPA3 drains to the MNA3 gate on B and D
draw::drain ndiffc 3.82 0.96
draw::drain pdiffc 4.33 2.53
draw::rect metal1 3.82 0.96 3.98 1.50
draw::rect metal1 3.82 1.34 5.77 1.50
draw::poly_contact 5.61 1.34
draw::rect metal1 4.33 2.16 4.49 2.69
draw::rect metal1 4.33 2.16 5.77 2.32
draw::poly_contact 5.61 2.16

# YA: from the MNA3 and MPA4 drains to the MPA5/MNA6 gate
# MNA6 leaves no room for a contact on track B over it, so the NMOS side lands
# on a poly contact beside it and reaches the gate on poly 0.07 above it.
draw::drain ndiffc 5.78 0.96
draw::drain pdiffc 5.35 2.53
draw::rect metal1 5.78 0.96 6.25 1.12
draw::rect metal1 6.09 0.96 6.25 1.50
draw::poly_contact 6.09 1.34
draw::rect poly 6.25 1.45 [expr {$g10 + 0.13}] 1.58
draw::rect metal1 5.35 2.53 6.79 2.69
draw::poly_contact 6.63 2.16 y
draw::rect metal1 6.63 2.11 6.79 2.69

# AN: MPA5 drain down to D, across the MNA5 gate and down to the MNA5 drain,
# then to the inverter gates on B and D
draw::cuts pdiffc 6.97 2.53 1
draw::rect metal1 6.97 2.16 7.13 2.74
draw::drain ndiffc 7.48 0.96
draw::rect metal1 6.97 2.16 8.28 2.32
draw::rect metal1 6.97 2.135 7.64 2.345
draw::rect metal1 7.48 0.96 7.64 2.32
draw::rect metal1 7.48 1.34 8.28 1.50
draw::poly_contact 8.07 1.34
draw::poly_contact 8.07 2.16

# Q: the inverter drains joined on one strip, a bar on track C for Via1, and
# a run on B to the MPB1/MNB1 gate
draw::drain ndiffc 8.50 0.96
draw::cuts pdiffc 8.50 2.81 1
draw::rect metal1 8.45 2.81 8.71 2.97
draw::rect metal1 8.50 0.96 8.66 2.97
set q {7.82 1.68 8.66 1.89}
draw::rect metal1 {*}$q
draw::rect metal1 8.50 1.34 10.46 1.50
draw::poly_contact 10.30 1.34

# nb1: the MPB3/MPB1 and MPB2 drains joined along E under the VDD contact
draw::drain pdiffc 10.03 2.53
draw::drain pdiffc 11.05 2.53
draw::rect metal1 10.03 2.53 11.21 2.69

# MC bar on track C over the MPB2/MNB2 gate contact, at the right end
draw::poly_contact 10.81 1.68
set mc {10.36 1.68 11.31 1.89}
draw::rect metal1 {*}$mc

# XB on Metal2. Its drains sit at the right end and its only gate, MNB3, at
# the left end, and every Metal1 track is taken by another net somewhere between
# them, so XB runs along the bottom of the cell on Metal2.
draw::drain pdiffc 9.52 2.53
draw::drain ndiffc 10.03 0.96
draw::via1 9.60 2.61
draw::via1 10.11 1.04
draw::rect metal1 9.45 2.40 9.75 2.75
draw::rect metal1 9.96 0.80 10.26 1.15
draw::rect metal2 9.495 0.40 9.705 2.71
draw::rect metal2 10.005 0.40 10.215 1.14
draw::rect metal2 0.445 0.40 10.215 0.61
draw::poly_contact 0.50 1.34
draw::rect metal1 0.50 1.34 0.66 1.89
draw::via1 0.55 1.785
draw::rect metal2 0.445 0.40 0.655 1.935

# AN back to the MPA1/MNA1 gate on Metal2 as well, because the XA and YA
# hookups and the CLK bar take every Metal1 track between the two
draw::poly_contact 3.56 2.16
draw::via1 3.64 2.24
draw::rect metal1 3.39 2.135 3.89 2.345
draw::via1 7.22 2.24
draw::rect metal2 3.495 2.14 7.365 2.34

# pins, in the schematic's port order
draw::pin CLK 1 {*}$clk input
draw::pin MC 2 {*}$mc input
draw::pin Q 3 {*}$q output
draw::pin VDD 4 0 3.56 $width 4.00 inout power
draw::pin VSS 5 0 -0.22 $width 0.22 inout ground
