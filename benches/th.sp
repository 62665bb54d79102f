* himara th bench: track-and-hold on the real trim DAC, ladder, phase drivers and 15 slices

* VH is loaded by the 15 slices' front ends (input switches and preamps with their own switch
* logic); the latches behind Cc do not load VH while it tracks, and LAT drives nothing here.
* ron_max_ohm is (VIN - VH) / 10 uA with TRK high at DC, where the slices idle in offset storage
* and draw nothing through the switch. settle_mv is |VH - source| as the controller's TRK line
* falls, before the driver has moved the switch: at DC the source level is VH's settled value.

.param vdd=1.2 vddd=1.2
.param ph=1 itest=0

VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}
VDDP vdddp 0 {vddd}
VSSA vssa 0 0
VSSD vssd 0 0

VSRC src 0 dc 0.2
RS src vin 100
ITEST vh 0 {itest}

XTH vin vh trk trkb vdda vssa himara_th

VCLK clks 0 pulse(0 {vddd} 0 100p 100p 1.15n 2.5n)
RCLK clks clk 50
CCLKO clko vssd 2f

* controller lines from their reset state; ph = 0 holds TRK high and lets RST fall once, so the
* slices stay connected to VH
VTRK trks 0 pulse({vddd} {vddd-vddd*ph} 4.99n 20p 20p 4.98n 10n)
VRST rsts 0 pulse({vddd} 0 2.49n 20p 20p {7.48n+(1-ph)} {10n+2*(1-ph)})
VLAT lats 0 pulse(0 {vddd*ph} 7.49n 20p 20p 2.48n 10n)
VEQ eqs 0 pulse(0 {vddd*ph} 9.99n 20p 20p 1.23n 10n)
RTRK trks trk_i 50
RRST rsts rst_i 50
RLAT lats lat_i 50
REQ eqs eq_i 50

XPH clk clko trk_i rst_i lat_i eq_i trk trkb rst lat eq vdddp vssd himara_phases

* reference at trim code 16 (10000)
IIREF iref 0 10u
RIREF iref 0 20Meg
VTHI trimhi 0 {vdd}
RT4 trimhi trim4 1k
RT3 vssa trim3 1k
RT2 vssa trim2 1k
RT1 vssa trim1 1k
RT0 vssa trim0 1k
XDAC vdda vssa iref trim4 trim3 trim2 trim1 trim0 top vbp himara_trimdac
XVLB vbp vlb vdda vssd himara_vlb
XLAD top t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 vssa himara_ladder

XF1 vh t1 vbp rst eq po_p1 po_n1 rstb1 vdda vddd vssa vssd himara_front
XF2 vh t2 vbp rst eq po_p2 po_n2 rstb2 vdda vddd vssa vssd himara_front
XF3 vh t3 vbp rst eq po_p3 po_n3 rstb3 vdda vddd vssa vssd himara_front
XF4 vh t4 vbp rst eq po_p4 po_n4 rstb4 vdda vddd vssa vssd himara_front
XF5 vh t5 vbp rst eq po_p5 po_n5 rstb5 vdda vddd vssa vssd himara_front
XF6 vh t6 vbp rst eq po_p6 po_n6 rstb6 vdda vddd vssa vssd himara_front
XF7 vh t7 vbp rst eq po_p7 po_n7 rstb7 vdda vddd vssa vssd himara_front
XF8 vh t8 vbp rst eq po_p8 po_n8 rstb8 vdda vddd vssa vssd himara_front
XF9 vh t9 vbp rst eq po_p9 po_n9 rstb9 vdda vddd vssa vssd himara_front
XF10 vh t10 vbp rst eq po_p10 po_n10 rstb10 vdda vddd vssa vssd himara_front
XF11 vh t11 vbp rst eq po_p11 po_n11 rstb11 vdda vddd vssa vssd himara_front
XF12 vh t12 vbp rst eq po_p12 po_n12 rstb12 vdda vddd vssa vssd himara_front
XF13 vh t13 vbp rst eq po_p13 po_n13 rstb13 vdda vddd vssa vssd himara_front
XF14 vh t14 vbp rst eq po_p14 po_n14 rstb14 vdda vddd vssa vssd himara_front
XF15 vh t15 vbp rst eq po_p15 po_n15 rstb15 vdda vddd vssa vssd himara_front

