* cells for the mismatch-draw count and the port mapping of himara.chain
.subckt himara_front VH TAP VBP RST EQ PO_P PO_N RSTB VDDA VDDD VSSA VSSD
*.PININFO VH:I TAP:I
XP INX TAP PO_P PO_N EQ VBP VDDA VSSA himara_preamp
XMS TAP RST INX VSSA sg13_lv_nmos w=1u l=0.13u ng=1 m=1
CW3 INX VSSA 2f m=1
.ends

.subckt himara_preamp INP INN OUTP OUTN EQ VBP VDDA VSSA
XM0 CS VBP VDDA VDDA sg13_lv_pmos w=80u l=0.5u ng=16 m=1
XM1 OUTN INP CS CS sg13_lv_pmos w=32u
+ l=0.13u ng=8 m=1
XR1 OUTN VSSA VSSA rppd w=1e-6 l=18e-6 m=1 b=0
XCW1 OUTN VSSA cparasitic C=2f
.ends

.subckt himara_slice VH TAP VBP VLB RST EQ LAT Q QB VDDA VSSA VDDD VSSD
XF VH TAP VBP RST EQ PO_P PO_N RSTB VDDA VDDD VSSA VSSD himara_front
XCC1 LP PO_P cap_cmim w=8.2e-6 l=8.2e-6 m=1
XMR1 LP RSTB VLB VDDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
R1 LP Q 1k
.ends
