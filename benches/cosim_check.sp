Himara controller under d_cosim: co-simulation smoke deck
* It needs build/rtl/himara_ctrl_cosim.vvp (make rtl) and runs from the repository's top folder:
* ngspice -b benches/cosim_check.sp. No kit device is used.
*
* conversion   1  2  3  4  5  6  7  8  9  10
* code         0  7  8  15 1  14 9  4  3  12
* Conversions 7 and 8 each carry one bubble (q5 forced low, q10 forced high); codes 1 and 14 would
* read 0 and 15 if q's order in the bracket list were reversed.

.param vddd = 1.2
* the logic threshold of the bridges and of the measurements below
.csparam vth = {vddd/2}

vdd vddd 0 {vddd}

* ---- clock and reset: real sources with 0.1 ns edges through 50 ohm ----
vclk clk_s 0 pulse(0 {vddd} 0 0.1n 0.1n 1.15n 2.5n)
rclk clk_s clk 50
cclk clk 0 20f
vrst rstn_s 0 pwl(0 0 6n 0 6.1n {vddd})
rrst rstn_s rstn 50
crst rstn 0 20f

* ---- comparator outputs q1..q15 ----
* held level, stepped 7.8 ns into each conversion
vvh vh 0 pwl(0 0.0125
+ 20.30n 0.0125 20.35n 0.0125
+ 30.30n 0.0125 30.35n 0.1875
+ 40.30n 0.1875 40.35n 0.2125
+ 50.30n 0.2125 50.35n 0.3875
+ 60.30n 0.3875 60.35n 0.0375
+ 70.30n 0.0375 70.35n 0.3625
+ 80.30n 0.3625 80.35n 0.2375
+ 90.30n 0.2375 90.35n 0.1125
+ 100.30n 0.1125 100.35n 0.0875
+ 110.30n 0.0875 110.35n 0.3125)
* bubbles: bl forces q5 low in conversion 7, bh forces q10 high in conversion 8
vbl bl 0 pwl(0 0 80.30n 0 80.35n 1 90.30n 1 90.35n 0)
vbh bh 0 pwl(0 0 90.30n 0 90.35n 1 100.30n 1 100.35n 0)

.subckt qsrc vh q thr=0.025
bq qs 0 v = v(vh) > {thr} ? {vddd} : 0
rq qs q 1k
cq q 0 20f
.ends
x1  vh q1  qsrc thr=0.025
x2  vh q2  qsrc thr=0.050
x3  vh q3  qsrc thr=0.075
x4  vh q4  qsrc thr=0.100
bq5 q5s 0 v = (v(vh) > 0.125 && v(bl) < 0.5) ? {vddd} : 0
rq5 q5s q5 1k
cq5 q5 0 20f
x6  vh q6  qsrc thr=0.150
x7  vh q7  qsrc thr=0.175
x8  vh q8  qsrc thr=0.200
x9  vh q9  qsrc thr=0.225
bq10 q10s 0 v = (v(vh) > 0.250 || v(bh) > 0.5) ? {vddd} : 0
rq10 q10s q10 1k
cq10 q10 0 20f
x11 vh q11 qsrc thr=0.275
x12 vh q12 qsrc thr=0.300
x13 vh q13 qsrc thr=0.325
x14 vh q14 qsrc thr=0.350
x15 vh q15 qsrc thr=0.375

* ---- bridges and the controller ----
* adc_bridge reads 'unknown' between in_low and in_high, and an unknown clock gives Icarus two
* rising edges (0 to x, x to 1): with in_low = 0.5 V and in_high = 0.7 V this deck converted every
* 5 ns. Both thresholds sit at VDDD/2.
.model a2d adc_bridge(in_low = {vddd/2} in_high = {vddd/2} rise_delay = 20p fall_delay = 20p)
.model d2a dac_bridge(out_low = 0 out_high = {vddd} out_undef = {vddd/2} t_rise = 20p t_fall = 20p)
* d_cosim puts its outputs 'delay' after the Verilog event (1 ns if not given, which moved every
* output 1 ns late against the clock in this deck).
.model ctrl d_cosim simulation = "ivlng" sim_args = ["build/rtl/himara_ctrl_cosim.vvp"] delay = 10p

