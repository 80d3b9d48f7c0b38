# Transmission-gate master-slave divide-by-2, twenty-three sites wide.
# Drains cross the channel on vertical Metal1, except MF, whose Metal2 strap
# keeps the channel open for M and CKB, and SF, which rises on poly under S.
# MF cannot take a poly bridge like SF's, because the channel has room for only
# one track between the bridge contacts and both M and CKB pass it.
# Two tracks run over the PMOS row: E1 brings QN back from I8, and E2 carries
# CK to the transmission gates and then S to the output inverter.

set width [draw::frame 23]

namespace eval tgms {
    variable n_bottom 0.48
    variable n_top 0.79
    variable n_cut 0.56
    variable p_bottom 2.06
    variable p_cut 2.13
    variable p_rail_top 3.42
    variable rail_cut 3.19

    # channel tracks and the tracks over the PMOS row, by the bottom of the cut
    variable t1 0.93
    variable t2 1.32
    variable t3 1.74
    variable e1 2.495
    variable e2 2.835
    variable bridge 1.66

    # poly: the master and slave crossings, I2's link to the master and the
    # run over the master's PMOS row
    variable cross_master 1.36
    variable cross_slave 1.35
    variable link_high 1.25
    variable link_low 1.05
    variable over 3.245

    variable col
}

# Columns, left to right. The gap between CK and QN holds the CKB riser. MB sits
# 0.785 from I3 and S 0.785 from TG3 to make room for the pads of the CKB hops
# under them. SF sits 0.395 from TG4 and I6 to fit the contacts of its poly.
set x 0.30
foreach {name step} {
    ckb 0 i1 0.255 rail_c 0.38 i2 0.38 ck 0.255
    qn 0.57 tg1 0.255 m 0.255 tg2 0.275 mf 0.275 i4 0.255 rail_m 0.285 i3 0.285 mb 0.785
    tg3 0.26 s 0.785 tg4 0.275 sf 0.395 i6 0.395 rail_s 0.285 i5 0.285 sb 0.255
    rail_q 0.655 i8 0.285 qn_end 0.255
    rail_o 0.51 i7a 0.285 q 0.255 i7b 0.255 rail_e 0.285
} {
    set x [expr {$x + $step}]
    set tgms::col($name) $x
}

proc tgms::at {name {offset 0}} {
    variable col
    return [expr {$col($name) + $offset}]
}

proc tgms::track {y left right} {
    draw::rect metal1 $left $y $right [expr {$y + 0.16}]
}

# Diffusion of one device between the contact columns left and right
proc tgms::device {left right wn wp} {
    variable n_bottom
    variable p_bottom
    set x1 [at $left -0.04]
    set x2 [at $right 0.04]
    draw::rect ndiff $x1 $n_bottom $x2 [expr {$n_bottom + $wn}]
    draw::rect pdiff $x1 $p_bottom $x2 [expr {$p_bottom + $wp}]
}

# Gate from below the NMOS to above the PMOS
proc tgms::gate {name wp} {
    variable n_bottom
    variable p_bottom
    draw::gate [at $name -0.065] [expr {$n_bottom - 0.18}] [expr {$p_bottom + $wp + 0.18}]
}

# Gate poly of one column between two heights
proc tgms::stub {name bottom top} {
    draw::gate [at $name -0.065] $bottom $top
}

# Supply column: both contacts, their straps to the rails and the tall PMOS diffusion
proc tgms::supply {name} {
    variable n_bottom
    variable n_top
    variable n_cut
    variable p_bottom
    variable p_rail_top
    variable rail_cut
    set x [at $name]
    draw::rect ndiff [expr {$x - 0.15}] $n_bottom [expr {$x + 0.15}] $n_top
    draw::rect pdiff [expr {$x - 0.15}] $p_bottom [expr {$x + 0.15}] $p_rail_top
    draw::cuts ndiffc [expr {$x - 0.08}] $n_cut 1
    draw::rect metal1 [expr {$x - 0.13}] 0 [expr {$x + 0.13}] [expr {$n_cut + 0.16}]
    draw::cuts pdiffc [expr {$x - 0.08}] $rail_cut 1
    draw::rect metal1 [expr {$x - 0.13}] $rail_cut [expr {$x + 0.13}] $template::height
}

# Drain column: diffusion and both contacts
proc tgms::drain {name} {
    variable n_bottom
    variable n_top
    variable n_cut
    variable p_bottom
    variable p_cut
    set x [at $name]
    draw::rect ndiff [expr {$x - 0.15}] $n_bottom [expr {$x + 0.15}] $n_top
    draw::rect pdiff [expr {$x - 0.15}] $p_bottom [expr {$x + 0.15}] [expr {$p_bottom + 0.30}]
    draw::cuts ndiffc [expr {$x - 0.08}] $n_cut 1
    draw::cuts pdiffc [expr {$x - 0.08}] $p_cut 1
}

