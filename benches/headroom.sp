* headroom: saturation margin of the 15 preamplifiers over the input window

* The slices sit in their two biased states at DC: storage (RST high, in+ and in- on the tap) and
* amplification (RST low, in+ on VIN). EQ and LAT stay low, so the preamp outputs are free.
* A pair device counts only where it carries at least 10 % of its balanced current: a device of a
* fully switched pair that is off is not out of saturation. vsat is the PSP model's Vds - Vdsat.

* LP and LN float while RST is low, and at slow the solver fails on every amplification point
* without a level for them: 1 pA a volt to ground
.option rshunt=1e12

* Default for running by hand; signoff's .param lines come last and win
.param code=16 vddd=1.2

VDDA vdda 0 {vdd}
VSSA vssa 0 0
VDDD vddd 0 {vddd}
VSSD vssd 0 0

* IREF: the bench draws 10 uA out of the pin (a current sink with a real output resistance)
IIREF iref 0 10u
RIREF iref 0 20Meg

* Static trim code, each bit at {vdd} or 0 through 1 kohm (the DAC's inverters run on VDDA)
VT4 t4s 0 {vdd*(floor(code/16)-2*floor(code/32))}
VT3 t3s 0 {vdd*(floor(code/8)-2*floor(code/16))}
VT2 t2s 0 {vdd*(floor(code/4)-2*floor(code/8))}
VT1 t1s 0 {vdd*(floor(code/2)-2*floor(code/4))}
VT0 t0s 0 {vdd*(code-2*floor(code/2))}
RT4 t4s trim4 1k
RT3 t3s trim3 1k
RT2 t2s trim2 1k
RT1 t1s trim1 1k
RT0 t0s trim0 1k

XDAC vdda vssa iref trim4 trim3 trim2 trim1 trim0 top vbp himara_trimdac
XVLB vbp vlb vdda vssd himara_vlb
XLAD top t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 vssa himara_ladder

* VIN through the source impedance of every bench
VVIN vins 0 0
RS vins vin 100

* RST: high for storage, then low for amplification (the .control section alters it); EQ and LAT
* low; each through 1 kohm
VRST rsts 0 {vddd}
RRST rsts rst 1k
VLOW lows 0 0
RLOW lows low 1k

* The 15 slices; ports VH TAP VBP RST EQ LAT Q QB VDDA VSSA VDDD VSSD
X1 vin t1 vbp vlb rst low low q1 qb1 vdda vssa vddd vssd himara_slice
X2 vin t2 vbp vlb rst low low q2 qb2 vdda vssa vddd vssd himara_slice
X3 vin t3 vbp vlb rst low low q3 qb3 vdda vssa vddd vssd himara_slice
X4 vin t4 vbp vlb rst low low q4 qb4 vdda vssa vddd vssd himara_slice
X5 vin t5 vbp vlb rst low low q5 qb5 vdda vssa vddd vssd himara_slice
X6 vin t6 vbp vlb rst low low q6 qb6 vdda vssa vddd vssd himara_slice
X7 vin t7 vbp vlb rst low low q7 qb7 vdda vssa vddd vssd himara_slice
X8 vin t8 vbp vlb rst low low q8 qb8 vdda vssa vddd vssd himara_slice
X9 vin t9 vbp vlb rst low low q9 qb9 vdda vssa vddd vssd himara_slice
X10 vin t10 vbp vlb rst low low q10 qb10 vdda vssa vddd vssd himara_slice
X11 vin t11 vbp vlb rst low low q11 qb11 vdda vssa vddd vssd himara_slice
X12 vin t12 vbp vlb rst low low q12 qb12 vdda vssa vddd vssd himara_slice
X13 vin t13 vbp vlb rst low low q13 qb13 vdda vssa vddd vssd himara_slice
X14 vin t14 vbp vlb rst low low q14 qb14 vdda vssa vddd vssd himara_slice
X15 vin t15 vbp vlb rst low low q15 qb15 vdda vssa vddd vssd himara_slice

.control
* Save only what is read: each device's vsat and ids, VIN, the taps and the top of the ladder
save v(vin) v(top) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9) v(t10) v(t11) v(t12)
save v(t13) v(t14) v(t15)
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach d 0 1 2
    save @n.x{$k}.xf.xp.xm{$d}.nsg13_lv_pmos[vsat] @n.x{$k}.xf.xp.xm{$d}.nsg13_lv_pmos[ids]
  end
