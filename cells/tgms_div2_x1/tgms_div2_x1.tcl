# Transmission-gate master-slave divide-by-2, twenty sites wide.
# Every device sits on the channel side of its row's bottom edge: NMOS stand on
# y = 0.48, clear of the tap implant, and PMOS on y = 2.415, with the PMOS supply
# contacts at the top of the row. Drains cross the channel on short vertical Metal2 straps, which leaves the
# channel's Metal1 tracks T1 to T4 free to run the length of the cell. Track E runs
# over the PMOS row between the drain and supply contacts and carries SB.

set width [draw::frame 20]

# rows and tracks
set n_bottom 0.48
set n_top 0.79
set n_cut 0.56
set p_bottom 2.415
set p_cut 2.485
set p_rail_top 3.42
set rail_cut 3.19
set t1 0.93
set t2 1.325
set t3 1.72
set t4 2.115
set track_e 2.85
set cross 1.34

# Columns, left to right. A supply column beside a short PMOS sits 0.285 from its
# gate rather than 0.255, which keeps the tall supply diffusion 0.07 off the gate end.
# Drains whose PMOS pads are widened for Metal1 area sit 0.275 or 0.305 from
# their gates, so the pads of neighbouring drains keep 0.18 apart.
set x 0.355
foreach {name step} {
    rail_left 0 i8 0.285 qn 0.255 tg1 0.275 m 0.275 tg2 0.275 mf 0.275 i4 0.255
    rail_master 0.285 i3 0.285 mb_drain 0.255
    ckb 0.51 i1 0.255 rail_clock 0.285 i2 0.285 ck 0.255
    rail_q 0.555 i7a 0.285 q 0.255 i7b 0.255 rail_slave 0.285 i5 0.285 sb 0.255
    mb 0.55 tg3 0.305 s 0.305 tg4 0.275 sf 0.275 i6 0.255 rail_right 0.285
} {
    set x [expr {$x + $step}]
    set col($name) $x
}

# Diffusion of one device between the contact columns left and right, reaching
# 0.04 past each column for the 0.23 overhang beyond the gate
proc device_diffusion {left right wn wp} {
    global col n_bottom p_bottom
    set x1 [expr {$col($left) - 0.04}]
    set x2 [expr {$col($right) + 0.04}]
    draw::rect ndiff $x1 $n_bottom $x2 [expr {$n_bottom + $wn}]
    draw::rect pdiff $x1 $p_bottom $x2 [expr {$p_bottom + $wp}]
}

# Gate from below the NMOS to above the PMOS
proc full_gate {name wn wp} {
    global col n_bottom p_bottom
    draw::gate [expr {$col($name) - 0.065}] [expr {$n_bottom - 0.18}] [expr {$p_bottom + $wp + 0.18}]
}

# Poly contact on a track, centred on a gate
proc gate_contact {name track} {
    global col
    draw::poly_contact [expr {$col($name) - 0.08}] $track
}

# Supply column: both contacts, their straps to the rails, and the tall PMOS diffusion
proc supply_column {name} {
    global col n_bottom n_top n_cut p_bottom p_rail_top rail_cut
    set x $col($name)
    draw::rect ndiff [expr {$x - 0.15}] $n_bottom [expr {$x + 0.15}] $n_top
    draw::rect pdiff [expr {$x - 0.15}] $p_bottom [expr {$x + 0.15}] $p_rail_top
    draw::cuts ndiffc [expr {$x - 0.08}] $n_cut 1
    draw::rect metal1 [expr {$x - 0.13}] 0 [expr {$x + 0.13}] [expr {$n_cut + 0.16}]
    draw::cuts pdiffc [expr {$x - 0.08}] $rail_cut 1
    draw::rect metal1 [expr {$x - 0.13}] $rail_cut [expr {$x + 0.13}] $template::height
}

