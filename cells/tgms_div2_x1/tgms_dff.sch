v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {clock phases} -60 -290 0 0 0.4 0.4 {}
T {master} 460 -290 0 0 0.4 0.4 {}
T {slave} 1360 -290 0 0 0.4 0.4 {}
T {outputs} 2260 -290 0 0 0.4 0.4 {}
N -20 100 -40 100 {lab=CLK}
N 20 70 20 50 {lab=CKB}
N 20 130 20 150 {lab=VSS}
N 20 100 40 100 {lab=VSS}
N -20 -100 -40 -100 {lab=CLK}
N 20 -130 20 -150 {lab=VDD}
N 20 -70 20 -50 {lab=CKB}
N 20 -100 40 -100 {lab=VDD}
N 180 100 160 100 {lab=CKB}
N 220 70 220 50 {lab=CK}
N 220 130 220 150 {lab=VSS}
N 220 100 240 100 {lab=VSS}
N 180 -100 160 -100 {lab=CKB}
N 220 -130 220 -150 {lab=VDD}
N 220 -70 220 -50 {lab=CK}
N 220 -100 240 -100 {lab=VDD}
N 480 100 460 100 {lab=CKB}
N 520 70 520 50 {lab=M}
N 520 130 520 150 {lab=D}
N 520 100 540 100 {lab=VSS}
N 480 -100 460 -100 {lab=CK}
N 520 -130 520 -150 {lab=D}
N 520 -70 520 -50 {lab=M}
N 520 -100 540 -100 {lab=VDD}
N 680 100 660 100 {lab=M}
N 720 70 720 50 {lab=MB}
N 720 130 720 150 {lab=VSS}
N 720 100 740 100 {lab=VSS}
N 680 -100 660 -100 {lab=M}
N 720 -130 720 -150 {lab=VDD}
N 720 -70 720 -50 {lab=MB}
N 720 -100 740 -100 {lab=VDD}
N 880 100 860 100 {lab=MB}
N 920 70 920 50 {lab=MF}
N 920 130 920 150 {lab=VSS}
N 920 100 940 100 {lab=VSS}
N 880 -100 860 -100 {lab=MB}
N 920 -130 920 -150 {lab=VDD}
N 920 -70 920 -50 {lab=MF}
N 920 -100 940 -100 {lab=VDD}
N 1080 100 1060 100 {lab=CK}
N 1120 70 1120 50 {lab=M}
N 1120 130 1120 150 {lab=MF}
N 1120 100 1140 100 {lab=VSS}
N 1080 -100 1060 -100 {lab=CKB}
N 1120 -130 1120 -150 {lab=MF}
N 1120 -70 1120 -50 {lab=M}
N 1120 -100 1140 -100 {lab=VDD}
N 1380 100 1360 100 {lab=CK}
N 1420 70 1420 50 {lab=S}
N 1420 130 1420 150 {lab=MB}
N 1420 100 1440 100 {lab=VSS}
N 1380 -100 1360 -100 {lab=CKB}
N 1420 -130 1420 -150 {lab=MB}
N 1420 -70 1420 -50 {lab=S}
N 1420 -100 1440 -100 {lab=VDD}
N 1580 100 1560 100 {lab=S}
N 1620 70 1620 50 {lab=SB}
N 1620 130 1620 150 {lab=VSS}
N 1620 100 1640 100 {lab=VSS}
N 1580 -100 1560 -100 {lab=S}
N 1620 -130 1620 -150 {lab=VDD}
N 1620 -70 1620 -50 {lab=SB}
N 1620 -100 1640 -100 {lab=VDD}
N 1780 100 1760 100 {lab=SB}
N 1820 70 1820 50 {lab=SF}
N 1820 130 1820 150 {lab=VSS}
N 1820 100 1840 100 {lab=VSS}
N 1780 -100 1760 -100 {lab=SB}
N 1820 -130 1820 -150 {lab=VDD}
N 1820 -70 1820 -50 {lab=SF}
N 1820 -100 1840 -100 {lab=VDD}
N 1980 100 1960 100 {lab=CKB}
N 2020 70 2020 50 {lab=S}
N 2020 130 2020 150 {lab=SF}
N 2020 100 2040 100 {lab=VSS}
N 1980 -100 1960 -100 {lab=CK}
N 2020 -130 2020 -150 {lab=SF}
N 2020 -70 2020 -50 {lab=S}
N 2020 -100 2040 -100 {lab=VDD}
N 2280 100 2260 100 {lab=S}
N 2320 70 2320 50 {lab=Q}
N 2320 130 2320 150 {lab=VSS}
N 2320 100 2340 100 {lab=VSS}
N 2280 -100 2260 -100 {lab=S}
N 2320 -130 2320 -150 {lab=VDD}
N 2320 -70 2320 -50 {lab=Q}
N 2320 -100 2340 -100 {lab=VDD}
N 2480 100 2460 100 {lab=SB}
N 2520 70 2520 50 {lab=QN}
N 2520 130 2520 150 {lab=VSS}
N 2520 100 2540 100 {lab=VSS}
N 2480 -100 2460 -100 {lab=SB}
N 2520 -130 2520 -150 {lab=VDD}
N 2520 -70 2520 -50 {lab=QN}
N 2520 -100 2540 -100 {lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MN1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -40 100 0 0 {name=l1 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 20 50 0 1 {name=l2 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 20 150 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 40 100 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MP1
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -40 -100 0 0 {name=l5 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 20 -150 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -50 0 1 {name=l7 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 40 -100 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=MN2
l=0.13u
w=0.7u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 160 100 0 0 {name=l9 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 220 50 0 1 {name=l10 sig_type=std_logic lab=CK}
C {lab_pin.sym} 220 150 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 240 100 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -100 0 0 {name=MP2
l=0.13u
w=0.88u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 160 -100 0 0 {name=l13 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 220 -150 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 -50 0 1 {name=l15 sig_type=std_logic lab=CK}
C {lab_pin.sym} 240 -100 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 100 0 0 {name=MN3
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 460 100 0 0 {name=l17 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 520 50 0 1 {name=l18 sig_type=std_logic lab=M}
C {lab_pin.sym} 520 150 0 1 {name=l19 sig_type=std_logic lab=D}
C {lab_pin.sym} 540 100 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -100 0 0 {name=MP3
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 460 -100 0 0 {name=l21 sig_type=std_logic lab=CK}
C {lab_pin.sym} 520 -150 0 1 {name=l22 sig_type=std_logic lab=D}
C {lab_pin.sym} 520 -50 0 1 {name=l23 sig_type=std_logic lab=M}
C {lab_pin.sym} 540 -100 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 100 0 0 {name=MN4
l=0.13u
w=0.7u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 660 100 0 0 {name=l25 sig_type=std_logic lab=M}
C {lab_pin.sym} 720 50 0 1 {name=l26 sig_type=std_logic lab=MB}
C {lab_pin.sym} 720 150 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 740 100 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -100 0 0 {name=MP4
l=0.13u
w=0.88u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 660 -100 0 0 {name=l29 sig_type=std_logic lab=M}
C {lab_pin.sym} 720 -150 0 1 {name=l30 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 720 -50 0 1 {name=l31 sig_type=std_logic lab=MB}
C {lab_pin.sym} 740 -100 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 100 0 0 {name=MN5
l=0.13u
w=0.31u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 860 100 0 0 {name=l33 sig_type=std_logic lab=MB}
C {lab_pin.sym} 920 50 0 1 {name=l34 sig_type=std_logic lab=MF}
C {lab_pin.sym} 920 150 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 940 100 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -100 0 0 {name=MP5
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 860 -100 0 0 {name=l37 sig_type=std_logic lab=MB}
C {lab_pin.sym} 920 -150 0 1 {name=l38 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 -50 0 1 {name=l39 sig_type=std_logic lab=MF}
C {lab_pin.sym} 940 -100 0 1 {name=l40 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 100 0 0 {name=MN6
l=0.13u
w=0.31u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1060 100 0 0 {name=l41 sig_type=std_logic lab=CK}
C {lab_pin.sym} 1120 50 0 1 {name=l42 sig_type=std_logic lab=M}
C {lab_pin.sym} 1120 150 0 1 {name=l43 sig_type=std_logic lab=MF}
C {lab_pin.sym} 1140 100 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -100 0 0 {name=MP6
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1060 -100 0 0 {name=l45 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 1120 -150 0 1 {name=l46 sig_type=std_logic lab=MF}
C {lab_pin.sym} 1120 -50 0 1 {name=l47 sig_type=std_logic lab=M}
C {lab_pin.sym} 1140 -100 0 1 {name=l48 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 100 0 0 {name=MN7
l=0.13u
w=0.31u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1360 100 0 0 {name=l49 sig_type=std_logic lab=CK}
C {lab_pin.sym} 1420 50 0 1 {name=l50 sig_type=std_logic lab=S}
C {lab_pin.sym} 1420 150 0 1 {name=l51 sig_type=std_logic lab=MB}
C {lab_pin.sym} 1440 100 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -100 0 0 {name=MP7
l=0.13u
w=0.66u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1360 -100 0 0 {name=l53 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 1420 -150 0 1 {name=l54 sig_type=std_logic lab=MB}
C {lab_pin.sym} 1420 -50 0 1 {name=l55 sig_type=std_logic lab=S}
C {lab_pin.sym} 1440 -100 0 1 {name=l56 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 100 0 0 {name=MN8
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1560 100 0 0 {name=l57 sig_type=std_logic lab=S}
C {lab_pin.sym} 1620 50 0 1 {name=l58 sig_type=std_logic lab=SB}
C {lab_pin.sym} 1620 150 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1640 100 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -100 0 0 {name=MP8
l=0.13u
w=0.88u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1560 -100 0 0 {name=l61 sig_type=std_logic lab=S}
C {lab_pin.sym} 1620 -150 0 1 {name=l62 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 -50 0 1 {name=l63 sig_type=std_logic lab=SB}
C {lab_pin.sym} 1640 -100 0 1 {name=l64 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 100 0 0 {name=MN9
l=0.13u
w=0.31u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1760 100 0 0 {name=l65 sig_type=std_logic lab=SB}
C {lab_pin.sym} 1820 50 0 1 {name=l66 sig_type=std_logic lab=SF}
C {lab_pin.sym} 1820 150 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1840 100 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -100 0 0 {name=MP9
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1760 -100 0 0 {name=l69 sig_type=std_logic lab=SB}
C {lab_pin.sym} 1820 -150 0 1 {name=l70 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 -50 0 1 {name=l71 sig_type=std_logic lab=SF}
C {lab_pin.sym} 1840 -100 0 1 {name=l72 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 100 0 0 {name=MN10
l=0.13u
w=0.31u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1960 100 0 0 {name=l73 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 2020 50 0 1 {name=l74 sig_type=std_logic lab=S}
C {lab_pin.sym} 2020 150 0 1 {name=l75 sig_type=std_logic lab=SF}
C {lab_pin.sym} 2040 100 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -100 0 0 {name=MP10
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1960 -100 0 0 {name=l77 sig_type=std_logic lab=CK}
C {lab_pin.sym} 2020 -150 0 1 {name=l78 sig_type=std_logic lab=SF}
C {lab_pin.sym} 2020 -50 0 1 {name=l79 sig_type=std_logic lab=S}
C {lab_pin.sym} 2040 -100 0 1 {name=l80 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 100 0 0 {name=MN11
l=0.13u
w=0.74u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2260 100 0 0 {name=l81 sig_type=std_logic lab=S}
C {lab_pin.sym} 2320 50 0 1 {name=l82 sig_type=std_logic lab=Q}
C {lab_pin.sym} 2320 150 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2340 100 0 1 {name=l84 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 -100 0 0 {name=MP11
l=0.13u
w=1.68u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2260 -100 0 0 {name=l85 sig_type=std_logic lab=S}
C {lab_pin.sym} 2320 -150 0 1 {name=l86 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2320 -50 0 1 {name=l87 sig_type=std_logic lab=Q}
C {lab_pin.sym} 2340 -100 0 1 {name=l88 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 100 0 0 {name=MN12
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2460 100 0 0 {name=l89 sig_type=std_logic lab=SB}
C {lab_pin.sym} 2520 50 0 1 {name=l90 sig_type=std_logic lab=QN}
C {lab_pin.sym} 2520 150 0 1 {name=l91 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2540 100 0 1 {name=l92 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 -100 0 0 {name=MP12
l=0.13u
w=0.88u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2460 -100 0 0 {name=l93 sig_type=std_logic lab=SB}
C {lab_pin.sym} 2520 -150 0 1 {name=l94 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2520 -50 0 1 {name=l95 sig_type=std_logic lab=QN}
C {lab_pin.sym} 2540 -100 0 1 {name=l96 sig_type=std_logic lab=VDD}
C {ipin.sym} -260 -140 0 0 {name=p1 lab=CLK}
C {ipin.sym} -260 -100 0 0 {name=p2 lab=D}
C {opin.sym} -280 -40 0 0 {name=p3 lab=Q}
C {opin.sym} -280 0 0 0 {name=p4 lab=QN}
C {iopin.sym} -280 60 0 0 {name=p5 lab=VDD}
C {iopin.sym} -280 100 0 0 {name=p6 lab=VSS}
