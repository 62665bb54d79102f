* slices for himara.headroom: one nested as the schematic, one flat with fingers as extracted
.subckt himara_preamp INP INN OUTP OUTN EQ VBP VDDA VSSA
XM0 CS VBP VDDA VDDA sg13_lv_pmos w=80u l=0.5u ng=16 m=1
XM1 OUTN INP CS CS sg13_lv_pmos w=32u l=0.13u ng=8 m=1
XM2 OUTP INN CS CS sg13_lv_pmos w=32u l=0.13u ng=8 m=1
XM3 OUTN EQ OUTP VSSA sg13_lv_nmos w=2u l=0.13u ng=1 m=1
.ends

.subckt himara_front VH TAP VBP RST EQ PO_P PO_N RSTB VDDA VDDD VSSA VSSD
XP INX INND PO_P PO_N EQL VBP VDDA VSSA himara_preamp
XMS TAP RST INX VSSA sg13_lv_nmos w=6u l=0.13u ng=2 m=1
.ends

.subckt himara_slice VH TAP VBP VLB RST EQ LAT Q QB VDDA VSSA VDDD VSSD
XF VH TAP VBP RST EQ PO_P PO_N RSTB VDDA VDDD VSSA VSSD himara_front
XMR1 LP RSTB VLB VDDD sg13_lv_pmos w=6u l=0.13u ng=2 m=1
.ends

.subckt flat_slice VH TAP VBP VLB RST EQ LAT Q QB VDDA VSSA VDDD VSSD
X0 xf_xp_cs VBP VDDA VDDA sg13_lv_pmos w=5u l=0.5u
X1 VDDA VBP xf_xp_cs VDDA sg13_lv_pmos w=5u l=0.5u
X2 po_n xf_inx xf_xp_cs xf_xp_cs sg13_lv_pmos w=4u l=0.13u
X3 xf_xp_cs xf_inx po_n xf_xp_cs sg13_lv_pmos w=4u l=0.13u
X4 xf_xp_cs xf_innd po_p xf_xp_cs sg13_lv_pmos w=4u l=0.13u
X5 xf_xp_cs xf_xp_cs po_p xf_xp_cs sg13_lv_pmos w=4u l=0.13u
X6 lp rstb VLB VDDD sg13_lv_pmos w=3u l=0.13u
C1 po_p VSSA 1f
.ends

.subckt one_side_slice VH TAP VBP VLB RST EQ LAT Q QB VDDA VSSA VDDD VSSD
X0 cs VBP VDDA VDDA sg13_lv_pmos w=5u l=0.5u
X1 po_n inx cs cs sg13_lv_pmos w=4u l=0.13u
.ends

.subckt no_tail_slice VH TAP VBP VLB RST EQ LAT Q QB VDDA VSSA VDDD VSSD
X0 cs TAP VDDA VDDA sg13_lv_pmos w=5u l=0.5u
X1 po_n inx cs cs sg13_lv_pmos w=4u l=0.13u
.ends
