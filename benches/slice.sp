* slice: trip points, memory, gain and noise of slice 15 in its chain

* LP and LN float in the amplification state of the noise analysis; 1 pA a volt to ground gives
* them a level
.option rshunt=1e12

* reltol 1e-3 halves the run; one die bisected both ways at tt agreed within a step
.option reltol=1e-3

* default for running by hand; signoff's .param lines come last and win
.param vddd=1.2

VDDA vdda 0 {vdd}
VSSA vssa 0 0
VDDD vddd 0 {vddd}
VSSD vssd 0 0

* VIN, moved by the bisection; dc and ac values serve the noise analysis
VSRC src 0 dc 0.375 ac 1 pwl(0 0.375 9.9n 0.375 10.1n 0.375)
RS src vin 100
XTH vin vh trk trkb vdda vssa himara_th

* controller lines: reset state at t = 0 (TRK and RST high, LAT and EQ low), EQ from LAT's fall
VTRK trks 0 pulse({vddd} 0 4.99n 20p 20p 4.98n 10n)
VRST rsts 0 pulse({vddd} 0 2.49n 20p 20p 7.48n 10n)
VLAT lats 0 pulse(0 {vddd} 7.49n 20p 20p 2.48n 10n)
VEQ eqs 0 pulse(0 {vddd} 9.99n 20p 20p 1.23n 10n)
RTRK trks trk_i 50
RRST rsts rst_i 50
RLAT lats lat_i 50
REQ eqs eq_i 50
XPH vssd clko trk_i rst_i lat_i eq_i trk trkb rst lat eq vddd vssd himara_phases

* IREF sink and trim code 16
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

X15 vh t15 vbp vlb rst eq lat q15 qb15 vdda vssa vddd vssd himara_slice
CQ15 q15 vssd 10f

* A copy of the StrongARM's input pair and tail, biased as at the start of evaluation (gates at
* VLB, drains still at VDDD), for the noise estimate only; H sources read its drain currents.
XNT ntail vddd vssd vssd sg13_lv_nmos w=4u l=0.13u ng=2 m=1
XN1 nd1 nin ntail vssd sg13_lv_nmos w=6u l=0.42u ng=2 m=1
XN2 nd2 vlb ntail vssd sg13_lv_nmos w=6u l=0.42u ng=2 m=1
VNIN nin vlb dc 0 ac 1
VND1 vddd nd1 0
VND2 vddd nd2 0
HN1 nout1 0 VND1 1
HN2 nout2 0 VND2 1

.control
save v(q15) v(t15) v(vh) v(vddd) v(lat) v(rst) v(x15.po_p) v(x15.po_n) v(x15.lp) v(x15.ln)
save v(x15.xl.x1)

* conversions come in pairs (far, test); far levels are the window's ends plus margin, so the
* previous decision on slice 15 is made from either end
set nh = 7
set halfwin = 0.02
set farhi = 0.42
set farlo = 0.0
let nconv = 4 * $nh
let tstop = (nconv - 1) * 10n + 9.6n
let tfirst = 0.1n
stop when time > $&tfirst
tran 100p $&tstop
let tv = time
if tv[length(tv) - 1] lt tfirst
  echo "Error: the transient stopped before its first pause"
  quit 1
end

* the tap's DC value and the logic threshold, from the operating point
let tp = v(t15)
let tp0 = tp[0]
set vtap = "$&tp0"
let vd = v(vddd)
let qh = vd[0] / 2
set qhalf = "$&qh"

* bisection windows after a high (h) and after a low (l) decision
let w0 = $vtap - $halfwin
let w1 = $vtap + $halfwin
set loh = "$&w0"
set hih = "$&w1"
set lol = "$&w0"
set hil = "$&w1"

* conversion 0 is the first far conversion
set vnext = "$farhi"
alter vsrc pwl = [ 0 0.375 0.2n 0.375 0.4n $vnext ]
set vcur = "$vnext"
let ts = 9.5n
delete all
stop when time > $&ts
resume

let c = 0
while c lt nconv
  let tv = time
  if tv[length(tv) - 1] lt (c * 10n + 9.5n)
    echo "Error: the transient stopped before 9.5 ns of conversion $&c"
    quit 1
  end
  let qq = v(q15)
  let qnow = qq[length(qq) - 1]
  let p = floor(c / 2)
  let isfar = (c - 2 * p) lt 0.5
  let hi_side = (p - 2 * floor(p / 2)) lt 0.5
  if isfar
    if (qnow gt $qhalf) ne hi_side
      echo "Error: far conversion $&c decided the wrong way"
      quit 1
    end
    if hi_side
      let m = ($loh + $hih) / 2
    else
      let m = ($lol + $hil) / 2
    end
  else
    * the T/H's pedestal in this test conversion: VH held (7.3 to 7.5 ns) against VIN
    let sel = (tv ge (c * 10n + 7.3n)) and (tv le (c * 10n + 7.5n))
    let pd = mean(sel * v(vh)) / mean(sel) - $vcur
    if hi_side
      set pedh = "$&pd"
    else
      set pedl = "$&pd"
    end
    if hi_side
      if qnow gt $qhalf
        set hih = "$vcur"
      else
        set loh = "$vcur"
      end
    else
      if qnow gt $qhalf
        set hil = "$vcur"
      else
        set lol = "$vcur"
      end
    end
    if hi_side
      let m = $farlo
    else
      let m = $farhi
    end
  end
  let c = c + 1
  if c lt nconv
    set vnext = "$&m"
    let te1 = c * 10n - 0.1n
    let te2 = c * 10n + 0.1n
    alter vsrc pwl = [ 0 $vcur $&te1 $vcur $&te2 $vnext ]
    set vcur = "$vnext"

    * gain: test conversions 1 and 5 sit half a window apart; read just before LAT
    let isgain = (c eq 1) or (c eq 5)
    if isgain
      let ts = c * 10n + 7.4n
      delete all
      stop when time > $&ts
      resume
      let tv = time
      if tv[length(tv) - 1] lt ts
        echo "Error: the transient stopped before 7.4 ns of conversion $&c"
        quit 1
      end
      let a = v(x15.po_p) - v(x15.po_n)
      let b = v(x15.lp) - v(x15.ln)
      let d = v(vh) - v(t15)
      let n = length(a) - 1
      let a0 = a[n]
      let b0 = b[n]
      let d0 = d[n]
      set pod$&c = "$&a0"
      set lld$&c = "$&b0"
      set ind$&c = "$&d0"
    end
    if c lt (nconv - 1)
      let ts = c * 10n + 9.5n
      delete all
      stop when time > $&ts
    else
      delete all
    end
    resume
  end
