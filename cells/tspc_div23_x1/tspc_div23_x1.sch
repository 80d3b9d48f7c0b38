v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {A: clocked p-stage, NAND of AN and BN} -80 -190 0 0 0.3 0.3 {}
T {precharged n-stage} 260 -190 0 0 0.3 0.3 {}
T {n-latch} 500 -190 0 0 0.3 0.3 {}
T {output inverter} 740 -190 0 0 0.3 0.3 {}
T {B: clocked p-stage, NAND of Q and MC} -80 410 0 0 0.3 0.3 {}
T {precharged n-stage} 260 410 0 0 0.3 0.3 {}
T {n-latch} 500 410 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -120 0 0 {name=MPA1
l=0.13u
w=0.84u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 -120 0 0 {name=MPA2
l=0.13u
w=0.84u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -20 0 0 {name=MPA3
l=0.13u
w=0.84u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 80 0 0 {name=MNA1
l=0.13u
w=0.72u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 180 0 0 {name=MNA2
l=0.13u
w=0.72u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -120 0 0 {name=MPA4
l=0.13u
w=0.84u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 80 0 0 {name=MNA3
l=0.13u
w=0.72u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 180 0 0 {name=MNA4
l=0.13u
w=0.83u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -120 0 0 {name=MPA5
l=0.13u
w=1.68u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 80 0 0 {name=MNA5
l=0.13u
w=1.11u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 180 0 0 {name=MNA6
l=0.13u
w=0.9u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -120 0 0 {name=MPQ
l=0.13u
w=1.12u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 180 0 0 {name=MNQ
l=0.13u
w=1.42u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 480 0 0 {name=MPB1
l=0.13u
w=0.84u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 480 0 0 {name=MPB2
l=0.13u
w=0.84u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 580 0 0 {name=MPB3
l=0.13u
w=0.84u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 680 0 0 {name=MNB1
l=0.13u
w=0.72u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 780 0 0 {name=MNB2
l=0.13u
w=0.72u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 480 0 0 {name=MPB4
l=0.13u
w=0.84u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 680 0 0 {name=MNB3
l=0.13u
w=0.72u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 780 0 0 {name=MNB4
l=0.13u
w=0.83u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 480 0 0 {name=MPB5
l=0.13u
w=1.68u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 680 0 0 {name=MNB5
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 780 0 0 {name=MNB6
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 -120 0 0 {name=l1 sig_type=std_logic lab=AN}
C {lab_pin.sym} 20 -150 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -90 0 1 {name=l3 sig_type=std_logic lab=na1}
C {lab_pin.sym} 20 -120 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 -120 0 0 {name=l5 sig_type=std_logic lab=BN}
C {lab_pin.sym} 160 -150 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 160 -90 0 1 {name=l7 sig_type=std_logic lab=na1}
C {lab_pin.sym} 160 -120 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 -20 0 0 {name=l9 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 20 -50 0 1 {name=l10 sig_type=std_logic lab=na1}
C {lab_pin.sym} 20 10 0 1 {name=l11 sig_type=std_logic lab=XA}
C {lab_pin.sym} 20 -20 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 80 0 0 {name=l13 sig_type=std_logic lab=AN}
C {lab_pin.sym} 20 50 0 1 {name=l14 sig_type=std_logic lab=XA}
C {lab_pin.sym} 20 110 0 1 {name=l15 sig_type=std_logic lab=na2}
C {lab_pin.sym} 20 80 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 180 0 0 {name=l17 sig_type=std_logic lab=BN}
C {lab_pin.sym} 20 150 0 1 {name=l18 sig_type=std_logic lab=na2}
C {lab_pin.sym} 20 210 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 180 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 300 -120 0 0 {name=l21 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 340 -150 0 1 {name=l22 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 340 -90 0 1 {name=l23 sig_type=std_logic lab=YA}
C {lab_pin.sym} 340 -120 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 300 80 0 0 {name=l25 sig_type=std_logic lab=XA}
C {lab_pin.sym} 340 50 0 1 {name=l26 sig_type=std_logic lab=YA}
C {lab_pin.sym} 340 110 0 1 {name=l27 sig_type=std_logic lab=na3}
C {lab_pin.sym} 340 80 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 300 180 0 0 {name=l29 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 340 150 0 1 {name=l30 sig_type=std_logic lab=na3}
C {lab_pin.sym} 340 210 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 180 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 -120 0 0 {name=l33 sig_type=std_logic lab=YA}
C {lab_pin.sym} 580 -150 0 1 {name=l34 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 -90 0 1 {name=l35 sig_type=std_logic lab=AN}
C {lab_pin.sym} 580 -120 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 80 0 0 {name=l37 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 580 50 0 1 {name=l38 sig_type=std_logic lab=AN}
C {lab_pin.sym} 580 110 0 1 {name=l39 sig_type=std_logic lab=na4}
C {lab_pin.sym} 580 80 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 180 0 0 {name=l41 sig_type=std_logic lab=YA}
C {lab_pin.sym} 580 150 0 1 {name=l42 sig_type=std_logic lab=na4}
C {lab_pin.sym} 580 210 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 180 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 780 -120 0 0 {name=l45 sig_type=std_logic lab=AN}
C {lab_pin.sym} 820 -150 0 1 {name=l46 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 -90 0 1 {name=l47 sig_type=std_logic lab=Q}
C {lab_pin.sym} 820 -120 0 1 {name=l48 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 180 0 0 {name=l49 sig_type=std_logic lab=AN}
C {lab_pin.sym} 820 150 0 1 {name=l50 sig_type=std_logic lab=Q}
C {lab_pin.sym} 820 210 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 180 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 480 0 0 {name=l53 sig_type=std_logic lab=Q}
C {lab_pin.sym} 20 450 0 1 {name=l54 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 510 0 1 {name=l55 sig_type=std_logic lab=nb1}
C {lab_pin.sym} 20 480 0 1 {name=l56 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 480 0 0 {name=l57 sig_type=std_logic lab=MC}
C {lab_pin.sym} 160 450 0 1 {name=l58 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 160 510 0 1 {name=l59 sig_type=std_logic lab=nb1}
C {lab_pin.sym} 160 480 0 1 {name=l60 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 580 0 0 {name=l61 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 20 550 0 1 {name=l62 sig_type=std_logic lab=nb1}
C {lab_pin.sym} 20 610 0 1 {name=l63 sig_type=std_logic lab=XB}
C {lab_pin.sym} 20 580 0 1 {name=l64 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 680 0 0 {name=l65 sig_type=std_logic lab=Q}
C {lab_pin.sym} 20 650 0 1 {name=l66 sig_type=std_logic lab=XB}
C {lab_pin.sym} 20 710 0 1 {name=l67 sig_type=std_logic lab=nb2}
C {lab_pin.sym} 20 680 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 780 0 0 {name=l69 sig_type=std_logic lab=MC}
C {lab_pin.sym} 20 750 0 1 {name=l70 sig_type=std_logic lab=nb2}
C {lab_pin.sym} 20 810 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 780 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 300 480 0 0 {name=l73 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 340 450 0 1 {name=l74 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 340 510 0 1 {name=l75 sig_type=std_logic lab=YB}
C {lab_pin.sym} 340 480 0 1 {name=l76 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 300 680 0 0 {name=l77 sig_type=std_logic lab=XB}
C {lab_pin.sym} 340 650 0 1 {name=l78 sig_type=std_logic lab=YB}
C {lab_pin.sym} 340 710 0 1 {name=l79 sig_type=std_logic lab=nb3}
C {lab_pin.sym} 340 680 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 300 780 0 0 {name=l81 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 340 750 0 1 {name=l82 sig_type=std_logic lab=nb3}
C {lab_pin.sym} 340 810 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 780 0 1 {name=l84 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 480 0 0 {name=l85 sig_type=std_logic lab=YB}
C {lab_pin.sym} 580 450 0 1 {name=l86 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 510 0 1 {name=l87 sig_type=std_logic lab=BN}
C {lab_pin.sym} 580 480 0 1 {name=l88 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 680 0 0 {name=l89 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 580 650 0 1 {name=l90 sig_type=std_logic lab=BN}
C {lab_pin.sym} 580 710 0 1 {name=l91 sig_type=std_logic lab=nb4}
C {lab_pin.sym} 580 680 0 1 {name=l92 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 780 0 0 {name=l93 sig_type=std_logic lab=YB}
C {lab_pin.sym} 580 750 0 1 {name=l94 sig_type=std_logic lab=nb4}
C {lab_pin.sym} 580 810 0 1 {name=l95 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 780 0 1 {name=l96 sig_type=std_logic lab=VSS}
C {ipin.sym} -300 -120 0 0 {name=p1 lab=CLK}
C {ipin.sym} -300 -80 0 0 {name=p2 lab=MC}
C {opin.sym} -300 -40 0 0 {name=p3 lab=Q}
C {iopin.sym} -300 0 0 0 {name=p4 lab=VDD}
C {iopin.sym} -300 40 0 0 {name=p5 lab=VSS}
