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
B 4 -130 -180 130 180 {}
T {@symname} -110 -205 0 0 0.3 0.3 {}
T {@name} -110 185 0 0 0.3 0.3 {}
B 5 -152.5 -162.5 -147.5 -157.5 {name=TOP dir=inout}
L 4 -150 -160 -130 -160 {}
T {TOP} -125 -166 0 0 0.2 0.2 {}
B 5 -152.5 -142.5 -147.5 -137.5 {name=T15 dir=inout}
L 4 -150 -140 -130 -140 {}
T {T15} -125 -146 0 0 0.2 0.2 {}
B 5 -152.5 -122.5 -147.5 -117.5 {name=T14 dir=inout}
L 4 -150 -120 -130 -120 {}
T {T14} -125 -126 0 0 0.2 0.2 {}
B 5 -152.5 -102.5 -147.5 -97.5 {name=T13 dir=inout}
L 4 -150 -100 -130 -100 {}
T {T13} -125 -106 0 0 0.2 0.2 {}
B 5 -152.5 -82.5 -147.5 -77.5 {name=T12 dir=inout}
L 4 -150 -80 -130 -80 {}
T {T12} -125 -86 0 0 0.2 0.2 {}
B 5 -152.5 -62.5 -147.5 -57.5 {name=T11 dir=inout}
L 4 -150 -60 -130 -60 {}
T {T11} -125 -66 0 0 0.2 0.2 {}
B 5 -152.5 -42.5 -147.5 -37.5 {name=T10 dir=inout}
L 4 -150 -40 -130 -40 {}
T {T10} -125 -46 0 0 0.2 0.2 {}
B 5 -152.5 -22.5 -147.5 -17.5 {name=T9 dir=inout}
L 4 -150 -20 -130 -20 {}
T {T9} -125 -26 0 0 0.2 0.2 {}
B 5 -152.5 -2.5 -147.5 2.5 {name=T8 dir=inout}
L 4 -150 0 -130 0 {}
T {T8} -125 -6 0 0 0.2 0.2 {}
B 5 -152.5 17.5 -147.5 22.5 {name=T7 dir=inout}
L 4 -150 20 -130 20 {}
T {T7} -125 14 0 0 0.2 0.2 {}
B 5 -152.5 37.5 -147.5 42.5 {name=T6 dir=inout}
L 4 -150 40 -130 40 {}
T {T6} -125 34 0 0 0.2 0.2 {}
B 5 -152.5 57.5 -147.5 62.5 {name=T5 dir=inout}
L 4 -150 60 -130 60 {}
T {T5} -125 54 0 0 0.2 0.2 {}
B 5 -152.5 77.5 -147.5 82.5 {name=T4 dir=inout}
L 4 -150 80 -130 80 {}
T {T4} -125 74 0 0 0.2 0.2 {}
B 5 -152.5 97.5 -147.5 102.5 {name=T3 dir=inout}
L 4 -150 100 -130 100 {}
T {T3} -125 94 0 0 0.2 0.2 {}
B 5 -152.5 117.5 -147.5 122.5 {name=T2 dir=inout}
L 4 -150 120 -130 120 {}
T {T2} -125 114 0 0 0.2 0.2 {}
B 5 -152.5 137.5 -147.5 142.5 {name=T1 dir=inout}
L 4 -150 140 -130 140 {}
T {T1} -125 134 0 0 0.2 0.2 {}
B 5 -152.5 157.5 -147.5 162.5 {name=VSSA dir=inout}
L 4 -150 160 -130 160 {}
T {VSSA} -125 154 0 0 0.2 0.2 {}