# Drain column: both contacts joined by a Metal2 strap. The NMOS pad runs down
# towards the rail and the PMOS pad, boxed in by T4 and track E, is widened to the
# left, to the right or both ways (pad) to reach the 0.09 Metal1 area.
proc drain_column {name {pad none}} {
    global col n_bottom n_top n_cut p_bottom p_cut
    set x $col($name)
    draw::rect ndiff [expr {$x - 0.15}] $n_bottom [expr {$x + 0.15}] $n_top
    draw::rect pdiff [expr {$x - 0.15}] $p_bottom [expr {$x + 0.15}] [expr {$p_bottom + 0.30}]
    draw::cuts ndiffc [expr {$x - 0.08}] $n_cut 1
    draw::cuts pdiffc [expr {$x - 0.08}] $p_cut 1
    draw::via1 $x [expr {$n_cut + 0.08}]
    draw::via1 $x [expr {$p_cut + 0.08}]
    draw::rect metal1 [expr {$x - 0.15}] 0.40 [expr {$x + 0.15}] [expr {$n_cut + 0.185}]
    set y1 [expr {$p_cut - 0.025}]
    set y2 [expr {$p_cut + 0.185}]
    switch -- $pad {
        left {draw::rect metal1 [expr {$x - 0.28}] $y1 [expr {$x + 0.15}] $y2}
        right {draw::rect metal1 [expr {$x - 0.15}] $y1 [expr {$x + 0.28}] $y2}
        both {draw::rect metal1 [expr {$x - 0.215}] $y1 [expr {$x + 0.215}] $y2}
    }
    draw::rect metal2 [expr {$x - 0.105}] [expr {$n_cut - 0.07}] [expr {$x + 0.105}] [expr {$p_cut + 0.23}]
}

# Via from a drain strap down to a track
proc strap_to_track {name track} {
    global col
    draw::via1 $col($name) [expr {$track + 0.08}]
}

# Metal1 track between two x positions
proc track {track left right} {
    draw::rect metal1 $left $track $right [expr {$track + 0.16}]
}

# columns
foreach name {rail_left rail_master rail_clock rail_q rail_slave} {
    supply_column $name
}
foreach {name pad} {
    qn left m both mf right mb_drain left ckb none ck both q both sb none mb both s both
} {
    drain_column $name $pad
}

# devices: clock phases, master, outputs and the slave's forward path
device_diffusion rail_left qn 0.6 0.88
full_gate i8 0.6 0.88
device_diffusion qn m 0.5 0.6
device_diffusion m mf 0.31 0.3
device_diffusion mf rail_master 0.31 0.3
full_gate i4 0.31 0.3
device_diffusion rail_master mb_drain 0.7 0.88
full_gate i3 0.7 0.88
device_diffusion ckb rail_clock 0.5 0.8
full_gate i1 0.5 0.8
device_diffusion rail_clock ck 0.7 0.88
full_gate i2 0.7 0.88
device_diffusion rail_q q 0.37 0.84
full_gate i7a 0.37 0.84
device_diffusion q rail_slave 0.37 0.84
full_gate i7b 0.37 0.84
device_diffusion rail_slave sb 0.6 0.88
full_gate i5 0.6 0.88
device_diffusion mb s 0.31 0.66

# Master gates TG1 and TG2 cross: TG2's PMOS gate bends over M into TG1's NMOS
# gate (CKB), and TG1's PMOS gate reaches CK on T1 through a link at QN.
set tg1 $col(tg1)
set tg2 $col(tg2)
draw::gate [expr {$tg1 - 0.065}] [expr {$n_bottom - 0.18}] [expr {$cross + 0.13}]
draw::rect poly [expr {$tg1 - 0.065}] $cross [expr {$tg2 + 0.065}] [expr {$cross + 0.13}]
draw::gate [expr {$tg2 - 0.065}] $cross [expr {$p_bottom + 0.3 + 0.18}]
draw::gate [expr {$tg1 - 0.065}] [expr {$t3 + 0.08}] [expr {$p_bottom + 0.6 + 0.18}]
draw::gate [expr {$tg2 - 0.065}] [expr {$n_bottom - 0.18}] [expr {$t1 + 0.08}]
gate_contact tg1 $t3
gate_contact tg2 $t1
gate_contact tg2 $t4
draw::rect metal1 [expr {$col(qn) - 0.08}] $t1 [expr {$col(qn) + 0.08}] [expr {$t3 + 0.16}]
track $t3 [expr {$col(qn) - 0.08}] [expr {$tg1 + 0.13}]

# Slave gates TG3 and TG4 cross the same way around S
set tg3 $col(tg3)
draw::gate [expr {$tg3 - 0.065}] [expr {$n_bottom - 0.18}] [expr {$t1 + 0.08}]
draw::gate [expr {$tg3 - 0.065}] $cross [expr {$p_bottom + 0.66 + 0.18}]
gate_contact tg3 $t1
gate_contact tg3 $t4

