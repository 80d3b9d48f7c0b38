v {xschem version=3.4.7 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 -60 50 60 50 {}
L 4 -60 -50 -60 50 {}
L 4 60 -50 60 50 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 60 0 80 0 {}
L 4 0 -70 0 -50 {}
L 4 0 50 0 70 {}
L 4 -60 -28 -50 -20 {}
L 4 -50 -20 -60 -12 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=CLK dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=MC dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=Q dir=out}
B 5 -2.5 -72.5 2.5 -67.5 {name=VDD dir=inout}
B 5 -2.5 67.5 2.5 72.5 {name=VSS dir=inout}
T {@symname} 0 -26 0 0 0.2 0.2 {hcenter=true}
T {@name} 65 -65 0 0 0.2 0.2 {}
T {CLK} -46 -26 0 0 0.2 0.2 {}
T {MC} -46 14 0 0 0.2 0.2 {}
T {Q} 55 -6 0 1 0.2 0.2 {}
T {VDD} 4 -48 0 0 0.2 0.2 {}
T {VSS} 4 34 0 0 0.2 0.2 {}