end

* storage (RST high as the deck stands)
dc vvin 0 0.42 0.21
if length(v(vin)) lt 3
  echo "Error: the storage sweep stopped before 0.42 V"
  quit 1
end
set plot_store = $curplot
* amplification
alter vrst dc = 0
dc vvin 0 0.42 0.01
if length(v(vin)) lt 43
  echo "Error: the amplification sweep stopped before 0.42 V"
  quit 1
end
set plot_amp = $curplot
let vt = v(top)
let v15 = v(t15)
let top_mv = vt[0] * 1000
let t15_mv = v15[0] * 1000

let big = 1e3
let worst = big
let wstate = 0
let wslice = 0
let wdev = 0
let wvin = 0
let amp_min = big
let store_min = big
let near_min = big
let tail_min = big
let pair_min = big
let itmin = big
let itmax = 0
let si = 0
* the counters live in the last plot (amplification); each state's vectors are read by plot name
foreach pl $plot_amp $plot_store
  let si = si + 1
  let vinv = {$pl}.vin
  foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let itail = abs({$pl}.@n.x{$k}.xf.xp.xm0.nsg13_lv_pmos[ids])
    if vecmin(itail) lt itmin
      let itmin = vecmin(itail)
    end
    if vecmax(itail) gt itmax
      let itmax = vecmax(itail)
    end
    * within one LSB of the tap (amplification)
    let near = abs(vinv - {$pl}.t{$k}) le 0.025
    foreach d 0 1 2
      let vs = {$pl}.@n.x{$k}.xf.xp.xm{$d}.nsg13_lv_pmos[vsat]
      let id = abs({$pl}.@n.x{$k}.xf.xp.xm{$d}.nsg13_lv_pmos[ids])
      * counted: the tail always; a pair device where it carries >= 10 % of half its tail's current
      if $d = 0
        let counted = id ge 0
      else
        let counted = id ge 0.1 * itail / 2
      end
      * points not counted get a margin of 1 kV, so they never hold the minimum
      let m = vs * counted + big * (1 - counted)
      let mmin = vecmin(m)
      if si = 1
        if mmin lt amp_min
          let amp_min = mmin
        end
        let mnear = vecmin(m * near + big * (1 - near))
        if mnear lt near_min
          let near_min = mnear
        end
      else
        if mmin lt store_min
          let store_min = mmin
        end
      end
      if $d = 0
        if mmin lt tail_min
          let tail_min = mmin
        end
      else
        if mmin lt pair_min
          let pair_min = mmin
        end
      end
      if mmin lt worst
        let worst = mmin
        let wstate = si
        let wslice = $k
        let wdev = $d
        let wvin = floor(vecmax((m le mmin) * vinv) * 1000 + 0.5) / 1000
      end
    end
  end
end

if worst ge big
  echo "Error: no device was counted"
  quit 1
end
let sat_margin_mv = worst * 1000
let amp_margin_mv = amp_min * 1000
let store_margin_mv = store_min * 1000
let near_margin_mv = near_min * 1000
let worst_state = wstate
let worst_slice = wslice
let worst_device = wdev
let worst_vin_mv = wvin * 1000
let tail_ua_min = itmin * 1e6
let tail_ua_max = itmax * 1e6
let tail_margin_mv = tail_min * 1000
let pair_margin_mv = pair_min * 1000
print sat_margin_mv amp_margin_mv store_margin_mv near_margin_mv tail_margin_mv pair_margin_mv
print worst_state worst_slice worst_device worst_vin_mv
print tail_ua_min tail_ua_max top_mv t15_mv
.endc
