v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
N -160 -20 -80 -20 {lab=CLK}
N 80 -20 160 -20 {lab=Q}
N -60 -100 0 -100 {lab=VDD}
N 0 -100 0 -70 {lab=VDD}
N -60 100 0 100 {lab=VSS}
N 0 100 0 70 {lab=VSS}
N 80 20 120 20 {lab=QN}
N 120 20 120 140 {lab=QN}
N 120 140 -120 140 {lab=QN}
N -120 140 -120 20 {lab=QN}
N -120 20 -80 20 {lab=QN}
C {tgms_dff.sym} 0 0 0 0 {name=x1}
C {lab_wire.sym} 0 140 0 0 {name=l1 sig_type=std_logic lab=QN}
C {ipin.sym} -160 -20 0 0 {name=p1 lab=CLK}
C {opin.sym} 160 -20 0 0 {name=p2 lab=Q}
C {iopin.sym} -60 -100 0 1 {name=p3 lab=VDD}
C {iopin.sym} -60 100 0 1 {name=p4 lab=VSS}
