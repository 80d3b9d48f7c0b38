v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {clocked p-latch} -60 -290 0 0 0.4 0.4 {}
T {precharged n-stage} 180 -290 0 0 0.4 0.4 {}
T {n-latch} 420 -290 0 0 0.4 0.4 {}
T {output inverter} 660 -290 0 0 0.4 0.4 {}
N -20 -140 -40 -140 {lab=D}
N -20 -60 -40 -60 {lab=CLK}
N -20 100 -40 100 {lab=D}
N 20 -170 20 -200 {lab=VDD}
N 20 -200 30 -200 {lab=VDD}
N 30 -200 30 -140 {lab=VDD}
N 30 -140 30 -60 {lab=VDD}
N 20 -140 30 -140 {lab=VDD}
N 20 -60 30 -60 {lab=VDD}
N 20 130 20 200 {lab=VSS}
N 20 200 30 200 {lab=VSS}
N 30 200 30 100 {lab=VSS}
N 20 100 30 100 {lab=VSS}
N 20 -110 20 -100 {lab=n1}
N 20 -100 20 -90 {lab=n1}
N 20 -100 -20 -100 {lab=n1}
N 20 -30 20 20 {lab=X}
N 20 20 20 70 {lab=X}
N 20 20 60 20 {lab=X}
N 220 -100 200 -100 {lab=CLK}
N 220 60 200 60 {lab=X}
N 220 140 200 140 {lab=CLK}
N 260 -130 260 -200 {lab=VDD}
N 260 -200 270 -200 {lab=VDD}
N 270 -200 270 -100 {lab=VDD}
N 260 -100 270 -100 {lab=VDD}
N 260 170 260 200 {lab=VSS}
N 260 200 270 200 {lab=VSS}
N 270 200 270 140 {lab=VSS}
N 270 140 270 60 {lab=VSS}
N 260 140 270 140 {lab=VSS}
N 260 60 270 60 {lab=VSS}
N 260 -70 260 -20 {lab=Y}
N 260 -20 260 30 {lab=Y}
N 260 -20 300 -20 {lab=Y}
N 260 90 260 100 {lab=n2}
N 260 100 260 110 {lab=n2}
N 260 100 220 100 {lab=n2}
N 460 -100 440 -100 {lab=Y}
N 460 60 440 60 {lab=CLK}
N 460 140 440 140 {lab=Y}
N 500 -130 500 -200 {lab=VDD}
N 500 -200 510 -200 {lab=VDD}
N 510 -200 510 -100 {lab=VDD}
N 500 -100 510 -100 {lab=VDD}
N 500 170 500 200 {lab=VSS}
N 500 200 510 200 {lab=VSS}
N 510 200 510 140 {lab=VSS}
N 510 140 510 60 {lab=VSS}
N 500 140 510 140 {lab=VSS}
N 500 60 510 60 {lab=VSS}
N 500 -70 500 -20 {lab=QN}
N 500 -20 500 30 {lab=QN}
N 500 -20 540 -20 {lab=QN}
N 500 90 500 100 {lab=n3}
N 500 100 500 110 {lab=n3}
N 500 100 460 100 {lab=n3}
N 700 -100 700 0 {lab=QN}
N 700 0 700 100 {lab=QN}
N 700 0 660 0 {lab=QN}
N 740 -130 740 -200 {lab=VDD}
N 740 -200 750 -200 {lab=VDD}
N 750 -200 750 -100 {lab=VDD}
N 740 -100 750 -100 {lab=VDD}
N 740 130 740 200 {lab=VSS}
N 740 200 750 200 {lab=VSS}
N 750 200 750 100 {lab=VSS}
N 740 100 750 100 {lab=VSS}
N 740 -70 740 0 {lab=Q}
N 740 0 740 70 {lab=Q}
N 740 0 780 0 {lab=Q}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -140 0 0 {name=MP1
l=0.13u
w=0.84u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -40 -140 0 0 {name=l1 sig_type=std_logic lab=D}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=MP2
l=0.13u
w=0.84u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -40 -60 0 0 {name=l2 sig_type=std_logic lab=CLK}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MN1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -40 100 0 0 {name=l3 sig_type=std_logic lab=D}
C {lab_pin.sym} 20 -200 0 0 {name=l4 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 200 0 0 {name=l5 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 -100 0 0 {name=l6 sig_type=std_logic lab=n1}
C {lab_pin.sym} 60 20 0 1 {name=l7 sig_type=std_logic lab=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -100 0 0 {name=MP3
l=0.13u
w=0.84u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 200 -100 0 0 {name=l8 sig_type=std_logic lab=CLK}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 60 0 0 {name=MN2
l=0.13u
w=0.72u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 200 60 0 0 {name=l9 sig_type=std_logic lab=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 140 0 0 {name=MN3
l=0.13u
w=0.83u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 200 140 0 0 {name=l10 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 260 -200 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 260 200 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 300 -20 0 1 {name=l13 sig_type=std_logic lab=Y}
C {lab_pin.sym} 220 100 0 0 {name=l14 sig_type=std_logic lab=n2}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -100 0 0 {name=MP4
l=0.13u
w=1.12u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 440 -100 0 0 {name=l15 sig_type=std_logic lab=Y}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 60 0 0 {name=MN4
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 440 60 0 0 {name=l16 sig_type=std_logic lab=CLK}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 140 0 0 {name=MN5
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 440 140 0 0 {name=l17 sig_type=std_logic lab=Y}
C {lab_pin.sym} 500 -200 0 0 {name=l18 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 500 200 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 -20 0 1 {name=l20 sig_type=std_logic lab=QN}
C {lab_pin.sym} 460 100 0 0 {name=l21 sig_type=std_logic lab=n3}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 -100 0 0 {name=MP5
l=0.13u
w=1.12u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 100 0 0 {name=MN6
l=0.13u
w=1.42u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 660 0 0 0 {name=l22 sig_type=std_logic lab=QN}
C {lab_pin.sym} 740 -200 0 0 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 740 200 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 780 0 0 1 {name=l25 sig_type=std_logic lab=Q}
C {ipin.sym} -260 -140 0 0 {name=p1 lab=CLK}
C {ipin.sym} -260 -100 0 0 {name=p2 lab=D}
C {opin.sym} -280 -40 0 0 {name=p3 lab=Q}
C {opin.sym} -280 0 0 0 {name=p4 lab=QN}
C {iopin.sym} -280 60 0 0 {name=p5 lab=VDD}
C {iopin.sym} -280 100 0 0 {name=p6 lab=VSS}
