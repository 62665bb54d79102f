v {xschem version=3.4.8RC file_version=1.3
}
G {}
K {}
V {}
S {}
E {}
T {himara_ladder: 16 segments of rppd, each one 4/1.62 um strip: about 122 ohm, 1.96 kohm in all.} -400 -1100 0 0 0.3 0.3 {}
T {122 ohm at 2 uA a unit: TOP and the taps, loaded by the 15 preamp inputs, relax from the CONNECT kick and are within 1 mV of their DC values at LAT (staircase tap_err_mv). A stiffer ladder costs current that the 2.6 mW limit does not leave.} -400 -1070 0 0 0.25 0.25 {}
T {1.96 kohm x 102.5 units of 2 uA (the middle of the trim range) = 0.40 V at tt, 27 C; taps k x 25 mV. Bottom and the resistors' substrate terminal on VSSA.} -400 -1045 0 0 0.25 0.25 {}
T {Strips of w = 4 um, so that one strip a segment matches about as the three 2 um strips did.} -400 -1020 0 0 0.25 0.25 {}
T {CW1..CW15: estimated wire load of each tap's line to its slice (about 20 um of Metal2, 2 fF), the kit's cparasitic.} -400 300 0 0 0.25 0.25 {}
C {iopin.sym} -400 -900 0 0 {name=p1 lab=TOP}
C {iopin.sym} -400 -860 0 0 {name=p2 lab=T15}
C {iopin.sym} -400 -820 0 0 {name=p3 lab=T14}
C {iopin.sym} -400 -780 0 0 {name=p4 lab=T13}
C {iopin.sym} -400 -740 0 0 {name=p5 lab=T12}
C {iopin.sym} -400 -700 0 0 {name=p6 lab=T11}
C {iopin.sym} -400 -660 0 0 {name=p7 lab=T10}
C {iopin.sym} -400 -620 0 0 {name=p8 lab=T9}
C {iopin.sym} -400 -580 0 0 {name=p9 lab=T8}
C {iopin.sym} -400 -540 0 0 {name=p10 lab=T7}
C {iopin.sym} -400 -500 0 0 {name=p11 lab=T6}
C {iopin.sym} -400 -460 0 0 {name=p12 lab=T5}
C {iopin.sym} -400 -420 0 0 {name=p13 lab=T4}
C {iopin.sym} -400 -380 0 0 {name=p14 lab=T3}
C {iopin.sym} -400 -340 0 0 {name=p15 lab=T2}
C {iopin.sym} -400 -300 0 0 {name=p16 lab=T1}
C {iopin.sym} -400 -260 0 0 {name=p17 lab=VSSA}
C {sg13g2_pr/rppd.sym} 0 -700 0 0 {name=R16
w=4e-6
l=1.62e-6
model=rppd
body=VSSA
spiceprefix=X
b=0
m=1}
N 0 -730 0 -760 {lab=TOP}
C {lab_pin.sym} 0 -760 0 1 {name=l18 sig_type=std_logic lab=TOP}
N 0 -670 0 -640 {lab=T15}
C {lab_pin.sym} 0 -640 0 1 {name=l19 sig_type=std_logic lab=T15}
C {sg13g2_pr/rppd.sym} 200 -700 0 0 {name=R15
w=4e-6
l=1.62e-6
model=rppd
body=VSSA
spiceprefix=X
b=0
m=1}
N 200 -730 200 -760 {lab=T15}
C {lab_pin.sym} 200 -760 0 1 {name=l20 sig_type=std_logic lab=T15}
N 200 -670 200 -640 {lab=T14}
C {lab_pin.sym} 200 -640 0 1 {name=l21 sig_type=std_logic lab=T14}
C {sg13g2_pr/rppd.sym} 400 -700 0 0 {name=R14
w=4e-6
l=1.62e-6
model=rppd
body=VSSA
spiceprefix=X
b=0
m=1}
N 400 -730 400 -760 {lab=T14}
C {lab_pin.sym} 400 -760 0 1 {name=l22 sig_type=std_logic lab=T14}
N 400 -670 400 -640 {lab=T13}
C {lab_pin.sym} 400 -640 0 1 {name=l23 sig_type=std_logic lab=T13}
C {sg13g2_pr/rppd.sym} 600 -700 0 0 {name=R13
w=4e-6
l=1.62e-6
model=rppd
body=VSSA
spiceprefix=X
b=0
m=1}
N 600 -730 600 -760 {lab=T13}
C {lab_pin.sym} 600 -760 0 1 {name=l24 sig_type=std_logic lab=T13}
N 600 -670 600 -640 {lab=T12}
C {lab_pin.sym} 600 -640 0 1 {name=l25 sig_type=std_logic lab=T12}
C {sg13g2_pr/rppd.sym} 800 -700 0 0 {name=R12
w=4e-6
l=1.62e-6
model=rppd
body=VSSA
spiceprefix=X
b=0
m=1}
N 800 -730 800 -760 {lab=T12}
C {lab_pin.sym} 800 -760 0 1 {name=l26 sig_type=std_logic lab=T12}
N 800 -670 800 -640 {lab=T11}
C {lab_pin.sym} 800 -640 0 1 {name=l27 sig_type=std_logic lab=T11}
C {sg13g2_pr/rppd.sym} 1000 -700 0 0 {name=R11
w=4e-6
l=1.62e-6
model=rppd
body=VSSA
spiceprefix=X
b=0
m=1}
N 1000 -730 1000 -760 {lab=T11}
C {lab_pin.sym} 1000 -760 0 1 {name=l28 sig_type=std_logic lab=T11}
N 1000 -670 1000 -640 {lab=T10}
C {lab_pin.sym} 1000 -640 0 1 {name=l29 sig_type=std_logic lab=T10}
C {sg13g2_pr/rppd.sym} 1200 -700 0 0 {name=R10
w=4e-6
l=1.62e-6
model=rppd
body=VSSA
spiceprefix=X
b=0
m=1}
N 1200 -730 1200 -760 {lab=T10}
C {lab_pin.sym} 1200 -760 0 1 {name=l30 sig_type=std_logic lab=T10}
N 1200 -670 1200 -640 {lab=T9}
C {lab_pin.sym} 1200 -640 0 1 {name=l31 sig_type=std_logic lab=T9}
C {sg13g2_pr/rppd.sym} 1400 -700 0 0 {name=R9
w=4e-6
l=1.62e-6
model=rppd
body=VSSA
spiceprefix=X
b=0
m=1}
N 1400 -730 1400 -760 {lab=T9}
C {lab_pin.sym} 1400 -760 0 1 {name=l32 sig_type=std_logic lab=T9}
N 1400 -670 1400 -640 {lab=T8}
C {lab_pin.sym} 1400 -640 0 1 {name=l33 sig_type=std_logic lab=T8}
C {sg13g2_pr/rppd.sym} 0 -400 0 0 {name=R8
w=4e-6
l=1.62e-6
model=rppd
body=VSSA
spiceprefix=X
b=0
m=1}
N 0 -430 0 -460 {lab=T8}
C {lab_pin.sym} 0 -460 0 1 {name=l34 sig_type=std_logic lab=T8}
N 0 -370 0 -340 {lab=T7}
C {lab_pin.sym} 0 -340 0 1 {name=l35 sig_type=std_logic lab=T7}
C {sg13g2_pr/rppd.sym} 200 -400 0 0 {name=R7
w=4e-6
l=1.62e-6
model=rppd
body=VSSA
spiceprefix=X
b=0
m=1}
N 200 -430 200 -460 {lab=T7}
C {lab_pin.sym} 200 -460 0 1 {name=l36 sig_type=std_logic lab=T7}
N 200 -370 200 -340 {lab=T6}
C {lab_pin.sym} 200 -340 0 1 {name=l37 sig_type=std_logic lab=T6}
C {sg13g2_pr/rppd.sym} 400 -400 0 0 {name=R6
w=4e-6
l=1.62e-6
model=rppd
body=VSSA
spiceprefix=X
b=0
m=1}
N 400 -430 400 -460 {lab=T6}
C {lab_pin.sym} 400 -460 0 1 {name=l38 sig_type=std_logic lab=T6}
N 400 -370 400 -340 {lab=T5}
C {lab_pin.sym} 400 -340 0 1 {name=l39 sig_type=std_logic lab=T5}
C {sg13g2_pr/rppd.sym} 600 -400 0 0 {name=R5
w=4e-6
l=1.62e-6
model=rppd
body=VSSA
spiceprefix=X
b=0
m=1}
N 600 -430 600 -460 {lab=T5}
C {lab_pin.sym} 600 -460 0 1 {name=l40 sig_type=std_logic lab=T5}
N 600 -370 600 -340 {lab=T4}
C {lab_pin.sym} 600 -340 0 1 {name=l41 sig_type=std_logic lab=T4}
C {sg13g2_pr/rppd.sym} 800 -400 0 0 {name=R4
w=4e-6
l=1.62e-6
model=rppd
body=VSSA
spiceprefix=X
b=0
m=1}
N 800 -430 800 -460 {lab=T4}
C {lab_pin.sym} 800 -460 0 1 {name=l42 sig_type=std_logic lab=T4}
N 800 -370 800 -340 {lab=T3}
C {lab_pin.sym} 800 -340 0 1 {name=l43 sig_type=std_logic lab=T3}
C {sg13g2_pr/rppd.sym} 1000 -400 0 0 {name=R3
w=4e-6
l=1.62e-6
model=rppd
body=VSSA
spiceprefix=X
b=0
m=1}
N 1000 -430 1000 -460 {lab=T3}
C {lab_pin.sym} 1000 -460 0 1 {name=l44 sig_type=std_logic lab=T3}
N 1000 -370 1000 -340 {lab=T2}
C {lab_pin.sym} 1000 -340 0 1 {name=l45 sig_type=std_logic lab=T2}
C {sg13g2_pr/rppd.sym} 1200 -400 0 0 {name=R2
w=4e-6
l=1.62e-6
model=rppd
body=VSSA
spiceprefix=X
b=0
m=1}
N 1200 -430 1200 -460 {lab=T2}
C {lab_pin.sym} 1200 -460 0 1 {name=l46 sig_type=std_logic lab=T2}
N 1200 -370 1200 -340 {lab=T1}
C {lab_pin.sym} 1200 -340 0 1 {name=l47 sig_type=std_logic lab=T1}
C {sg13g2_pr/rppd.sym} 1400 -400 0 0 {name=R1
w=4e-6
l=1.62e-6
model=rppd
body=VSSA
spiceprefix=X
b=0
m=1}
N 1400 -430 1400 -460 {lab=T1}
C {lab_pin.sym} 1400 -460 0 1 {name=l48 sig_type=std_logic lab=T1}
N 1400 -370 1400 -340 {lab=VSSA}
C {lab_pin.sym} 1400 -340 0 1 {name=l49 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 0 0 0 0 {name=CW1
model=cparasitic
C=2f
spiceprefix=X}
N 0 -30 0 -60 {lab=T1}
C {lab_pin.sym} 0 -60 0 1 {name=l50 sig_type=std_logic lab=T1}
N 0 30 0 60 {lab=VSSA}
C {lab_pin.sym} 0 60 0 1 {name=l51 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 200 0 0 0 {name=CW2
model=cparasitic
C=2f
spiceprefix=X}
N 200 -30 200 -60 {lab=T2}
C {lab_pin.sym} 200 -60 0 1 {name=l52 sig_type=std_logic lab=T2}
N 200 30 200 60 {lab=VSSA}
C {lab_pin.sym} 200 60 0 1 {name=l53 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 400 0 0 0 {name=CW3
model=cparasitic
C=2f
spiceprefix=X}
N 400 -30 400 -60 {lab=T3}
C {lab_pin.sym} 400 -60 0 1 {name=l54 sig_type=std_logic lab=T3}
N 400 30 400 60 {lab=VSSA}
C {lab_pin.sym} 400 60 0 1 {name=l55 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 600 0 0 0 {name=CW4
model=cparasitic
C=2f
spiceprefix=X}
N 600 -30 600 -60 {lab=T4}
C {lab_pin.sym} 600 -60 0 1 {name=l56 sig_type=std_logic lab=T4}
N 600 30 600 60 {lab=VSSA}
C {lab_pin.sym} 600 60 0 1 {name=l57 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 800 0 0 0 {name=CW5
model=cparasitic
C=2f
spiceprefix=X}
N 800 -30 800 -60 {lab=T5}
C {lab_pin.sym} 800 -60 0 1 {name=l58 sig_type=std_logic lab=T5}
N 800 30 800 60 {lab=VSSA}
C {lab_pin.sym} 800 60 0 1 {name=l59 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 1000 0 0 0 {name=CW6
model=cparasitic
C=2f
spiceprefix=X}
N 1000 -30 1000 -60 {lab=T6}
C {lab_pin.sym} 1000 -60 0 1 {name=l60 sig_type=std_logic lab=T6}
N 1000 30 1000 60 {lab=VSSA}
C {lab_pin.sym} 1000 60 0 1 {name=l61 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 1200 0 0 0 {name=CW7
model=cparasitic
C=2f
spiceprefix=X}
N 1200 -30 1200 -60 {lab=T7}
C {lab_pin.sym} 1200 -60 0 1 {name=l62 sig_type=std_logic lab=T7}
N 1200 30 1200 60 {lab=VSSA}
C {lab_pin.sym} 1200 60 0 1 {name=l63 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 1400 0 0 0 {name=CW8
model=cparasitic
C=2f
spiceprefix=X}
N 1400 -30 1400 -60 {lab=T8}
C {lab_pin.sym} 1400 -60 0 1 {name=l64 sig_type=std_logic lab=T8}
N 1400 30 1400 60 {lab=VSSA}
C {lab_pin.sym} 1400 60 0 1 {name=l65 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 0 200 0 0 {name=CW9
model=cparasitic
C=2f
spiceprefix=X}
N 0 170 0 140 {lab=T9}
C {lab_pin.sym} 0 140 0 1 {name=l66 sig_type=std_logic lab=T9}
N 0 230 0 260 {lab=VSSA}
C {lab_pin.sym} 0 260 0 1 {name=l67 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 200 200 0 0 {name=CW10
model=cparasitic
C=2f
spiceprefix=X}
N 200 170 200 140 {lab=T10}
C {lab_pin.sym} 200 140 0 1 {name=l68 sig_type=std_logic lab=T10}
N 200 230 200 260 {lab=VSSA}
C {lab_pin.sym} 200 260 0 1 {name=l69 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 400 200 0 0 {name=CW11
model=cparasitic
C=2f
spiceprefix=X}
N 400 170 400 140 {lab=T11}
C {lab_pin.sym} 400 140 0 1 {name=l70 sig_type=std_logic lab=T11}
N 400 230 400 260 {lab=VSSA}
C {lab_pin.sym} 400 260 0 1 {name=l71 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 600 200 0 0 {name=CW12
model=cparasitic
C=2f
spiceprefix=X}
N 600 170 600 140 {lab=T12}
C {lab_pin.sym} 600 140 0 1 {name=l72 sig_type=std_logic lab=T12}
N 600 230 600 260 {lab=VSSA}
C {lab_pin.sym} 600 260 0 1 {name=l73 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 800 200 0 0 {name=CW13
model=cparasitic
C=2f
spiceprefix=X}
N 800 170 800 140 {lab=T13}
C {lab_pin.sym} 800 140 0 1 {name=l74 sig_type=std_logic lab=T13}
N 800 230 800 260 {lab=VSSA}
C {lab_pin.sym} 800 260 0 1 {name=l75 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 1000 200 0 0 {name=CW14
model=cparasitic
C=2f
spiceprefix=X}
N 1000 170 1000 140 {lab=T14}
C {lab_pin.sym} 1000 140 0 1 {name=l76 sig_type=std_logic lab=T14}
N 1000 230 1000 260 {lab=VSSA}
C {lab_pin.sym} 1000 260 0 1 {name=l77 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 1200 200 0 0 {name=CW15
model=cparasitic
C=2f
spiceprefix=X}
N 1200 170 1200 140 {lab=T15}
C {lab_pin.sym} 1200 140 0 1 {name=l78 sig_type=std_logic lab=T15}
N 1200 230 1200 260 {lab=VSSA}
C {lab_pin.sym} 1200 260 0 1 {name=l79 sig_type=std_logic lab=VSSA}
