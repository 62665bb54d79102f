v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -600 0 0 {name=MB l=0.5u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -630 0 1 {name=l150 lab=VDDA}
C {lab_pin.sym} 680 -600 0 0 {name=l151 lab=VBP}
C {lab_pin.sym} 720 -570 0 1 {name=l152 lab=VLB}
C {lab_pin.sym} 720 -600 0 1 {name=l153 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 -500 0 0 {name=MBD l=0.42u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 870 -530 0 1 {name=l154 lab=VLB}
C {lab_pin.sym} 830 -500 0 0 {name=l155 lab=VLB}
C {lab_pin.sym} 870 -470 0 1 {name=l156 lab=VSSD}
C {lab_pin.sym} 870 -500 0 1 {name=l157 lab=VSSD}
C {sg13g2_pr/cap_cmim.sym} 1000 -500 0 0 {name=CB model=cap_cmim w=63.2e-6 l=63.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -530 0 1 {name=l158 lab=VLB}
C {lab_pin.sym} 1000 -470 0 1 {name=l159 lab=VSSD}
T {VLB, the latch side's reset level, one for the 15 slices: 40 uA from the tail bias VBP into an
NMOS diode of the latch input's length, so the StrongARM's input pair starts about 0.25 V above its
VT at every corner. At VDDD (0.75 V above VT) the pair's current-factor mismatch dominated.
CB 2 pF holds VLB while the 30 latch-side nodes reset onto it} 700 -720 0 0 0.15 0.15 {}
C {ipin.sym} 600 200 0 0 {name=p1 lab=VBP}
C {opin.sym} 600 230 0 0 {name=p2 lab=VLB}
C {iopin.sym} 600 260 0 0 {name=p3 lab=VDDA}
C {iopin.sym} 600 290 0 0 {name=p4 lab=VSSD}
