v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {himara_slice: one comparator of the flash: input switches, output-offset-stored preamplifier,
two coupling capacitors Cc, latch-side reset switches and the StrongARM with its SR latch.
Switch order, fixed inside the slice from its own copy of RST (Lee, doctoral thesis, MIT 2007,
section 4.2.4 and Figure 4-16):
 RST rises: CONNECT opens (one NOR delay), then SHORT closes (four inverter delays, one of them long), then EQ
            releases the preamp outputs, which settle to the preamp's own output offset on Cc.
 RST falls: the latch-side reset switches open first (RSTB, one inverter), SHORT opens three
            inverter delays later, CONNECT closes after two more and the NOR: in+ moves to VH while VH
            still tracks, so the source absorbs the inputs' charge.
 EQ (from the controller at capture) shorts the preamp outputs until SHORT has closed again.} -900 -760 0 0 0.25 0.25 {}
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
T {Cc 100 fF each (8.2 x 8.2 um, 1.5 fF/um2): against about 15 fF on the latch side the signal
keeps Cc/(Cc + C_latch + C_par) > 0.8; top plate on the floating latch side,
bottom plate (more parasitic) on the low-impedance preamp output} 460 -230 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -400 0 0 {name=MR1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -430 0 1 {name=l28 lab=VLB}
C {lab_pin.sym} 280 -400 0 0 {name=l29 lab=RSTB}
C {lab_pin.sym} 320 -370 0 1 {name=l30 lab=LP}
C {lab_pin.sym} 320 -400 0 1 {name=l31 lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -400 0 0 {name=MR2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -430 0 1 {name=l32 lab=VLB}
C {lab_pin.sym} 380 -400 0 0 {name=l33 lab=RSTB}
C {lab_pin.sym} 420 -370 0 1 {name=l34 lab=LN}
C {lab_pin.sym} 420 -400 0 1 {name=l35 lab=VDDD}
T {RST switches: latch side of Cc to VLB; a matched pair onto one node, so the reset leaves no
difference and their charge injection is common mode; the first switch to open} 460 -420 0 0 0.15 0.15 {}
C {capa.sym} 700 -300 0 0 {name=CW1 value=2f m=1}
C {lab_pin.sym} 700 -330 0 1 {name=l36 lab=LP}
C {lab_pin.sym} 700 -270 0 1 {name=l37 lab=VSSD}
C {capa.sym} 800 -300 0 0 {name=CW2 value=2f m=1}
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
