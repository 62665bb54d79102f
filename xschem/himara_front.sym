v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 -60 60 60 60 {}
L 4 -60 -60 -60 60 {}
L 4 60 -60 60 60 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=VH dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=TAP dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=VBP dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=RST dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=EQ dir=in}
B 5 77.5 -42.5 82.5 -37.5 {name=PO_P dir=out}
B 5 77.5 -22.5 82.5 -17.5 {name=PO_N dir=out}
B 5 77.5 -2.5 82.5 2.5 {name=RSTB dir=out}
B 5 -22.5 -82.5 -17.5 -77.5 {name=VDDA dir=inout}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDDD dir=inout}
B 5 -22.5 77.5 -17.5 82.5 {name=VSSA dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSSD dir=inout}
L 4 -80 -40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 0 -60 0 {}
L 4 -80 20 -60 20 {}
L 4 -80 40 -60 40 {}
L 4 60 -40 80 -40 {}
L 4 60 -20 80 -20 {}
L 4 60 0 80 0 {}
L 4 -20 -80 -20 -60 {}
L 4 0 -80 0 -60 {}
L 4 -20 60 -20 80 {}
L 4 0 60 0 80 {}
T {VH} -55 -45 0 0 0.15 0.15 {}
T {TAP} -55 -25 0 0 0.15 0.15 {}
T {VBP} -55 -5 0 0 0.15 0.15 {}
T {RST} -55 15 0 0 0.15 0.15 {}
T {EQ} -55 35 0 0 0.15 0.15 {}
T {PO_P} 55 -45 0 1 0.15 0.15 {}
T {PO_N} 55 -25 0 1 0.15 0.15 {}
T {RSTB} 55 -5 0 1 0.15 0.15 {}
T {@symname} -40 -5 0 0 0.2 0.2 {}
T {@name} 65 -75 0 0 0.2 0.2 {}