.control
set specwindow=none
let vd = @VDDP[dc]
let half = vd/2
let lo = 0.1*vd
let hi = 0.9*vd

* ron
alterparam ph=0
alterparam itest=10u
reset
dc VSRC 0 0.4 0.02
let ron = (v(vin) - v(vh))/10u
let ron_max = vecmax(ron)
let ron_min = vecmin(ron)
echo ron_max_ohm = $&ron_max
echo ron_min_ohm = $&ron_min
destroy all

* hd2: 1024 points over one period of 49 MHz, after half a period
alterparam itest=0
reset
save v(vh)
alter VSRC sin = [ 0.2 0.2 49e6 ]
let tper = 1/49e6
let tst = tper/1024
let t0 = tper/2
let t1 = t0 + 1023*tst
tran $&tst $&t1 $&t0
linearize v(vh)
let npts = length(v(vh))
if npts <> 1024
  echo error: the HD2 record has $&npts points, not 1024
  quit 1
end
fft v(vh)
let mag = mag(v(vh))
let hd2_dbc = db(mag[2]/mag[1])
echo hd2_dbc = $&hd2_dbc
destroy all

* pedestal and settling: one conversion from reset at each DC level
alterparam ph=1
reset
save v(vh) v(vin) v(trk) v(trkb) v(trk_i) v(rst) v(rst_i) v(lat) v(lat_i) v(eq) v(eq_i) v(clk) v(clko) i(VDDP)
let pmax = 0
let smax = 0
let k = 0
while k < 5
  let vlev = k*0.1
  alter VSRC dc = $&vlev
  if k = 0
    tran 20p 11.4n
  else
    tran 20p 7.45n
  end
  meas tran tf when v(trk)=$&half fall=1
  let tm = tf + 2n
  meas tran vhm find v(vh) at=$&tm
  meas tran vim find v(vin) at=$&tm
  let pk = 1000*(vhm - vim)
  meas tran ts when v(trk_i)=$&half fall=1
  meas tran vhs find v(vh) at=$&ts
  let sk = 1000*(vhs - vlev)
  echo VIN = $&vlev V: pedestal $&pk mV, VH - source as TRK falls $&sk mV
  if abs(pk) > pmax
    let pmax = abs(pk)
  end
  if abs(sk) > smax
    let smax = abs(sk)
  end
  if k = 0
    meas tran d_trk trig v(trk_i) val=$&half fall=1 targ v(trk) val=$&half fall=1
    meas tran d_trkb trig v(trk_i) val=$&half fall=1 targ v(trkb) val=$&half rise=1
    meas tran e_trk trig v(trk) val=$&hi fall=1 targ v(trk) val=$&lo fall=1
    meas tran e_trkb trig v(trkb) val=$&lo rise=1 targ v(trkb) val=$&hi rise=1
    meas tran d_rst trig v(rst_i) val=$&half fall=1 targ v(rst) val=$&half fall=1
    meas tran e_rst trig v(rst) val=$&hi fall=1 targ v(rst) val=$&lo fall=1
    meas tran d_eq trig v(eq_i) val=$&half rise=1 targ v(eq) val=$&half rise=1
    meas tran e_eq trig v(eq) val=$&lo rise=1 targ v(eq) val=$&hi rise=1
    meas tran d_clk trig v(clk) val=$&half rise=2 targ v(clko) val=$&half rise=2
    let skew = d_trkb - d_trk
    echo phases: TRK fall delay $&d_trk s with edge $&e_trk s
    echo phases: TRKB rise delay $&d_trkb s with edge $&e_trkb s and skew $&skew s
    echo phases: RST fall delay $&d_rst s with edge $&e_rst s
    echo phases: EQ rise delay $&d_eq s with edge $&e_eq s
    echo phases: CLK to CLKO delay $&d_clk s
    * each line falls and rises once from 0.6 to 10.6 ns, the clock four times
    meas tran ip avg i(VDDP) from=0.6n to=10.6n
    let pw = -ip*vd*1e6
    echo phases_power_uw = $&pw
  end
  let k = k + 1
end
echo pedestal_mv = $&pmax
echo settle_mv = $&smax
.endc
