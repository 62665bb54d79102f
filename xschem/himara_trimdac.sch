v {xschem version=3.4.8RC file_version=1.3
}
G {}
K {}
V {}
S {}
E {}
T {reference: 10 units of 2/2 um, 1 uA each from IREF = 10 uA} -380 -725 0 0 0.2 0.2 {}
T {its cascode, 4/0.3 um in 2 fingers: the unit cascode's
current density, so XR sits where every branch's X sits} -380 -545 0 0 0.2 0.2 {}
T {fixed 86 units (258 devices of 2/2 um), always to TOP} 20 -725 0 0 0.2 0.2 {}
T {cascode 86 units (1.2/0.3 um, 2 fingers, each)} 20 -545 0 0 0.2 0.2 {}
T {bit 0: 1 unit(s)} 420 -725 0 0 0.2 0.2 {}
T {cascode to TOP} 420 -545 0 0 0.2 0.2 {}
T {cascode to dump} 680 -545 0 0 0.2 0.2 {}
T {bit 1: 2 unit(s)} 1120 -725 0 0 0.2 0.2 {}
T {cascode to TOP} 1120 -545 0 0 0.2 0.2 {}
T {cascode to dump} 1380 -545 0 0 0.2 0.2 {}
T {bit 2: 4 unit(s)} 1820 -725 0 0 0.2 0.2 {}
T {cascode to TOP} 1820 -545 0 0 0.2 0.2 {}
T {cascode to dump} 2080 -545 0 0 0.2 0.2 {}
T {bit 3: 8 unit(s)} 2520 -725 0 0 0.2 0.2 {}
T {cascode to TOP} 2520 -545 0 0 0.2 0.2 {}
T {cascode to dump} 2780 -545 0 0 0.2 0.2 {}
T {bit 4: 16 unit(s)} 3220 -725 0 0 0.2 0.2 {}
T {cascode to TOP} 3220 -545 0 0 0.2 0.2 {}
T {cascode to dump} 3480 -545 0 0 0.2 0.2 {}
T {2 devices: 2 uA into the NMOS mirror} -380 -125 0 0 0.2 0.2 {}
T {its cascode, 0.8/0.3 um: the unit cascodes' density} -380 75 0 0 0.2 0.2 {}
T {NMOS mirror 0.4/5 um: strong inversion, so the
VDS difference of MN1 and MN3 moves VBP's
current by 2 % at most (weak inversion: 10 %)} -380 275 0 0 0.2 0.2 {}
T {sinks 2 uA from MB} 20 275 0 0 0.2 0.2 {}
T {diode 1/8 um at 2 uA: VC = VDDA - VSG(MB) splits
the headroom evenly at slow, code 31: 0.28 V for
the unit mirror, 0.29 V for the cascode, 10 mV for the switch} 20 75 0 0 0.2 0.2 {}
T {sinks 9 uA from MPB: 0.36/5 um, so the tails carry 72 uA} -380 475 0 0 0.2 0.2 {}
T {tail bias diode: 10/0.5 um in 2 fingers of 5 um, 9 uA;
a tail of 80/0.5 um in 16 such fingers carries about 72 uA} 20 475 0 0 0.2 0.2 {}
T {VBP decoupling to VDDA, about 1 pF} -780 640 0 0 0.2 0.2 {}
T {wire: TOP line to the ladder, about 50 um} -880 790 0 0 0.2 0.2 {}
T {wire: mirror gate line across 361 devices} -630 790 0 0 0.2 0.2 {}
T {wire: cascode gate line} -380 790 0 0 0.2 0.2 {}
T {wire: tail bias line along 15 slices, about 450 um} -130 790 0 0 0.2 0.2 {}
T {himara_trimdac: 5-bit full-scale trim. One unit u = 3 uA is three devices of 2/2 um at the current density of the reference diode MR (10 devices, IREF = 10 uA), taken through its cascode MRC.} -900 -1250 0 0 0.25 0.25 {}
T {Every branch is made of whole units: fixed 86 u to TOP, and 1, 2, 4, 8, 16 u steered by TRIM[4:0].} -900 -1222 0 0 0.25 0.25 {}
T {Full scale FS(c) = (86 + c) u x R_ladder. Middle = (FS(0)+FS(31))/2 = 101.5 u; step = 1/101.5 = 0.985 %; span +-15.5/101.5 = +-15.27 %.} -900 -1194 0 0 0.25 0.25 {}
T {Steering is by PMOS switches under the cascodes: each bit's mirror MUb feeds MSTb toward TOP and MSDb toward the dump (VSSA), the one that is on with its gate at VSSA, the other at VDDA.} -900 -1166 0 0 0.25 0.25 {}
T {Every cascode gate stays at VC, so a TRIM change dumps no charge into VC: TOP is within 0.25 mV of its new value 20 ns after a step of up to 16 codes (the trim search changes TRIM within one transient). The always-on copies match every mirror's VSD,} -900 -1138 0 0 0.25 0.25 {}
T {and the switches (2/0.13 um a unit, about 10 mV) sit behind the cascodes. Unit mirror 2/2 um (moderate inversion, long L for output resistance and matching). The cascodes' drains load TOP, so they run at 2.5 uA per um of width (1.2/0.3 um a unit), and their} -900 -1110 0 0 0.25 0.25 {}
T {117 drains put about 0.14 pF on TOP at 100 MHz (0.35 pF at 4/1 um). Headroom at slow (1.08 V, -20 C, rppd wcs), code 31: TOP 0.50 V, unit mirror VSD 0.28 V and cascode VSD 0.29 V, 0.13 and 0.14 V above Vdsat (trim bench).} -900 -1082 0 0 0.25 0.25 {}
T {VBP: tail bias for the 15 preamps, from its own diode MPB (10/0.5 um, 2 fingers of 5 um, 9 uA), fed by an NMOS mirror, so the tails' kicks do not} -900 -1054 0 0 0.25 0.25 {}
T {reach the mirror gate IREF. A tail of 80/0.5 um in 16 fingers of 5 um carries about 72 uA. All PMOS bodies on VDDA, NMOS bodies on VSSA.} -900 -1026 0 0 0.25 0.25 {}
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
C {sg13g2_pr/sg13_lv_pmos.sym} -500 -700 0 0 {name=MR
l=2u
w=2u
ng=1
m=10
model=sg13_lv_pmos
spiceprefix=X}
N -520 -700 -550 -700 {lab=IREF}
C {lab_pin.sym} -550 -700 0 0 {name=l11 sig_type=std_logic lab=IREF}
N -480 -670 -480 -640 {lab=XR}
C {lab_pin.sym} -480 -640 0 1 {name=l12 sig_type=std_logic lab=XR}
N -480 -730 -480 -760 {lab=VDDA}
C {lab_pin.sym} -480 -760 0 1 {name=l13 sig_type=std_logic lab=VDDA}
N -480 -700 -440 -700 {lab=VDDA}
C {lab_pin.sym} -440 -700 0 1 {name=l14 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 -520 0 0 {name=MRC
l=0.3u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
N -520 -520 -550 -520 {lab=VC}
C {lab_pin.sym} -550 -520 0 0 {name=l15 sig_type=std_logic lab=VC}
N -480 -490 -480 -460 {lab=IREF}
C {lab_pin.sym} -480 -460 0 1 {name=l16 sig_type=std_logic lab=IREF}
N -480 -550 -480 -580 {lab=YR}
C {lab_pin.sym} -480 -580 0 1 {name=l17 sig_type=std_logic lab=YR}
N -480 -520 -440 -520 {lab=VDDA}
C {lab_pin.sym} -440 -520 0 1 {name=l18 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -700 0 0 {name=M86
l=2u
w=2u
ng=1
m=258
model=sg13_lv_pmos
spiceprefix=X}
N -120 -700 -150 -700 {lab=IREF}
C {lab_pin.sym} -150 -700 0 0 {name=l19 sig_type=std_logic lab=IREF}
N -80 -670 -80 -640 {lab=X86}
C {lab_pin.sym} -80 -640 0 1 {name=l20 sig_type=std_logic lab=X86}
N -80 -730 -80 -760 {lab=VDDA}
C {lab_pin.sym} -80 -760 0 1 {name=l21 sig_type=std_logic lab=VDDA}
N -80 -700 -40 -700 {lab=VDDA}
C {lab_pin.sym} -40 -700 0 1 {name=l22 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -520 0 0 {name=MC86
l=0.3u
w=1.2u
ng=2
m=86
model=sg13_lv_pmos
spiceprefix=X}
N -120 -520 -150 -520 {lab=VC}
C {lab_pin.sym} -150 -520 0 0 {name=l23 sig_type=std_logic lab=VC}
N -80 -490 -80 -460 {lab=TOP}
C {lab_pin.sym} -80 -460 0 1 {name=l24 sig_type=std_logic lab=TOP}
N -80 -550 -80 -580 {lab=Y86}
C {lab_pin.sym} -80 -580 0 1 {name=l25 sig_type=std_logic lab=Y86}
N -80 -520 -40 -520 {lab=VDDA}
C {lab_pin.sym} -40 -520 0 1 {name=l26 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -700 0 0 {name=MU0
l=2u
w=2u
ng=1
m=3
model=sg13_lv_pmos
spiceprefix=X}
N 280 -700 250 -700 {lab=IREF}
C {lab_pin.sym} 250 -700 0 0 {name=l27 sig_type=std_logic lab=IREF}
N 320 -670 320 -640 {lab=X0}
C {lab_pin.sym} 320 -640 0 1 {name=l28 sig_type=std_logic lab=X0}
N 320 -730 320 -760 {lab=VDDA}
C {lab_pin.sym} 320 -760 0 1 {name=l29 sig_type=std_logic lab=VDDA}
N 320 -700 360 -700 {lab=VDDA}
C {lab_pin.sym} 360 -700 0 1 {name=l30 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -520 0 0 {name=MT0
l=0.3u
w=1.2u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 280 -520 250 -520 {lab=VC}
C {lab_pin.sym} 250 -520 0 0 {name=l31 sig_type=std_logic lab=VC}
N 320 -490 320 -460 {lab=TOP}
C {lab_pin.sym} 320 -460 0 1 {name=l32 sig_type=std_logic lab=TOP}
N 320 -550 320 -580 {lab=YT0}
C {lab_pin.sym} 320 -580 0 1 {name=l33 sig_type=std_logic lab=YT0}
N 320 -520 360 -520 {lab=VDDA}
C {lab_pin.sym} 360 -520 0 1 {name=l34 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -520 0 0 {name=MD0
l=0.3u
w=1.2u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 540 -520 510 -520 {lab=VC}
C {lab_pin.sym} 510 -520 0 0 {name=l35 sig_type=std_logic lab=VC}
N 580 -490 580 -460 {lab=VSSA}
C {lab_pin.sym} 580 -460 0 1 {name=l36 sig_type=std_logic lab=VSSA}
N 580 -550 580 -580 {lab=YD0}
C {lab_pin.sym} 580 -580 0 1 {name=l37 sig_type=std_logic lab=YD0}
N 580 -520 620 -520 {lab=VDDA}
C {lab_pin.sym} 620 -520 0 1 {name=l38 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -300 0 0 {name=MI0P
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 280 -300 250 -300 {lab=TRIM0}
C {lab_pin.sym} 250 -300 0 0 {name=l39 sig_type=std_logic lab=TRIM0}
N 320 -270 320 -240 {lab=N0}
C {lab_pin.sym} 320 -240 0 1 {name=l40 sig_type=std_logic lab=N0}
N 320 -330 320 -360 {lab=VDDA}
C {lab_pin.sym} 320 -360 0 1 {name=l41 sig_type=std_logic lab=VDDA}
N 320 -300 360 -300 {lab=VDDA}
C {lab_pin.sym} 360 -300 0 1 {name=l42 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -150 0 0 {name=MI0N
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 280 -150 250 -150 {lab=TRIM0}
C {lab_pin.sym} 250 -150 0 0 {name=l43 sig_type=std_logic lab=TRIM0}
N 320 -180 320 -210 {lab=N0}
C {lab_pin.sym} 320 -210 0 1 {name=l44 sig_type=std_logic lab=N0}
N 320 -120 320 -90 {lab=VSSA}
C {lab_pin.sym} 320 -90 0 1 {name=l45 sig_type=std_logic lab=VSSA}
N 320 -150 360 -150 {lab=VSSA}
C {lab_pin.sym} 360 -150 0 1 {name=l46 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -300 0 0 {name=MB0P
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 540 -300 510 -300 {lab=N0}
C {lab_pin.sym} 510 -300 0 0 {name=l47 sig_type=std_logic lab=N0}
N 580 -270 580 -240 {lab=P0}
C {lab_pin.sym} 580 -240 0 1 {name=l48 sig_type=std_logic lab=P0}
N 580 -330 580 -360 {lab=VDDA}
C {lab_pin.sym} 580 -360 0 1 {name=l49 sig_type=std_logic lab=VDDA}
N 580 -300 620 -300 {lab=VDDA}
C {lab_pin.sym} 620 -300 0 1 {name=l50 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -150 0 0 {name=MB0N
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 540 -150 510 -150 {lab=N0}
C {lab_pin.sym} 510 -150 0 0 {name=l51 sig_type=std_logic lab=N0}
N 580 -180 580 -210 {lab=P0}
C {lab_pin.sym} 580 -210 0 1 {name=l52 sig_type=std_logic lab=P0}
N 580 -120 580 -90 {lab=VSSA}
C {lab_pin.sym} 580 -90 0 1 {name=l53 sig_type=std_logic lab=VSSA}
N 580 -150 620 -150 {lab=VSSA}
C {lab_pin.sym} 620 -150 0 1 {name=l54 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 50 0 0 {name=MGT0P
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 280 50 250 50 {lab=P0}
C {lab_pin.sym} 250 50 0 0 {name=l55 sig_type=std_logic lab=P0}
N 320 80 320 110 {lab=GT0}
C {lab_pin.sym} 320 110 0 1 {name=l56 sig_type=std_logic lab=GT0}
N 320 20 320 -10 {lab=VDDA}
C {lab_pin.sym} 320 -10 0 1 {name=l57 sig_type=std_logic lab=VDDA}
N 320 50 360 50 {lab=VDDA}
C {lab_pin.sym} 360 50 0 1 {name=l58 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=MGT0N
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 280 200 250 200 {lab=P0}
C {lab_pin.sym} 250 200 0 0 {name=l59 sig_type=std_logic lab=P0}
N 320 170 320 140 {lab=GT0}
C {lab_pin.sym} 320 140 0 1 {name=l60 sig_type=std_logic lab=GT0}
N 320 230 320 260 {lab=VSSA}
C {lab_pin.sym} 320 260 0 1 {name=l61 sig_type=std_logic lab=VSSA}
N 320 200 360 200 {lab=VSSA}
C {lab_pin.sym} 360 200 0 1 {name=l62 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 50 0 0 {name=MGD0P
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 540 50 510 50 {lab=N0}
C {lab_pin.sym} 510 50 0 0 {name=l63 sig_type=std_logic lab=N0}
N 580 80 580 110 {lab=GD0}
C {lab_pin.sym} 580 110 0 1 {name=l64 sig_type=std_logic lab=GD0}
N 580 20 580 -10 {lab=VDDA}
C {lab_pin.sym} 580 -10 0 1 {name=l65 sig_type=std_logic lab=VDDA}
N 580 50 620 50 {lab=VDDA}
C {lab_pin.sym} 620 50 0 1 {name=l66 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 200 0 0 {name=MGD0N
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 540 200 510 200 {lab=N0}
C {lab_pin.sym} 510 200 0 0 {name=l67 sig_type=std_logic lab=N0}
N 580 170 580 140 {lab=GD0}
C {lab_pin.sym} 580 140 0 1 {name=l68 sig_type=std_logic lab=GD0}
N 580 230 580 260 {lab=VSSA}
C {lab_pin.sym} 580 260 0 1 {name=l69 sig_type=std_logic lab=VSSA}
N 580 200 620 200 {lab=VSSA}
C {lab_pin.sym} 620 200 0 1 {name=l70 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -700 0 0 {name=MU1
l=2u
w=2u
ng=1
m=6
model=sg13_lv_pmos
spiceprefix=X}
N 980 -700 950 -700 {lab=IREF}
C {lab_pin.sym} 950 -700 0 0 {name=l71 sig_type=std_logic lab=IREF}
N 1020 -670 1020 -640 {lab=X1}
C {lab_pin.sym} 1020 -640 0 1 {name=l72 sig_type=std_logic lab=X1}
N 1020 -730 1020 -760 {lab=VDDA}
C {lab_pin.sym} 1020 -760 0 1 {name=l73 sig_type=std_logic lab=VDDA}
N 1020 -700 1060 -700 {lab=VDDA}
C {lab_pin.sym} 1060 -700 0 1 {name=l74 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -520 0 0 {name=MT1
l=0.3u
w=1.2u
ng=2
m=2
model=sg13_lv_pmos
spiceprefix=X}
N 980 -520 950 -520 {lab=VC}
C {lab_pin.sym} 950 -520 0 0 {name=l75 sig_type=std_logic lab=VC}
N 1020 -490 1020 -460 {lab=TOP}
C {lab_pin.sym} 1020 -460 0 1 {name=l76 sig_type=std_logic lab=TOP}
N 1020 -550 1020 -580 {lab=YT1}
C {lab_pin.sym} 1020 -580 0 1 {name=l77 sig_type=std_logic lab=YT1}
N 1020 -520 1060 -520 {lab=VDDA}
C {lab_pin.sym} 1060 -520 0 1 {name=l78 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 -520 0 0 {name=MD1
l=0.3u
w=1.2u
ng=2
m=2
model=sg13_lv_pmos
spiceprefix=X}
N 1240 -520 1210 -520 {lab=VC}
C {lab_pin.sym} 1210 -520 0 0 {name=l79 sig_type=std_logic lab=VC}
N 1280 -490 1280 -460 {lab=VSSA}
C {lab_pin.sym} 1280 -460 0 1 {name=l80 sig_type=std_logic lab=VSSA}
N 1280 -550 1280 -580 {lab=YD1}
C {lab_pin.sym} 1280 -580 0 1 {name=l81 sig_type=std_logic lab=YD1}
N 1280 -520 1320 -520 {lab=VDDA}
C {lab_pin.sym} 1320 -520 0 1 {name=l82 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -300 0 0 {name=MI1P
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 980 -300 950 -300 {lab=TRIM1}
C {lab_pin.sym} 950 -300 0 0 {name=l83 sig_type=std_logic lab=TRIM1}
N 1020 -270 1020 -240 {lab=N1}
C {lab_pin.sym} 1020 -240 0 1 {name=l84 sig_type=std_logic lab=N1}
N 1020 -330 1020 -360 {lab=VDDA}
C {lab_pin.sym} 1020 -360 0 1 {name=l85 sig_type=std_logic lab=VDDA}
N 1020 -300 1060 -300 {lab=VDDA}
C {lab_pin.sym} 1060 -300 0 1 {name=l86 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -150 0 0 {name=MI1N
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 980 -150 950 -150 {lab=TRIM1}
C {lab_pin.sym} 950 -150 0 0 {name=l87 sig_type=std_logic lab=TRIM1}
N 1020 -180 1020 -210 {lab=N1}
C {lab_pin.sym} 1020 -210 0 1 {name=l88 sig_type=std_logic lab=N1}
N 1020 -120 1020 -90 {lab=VSSA}
C {lab_pin.sym} 1020 -90 0 1 {name=l89 sig_type=std_logic lab=VSSA}
N 1020 -150 1060 -150 {lab=VSSA}
C {lab_pin.sym} 1060 -150 0 1 {name=l90 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 -300 0 0 {name=MB1P
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 1240 -300 1210 -300 {lab=N1}
C {lab_pin.sym} 1210 -300 0 0 {name=l91 sig_type=std_logic lab=N1}
N 1280 -270 1280 -240 {lab=P1}
C {lab_pin.sym} 1280 -240 0 1 {name=l92 sig_type=std_logic lab=P1}
N 1280 -330 1280 -360 {lab=VDDA}
C {lab_pin.sym} 1280 -360 0 1 {name=l93 sig_type=std_logic lab=VDDA}
N 1280 -300 1320 -300 {lab=VDDA}
C {lab_pin.sym} 1320 -300 0 1 {name=l94 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 -150 0 0 {name=MB1N
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 1240 -150 1210 -150 {lab=N1}
C {lab_pin.sym} 1210 -150 0 0 {name=l95 sig_type=std_logic lab=N1}
N 1280 -180 1280 -210 {lab=P1}
C {lab_pin.sym} 1280 -210 0 1 {name=l96 sig_type=std_logic lab=P1}
N 1280 -120 1280 -90 {lab=VSSA}
C {lab_pin.sym} 1280 -90 0 1 {name=l97 sig_type=std_logic lab=VSSA}
N 1280 -150 1320 -150 {lab=VSSA}
C {lab_pin.sym} 1320 -150 0 1 {name=l98 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 50 0 0 {name=MGT1P
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 980 50 950 50 {lab=P1}
C {lab_pin.sym} 950 50 0 0 {name=l99 sig_type=std_logic lab=P1}
N 1020 80 1020 110 {lab=GT1}
C {lab_pin.sym} 1020 110 0 1 {name=l100 sig_type=std_logic lab=GT1}
N 1020 20 1020 -10 {lab=VDDA}
C {lab_pin.sym} 1020 -10 0 1 {name=l101 sig_type=std_logic lab=VDDA}
N 1020 50 1060 50 {lab=VDDA}
C {lab_pin.sym} 1060 50 0 1 {name=l102 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 200 0 0 {name=MGT1N
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 980 200 950 200 {lab=P1}
C {lab_pin.sym} 950 200 0 0 {name=l103 sig_type=std_logic lab=P1}
N 1020 170 1020 140 {lab=GT1}
C {lab_pin.sym} 1020 140 0 1 {name=l104 sig_type=std_logic lab=GT1}
N 1020 230 1020 260 {lab=VSSA}
C {lab_pin.sym} 1020 260 0 1 {name=l105 sig_type=std_logic lab=VSSA}
N 1020 200 1060 200 {lab=VSSA}
C {lab_pin.sym} 1060 200 0 1 {name=l106 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 50 0 0 {name=MGD1P
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 1240 50 1210 50 {lab=N1}
C {lab_pin.sym} 1210 50 0 0 {name=l107 sig_type=std_logic lab=N1}
N 1280 80 1280 110 {lab=GD1}
C {lab_pin.sym} 1280 110 0 1 {name=l108 sig_type=std_logic lab=GD1}
N 1280 20 1280 -10 {lab=VDDA}
C {lab_pin.sym} 1280 -10 0 1 {name=l109 sig_type=std_logic lab=VDDA}
N 1280 50 1320 50 {lab=VDDA}
C {lab_pin.sym} 1320 50 0 1 {name=l110 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 200 0 0 {name=MGD1N
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 1240 200 1210 200 {lab=N1}
C {lab_pin.sym} 1210 200 0 0 {name=l111 sig_type=std_logic lab=N1}
N 1280 170 1280 140 {lab=GD1}
C {lab_pin.sym} 1280 140 0 1 {name=l112 sig_type=std_logic lab=GD1}
N 1280 230 1280 260 {lab=VSSA}
C {lab_pin.sym} 1280 260 0 1 {name=l113 sig_type=std_logic lab=VSSA}
N 1280 200 1320 200 {lab=VSSA}
C {lab_pin.sym} 1320 200 0 1 {name=l114 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -700 0 0 {name=MU2
l=2u
w=2u
ng=1
m=12
model=sg13_lv_pmos
spiceprefix=X}
N 1680 -700 1650 -700 {lab=IREF}
C {lab_pin.sym} 1650 -700 0 0 {name=l115 sig_type=std_logic lab=IREF}
N 1720 -670 1720 -640 {lab=X2}
C {lab_pin.sym} 1720 -640 0 1 {name=l116 sig_type=std_logic lab=X2}
N 1720 -730 1720 -760 {lab=VDDA}
C {lab_pin.sym} 1720 -760 0 1 {name=l117 sig_type=std_logic lab=VDDA}
N 1720 -700 1760 -700 {lab=VDDA}
C {lab_pin.sym} 1760 -700 0 1 {name=l118 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -520 0 0 {name=MT2
l=0.3u
w=1.2u
ng=2
m=4
model=sg13_lv_pmos
spiceprefix=X}
N 1680 -520 1650 -520 {lab=VC}
C {lab_pin.sym} 1650 -520 0 0 {name=l119 sig_type=std_logic lab=VC}
N 1720 -490 1720 -460 {lab=TOP}
C {lab_pin.sym} 1720 -460 0 1 {name=l120 sig_type=std_logic lab=TOP}
N 1720 -550 1720 -580 {lab=YT2}
C {lab_pin.sym} 1720 -580 0 1 {name=l121 sig_type=std_logic lab=YT2}
N 1720 -520 1760 -520 {lab=VDDA}
C {lab_pin.sym} 1760 -520 0 1 {name=l122 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1960 -520 0 0 {name=MD2
l=0.3u
w=1.2u
ng=2
m=4
model=sg13_lv_pmos
spiceprefix=X}
N 1940 -520 1910 -520 {lab=VC}
C {lab_pin.sym} 1910 -520 0 0 {name=l123 sig_type=std_logic lab=VC}
N 1980 -490 1980 -460 {lab=VSSA}
C {lab_pin.sym} 1980 -460 0 1 {name=l124 sig_type=std_logic lab=VSSA}
N 1980 -550 1980 -580 {lab=YD2}
C {lab_pin.sym} 1980 -580 0 1 {name=l125 sig_type=std_logic lab=YD2}
N 1980 -520 2020 -520 {lab=VDDA}
C {lab_pin.sym} 2020 -520 0 1 {name=l126 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -300 0 0 {name=MI2P
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 1680 -300 1650 -300 {lab=TRIM2}
C {lab_pin.sym} 1650 -300 0 0 {name=l127 sig_type=std_logic lab=TRIM2}
N 1720 -270 1720 -240 {lab=N2}
C {lab_pin.sym} 1720 -240 0 1 {name=l128 sig_type=std_logic lab=N2}
N 1720 -330 1720 -360 {lab=VDDA}
C {lab_pin.sym} 1720 -360 0 1 {name=l129 sig_type=std_logic lab=VDDA}
N 1720 -300 1760 -300 {lab=VDDA}
C {lab_pin.sym} 1760 -300 0 1 {name=l130 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -150 0 0 {name=MI2N
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 1680 -150 1650 -150 {lab=TRIM2}
C {lab_pin.sym} 1650 -150 0 0 {name=l131 sig_type=std_logic lab=TRIM2}
N 1720 -180 1720 -210 {lab=N2}
C {lab_pin.sym} 1720 -210 0 1 {name=l132 sig_type=std_logic lab=N2}
N 1720 -120 1720 -90 {lab=VSSA}
C {lab_pin.sym} 1720 -90 0 1 {name=l133 sig_type=std_logic lab=VSSA}
N 1720 -150 1760 -150 {lab=VSSA}
C {lab_pin.sym} 1760 -150 0 1 {name=l134 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1960 -300 0 0 {name=MB2P
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 1940 -300 1910 -300 {lab=N2}
C {lab_pin.sym} 1910 -300 0 0 {name=l135 sig_type=std_logic lab=N2}
N 1980 -270 1980 -240 {lab=P2}
C {lab_pin.sym} 1980 -240 0 1 {name=l136 sig_type=std_logic lab=P2}
N 1980 -330 1980 -360 {lab=VDDA}
C {lab_pin.sym} 1980 -360 0 1 {name=l137 sig_type=std_logic lab=VDDA}
N 1980 -300 2020 -300 {lab=VDDA}
C {lab_pin.sym} 2020 -300 0 1 {name=l138 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1960 -150 0 0 {name=MB2N
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 1940 -150 1910 -150 {lab=N2}
C {lab_pin.sym} 1910 -150 0 0 {name=l139 sig_type=std_logic lab=N2}
N 1980 -180 1980 -210 {lab=P2}
C {lab_pin.sym} 1980 -210 0 1 {name=l140 sig_type=std_logic lab=P2}
N 1980 -120 1980 -90 {lab=VSSA}
C {lab_pin.sym} 1980 -90 0 1 {name=l141 sig_type=std_logic lab=VSSA}
N 1980 -150 2020 -150 {lab=VSSA}
C {lab_pin.sym} 2020 -150 0 1 {name=l142 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 50 0 0 {name=MGT2P
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 1680 50 1650 50 {lab=P2}
C {lab_pin.sym} 1650 50 0 0 {name=l143 sig_type=std_logic lab=P2}
N 1720 80 1720 110 {lab=GT2}
C {lab_pin.sym} 1720 110 0 1 {name=l144 sig_type=std_logic lab=GT2}
N 1720 20 1720 -10 {lab=VDDA}
C {lab_pin.sym} 1720 -10 0 1 {name=l145 sig_type=std_logic lab=VDDA}
N 1720 50 1760 50 {lab=VDDA}
C {lab_pin.sym} 1760 50 0 1 {name=l146 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 200 0 0 {name=MGT2N
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 1680 200 1650 200 {lab=P2}
C {lab_pin.sym} 1650 200 0 0 {name=l147 sig_type=std_logic lab=P2}
N 1720 170 1720 140 {lab=GT2}
C {lab_pin.sym} 1720 140 0 1 {name=l148 sig_type=std_logic lab=GT2}
N 1720 230 1720 260 {lab=VSSA}
C {lab_pin.sym} 1720 260 0 1 {name=l149 sig_type=std_logic lab=VSSA}
N 1720 200 1760 200 {lab=VSSA}
C {lab_pin.sym} 1760 200 0 1 {name=l150 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1960 50 0 0 {name=MGD2P
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 1940 50 1910 50 {lab=N2}
C {lab_pin.sym} 1910 50 0 0 {name=l151 sig_type=std_logic lab=N2}
N 1980 80 1980 110 {lab=GD2}
C {lab_pin.sym} 1980 110 0 1 {name=l152 sig_type=std_logic lab=GD2}
N 1980 20 1980 -10 {lab=VDDA}
C {lab_pin.sym} 1980 -10 0 1 {name=l153 sig_type=std_logic lab=VDDA}
N 1980 50 2020 50 {lab=VDDA}
C {lab_pin.sym} 2020 50 0 1 {name=l154 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1960 200 0 0 {name=MGD2N
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 1940 200 1910 200 {lab=N2}
C {lab_pin.sym} 1910 200 0 0 {name=l155 sig_type=std_logic lab=N2}
N 1980 170 1980 140 {lab=GD2}
C {lab_pin.sym} 1980 140 0 1 {name=l156 sig_type=std_logic lab=GD2}
N 1980 230 1980 260 {lab=VSSA}
C {lab_pin.sym} 1980 260 0 1 {name=l157 sig_type=std_logic lab=VSSA}
N 1980 200 2020 200 {lab=VSSA}
C {lab_pin.sym} 2020 200 0 1 {name=l158 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -700 0 0 {name=MU3
l=2u
w=2u
ng=1
m=24
model=sg13_lv_pmos
spiceprefix=X}
N 2380 -700 2350 -700 {lab=IREF}
C {lab_pin.sym} 2350 -700 0 0 {name=l159 sig_type=std_logic lab=IREF}
N 2420 -670 2420 -640 {lab=X3}
C {lab_pin.sym} 2420 -640 0 1 {name=l160 sig_type=std_logic lab=X3}
N 2420 -730 2420 -760 {lab=VDDA}
C {lab_pin.sym} 2420 -760 0 1 {name=l161 sig_type=std_logic lab=VDDA}
N 2420 -700 2460 -700 {lab=VDDA}
C {lab_pin.sym} 2460 -700 0 1 {name=l162 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -520 0 0 {name=MT3
l=0.3u
w=1.2u
ng=2
m=8
model=sg13_lv_pmos
spiceprefix=X}
N 2380 -520 2350 -520 {lab=VC}
C {lab_pin.sym} 2350 -520 0 0 {name=l163 sig_type=std_logic lab=VC}
N 2420 -490 2420 -460 {lab=TOP}
C {lab_pin.sym} 2420 -460 0 1 {name=l164 sig_type=std_logic lab=TOP}
N 2420 -550 2420 -580 {lab=YT3}
C {lab_pin.sym} 2420 -580 0 1 {name=l165 sig_type=std_logic lab=YT3}
N 2420 -520 2460 -520 {lab=VDDA}
C {lab_pin.sym} 2460 -520 0 1 {name=l166 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 2660 -520 0 0 {name=MD3
l=0.3u
w=1.2u
ng=2
m=8
model=sg13_lv_pmos
spiceprefix=X}
N 2640 -520 2610 -520 {lab=VC}
C {lab_pin.sym} 2610 -520 0 0 {name=l167 sig_type=std_logic lab=VC}
N 2680 -490 2680 -460 {lab=VSSA}
C {lab_pin.sym} 2680 -460 0 1 {name=l168 sig_type=std_logic lab=VSSA}
N 2680 -550 2680 -580 {lab=YD3}
C {lab_pin.sym} 2680 -580 0 1 {name=l169 sig_type=std_logic lab=YD3}
N 2680 -520 2720 -520 {lab=VDDA}
C {lab_pin.sym} 2720 -520 0 1 {name=l170 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -300 0 0 {name=MI3P
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 2380 -300 2350 -300 {lab=TRIM3}
C {lab_pin.sym} 2350 -300 0 0 {name=l171 sig_type=std_logic lab=TRIM3}
N 2420 -270 2420 -240 {lab=N3}
C {lab_pin.sym} 2420 -240 0 1 {name=l172 sig_type=std_logic lab=N3}
N 2420 -330 2420 -360 {lab=VDDA}
C {lab_pin.sym} 2420 -360 0 1 {name=l173 sig_type=std_logic lab=VDDA}
N 2420 -300 2460 -300 {lab=VDDA}
C {lab_pin.sym} 2460 -300 0 1 {name=l174 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -150 0 0 {name=MI3N
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 2380 -150 2350 -150 {lab=TRIM3}
C {lab_pin.sym} 2350 -150 0 0 {name=l175 sig_type=std_logic lab=TRIM3}
N 2420 -180 2420 -210 {lab=N3}
C {lab_pin.sym} 2420 -210 0 1 {name=l176 sig_type=std_logic lab=N3}
N 2420 -120 2420 -90 {lab=VSSA}
C {lab_pin.sym} 2420 -90 0 1 {name=l177 sig_type=std_logic lab=VSSA}
N 2420 -150 2460 -150 {lab=VSSA}
C {lab_pin.sym} 2460 -150 0 1 {name=l178 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 2660 -300 0 0 {name=MB3P
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 2640 -300 2610 -300 {lab=N3}
C {lab_pin.sym} 2610 -300 0 0 {name=l179 sig_type=std_logic lab=N3}
N 2680 -270 2680 -240 {lab=P3}
C {lab_pin.sym} 2680 -240 0 1 {name=l180 sig_type=std_logic lab=P3}
N 2680 -330 2680 -360 {lab=VDDA}
C {lab_pin.sym} 2680 -360 0 1 {name=l181 sig_type=std_logic lab=VDDA}
N 2680 -300 2720 -300 {lab=VDDA}
C {lab_pin.sym} 2720 -300 0 1 {name=l182 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 2660 -150 0 0 {name=MB3N
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 2640 -150 2610 -150 {lab=N3}
C {lab_pin.sym} 2610 -150 0 0 {name=l183 sig_type=std_logic lab=N3}
N 2680 -180 2680 -210 {lab=P3}
C {lab_pin.sym} 2680 -210 0 1 {name=l184 sig_type=std_logic lab=P3}
N 2680 -120 2680 -90 {lab=VSSA}
C {lab_pin.sym} 2680 -90 0 1 {name=l185 sig_type=std_logic lab=VSSA}
N 2680 -150 2720 -150 {lab=VSSA}
C {lab_pin.sym} 2720 -150 0 1 {name=l186 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 50 0 0 {name=MGT3P
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 2380 50 2350 50 {lab=P3}
C {lab_pin.sym} 2350 50 0 0 {name=l187 sig_type=std_logic lab=P3}
N 2420 80 2420 110 {lab=GT3}
C {lab_pin.sym} 2420 110 0 1 {name=l188 sig_type=std_logic lab=GT3}
N 2420 20 2420 -10 {lab=VDDA}
C {lab_pin.sym} 2420 -10 0 1 {name=l189 sig_type=std_logic lab=VDDA}
N 2420 50 2460 50 {lab=VDDA}
C {lab_pin.sym} 2460 50 0 1 {name=l190 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 200 0 0 {name=MGT3N
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 2380 200 2350 200 {lab=P3}
C {lab_pin.sym} 2350 200 0 0 {name=l191 sig_type=std_logic lab=P3}
N 2420 170 2420 140 {lab=GT3}
C {lab_pin.sym} 2420 140 0 1 {name=l192 sig_type=std_logic lab=GT3}
N 2420 230 2420 260 {lab=VSSA}
C {lab_pin.sym} 2420 260 0 1 {name=l193 sig_type=std_logic lab=VSSA}
N 2420 200 2460 200 {lab=VSSA}
C {lab_pin.sym} 2460 200 0 1 {name=l194 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 2660 50 0 0 {name=MGD3P
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 2640 50 2610 50 {lab=N3}
C {lab_pin.sym} 2610 50 0 0 {name=l195 sig_type=std_logic lab=N3}
N 2680 80 2680 110 {lab=GD3}
C {lab_pin.sym} 2680 110 0 1 {name=l196 sig_type=std_logic lab=GD3}
N 2680 20 2680 -10 {lab=VDDA}
C {lab_pin.sym} 2680 -10 0 1 {name=l197 sig_type=std_logic lab=VDDA}
N 2680 50 2720 50 {lab=VDDA}
C {lab_pin.sym} 2720 50 0 1 {name=l198 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 2660 200 0 0 {name=MGD3N
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 2640 200 2610 200 {lab=N3}
C {lab_pin.sym} 2610 200 0 0 {name=l199 sig_type=std_logic lab=N3}
N 2680 170 2680 140 {lab=GD3}
C {lab_pin.sym} 2680 140 0 1 {name=l200 sig_type=std_logic lab=GD3}
N 2680 230 2680 260 {lab=VSSA}
C {lab_pin.sym} 2680 260 0 1 {name=l201 sig_type=std_logic lab=VSSA}
N 2680 200 2720 200 {lab=VSSA}
C {lab_pin.sym} 2720 200 0 1 {name=l202 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 -700 0 0 {name=MU4
l=2u
w=2u
ng=1
m=48
model=sg13_lv_pmos
spiceprefix=X}
N 3080 -700 3050 -700 {lab=IREF}
C {lab_pin.sym} 3050 -700 0 0 {name=l203 sig_type=std_logic lab=IREF}
N 3120 -670 3120 -640 {lab=X4}
C {lab_pin.sym} 3120 -640 0 1 {name=l204 sig_type=std_logic lab=X4}
N 3120 -730 3120 -760 {lab=VDDA}
C {lab_pin.sym} 3120 -760 0 1 {name=l205 sig_type=std_logic lab=VDDA}
N 3120 -700 3160 -700 {lab=VDDA}
C {lab_pin.sym} 3160 -700 0 1 {name=l206 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 -520 0 0 {name=MT4
l=0.3u
w=1.2u
ng=2
m=16
model=sg13_lv_pmos
spiceprefix=X}
N 3080 -520 3050 -520 {lab=VC}
C {lab_pin.sym} 3050 -520 0 0 {name=l207 sig_type=std_logic lab=VC}
N 3120 -490 3120 -460 {lab=TOP}
C {lab_pin.sym} 3120 -460 0 1 {name=l208 sig_type=std_logic lab=TOP}
N 3120 -550 3120 -580 {lab=YT4}
C {lab_pin.sym} 3120 -580 0 1 {name=l209 sig_type=std_logic lab=YT4}
N 3120 -520 3160 -520 {lab=VDDA}
C {lab_pin.sym} 3160 -520 0 1 {name=l210 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 3360 -520 0 0 {name=MD4
l=0.3u
w=1.2u
ng=2
m=16
model=sg13_lv_pmos
spiceprefix=X}
N 3340 -520 3310 -520 {lab=VC}
C {lab_pin.sym} 3310 -520 0 0 {name=l211 sig_type=std_logic lab=VC}
N 3380 -490 3380 -460 {lab=VSSA}
C {lab_pin.sym} 3380 -460 0 1 {name=l212 sig_type=std_logic lab=VSSA}
N 3380 -550 3380 -580 {lab=YD4}
C {lab_pin.sym} 3380 -580 0 1 {name=l213 sig_type=std_logic lab=YD4}
N 3380 -520 3420 -520 {lab=VDDA}
C {lab_pin.sym} 3420 -520 0 1 {name=l214 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 -300 0 0 {name=MI4P
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 3080 -300 3050 -300 {lab=TRIM4}
C {lab_pin.sym} 3050 -300 0 0 {name=l215 sig_type=std_logic lab=TRIM4}
N 3120 -270 3120 -240 {lab=N4}
C {lab_pin.sym} 3120 -240 0 1 {name=l216 sig_type=std_logic lab=N4}
N 3120 -330 3120 -360 {lab=VDDA}
C {lab_pin.sym} 3120 -360 0 1 {name=l217 sig_type=std_logic lab=VDDA}
N 3120 -300 3160 -300 {lab=VDDA}
C {lab_pin.sym} 3160 -300 0 1 {name=l218 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 -150 0 0 {name=MI4N
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 3080 -150 3050 -150 {lab=TRIM4}
C {lab_pin.sym} 3050 -150 0 0 {name=l219 sig_type=std_logic lab=TRIM4}
N 3120 -180 3120 -210 {lab=N4}
C {lab_pin.sym} 3120 -210 0 1 {name=l220 sig_type=std_logic lab=N4}
N 3120 -120 3120 -90 {lab=VSSA}
C {lab_pin.sym} 3120 -90 0 1 {name=l221 sig_type=std_logic lab=VSSA}
N 3120 -150 3160 -150 {lab=VSSA}
C {lab_pin.sym} 3160 -150 0 1 {name=l222 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 3360 -300 0 0 {name=MB4P
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 3340 -300 3310 -300 {lab=N4}
C {lab_pin.sym} 3310 -300 0 0 {name=l223 sig_type=std_logic lab=N4}
N 3380 -270 3380 -240 {lab=P4}
C {lab_pin.sym} 3380 -240 0 1 {name=l224 sig_type=std_logic lab=P4}
N 3380 -330 3380 -360 {lab=VDDA}
C {lab_pin.sym} 3380 -360 0 1 {name=l225 sig_type=std_logic lab=VDDA}
N 3380 -300 3420 -300 {lab=VDDA}
C {lab_pin.sym} 3420 -300 0 1 {name=l226 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 3360 -150 0 0 {name=MB4N
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 3340 -150 3310 -150 {lab=N4}
C {lab_pin.sym} 3310 -150 0 0 {name=l227 sig_type=std_logic lab=N4}
N 3380 -180 3380 -210 {lab=P4}
C {lab_pin.sym} 3380 -210 0 1 {name=l228 sig_type=std_logic lab=P4}
N 3380 -120 3380 -90 {lab=VSSA}
C {lab_pin.sym} 3380 -90 0 1 {name=l229 sig_type=std_logic lab=VSSA}
N 3380 -150 3420 -150 {lab=VSSA}
C {lab_pin.sym} 3420 -150 0 1 {name=l230 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 50 0 0 {name=MGT4P
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 3080 50 3050 50 {lab=P4}
C {lab_pin.sym} 3050 50 0 0 {name=l231 sig_type=std_logic lab=P4}
N 3120 80 3120 110 {lab=GT4}
C {lab_pin.sym} 3120 110 0 1 {name=l232 sig_type=std_logic lab=GT4}
N 3120 20 3120 -10 {lab=VDDA}
C {lab_pin.sym} 3120 -10 0 1 {name=l233 sig_type=std_logic lab=VDDA}
N 3120 50 3160 50 {lab=VDDA}
C {lab_pin.sym} 3160 50 0 1 {name=l234 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 200 0 0 {name=MGT4N
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 3080 200 3050 200 {lab=P4}
C {lab_pin.sym} 3050 200 0 0 {name=l235 sig_type=std_logic lab=P4}
N 3120 170 3120 140 {lab=GT4}
C {lab_pin.sym} 3120 140 0 1 {name=l236 sig_type=std_logic lab=GT4}
N 3120 230 3120 260 {lab=VSSA}
C {lab_pin.sym} 3120 260 0 1 {name=l237 sig_type=std_logic lab=VSSA}
N 3120 200 3160 200 {lab=VSSA}
C {lab_pin.sym} 3160 200 0 1 {name=l238 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 3360 50 0 0 {name=MGD4P
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 3340 50 3310 50 {lab=N4}
C {lab_pin.sym} 3310 50 0 0 {name=l239 sig_type=std_logic lab=N4}
N 3380 80 3380 110 {lab=GD4}
C {lab_pin.sym} 3380 110 0 1 {name=l240 sig_type=std_logic lab=GD4}
N 3380 20 3380 -10 {lab=VDDA}
C {lab_pin.sym} 3380 -10 0 1 {name=l241 sig_type=std_logic lab=VDDA}
N 3380 50 3420 50 {lab=VDDA}
C {lab_pin.sym} 3420 50 0 1 {name=l242 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 3360 200 0 0 {name=MGD4N
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 3340 200 3310 200 {lab=N4}
C {lab_pin.sym} 3310 200 0 0 {name=l243 sig_type=std_logic lab=N4}
N 3380 170 3380 140 {lab=GD4}
C {lab_pin.sym} 3380 140 0 1 {name=l244 sig_type=std_logic lab=GD4}
N 3380 230 3380 260 {lab=VSSA}
C {lab_pin.sym} 3380 260 0 1 {name=l245 sig_type=std_logic lab=VSSA}
N 3380 200 3420 200 {lab=VSSA}
C {lab_pin.sym} 3420 200 0 1 {name=l246 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 -100 0 0 {name=MBP
l=2u
w=2u
ng=1
m=2
model=sg13_lv_pmos
spiceprefix=X}
N -520 -100 -550 -100 {lab=IREF}
C {lab_pin.sym} -550 -100 0 0 {name=l247 sig_type=std_logic lab=IREF}
N -480 -70 -480 -40 {lab=XBP}
C {lab_pin.sym} -480 -40 0 1 {name=l248 sig_type=std_logic lab=XBP}
N -480 -130 -480 -160 {lab=VDDA}
C {lab_pin.sym} -480 -160 0 1 {name=l249 sig_type=std_logic lab=VDDA}
N -480 -100 -440 -100 {lab=VDDA}
C {lab_pin.sym} -440 -100 0 1 {name=l250 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 100 0 0 {name=MBPC
l=0.3u
w=0.8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
N -520 100 -550 100 {lab=VC}
C {lab_pin.sym} -550 100 0 0 {name=l251 sig_type=std_logic lab=VC}
N -480 130 -480 160 {lab=NB}
C {lab_pin.sym} -480 160 0 1 {name=l252 sig_type=std_logic lab=NB}
N -480 70 -480 40 {lab=YBP}
C {lab_pin.sym} -480 40 0 1 {name=l253 sig_type=std_logic lab=YBP}
N -480 100 -440 100 {lab=VDDA}
C {lab_pin.sym} -440 100 0 1 {name=l254 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 300 0 0 {name=MN1
l=5u
w=0.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N -520 300 -550 300 {lab=NB}
C {lab_pin.sym} -550 300 0 0 {name=l255 sig_type=std_logic lab=NB}
N -480 270 -480 240 {lab=NB}
C {lab_pin.sym} -480 240 0 1 {name=l256 sig_type=std_logic lab=NB}
N -480 330 -480 360 {lab=VSSA}
C {lab_pin.sym} -480 360 0 1 {name=l257 sig_type=std_logic lab=VSSA}
N -480 300 -440 300 {lab=VSSA}
C {lab_pin.sym} -440 300 0 1 {name=l258 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 300 0 0 {name=MN2
l=5u
w=0.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N -120 300 -150 300 {lab=NB}
C {lab_pin.sym} -150 300 0 0 {name=l259 sig_type=std_logic lab=NB}
N -80 270 -80 240 {lab=VC}
C {lab_pin.sym} -80 240 0 1 {name=l260 sig_type=std_logic lab=VC}
N -80 330 -80 360 {lab=VSSA}
C {lab_pin.sym} -80 360 0 1 {name=l261 sig_type=std_logic lab=VSSA}
N -80 300 -40 300 {lab=VSSA}
C {lab_pin.sym} -40 300 0 1 {name=l262 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 100 0 0 {name=MB
l=8u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N -120 100 -150 100 {lab=VC}
C {lab_pin.sym} -150 100 0 0 {name=l263 sig_type=std_logic lab=VC}
N -80 130 -80 160 {lab=VC}
C {lab_pin.sym} -80 160 0 1 {name=l264 sig_type=std_logic lab=VC}
N -80 70 -80 40 {lab=VDDA}
C {lab_pin.sym} -80 40 0 1 {name=l265 sig_type=std_logic lab=VDDA}
N -80 100 -40 100 {lab=VDDA}
C {lab_pin.sym} -40 100 0 1 {name=l266 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 500 0 0 {name=MN3
l=5u
w=0.36u
ng=1
m=5
model=sg13_lv_nmos
spiceprefix=X}
N -520 500 -550 500 {lab=NB}
C {lab_pin.sym} -550 500 0 0 {name=l267 sig_type=std_logic lab=NB}
N -480 470 -480 440 {lab=VBP}
C {lab_pin.sym} -480 440 0 1 {name=l268 sig_type=std_logic lab=VBP}
N -480 530 -480 560 {lab=VSSA}
C {lab_pin.sym} -480 560 0 1 {name=l269 sig_type=std_logic lab=VSSA}
N -480 500 -440 500 {lab=VSSA}
C {lab_pin.sym} -440 500 0 1 {name=l270 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 500 0 0 {name=MPB
l=0.5u
w=10u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
N -120 500 -150 500 {lab=VBP}
C {lab_pin.sym} -150 500 0 0 {name=l271 sig_type=std_logic lab=VBP}
N -80 530 -80 560 {lab=VBP}
C {lab_pin.sym} -80 560 0 1 {name=l272 sig_type=std_logic lab=VBP}
N -80 470 -80 440 {lab=VDDA}
C {lab_pin.sym} -80 440 0 1 {name=l273 sig_type=std_logic lab=VDDA}
N -80 500 -40 500 {lab=VDDA}
C {lab_pin.sym} -40 500 0 1 {name=l274 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/cap_cmim.sym} -800 650 0 0 {name=CVBP
model=cap_cmim
w=25.8e-6
l=25.8e-6
m=1
spiceprefix=X}
N -800 620 -800 590 {lab=VDDA}
C {lab_pin.sym} -800 590 0 1 {name=l275 sig_type=std_logic lab=VDDA}
N -800 680 -800 710 {lab=VBP}
C {lab_pin.sym} -800 710 0 1 {name=l276 sig_type=std_logic lab=VBP}
C {sg13g2_pr/cap_cpara.sym} -900 800 0 0 {name=CWTOP
model=cparasitic
C=5f
spiceprefix=X}
N -900 770 -900 740 {lab=TOP}
C {lab_pin.sym} -900 740 0 1 {name=l277 sig_type=std_logic lab=TOP}
N -900 830 -900 860 {lab=VSSA}
C {lab_pin.sym} -900 860 0 1 {name=l278 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} -650 800 0 0 {name=CWIREF
model=cparasitic
C=30f
spiceprefix=X}
N -650 770 -650 740 {lab=IREF}
C {lab_pin.sym} -650 740 0 1 {name=l279 sig_type=std_logic lab=IREF}
N -650 830 -650 860 {lab=VSSA}
C {lab_pin.sym} -650 860 0 1 {name=l280 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} -400 800 0 0 {name=CWVC
model=cparasitic
C=10f
spiceprefix=X}
N -400 770 -400 740 {lab=VC}
C {lab_pin.sym} -400 740 0 1 {name=l281 sig_type=std_logic lab=VC}
N -400 830 -400 860 {lab=VSSA}
C {lab_pin.sym} -400 860 0 1 {name=l282 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} -150 800 0 0 {name=CWVBP
model=cparasitic
C=45f
spiceprefix=X}
N -150 770 -150 740 {lab=VBP}
C {lab_pin.sym} -150 740 0 1 {name=l283 sig_type=std_logic lab=VBP}
N -150 830 -150 860 {lab=VDDA}
C {lab_pin.sym} -150 860 0 1 {name=l284 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/cap_cmim.sym} -300 650 0 0 {name=CVC
model=cap_cmim
w=36.5e-6
l=36.5e-6
m=1
spiceprefix=X}
N -300 620 -300 590 {lab=VDDA}
C {lab_pin.sym} -300 590 0 1 {name=l285 sig_type=std_logic lab=VDDA}
N -300 680 -300 710 {lab=VC}
C {lab_pin.sym} -300 710 0 1 {name=l286 sig_type=std_logic lab=VC}
T {VC decoupling to VDDA, 2 pF: the cascode gates then stay put when the
preamps kick TOP, so the mirrors' drains do not follow TOP back into it} -280 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -900 0 0 {name=MST0
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 280 -900 250 -900 {lab=GT0}
C {lab_pin.sym} 250 -900 0 0 {name=l287 sig_type=std_logic lab=GT0}
N 320 -870 320 -840 {lab=YT0}
C {lab_pin.sym} 320 -840 0 1 {name=l288 sig_type=std_logic lab=YT0}
N 320 -930 320 -960 {lab=X0}
C {lab_pin.sym} 320 -960 0 1 {name=l289 sig_type=std_logic lab=X0}
N 320 -900 360 -900 {lab=VDDA}
C {lab_pin.sym} 360 -900 0 1 {name=l290 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -900 0 0 {name=MSD0
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 540 -900 510 -900 {lab=GD0}
C {lab_pin.sym} 510 -900 0 0 {name=l291 sig_type=std_logic lab=GD0}
N 580 -870 580 -840 {lab=YD0}
C {lab_pin.sym} 580 -840 0 1 {name=l292 sig_type=std_logic lab=YD0}
N 580 -930 580 -960 {lab=X0}
C {lab_pin.sym} 580 -960 0 1 {name=l293 sig_type=std_logic lab=X0}
N 580 -900 620 -900 {lab=VDDA}
C {lab_pin.sym} 620 -900 0 1 {name=l294 sig_type=std_logic lab=VDDA}
T {switch to TOP, 1 unit(s)} 320 -1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -900 0 0 {name=MST1
l=0.13u
w=2u
ng=1
m=2
model=sg13_lv_pmos
spiceprefix=X}
N 980 -900 950 -900 {lab=GT1}
C {lab_pin.sym} 950 -900 0 0 {name=l295 sig_type=std_logic lab=GT1}
N 1020 -870 1020 -840 {lab=YT1}
C {lab_pin.sym} 1020 -840 0 1 {name=l296 sig_type=std_logic lab=YT1}
N 1020 -930 1020 -960 {lab=X1}
C {lab_pin.sym} 1020 -960 0 1 {name=l297 sig_type=std_logic lab=X1}
N 1020 -900 1060 -900 {lab=VDDA}
C {lab_pin.sym} 1060 -900 0 1 {name=l298 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 -900 0 0 {name=MSD1
l=0.13u
w=2u
ng=1
m=2
model=sg13_lv_pmos
spiceprefix=X}
N 1240 -900 1210 -900 {lab=GD1}
C {lab_pin.sym} 1210 -900 0 0 {name=l299 sig_type=std_logic lab=GD1}
N 1280 -870 1280 -840 {lab=YD1}
C {lab_pin.sym} 1280 -840 0 1 {name=l300 sig_type=std_logic lab=YD1}
N 1280 -930 1280 -960 {lab=X1}
C {lab_pin.sym} 1280 -960 0 1 {name=l301 sig_type=std_logic lab=X1}
N 1280 -900 1320 -900 {lab=VDDA}
C {lab_pin.sym} 1320 -900 0 1 {name=l302 sig_type=std_logic lab=VDDA}
T {switch to TOP, 2 unit(s)} 1020 -1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -900 0 0 {name=MST2
l=0.13u
w=2u
ng=1
m=4
model=sg13_lv_pmos
spiceprefix=X}
N 1680 -900 1650 -900 {lab=GT2}
C {lab_pin.sym} 1650 -900 0 0 {name=l303 sig_type=std_logic lab=GT2}
N 1720 -870 1720 -840 {lab=YT2}
C {lab_pin.sym} 1720 -840 0 1 {name=l304 sig_type=std_logic lab=YT2}
N 1720 -930 1720 -960 {lab=X2}
C {lab_pin.sym} 1720 -960 0 1 {name=l305 sig_type=std_logic lab=X2}
N 1720 -900 1760 -900 {lab=VDDA}
C {lab_pin.sym} 1760 -900 0 1 {name=l306 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1960 -900 0 0 {name=MSD2
l=0.13u
w=2u
ng=1
m=4
model=sg13_lv_pmos
spiceprefix=X}
N 1940 -900 1910 -900 {lab=GD2}
C {lab_pin.sym} 1910 -900 0 0 {name=l307 sig_type=std_logic lab=GD2}
N 1980 -870 1980 -840 {lab=YD2}
C {lab_pin.sym} 1980 -840 0 1 {name=l308 sig_type=std_logic lab=YD2}
N 1980 -930 1980 -960 {lab=X2}
C {lab_pin.sym} 1980 -960 0 1 {name=l309 sig_type=std_logic lab=X2}
N 1980 -900 2020 -900 {lab=VDDA}
C {lab_pin.sym} 2020 -900 0 1 {name=l310 sig_type=std_logic lab=VDDA}
T {switch to TOP, 4 unit(s)} 1720 -1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -900 0 0 {name=MST3
l=0.13u
w=2u
ng=1
m=8
model=sg13_lv_pmos
spiceprefix=X}
N 2380 -900 2350 -900 {lab=GT3}
C {lab_pin.sym} 2350 -900 0 0 {name=l311 sig_type=std_logic lab=GT3}
N 2420 -870 2420 -840 {lab=YT3}
C {lab_pin.sym} 2420 -840 0 1 {name=l312 sig_type=std_logic lab=YT3}
N 2420 -930 2420 -960 {lab=X3}
C {lab_pin.sym} 2420 -960 0 1 {name=l313 sig_type=std_logic lab=X3}
N 2420 -900 2460 -900 {lab=VDDA}
C {lab_pin.sym} 2460 -900 0 1 {name=l314 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 2660 -900 0 0 {name=MSD3
l=0.13u
w=2u
ng=1
m=8
model=sg13_lv_pmos
spiceprefix=X}
N 2640 -900 2610 -900 {lab=GD3}
C {lab_pin.sym} 2610 -900 0 0 {name=l315 sig_type=std_logic lab=GD3}
N 2680 -870 2680 -840 {lab=YD3}
C {lab_pin.sym} 2680 -840 0 1 {name=l316 sig_type=std_logic lab=YD3}
N 2680 -930 2680 -960 {lab=X3}
C {lab_pin.sym} 2680 -960 0 1 {name=l317 sig_type=std_logic lab=X3}
N 2680 -900 2720 -900 {lab=VDDA}
C {lab_pin.sym} 2720 -900 0 1 {name=l318 sig_type=std_logic lab=VDDA}
T {switch to TOP, 8 unit(s)} 2420 -1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 -900 0 0 {name=MST4
l=0.13u
w=2u
ng=1
m=16
model=sg13_lv_pmos
spiceprefix=X}
N 3080 -900 3050 -900 {lab=GT4}
C {lab_pin.sym} 3050 -900 0 0 {name=l319 sig_type=std_logic lab=GT4}
N 3120 -870 3120 -840 {lab=YT4}
C {lab_pin.sym} 3120 -840 0 1 {name=l320 sig_type=std_logic lab=YT4}
N 3120 -930 3120 -960 {lab=X4}
C {lab_pin.sym} 3120 -960 0 1 {name=l321 sig_type=std_logic lab=X4}
N 3120 -900 3160 -900 {lab=VDDA}
C {lab_pin.sym} 3160 -900 0 1 {name=l322 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 3360 -900 0 0 {name=MSD4
l=0.13u
w=2u
ng=1
m=16
model=sg13_lv_pmos
spiceprefix=X}
N 3340 -900 3310 -900 {lab=GD4}
C {lab_pin.sym} 3310 -900 0 0 {name=l323 sig_type=std_logic lab=GD4}
N 3380 -870 3380 -840 {lab=YD4}
C {lab_pin.sym} 3380 -840 0 1 {name=l324 sig_type=std_logic lab=YD4}
N 3380 -930 3380 -960 {lab=X4}
C {lab_pin.sym} 3380 -960 0 1 {name=l325 sig_type=std_logic lab=X4}
N 3380 -900 3420 -900 {lab=VDDA}
C {lab_pin.sym} 3420 -900 0 1 {name=l326 sig_type=std_logic lab=VDDA}
T {switch to TOP, 16 unit(s)} 3120 -1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -900 0 0 {name=MS86
l=0.13u
w=2u
ng=1
m=86
model=sg13_lv_pmos
spiceprefix=X}
N -120 -900 -150 -900 {lab=VSSA}
C {lab_pin.sym} -150 -900 0 0 {name=l327 sig_type=std_logic lab=VSSA}
N -80 -870 -80 -840 {lab=Y86}
C {lab_pin.sym} -80 -840 0 1 {name=l328 sig_type=std_logic lab=Y86}
N -80 -930 -80 -960 {lab=X86}
C {lab_pin.sym} -80 -960 0 1 {name=l329 sig_type=std_logic lab=X86}
N -80 -900 -40 -900 {lab=VDDA}
C {lab_pin.sym} -40 -900 0 1 {name=l330 sig_type=std_logic lab=VDDA}
T {always-on copy, 86 units} -80 -1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 -900 0 0 {name=MSR
l=0.13u
w=6.67u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N -520 -900 -550 -900 {lab=VSSA}
C {lab_pin.sym} -550 -900 0 0 {name=l331 sig_type=std_logic lab=VSSA}
N -480 -870 -480 -840 {lab=YR}
C {lab_pin.sym} -480 -840 0 1 {name=l332 sig_type=std_logic lab=YR}
N -480 -930 -480 -960 {lab=XR}
C {lab_pin.sym} -480 -960 0 1 {name=l333 sig_type=std_logic lab=XR}
N -480 -900 -440 -900 {lab=VDDA}
C {lab_pin.sym} -440 -900 0 1 {name=l334 sig_type=std_logic lab=VDDA}
T {always-on copy at 10 uA} -480 -1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -900 0 0 {name=MSBP
l=0.13u
w=1.33u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N -320 -900 -350 -900 {lab=VSSA}
C {lab_pin.sym} -350 -900 0 0 {name=l335 sig_type=std_logic lab=VSSA}
N -280 -870 -280 -840 {lab=YBP}
C {lab_pin.sym} -280 -840 0 1 {name=l336 sig_type=std_logic lab=YBP}
N -280 -930 -280 -960 {lab=XBP}
C {lab_pin.sym} -280 -960 0 1 {name=l337 sig_type=std_logic lab=XBP}
N -280 -900 -240 -900 {lab=VDDA}
C {lab_pin.sym} -240 -900 0 1 {name=l338 sig_type=std_logic lab=VDDA}
T {always-on copy at 2 uA} -280 -1000 0 0 0.2 0.2 {}
