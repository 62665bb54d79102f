* himara th bench: track-and-hold with its 15 comparator slices on VH, phases through himara_phases
*
* Prints, as name = number:
*   ron_max_ohm     largest on-resistance of the TG over VIN = 0 to 0.4 V: DC sweep with TRK high
*                   and 10 uA drawn out of VH, Ron = (V(VIN) - V(VH)) / 10 uA at 21 points
*   ron_min_ohm     the least of the same 21 (for the Ron change over the window)
*   hd2_dbc         second harmonic of V(VH) relative to its fundamental, VH tracking a 49 MHz sine
*                   of 0.2 V amplitude about 0.2 V through Rs = 100 ohm with TRK held high and the
*                   slices connected (as from 2.6 to 5.0 ns of a conversion); rectangular-window FFT
*                   of 1024 points spanning exactly 1 period, after half a period of settling: bin 1
*                   is the fundamental, bin 2 the second harmonic
*   pedestal_mv     largest |V(VH) - V(VIN)| 2.0 ns after TRK falls (settled, and before LAT rises),
*                   over DC inputs 0, 0.1, 0.2, 0.3, 0.4 V: one conversion at 100 MS/s timing from
*                   reset at each level (the slices connect onto VH at about 2.6 ns, TRK falls at
*                   5.0 ns)
*   phases_power_uw mean power from VDDD into himara_phases over one conversion (clock buffer at
*                   400 MHz, every phase driver and its slice loads), for the power budget
* and, as text, the delays and edges of the phase drivers in the first conversion.
*
* Instruments of the bench (no part of the IP): the input source with Rs = 100 ohm; the clock driver
* (400 MHz, 0.1 ns edges, 50 ohm); the controller's four lines as pulse sources with 20 ps edges and
* 50 ohm, standing for the d_cosim bridges; the ladder taps from 16 x 250 ohm on a 0.4 V source; VBP
* from a PMOS diode (10/0.5 um, ng = 2) with its cap_cmim to VDDA, as in himara_trimdac, carrying
* 10 uA from a current sink with 10 Mohm beside it.

.param vdd=1.2 vddd=1.2
.param ph=1 itest=0

* supplies; the phase drivers have their own VDDD source so that their power can be read
VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}
VDDP vdddp 0 {vddd}
VSSA vssa 0 0
VSSD vssd 0 0

* input through Rs = 100 ohm; ITEST draws the Ron test current out of VH (zero elsewhere)
VSRC src 0 dc 0.2
RS src vin 100
ITEST vh 0 {itest}

XTH vin vh trk trkb vdda vssa himara_th

* clock pin driver (400 MHz, 0.1 ns edges) and the controller clock bridge's input (wire estimate)
VCLK clks 0 pulse(0 {vddd} 0 100p 100p 1.15n 2.5n)
RCLK clks clk 50
CCLKO clko vssd 2f

* controller lines (bridges: 20 ps edges). ph = 1: the conversion timing (TRK 0-5 ns, RST 0-2.5 ns,
* LAT 7.5-10 ns, EQ 8.75-10 ns, 50% points); ph = 0: TRK held high, RST high until 2.5 ns and low
* from then on (the slices start from their reset and stay connected to VH), LAT and EQ held low
VTRK trks 0 pulse({vddd} {vddd-vddd*ph} 4.99n 20p 20p 4.98n 10n)
VRST rsts 0 pulse({vddd} 0 2.49n 20p 20p {7.48n+(1-ph)} {10n+2*(1-ph)})
VLAT lats 0 pulse(0 {vddd*ph} 7.49n 20p 20p 2.48n 10n)
VEQ eqs 0 pulse(0 {vddd*ph} 8.74n 20p 20p 1.23n 10n)
RTRK trks trk_i 50
RRST rsts rst_i 50
RLAT lats lat_i 50
REQ eqs eq_i 50

XPH clk clko trk_i rst_i lat_i eq_i trk trkb rst lat eq vdddp vssd himara_phases

* ladder taps k x 25 mV
VTOP top 0 0.4
RL16 top t15 250
RL15 t15 t14 250
RL14 t14 t13 250
RL13 t13 t12 250
RL12 t12 t11 250
RL11 t11 t10 250
RL10 t10 t9 250
RL9 t9 t8 250
RL8 t8 t7 250
RL7 t7 t6 250
RL6 t6 t5 250
RL5 t5 t4 250
RL4 t4 t3 250
RL3 t3 t2 250
RL2 t2 t1 250
RL1 t1 0 250

* tail bias VBP
XMB vbp vbp vdda vdda sg13_lv_pmos w=10u l=0.5u ng=2 m=1
XCB vdda vbp cap_cmim w=25.8e-6 l=25.8e-6 m=1
IB vbp 0 10u
RB vbp 0 10meg
XVLB vbp vlb vdda vssd himara_vlb

