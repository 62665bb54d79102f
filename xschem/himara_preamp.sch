v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {OUTP rises when INP rises (OUTP is the drain of the INN device)} -400 -560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=M0 l=0.5u w=80u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=l1 lab=VDDA}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=VBP}
C {lab_pin.sym} 20 -370 0 1 {name=l3 lab=CS}
C {lab_pin.sym} 20 -400 0 1 {name=l4 lab=VDDA}
T {tail 80 uA: eight copies of the trim DAC's IREF diode (10u/0.5u, 10 uA);
W/L 160 keeps Vdsat near 0.1 V so slice 15 at VIN = 0.42 V stays saturated at slow} 60 -440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -250 0 0 {name=M1 l=0.13u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 -280 0 1 {name=l5 lab=CS}
C {lab_pin.sym} -120 -250 0 0 {name=l6 lab=INP}
C {lab_pin.sym} -80 -220 0 1 {name=l7 lab=OUTN}
C {lab_pin.sym} -80 -250 0 1 {name=l8 lab=CS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -250 0 0 {name=M2 l=0.13u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -280 0 1 {name=l9 lab=CS}
C {lab_pin.sym} 80 -250 0 0 {name=l10 lab=INN}
C {lab_pin.sym} 120 -220 0 1 {name=l11 lab=OUTP}
C {lab_pin.sym} 120 -250 0 1 {name=l12 lab=CS}
T {input pair 32/0.13 um at 40 uA each, in moderate inversion: gain 3.2 at tt, 3.7 at slow
(slice bench); about 250 squares at half the first cut's gate area, to halve the charge on VH.
Both devices in one n-well tied to the common source CS: no body effect.
Separate instances: each draws its own mismatch.} 160 -290 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} -80 -100 0 0 {name=R1 w=1e-6 l=18e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} -80 -130 0 1 {name=l13 lab=OUTN}
C {lab_pin.sym} -80 -70 0 1 {name=l14 lab=VSSA}
C {sg13g2_pr/rppd.sym} 120 -100 0 0 {name=R2 w=1e-6 l=18e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 120 -130 0 1 {name=l15 lab=OUTP}
C {lab_pin.sym} 120 -70 0 1 {name=l16 lab=VSSA}
T {loads 4.75 kohm rppd (1/18 um): I x R_L = 0.19 V a side at balance, output CM 0.19 V;
the pair device that takes the whole tail at VIN = 0 (slice 15) keeps its drain below its source
less Vdsat at slow (1/19 um left it 2.5 mV short, headroom bench)} 180 -120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 20 0 0 {name=M3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -10 0 1 {name=l17 lab=OUTN}
C {lab_pin.sym} -20 20 0 0 {name=l18 lab=EQ}
C {lab_pin.sym} 20 50 0 1 {name=l19 lab=OUTP}
C {lab_pin.sym} 20 20 0 1 {name=l20 lab=VSSA}
T {EQ switch: about 0.5 kohm against 10 kohm between the outputs; erases the previous decision
before offset storage} 60 10 0 0 0.15 0.15 {}
C {capa.sym} 300 -130 0 0 {name=C1 value=3f m=1 lvs_ignore=open}
C {lab_pin.sym} 300 -160 0 1 {name=l21 lab=OUTP}
C {lab_pin.sym} 300 -100 0 1 {name=l22 lab=VSSA}
C {capa.sym} 400 -130 0 0 {name=C2 value=3f m=1 lvs_ignore=open}
C {lab_pin.sym} 400 -160 0 1 {name=l23 lab=OUTN}
C {lab_pin.sym} 400 -100 0 1 {name=l24 lab=VSSA}
T {wire-load estimates, preamp to Cc} 300 -80 0 0 0.15 0.15 {}
C {ipin.sym} -400 100 0 0 {name=p1 lab=INP}
C {ipin.sym} -400 130 0 0 {name=p2 lab=INN}
C {opin.sym} -300 100 0 0 {name=p3 lab=OUTP}
C {opin.sym} -300 130 0 0 {name=p4 lab=OUTN}
C {ipin.sym} -400 160 0 0 {name=p5 lab=EQ}
C {ipin.sym} -400 190 0 0 {name=p6 lab=VBP}
C {iopin.sym} -300 160 0 0 {name=p7 lab=VDDA}
C {iopin.sym} -300 190 0 0 {name=p8 lab=VSSA}
