* slice: trip point, memory, gain and noise of one comparator slice in its chain (row offset_sigma)
*
* What it holds: VIN through Rs = 100 ohm into himara_th; VH on the slice under test, X8, a complete
* himara_slice on tap 8 (about 200 mV: the middle of the window), and on 14 stand-ins for the other
* slices' front ends, one on each other tap; himara_ladder fed by himara_trimdac at code 16 (the
* middle of the trim range), which also gives VBP to all 15 preamplifier tails; himara_phases drives
* TRK and TRKB to the T/H and RST, LAT and EQ to X8.
* Why stand-ins and not 14 more slices: with 15 complete slices this record took 539 s of CPU at
* tt, against 106 s with the stand-ins; in that comparison memory_mv agreed to 0.2 mV and both trip
* points sat 1.0 mV lower with the stand-ins. What the other slices do to VH and to
* the taps comes from their front end: the SHORT switch puts the preamplifier's in+ (and the charge
* it held from VH) on its own tap at the start of each conversion, CONNECT moves it onto VH at
* 2.6 ns, so each slice kicks both VH and the ladder. Each stand-in (slice_front, below) is that
* front end: the three input switches at the slice's sizes, the wire estimate on in+ and a
* himara_preamp, its outputs free. Its SHORT, CONNECT and EQ gates are driven by pulse sources with
* the edges that X8's own SHORT, CONNECT and local EQ had at tt in a run with 15 complete slices
* (50 % points: SHORT 0.30 - 2.75 ns, CONNECT 2.98 - 10.12 ns, EQ 8.90 - 10.49 ns). Not simulated:
* the other slices' Cc and latches (their kickback at LAT) and the shift of those edges with the
* corner. Its sizes follow himara_slice.sch; they must move with it.
* Instruments (no part of the IP): the input source with Rs = 100 ohm and 0.2 ns edges; IREF drawn
* by a 10 uA sink with 20 Mohm beside it; the trim pins at static levels through 1 kohm; the
* controller's four lines as pulse sources with 20 ps edges through 50 ohm (they stand for the
* controller's bridges); CLK of himara_phases tied low (its clock buffer is not used here); the
* stand-ins' gate sources, through 200 ohm.
*
* Timing of a conversion (10 ns, 50 % points of the controller's lines): TRK 0 - 5.0 ns (VH tracks,
* falls = sample), RST 0 - 2.5 ns, LAT 7.5 - 10 ns, EQ 8.75 - 10 ns. Q is read at 9.5 ns of a
* conversion: LAT is high and the SR latch holds the decision.
*
* Trip points by bisection, in one transient of consecutive conversions: the run pauses at 9.5 ns
* of each conversion, reads Q and sets the input of the next conversion (the source's PWL moves with
* a 0.2 ns edge centred on the conversion's start). Conversions come in pairs: a far conversion
* 200 mV from the tap, which must decide its own way (else the run stops with an error), then a test
* conversion at the middle of the bisection's window. Q = 1 (VH above the trip point) moves the
* window's upper end down, Q = 0 its lower end up. Pairs with the far level above the tap (trip_high)
* and below it (trip_low) alternate, nh of each, so both bisections see the chain at the same age
* (VBP, with 15 tails on it, recovers from each conversion over tens of ns and carries history
* from one conversion into the next ones); each window starts at the tap +- 40 mV, and
* nh = 9 halvings leave a window of 156 uV, whose middle is the trip point. If a window's end never
* moved, the trip point lies outside it: the run stops with an error and prints no figure. If the
* transient stops short of a pause, the run stops with an error too. The tap's own voltage is its
* DC value in the same run (the operating point at t = 0).
*   trip_high_mv, trip_low_mv   trip point - tap after a high (+200 mV) and a low (-200 mV) decision
*   memory_mv = trip_high - trip_low, signed (DR-4: what a previous decision leaves behind)
*   vos_mv = (trip_high + trip_low) / 2 - tap: the residual offset, with the previous decision's
*            share averaged out, as a random input sees it
*   tap_kick_mv  the largest |V(tap 8) - its DC value| at 7.4 ns of the test conversions: the
*            error of the reference that the decision sees (DR-8 budgets 0.5 mV from 5.0 to 7.5 ns)
* A trip point with the previous conversion at the same level would cost 9 more pairs, and with a
* memory it depends on which way that conversion went.
*
* Gain: the first two test conversions after a far conversion 200 mV above the tap (1 and 5) sit
* 20 mV apart; the run also pauses at their 7.4 ns (just before LAT), where the preamplifier's
* outputs differ by gain x (VH - TAP) plus its own offset and what the previous conversion left; the
* difference between the two removes both:
*   gain  = delta(PO_P - PO_N) / delta(VH - TAP), V/V
*   atten = delta(LP - LN) / delta(PO_P - PO_N): what the Cc and latch input divider keep
*
* Noise (an estimate from .noise: ngspice has no periodic noise analysis and its devices are silent
* in a transient): the slice in its amplification state at DC (TRK high; RST, LAT and EQ low, so
* CONNECT puts in+ on VH; the stand-ins likewise), VIN at the mean trip point. The noise of
* V(PO_P) - V(PO_N), integrated from 1 MHz to 100 GHz, divided by the small-signal gain from VIN at
* 1 MHz in the same analysis. The offset storage subtracts the output sampled at 2.5 ns from the
* output at 7.5 ns, so noise much slower than 1/(2 pi 5 ns) = 32 MHz cancels (1 MHz is a generous
* lower end), and faster noise, uncorrelated between the two instants, counts twice in power:
*   noise_uv       input-referred rms noise of one instant, uV (the stored instant adds about as
*                  much again in power: not included)
*   noise_gain     that small-signal gain, V/V
*   rppd_noise_uv  the part of X8's two rppd loads, input-referred, uV; if it is zero the loads make
*                  no noise in .noise and the run stops with an error
*
* Run alone: signoff sim signoff/himara.toml slice --corner tt --samples 0

* LP and LN, the latch side of Cc, have no DC path while RST is low (the reset switches are open).
* In the amplification state of the noise analysis only the latch gates' leakage would set them, which
* the solver can't settle. A shunt of 1e12 ohm from every node to ground gives them a level:
* 1 pA a volt, nothing beside any current of the chain.
.option rshunt=1e12

* Defaults for running by hand; signoff's .param lines come last and win
.param vddd=1.2

VDDA vdda 0 {vdd}
VSSA vssa 0 0
VDDD vddd 0 {vddd}
VSSD vssd 0 0

* VIN: a PWL through Rs = 100 ohm, moved by the bisection; its dc value is the noise analysis' level
* and its ac value the noise analysis' input
VSRC src 0 dc 0.2 ac 1 pwl(0 0.2 9.9n 0.2 10.1n 0.2)
RS src vin 100

XTH vin vh trk trkb vdda vssa himara_th

* Controller lines (20 ps edges through 50 ohm). They have no dc value, so the transient starts
* from the operating point of their t = 0 levels (TRK and RST high); the noise analysis gives them
* dc values (alter) for its amplification state.
VTRK trks 0 pulse({vddd} 0 4.99n 20p 20p 4.98n 10n)
VRST rsts 0 pulse({vddd} 0 2.49n 20p 20p 7.48n 10n)
VLAT lats 0 pulse(0 {vddd} 7.49n 20p 20p 2.48n 10n)
VEQ eqs 0 pulse(0 {vddd} 8.74n 20p 20p 1.23n 10n)
RTRK trks trk_i 50
RRST rsts rst_i 50
RLAT lats lat_i 50
REQ eqs eq_i 50
XPH vssd clko trk_i rst_i lat_i eq_i trk trkb rst lat eq vddd vssd himara_phases

* IREF: the bench draws 10 uA out of the pin (a current sink with a real output resistance)
IIREF iref 0 10u
RIREF iref 0 20Meg
* Trim code 16 (10000), each bit through 1 kohm (the DAC's inverters run on VDDA)
VTHI trimhi 0 {vdd}
RT4 trimhi trim4 1k
RT3 vssa trim3 1k
RT2 vssa trim2 1k
RT1 vssa trim1 1k
RT0 vssa trim0 1k
XDAC vdda vssa iref trim4 trim3 trim2 trim1 trim0 top vbp himara_trimdac
XVLB vbp vlb vdda vssd himara_vlb
XLAD top t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 vssa himara_ladder

* The slice under test; ports VH TAP VBP RST EQ LAT Q QB VDDA VSSA VDDD VSSD
X8 vh t8 vbp vlb rst eq lat q8 qb8 vdda vssa vddd vssd himara_slice

* The other 14 slices' front ends (see the top): ports VH TAP SHORT CONNECT EQ VBP VDDA VSSA VDDD
.subckt slice_front VH TAP SHORT CONN EQ VBP VDDA VSSA VDDD
XMS TAP SHORT INX VSSA sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMC VH CONN INX VSSA sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMD TAP VDDD INND VSSA sg13_lv_nmos w=1u l=0.13u ng=1 m=1
CW3 INX VSSA 2f
XP INX INND PO_P PO_N EQ VBP VDDA VSSA himara_preamp
.ends
* their gate lines: SHORT high and CONNECT low at t = 0, as in the slice after a long RST
VSHF shfs 0 pulse({vddd} 0 2.73n 40p 40p 7.51n 10n)
VCNF cnfs 0 pulse(0 {vddd} 2.96n 40p 40p 7.10n 10n)
VEQF eqfs 0 pulse(0 {vddd} 8.88n 40p 40p 1.55n 10n)
RSHF shfs shf 200
RCNF cnfs cnf 200
REQF eqfs eqf 200
XF1 vh t1 shf cnf eqf vbp vdda vssa vddd slice_front
XF2 vh t2 shf cnf eqf vbp vdda vssa vddd slice_front
XF3 vh t3 shf cnf eqf vbp vdda vssa vddd slice_front
XF4 vh t4 shf cnf eqf vbp vdda vssa vddd slice_front
XF5 vh t5 shf cnf eqf vbp vdda vssa vddd slice_front
XF6 vh t6 shf cnf eqf vbp vdda vssa vddd slice_front
XF7 vh t7 shf cnf eqf vbp vdda vssa vddd slice_front
XF9 vh t9 shf cnf eqf vbp vdda vssa vddd slice_front
XF10 vh t10 shf cnf eqf vbp vdda vssa vddd slice_front
XF11 vh t11 shf cnf eqf vbp vdda vssa vddd slice_front
XF12 vh t12 shf cnf eqf vbp vdda vssa vddd slice_front
XF13 vh t13 shf cnf eqf vbp vdda vssa vddd slice_front
XF14 vh t14 shf cnf eqf vbp vdda vssa vddd slice_front
XF15 vh t15 shf cnf eqf vbp vdda vssa vddd slice_front

.control
* Numbers that must outlive a plot are kept as control variables (set), vectors (let) are scratch.
save v(q8) v(t8) v(vh) v(vddd) v(x8.po_p) v(x8.po_n) v(x8.lp) v(x8.ln)

* ---- the record: conversion 0 from the operating point, then 2 x nh pairs (far, test); the run
* pauses in each conversion at 9.5 ns to read Q and to set the next conversion's input
set nh = 9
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
* the tap's own voltage and the logic threshold, from the operating point at t = 0
let tp = v(t8)
let tp0 = tp[0]
set vtap = "$&tp0"
let vd = v(vddd)
let qh = vd[0] / 2
set qhalf = "$&qh"
* bisection windows: the tap +- 40 mV, after a high decision (h) and after a low one (l)
let w0 = $vtap - 0.04
let w1 = $vtap + 0.04
set loh = "$&w0"
set hih = "$&w1"
set lol = "$&w0"
set hil = "$&w1"
* conversion 0: far above the tap (the first pair's far conversion), from 0.2 ns on
let f = $vtap + 0.2
set vnext = "$&f"
alter vsrc pwl = [ 0 0.2 0.2n 0.2 0.4n $vnext ]
set vcur = "$vnext"
let ts = 9.5n
delete all
stop when time > $&ts
resume

* kick starts below any deviation: a run that never measured it stops with an error below
let kick = -1
let c = 0
while c lt nconv
  * Q of conversion c, at its 9.5 ns; the transient must have come this far
  let tv = time
  if tv[length(tv) - 1] lt (c * 10n + 9.5n)
    echo "Error: the transient stopped before 9.5 ns of conversion $&c"
    quit 1
  end
  let qq = v(q8)
  let qnow = qq[length(qq) - 1]
  let p = floor(c / 2)
  let isfar = (c - 2 * p) lt 0.5
  * pairs alternate: even pairs belong to the bisection after a high decision, odd ones to the other
  let hi_side = (p - 2 * floor(p / 2)) lt 0.5
  if isfar
    * a far conversion must decide as its level says: 1 above the tap, 0 below
    if (qnow gt $qhalf) ne hi_side
      echo "Error: conversion $&c, 200 mV from the tap, decided the wrong way"
      quit 1
    end
    * next: the test conversion at the middle of its bisection's window
    if hi_side
      let m = ($loh + $hih) / 2
    else
      let m = ($lol + $hil) / 2
    end
  else
    * a test conversion: the tap's deviation from its DC value at 7.4 ns (mean over 7.3 - 7.5 ns)
    let sel = (tv ge (c * 10n + 7.3n)) and (tv le (c * 10n + 7.5n))
    let dev = abs(mean(sel * v(t8)) / mean(sel) - $vtap)
    if dev gt kick
      let kick = dev
    end
    * Q = 1 moves the window's upper end down, Q = 0 the lower end up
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
    * next: the far conversion of the next pair, on the other side of the tap
    if hi_side
      let m = $vtap - 0.2
    else
      let m = $vtap + 0.2
    end
  end
  let c = c + 1
  if c lt nconv
    set vnext = "$&m"
    let te1 = c * 10n - 0.1n
    let te2 = c * 10n + 0.1n
    alter vsrc pwl = [ 0 $vcur $&te1 $vcur $&te2 $vnext ]
    set vcur = "$vnext"
    * the first two test conversions after a high one (1 and 5) pause at 7.4 ns for the gain:
    * their inputs sit 20 mV apart
    let isgain = 0
    if c eq 1
      let isgain = 1
    end
    if c eq 5
      let isgain = 1
    end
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
      let a = v(x8.po_p) - v(x8.po_n)
      let b = v(x8.lp) - v(x8.ln)
      let d = v(vh) - v(t8)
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

* each window is 80 mV / 2^nh wide now; an end never moved means a trip point outside it
let w = 0.08 / 2^$nh
if ($hih ge ($vtap + 0.04 - w / 2)) or ($hil ge ($vtap + 0.04 - w / 2))
  echo "Error: a trip point lies above the tap + 40 mV"
  quit 1
end
if ($loh le ($vtap - 0.04 + w / 2)) or ($lol le ($vtap - 0.04 + w / 2))
  echo "Error: a trip point lies below the tap - 40 mV"
  quit 1
end
let trip_h = ($loh + $hih) / 2
let trip_l = ($lol + $hil) / 2
let trip_high_mv = (trip_h - $vtap) * 1000
let trip_low_mv = (trip_l - $vtap) * 1000
let vos_mv = (trip_h + trip_l) / 2 * 1000 - $vtap * 1000
let memory_mv = (trip_h - trip_l) * 1000
let gain = ($pod5 - $pod1) / ($ind5 - $ind1)
let atten = ($lld5 - $lld1) / ($pod5 - $pod1)
let tap_mv = $vtap * 1000
if kick lt 0
  echo "Error: the tap's deviation was not measured"
  quit 1
end
let tap_kick_mv = kick * 1000
print vos_mv memory_mv trip_high_mv trip_low_mv gain atten tap_mv tap_kick_mv

* ---- noise, an estimate from .noise: amplification state at DC (TRK high; RST, LAT and EQ low;
* the stand-ins' CONNECT on), VIN at the mean trip point; output V(PO_P) - V(PO_N) of X8,
* 1 MHz to 100 GHz
let vn = (trip_h + trip_l) / 2
let vhigh = 2 * $qhalf
alter vsrc dc = $&vn
alter vtrk dc = $&vhigh
alter vrst dc = 0
alter vlat dc = 0
alter veq dc = 0
alter vshf dc = 0
alter vcnf dc = $&vhigh
alter veqf dc = 0
noise v(x8.po_p, x8.po_n) vsrc dec 10 1e6 1e11 1
* noise1 holds the spectra, noise2 the integrals (one noise analysis in the run)
let so = noise1.onoise_spectrum
let si = noise1.inoise_spectrum
let noise_gain = so[0] / si[0]
let on = noise2.onoise_total
* X8's two rppd loads: their thermal parts, by the names ngspice gives the OSDI device's noise
* sources (the device's own total is listed under a neighbouring name, so it is not used)
let r1 = "onoise_total_n.x8.xf.xp.xr1.nr1_body thermal noise"
let r1a = "onoise_total_n.x8.xf.xp.xr1.nr1_end 1 resistance thermal noise"
let r1b = "onoise_total_n.x8.xf.xp.xr1.nr1_end 2 resistance thermal noise"
let r2 = "onoise_total_n.x8.xf.xp.xr2.nr1_body thermal noise"
let r2a = "onoise_total_n.x8.xf.xp.xr2.nr1_end 1 resistance thermal noise"
let r2b = "onoise_total_n.x8.xf.xp.xr2.nr1_end 2 resistance thermal noise"
let rn = sqrt(r1^2 + r1a^2 + r1b^2 + r2^2 + r2a^2 + r2b^2)
* a missing vector leaves rn undefined, which the test below reads as no noise too
let rok = 0
let rok = rn gt 0
if rok = 0
  echo "Error: the rppd loads of X8 make no noise in .noise"
  quit 1
end
let noise_uv = on / noise_gain * 1e6
let rppd_noise_uv = rn / noise_gain * 1e6
echo "noise_uv is an estimate from .noise (ngspice has no periodic noise analysis)"
print noise_uv noise_gain rppd_noise_uv
.endc
