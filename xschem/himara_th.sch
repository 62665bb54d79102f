v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {himara_th: CMOS transmission-gate track-and-hold. TRK high: VH tracks VIN; TRK falling samples. Window VIN = 0 to 0.4 V on VDDA = 1.08 to 1.32 V.} -200 -420 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN l=0.2u w=36u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VIN}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=TRK}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VH}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSSA}
T {MN: sampling switch, L = 0.2 um (VT well below the 0.13 um one, so it still conducts at VIN = 0.4 V, slow); W = 36 um: Ron(0.4 V) about 100 ohm and Ron change over the window x 1.6 pF about 120 ps at slow} 90 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -250 0 0 {name=MP l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -280 0 1 {name=l5 lab=VIN}
C {lab_pin.sym} -20 -250 0 0 {name=l6 lab=TRKB}
C {lab_pin.sym} 20 -220 0 1 {name=l7 lab=VH}
C {lab_pin.sym} 20 -250 0 1 {name=l8 lab=VDDA}
T {MP: PMOS beside MN (the specification names a CMOS TG); it conducts little in a window below 0.4 V, so it is small: 10 um} 90 -270 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=MND l=0.2u w=25.2u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -30 0 1 {name=l9 lab=VH}
C {lab_pin.sym} 680 0 0 0 {name=l10 lab=TRKB}
C {lab_pin.sym} 720 30 0 1 {name=l11 lab=VH}
C {lab_pin.sym} 720 0 0 1 {name=l12 lab=VSSA}
T {MND: dummy of MN, source and drain on VH, gate on TRKB; 0.6 x MN (6 of its 3.6 um fingers), since with Rs = 100 ohm more than half of MN channel charge goes to the hold side} 790 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -250 0 0 {name=MPD l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -280 0 1 {name=l13 lab=VH}
C {lab_pin.sym} 680 -250 0 0 {name=l14 lab=TRK}
C {lab_pin.sym} 720 -220 0 1 {name=l15 lab=VH}
C {lab_pin.sym} 720 -250 0 1 {name=l16 lab=VDDA}
T {MPD: dummy of MP, half its width (its overlap on VH equals MP one)} 790 -270 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1400 0 0 0 {name=CH model=cap_cmim w=21.6e-6 l=21.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 -30 0 1 {name=l17 lab=VH}
C {lab_pin.sym} 1400 30 0 1 {name=l18 lab=VSSA}
T {CH: about 0.7 pF cap_cmim (21.6 x 21.6 um, 1.5 fF/um2): kT/C about 80 uV, with the 15 slice inputs about 1.6 pF on VH} 1490 -20 0 0 0.15 0.15 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=VIN}
C {opin.sym} -400 40 0 0 {name=p2 lab=VH}
C {ipin.sym} -400 80 0 0 {name=p3 lab=TRK}
C {ipin.sym} -400 120 0 0 {name=p4 lab=TRKB}
C {iopin.sym} -400 160 0 0 {name=p5 lab=VDDA}
C {iopin.sym} -400 200 0 0 {name=p6 lab=VSSA}
