* trim: himara_trimdac into himara_ladder over the 32 trim codes
.param riref=20Meg

* Each step is 1 % of 0.4 V, about 4 mV. The configuration's reltol 1e-4 leaves tens of uV in each
* operating point, which step_max_pct would read as a step error, so this sweep is solved tightly.
.option reltol=1e-6 vntol=1e-9 abstol=1e-15

VDDA vdda 0 {vdd}
VSSA vssa 0 0

* IREF: the bench draws 10 uA out of the pin (a current sink with a real output resistance)
IIREF iref 0 10u
RIREF iref 0 {riref}

* TRIM[4:0] at VDDA or VSSA through 1 kohm, as the core's benches drive them. The swept code moves
* the bits between integers over 0.4 of a code, so each integer is one code with full levels and
* the sweep never steps through a discontinuity, where it stalled at single codes.
VCODE code 0 0
BT0 t0s 0 V = {vdd}*((floor(floor(v(code))/1) - 2*floor(floor(v(code))/2)) + min(max((v(code) - floor(v(code)) - 0.3)/0.4, 0), 1)*((floor((floor(v(code))+1)/1) - 2*floor((floor(v(code))+1)/2)) - (floor(floor(v(code))/1) - 2*floor(floor(v(code))/2))))
BT1 t1s 0 V = {vdd}*((floor(floor(v(code))/2) - 2*floor(floor(v(code))/4)) + min(max((v(code) - floor(v(code)) - 0.3)/0.4, 0), 1)*((floor((floor(v(code))+1)/2) - 2*floor((floor(v(code))+1)/4)) - (floor(floor(v(code))/2) - 2*floor(floor(v(code))/4))))
BT2 t2s 0 V = {vdd}*((floor(floor(v(code))/4) - 2*floor(floor(v(code))/8)) + min(max((v(code) - floor(v(code)) - 0.3)/0.4, 0), 1)*((floor((floor(v(code))+1)/4) - 2*floor((floor(v(code))+1)/8)) - (floor(floor(v(code))/4) - 2*floor(floor(v(code))/8))))
BT3 t3s 0 V = {vdd}*((floor(floor(v(code))/8) - 2*floor(floor(v(code))/16)) + min(max((v(code) - floor(v(code)) - 0.3)/0.4, 0), 1)*((floor((floor(v(code))+1)/8) - 2*floor((floor(v(code))+1)/16)) - (floor(floor(v(code))/8) - 2*floor(floor(v(code))/16))))
BT4 t4s 0 V = {vdd}*((floor(floor(v(code))/16) - 2*floor(floor(v(code))/32)) + min(max((v(code) - floor(v(code)) - 0.3)/0.4, 0), 1)*((floor((floor(v(code))+1)/16) - 2*floor((floor(v(code))+1)/32)) - (floor(floor(v(code))/16) - 2*floor(floor(v(code))/32))))
RT0 t0s trim0 1k
RT1 t1s trim1 1k
RT2 t2s trim2 1k
RT3 t3s trim3 1k
RT4 t4s trim4 1k

* the taps and VBP feed only gates in the core, so no DC load here
XDAC vdda vssa iref trim4 trim3 trim2 trim1 trim0 top vbp himara_trimdac
XLAD top t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 vssa himara_ladder

.control
dc vcode 0 31 0.25
let codes = length(v(top))
if codes < 125
  echo "Error: the trim sweep stopped before code 31"
end
let fs = vector(32)
let mirror = vector(32)
let casc = vector(32)
let idd = vector(32)
let code = 0
while code < 32
  let fs[code] = v(top)[4 * code] - v(vssa)[4 * code]
  let mirror[code] = v(vdda)[4 * code] - v(xdac.xf)[4 * code]
  let casc[code] = v(xdac.yf)[4 * code] - v(top)[4 * code]
  let idd[code] = -i(vdda)[4 * code]
  let code = code + 1
end
let taps = vector(15)
let taps[0] = v(t1)[64]
let taps[1] = v(t2)[64]
let taps[2] = v(t3)[64]
let taps[3] = v(t4)[64]
let taps[4] = v(t5)[64]
let taps[5] = v(t6)[64]
let taps[6] = v(t7)[64]
let taps[7] = v(t8)[64]
let taps[8] = v(t9)[64]
let taps[9] = v(t10)[64]
let taps[10] = v(t11)[64]
let taps[11] = v(t12)[64]
let taps[12] = v(t13)[64]
let taps[13] = v(t14)[64]
let taps[14] = v(t15)[64]
let iref_pin_mv = v(iref)[64] * 1000
let mid = (fs[0] + fs[31]) / 2
let span_down_pct = (mid - fs[0]) / mid * 100
let span_up_pct = (fs[31] - mid) / mid * 100
let steps = (fs[1,31] - fs[0,30]) / mid * 100
let step_max_pct = vecmax(steps)
let step_min_pct = vecmin(steps)
let fs_mid_mv = mid * 1000
let fs0_mv = fs[0] * 1000
let fs31_mv = fs[31] * 1000
let mirror_vsd_mv = vecmin(mirror) * 1000
let casc_vsd_mv = vecmin(casc) * 1000
let idd_ua = idd[31] * 1e6
let ideal = (vector(15) + 1) / 16 * fs[16]
let tap_dev_max_uv = vecmax(abs(taps - ideal)) * 1e6
print span_down_pct span_up_pct step_max_pct step_min_pct
print fs_mid_mv fs0_mv fs31_mv tap_dev_max_uv mirror_vsd_mv casc_vsd_mv idd_ua iref_pin_mv
.endc