abin [clk rstn q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1]
+ [d_clk d_rstn d_q15 d_q14 d_q13 d_q12 d_q11 d_q10 d_q9 d_q8 d_q7 d_q6 d_q5 d_q4 d_q3 d_q2 d_q1]
+ a2d
* in: first node = vin[16] (clk) ... last node = vin[0] (q1)
* out: first node = vout[8] (trk) ... last node = vout[0] (dclk)
actrl [d_clk d_rstn d_q15 d_q14 d_q13 d_q12 d_q11 d_q10 d_q9 d_q8 d_q7 d_q6 d_q5 d_q4 d_q3 d_q2 d_q1]
+ [d_trk d_rst d_lat d_eq d_dout3 d_dout2 d_dout1 d_dout0 d_dclk] ctrl
about [d_trk d_rst d_lat d_eq d_dout3 d_dout2 d_dout1 d_dout0 d_dclk]
+ [trk rst lat eq dout3 dout2 dout1 dout0 dclk] d2a

.control
set num_threads = 1
save clk rstn vh trk rst lat eq dout3 dout2 dout1 dout0 dclk
tran 5p 125n
compose expect values 0 7 8 15 1 14 9 4 3 12
let nconv = length(expect)
let wrong = 0
let missing = 0
let n = 1
while n le nconv
  * a failed measurement keeps its old value: preset each to -1
  let ts = -1
  let td = -1
  meas tran ts when v(trk) = $&vth fall = $&n
  meas tran td when v(dclk) = $&vth rise = $&n
  if (ts lt 0) or (td lt 0)
    let missing = missing + 1
    echo "conversion $&n: no sampling instant or no dclk rise"
  else
    meas tran b3 find v(dout3) at = $&td
    meas tran b2 find v(dout2) at = $&td
    meas tran b1 find v(dout1) at = $&td
    meas tran b0 find v(dout0) at = $&td
    let code = 8 * (b3 gt vth) + 4 * (b2 gt vth) + 2 * (b1 gt vth) + (b0 gt vth)
    let want = expect[n - 1]
    if code ne want
      let wrong = wrong + 1
    end
    let tsn = ts * 1e9
    let tdn = td * 1e9
    let gap = tdn - tsn
    echo "conversion $&n: sample at $&tsn ns, dclk rise at $&tdn ns, dclk - sample $&gap ns, code $&code, expected $&want"
  end
  let n = n + 1
end
* phase edges of conversion 2, from its start (trk's second rise)
let t0 = -1
meas tran t0 when v(trk) = $&vth rise = 2
let e_rst = -1
let e_trk = -1
let e_lat = -1
let e_eqr = -1
let e_eqf = -1
let e_latf = -1
meas tran e_rst when v(rst) = $&vth fall = 2
meas tran e_trk when v(trk) = $&vth fall = 2
meas tran e_lat when v(lat) = $&vth rise = 2
meas tran e_eqr when v(eq) = $&vth rise = 2
meas tran e_eqf when v(eq) = $&vth fall = 2
meas tran e_latf when v(lat) = $&vth fall = 2
let e_rst = (e_rst - t0) * 1e9
let e_trk = (e_trk - t0) * 1e9
let e_lat = (e_lat - t0) * 1e9
let e_eqr = (e_eqr - t0) * 1e9
let e_eqf = (e_eqf - t0) * 1e9
let e_latf = (e_latf - t0) * 1e9
echo "conversion 2, ns from its start: rst falls $&e_rst (2.5), trk falls $&e_trk (5.0), lat rises $&e_lat (7.5), eq rises $&e_eqr (10.0), eq falls $&e_eqf (11.25), lat falls $&e_latf (10.0)"
let ts3 = -1
let t8 = -1
meas tran ts3 when v(trk) = $&vth fall = 3
meas tran t8 when v(dout3) = $&vth rise = 1
let latency_ns = (t8 - ts3) * 1e9
echo "latency_ns = $&latency_ns (first code 8: dout3's first rise less the third sampling instant)"
echo "missing_conversions = $&missing"
echo "wrong_codes = $&wrong"
.endc
.end
