v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {himara_phases: buffers the controller lines to the track-and-
hold and the 15 comparator slices, and the clock pin to the
controller. All on VDDD. Sized for edges under 100 ps at slow
into the estimated slice loads; about 0.2 mW at typical and 100
MS/s (th bench, phases_power_uw)} -300 -520 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MPCK1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l1 lab=VDDD}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=CLK}
C {lab_pin.sym} 20 -270 0 1 {name=l3 lab=ck1}
C {lab_pin.sym} 20 -300 0 1 {name=l4 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=MNCK1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l5 lab=ck1}
C {lab_pin.sym} -20 -200 0 0 {name=l6 lab=CLK}
C {lab_pin.sym} 20 -170 0 1 {name=l7 lab=VSSD}
C {lab_pin.sym} 20 -200 0 1 {name=l8 lab=VSSD}
T {clock input buffer 1/2 um: a small load on the CLK pin; PMOS 2 x
NMOS (the kit PMOS gives about half the current a um) keeps the
50% duty: 100 ps rise and 102 ps fall delay to CLKO at slow} 90 -360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -300 0 0 {name=MPCK2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -330 0 1 {name=l9 lab=VDDD}
C {lab_pin.sym} 780 -300 0 0 {name=l10 lab=ck1}
C {lab_pin.sym} 820 -270 0 1 {name=l11 lab=CLKO}
C {lab_pin.sym} 820 -300 0 1 {name=l12 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -200 0 0 {name=MNCK2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -230 0 1 {name=l13 lab=CLKO}
C {lab_pin.sym} 780 -200 0 0 {name=l14 lab=ck1}
C {lab_pin.sym} 820 -170 0 1 {name=l15 lab=VSSD}
C {lab_pin.sym} 820 -200 0 1 {name=l16 lab=VSSD}
T {CLKO driver 2/4 um: drives only the clock bridge of the
controller} 890 -360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPTA l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l17 lab=VDDD}
C {lab_pin.sym} -20 0 0 0 {name=l18 lab=TRK_I}
C {lab_pin.sym} 20 30 0 1 {name=l19 lab=ta}
C {lab_pin.sym} 20 0 0 1 {name=l20 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MNTA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l21 lab=ta}
C {lab_pin.sym} -20 100 0 0 {name=l22 lab=TRK_I}
C {lab_pin.sym} 20 130 0 1 {name=l23 lab=VSSD}
C {lab_pin.sym} 20 100 0 1 {name=l24 lab=VSSD}
T {TA 1/2 um: the only load on the TRK_I bridge. TRK = 4
inversions, TRKB = 3 and a TG} 90 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MPTB l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l25 lab=VDDD}
C {lab_pin.sym} 780 0 0 0 {name=l26 lab=ta}
C {lab_pin.sym} 820 30 0 1 {name=l27 lab=tx}
C {lab_pin.sym} 820 0 0 1 {name=l28 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 100 0 0 {name=MNTB l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 70 0 1 {name=l29 lab=tx}
C {lab_pin.sym} 780 100 0 0 {name=l30 lab=ta}
C {lab_pin.sym} 820 130 0 1 {name=l31 lab=VSSD}
C {lab_pin.sym} 820 100 0 1 {name=l32 lab=VSSD}
T {TB 2/4 um: fanout about 3; tx feeds both paths} 890 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MPTC l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l33 lab=VDDD}
C {lab_pin.sym} 1580 0 0 0 {name=l34 lab=tx}
C {lab_pin.sym} 1620 30 0 1 {name=l35 lab=tc}
C {lab_pin.sym} 1620 0 0 1 {name=l36 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 100 0 0 {name=MNTC l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 70 0 1 {name=l37 lab=tc}
C {lab_pin.sym} 1580 100 0 0 {name=l38 lab=tx}
C {lab_pin.sym} 1620 130 0 1 {name=l39 lab=VSSD}
C {lab_pin.sym} 1620 100 0 1 {name=l40 lab=VSSD}
T {TC 3/6 um: drives TD (26 um of gate) and the cross-coupled pair} 1690 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 0 0 0 {name=MPTD l=0.13u w=18u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=l41 lab=VDDD}
C {lab_pin.sym} 2380 0 0 0 {name=l42 lab=tc}
C {lab_pin.sym} 2420 30 0 1 {name=l43 lab=TRK}
C {lab_pin.sym} 2420 0 0 1 {name=l44 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 100 0 0 {name=MNTD l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 70 0 1 {name=l45 lab=TRK}
C {lab_pin.sym} 2380 100 0 0 {name=l46 lab=tc}
C {lab_pin.sym} 2420 130 0 1 {name=l47 lab=VSSD}
C {lab_pin.sym} 2420 100 0 1 {name=l48 lab=VSSD}
T {TD 8/18 um: TRK = gates of MN and MPD of the T/H, about 130 fF:
fall 63 ps (10-90%) at slow, 310 ps after TRK_I} 2490 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 0 0 0 {name=MPTF l=0.13u w=18u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 -30 0 1 {name=l49 lab=VDDD}
C {lab_pin.sym} 3180 0 0 0 {name=l50 lab=ty}
C {lab_pin.sym} 3220 30 0 1 {name=l51 lab=TRKB}
C {lab_pin.sym} 3220 0 0 1 {name=l52 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 100 0 0 {name=MNTF l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 70 0 1 {name=l53 lab=TRKB}
C {lab_pin.sym} 3180 100 0 0 {name=l54 lab=ty}
C {lab_pin.sym} 3220 130 0 1 {name=l55 lab=VSSD}
C {lab_pin.sym} 3220 100 0 1 {name=l56 lab=VSSD}
T {TF 6/18 um: TRKB = gates of MND and MP, about 100 fF: rise 80 ps
at slow, 11 ps after TRK falls (TRKB must not lead, or MND fills
from the input)} 3290 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 0 0 0 {name=MNTG l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 -30 0 1 {name=l57 lab=tx}
C {lab_pin.sym} 3980 0 0 0 {name=l58 lab=VDDD}
C {lab_pin.sym} 4020 30 0 1 {name=l59 lab=ty}
C {lab_pin.sym} 4020 0 0 1 {name=l60 lab=VSSD}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 250 0 0 {name=MPTG l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 220 0 1 {name=l61 lab=tx}
C {lab_pin.sym} 3980 250 0 0 {name=l62 lab=VSSD}
C {lab_pin.sym} 4020 280 0 1 {name=l63 lab=ty}
C {lab_pin.sym} 4020 250 0 1 {name=l64 lab=VDDD}
T {always-on TG 1.5/3 um: stands in for the delay of TC, so that ty
and tc change together} 4090 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 0 0 0 {name=MPXA l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4820 -30 0 1 {name=l65 lab=VDDD}
C {lab_pin.sym} 4780 0 0 0 {name=l66 lab=tc}
C {lab_pin.sym} 4820 30 0 1 {name=l67 lab=ty}
C {lab_pin.sym} 4820 0 0 1 {name=l68 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 100 0 0 {name=MNXA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4820 70 0 1 {name=l69 lab=ty}
C {lab_pin.sym} 4780 100 0 0 {name=l70 lab=tc}
C {lab_pin.sym} 4820 130 0 1 {name=l71 lab=VSSD}
C {lab_pin.sym} 4820 100 0 1 {name=l72 lab=VSSD}
T {XA, XB 1/2 um: cross-coupled pair between tc and ty
(complements): they cross together, TRK to TRKB skew 11 ps at
slow, 0 at typical, -2 ps at fast} 4890 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5600 0 0 0 {name=MPXB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5620 -30 0 1 {name=l73 lab=VDDD}
C {lab_pin.sym} 5580 0 0 0 {name=l74 lab=ty}
C {lab_pin.sym} 5620 30 0 1 {name=l75 lab=tc}
C {lab_pin.sym} 5620 0 0 1 {name=l76 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 5600 100 0 0 {name=MNXB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5620 70 0 1 {name=l77 lab=tc}
C {lab_pin.sym} 5580 100 0 0 {name=l78 lab=ty}
C {lab_pin.sym} 5620 130 0 1 {name=l79 lab=VSSD}
C {lab_pin.sym} 5620 100 0 1 {name=l80 lab=VSSD}
T {XB: see XA} 5690 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MPR1 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l81 lab=VDDD}
C {lab_pin.sym} -20 400 0 0 {name=l82 lab=RST_I}
C {lab_pin.sym} 20 430 0 1 {name=l83 lab=r1}
C {lab_pin.sym} 20 400 0 1 {name=l84 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=MNR1 l=0.13u w=3.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l85 lab=r1}
C {lab_pin.sym} -20 500 0 0 {name=l86 lab=RST_I}
C {lab_pin.sym} 20 530 0 1 {name=l87 lab=VSSD}
C {lab_pin.sym} 20 500 0 1 {name=l88 lab=VSSD}
T {R1 3.5/8 um: fanout about 4 into R2} 90 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 400 0 0 {name=MPR2 l=0.13u w=28u ng=7 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 370 0 1 {name=l89 lab=VDDD}
C {lab_pin.sym} 780 400 0 0 {name=l90 lab=r1}
C {lab_pin.sym} 820 430 0 1 {name=l91 lab=RST}
C {lab_pin.sym} 820 400 0 1 {name=l92 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 500 0 0 {name=MNR2 l=0.13u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 470 0 1 {name=l93 lab=RST}
C {lab_pin.sym} 780 500 0 0 {name=l94 lab=r1}
C {lab_pin.sym} 820 530 0 1 {name=l95 lab=VSSD}
C {lab_pin.sym} 820 500 0 1 {name=l96 lab=VSSD}
T {R2 12/28 um: RST to 15 slices x (10 + 2) fF = 180 fF: edges
85/87 ps at slow, delay 128 ps} 890 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 700 0 0 {name=MPL1 l=0.13u w=14u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 670 0 1 {name=l97 lab=VDDD}
C {lab_pin.sym} -20 700 0 0 {name=l98 lab=LAT_I}
C {lab_pin.sym} 20 730 0 1 {name=l99 lab=l1}
C {lab_pin.sym} 20 700 0 1 {name=l100 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MNL1 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l101 lab=l1}
C {lab_pin.sym} -20 800 0 0 {name=l102 lab=LAT_I}
C {lab_pin.sym} 20 830 0 1 {name=l103 lab=VSSD}
C {lab_pin.sym} 20 800 0 1 {name=l104 lab=VSSD}
T {L1 6/14 um: fanout about 4 into L2} 90 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 700 0 0 {name=MPL2 l=0.13u w=52u ng=13 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 670 0 1 {name=l105 lab=VDDD}
C {lab_pin.sym} 780 700 0 0 {name=l106 lab=l1}
C {lab_pin.sym} 820 730 0 1 {name=l107 lab=LAT}
C {lab_pin.sym} 820 700 0 1 {name=l108 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 800 0 0 {name=MNL2 l=0.13u w=22u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 770 0 1 {name=l109 lab=LAT}
C {lab_pin.sym} 780 800 0 0 {name=l110 lab=l1}
C {lab_pin.sym} 820 830 0 1 {name=l111 lab=VSSD}
C {lab_pin.sym} 820 800 0 1 {name=l112 lab=VSSD}
T {L2 22/52 um: LAT to 15 slices x (20 + 2) fF = 330 fF (StrongARM
clock devices): edges 87/86 ps at slow, delay 120 ps} 890 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=MPE1 l=0.13u w=5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l113 lab=VDDD}
C {lab_pin.sym} -20 1000 0 0 {name=l114 lab=EQ_I}
C {lab_pin.sym} 20 1030 0 1 {name=l115 lab=e1}
C {lab_pin.sym} 20 1000 0 1 {name=l116 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1100 0 0 {name=MNE1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 1 {name=l117 lab=e1}
C {lab_pin.sym} -20 1100 0 0 {name=l118 lab=EQ_I}
C {lab_pin.sym} 20 1130 0 1 {name=l119 lab=VSSD}
C {lab_pin.sym} 20 1100 0 1 {name=l120 lab=VSSD}
T {E1 2/5 um: fanout about 4 into E2} 90 940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1000 0 0 {name=MPE2 l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 970 0 1 {name=l121 lab=VDDD}
C {lab_pin.sym} 780 1000 0 0 {name=l122 lab=e1}
C {lab_pin.sym} 820 1030 0 1 {name=l123 lab=EQ}
C {lab_pin.sym} 820 1000 0 1 {name=l124 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1100 0 0 {name=MNE2 l=0.13u w=7u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1070 0 1 {name=l125 lab=EQ}
C {lab_pin.sym} 780 1100 0 0 {name=l126 lab=e1}
C {lab_pin.sym} 820 1130 0 1 {name=l127 lab=VSSD}
C {lab_pin.sym} 820 1100 0 1 {name=l128 lab=VSSD}
T {E2 7/16 um: EQ to 15 slices x (5 + 2) fF = 105 fF: edges 91/85
ps at slow, delay 126 ps} 890 940 0 0 0.15 0.15 {}
C {capa.sym} 6000 400 0 0 {name=CW1 m=1 value=30f}
C {lab_pin.sym} 6000 370 0 1 {name=l129 lab=RST}
C {lab_pin.sym} 6000 430 0 1 {name=l130 lab=VSSD}
T {CW1: wire-load estimate, 15 slices x 2 fF} 6090 380 0 0 0.15 0.15 {}
C {capa.sym} 6000 600 0 0 {name=CW2 m=1 value=30f}
C {lab_pin.sym} 6000 570 0 1 {name=l131 lab=LAT}
C {lab_pin.sym} 6000 630 0 1 {name=l132 lab=VSSD}
T {CW2: wire-load estimate, 15 slices x 2 fF} 6090 580 0 0 0.15 0.15 {}
C {capa.sym} 6000 800 0 0 {name=CW3 m=1 value=30f}
C {lab_pin.sym} 6000 770 0 1 {name=l133 lab=EQ}
C {lab_pin.sym} 6000 830 0 1 {name=l134 lab=VSSD}
T {CW3: wire-load estimate, 15 slices x 2 fF} 6090 780 0 0 0.15 0.15 {}
C {capa.sym} 6000 1000 0 0 {name=CW4 m=1 value=5f}
C {lab_pin.sym} 6000 970 0 1 {name=l135 lab=TRK}
C {lab_pin.sym} 6000 1030 0 1 {name=l136 lab=VSSD}
T {CW4: wire-load estimate to the T/H} 6090 980 0 0 0.15 0.15 {}
C {capa.sym} 6000 1200 0 0 {name=CW5 m=1 value=5f}
C {lab_pin.sym} 6000 1170 0 1 {name=l137 lab=TRKB}
C {lab_pin.sym} 6000 1230 0 1 {name=l138 lab=VSSD}
T {CW5: wire-load estimate to the T/H} 6090 1180 0 0 0.15 0.15 {}
C {ipin.sym} -500 0 0 0 {name=p1 lab=CLK}
C {opin.sym} -500 40 0 0 {name=p2 lab=CLKO}
C {ipin.sym} -500 80 0 0 {name=p3 lab=TRK_I}
C {ipin.sym} -500 120 0 0 {name=p4 lab=RST_I}
C {ipin.sym} -500 160 0 0 {name=p5 lab=LAT_I}
C {ipin.sym} -500 200 0 0 {name=p6 lab=EQ_I}
C {opin.sym} -500 240 0 0 {name=p7 lab=TRK}
C {opin.sym} -500 280 0 0 {name=p8 lab=TRKB}
C {opin.sym} -500 320 0 0 {name=p9 lab=RST}
C {opin.sym} -500 360 0 0 {name=p10 lab=LAT}
C {opin.sym} -500 400 0 0 {name=p11 lab=EQ}
C {iopin.sym} -500 440 0 0 {name=p12 lab=VDDD}
C {iopin.sym} -500 480 0 0 {name=p13 lab=VSSD}
