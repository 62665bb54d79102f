* lat_to_q: delay from the controller's LAT line to the comparators' Q outputs

* The latch side of Cc floats while RST is low: 1 pA a volt to ground gives it a level
.option rshunt=1e12

* default for running by hand; signoff's .param lines come last and win
.param vddd=1.2

VDDA vdda 0 {vdd}
VSSA vssa 0 0
VDDD vddd 0 {vddd}
VSSD vssd 0 0

* controller lines as its bridges drive them: reset state at t = 0, EQ from LAT's fall
VTRK trks 0 pulse({vddd} 0 4.99n 20p 20p 4.98n 10n)
VRST rsts 0 pulse({vddd} 0 2.49n 20p 20p 7.48n 10n)
VLAT lats 0 pulse(0 {vddd} 7.49n 20p 20p 2.48n 10n)
VEQ eqs 0 pulse(0 {vddd} 9.99n 20p 20p 1.23n 10n)
RTRK trks trk_i 50
RRST rsts rst_i 50
RLAT lats lat_i 50
REQ eqs eq_i 50
XPH vssd clko trk_i rst_i lat_i eq_i trk trkb rst lat eq vddd vssd himara_phases

* bias from the trim DAC at code 16, the ladder as its load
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

* Each slice compares its own held input with its own fixed tap at k x 25 mV, so that the
* difference at LAT is set exactly. The sign alternates every conversion, so Q changes in each.
* slices 11 to 15: 6 mV; slices 7 to 10: 10 mV; slices 1 to 6: the window's ends (0 and 0.4 V)
* The extracted slice trips 3 to 4 mV above its tap at slow and 5 to 6 mV above it at fast, so
* 2 mV never flips it; with 6 mV one of the two decisions is within 3 mV of the trip point.
.subckt probe vh tap vbp vlb rst eq lat q vdda vssa vddd vssd level=0.2 lo=0.198 hi=0.202
vtap tapsrc 0 {level}
rtap tapsrc tap 100
vvh vhsrc 0 pwl(0 {lo} 10.1n {lo} 10.2n {hi} 20.1n {hi} 20.2n {lo} 30.1n {lo} 30.2n {hi})
rvh vhsrc vh 100
xs vh tap vbp vlb rst eq lat q qb vdda vssa vddd vssd himara_slice
* Q's wire to the controller, as in the core, and the controller's input pin
cwire q vssd 10f
cpin q vssd 5f
.ends
X1  vh1  tap1  vbp vlb rst eq lat q1  vdda vssa vddd vssd probe level=0.025 lo=0.0 hi=0.4
X2  vh2  tap2  vbp vlb rst eq lat q2  vdda vssa vddd vssd probe level=0.050 lo=0.0 hi=0.4
X3  vh3  tap3  vbp vlb rst eq lat q3  vdda vssa vddd vssd probe level=0.075 lo=0.0 hi=0.4
X4  vh4  tap4  vbp vlb rst eq lat q4  vdda vssa vddd vssd probe level=0.100 lo=0.0 hi=0.4
X5  vh5  tap5  vbp vlb rst eq lat q5  vdda vssa vddd vssd probe level=0.125 lo=0.0 hi=0.4
X6  vh6  tap6  vbp vlb rst eq lat q6  vdda vssa vddd vssd probe level=0.150 lo=0.0 hi=0.4
X7  vh7  tap7  vbp vlb rst eq lat q7  vdda vssa vddd vssd probe level=0.175 lo=0.165 hi=0.185
X8  vh8  tap8  vbp vlb rst eq lat q8  vdda vssa vddd vssd probe level=0.200 lo=0.190 hi=0.210
X9  vh9  tap9  vbp vlb rst eq lat q9  vdda vssa vddd vssd probe level=0.225 lo=0.215 hi=0.235
X10 vh10 tap10 vbp vlb rst eq lat q10 vdda vssa vddd vssd probe level=0.250 lo=0.240 hi=0.260
X11 vh11 tap11 vbp vlb rst eq lat q11 vdda vssa vddd vssd probe level=0.275 lo=0.269 hi=0.281
X12 vh12 tap12 vbp vlb rst eq lat q12 vdda vssa vddd vssd probe level=0.300 lo=0.294 hi=0.306
X13 vh13 tap13 vbp vlb rst eq lat q13 vdda vssa vddd vssd probe level=0.325 lo=0.319 hi=0.331
X14 vh14 tap14 vbp vlb rst eq lat q14 vdda vssa vddd vssd probe level=0.350 lo=0.344 hi=0.356
X15 vh15 tap15 vbp vlb rst eq lat q15 vdda vssa vddd vssd probe level=0.375 lo=0.369 hi=0.381

.control
save vddd lat_i lat q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
tran 20p 40n

let vd = v(vddd)
let qhalf = vd[0] / 2
let qlow = vd[0] * 0.2
let qhigh = vd[0] * 0.8

* conversions 1 to 3 (the SR latches start from no known state); a missing edge fails the run
let small_max = -1
let mid_max = -1
let large_max = -1
let all_min = 1
let drive_max = -1
let edge_max = -1
let edge_min = 1
let c = 2
while c le 4
  let tl = -1
  let td = -1
  meas tran tl when v(lat_i) = $&qhalf rise = $&c
  meas tran td when v(lat) = $&qhalf rise = $&c
  if (tl lt 0) or (td lt 0)
    echo "Error: no LAT edge in conversion $&c"
    quit 1
  end
  let drive_max = max(drive_max, td - tl)
  let k = 1
  while k le 15
    let tq = -1
    meas tran tq when v(q$&k) = $&qhalf cross = 1 from = $&tl
    if tq lt 0
      echo "Error: slice $&k did not decide in conversion $&c"
      quit 1
    end
    if tq gt (tl + 3.75n)
      echo "Error: slice $&k decided after the capture in conversion $&c"
      quit 1
    end
    let dq = tq - tl

    * Q's edge from 20 to 80 % of VDDD, the thresholds of the kit's Liberty
    let t20 = -1
    let t80 = -1
    meas tran t20 when v(q$&k) = $&qlow cross = 1 from = $&tl
    meas tran t80 when v(q$&k) = $&qhigh cross = 1 from = $&tl
    if (t20 lt 0) or (t80 lt 0)
      echo "Error: slice $&k has no whole edge in conversion $&c"
      quit 1
    end
    let edge = abs(t80 - t20)
    let edge_max = max(edge_max, edge)
    let edge_min = min(edge_min, edge)

    let all_min = min(all_min, dq)
    if k ge 11
      let small_max = max(small_max, dq)
    end
    if (k ge 7) and (k le 10)
      let mid_max = max(mid_max, dq)
    end
    if k le 6
      let large_max = max(large_max, dq)
    end
    let k = k + 1
  end
  let c = c + 1
end

let lat_to_q_max_ns = small_max * 1e9
let lat_to_q_10mv_ns = mid_max * 1e9
let lat_to_q_full_ns = large_max * 1e9
let lat_to_q_min_ns = all_min * 1e9
let lat_drive_ns = drive_max * 1e9
let q_edge_max_ns = edge_max * 1e9
let q_edge_min_ns = edge_min * 1e9
print lat_to_q_max_ns lat_to_q_10mv_ns lat_to_q_full_ns lat_to_q_min_ns lat_drive_ns
print q_edge_max_ns q_edge_min_ns
.endc
.end