# Metal1 strap from the NMOS contact to the PMOS contact, or on up to top.
# The head over the PMOS cut is capped along x so that it ends 0.18 under E1.
proc tgms::strap {name {top ""}} {
    variable n_cut
    variable p_cut
    set x [at $name]
    set head [expr {$p_cut + 0.185}]
    if {$top eq ""} {
        set top $head
    }
    draw::rect metal1 [expr {$x - 0.08}] [expr {$n_cut - 0.05}] [expr {$x + 0.08}] $top
    draw::rect metal1 [expr {$x - 0.13}] [expr {$p_cut - 0.025}] [expr {$x + 0.13}] $head
}

# Metal2 strap between Via1 on both contacts. The PMOS pad is widened to the
# right to reach the 0.09 Metal1 area.
proc tgms::jumper {name} {
    variable n_cut
    variable p_cut
    set x [at $name]
    draw::via1 $x [expr {$n_cut + 0.08}]
    draw::via1 $x [expr {$p_cut + 0.08}]
    draw::rect metal1 [expr {$x - 0.15}] 0.40 [expr {$x + 0.15}] [expr {$n_cut + 0.185}]
    draw::rect metal1 [expr {$x - 0.15}] [expr {$p_cut - 0.025}] [expr {$x + 0.28}] [expr {$p_cut + 0.185}]
    draw::rect metal2 [expr {$x - 0.105}] [expr {$n_cut - 0.07}] [expr {$x + 0.105}] [expr {$p_cut + 0.23}]
}

# Poly contact on a gate, its cut offset from the gate centre
proc tgms::contact {name offset y {caps x}} {
    draw::poly_contact [at $name $offset] $y $caps
}

namespace eval tgms {
    # rows
    foreach name {rail_c rail_m rail_s rail_q rail_o rail_e} {
        supply $name
    }
    foreach name {ckb ck qn m mf mb s sf sb qn_end q} {
        drain $name
    }
    device ckb rail_c 0.50 0.80
    device rail_c ck 0.70 0.88
    device qn m 0.50 0.60
    device m mf 0.31 0.30
    device mf rail_m 0.31 0.30
    device rail_m mb 0.70 0.88
    device mb s 0.31 0.66
    device s sf 0.31 0.30
    device sf rail_s 0.31 0.30
    device rail_s sb 0.60 0.88
    device rail_q qn_end 0.60 0.88
    device rail_o q 0.37 0.84
    device q rail_e 0.37 0.84

    # inverter gates
    foreach {name wp} {i1 0.80 i2 0.88 i4 0.30 i3 0.88 i6 0.30 i5 0.88 i8 0.88 i7a 0.84 i7b 0.84} {
        gate $name $wp
    }

    # drains
    strap ckb
    strap ck [expr {$e2 + 0.16}]
    strap qn [expr {$e1 + 0.16}]
    strap m
    strap sb
    strap qn_end [expr {$e1 + 0.16}]
    strap mb
    strap s
    jumper mf

    # SF's drains meet through poly between T1 and T3, so that S can pass on T2
    set sf_x [at sf]
    draw::poly_contact [expr {$sf_x - 0.08}] $t1
    draw::poly_contact [expr {$sf_x - 0.08}] $bridge
    draw::gate [expr {$sf_x - 0.065}] $t1 $bridge
    draw::rect metal1 [expr {$sf_x - 0.08}] [expr {$n_cut - 0.05}] [expr {$sf_x + 0.08}] [expr {$t1 + 0.16}]
    draw::rect metal1 [expr {$sf_x - 0.08}] $bridge [expr {$sf_x + 0.08}] [expr {$p_cut + 0.185}]
    draw::rect metal1 [expr {$sf_x - 0.13}] [expr {$p_cut - 0.025}] [expr {$sf_x + 0.13}] [expr {$p_cut + 0.185}]

    # clock inverters, with CKB on T3 from its drain to I2
    contact i1 0.005 1.32 y
    contact i2 -0.215 $t3
    track $t3 [at ckb -0.08] [at i2 -0.005]

    # I2's gate carries CKB into the master: low under QN to TG1's NMOS, and up
    # through the gap and over the PMOS row to TG2's PMOS
    set riser [at ck 0.285]
    draw::rect poly [at i2 -0.065] $link_high [expr {$riser + 0.065}] [expr {$link_high + 0.13}]
    draw::gate [expr {$riser - 0.065}] $link_low [expr {$over + 0.13}]
    draw::rect poly [expr {$riser - 0.065}] $link_low [at tg1 0.065] [expr {$link_low + 0.13}]
    draw::rect poly [expr {$riser - 0.065}] $over [at tg2 0.065] [expr {$over + 0.13}]
    stub tg1 [expr {$n_bottom - 0.18}] [expr {$link_low + 0.13}]