# gate contacts
gate_contact i8 $t4
gate_contact i4 $t3
gate_contact i3 $t2
gate_contact i1 $t2
gate_contact i2 $t4
foreach name {i7a i7b i5} {
    gate_contact $name $t2
}

# CK on T1 from the CK drain, CKB on T4 from the CKB drain
draw::rect metal1 [expr {$col(ck) - 0.08}] [expr {$n_cut - 0.025}] [expr {$col(ck) + 0.08}] [expr {$t1 + 0.16}]
track $t1 [expr {$col(qn) - 0.08}] [expr {$tg3 + 0.13}]
draw::rect metal1 [expr {$col(ckb) - 0.08}] $t4 [expr {$col(ckb) + 0.08}] [expr {$p_cut + 0.185}]
track $t4 [expr {$tg2 - 0.13}] [expr {$tg3 + 0.13}]

# M on T2 to I3, MB on T3 from I4 to the slave
strap_to_track m $t2
track $t2 [expr {$col(m) - 0.15}] [expr {$col(i3) + 0.13}]
strap_to_track mb_drain $t3
strap_to_track mb $t3
track $t3 [expr {$col(i4) - 0.13}] [expr {$col(mb) + 0.15}]

# S on T2 to I5 and both fingers of the Q inverter
strap_to_track s $t2
track $t2 [expr {$col(i7a) - 0.13}] [expr {$col(s) + 0.15}]

# SB rises to track E, which comes down to I8 at the left supply column
draw::rect metal1 [expr {$col(sb) - 0.08}] [expr {$p_cut + 0.1}] [expr {$col(sb) + 0.08}] [expr {$track_e + 0.16}]
track $track_e [expr {$col(rail_left) - 0.08}] [expr {$col(sb) + 0.08}]
draw::rect metal1 [expr {$col(rail_left) - 0.08}] $t4 [expr {$col(rail_left) + 0.08}] [expr {$track_e + 0.16}]
track $t4 [expr {$col(rail_left) - 0.08}] [expr {$col(i8) + 0.13}]

# Slave feedback: I6 (SB to SF) and TG4 (SF to S), with SF's drain column, the
# supply column on the right, the TG4 side of the crossed gates, CK's link at SF
# and the end of track E that reaches I6.
supply_column rail_right
drain_column sf right
device_diffusion s sf 0.31 0.3
device_diffusion sf rail_right 0.31 0.3
full_gate i6 0.31 0.3
set tg4 $col(tg4)
draw::rect poly [expr {$tg3 - 0.065}] $cross [expr {$tg4 + 0.065}] [expr {$cross + 0.13}]
draw::gate [expr {$tg4 - 0.065}] [expr {$n_bottom - 0.18}] [expr {$cross + 0.13}]
draw::gate [expr {$tg4 - 0.065}] [expr {$t3 + 0.08}] [expr {$p_bottom + 0.3 + 0.18}]
gate_contact tg4 $t3
track $t1 [expr {$tg3 - 0.13}] [expr {$col(sf) + 0.08}]
draw::rect metal1 [expr {$col(sf) - 0.08}] $t1 [expr {$col(sf) + 0.08}] [expr {$t3 + 0.16}]
track $t3 [expr {$tg4 - 0.13}] [expr {$col(sf) + 0.08}]
gate_contact i6 $t4
track $track_e [expr {$col(sb) - 0.08}] [expr {$col(rail_right) + 0.08}]
draw::rect metal1 [expr {$col(rail_right) - 0.08}] $t4 [expr {$col(rail_right) + 0.08}] [expr {$track_e + 0.16}]
track $t4 [expr {$col(i6) - 0.13}] [expr {$col(rail_right) + 0.08}]

# pins, in the schematic's port order
set clk_x [expr {8 * $template::pin_pitch}]
set q_x [expr {12 * $template::pin_pitch}]
draw::rect metal1 [expr {$clk_x - 0.3}] $t2 [expr {$clk_x + 0.3}] [expr {$t2 + 0.16}]
draw::pin CLK 1 [expr {$clk_x - 0.3}] $t2 [expr {$clk_x + 0.3}] [expr {$t2 + 0.16}] input
draw::pin Q 2 [expr {$q_x - 0.15}] 0.40 [expr {$q_x + 0.15}] [expr {$n_cut + 0.185}] output
draw::pin VDD 3 0 3.56 $width 4.00 inout power
draw::pin VSS 4 0 -0.22 $width 0.22 inout ground