end

let w = 2 * $halfwin / 2^$nh
if ($hih ge ($vtap + $halfwin - w / 2)) or ($hil ge ($vtap + $halfwin - w / 2))
  echo "Error: a trip point lies above the bisection window"
  quit 1
end
if ($loh le ($vtap - $halfwin + w / 2)) or ($lol le ($vtap - $halfwin + w / 2))
  echo "Error: a trip point lies below the bisection window"
  quit 1
end
* trip points on VIN, then on VH (the slice's input) through the pedestal of each side's last test
let trip_h = ($loh + $hih) / 2 + $pedh
let trip_l = ($lol + $hil) / 2 + $pedl
let pedestal_mv = ($pedh + $pedl) / 2 * 1000
let trip_high_mv = (trip_h - $vtap) * 1000
let trip_low_mv = (trip_l - $vtap) * 1000
let vos_mv = (trip_h + trip_l) / 2 * 1000 - $vtap * 1000
let memory_mv = (trip_h - trip_l) * 1000
let gain = ($pod5 - $pod1) / ($ind5 - $ind1)
let atten = ($lld5 - $lld1) / ($pod5 - $pod1)

* reset residue: |LP - LN| as RST falls, before the reset switches open, in every conversion
* after the first
let rmax = -1
let rhi = -1
let rlo = 1
let dl = v(x15.lp) - v(x15.ln)
let k = 2
while k le nconv
  meas tran rd find dl when v(rst) = $qhalf fall = $&k
  let rmax = max(rmax, abs(rd))
  let rhi = max(rhi, rd)
  let rlo = min(rlo, rd)
  let k = k + 1
end
if rmax lt 0
  echo "Error: the reset residue was not measured"
  quit 1
end
let reset_diff_mv = rmax * 1000
* its spread over the conversions: the share that follows the previous decision
let reset_spread_mv = (rhi - rlo) * 1000

* integration time of the StrongARM in test conversion 1: LAT's rise to X1 one threshold down
meas tran tlat when v(lat) = $qhalf rise = 2
let xlev = 2 * $qhalf - 0.4
meas tran tx when v(x15.xl.x1) = $&xlev fall = 2
let ti = tx - tlat
set t_int = "$&ti"
set atten = "$&atten"
print vos_mv memory_mv trip_high_mv trip_low_mv gain atten reset_diff_mv reset_spread_mv pedestal_mv

* noise, an estimate from .noise: the preamp's output noise at both instants of the storage (RST
* high, in+ on the tap; RST low, in+ on VH), and the StrongARM pair's density integrated over its
* integration time, each referred to the input; Rs's share is taken out
let vn = (trip_h + trip_l) / 2 - pedestal_mv / 1000
let vhigh = 2 * $qhalf
alter vsrc dc = $&vn
alter vtrk dc = $&vhigh
alter vrst dc = $&vhigh
alter vlat dc = 0
alter veq dc = 0
noise v(x15.po_p, x15.po_n) vsrc dec 10 1e6 1e11 1
let s = noise2.onoise_total^2 - noise2.onoise_total_rs^2
set s_store = "$&s"
alter vrst dc = 0
noise v(x15.po_p, x15.po_n) vsrc dec 10 1e6 1e11 1
let sp = noise3.onoise_spectrum
let sq = noise3.inoise_spectrum
let g = sp[0] / sq[0]
set noise_gain = "$&g"
let s = noise4.onoise_total^2 - noise4.onoise_total_rs^2
set s_amp = "$&s"
noise v(nout1, nout2) vnin dec 10 1e6 1e11 1
let sa = noise5.inoise_spectrum
let f = noise5.frequency
let noise_gain = $noise_gain
let t_int = $t_int
let pre_uv = sqrt($s_store + $s_amp) / noise_gain * 1e6
let latch_uv = sa[30] / sqrt(2 * t_int) / (noise_gain * $atten) * 1e6
let noise_uv = sqrt(pre_uv^2 + latch_uv^2)
let f_latch = f[30]
echo "noise_uv is an estimate from .noise (ngspice has no periodic noise analysis)"
print noise_uv pre_uv latch_uv noise_gain t_int f_latch
.endc
