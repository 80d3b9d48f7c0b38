v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {clock phases} -60 -340 0 0 0.4 0.4 {}
T {master input} 460 -340 0 0 0.4 0.4 {}
T {M inverter} 720 -340 0 0 0.4 0.4 {}
T {master feedback} 980 -340 0 0 0.4 0.4 {}
T {slave input} 1240 -340 0 0 0.4 0.4 {}
T {QN inverter} 1500 -340 0 0 0.4 0.4 {}
T {slave feedback} 1760 -340 0 0 0.4 0.4 {}
T {output inverter} 2020 -340 0 0 0.4 0.4 {}
N -20 -100 -40 -100 {lab=CLK}
N 20 -130 20 -150 {lab=VDD}
N 20 -70 20 -50 {lab=CKB}
N 20 -100 60 -100 {lab=VDD}
N -20 100 -40 100 {lab=CLK}
N 20 70 20 50 {lab=CKB}
N 20 130 20 150 {lab=VSS}
N 20 100 60 100 {lab=VSS}
N 240 -100 220 -100 {lab=CKB}
N 280 -130 280 -150 {lab=VDD}
N 280 -70 280 -50 {lab=CK}
N 280 -100 320 -100 {lab=VDD}
N 240 100 220 100 {lab=CKB}
N 280 70 280 50 {lab=CK}
N 280 130 280 150 {lab=VSS}
N 280 100 320 100 {lab=VSS}
N 500 -220 480 -220 {lab=D}
N 540 -250 540 -270 {lab=VDD}
N 540 -190 540 -170 {lab=p1}
N 540 -220 580 -220 {lab=VDD}
N 500 -100 480 -100 {lab=CK}
N 540 -130 540 -150 {lab=p1}
N 540 -70 540 -50 {lab=M}
N 540 -100 580 -100 {lab=VDD}
N 500 100 480 100 {lab=CKB}
N 540 70 540 50 {lab=M}
N 540 130 540 150 {lab=n1}
N 540 100 580 100 {lab=VSS}
N 500 220 480 220 {lab=D}
N 540 190 540 170 {lab=n1}
N 540 250 540 270 {lab=VSS}
N 540 220 580 220 {lab=VSS}
N 760 -100 740 -100 {lab=M}
N 800 -130 800 -150 {lab=VDD}
N 800 -70 800 -50 {lab=MB}
N 800 -100 840 -100 {lab=VDD}
N 760 100 740 100 {lab=M}
N 800 70 800 50 {lab=MB}
N 800 130 800 150 {lab=VSS}
N 800 100 840 100 {lab=VSS}
N 1020 -220 1000 -220 {lab=MB}
N 1060 -250 1060 -270 {lab=VDD}
N 1060 -190 1060 -170 {lab=p2}
N 1060 -220 1100 -220 {lab=VDD}
N 1020 -100 1000 -100 {lab=CKB}
N 1060 -130 1060 -150 {lab=p2}
N 1060 -70 1060 -50 {lab=M}
N 1060 -100 1100 -100 {lab=VDD}
N 1020 100 1000 100 {lab=CK}
N 1060 70 1060 50 {lab=M}
N 1060 130 1060 150 {lab=n2}
N 1060 100 1100 100 {lab=VSS}
N 1020 220 1000 220 {lab=MB}
N 1060 190 1060 170 {lab=n2}
N 1060 250 1060 270 {lab=VSS}
N 1060 220 1100 220 {lab=VSS}
N 1280 -220 1260 -220 {lab=MB}
N 1320 -250 1320 -270 {lab=VDD}
N 1320 -190 1320 -170 {lab=p3}
N 1320 -220 1360 -220 {lab=VDD}
N 1280 -100 1260 -100 {lab=CKB}
N 1320 -130 1320 -150 {lab=p3}
N 1320 -70 1320 -50 {lab=QN}
N 1320 -100 1360 -100 {lab=VDD}
N 1280 100 1260 100 {lab=CK}
N 1320 70 1320 50 {lab=QN}
N 1320 130 1320 150 {lab=n3}
N 1320 100 1360 100 {lab=VSS}
N 1280 220 1260 220 {lab=MB}
N 1320 190 1320 170 {lab=n3}
N 1320 250 1320 270 {lab=VSS}
N 1320 220 1360 220 {lab=VSS}
N 1540 -100 1520 -100 {lab=QN}
N 1580 -130 1580 -150 {lab=VDD}
N 1580 -70 1580 -50 {lab=SB}
N 1580 -100 1620 -100 {lab=VDD}
N 1540 100 1520 100 {lab=QN}
N 1580 70 1580 50 {lab=SB}
N 1580 130 1580 150 {lab=VSS}
N 1580 100 1620 100 {lab=VSS}
N 1800 -220 1780 -220 {lab=SB}
N 1840 -250 1840 -270 {lab=VDD}
N 1840 -190 1840 -170 {lab=p4}
N 1840 -220 1880 -220 {lab=VDD}
N 1800 -100 1780 -100 {lab=CK}
N 1840 -130 1840 -150 {lab=p4}
N 1840 -70 1840 -50 {lab=QN}
N 1840 -100 1880 -100 {lab=VDD}
N 1800 100 1780 100 {lab=CKB}
N 1840 70 1840 50 {lab=QN}
N 1840 130 1840 150 {lab=n4}
N 1840 100 1880 100 {lab=VSS}
N 1800 220 1780 220 {lab=SB}
N 1840 190 1840 170 {lab=n4}
N 1840 250 1840 270 {lab=VSS}
N 1840 220 1880 220 {lab=VSS}
N 2060 -100 2040 -100 {lab=QN}
N 2100 -130 2100 -150 {lab=VDD}
N 2100 -70 2100 -50 {lab=Q}
N 2100 -100 2140 -100 {lab=VDD}
N 2060 100 2040 100 {lab=QN}
N 2100 70 2100 50 {lab=Q}
N 2100 130 2100 150 {lab=VSS}
N 2100 100 2140 100 {lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MP1
l=0.13u
w=1.08u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MN1
l=0.13u
w=0.77u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 -100 0 0 {name=MP2
l=0.13u
w=1.44u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 100 0 0 {name=MN2
l=0.13u
w=1.02u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -220 0 0 {name=MP3
l=0.13u
w=0.72u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -100 0 0 {name=MP4
l=0.13u
w=0.72u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 100 0 0 {name=MN4
l=0.13u
w=0.51u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 220 0 0 {name=MN3
l=0.13u
w=0.51u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 -100 0 0 {name=MP5
l=0.13u
w=0.84u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 100 0 0 {name=MN5
l=0.13u
w=0.6u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 -220 0 0 {name=MP6
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 -100 0 0 {name=MP7
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 100 0 0 {name=MN7
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 220 0 0 {name=MN6
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -220 0 0 {name=MP8
l=0.13u
w=0.72u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -100 0 0 {name=MP9
l=0.13u
w=0.72u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 100 0 0 {name=MN9
l=0.13u
w=0.51u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 220 0 0 {name=MN8
l=0.13u
w=0.51u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 -100 0 0 {name=MP10
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 100 0 0 {name=MN10
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 -220 0 0 {name=MP11
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 -100 0 0 {name=MP12
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 100 0 0 {name=MN12
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 220 0 0 {name=MN11
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 -100 0 0 {name=MP13
l=0.13u
w=1.44u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 100 0 0 {name=MN13
l=0.13u
w=0.74u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {ipin.sym} -300 -140 0 0 {name=p1 lab=CLK}
C {ipin.sym} -300 -100 0 0 {name=p2 lab=D}
C {opin.sym} -320 -40 0 0 {name=p3 lab=Q}
C {opin.sym} -320 0 0 0 {name=p4 lab=QN}
C {iopin.sym} -320 60 0 0 {name=p5 lab=VDD}
C {iopin.sym} -320 100 0 0 {name=p6 lab=VSS}
C {lab_pin.sym} -40 -100 0 0 {name=l1 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 20 -150 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -50 0 1 {name=l3 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 60 -100 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -40 100 0 0 {name=l5 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 20 50 0 1 {name=l6 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 20 150 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 60 100 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 -100 0 0 {name=l9 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 280 -150 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 -50 0 1 {name=l11 sig_type=std_logic lab=CK}
C {lab_pin.sym} 320 -100 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 100 0 0 {name=l13 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 280 50 0 1 {name=l14 sig_type=std_logic lab=CK}
C {lab_pin.sym} 280 150 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 100 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 480 -220 0 0 {name=l17 sig_type=std_logic lab=D}
C {lab_pin.sym} 540 -270 0 1 {name=l18 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 -170 0 1 {name=l19 sig_type=std_logic lab=p1}
C {lab_pin.sym} 580 -220 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 480 -100 0 0 {name=l21 sig_type=std_logic lab=CK}
C {lab_pin.sym} 540 -150 0 1 {name=l22 sig_type=std_logic lab=p1}
C {lab_pin.sym} 540 -50 0 1 {name=l23 sig_type=std_logic lab=M}
C {lab_pin.sym} 580 -100 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 480 100 0 0 {name=l25 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 540 50 0 1 {name=l26 sig_type=std_logic lab=M}
C {lab_pin.sym} 540 150 0 1 {name=l27 sig_type=std_logic lab=n1}
C {lab_pin.sym} 580 100 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 480 220 0 0 {name=l29 sig_type=std_logic lab=D}
C {lab_pin.sym} 540 170 0 1 {name=l30 sig_type=std_logic lab=n1}
C {lab_pin.sym} 540 270 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 220 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 740 -100 0 0 {name=l33 sig_type=std_logic lab=M}
C {lab_pin.sym} 800 -150 0 1 {name=l34 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 800 -50 0 1 {name=l35 sig_type=std_logic lab=MB}
C {lab_pin.sym} 840 -100 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 740 100 0 0 {name=l37 sig_type=std_logic lab=M}
C {lab_pin.sym} 800 50 0 1 {name=l38 sig_type=std_logic lab=MB}
C {lab_pin.sym} 800 150 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 840 100 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1000 -220 0 0 {name=l41 sig_type=std_logic lab=MB}
C {lab_pin.sym} 1060 -270 0 1 {name=l42 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1060 -170 0 1 {name=l43 sig_type=std_logic lab=p2}
C {lab_pin.sym} 1100 -220 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1000 -100 0 0 {name=l45 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 1060 -150 0 1 {name=l46 sig_type=std_logic lab=p2}
C {lab_pin.sym} 1060 -50 0 1 {name=l47 sig_type=std_logic lab=M}
C {lab_pin.sym} 1100 -100 0 1 {name=l48 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1000 100 0 0 {name=l49 sig_type=std_logic lab=CK}
C {lab_pin.sym} 1060 50 0 1 {name=l50 sig_type=std_logic lab=M}
C {lab_pin.sym} 1060 150 0 1 {name=l51 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1100 100 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1000 220 0 0 {name=l53 sig_type=std_logic lab=MB}
C {lab_pin.sym} 1060 170 0 1 {name=l54 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1060 270 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1100 220 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1260 -220 0 0 {name=l57 sig_type=std_logic lab=MB}
C {lab_pin.sym} 1320 -270 0 1 {name=l58 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1320 -170 0 1 {name=l59 sig_type=std_logic lab=p3}
C {lab_pin.sym} 1360 -220 0 1 {name=l60 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1260 -100 0 0 {name=l61 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 1320 -150 0 1 {name=l62 sig_type=std_logic lab=p3}
C {lab_pin.sym} 1320 -50 0 1 {name=l63 sig_type=std_logic lab=QN}
C {lab_pin.sym} 1360 -100 0 1 {name=l64 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1260 100 0 0 {name=l65 sig_type=std_logic lab=CK}
C {lab_pin.sym} 1320 50 0 1 {name=l66 sig_type=std_logic lab=QN}
C {lab_pin.sym} 1320 150 0 1 {name=l67 sig_type=std_logic lab=n3}
C {lab_pin.sym} 1360 100 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1260 220 0 0 {name=l69 sig_type=std_logic lab=MB}
C {lab_pin.sym} 1320 170 0 1 {name=l70 sig_type=std_logic lab=n3}
C {lab_pin.sym} 1320 270 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1360 220 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 -100 0 0 {name=l73 sig_type=std_logic lab=QN}
C {lab_pin.sym} 1580 -150 0 1 {name=l74 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1580 -50 0 1 {name=l75 sig_type=std_logic lab=SB}
C {lab_pin.sym} 1620 -100 0 1 {name=l76 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 100 0 0 {name=l77 sig_type=std_logic lab=QN}
C {lab_pin.sym} 1580 50 0 1 {name=l78 sig_type=std_logic lab=SB}
C {lab_pin.sym} 1580 150 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 100 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1780 -220 0 0 {name=l81 sig_type=std_logic lab=SB}
C {lab_pin.sym} 1840 -270 0 1 {name=l82 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1840 -170 0 1 {name=l83 sig_type=std_logic lab=p4}
C {lab_pin.sym} 1880 -220 0 1 {name=l84 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1780 -100 0 0 {name=l85 sig_type=std_logic lab=CK}
C {lab_pin.sym} 1840 -150 0 1 {name=l86 sig_type=std_logic lab=p4}
C {lab_pin.sym} 1840 -50 0 1 {name=l87 sig_type=std_logic lab=QN}
C {lab_pin.sym} 1880 -100 0 1 {name=l88 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1780 100 0 0 {name=l89 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 1840 50 0 1 {name=l90 sig_type=std_logic lab=QN}
C {lab_pin.sym} 1840 150 0 1 {name=l91 sig_type=std_logic lab=n4}
C {lab_pin.sym} 1880 100 0 1 {name=l92 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1780 220 0 0 {name=l93 sig_type=std_logic lab=SB}
C {lab_pin.sym} 1840 170 0 1 {name=l94 sig_type=std_logic lab=n4}
C {lab_pin.sym} 1840 270 0 1 {name=l95 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1880 220 0 1 {name=l96 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2040 -100 0 0 {name=l97 sig_type=std_logic lab=QN}
C {lab_pin.sym} 2100 -150 0 1 {name=l98 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2100 -50 0 1 {name=l99 sig_type=std_logic lab=Q}
C {lab_pin.sym} 2140 -100 0 1 {name=l100 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2040 100 0 0 {name=l101 sig_type=std_logic lab=QN}
C {lab_pin.sym} 2100 50 0 1 {name=l102 sig_type=std_logic lab=Q}
C {lab_pin.sym} 2100 150 0 1 {name=l103 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2140 100 0 1 {name=l104 sig_type=std_logic lab=VSS}