* the 15 comparator slices, each its own instance
XS1 vh t1 vbp vlb rst eq lat q1 qb1 vdda vssa vddd vssd himara_slice
XS2 vh t2 vbp vlb rst eq lat q2 qb2 vdda vssa vddd vssd himara_slice
XS3 vh t3 vbp vlb rst eq lat q3 qb3 vdda vssa vddd vssd himara_slice
XS4 vh t4 vbp vlb rst eq lat q4 qb4 vdda vssa vddd vssd himara_slice
XS5 vh t5 vbp vlb rst eq lat q5 qb5 vdda vssa vddd vssd himara_slice
XS6 vh t6 vbp vlb rst eq lat q6 qb6 vdda vssa vddd vssd himara_slice
XS7 vh t7 vbp vlb rst eq lat q7 qb7 vdda vssa vddd vssd himara_slice
XS8 vh t8 vbp vlb rst eq lat q8 qb8 vdda vssa vddd vssd himara_slice
XS9 vh t9 vbp vlb rst eq lat q9 qb9 vdda vssa vddd vssd himara_slice
XS10 vh t10 vbp vlb rst eq lat q10 qb10 vdda vssa vddd vssd himara_slice
XS11 vh t11 vbp vlb rst eq lat q11 qb11 vdda vssa vddd vssd himara_slice
XS12 vh t12 vbp vlb rst eq lat q12 qb12 vdda vssa vddd vssd himara_slice
XS13 vh t13 vbp vlb rst eq lat q13 qb13 vdda vssa vddd vssd himara_slice
XS14 vh t14 vbp vlb rst eq lat q14 qb14 vdda vssa vddd vssd himara_slice
XS15 vh t15 vbp vlb rst eq lat q15 qb15 vdda vssa vddd vssd himara_slice

.control
set specwindow=none
let vd = @VDDP[dc]
let half = vd/2
let lo = 0.1*vd
let hi = 0.9*vd

* ---- Ron: TRK high, 10 uA out of VH, VIN swept over the window (at DC the slices are in reset,
* so no slice current flows through the switch)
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

* ---- HD2: 49 MHz, 0.2 V amplitude about 0.2 V, TRK high, the slices connected from 2.6 ns on;
* 1024 points over exactly 1 period, from half a period on (the slices' connection at 2.6 ns has
* settled by then)
alterparam itest=0
reset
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

* ---- pedestal: one conversion from reset at each DC level; the first also times the phase drivers
* over a whole conversion
alterparam ph=1
reset
let pmax = 0
let k = 0
while k < 5
  let vlev = k*0.1
  alter VSRC dc = $&vlev
  if k = 0
    tran 20p 10.7n
  else
    tran 20p 7.45n
  end
  meas tran tf when v(trk)=$&half fall=1
  let tm = tf + 2n
  meas tran vhm find v(vh) at=$&tm
  meas tran vim find v(vin) at=$&tm
  let pk = 1000*(vhm - vim)
  echo pedestal at VIN = $&vlev V: $&pk mV
  if abs(pk) > pmax
    let pmax = abs(pk)
  end
  if k = 0
    * phase drivers: delays from the controller line's 50% point, 10-90% edges at the loads
    meas tran d_trk trig v(trk_i) val=$&half fall=1 targ v(trk) val=$&half fall=1
    meas tran d_trkb trig v(trk_i) val=$&half fall=1 targ v(trkb) val=$&half rise=1
    meas tran e_trk trig v(trk) val=$&hi fall=1 targ v(trk) val=$&lo fall=1
    meas tran e_trkb trig v(trkb) val=$&lo rise=1 targ v(trkb) val=$&hi rise=1
    meas tran d_rst trig v(rst_i) val=$&half fall=1 targ v(rst) val=$&half fall=1
    meas tran e_rst trig v(rst) val=$&hi fall=1 targ v(rst) val=$&lo fall=1
    meas tran d_lat trig v(lat_i) val=$&half rise=1 targ v(lat) val=$&half rise=1
    meas tran e_lat trig v(lat) val=$&lo rise=1 targ v(lat) val=$&hi rise=1
    meas tran d_eq trig v(eq_i) val=$&half rise=1 targ v(eq) val=$&half rise=1
    meas tran e_eq trig v(eq) val=$&lo rise=1 targ v(eq) val=$&hi rise=1
    meas tran d_clk trig v(clk) val=$&half rise=2 targ v(clko) val=$&half rise=2
    let skew = d_trkb - d_trk
    echo phases: TRK fall delay $&d_trk s with edge $&e_trk s
    echo phases: TRKB rise delay $&d_trkb s with edge $&e_trkb s and skew $&skew s
    echo phases: RST fall delay $&d_rst s with edge $&e_rst s
    echo phases: LAT rise delay $&d_lat s with edge $&e_lat s
    echo phases: EQ rise delay $&d_eq s with edge $&e_eq s
    echo phases: CLK to CLKO delay $&d_clk s
    * power over one conversion, 0.6 to 10.6 ns: each line falls and rises once, the clock 4 times
    meas tran ip avg i(VDDP) from=0.6n to=10.6n
    let pw = -ip*vd*1e6
    echo phases_power_uw = $&pw
  end
  let k = k + 1
end
echo pedestal_mv = $&pmax
.endc

.end