    # Master gates: TG1's PMOS takes CK from E2 and crosses under M to TG2's
    # NMOS. TG2's PMOS hands CKB to T3 for the slave.
    stub tg1 $cross_master $e2
    contact tg1 -0.08 $e2
    draw::rect poly [at tg1 -0.065] $cross_master [at tg2 0.065] [expr {$cross_master + 0.13}]
    stub tg2 [expr {$n_bottom - 0.18}] [expr {$cross_master + 0.13}]
    stub tg2 [expr {$t3 - 0.07}] [expr {$over + 0.13}]
    contact tg2 0.05 $t3

    # Slave gates: TG4's PMOS takes CK from E2 and crosses under S to TG3's
    # NMOS. CKB comes along T3, passes under MB on TG3's PMOS gate, steps down
    # to T1 and passes under S on TG4's NMOS gate.
    stub tg4 $cross_slave $e2
    contact tg4 -0.08 $e2
    draw::rect poly [at tg3 -0.065] $cross_slave [at tg4 0.065] [expr {$cross_slave + 0.13}]
    stub tg3 [expr {$n_bottom - 0.18}] [expr {$cross_slave + 0.13}]
    stub tg3 [expr {$t3 - 0.07}] [expr {$p_bottom + 0.66 + 0.18}]
    contact tg3 0.05 $t3
    stub tg4 [expr {$n_bottom - 0.18}] [expr {$t1 + 0.13}]

    # CKB hops under MB and S, each from a pad beside the strap
    set hop [at i3 0.395]
    draw::poly_contact [expr {$hop - 0.08}] $t3
    draw::rect poly $hop $t3 [at tg3 0.065] [expr {$t3 + 0.13}]
    track $t3 [at tg2 0.0] [expr {$hop + 0.13}]
    draw::rect metal1 [at tg3 0.05] $t1 [at tg3 0.21] [expr {$t3 + 0.16}]
    set hop [at tg3 0.395]
    draw::poly_contact [expr {$hop - 0.08}] $t1
    draw::rect poly $hop $t1 [at tg4 0.065] [expr {$t1 + 0.13}]
    track $t1 [at tg3 0.05] [expr {$hop + 0.13}]

    # M on T2 to I3, MB on T1 back to I4
    contact i3 -0.17 $t2
    track $t2 [at m -0.08] [at i3 0.04]
    contact i4 -0.17 $t1
    track $t1 [at i4 -0.22] [at mb 0.08]

    # S on T2 to I5, SB on T3 to I6 and I8. I5's cut sits at 1.22, under T2,
    # to keep its pad clear of I6's.
    contact i5 -0.215 1.22
    track $t2 [at s -0.08] [at i5 -0.005]
    contact i6 0.01 $t3
    contact i8 -0.215 $t3
    track $t3 [at i6 -0.04] [at i8 -0.005]

    # QN on E1 from I8 back to TG1, CK on E2 from its drain to both PMOS gates
    track $e1 [at qn -0.08] [at qn_end 0.08]
    track $e2 [at ck -0.08] [at tg4 0.13]

    # I5's gate takes S under SB and up the gap to E2, which drops to the output
    # inverter beside its supply column
    set riser [at sb 0.285]
    draw::rect poly [at i5 -0.065] 1.15 [expr {$riser + 0.065}] 1.28
    draw::gate [expr {$riser - 0.065}] 1.15 $e2
    draw::poly_contact [expr {$riser - 0.08}] $e2
    track $e2 [expr {$riser - 0.13}] [at i7a -0.055]
    draw::poly_contact [at i7a -0.215] $t3 y
    draw::rect metal1 [at i7a -0.215] $t3 [at i7a -0.055] [expr {$e2 + 0.16}]
    draw::rect poly [at i7a -0.065] 1.34 [at i7b 0.065] 1.47

    # Q joins its drains on Metal1 and runs right to the pin bar
    set q_x [at q]
    draw::rect metal1 [expr {$q_x - 0.15}] 0.40 [expr {$q_x + 0.15}] [expr {$n_cut + 0.185}]
    draw::rect metal1 [expr {$q_x - 0.08}] 0.40 [expr {$q_x + 0.08}] [expr {$p_cut + 0.21}]
}

# pins, in the schematic's port order
set clk_bar [list [tgms::at ckb 0.26] 1.27 [tgms::at ck -0.26] 1.54]
draw::rect metal1 {*}$clk_bar
set q_bar [list [tgms::at q -0.08] 1.25 [expr {$width - 0.15}] 1.55]
draw::rect metal1 {*}$q_bar
draw::pin CLK 1 {*}$clk_bar input
draw::pin Q 2 {*}$q_bar output
draw::pin VDD 3 0 3.56 $width 4.00 inout power
draw::pin VSS 4 0 -0.22 $width 0.22 inout ground
