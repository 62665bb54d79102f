v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {inputs near VLB (0.62 to 0.80 V), the reset level of the latch side of Cc} -600 -760 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M0 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=TAIL}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=LAT}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSSD}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSSD}
T {clocked tail: fast enough to discharge in about 100 ps} 60 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -150 0 0 {name=M1 l=0.42u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 -180 0 1 {name=l5 lab=X1}
C {lab_pin.sym} -120 -150 0 0 {name=l6 lab=INP}
C {lab_pin.sym} -80 -120 0 1 {name=l7 lab=TAIL}
C {lab_pin.sym} -80 -150 0 1 {name=l8 lab=VSSD}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -150 0 0 {name=M2 l=0.42u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -180 0 1 {name=l9 lab=X2}
C {lab_pin.sym} 80 -150 0 0 {name=l10 lab=INN}
C {lab_pin.sym} 120 -120 0 1 {name=l11 lab=TAIL}
C {lab_pin.sym} 120 -150 0 1 {name=l12 lab=VSSD}
T {input pair 6/0.42 um, 2.5 um2 each: A_VT 3.9 mV um gives about 2.5 mV per pair, and L >= 0.3 um
keeps the kit's unscaled 2 nm length sigma small; raw sigma target 4.5 mV} 160 -190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -300 0 0 {name=M3 l=0.35u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 -330 0 1 {name=l13 lab=OUTN}
C {lab_pin.sym} -120 -300 0 0 {name=l14 lab=OUTP}
C {lab_pin.sym} -80 -270 0 1 {name=l15 lab=X1}
C {lab_pin.sym} -80 -300 0 1 {name=l16 lab=VSSD}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -300 0 0 {name=M4 l=0.35u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -330 0 1 {name=l17 lab=OUTP}
C {lab_pin.sym} 80 -300 0 0 {name=l18 lab=OUTN}
C {lab_pin.sym} 120 -270 0 1 {name=l19 lab=X2}
C {lab_pin.sym} 120 -300 0 1 {name=l20 lab=VSSD}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -450 0 0 {name=M5 l=0.35u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 -480 0 1 {name=l21 lab=VDDD}
C {lab_pin.sym} -120 -450 0 0 {name=l22 lab=OUTP}
C {lab_pin.sym} -80 -420 0 1 {name=l23 lab=OUTN}
C {lab_pin.sym} -80 -450 0 1 {name=l24 lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -450 0 0 {name=M6 l=0.35u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -480 0 1 {name=l25 lab=VDDD}
C {lab_pin.sym} 80 -450 0 0 {name=l26 lab=OUTN}
C {lab_pin.sym} 120 -420 0 1 {name=l27 lab=OUTP}
C {lab_pin.sym} 120 -450 0 1 {name=l28 lab=VDDD}
T {cross-coupled pairs NMOS 3/0.35 um, PMOS 6/0.35 um: at 1.5/0.13 um their mismatch reached the input
almost undivided (10 samples of the latch alone at 0.72 V: 6.2 mV sigma, against 4.5 mV at these sizes);
the PMOS twice as wide restores the losing output: LAT to Q 0.50/0.62 ns at tt, 0.89/1.01 ns at slow
(2 mV, both directions), inside the 2.5 ns to the capture at 10.0 ns} 160 -380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -450 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -480 0 1 {name=l29 lab=VDDD}
C {lab_pin.sym} -320 -450 0 0 {name=l30 lab=LAT}
C {lab_pin.sym} -280 -420 0 1 {name=l31 lab=OUTN}
C {lab_pin.sym} -280 -450 0 1 {name=l32 lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -450 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -480 0 1 {name=l33 lab=VDDD}
C {lab_pin.sym} 280 -450 0 0 {name=l34 lab=LAT}
C {lab_pin.sym} 320 -420 0 1 {name=l35 lab=OUTP}
C {lab_pin.sym} 320 -450 0 1 {name=l36 lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -250 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -280 0 1 {name=l37 lab=VDDD}
C {lab_pin.sym} -320 -250 0 0 {name=l38 lab=LAT}
C {lab_pin.sym} -280 -220 0 1 {name=l39 lab=X1}
C {lab_pin.sym} -280 -250 0 1 {name=l40 lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -250 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -280 0 1 {name=l41 lab=VDDD}
C {lab_pin.sym} 280 -250 0 0 {name=l42 lab=LAT}
C {lab_pin.sym} 320 -220 0 1 {name=l43 lab=X2}
C {lab_pin.sym} 320 -250 0 1 {name=l44 lab=VDDD}
T {reset devices: outputs and both integration nodes to VDDD while LAT is low,
so no decision is remembered inside the StrongARM} 340 -260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -450 0 0 {name=M11 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -480 0 1 {name=lM11s lab=VDDD}
C {lab_pin.sym} 580 -450 0 0 {name=lM11g lab=OUTN}
C {lab_pin.sym} 620 -420 0 1 {name=lM11d lab=SP}
C {lab_pin.sym} 620 -450 0 1 {name=lM11b lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -350 0 0 {name=M12 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -380 0 1 {name=lM12d lab=SP}
C {lab_pin.sym} 580 -350 0 0 {name=lM12g lab=OUTN}
C {lab_pin.sym} 620 -320 0 1 {name=lM12s lab=VSSD}
C {lab_pin.sym} 620 -350 0 1 {name=lM12b lab=VSSD}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -450 0 0 {name=M13 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -480 0 1 {name=lM13s lab=VDDD}
C {lab_pin.sym} 680 -450 0 0 {name=lM13g lab=OUTP}
C {lab_pin.sym} 720 -420 0 1 {name=lM13d lab=RP}
C {lab_pin.sym} 720 -450 0 1 {name=lM13b lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -350 0 0 {name=M14 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -380 0 1 {name=lM14d lab=RP}
C {lab_pin.sym} 680 -350 0 0 {name=lM14g lab=OUTP}
C {lab_pin.sym} 720 -320 0 1 {name=lM14s lab=VSSD}
C {lab_pin.sym} 720 -350 0 1 {name=lM14b lab=VSSD}
T {output inverters: both StrongARM outputs see the same load whatever the SR latch holds;
loading them with the SR gates directly made the latch favour its previous state} 560 -530 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -500 0 0 {name=M15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -530 0 1 {name=lM15s lab=VDDD}
C {lab_pin.sym} 880 -500 0 0 {name=lM15g lab=RP}
C {lab_pin.sym} 920 -470 0 1 {name=lM15d lab=QP1}
C {lab_pin.sym} 920 -500 0 1 {name=lM15b lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -400 0 0 {name=M16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -430 0 1 {name=lM16s lab=QP1}
C {lab_pin.sym} 880 -400 0 0 {name=lM16g lab=QB}
C {lab_pin.sym} 920 -370 0 1 {name=lM16d lab=Q}
C {lab_pin.sym} 920 -400 0 1 {name=lM16b lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -300 0 0 {name=M17 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -330 0 1 {name=lM17d lab=Q}
C {lab_pin.sym} 880 -300 0 0 {name=lM17g lab=RP}
C {lab_pin.sym} 920 -270 0 1 {name=lM17s lab=VSSD}
C {lab_pin.sym} 920 -300 0 1 {name=lM17b lab=VSSD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -300 0 0 {name=M18 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -330 0 1 {name=lM18d lab=Q}
C {lab_pin.sym} 980 -300 0 0 {name=lM18g lab=QB}
C {lab_pin.sym} 1020 -270 0 1 {name=lM18s lab=VSSD}
C {lab_pin.sym} 1020 -300 0 1 {name=lM18b lab=VSSD}
T {Q = NOR(RP, QB)} 940 -520 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -500 0 0 {name=M19 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -530 0 1 {name=lM19s lab=VDDD}
C {lab_pin.sym} 1080 -500 0 0 {name=lM19g lab=SP}
C {lab_pin.sym} 1120 -470 0 1 {name=lM19d lab=QP2}
C {lab_pin.sym} 1120 -500 0 1 {name=lM19b lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -400 0 0 {name=M20 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -430 0 1 {name=lM20s lab=QP2}
C {lab_pin.sym} 1080 -400 0 0 {name=lM20g lab=Q}
C {lab_pin.sym} 1120 -370 0 1 {name=lM20d lab=QB}
C {lab_pin.sym} 1120 -400 0 1 {name=lM20b lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -300 0 0 {name=M21 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -330 0 1 {name=lM21d lab=QB}
C {lab_pin.sym} 1080 -300 0 0 {name=lM21g lab=SP}
C {lab_pin.sym} 1120 -270 0 1 {name=lM21s lab=VSSD}
C {lab_pin.sym} 1120 -300 0 1 {name=lM21b lab=VSSD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -300 0 0 {name=M22 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -330 0 1 {name=lM22d lab=QB}
C {lab_pin.sym} 1180 -300 0 0 {name=lM22g lab=Q}
C {lab_pin.sym} 1220 -270 0 1 {name=lM22s lab=VSSD}
C {lab_pin.sym} 1220 -300 0 1 {name=lM22b lab=VSSD}
T {QB = NOR(SP, Q): SP rises when OUTN falls (INP > INN) and sets Q} 1140 -520 0 0 0.15 0.15 {}
C {ipin.sym} -600 100 0 0 {name=p1 lab=INP}
C {ipin.sym} -600 130 0 0 {name=p2 lab=INN}
C {ipin.sym} -600 160 0 0 {name=p3 lab=LAT}
C {opin.sym} -500 100 0 0 {name=p4 lab=Q}
C {opin.sym} -500 130 0 0 {name=p5 lab=QB}
C {iopin.sym} -500 160 0 0 {name=p6 lab=VDDD}
C {iopin.sym} -500 190 0 0 {name=p7 lab=VSSD}
