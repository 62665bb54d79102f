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
C {himara_preamp.sym} 0 0 0 0 {name=XP}
C {lab_pin.sym} -80 -40 0 0 {name=l1 lab=INX}
C {lab_pin.sym} -80 -20 0 0 {name=l2 lab=INND}
C {lab_pin.sym} -80 20 0 0 {name=l3 lab=EQL}
C {lab_pin.sym} -80 40 0 0 {name=l4 lab=VBP}
C {lab_pin.sym} 80 -40 0 1 {name=l5 lab=PO_P}
C {lab_pin.sym} 80 -20 0 1 {name=l6 lab=PO_N}
C {lab_pin.sym} 0 -80 0 1 {name=l7 lab=VDDA}
C {lab_pin.sym} 0 80 0 1 {name=l8 lab=VSSA}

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
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -300 0 0 {name=MS l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 -330 0 1 {name=l20 lab=TAP}
C {lab_pin.sym} -320 -300 0 0 {name=l21 lab=SHORT}
C {lab_pin.sym} -280 -270 0 1 {name=l22 lab=INX}
C {lab_pin.sym} -280 -300 0 1 {name=l23 lab=VSSA}
T {SHORT: in+ onto the tap during offset storage; NMOS is enough below 0.42 V
(VGS >= 0.66 V at slow); about 1.5 kohm into the preamp's gate} -250 -330 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -150 0 0 {name=MC l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 -180 0 1 {name=l24 lab=VH}
C {lab_pin.sym} -320 -150 0 0 {name=l25 lab=CONN}
C {lab_pin.sym} -280 -120 0 1 {name=l26 lab=INX}
C {lab_pin.sym} -280 -150 0 1 {name=l27 lab=VSSA}
T {CONNECT: in+ onto VH; same size as SHORT, so both inject alike} -250 -160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 0 0 0 {name=MD l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 -30 0 1 {name=l146 lab=TAP}
C {lab_pin.sym} -320 0 0 0 {name=l147 lab=VDDD}
C {lab_pin.sym} -280 30 0 1 {name=l148 lab=INND}
C {lab_pin.sym} -280 0 0 1 {name=l149 lab=VSSA}
T {in- sits on the tap always, through an always-on copy of CONNECT: both preamp inputs then see
the same switch resistance when the latch's kickback, through Cc and the pair's Cgd, bounces them;
without it a 0.5 mV input was decided by the tap's impedance, not by its sign} -250 10 0 0 0.15 0.15 {}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -600 0 0 {name=MB l=0.5u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -630 0 1 {name=l150 lab=VDDA}
C {lab_pin.sym} 680 -600 0 0 {name=l151 lab=VBP}
C {lab_pin.sym} 720 -570 0 1 {name=l152 lab=VLB}
C {lab_pin.sym} 720 -600 0 1 {name=l153 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 -500 0 0 {name=MBD l=0.42u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 870 -530 0 1 {name=l154 lab=VLB}
C {lab_pin.sym} 830 -500 0 0 {name=l155 lab=VLB}
C {lab_pin.sym} 870 -470 0 1 {name=l156 lab=VSSD}
C {lab_pin.sym} 870 -500 0 1 {name=l157 lab=VSSD}
C {sg13g2_pr/cap_cmim.sym} 1000 -500 0 0 {name=CB model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -530 0 1 {name=l158 lab=VLB}
C {lab_pin.sym} 1000 -470 0 1 {name=l159 lab=VSSD}
T {VLB, the latch side's reset level: 10 uA from the tail bias VBP (a copy of the DAC's IREF diode)
into an NMOS diode of the latch input's length (0.15/0.42 um): 0.70 V at tt, 0.80 slow, 0.62 fast,
so the StrongARM's input pair starts about 0.25 V above its VT at every corner. Reset to VDDD
(0.75 V above VT) made the pair's current-factor mismatch dominate: 10 mismatch samples of the latch
alone read about 20 mV sigma at 1.2 V common mode against about 5 mV at 0.75 V.
CB 0.2 pF holds VLB while 2 x Cc share charge with it at each reset} 700 -720 0 0 0.15 0.15 {}
C {capa.sym} 700 -300 0 0 {name=CW1 value=2f m=1}
C {lab_pin.sym} 700 -330 0 1 {name=l36 lab=LP}
C {lab_pin.sym} 700 -270 0 1 {name=l37 lab=VSSD}
C {capa.sym} 800 -300 0 0 {name=CW2 value=2f m=1}
C {lab_pin.sym} 800 -330 0 1 {name=l38 lab=LN}
C {lab_pin.sym} 800 -270 0 1 {name=l39 lab=VSSD}
C {capa.sym} 900 -300 0 0 {name=CW3 value=2f m=1}
C {lab_pin.sym} 900 -330 0 1 {name=l40 lab=INX}
C {lab_pin.sym} 900 -270 0 1 {name=l41 lab=VSSA}
T {wire-load estimates} 700 -250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 300 0 0 {name=MI1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -580 270 0 1 {name=l42 lab=VDDD}
C {lab_pin.sym} -620 300 0 0 {name=l43 lab=RST}
C {lab_pin.sym} -580 330 0 1 {name=l44 lab=RSTB}
C {lab_pin.sym} -580 300 0 1 {name=l45 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 400 0 0 {name=MI1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -580 370 0 1 {name=l46 lab=RSTB}
C {lab_pin.sym} -620 400 0 0 {name=l47 lab=RST}
C {lab_pin.sym} -580 430 0 1 {name=l48 lab=VSSD}
C {lab_pin.sym} -580 400 0 1 {name=l49 lab=VSSD}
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
C {sg13g2_pr/sg13_lv_pmos.sym} -300 600 0 0 {name=MI7P l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 570 0 1 {name=l138 lab=VDDD}
C {lab_pin.sym} -320 600 0 0 {name=l139 lab=N3}
C {lab_pin.sym} -280 630 0 1 {name=l140 lab=SHORT}
C {lab_pin.sym} -280 600 0 1 {name=l141 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 700 0 0 {name=MI7N l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 670 0 1 {name=l142 lab=SHORT}
C {lab_pin.sym} -320 700 0 0 {name=l143 lab=N3}
C {lab_pin.sym} -280 730 0 1 {name=l144 lab=VSSD}
C {lab_pin.sym} -280 700 0 1 {name=l145 lab=VSSD}
T {SHORT = RST after four inversions; drives the SHORT switch's gate} -340 750 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -150 300 0 0 {name=MI4P l=0.4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -130 270 0 1 {name=l66 lab=VDDD}
C {lab_pin.sym} -170 300 0 0 {name=l67 lab=SHORT}
C {lab_pin.sym} -130 330 0 1 {name=l68 lab=S1DB}
C {lab_pin.sym} -130 300 0 1 {name=l69 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -150 400 0 0 {name=MI4N l=0.4u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -130 370 0 1 {name=l70 lab=S1DB}
C {lab_pin.sym} -170 400 0 0 {name=l71 lab=SHORT}
C {lab_pin.sym} -130 430 0 1 {name=l72 lab=VSSD}
C {lab_pin.sym} -130 400 0 1 {name=l73 lab=VSSD}
T {long-channel: CONNECT waits for SHORT to open} -190 450 0 0 0.15 0.15 {}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 150 250 0 0 {name=MN1P l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 170 220 0 1 {name=l82 lab=VDDD}
C {lab_pin.sym} 130 250 0 0 {name=l83 lab=RST}
C {lab_pin.sym} 170 280 0 1 {name=l84 lab=NORM}
C {lab_pin.sym} 170 250 0 1 {name=l85 lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 350 0 0 {name=MN2P l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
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
T {EQL = EQ or not N1N: the controller's EQ from capture, held by the slice until SHORT has closed} 780 550 0 0 0.15 0.15 {}
C {ipin.sym} -900 600 0 0 {name=p1 lab=VH}
C {ipin.sym} -900 630 0 0 {name=p2 lab=TAP}
C {ipin.sym} -900 660 0 0 {name=p3 lab=VBP}
C {ipin.sym} -900 690 0 0 {name=p4 lab=RST}
C {ipin.sym} -900 720 0 0 {name=p5 lab=EQ}
C {ipin.sym} -900 750 0 0 {name=p6 lab=LAT}
C {opin.sym} -800 600 0 0 {name=p7 lab=Q}
C {opin.sym} -800 630 0 0 {name=p8 lab=QB}
C {iopin.sym} -800 660 0 0 {name=p9 lab=VDDA}
C {iopin.sym} -800 690 0 0 {name=p10 lab=VSSA}
C {iopin.sym} -800 720 0 0 {name=p11 lab=VDDD}
C {iopin.sym} -800 750 0 0 {name=p12 lab=VSSD}
