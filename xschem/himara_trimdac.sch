v {xschem version=3.4.8RC file_version=1.3
}
G {}
K {}
V {}
S {}
E {}
T {himara_trimdac: 5-bit full-scale trim. Unit u = one 4/16 um PMOS at 2 uA, its own device, so that each unit draws its own mismatch.} -900 -1250 0 0 0.25 0.25 {}
T {FS(c) = (87 + c) u x R_ladder; middle 102.5 u; step 1/102.5 = 0.976 %; span +-15.5/102.5 = +-15.12 %.} -900 -1222 0 0 0.25 0.25 {}
T {The 15 to 16 carry differs by 31 units' mismatch: sigma of a unit about 0.16 %, so that carry's sigma is 0.9 % of a step against 2.4 % of room.} -900 -1194 0 0 0.25 0.25 {}
T {IREF feeds a small diode; its copies set NB and NBC, and the array's own diode (10 units) carries 20 uA from a cascoded NMOS sink: twice IREF's gm on the array's gate} -900 -1166 0 0 0.25 0.25 {}
T {node G (about 90 pF at slow), so the bias settles within about 6 us of power-up. No bias node feeds back on its own source, so each has one state.} -900 -1138 0 0 0.25 0.25 {}
T {All PMOS bodies on VDDA, NMOS bodies on VSSA.} -900 -1110 0 0 0.25 0.25 {}
C {iopin.sym} -900 -900 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -900 -860 0 0 {name=p2 lab=VSSA}
C {iopin.sym} -900 -820 0 0 {name=p3 lab=IREF}
C {ipin.sym} -900 -780 0 0 {name=p4 lab=TRIM4}
C {ipin.sym} -900 -740 0 0 {name=p5 lab=TRIM3}
C {ipin.sym} -900 -700 0 0 {name=p6 lab=TRIM2}
C {ipin.sym} -900 -660 0 0 {name=p7 lab=TRIM1}
C {ipin.sym} -900 -620 0 0 {name=p8 lab=TRIM0}
C {opin.sym} -900 -580 0 0 {name=p9 lab=TOP}
C {opin.sym} -900 -540 0 0 {name=p10 lab=VBP}
T {IREF diode: 5 x 4/4 um, 2 uA each; moderate inversion keeps IREF at 0.47 to 0.83 V} -640 -725 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 -650 0 0 {name=MRP
l=4u
w=4u
ng=1
m=5
model=sg13_lv_pmos
spiceprefix=X}
N -620 -650 -650 -650 {lab=IREF}
C {lab_pin.sym} -650 -650 0 0 {name=l1 sig_type=std_logic lab=IREF}
N -580 -620 -580 -590 {lab=IREF}
C {lab_pin.sym} -580 -590 0 1 {name=l2 sig_type=std_logic lab=IREF}
N -580 -680 -580 -710 {lab=VDDA}
C {lab_pin.sym} -580 -710 0 1 {name=l3 sig_type=std_logic lab=VDDA}
N -580 -650 -540 -650 {lab=VDDA}
C {lab_pin.sym} -540 -650 0 1 {name=l4 sig_type=std_logic lab=VDDA}
T {copies: 2 uA each into NB and NBC} -340 -725 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -650 0 0 {name=MBP
l=4u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N -320 -650 -350 -650 {lab=IREF}
C {lab_pin.sym} -350 -650 0 0 {name=l5 sig_type=std_logic lab=IREF}
N -280 -620 -280 -590 {lab=XB}
C {lab_pin.sym} -280 -590 0 1 {name=l6 sig_type=std_logic lab=XB}
N -280 -680 -280 -710 {lab=VDDA}
C {lab_pin.sym} -280 -710 0 1 {name=l7 sig_type=std_logic lab=VDDA}
N -280 -650 -240 -650 {lab=VDDA}
C {lab_pin.sym} -240 -650 0 1 {name=l8 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -650 0 0 {name=MBC
l=4u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N -120 -650 -150 -650 {lab=IREF}
C {lab_pin.sym} -150 -650 0 0 {name=l9 sig_type=std_logic lab=IREF}
N -80 -620 -80 -590 {lab=XC}
C {lab_pin.sym} -80 -590 0 1 {name=l10 sig_type=std_logic lab=XC}
N -80 -680 -80 -710 {lab=VDDA}
C {lab_pin.sym} -80 -710 0 1 {name=l11 sig_type=std_logic lab=VDDA}
N -80 -650 -40 -650 {lab=VDDA}
C {lab_pin.sym} -40 -650 0 1 {name=l12 sig_type=std_logic lab=VDDA}
T {gates on IREF hold the copies' VSD at VSG(MRP) - VSG(cascode), independent of VDDA} -340 -425 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -470 0 0 {name=MBPC
l=0.5u
w=8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N -320 -470 -350 -470 {lab=IREF}
C {lab_pin.sym} -350 -470 0 0 {name=l13 sig_type=std_logic lab=IREF}
N -280 -440 -280 -410 {lab=NB}
C {lab_pin.sym} -280 -410 0 1 {name=l14 sig_type=std_logic lab=NB}
N -280 -500 -280 -530 {lab=XB}
C {lab_pin.sym} -280 -530 0 1 {name=l15 sig_type=std_logic lab=XB}
N -280 -470 -240 -470 {lab=VDDA}
C {lab_pin.sym} -240 -470 0 1 {name=l16 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -470 0 0 {name=MBCC
l=0.5u
w=8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N -120 -470 -150 -470 {lab=IREF}
C {lab_pin.sym} -150 -470 0 0 {name=l17 sig_type=std_logic lab=IREF}
N -80 -440 -80 -410 {lab=NBC}
C {lab_pin.sym} -80 -410 0 1 {name=l18 sig_type=std_logic lab=NBC}
N -80 -500 -80 -530 {lab=XC}
C {lab_pin.sym} -80 -530 0 1 {name=l19 sig_type=std_logic lab=XC}
N -80 -470 -40 -470 {lab=VDDA}
C {lab_pin.sym} -40 -470 0 1 {name=l20 sig_type=std_logic lab=VDDA}
T {NMOS unit 1/4 um at 1 uA, about 0.1 V of VDS saturation} -640 -225 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 -150 0 0 {name=MN1
l=4u
w=1u
ng=1
m=2
model=sg13_lv_nmos
spiceprefix=X}
N -620 -150 -650 -150 {lab=NB}
C {lab_pin.sym} -650 -150 0 0 {name=l21 sig_type=std_logic lab=NB}
N -580 -120 -580 -90 {lab=VSSA}
C {lab_pin.sym} -580 -90 0 1 {name=l22 sig_type=std_logic lab=VSSA}
N -580 -180 -580 -210 {lab=D1}
C {lab_pin.sym} -580 -210 0 1 {name=l23 sig_type=std_logic lab=D1}
N -580 -150 -540 -150 {lab=VSSA}
C {lab_pin.sym} -540 -150 0 1 {name=l24 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 -330 0 0 {name=MN1C
l=1u
w=2u
ng=1
m=2
model=sg13_lv_nmos
spiceprefix=X}
N -620 -330 -650 -330 {lab=NBC}
C {lab_pin.sym} -650 -330 0 0 {name=l25 sig_type=std_logic lab=NBC}
N -580 -300 -580 -270 {lab=D1}
C {lab_pin.sym} -580 -270 0 1 {name=l26 sig_type=std_logic lab=D1}
N -580 -360 -580 -390 {lab=NB}
C {lab_pin.sym} -580 -390 0 1 {name=l27 sig_type=std_logic lab=NB}
N -580 -330 -540 -330 {lab=VSSA}
C {lab_pin.sym} -540 -330 0 1 {name=l28 sig_type=std_logic lab=VSSA}
T {cascode bias: VDS of the NMOS units near 0.19 V} -340 -225 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -150 0 0 {name=MNCB
l=4u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N -120 -150 -150 -150 {lab=NBC}
C {lab_pin.sym} -150 -150 0 0 {name=l29 sig_type=std_logic lab=NBC}
N -80 -120 -80 -90 {lab=VSSA}
C {lab_pin.sym} -80 -90 0 1 {name=l30 sig_type=std_logic lab=VSSA}
N -80 -180 -80 -210 {lab=NBC}
C {lab_pin.sym} -80 -210 0 1 {name=l31 sig_type=std_logic lab=NBC}
N -80 -150 -40 -150 {lab=VSSA}
C {lab_pin.sym} -40 -150 0 1 {name=l32 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -150 0 0 {name=MNK
l=4u
w=1u
ng=1
m=20
model=sg13_lv_nmos
spiceprefix=X}
N 180 -150 150 -150 {lab=NB}
C {lab_pin.sym} 150 -150 0 0 {name=l33 sig_type=std_logic lab=NB}
N 220 -120 220 -90 {lab=VSSA}
C {lab_pin.sym} 220 -90 0 1 {name=l34 sig_type=std_logic lab=VSSA}
N 220 -180 220 -210 {lab=DK}
C {lab_pin.sym} 220 -210 0 1 {name=l35 sig_type=std_logic lab=DK}
N 220 -150 260 -150 {lab=VSSA}
C {lab_pin.sym} 260 -150 0 1 {name=l36 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -330 0 0 {name=MNKC
l=1u
w=2u
ng=1
m=20
model=sg13_lv_nmos
spiceprefix=X}
N 180 -330 150 -330 {lab=NBC}
C {lab_pin.sym} 150 -330 0 0 {name=l37 sig_type=std_logic lab=NBC}
N 220 -300 220 -270 {lab=DK}
C {lab_pin.sym} 220 -270 0 1 {name=l38 sig_type=std_logic lab=DK}
N 220 -360 220 -390 {lab=G}
C {lab_pin.sym} 220 -390 0 1 {name=l39 sig_type=std_logic lab=G}
N 220 -330 260 -330 {lab=VSSA}
C {lab_pin.sym} 260 -330 0 1 {name=l40 sig_type=std_logic lab=VSSA}
T {20 uA out of the array diode; the low-voltage cascode fits above G = 0.33 V at slow} 100 -425 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -150 0 0 {name=MN3
l=4u
w=1u
ng=1
m=10
model=sg13_lv_nmos
spiceprefix=X}
N 480 -150 450 -150 {lab=NB}
C {lab_pin.sym} 450 -150 0 0 {name=l41 sig_type=std_logic lab=NB}
N 520 -120 520 -90 {lab=VSSA}
C {lab_pin.sym} 520 -90 0 1 {name=l42 sig_type=std_logic lab=VSSA}
N 520 -180 520 -210 {lab=D3}
C {lab_pin.sym} 520 -210 0 1 {name=l43 sig_type=std_logic lab=D3}
N 520 -150 560 -150 {lab=VSSA}
C {lab_pin.sym} 560 -150 0 1 {name=l44 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -330 0 0 {name=MN3C
l=1u
w=2u
ng=1
m=10
model=sg13_lv_nmos
spiceprefix=X}
N 480 -330 450 -330 {lab=NBC}
C {lab_pin.sym} 450 -330 0 0 {name=l45 sig_type=std_logic lab=NBC}
N 520 -300 520 -270 {lab=D3}
C {lab_pin.sym} 520 -270 0 1 {name=l46 sig_type=std_logic lab=D3}
N 520 -360 520 -390 {lab=VBP}
C {lab_pin.sym} 520 -390 0 1 {name=l47 sig_type=std_logic lab=VBP}
N 520 -330 560 -330 {lab=VSSA}
C {lab_pin.sym} 560 -330 0 1 {name=l48 sig_type=std_logic lab=VSSA}
T {10 uA into MPB, so the tails carry 72 to 76 uA} 400 -425 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -150 0 0 {name=MN2
l=4u
w=1u
ng=1
m=2
model=sg13_lv_nmos
spiceprefix=X}
N 780 -150 750 -150 {lab=NB}
C {lab_pin.sym} 750 -150 0 0 {name=l49 sig_type=std_logic lab=NB}
N 820 -120 820 -90 {lab=VSSA}
C {lab_pin.sym} 820 -90 0 1 {name=l50 sig_type=std_logic lab=VSSA}
N 820 -180 820 -210 {lab=VC}
C {lab_pin.sym} 820 -210 0 1 {name=l51 sig_type=std_logic lab=VC}
N 820 -150 860 -150 {lab=VSSA}
C {lab_pin.sym} 860 -150 0 1 {name=l52 sig_type=std_logic lab=VSSA}
T {2 uA into MB} 740 -225 0 0 0.2 0.2 {}
T {tail bias diode: 10/0.5 um in 2 fingers of 5 um, 10 uA; a tail of 80/0.5 um in 16 such fingers carries 72 to 76 uA} -640 125 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 200 0 0 {name=MPB
l=0.5u
w=10u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
N -620 200 -650 200 {lab=VBP}
C {lab_pin.sym} -650 200 0 0 {name=l53 sig_type=std_logic lab=VBP}
N -580 230 -580 260 {lab=VBP}
C {lab_pin.sym} -580 260 0 1 {name=l54 sig_type=std_logic lab=VBP}
N -580 170 -580 140 {lab=VDDA}
C {lab_pin.sym} -580 140 0 1 {name=l55 sig_type=std_logic lab=VDDA}
N -580 200 -540 200 {lab=VDDA}
C {lab_pin.sym} -540 200 0 1 {name=l56 sig_type=std_logic lab=VDDA}
T {cascode gate diode 1/8 um at 2 uA: VC = VDDA - VSG(MB) leaves the units 0.30 V of VSD and the cascodes 0.30 V at slow, code 31} -200 125 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 200 0 0 {name=MB
l=8u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N -120 200 -150 200 {lab=VC}
C {lab_pin.sym} -150 200 0 0 {name=l57 sig_type=std_logic lab=VC}
N -80 230 -80 260 {lab=VC}
C {lab_pin.sym} -80 260 0 1 {name=l58 sig_type=std_logic lab=VC}
N -80 170 -80 140 {lab=VDDA}
C {lab_pin.sym} -80 140 0 1 {name=l59 sig_type=std_logic lab=VDDA}
N -80 200 -40 200 {lab=VDDA}
C {lab_pin.sym} -40 200 0 1 {name=l60 sig_type=std_logic lab=VDDA}
T {array diode: 10 units at 2 uA; its switch and cascode as in every branch} 260 -725 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -650 0 0 {name=MA[9:0]
l=16u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 280 -650 250 -650 {lab=G}
C {lab_pin.sym} 250 -650 0 0 {name=l61 sig_type=std_logic lab=G}
N 320 -620 320 -590 {lab=XR}
C {lab_pin.sym} 320 -590 0 1 {name=l62 sig_type=std_logic lab=XR}
N 320 -680 320 -710 {lab=VDDA}
C {lab_pin.sym} 320 -710 0 1 {name=l63 sig_type=std_logic lab=VDDA}
N 320 -650 360 -650 {lab=VDDA}
C {lab_pin.sym} 360 -650 0 1 {name=l64 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -470 0 0 {name=MSR
l=0.13u
w=2u
ng=1
m=10
model=sg13_lv_pmos
spiceprefix=X}
N 280 -470 250 -470 {lab=VSSA}
C {lab_pin.sym} 250 -470 0 0 {name=l65 sig_type=std_logic lab=VSSA}
N 320 -440 320 -410 {lab=YR}
C {lab_pin.sym} 320 -410 0 1 {name=l66 sig_type=std_logic lab=YR}
N 320 -500 320 -530 {lab=XR}
C {lab_pin.sym} 320 -530 0 1 {name=l67 sig_type=std_logic lab=XR}
N 320 -470 360 -470 {lab=VDDA}
C {lab_pin.sym} 360 -470 0 1 {name=l68 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -290 0 0 {name=MRC
l=0.5u
w=0.8u
ng=2
m=10
model=sg13_lv_pmos
spiceprefix=X}
N 280 -290 250 -290 {lab=VC}
C {lab_pin.sym} 250 -290 0 0 {name=l69 sig_type=std_logic lab=VC}
N 320 -260 320 -230 {lab=G}
C {lab_pin.sym} 320 -230 0 1 {name=l70 sig_type=std_logic lab=G}
N 320 -320 320 -350 {lab=YR}
C {lab_pin.sym} 320 -350 0 1 {name=l71 sig_type=std_logic lab=YR}
N 320 -290 360 -290 {lab=VDDA}
C {lab_pin.sym} 360 -290 0 1 {name=l72 sig_type=std_logic lab=VDDA}
T {fixed branch: 87 units, always to TOP} 560 -725 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -650 0 0 {name=MF[86:0]
l=16u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 580 -650 550 -650 {lab=G}
C {lab_pin.sym} 550 -650 0 0 {name=l73 sig_type=std_logic lab=G}
N 620 -620 620 -590 {lab=XF}
C {lab_pin.sym} 620 -590 0 1 {name=l74 sig_type=std_logic lab=XF}
N 620 -680 620 -710 {lab=VDDA}
C {lab_pin.sym} 620 -710 0 1 {name=l75 sig_type=std_logic lab=VDDA}
N 620 -650 660 -650 {lab=VDDA}
C {lab_pin.sym} 660 -650 0 1 {name=l76 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -470 0 0 {name=MSF
l=0.13u
w=2u
ng=1
m=87
model=sg13_lv_pmos
spiceprefix=X}
N 580 -470 550 -470 {lab=VSSA}
C {lab_pin.sym} 550 -470 0 0 {name=l77 sig_type=std_logic lab=VSSA}
N 620 -440 620 -410 {lab=YF}
C {lab_pin.sym} 620 -410 0 1 {name=l78 sig_type=std_logic lab=YF}
N 620 -500 620 -530 {lab=XF}
C {lab_pin.sym} 620 -530 0 1 {name=l79 sig_type=std_logic lab=XF}
N 620 -470 660 -470 {lab=VDDA}
C {lab_pin.sym} 660 -470 0 1 {name=l80 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -290 0 0 {name=MCF
l=0.5u
w=0.8u
ng=2
m=87
model=sg13_lv_pmos
spiceprefix=X}
N 580 -290 550 -290 {lab=VC}
C {lab_pin.sym} 550 -290 0 0 {name=l81 sig_type=std_logic lab=VC}
N 620 -260 620 -230 {lab=TOP}
C {lab_pin.sym} 620 -230 0 1 {name=l82 sig_type=std_logic lab=TOP}
N 620 -320 620 -350 {lab=YF}
C {lab_pin.sym} 620 -350 0 1 {name=l83 sig_type=std_logic lab=YF}
N 620 -290 660 -290 {lab=VDDA}
C {lab_pin.sym} 660 -290 0 1 {name=l84 sig_type=std_logic lab=VDDA}
T {cascodes 0.8/0.5 um a unit: their drains load TOP, whose time constant sets the taps' error at LAT; L = 0.5 um keeps the span at slow} 560 -200 0 0 0.2 0.2 {}
T {bit 0: 1 unit, switches to TOP or to the dump (VSSA)} 960 -725 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -650 0 0 {name=MU0
l=16u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 980 -650 950 -650 {lab=G}
C {lab_pin.sym} 950 -650 0 0 {name=l85 sig_type=std_logic lab=G}
N 1020 -620 1020 -590 {lab=X0}
C {lab_pin.sym} 1020 -590 0 1 {name=l86 sig_type=std_logic lab=X0}
N 1020 -680 1020 -710 {lab=VDDA}
C {lab_pin.sym} 1020 -710 0 1 {name=l87 sig_type=std_logic lab=VDDA}
N 1020 -650 1060 -650 {lab=VDDA}
C {lab_pin.sym} 1060 -650 0 1 {name=l88 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -470 0 0 {name=MST0
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 980 -470 950 -470 {lab=GT0}
C {lab_pin.sym} 950 -470 0 0 {name=l89 sig_type=std_logic lab=GT0}
N 1020 -440 1020 -410 {lab=YT0}
C {lab_pin.sym} 1020 -410 0 1 {name=l90 sig_type=std_logic lab=YT0}
N 1020 -500 1020 -530 {lab=X0}
C {lab_pin.sym} 1020 -530 0 1 {name=l91 sig_type=std_logic lab=X0}
N 1020 -470 1060 -470 {lab=VDDA}
C {lab_pin.sym} 1060 -470 0 1 {name=l92 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 -470 0 0 {name=MSD0
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 1240 -470 1210 -470 {lab=GD0}
C {lab_pin.sym} 1210 -470 0 0 {name=l93 sig_type=std_logic lab=GD0}
N 1280 -440 1280 -410 {lab=YD0}
C {lab_pin.sym} 1280 -410 0 1 {name=l94 sig_type=std_logic lab=YD0}
N 1280 -500 1280 -530 {lab=X0}
C {lab_pin.sym} 1280 -530 0 1 {name=l95 sig_type=std_logic lab=X0}
N 1280 -470 1320 -470 {lab=VDDA}
C {lab_pin.sym} 1320 -470 0 1 {name=l96 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -290 0 0 {name=MT0
l=0.5u
w=0.8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 980 -290 950 -290 {lab=VC}
C {lab_pin.sym} 950 -290 0 0 {name=l97 sig_type=std_logic lab=VC}
N 1020 -260 1020 -230 {lab=TOP}
C {lab_pin.sym} 1020 -230 0 1 {name=l98 sig_type=std_logic lab=TOP}
N 1020 -320 1020 -350 {lab=YT0}
C {lab_pin.sym} 1020 -350 0 1 {name=l99 sig_type=std_logic lab=YT0}
N 1020 -290 1060 -290 {lab=VDDA}
C {lab_pin.sym} 1060 -290 0 1 {name=l100 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 -290 0 0 {name=MD0
l=0.5u
w=0.8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 1240 -290 1210 -290 {lab=VC}
C {lab_pin.sym} 1210 -290 0 0 {name=l101 sig_type=std_logic lab=VC}
N 1280 -260 1280 -230 {lab=VSSA}
C {lab_pin.sym} 1280 -230 0 1 {name=l102 sig_type=std_logic lab=VSSA}
N 1280 -320 1280 -350 {lab=YD0}
C {lab_pin.sym} 1280 -350 0 1 {name=l103 sig_type=std_logic lab=YD0}
N 1280 -290 1320 -290 {lab=VDDA}
C {lab_pin.sym} 1320 -290 0 1 {name=l104 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -50 0 0 {name=MI0P
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 980 -50 950 -50 {lab=TRIM0}
C {lab_pin.sym} 950 -50 0 0 {name=l105 sig_type=std_logic lab=TRIM0}
N 1020 -20 1020 10 {lab=N0}
C {lab_pin.sym} 1020 10 0 1 {name=l106 sig_type=std_logic lab=N0}
N 1020 -80 1020 -110 {lab=VDDA}
C {lab_pin.sym} 1020 -110 0 1 {name=l107 sig_type=std_logic lab=VDDA}
N 1020 -50 1060 -50 {lab=VDDA}
C {lab_pin.sym} 1060 -50 0 1 {name=l108 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 100 0 0 {name=MI0N
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 980 100 950 100 {lab=TRIM0}
C {lab_pin.sym} 950 100 0 0 {name=l109 sig_type=std_logic lab=TRIM0}
N 1020 130 1020 160 {lab=VSSA}
C {lab_pin.sym} 1020 160 0 1 {name=l110 sig_type=std_logic lab=VSSA}
N 1020 70 1020 40 {lab=N0}
C {lab_pin.sym} 1020 40 0 1 {name=l111 sig_type=std_logic lab=N0}
N 1020 100 1060 100 {lab=VSSA}
C {lab_pin.sym} 1060 100 0 1 {name=l112 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 -50 0 0 {name=MB0P
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 1240 -50 1210 -50 {lab=N0}
C {lab_pin.sym} 1210 -50 0 0 {name=l113 sig_type=std_logic lab=N0}
N 1280 -20 1280 10 {lab=P0}
C {lab_pin.sym} 1280 10 0 1 {name=l114 sig_type=std_logic lab=P0}
N 1280 -80 1280 -110 {lab=VDDA}
C {lab_pin.sym} 1280 -110 0 1 {name=l115 sig_type=std_logic lab=VDDA}
N 1280 -50 1320 -50 {lab=VDDA}
C {lab_pin.sym} 1320 -50 0 1 {name=l116 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 100 0 0 {name=MB0N
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 1240 100 1210 100 {lab=N0}
C {lab_pin.sym} 1210 100 0 0 {name=l117 sig_type=std_logic lab=N0}
N 1280 130 1280 160 {lab=VSSA}
C {lab_pin.sym} 1280 160 0 1 {name=l118 sig_type=std_logic lab=VSSA}
N 1280 70 1280 40 {lab=P0}
C {lab_pin.sym} 1280 40 0 1 {name=l119 sig_type=std_logic lab=P0}
N 1280 100 1320 100 {lab=VSSA}
C {lab_pin.sym} 1320 100 0 1 {name=l120 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 300 0 0 {name=MGT0P
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 980 300 950 300 {lab=P0}
C {lab_pin.sym} 950 300 0 0 {name=l121 sig_type=std_logic lab=P0}
N 1020 330 1020 360 {lab=GT0}
C {lab_pin.sym} 1020 360 0 1 {name=l122 sig_type=std_logic lab=GT0}
N 1020 270 1020 240 {lab=VDDA}
C {lab_pin.sym} 1020 240 0 1 {name=l123 sig_type=std_logic lab=VDDA}
N 1020 300 1060 300 {lab=VDDA}
C {lab_pin.sym} 1060 300 0 1 {name=l124 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 450 0 0 {name=MGT0N
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 980 450 950 450 {lab=P0}
C {lab_pin.sym} 950 450 0 0 {name=l125 sig_type=std_logic lab=P0}
N 1020 480 1020 510 {lab=VSSA}
C {lab_pin.sym} 1020 510 0 1 {name=l126 sig_type=std_logic lab=VSSA}
N 1020 420 1020 390 {lab=GT0}
C {lab_pin.sym} 1020 390 0 1 {name=l127 sig_type=std_logic lab=GT0}
N 1020 450 1060 450 {lab=VSSA}
C {lab_pin.sym} 1060 450 0 1 {name=l128 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 300 0 0 {name=MGD0P
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 1240 300 1210 300 {lab=N0}
C {lab_pin.sym} 1210 300 0 0 {name=l129 sig_type=std_logic lab=N0}
N 1280 330 1280 360 {lab=GD0}
C {lab_pin.sym} 1280 360 0 1 {name=l130 sig_type=std_logic lab=GD0}
N 1280 270 1280 240 {lab=VDDA}
C {lab_pin.sym} 1280 240 0 1 {name=l131 sig_type=std_logic lab=VDDA}
N 1280 300 1320 300 {lab=VDDA}
C {lab_pin.sym} 1320 300 0 1 {name=l132 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 450 0 0 {name=MGD0N
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 1240 450 1210 450 {lab=N0}
C {lab_pin.sym} 1210 450 0 0 {name=l133 sig_type=std_logic lab=N0}
N 1280 480 1280 510 {lab=VSSA}
C {lab_pin.sym} 1280 510 0 1 {name=l134 sig_type=std_logic lab=VSSA}
N 1280 420 1280 390 {lab=GD0}
C {lab_pin.sym} 1280 390 0 1 {name=l135 sig_type=std_logic lab=GD0}
N 1280 450 1320 450 {lab=VSSA}
C {lab_pin.sym} 1320 450 0 1 {name=l136 sig_type=std_logic lab=VSSA}
T {bit 1: 2 units, switches to TOP or to the dump (VSSA)} 1660 -725 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -650 0 0 {name=MU1[1:0]
l=16u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 1680 -650 1650 -650 {lab=G}
C {lab_pin.sym} 1650 -650 0 0 {name=l137 sig_type=std_logic lab=G}
N 1720 -620 1720 -590 {lab=X1}
C {lab_pin.sym} 1720 -590 0 1 {name=l138 sig_type=std_logic lab=X1}
N 1720 -680 1720 -710 {lab=VDDA}
C {lab_pin.sym} 1720 -710 0 1 {name=l139 sig_type=std_logic lab=VDDA}
N 1720 -650 1760 -650 {lab=VDDA}
C {lab_pin.sym} 1760 -650 0 1 {name=l140 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -470 0 0 {name=MST1
l=0.13u
w=2u
ng=1
m=2
model=sg13_lv_pmos
spiceprefix=X}
N 1680 -470 1650 -470 {lab=GT1}
C {lab_pin.sym} 1650 -470 0 0 {name=l141 sig_type=std_logic lab=GT1}
N 1720 -440 1720 -410 {lab=YT1}
C {lab_pin.sym} 1720 -410 0 1 {name=l142 sig_type=std_logic lab=YT1}
N 1720 -500 1720 -530 {lab=X1}
C {lab_pin.sym} 1720 -530 0 1 {name=l143 sig_type=std_logic lab=X1}
N 1720 -470 1760 -470 {lab=VDDA}
C {lab_pin.sym} 1760 -470 0 1 {name=l144 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1960 -470 0 0 {name=MSD1
l=0.13u
w=2u
ng=1
m=2
model=sg13_lv_pmos
spiceprefix=X}
N 1940 -470 1910 -470 {lab=GD1}
C {lab_pin.sym} 1910 -470 0 0 {name=l145 sig_type=std_logic lab=GD1}
N 1980 -440 1980 -410 {lab=YD1}
C {lab_pin.sym} 1980 -410 0 1 {name=l146 sig_type=std_logic lab=YD1}
N 1980 -500 1980 -530 {lab=X1}
C {lab_pin.sym} 1980 -530 0 1 {name=l147 sig_type=std_logic lab=X1}
N 1980 -470 2020 -470 {lab=VDDA}
C {lab_pin.sym} 2020 -470 0 1 {name=l148 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -290 0 0 {name=MT1
l=0.5u
w=0.8u
ng=2
m=2
model=sg13_lv_pmos
spiceprefix=X}
N 1680 -290 1650 -290 {lab=VC}
C {lab_pin.sym} 1650 -290 0 0 {name=l149 sig_type=std_logic lab=VC}
N 1720 -260 1720 -230 {lab=TOP}
C {lab_pin.sym} 1720 -230 0 1 {name=l150 sig_type=std_logic lab=TOP}
N 1720 -320 1720 -350 {lab=YT1}
C {lab_pin.sym} 1720 -350 0 1 {name=l151 sig_type=std_logic lab=YT1}
N 1720 -290 1760 -290 {lab=VDDA}
C {lab_pin.sym} 1760 -290 0 1 {name=l152 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1960 -290 0 0 {name=MD1
l=0.5u
w=0.8u
ng=2
m=2
model=sg13_lv_pmos
spiceprefix=X}
N 1940 -290 1910 -290 {lab=VC}
C {lab_pin.sym} 1910 -290 0 0 {name=l153 sig_type=std_logic lab=VC}
N 1980 -260 1980 -230 {lab=VSSA}
C {lab_pin.sym} 1980 -230 0 1 {name=l154 sig_type=std_logic lab=VSSA}
N 1980 -320 1980 -350 {lab=YD1}
C {lab_pin.sym} 1980 -350 0 1 {name=l155 sig_type=std_logic lab=YD1}
N 1980 -290 2020 -290 {lab=VDDA}
C {lab_pin.sym} 2020 -290 0 1 {name=l156 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -50 0 0 {name=MI1P
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 1680 -50 1650 -50 {lab=TRIM1}
C {lab_pin.sym} 1650 -50 0 0 {name=l157 sig_type=std_logic lab=TRIM1}
N 1720 -20 1720 10 {lab=N1}
C {lab_pin.sym} 1720 10 0 1 {name=l158 sig_type=std_logic lab=N1}
N 1720 -80 1720 -110 {lab=VDDA}
C {lab_pin.sym} 1720 -110 0 1 {name=l159 sig_type=std_logic lab=VDDA}
N 1720 -50 1760 -50 {lab=VDDA}
C {lab_pin.sym} 1760 -50 0 1 {name=l160 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 100 0 0 {name=MI1N
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 1680 100 1650 100 {lab=TRIM1}
C {lab_pin.sym} 1650 100 0 0 {name=l161 sig_type=std_logic lab=TRIM1}
N 1720 130 1720 160 {lab=VSSA}
C {lab_pin.sym} 1720 160 0 1 {name=l162 sig_type=std_logic lab=VSSA}
N 1720 70 1720 40 {lab=N1}
C {lab_pin.sym} 1720 40 0 1 {name=l163 sig_type=std_logic lab=N1}
N 1720 100 1760 100 {lab=VSSA}
C {lab_pin.sym} 1760 100 0 1 {name=l164 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1960 -50 0 0 {name=MB1P
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 1940 -50 1910 -50 {lab=N1}
C {lab_pin.sym} 1910 -50 0 0 {name=l165 sig_type=std_logic lab=N1}
N 1980 -20 1980 10 {lab=P1}
C {lab_pin.sym} 1980 10 0 1 {name=l166 sig_type=std_logic lab=P1}
N 1980 -80 1980 -110 {lab=VDDA}
C {lab_pin.sym} 1980 -110 0 1 {name=l167 sig_type=std_logic lab=VDDA}
N 1980 -50 2020 -50 {lab=VDDA}
C {lab_pin.sym} 2020 -50 0 1 {name=l168 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1960 100 0 0 {name=MB1N
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 1940 100 1910 100 {lab=N1}
C {lab_pin.sym} 1910 100 0 0 {name=l169 sig_type=std_logic lab=N1}
N 1980 130 1980 160 {lab=VSSA}
C {lab_pin.sym} 1980 160 0 1 {name=l170 sig_type=std_logic lab=VSSA}
N 1980 70 1980 40 {lab=P1}
C {lab_pin.sym} 1980 40 0 1 {name=l171 sig_type=std_logic lab=P1}
N 1980 100 2020 100 {lab=VSSA}
C {lab_pin.sym} 2020 100 0 1 {name=l172 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 300 0 0 {name=MGT1P
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 1680 300 1650 300 {lab=P1}
C {lab_pin.sym} 1650 300 0 0 {name=l173 sig_type=std_logic lab=P1}
N 1720 330 1720 360 {lab=GT1}
C {lab_pin.sym} 1720 360 0 1 {name=l174 sig_type=std_logic lab=GT1}
N 1720 270 1720 240 {lab=VDDA}
C {lab_pin.sym} 1720 240 0 1 {name=l175 sig_type=std_logic lab=VDDA}
N 1720 300 1760 300 {lab=VDDA}
C {lab_pin.sym} 1760 300 0 1 {name=l176 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 450 0 0 {name=MGT1N
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 1680 450 1650 450 {lab=P1}
C {lab_pin.sym} 1650 450 0 0 {name=l177 sig_type=std_logic lab=P1}
N 1720 480 1720 510 {lab=VSSA}
C {lab_pin.sym} 1720 510 0 1 {name=l178 sig_type=std_logic lab=VSSA}
N 1720 420 1720 390 {lab=GT1}
C {lab_pin.sym} 1720 390 0 1 {name=l179 sig_type=std_logic lab=GT1}
N 1720 450 1760 450 {lab=VSSA}
C {lab_pin.sym} 1760 450 0 1 {name=l180 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1960 300 0 0 {name=MGD1P
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 1940 300 1910 300 {lab=N1}
C {lab_pin.sym} 1910 300 0 0 {name=l181 sig_type=std_logic lab=N1}
N 1980 330 1980 360 {lab=GD1}
C {lab_pin.sym} 1980 360 0 1 {name=l182 sig_type=std_logic lab=GD1}
N 1980 270 1980 240 {lab=VDDA}
C {lab_pin.sym} 1980 240 0 1 {name=l183 sig_type=std_logic lab=VDDA}
N 1980 300 2020 300 {lab=VDDA}
C {lab_pin.sym} 2020 300 0 1 {name=l184 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1960 450 0 0 {name=MGD1N
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 1940 450 1910 450 {lab=N1}
C {lab_pin.sym} 1910 450 0 0 {name=l185 sig_type=std_logic lab=N1}
N 1980 480 1980 510 {lab=VSSA}
C {lab_pin.sym} 1980 510 0 1 {name=l186 sig_type=std_logic lab=VSSA}
N 1980 420 1980 390 {lab=GD1}
C {lab_pin.sym} 1980 390 0 1 {name=l187 sig_type=std_logic lab=GD1}
N 1980 450 2020 450 {lab=VSSA}
C {lab_pin.sym} 2020 450 0 1 {name=l188 sig_type=std_logic lab=VSSA}
T {bit 2: 4 units, switches to TOP or to the dump (VSSA)} 2360 -725 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -650 0 0 {name=MU2[3:0]
l=16u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 2380 -650 2350 -650 {lab=G}
C {lab_pin.sym} 2350 -650 0 0 {name=l189 sig_type=std_logic lab=G}
N 2420 -620 2420 -590 {lab=X2}
C {lab_pin.sym} 2420 -590 0 1 {name=l190 sig_type=std_logic lab=X2}
N 2420 -680 2420 -710 {lab=VDDA}
C {lab_pin.sym} 2420 -710 0 1 {name=l191 sig_type=std_logic lab=VDDA}
N 2420 -650 2460 -650 {lab=VDDA}
C {lab_pin.sym} 2460 -650 0 1 {name=l192 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -470 0 0 {name=MST2
l=0.13u
w=2u
ng=1
m=4
model=sg13_lv_pmos
spiceprefix=X}
N 2380 -470 2350 -470 {lab=GT2}
C {lab_pin.sym} 2350 -470 0 0 {name=l193 sig_type=std_logic lab=GT2}
N 2420 -440 2420 -410 {lab=YT2}
C {lab_pin.sym} 2420 -410 0 1 {name=l194 sig_type=std_logic lab=YT2}
N 2420 -500 2420 -530 {lab=X2}
C {lab_pin.sym} 2420 -530 0 1 {name=l195 sig_type=std_logic lab=X2}
N 2420 -470 2460 -470 {lab=VDDA}
C {lab_pin.sym} 2460 -470 0 1 {name=l196 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 2660 -470 0 0 {name=MSD2
l=0.13u
w=2u
ng=1
m=4
model=sg13_lv_pmos
spiceprefix=X}
N 2640 -470 2610 -470 {lab=GD2}
C {lab_pin.sym} 2610 -470 0 0 {name=l197 sig_type=std_logic lab=GD2}
N 2680 -440 2680 -410 {lab=YD2}
C {lab_pin.sym} 2680 -410 0 1 {name=l198 sig_type=std_logic lab=YD2}
N 2680 -500 2680 -530 {lab=X2}
C {lab_pin.sym} 2680 -530 0 1 {name=l199 sig_type=std_logic lab=X2}
N 2680 -470 2720 -470 {lab=VDDA}
C {lab_pin.sym} 2720 -470 0 1 {name=l200 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -290 0 0 {name=MT2
l=0.5u
w=0.8u
ng=2
m=4
model=sg13_lv_pmos
spiceprefix=X}
N 2380 -290 2350 -290 {lab=VC}
C {lab_pin.sym} 2350 -290 0 0 {name=l201 sig_type=std_logic lab=VC}
N 2420 -260 2420 -230 {lab=TOP}
C {lab_pin.sym} 2420 -230 0 1 {name=l202 sig_type=std_logic lab=TOP}
N 2420 -320 2420 -350 {lab=YT2}
C {lab_pin.sym} 2420 -350 0 1 {name=l203 sig_type=std_logic lab=YT2}
N 2420 -290 2460 -290 {lab=VDDA}
C {lab_pin.sym} 2460 -290 0 1 {name=l204 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 2660 -290 0 0 {name=MD2
l=0.5u
w=0.8u
ng=2
m=4
model=sg13_lv_pmos
spiceprefix=X}
N 2640 -290 2610 -290 {lab=VC}
C {lab_pin.sym} 2610 -290 0 0 {name=l205 sig_type=std_logic lab=VC}
N 2680 -260 2680 -230 {lab=VSSA}
C {lab_pin.sym} 2680 -230 0 1 {name=l206 sig_type=std_logic lab=VSSA}
N 2680 -320 2680 -350 {lab=YD2}
C {lab_pin.sym} 2680 -350 0 1 {name=l207 sig_type=std_logic lab=YD2}
N 2680 -290 2720 -290 {lab=VDDA}
C {lab_pin.sym} 2720 -290 0 1 {name=l208 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -50 0 0 {name=MI2P
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 2380 -50 2350 -50 {lab=TRIM2}
C {lab_pin.sym} 2350 -50 0 0 {name=l209 sig_type=std_logic lab=TRIM2}
N 2420 -20 2420 10 {lab=N2}
C {lab_pin.sym} 2420 10 0 1 {name=l210 sig_type=std_logic lab=N2}
N 2420 -80 2420 -110 {lab=VDDA}
C {lab_pin.sym} 2420 -110 0 1 {name=l211 sig_type=std_logic lab=VDDA}
N 2420 -50 2460 -50 {lab=VDDA}
C {lab_pin.sym} 2460 -50 0 1 {name=l212 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 100 0 0 {name=MI2N
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 2380 100 2350 100 {lab=TRIM2}
C {lab_pin.sym} 2350 100 0 0 {name=l213 sig_type=std_logic lab=TRIM2}
N 2420 130 2420 160 {lab=VSSA}
C {lab_pin.sym} 2420 160 0 1 {name=l214 sig_type=std_logic lab=VSSA}
N 2420 70 2420 40 {lab=N2}
C {lab_pin.sym} 2420 40 0 1 {name=l215 sig_type=std_logic lab=N2}
N 2420 100 2460 100 {lab=VSSA}
C {lab_pin.sym} 2460 100 0 1 {name=l216 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 2660 -50 0 0 {name=MB2P
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 2640 -50 2610 -50 {lab=N2}
C {lab_pin.sym} 2610 -50 0 0 {name=l217 sig_type=std_logic lab=N2}
N 2680 -20 2680 10 {lab=P2}
C {lab_pin.sym} 2680 10 0 1 {name=l218 sig_type=std_logic lab=P2}
N 2680 -80 2680 -110 {lab=VDDA}
C {lab_pin.sym} 2680 -110 0 1 {name=l219 sig_type=std_logic lab=VDDA}
N 2680 -50 2720 -50 {lab=VDDA}
C {lab_pin.sym} 2720 -50 0 1 {name=l220 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 2660 100 0 0 {name=MB2N
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 2640 100 2610 100 {lab=N2}
C {lab_pin.sym} 2610 100 0 0 {name=l221 sig_type=std_logic lab=N2}
N 2680 130 2680 160 {lab=VSSA}
C {lab_pin.sym} 2680 160 0 1 {name=l222 sig_type=std_logic lab=VSSA}
N 2680 70 2680 40 {lab=P2}
C {lab_pin.sym} 2680 40 0 1 {name=l223 sig_type=std_logic lab=P2}
N 2680 100 2720 100 {lab=VSSA}
C {lab_pin.sym} 2720 100 0 1 {name=l224 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 300 0 0 {name=MGT2P
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 2380 300 2350 300 {lab=P2}
C {lab_pin.sym} 2350 300 0 0 {name=l225 sig_type=std_logic lab=P2}
N 2420 330 2420 360 {lab=GT2}
C {lab_pin.sym} 2420 360 0 1 {name=l226 sig_type=std_logic lab=GT2}
N 2420 270 2420 240 {lab=VDDA}
C {lab_pin.sym} 2420 240 0 1 {name=l227 sig_type=std_logic lab=VDDA}
N 2420 300 2460 300 {lab=VDDA}
C {lab_pin.sym} 2460 300 0 1 {name=l228 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 450 0 0 {name=MGT2N
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 2380 450 2350 450 {lab=P2}
C {lab_pin.sym} 2350 450 0 0 {name=l229 sig_type=std_logic lab=P2}
N 2420 480 2420 510 {lab=VSSA}
C {lab_pin.sym} 2420 510 0 1 {name=l230 sig_type=std_logic lab=VSSA}
N 2420 420 2420 390 {lab=GT2}
C {lab_pin.sym} 2420 390 0 1 {name=l231 sig_type=std_logic lab=GT2}
N 2420 450 2460 450 {lab=VSSA}
C {lab_pin.sym} 2460 450 0 1 {name=l232 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 2660 300 0 0 {name=MGD2P
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 2640 300 2610 300 {lab=N2}
C {lab_pin.sym} 2610 300 0 0 {name=l233 sig_type=std_logic lab=N2}
N 2680 330 2680 360 {lab=GD2}
C {lab_pin.sym} 2680 360 0 1 {name=l234 sig_type=std_logic lab=GD2}
N 2680 270 2680 240 {lab=VDDA}
C {lab_pin.sym} 2680 240 0 1 {name=l235 sig_type=std_logic lab=VDDA}
N 2680 300 2720 300 {lab=VDDA}
C {lab_pin.sym} 2720 300 0 1 {name=l236 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 2660 450 0 0 {name=MGD2N
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 2640 450 2610 450 {lab=N2}
C {lab_pin.sym} 2610 450 0 0 {name=l237 sig_type=std_logic lab=N2}
N 2680 480 2680 510 {lab=VSSA}
C {lab_pin.sym} 2680 510 0 1 {name=l238 sig_type=std_logic lab=VSSA}
N 2680 420 2680 390 {lab=GD2}
C {lab_pin.sym} 2680 390 0 1 {name=l239 sig_type=std_logic lab=GD2}
N 2680 450 2720 450 {lab=VSSA}
C {lab_pin.sym} 2720 450 0 1 {name=l240 sig_type=std_logic lab=VSSA}
T {bit 3: 8 units, switches to TOP or to the dump (VSSA)} 3060 -725 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 -650 0 0 {name=MU3[7:0]
l=16u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 3080 -650 3050 -650 {lab=G}
C {lab_pin.sym} 3050 -650 0 0 {name=l241 sig_type=std_logic lab=G}
N 3120 -620 3120 -590 {lab=X3}
C {lab_pin.sym} 3120 -590 0 1 {name=l242 sig_type=std_logic lab=X3}
N 3120 -680 3120 -710 {lab=VDDA}
C {lab_pin.sym} 3120 -710 0 1 {name=l243 sig_type=std_logic lab=VDDA}
N 3120 -650 3160 -650 {lab=VDDA}
C {lab_pin.sym} 3160 -650 0 1 {name=l244 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 -470 0 0 {name=MST3
l=0.13u
w=2u
ng=1
m=8
model=sg13_lv_pmos
spiceprefix=X}
N 3080 -470 3050 -470 {lab=GT3}
C {lab_pin.sym} 3050 -470 0 0 {name=l245 sig_type=std_logic lab=GT3}
N 3120 -440 3120 -410 {lab=YT3}
C {lab_pin.sym} 3120 -410 0 1 {name=l246 sig_type=std_logic lab=YT3}
N 3120 -500 3120 -530 {lab=X3}
C {lab_pin.sym} 3120 -530 0 1 {name=l247 sig_type=std_logic lab=X3}
N 3120 -470 3160 -470 {lab=VDDA}
C {lab_pin.sym} 3160 -470 0 1 {name=l248 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 3360 -470 0 0 {name=MSD3
l=0.13u
w=2u
ng=1
m=8
model=sg13_lv_pmos
spiceprefix=X}
N 3340 -470 3310 -470 {lab=GD3}
C {lab_pin.sym} 3310 -470 0 0 {name=l249 sig_type=std_logic lab=GD3}
N 3380 -440 3380 -410 {lab=YD3}
C {lab_pin.sym} 3380 -410 0 1 {name=l250 sig_type=std_logic lab=YD3}
N 3380 -500 3380 -530 {lab=X3}
C {lab_pin.sym} 3380 -530 0 1 {name=l251 sig_type=std_logic lab=X3}
N 3380 -470 3420 -470 {lab=VDDA}
C {lab_pin.sym} 3420 -470 0 1 {name=l252 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 -290 0 0 {name=MT3
l=0.5u
w=0.8u
ng=2
m=8
model=sg13_lv_pmos
spiceprefix=X}
N 3080 -290 3050 -290 {lab=VC}
C {lab_pin.sym} 3050 -290 0 0 {name=l253 sig_type=std_logic lab=VC}
N 3120 -260 3120 -230 {lab=TOP}
C {lab_pin.sym} 3120 -230 0 1 {name=l254 sig_type=std_logic lab=TOP}
N 3120 -320 3120 -350 {lab=YT3}
C {lab_pin.sym} 3120 -350 0 1 {name=l255 sig_type=std_logic lab=YT3}
N 3120 -290 3160 -290 {lab=VDDA}
C {lab_pin.sym} 3160 -290 0 1 {name=l256 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 3360 -290 0 0 {name=MD3
l=0.5u
w=0.8u
ng=2
m=8
model=sg13_lv_pmos
spiceprefix=X}
N 3340 -290 3310 -290 {lab=VC}
C {lab_pin.sym} 3310 -290 0 0 {name=l257 sig_type=std_logic lab=VC}
N 3380 -260 3380 -230 {lab=VSSA}
C {lab_pin.sym} 3380 -230 0 1 {name=l258 sig_type=std_logic lab=VSSA}
N 3380 -320 3380 -350 {lab=YD3}
C {lab_pin.sym} 3380 -350 0 1 {name=l259 sig_type=std_logic lab=YD3}
N 3380 -290 3420 -290 {lab=VDDA}
C {lab_pin.sym} 3420 -290 0 1 {name=l260 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 -50 0 0 {name=MI3P
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 3080 -50 3050 -50 {lab=TRIM3}
C {lab_pin.sym} 3050 -50 0 0 {name=l261 sig_type=std_logic lab=TRIM3}
N 3120 -20 3120 10 {lab=N3}
C {lab_pin.sym} 3120 10 0 1 {name=l262 sig_type=std_logic lab=N3}
N 3120 -80 3120 -110 {lab=VDDA}
C {lab_pin.sym} 3120 -110 0 1 {name=l263 sig_type=std_logic lab=VDDA}
N 3120 -50 3160 -50 {lab=VDDA}
C {lab_pin.sym} 3160 -50 0 1 {name=l264 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 100 0 0 {name=MI3N
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 3080 100 3050 100 {lab=TRIM3}
C {lab_pin.sym} 3050 100 0 0 {name=l265 sig_type=std_logic lab=TRIM3}
N 3120 130 3120 160 {lab=VSSA}
C {lab_pin.sym} 3120 160 0 1 {name=l266 sig_type=std_logic lab=VSSA}
N 3120 70 3120 40 {lab=N3}
C {lab_pin.sym} 3120 40 0 1 {name=l267 sig_type=std_logic lab=N3}
N 3120 100 3160 100 {lab=VSSA}
C {lab_pin.sym} 3160 100 0 1 {name=l268 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 3360 -50 0 0 {name=MB3P
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 3340 -50 3310 -50 {lab=N3}
C {lab_pin.sym} 3310 -50 0 0 {name=l269 sig_type=std_logic lab=N3}
N 3380 -20 3380 10 {lab=P3}
C {lab_pin.sym} 3380 10 0 1 {name=l270 sig_type=std_logic lab=P3}
N 3380 -80 3380 -110 {lab=VDDA}
C {lab_pin.sym} 3380 -110 0 1 {name=l271 sig_type=std_logic lab=VDDA}
N 3380 -50 3420 -50 {lab=VDDA}
C {lab_pin.sym} 3420 -50 0 1 {name=l272 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 3360 100 0 0 {name=MB3N
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 3340 100 3310 100 {lab=N3}
C {lab_pin.sym} 3310 100 0 0 {name=l273 sig_type=std_logic lab=N3}
N 3380 130 3380 160 {lab=VSSA}
C {lab_pin.sym} 3380 160 0 1 {name=l274 sig_type=std_logic lab=VSSA}
N 3380 70 3380 40 {lab=P3}
C {lab_pin.sym} 3380 40 0 1 {name=l275 sig_type=std_logic lab=P3}
N 3380 100 3420 100 {lab=VSSA}
C {lab_pin.sym} 3420 100 0 1 {name=l276 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 300 0 0 {name=MGT3P
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 3080 300 3050 300 {lab=P3}
C {lab_pin.sym} 3050 300 0 0 {name=l277 sig_type=std_logic lab=P3}
N 3120 330 3120 360 {lab=GT3}
C {lab_pin.sym} 3120 360 0 1 {name=l278 sig_type=std_logic lab=GT3}
N 3120 270 3120 240 {lab=VDDA}
C {lab_pin.sym} 3120 240 0 1 {name=l279 sig_type=std_logic lab=VDDA}
N 3120 300 3160 300 {lab=VDDA}
C {lab_pin.sym} 3160 300 0 1 {name=l280 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 450 0 0 {name=MGT3N
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 3080 450 3050 450 {lab=P3}
C {lab_pin.sym} 3050 450 0 0 {name=l281 sig_type=std_logic lab=P3}
N 3120 480 3120 510 {lab=VSSA}
C {lab_pin.sym} 3120 510 0 1 {name=l282 sig_type=std_logic lab=VSSA}
N 3120 420 3120 390 {lab=GT3}
C {lab_pin.sym} 3120 390 0 1 {name=l283 sig_type=std_logic lab=GT3}
N 3120 450 3160 450 {lab=VSSA}
C {lab_pin.sym} 3160 450 0 1 {name=l284 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 3360 300 0 0 {name=MGD3P
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 3340 300 3310 300 {lab=N3}
C {lab_pin.sym} 3310 300 0 0 {name=l285 sig_type=std_logic lab=N3}
N 3380 330 3380 360 {lab=GD3}
C {lab_pin.sym} 3380 360 0 1 {name=l286 sig_type=std_logic lab=GD3}
N 3380 270 3380 240 {lab=VDDA}
C {lab_pin.sym} 3380 240 0 1 {name=l287 sig_type=std_logic lab=VDDA}
N 3380 300 3420 300 {lab=VDDA}
C {lab_pin.sym} 3420 300 0 1 {name=l288 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 3360 450 0 0 {name=MGD3N
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 3340 450 3310 450 {lab=N3}
C {lab_pin.sym} 3310 450 0 0 {name=l289 sig_type=std_logic lab=N3}
N 3380 480 3380 510 {lab=VSSA}
C {lab_pin.sym} 3380 510 0 1 {name=l290 sig_type=std_logic lab=VSSA}
N 3380 420 3380 390 {lab=GD3}
C {lab_pin.sym} 3380 390 0 1 {name=l291 sig_type=std_logic lab=GD3}
N 3380 450 3420 450 {lab=VSSA}
C {lab_pin.sym} 3420 450 0 1 {name=l292 sig_type=std_logic lab=VSSA}
T {bit 4: 16 units, switches to TOP or to the dump (VSSA)} 3760 -725 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3800 -650 0 0 {name=MU4[15:0]
l=16u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 3780 -650 3750 -650 {lab=G}
C {lab_pin.sym} 3750 -650 0 0 {name=l293 sig_type=std_logic lab=G}
N 3820 -620 3820 -590 {lab=X4}
C {lab_pin.sym} 3820 -590 0 1 {name=l294 sig_type=std_logic lab=X4}
N 3820 -680 3820 -710 {lab=VDDA}
C {lab_pin.sym} 3820 -710 0 1 {name=l295 sig_type=std_logic lab=VDDA}
N 3820 -650 3860 -650 {lab=VDDA}
C {lab_pin.sym} 3860 -650 0 1 {name=l296 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 3800 -470 0 0 {name=MST4
l=0.13u
w=2u
ng=1
m=16
model=sg13_lv_pmos
spiceprefix=X}
N 3780 -470 3750 -470 {lab=GT4}
C {lab_pin.sym} 3750 -470 0 0 {name=l297 sig_type=std_logic lab=GT4}
N 3820 -440 3820 -410 {lab=YT4}
C {lab_pin.sym} 3820 -410 0 1 {name=l298 sig_type=std_logic lab=YT4}
N 3820 -500 3820 -530 {lab=X4}
C {lab_pin.sym} 3820 -530 0 1 {name=l299 sig_type=std_logic lab=X4}
N 3820 -470 3860 -470 {lab=VDDA}
C {lab_pin.sym} 3860 -470 0 1 {name=l300 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 4060 -470 0 0 {name=MSD4
l=0.13u
w=2u
ng=1
m=16
model=sg13_lv_pmos
spiceprefix=X}
N 4040 -470 4010 -470 {lab=GD4}
C {lab_pin.sym} 4010 -470 0 0 {name=l301 sig_type=std_logic lab=GD4}
N 4080 -440 4080 -410 {lab=YD4}
C {lab_pin.sym} 4080 -410 0 1 {name=l302 sig_type=std_logic lab=YD4}
N 4080 -500 4080 -530 {lab=X4}
C {lab_pin.sym} 4080 -530 0 1 {name=l303 sig_type=std_logic lab=X4}
N 4080 -470 4120 -470 {lab=VDDA}
C {lab_pin.sym} 4120 -470 0 1 {name=l304 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 3800 -290 0 0 {name=MT4
l=0.5u
w=0.8u
ng=2
m=16
model=sg13_lv_pmos
spiceprefix=X}
N 3780 -290 3750 -290 {lab=VC}
C {lab_pin.sym} 3750 -290 0 0 {name=l305 sig_type=std_logic lab=VC}
N 3820 -260 3820 -230 {lab=TOP}
C {lab_pin.sym} 3820 -230 0 1 {name=l306 sig_type=std_logic lab=TOP}
N 3820 -320 3820 -350 {lab=YT4}
C {lab_pin.sym} 3820 -350 0 1 {name=l307 sig_type=std_logic lab=YT4}
N 3820 -290 3860 -290 {lab=VDDA}
C {lab_pin.sym} 3860 -290 0 1 {name=l308 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 4060 -290 0 0 {name=MD4
l=0.5u
w=0.8u
ng=2
m=16
model=sg13_lv_pmos
spiceprefix=X}
N 4040 -290 4010 -290 {lab=VC}
C {lab_pin.sym} 4010 -290 0 0 {name=l309 sig_type=std_logic lab=VC}
N 4080 -260 4080 -230 {lab=VSSA}
C {lab_pin.sym} 4080 -230 0 1 {name=l310 sig_type=std_logic lab=VSSA}
N 4080 -320 4080 -350 {lab=YD4}
C {lab_pin.sym} 4080 -350 0 1 {name=l311 sig_type=std_logic lab=YD4}
N 4080 -290 4120 -290 {lab=VDDA}
C {lab_pin.sym} 4120 -290 0 1 {name=l312 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 3800 -50 0 0 {name=MI4P
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 3780 -50 3750 -50 {lab=TRIM4}
C {lab_pin.sym} 3750 -50 0 0 {name=l313 sig_type=std_logic lab=TRIM4}
N 3820 -20 3820 10 {lab=N4}
C {lab_pin.sym} 3820 10 0 1 {name=l314 sig_type=std_logic lab=N4}
N 3820 -80 3820 -110 {lab=VDDA}
C {lab_pin.sym} 3820 -110 0 1 {name=l315 sig_type=std_logic lab=VDDA}
N 3820 -50 3860 -50 {lab=VDDA}
C {lab_pin.sym} 3860 -50 0 1 {name=l316 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 3800 100 0 0 {name=MI4N
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 3780 100 3750 100 {lab=TRIM4}
C {lab_pin.sym} 3750 100 0 0 {name=l317 sig_type=std_logic lab=TRIM4}
N 3820 130 3820 160 {lab=VSSA}
C {lab_pin.sym} 3820 160 0 1 {name=l318 sig_type=std_logic lab=VSSA}
N 3820 70 3820 40 {lab=N4}
C {lab_pin.sym} 3820 40 0 1 {name=l319 sig_type=std_logic lab=N4}
N 3820 100 3860 100 {lab=VSSA}
C {lab_pin.sym} 3860 100 0 1 {name=l320 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 4060 -50 0 0 {name=MB4P
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 4040 -50 4010 -50 {lab=N4}
C {lab_pin.sym} 4010 -50 0 0 {name=l321 sig_type=std_logic lab=N4}
N 4080 -20 4080 10 {lab=P4}
C {lab_pin.sym} 4080 10 0 1 {name=l322 sig_type=std_logic lab=P4}
N 4080 -80 4080 -110 {lab=VDDA}
C {lab_pin.sym} 4080 -110 0 1 {name=l323 sig_type=std_logic lab=VDDA}
N 4080 -50 4120 -50 {lab=VDDA}
C {lab_pin.sym} 4120 -50 0 1 {name=l324 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 4060 100 0 0 {name=MB4N
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 4040 100 4010 100 {lab=N4}
C {lab_pin.sym} 4010 100 0 0 {name=l325 sig_type=std_logic lab=N4}
N 4080 130 4080 160 {lab=VSSA}
C {lab_pin.sym} 4080 160 0 1 {name=l326 sig_type=std_logic lab=VSSA}
N 4080 70 4080 40 {lab=P4}
C {lab_pin.sym} 4080 40 0 1 {name=l327 sig_type=std_logic lab=P4}
N 4080 100 4120 100 {lab=VSSA}
C {lab_pin.sym} 4120 100 0 1 {name=l328 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 3800 300 0 0 {name=MGT4P
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 3780 300 3750 300 {lab=P4}
C {lab_pin.sym} 3750 300 0 0 {name=l329 sig_type=std_logic lab=P4}
N 3820 330 3820 360 {lab=GT4}
C {lab_pin.sym} 3820 360 0 1 {name=l330 sig_type=std_logic lab=GT4}
N 3820 270 3820 240 {lab=VDDA}
C {lab_pin.sym} 3820 240 0 1 {name=l331 sig_type=std_logic lab=VDDA}
N 3820 300 3860 300 {lab=VDDA}
C {lab_pin.sym} 3860 300 0 1 {name=l332 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 3800 450 0 0 {name=MGT4N
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 3780 450 3750 450 {lab=P4}
C {lab_pin.sym} 3750 450 0 0 {name=l333 sig_type=std_logic lab=P4}
N 3820 480 3820 510 {lab=VSSA}
C {lab_pin.sym} 3820 510 0 1 {name=l334 sig_type=std_logic lab=VSSA}
N 3820 420 3820 390 {lab=GT4}
C {lab_pin.sym} 3820 390 0 1 {name=l335 sig_type=std_logic lab=GT4}
N 3820 450 3860 450 {lab=VSSA}
C {lab_pin.sym} 3860 450 0 1 {name=l336 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 4060 300 0 0 {name=MGD4P
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 4040 300 4010 300 {lab=N4}
C {lab_pin.sym} 4010 300 0 0 {name=l337 sig_type=std_logic lab=N4}
N 4080 330 4080 360 {lab=GD4}
C {lab_pin.sym} 4080 360 0 1 {name=l338 sig_type=std_logic lab=GD4}
N 4080 270 4080 240 {lab=VDDA}
C {lab_pin.sym} 4080 240 0 1 {name=l339 sig_type=std_logic lab=VDDA}
N 4080 300 4120 300 {lab=VDDA}
C {lab_pin.sym} 4120 300 0 1 {name=l340 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 4060 450 0 0 {name=MGD4N
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 4040 450 4010 450 {lab=N4}
C {lab_pin.sym} 4010 450 0 0 {name=l341 sig_type=std_logic lab=N4}
N 4080 480 4080 510 {lab=VSSA}
C {lab_pin.sym} 4080 510 0 1 {name=l342 sig_type=std_logic lab=VSSA}
N 4080 420 4080 390 {lab=GD4}
C {lab_pin.sym} 4080 390 0 1 {name=l343 sig_type=std_logic lab=GD4}
N 4080 450 4120 450 {lab=VSSA}
C {lab_pin.sym} 4120 450 0 1 {name=l344 sig_type=std_logic lab=VSSA}
T {VBP decoupling to VDDA, about 1 pF} -800 555 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -800 650 0 0 {name=CVBP
model=cap_cmim
w=25.8e-6
l=25.8e-6
m=1
spiceprefix=X}
N -800 620 -800 590 {lab=VDDA}
C {lab_pin.sym} -800 590 0 1 {name=l345 sig_type=std_logic lab=VDDA}
N -800 680 -800 710 {lab=VBP}
C {lab_pin.sym} -800 710 0 1 {name=l346 sig_type=std_logic lab=VBP}
T {VC decoupling to VDDA, 2 pF: the cascode gates stay put when TRIM changes} -400 555 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -300 650 0 0 {name=CVC
model=cap_cmim
w=36.5e-6
l=36.5e-6
m=1
spiceprefix=X}
N -300 620 -300 590 {lab=VDDA}
C {lab_pin.sym} -300 590 0 1 {name=l347 sig_type=std_logic lab=VDDA}
N -300 680 -300 710 {lab=VC}
C {lab_pin.sym} -300 710 0 1 {name=l348 sig_type=std_logic lab=VC}
T {wire: TOP line to the ladder, about 50 um} -880 790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -900 900 0 0 {name=CWTOP
model=cparasitic
C=5f
spiceprefix=X}
N -900 870 -900 840 {lab=TOP}
C {lab_pin.sym} -900 840 0 1 {name=l349 sig_type=std_logic lab=TOP}
N -900 930 -900 960 {lab=VSSA}
C {lab_pin.sym} -900 960 0 1 {name=l350 sig_type=std_logic lab=VSSA}
T {wire: IREF from its pin} -630 790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -650 900 0 0 {name=CWIREF
model=cparasitic
C=30f
spiceprefix=X}
N -650 870 -650 840 {lab=IREF}
C {lab_pin.sym} -650 840 0 1 {name=l351 sig_type=std_logic lab=IREF}
N -650 930 -650 960 {lab=VSSA}
C {lab_pin.sym} -650 960 0 1 {name=l352 sig_type=std_logic lab=VSSA}
T {wire: array gate line} -380 790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -400 900 0 0 {name=CWG
model=cparasitic
C=10f
spiceprefix=X}
N -400 870 -400 840 {lab=G}
C {lab_pin.sym} -400 840 0 1 {name=l353 sig_type=std_logic lab=G}
N -400 930 -400 960 {lab=VSSA}
C {lab_pin.sym} -400 960 0 1 {name=l354 sig_type=std_logic lab=VSSA}
T {wire: cascode gate line} -130 790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -150 900 0 0 {name=CWVC
model=cparasitic
C=10f
spiceprefix=X}
N -150 870 -150 840 {lab=VC}
C {lab_pin.sym} -150 840 0 1 {name=l355 sig_type=std_logic lab=VC}
N -150 930 -150 960 {lab=VSSA}
C {lab_pin.sym} -150 960 0 1 {name=l356 sig_type=std_logic lab=VSSA}
T {wire: tail bias line along 15 slices, about 450 um} 120 790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 100 900 0 0 {name=CWVBP
model=cparasitic
C=45f
spiceprefix=X}
N 100 870 100 840 {lab=VBP}
C {lab_pin.sym} 100 840 0 1 {name=l357 sig_type=std_logic lab=VBP}
N 100 930 100 960 {lab=VDDA}
C {lab_pin.sym} 100 960 0 1 {name=l358 sig_type=std_logic lab=VDDA}
