* cells for the model's decks: mismatch draws, port names and the latch's input pair
.subckt himara_th VIN VH TRK TRKB VDDA VSSA
XMN VIN TRK VH VSSA sg13_lv_nmos w=1u l=0.2u ng=1 m=1
XCH VH VSSA cap_cmim w=10e-6 l=10e-6 m=1
.ends

.subckt himara_trimdac VDDA VSSA IREF TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 TOP VBP
XMR IREF IREF VDDA VDDA sg13_lv_pmos w=2u l=2u ng=1 m=1
.ends

.subckt himara_vlb VBP VLB VDDA VSSD
XMB VLB VBP VDDA VDDA sg13_lv_pmos w=4u l=0.5u ng=1 m=1
.ends

.subckt himara_ladder TOP T15 T14 T13 T12 T11 T10 T9 T8 T7 T6 T5 T4 T3 T2 T1 VSSA
XR1 T1 VSSA VSSA rppd w=2e-6 l=1e-6 m=1 b=0
.ends

.subckt himara_phases CLK CLKO TRK_I RST_I LAT_I EQ_I TRK TRKB RST LAT EQ VDDD VSSD
XM1 TRK TRK_I VSSD VSSD sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM2 TRKB TRK VSSD VSSD sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends

.subckt himara_front VH TAP VBP RST EQ PO_P PO_N RSTB VDDA VDDD VSSA VSSD
XMC VH RST PO_P VSSA sg13_lv_nmos w=6u l=0.13u ng=2 m=1
.ends

.subckt himara_latch INP INN LAT Q QB VDDD VSSD
XM0 TAIL LAT VSSD VSSD sg13_lv_nmos w=4u l=0.13u ng=2 m=1
XM1 X1 INP TAIL VSSD sg13_lv_nmos w=6u l=0.42u ng=2 m=1
XM2 X2 INN TAIL VSSD sg13_lv_nmos w=6u
+ l=0.42u ng=2 m=1
XM3 Q X1 VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
.ends

.subckt himara_slice VH TAP VBP VLB RST EQ LAT Q QB VDDA VSSA VDDD VSSD
XF VH TAP VBP RST EQ PO_P PO_N RSTB VDDA VDDD VSSA VSSD himara_front
XL LP LN LAT Q QB VDDD VSSD himara_latch
XCC1 LP PO_P cap_cmim w=8.2e-6 l=8.2e-6 m=1
.ends
