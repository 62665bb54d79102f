* himara_core
* Each slice is its own instance, so each draws its own mismatch. The controller is not in this
* netlist: benches run it through d_cosim on CLKO, Q1..Q15 and the four phase lines.

.subckt himara_core VIN IREF TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CLK CLKO TRK_I RST_I LAT_I EQ_I
+ Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 VDDA VSSA VDDD VSSD
xth   VIN VH TRK TRKB VDDA VSSA himara_th
xdac  VDDA VSSA IREF TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 TOP VBP himara_trimdac
xvlb  VBP VLB VDDA VSSD himara_vlb
xlad  TOP T15 T14 T13 T12 T11 T10 T9 T8 T7 T6 T5 T4 T3 T2 T1 VSSA himara_ladder
xph   CLK CLKO TRK_I RST_I LAT_I EQ_I TRK TRKB RST LAT EQ VDDD VSSD himara_phases
xs1   VH T1  VBP VLB RST EQ LAT Q1  QB1  VDDA VSSA VDDD VSSD himara_slice
xs2   VH T2  VBP VLB RST EQ LAT Q2  QB2  VDDA VSSA VDDD VSSD himara_slice
xs3   VH T3  VBP VLB RST EQ LAT Q3  QB3  VDDA VSSA VDDD VSSD himara_slice
xs4   VH T4  VBP VLB RST EQ LAT Q4  QB4  VDDA VSSA VDDD VSSD himara_slice
xs5   VH T5  VBP VLB RST EQ LAT Q5  QB5  VDDA VSSA VDDD VSSD himara_slice
xs6   VH T6  VBP VLB RST EQ LAT Q6  QB6  VDDA VSSA VDDD VSSD himara_slice
xs7   VH T7  VBP VLB RST EQ LAT Q7  QB7  VDDA VSSA VDDD VSSD himara_slice
xs8   VH T8  VBP VLB RST EQ LAT Q8  QB8  VDDA VSSA VDDD VSSD himara_slice
xs9   VH T9  VBP VLB RST EQ LAT Q9  QB9  VDDA VSSA VDDD VSSD himara_slice
xs10  VH T10 VBP VLB RST EQ LAT Q10 QB10 VDDA VSSA VDDD VSSD himara_slice
xs11  VH T11 VBP VLB RST EQ LAT Q11 QB11 VDDA VSSA VDDD VSSD himara_slice
xs12  VH T12 VBP VLB RST EQ LAT Q12 QB12 VDDA VSSA VDDD VSSD himara_slice
xs13  VH T13 VBP VLB RST EQ LAT Q13 QB13 VDDA VSSA VDDD VSSD himara_slice
xs14  VH T14 VBP VLB RST EQ LAT Q14 QB14 VDDA VSSA VDDD VSSD himara_slice
xs15  VH T15 VBP VLB RST EQ LAT Q15 QB15 VDDA VSSA VDDD VSSD himara_slice
* Q's wire to the controller
cq1   Q1  VSSD 10f
cq2   Q2  VSSD 10f
cq3   Q3  VSSD 10f
cq4   Q4  VSSD 10f
cq5   Q5  VSSD 10f
cq6   Q6  VSSD 10f
cq7   Q7  VSSD 10f
cq8   Q8  VSSD 10f
cq9   Q9  VSSD 10f
cq10  Q10 VSSD 10f
cq11  Q11 VSSD 10f
cq12  Q12 VSSD 10f
cq13  Q13 VSSD 10f
cq14  Q14 VSSD 10f
cq15  Q15 VSSD 10f
.ends himara_core
