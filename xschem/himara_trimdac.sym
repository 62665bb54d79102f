v {xschem version=3.4.8RC file_version=1.3
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -130 -90 130 90 {}
T {@symname} -110 -115 0 0 0.3 0.3 {}
T {@name} -110 95 0 0 0.3 0.3 {}
B 5 -152.5 -72.5 -147.5 -67.5 {name=VDDA dir=inout}
L 4 -150 -70 -130 -70 {}
T {VDDA} -125 -76 0 0 0.2 0.2 {}
B 5 -152.5 -52.5 -147.5 -47.5 {name=VSSA dir=inout}
L 4 -150 -50 -130 -50 {}
T {VSSA} -125 -56 0 0 0.2 0.2 {}
B 5 -152.5 -32.5 -147.5 -27.5 {name=IREF dir=inout}
L 4 -150 -30 -130 -30 {}
T {IREF} -125 -36 0 0 0.2 0.2 {}
B 5 -152.5 -12.5 -147.5 -7.5 {name=TRIM4 dir=in}
L 4 -150 -10 -130 -10 {}
T {TRIM4} -125 -16 0 0 0.2 0.2 {}
B 5 -152.5 7.5 -147.5 12.5 {name=TRIM3 dir=in}
L 4 -150 10 -130 10 {}
T {TRIM3} -125 4 0 0 0.2 0.2 {}
B 5 -152.5 27.5 -147.5 32.5 {name=TRIM2 dir=in}
L 4 -150 30 -130 30 {}
T {TRIM2} -125 24 0 0 0.2 0.2 {}
B 5 -152.5 47.5 -147.5 52.5 {name=TRIM1 dir=in}
L 4 -150 50 -130 50 {}
T {TRIM1} -125 44 0 0 0.2 0.2 {}
B 5 -152.5 67.5 -147.5 72.5 {name=TRIM0 dir=in}
L 4 -150 70 -130 70 {}
T {TRIM0} -125 64 0 0 0.2 0.2 {}
B 5 147.5 -72.5 152.5 -67.5 {name=TOP dir=out}
L 4 130 -70 150 -70 {}
T {TOP} 125 -76 0 1 0.2 0.2 {}
B 5 147.5 -52.5 152.5 -47.5 {name=VBP dir=out}
L 4 130 -50 150 -50 {}
T {VBP} 125 -56 0 1 0.2 0.2 {}
