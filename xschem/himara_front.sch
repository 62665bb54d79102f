v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {himara_preamp.sym} 0 0 0 0 {name=XP}
C {lab_pin.sym} -80 -40 0 0 {name=l1 lab=INX}
C {lab_pin.sym} -80 -20 0 0 {name=l2 lab=INND}
C {lab_pin.sym} -80 20 0 0 {name=l3 lab=EQL}
C {lab_pin.sym} -80 40 0 0 {name=l4 lab=VBP}
C {lab_pin.sym} 80 -40 0 1 {name=l5 lab=PO_P}
C {lab_pin.sym} 80 -20 0 1 {name=l6 lab=PO_N}
C {lab_pin.sym} 0 -80 0 1 {name=l7 lab=VDDA}
C {lab_pin.sym} 0 80 0 1 {name=l8 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -300 0 0 {name=MS l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 -330 0 1 {name=l20 lab=TAP}
C {lab_pin.sym} -320 -300 0 0 {name=l21 lab=SHORT}
C {lab_pin.sym} -280 -270 0 1 {name=l22 lab=INX}
C {lab_pin.sym} -280 -300 0 1 {name=l23 lab=VSSA}
T {SHORT: in+ onto the tap in storage. 6/0.13 um: 1.0 kohm passing 0.42 V at slow (1/0.13 um
read 10 kohm there), so in+ settles on the tap long before EQ releases} -250 -330 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -150 0 0 {name=MC l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 -180 0 1 {name=l24 lab=VH}
C {lab_pin.sym} -320 -150 0 0 {name=l25 lab=CONN}
C {lab_pin.sym} -280 -120 0 1 {name=l26 lab=INX}
C {lab_pin.sym} -280 -150 0 1 {name=l27 lab=VSSA}
T {CONNECT: in+ onto VH; the same size as SHORT} -250 -160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 0 0 0 {name=MD l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 -30 0 1 {name=l146 lab=TAP}
C {lab_pin.sym} -320 0 0 0 {name=l147 lab=VDDD}
C {lab_pin.sym} -280 30 0 1 {name=l148 lab=INND}
C {lab_pin.sym} -280 0 0 1 {name=l149 lab=VSSA}
T {in- sits on the tap always, through an always-on copy of CONNECT: both preamp inputs then see
the same switch resistance when the latch's kickback, through Cc and the pair's Cgd, bounces them;
without it a 0.5 mV input was decided by the tap's impedance, not by its sign} -250 10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 150 0 0 {name=MDD l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 120 0 1 {name=l150 lab=TAP}
C {lab_pin.sym} -320 150 0 0 {name=l151 lab=VSSA}
C {lab_pin.sym} -280 180 0 1 {name=l152 lab=INND}
C {lab_pin.sym} -280 150 0 1 {name=l153 lab=VSSA}
T {always-off copy of CONNECT: in- then carries the same switches and wire as in+, so the
common-mode kick of the reset switches opening bounces both alike} -250 160 0 0 0.15 0.15 {}
C {capa.sym} 1000 -300 0 0 {name=CW4 value=2f m=1 lvs_ignore=open}
C {lab_pin.sym} 1000 -330 0 1 {name=l154 lab=INND}
C {lab_pin.sym} 1000 -270 0 1 {name=l155 lab=VSSA}
C {capa.sym} 900 -300 0 0 {name=CW3 value=2f m=1 lvs_ignore=open}
C {lab_pin.sym} 900 -330 0 1 {name=l40 lab=INX}
C {lab_pin.sym} 900 -270 0 1 {name=l41 lab=VSSA}
T {wire-load estimates} 700 -250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 300 0 0 {name=MI1P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -580 270 0 1 {name=l42 lab=VDDD}
C {lab_pin.sym} -620 300 0 0 {name=l43 lab=RST}
C {lab_pin.sym} -580 330 0 1 {name=l44 lab=RSTB}
C {lab_pin.sym} -580 300 0 1 {name=l45 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 400 0 0 {name=MI1N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -580 370 0 1 {name=l46 lab=RSTB}
C {lab_pin.sym} -620 400 0 0 {name=l47 lab=RST}
C {lab_pin.sym} -580 430 0 1 {name=l48 lab=VSSD}
C {lab_pin.sym} -580 400 0 1 {name=l49 lab=VSSD}
T {Switch order. RST rises: CONNECT opens, then SHORT closes, and EQL holds the preamp outputs
together until SHORT has closed. RST falls: the reset switches open (RSTB), then SHORT opens,
then CONNECT closes while VH still tracks, so the source absorbs in+'s charge.} -640 180 0 0 0.15 0.15 {}
T {slice's own copy of RST, inverted: drives the reset switches} -640 450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -450 300 0 0 {name=MI2P l=0.4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -430 270 0 1 {name=l50 lab=VDDD}
C {lab_pin.sym} -470 300 0 0 {name=l51 lab=RSTB}
C {lab_pin.sym} -430 330 0 1 {name=l52 lab=N2}
C {lab_pin.sym} -430 300 0 1 {name=l53 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -450 400 0 0 {name=MI2N l=0.4u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -430 370 0 1 {name=l54 lab=N2}
C {lab_pin.sym} -470 400 0 0 {name=l55 lab=RSTB}
C {lab_pin.sym} -430 430 0 1 {name=l56 lab=VSSD}
C {lab_pin.sym} -430 400 0 1 {name=l57 lab=VSSD}
T {long-channel inverter: the delay that keeps SHORT from opening before RST (>= 100 ps at fast)} -490 450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 300 0 0 {name=MI3P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 270 0 1 {name=l58 lab=VDDD}
C {lab_pin.sym} -320 300 0 0 {name=l59 lab=N2}
C {lab_pin.sym} -280 330 0 1 {name=l60 lab=N3}
C {lab_pin.sym} -280 300 0 1 {name=l61 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 400 0 0 {name=MI3N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 370 0 1 {name=l62 lab=N3}
C {lab_pin.sym} -320 400 0 0 {name=l63 lab=N2}
C {lab_pin.sym} -280 430 0 1 {name=l64 lab=VSSD}
C {lab_pin.sym} -280 400 0 1 {name=l65 lab=VSSD}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 600 0 0 {name=MI7P l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 570 0 1 {name=l138 lab=VDDD}
C {lab_pin.sym} -320 600 0 0 {name=l139 lab=N3}
C {lab_pin.sym} -280 630 0 1 {name=l140 lab=SHORT}
C {lab_pin.sym} -280 600 0 1 {name=l141 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 700 0 0 {name=MI7N l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 670 0 1 {name=l142 lab=SHORT}
C {lab_pin.sym} -320 700 0 0 {name=l143 lab=N3}
C {lab_pin.sym} -280 730 0 1 {name=l144 lab=VSSD}
C {lab_pin.sym} -280 700 0 1 {name=l145 lab=VSSD}
T {SHORT = RST after four inversions; drives the SHORT switch's gate} -340 750 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -150 300 0 0 {name=MI4P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -130 270 0 1 {name=l66 lab=VDDD}
C {lab_pin.sym} -170 300 0 0 {name=l67 lab=SHORT}
C {lab_pin.sym} -130 330 0 1 {name=l68 lab=S1DB}
C {lab_pin.sym} -130 300 0 1 {name=l69 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -150 400 0 0 {name=MI4N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -130 370 0 1 {name=l70 lab=S1DB}
C {lab_pin.sym} -170 400 0 0 {name=l71 lab=SHORT}
C {lab_pin.sym} -130 430 0 1 {name=l72 lab=VSSD}
C {lab_pin.sym} -130 400 0 1 {name=l73 lab=VSSD}
T {CONNECT waits for SHORT to open by two short inverters: a longer wait leaves the CONNECT kick on VH unsettled at 5.0 ns at slow} -190 450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MI5P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l74 lab=VDDD}
C {lab_pin.sym} -20 300 0 0 {name=l75 lab=S1DB}
C {lab_pin.sym} 20 330 0 1 {name=l76 lab=S1D}
C {lab_pin.sym} 20 300 0 1 {name=l77 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MI5N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l78 lab=S1D}
C {lab_pin.sym} -20 400 0 0 {name=l79 lab=S1DB}
C {lab_pin.sym} 20 430 0 1 {name=l80 lab=VSSD}
C {lab_pin.sym} 20 400 0 1 {name=l81 lab=VSSD}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 250 0 0 {name=MN1P l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 170 220 0 1 {name=l82 lab=VDDD}
C {lab_pin.sym} 130 250 0 0 {name=l83 lab=RST}
C {lab_pin.sym} 170 280 0 1 {name=l84 lab=NORM}
C {lab_pin.sym} 170 250 0 1 {name=l85 lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 350 0 0 {name=MN2P l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 170 320 0 1 {name=l86 lab=NORM}
C {lab_pin.sym} 130 350 0 0 {name=l87 lab=S1D}
C {lab_pin.sym} 170 380 0 1 {name=l88 lab=CONN}
C {lab_pin.sym} 170 350 0 1 {name=l89 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 450 0 0 {name=MN1N l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 170 420 0 1 {name=l90 lab=CONN}
C {lab_pin.sym} 130 450 0 0 {name=l91 lab=RST}
C {lab_pin.sym} 170 480 0 1 {name=l92 lab=VSSD}
C {lab_pin.sym} 170 450 0 1 {name=l93 lab=VSSD}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 450 0 0 {name=MN2N l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 420 0 1 {name=l94 lab=CONN}
C {lab_pin.sym} 230 450 0 0 {name=l95 lab=S1D}
C {lab_pin.sym} 270 480 0 1 {name=l96 lab=VSSD}
C {lab_pin.sym} 270 450 0 1 {name=l97 lab=VSSD}
T {CONNECT = NOR(RST, S1D): opens at once when RST rises, closes only after SHORT has opened} 110 500 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 300 0 0 {name=MN3P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=l98 lab=VDDD}
C {lab_pin.sym} 380 300 0 0 {name=l99 lab=RST}
C {lab_pin.sym} 420 330 0 1 {name=l100 lab=N1N}
C {lab_pin.sym} 420 300 0 1 {name=l101 lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 300 0 0 {name=MN4P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 270 0 1 {name=l102 lab=VDDD}
C {lab_pin.sym} 480 300 0 0 {name=l103 lab=S1DB}
C {lab_pin.sym} 520 330 0 1 {name=l104 lab=N1N}
C {lab_pin.sym} 520 300 0 1 {name=l105 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=MN3N l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 1 {name=l106 lab=N1N}
C {lab_pin.sym} 380 400 0 0 {name=l107 lab=RST}
C {lab_pin.sym} 420 430 0 1 {name=l108 lab=NA1}
C {lab_pin.sym} 420 400 0 1 {name=l109 lab=VSSD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 500 0 0 {name=MN4N l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 470 0 1 {name=l110 lab=NA1}
C {lab_pin.sym} 380 500 0 0 {name=l111 lab=S1DB}
C {lab_pin.sym} 420 530 0 1 {name=l112 lab=VSSD}
C {lab_pin.sym} 420 500 0 1 {name=l113 lab=VSSD}
T {N1N = NAND(RST, S1DB): low from RST's rise until SHORT has closed} 380 550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 650 300 0 0 {name=MI6P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 670 270 0 1 {name=l114 lab=VDDD}
C {lab_pin.sym} 630 300 0 0 {name=l115 lab=EQ}
C {lab_pin.sym} 670 330 0 1 {name=l116 lab=EQB}
C {lab_pin.sym} 670 300 0 1 {name=l117 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 650 400 0 0 {name=MI6N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 670 370 0 1 {name=l118 lab=EQB}
C {lab_pin.sym} 630 400 0 0 {name=l119 lab=EQ}
C {lab_pin.sym} 670 430 0 1 {name=l120 lab=VSSD}
C {lab_pin.sym} 670 400 0 1 {name=l121 lab=VSSD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 300 0 0 {name=MN5P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 1 {name=l122 lab=VDDD}
C {lab_pin.sym} 780 300 0 0 {name=l123 lab=EQB}
C {lab_pin.sym} 820 330 0 1 {name=l124 lab=EQL}
C {lab_pin.sym} 820 300 0 1 {name=l125 lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 300 0 0 {name=MN6P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 270 0 1 {name=l126 lab=VDDD}
C {lab_pin.sym} 880 300 0 0 {name=l127 lab=N1N}
C {lab_pin.sym} 920 330 0 1 {name=l128 lab=EQL}
C {lab_pin.sym} 920 300 0 1 {name=l129 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 400 0 0 {name=MN5N l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 370 0 1 {name=l130 lab=EQL}
C {lab_pin.sym} 780 400 0 0 {name=l131 lab=EQB}
C {lab_pin.sym} 820 430 0 1 {name=l132 lab=NA2}
C {lab_pin.sym} 820 400 0 1 {name=l133 lab=VSSD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 500 0 0 {name=MN6N l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 470 0 1 {name=l134 lab=NA2}
C {lab_pin.sym} 780 500 0 0 {name=l135 lab=N1N}
C {lab_pin.sym} 820 530 0 1 {name=l136 lab=VSSD}
C {lab_pin.sym} 820 500 0 1 {name=l137 lab=VSSD}
T {EQL = EQ or not N1N: the controller's EQ from LAT's fall, held by the slice until SHORT has closed} 780 550 0 0 0.15 0.15 {}
C {ipin.sym} -900 600 0 0 {name=p1 lab=VH}
C {ipin.sym} -900 630 0 0 {name=p2 lab=TAP}
C {ipin.sym} -900 660 0 0 {name=p3 lab=VBP}
C {ipin.sym} -900 690 0 0 {name=p4 lab=RST}
C {ipin.sym} -900 720 0 0 {name=p5 lab=EQ}
C {opin.sym} -900 750 0 0 {name=p6 lab=PO_P}
C {opin.sym} -900 780 0 0 {name=p7 lab=PO_N}
C {opin.sym} -900 810 0 0 {name=p8 lab=RSTB}
C {iopin.sym} -900 840 0 0 {name=p9 lab=VDDA}
C {iopin.sym} -900 870 0 0 {name=p10 lab=VSSA}
C {iopin.sym} -900 900 0 0 {name=p11 lab=VDDD}
C {iopin.sym} -900 930 0 0 {name=p12 lab=VSSD}
