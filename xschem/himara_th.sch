v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {himara_th: CMOS transmission-gate track-and-hold. TRK high: VH
tracks VIN; TRK falling samples. Window VIN = 0 to 0.4 V on VDDA
= 1.08 to 1.32 V. th bench at slow (ss, 1.08 V, -20 C), with the
15 slices on VH: Ron 20 to 83 ohm, HD2 -44.9 dBc at 49 MHz,
pedestal 2.2 mV or less} -200 -520 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN l=0.2u w=43.2u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VIN}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=TRK}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VH}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSSA}
T {MN 43.2/0.2 um (12 x 3.6 um), gate TRK: the sampling switch. L =
0.2 um lowers VT below the 0.13 um device so it conducts at VIN
= 0.4 V at slow; longer L cut the Ron change only 10 to 25% at
equal Ron(0.4 V) for 1.5 to 10 x the gate area (charge to
cancel). Slow, -20 C: Ron 20 ohm at 0 V, 83 ohm at 0.4 V; change
x 1.8 pF on VH = 114 ps (budget 130)} 90 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MP l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l5 lab=VIN}
C {lab_pin.sym} -20 -300 0 0 {name=l6 lab=TRKB}
C {lab_pin.sym} 20 -270 0 1 {name=l7 lab=VH}
C {lab_pin.sym} 20 -300 0 1 {name=l8 lab=VDDA}
T {MP 10/0.13 um, gate TRKB: the PMOS of the TG. Below VIN = 0.4 V
its VSG stays under |VT| at slow, so it adds little conduction;
kept small for its junction load on VH and VIN} 90 -320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MND l=0.2u w=31.2u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l9 lab=VH}
C {lab_pin.sym} 880 0 0 0 {name=l10 lab=TRKB}
C {lab_pin.sym} 920 30 0 1 {name=l11 lab=VH}
C {lab_pin.sym} 920 0 0 1 {name=l12 lab=VSSA}
T {MND 31.2/0.2 um (0.72 x MN), gate TRKB, source and drain on VH.
It sets the pedestal near VIN = 0, which T1 takes almost whole
because the trim corrects T15 by scaling the ladder: at 0.67 x
the pedestal read -4.4 mV at 0 V (fast) and T1 sat 6 mV high;
at 0.83 x it read 6 to 10 mV; 0.72 x reads -0.8 to 5.1 mV over
the window at every corner (th bench)} 990 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -300 0 0 {name=MPD l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -330 0 1 {name=l13 lab=VH}
C {lab_pin.sym} 880 -300 0 0 {name=l14 lab=TRK}
C {lab_pin.sym} 920 -270 0 1 {name=l15 lab=VH}
C {lab_pin.sym} 920 -300 0 1 {name=l16 lab=VDDA}
T {MPD 5/0.13 um, half of MP, gate TRK, source and drain on VH: its
overlap on VH equals that of MP} 990 -320 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1800 0 0 0 {name=CH model=cap_cmim w=21.6e-6 l=21.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 -30 0 1 {name=l17 lab=VH}
C {lab_pin.sym} 1800 30 0 1 {name=l18 lab=VSSA}
T {CH 21.6 x 21.6 um cap_cmim, about 0.7 pF (1.5 fF/um2): kT/C
about 80 uV alone; the 15 slice inputs bring VH to about 1.8 pF
while they are connected} 1890 -20 0 0 0.15 0.15 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=VIN}
C {opin.sym} -400 40 0 0 {name=p2 lab=VH}
C {ipin.sym} -400 80 0 0 {name=p3 lab=TRK}
C {ipin.sym} -400 120 0 0 {name=p4 lab=TRKB}
C {iopin.sym} -400 160 0 0 {name=p5 lab=VDDA}
C {iopin.sym} -400 200 0 0 {name=p6 lab=VSSA}
