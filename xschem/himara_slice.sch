v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {himara_front.sym} -300 0 0 0 {name=XF}
C {lab_pin.sym} -380 -40 0 0 {name=lf1 lab=VH}
C {lab_pin.sym} -380 -20 0 0 {name=lf2 lab=TAP}
C {lab_pin.sym} -380 0 0 0 {name=lf3 lab=VBP}
C {lab_pin.sym} -380 20 0 0 {name=lf4 lab=RST}
C {lab_pin.sym} -380 40 0 0 {name=lf5 lab=EQ}
C {lab_pin.sym} -220 -40 0 1 {name=lf6 lab=PO_P}
C {lab_pin.sym} -220 -20 0 1 {name=lf7 lab=PO_N}
C {lab_pin.sym} -220 0 0 1 {name=lf8 lab=RSTB}
C {lab_pin.sym} -320 -80 0 1 {name=lf9 lab=VDDA}
C {lab_pin.sym} -300 -80 0 1 {name=lf10 lab=VDDD}
C {lab_pin.sym} -320 80 0 1 {name=lf11 lab=VSSA}
C {lab_pin.sym} -300 80 0 1 {name=lf12 lab=VSSD}
C {himara_latch.sym} 600 0 0 0 {name=XL}
C {lab_pin.sym} 520 -40 0 0 {name=l9 lab=LP}
C {lab_pin.sym} 520 -20 0 0 {name=l10 lab=LN}
C {lab_pin.sym} 520 40 0 0 {name=l11 lab=LAT}
C {lab_pin.sym} 680 -40 0 1 {name=l12 lab=Q}
C {lab_pin.sym} 680 -20 0 1 {name=l13 lab=QB}
C {lab_pin.sym} 600 -80 0 1 {name=l14 lab=VDDD}
C {lab_pin.sym} 600 80 0 1 {name=l15 lab=VSSD}
C {sg13g2_pr/cap_cmim.sym} 300 -200 0 0 {name=CC1 model=cap_cmim w=8.2e-6 l=8.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -230 0 1 {name=l16 lab=LP}
C {lab_pin.sym} 300 -170 0 1 {name=l17 lab=PO_P}
C {sg13g2_pr/cap_cmim.sym} 400 -200 0 0 {name=CC2 model=cap_cmim w=8.2e-6 l=8.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 -230 0 1 {name=l18 lab=LN}
C {lab_pin.sym} 400 -170 0 1 {name=l19 lab=PO_N}
T {Cc 100 fF (8.2 x 8.2 um): the latch side keeps 0.88 of the preamp's swing (slice bench, tt);
top plate on the floating latch side, bottom plate on the low-impedance preamp output} 460 -230 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -400 0 0 {name=MR1 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -430 0 1 {name=l28 lab=VLB}
C {lab_pin.sym} 280 -400 0 0 {name=l29 lab=RSTB}
C {lab_pin.sym} 320 -370 0 1 {name=l30 lab=LP}
C {lab_pin.sym} 320 -400 0 1 {name=l31 lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -400 0 0 {name=MR2 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -430 0 1 {name=l32 lab=VLB}
C {lab_pin.sym} 380 -400 0 0 {name=l33 lab=RSTB}
C {lab_pin.sym} 420 -370 0 1 {name=l34 lab=LN}
C {lab_pin.sym} 420 -400 0 1 {name=l35 lab=VDDD}
T {reset switches 6/0.13 um: 0.9 to 1.5 kohm passing VLB at every corner, tau about 0.2 ns;
1/0.13 um read 6 to 9 kohm and left the previous decision on Cc. A matched pair onto one node,
so their charge is common mode; they open first} 460 -420 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -550 0 0 {name=MRD l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -580 0 1 {name=l40 lab=VLB}
C {lab_pin.sym} 280 -550 0 0 {name=l41 lab=RST}
C {lab_pin.sym} 320 -520 0 1 {name=l42 lab=VLB}
C {lab_pin.sym} 320 -550 0 1 {name=l43 lab=VDDD}
T {dummy on VLB, driven the other way: takes back the charge that the two reset switches put
on the shared VLB as they open and close (30 of them moved VLB by 30 to 55 mV at slow)} 460 -570 0 0 0.15 0.15 {}
C {capa.sym} 700 -300 0 0 {name=CW1 value=2f m=1 lvs_ignore=open}
C {lab_pin.sym} 700 -330 0 1 {name=l36 lab=LP}
C {lab_pin.sym} 700 -270 0 1 {name=l37 lab=VSSD}
C {capa.sym} 800 -300 0 0 {name=CW2 value=2f m=1 lvs_ignore=open}
C {lab_pin.sym} 800 -330 0 1 {name=l38 lab=LN}
C {lab_pin.sym} 800 -270 0 1 {name=l39 lab=VSSD}
T {wire-load estimates} 700 -250 0 0 0.15 0.15 {}
C {ipin.sym} -900 600 0 0 {name=p1 lab=VH}
C {ipin.sym} -900 630 0 0 {name=p2 lab=TAP}
C {ipin.sym} -900 660 0 0 {name=p3 lab=VBP}
C {ipin.sym} -900 690 0 0 {name=p4 lab=VLB}
C {ipin.sym} -900 720 0 0 {name=p5 lab=RST}
C {ipin.sym} -900 750 0 0 {name=p6 lab=EQ}
C {ipin.sym} -900 780 0 0 {name=p7 lab=LAT}
C {opin.sym} -900 810 0 0 {name=p8 lab=Q}
C {opin.sym} -900 840 0 0 {name=p9 lab=QB}
C {iopin.sym} -900 870 0 0 {name=p10 lab=VDDA}
C {iopin.sym} -900 900 0 0 {name=p11 lab=VSSA}
C {iopin.sym} -900 930 0 0 {name=p12 lab=VDDD}
C {iopin.sym} -900 960 0 0 {name=p13 lab=VSSD}
