* slice_gain: gain of one slice from VH - TAP to its latch side, LP - LN, at LAT's rise

* default for running by hand; signoff's .param lines come last and win
.param vddd=1.2

VDDA vdda 0 {vdd}
VSSA vssa 0 0
VDDD vddd 0 {vddd}
VSSD vssd 0 0

* tail bias as the trim DAC makes it (10 uA into a 10/0.5 um diode), and VLB as himara_vlb makes
* it (40 uA from VBP into a 0.6/0.42 um diode)
IBP vbp 0 10u
XMBP vbp vbp vdda vdda sg13_lv_pmos w=10u l=0.5u ng=2 m=1
XMLB vlb vbp vdda vdda sg13_lv_pmos w=40u l=0.5u ng=8 m=1
XMLD vlb vlb vssd vssd sg13_lv_nmos w=0.6u l=0.42u ng=1 m=1
XCLB vlb vssd cap_cmim w=36.5e-6 l=36.5e-6 m=1

* TAP at mid-scale; VH on it in the first conversion, 2 mV above in the second, 2 mV below in the
* third, moved while the slice stores its offset
VTAP taps 0 0.3
RTAP taps tap 100
VVH vhs 0 pwl(0 0.3 10.2n 0.3 10.3n 0.302 20.2n 0.302 20.3n 0.298)
RVH vhs vh 100

* controller lines: reset state at t = 0 (RST high, LAT and EQ low), EQ from LAT's fall
VRST rsts 0 pulse({vddd} 0 2.49n 20p 20p 7.48n 10n)
VLAT lats 0 pulse(0 {vddd} 7.49n 20p 20p 2.48n 10n)
VEQ eqs 0 pulse(0 {vddd} 9.99n 20p 20p 1.23n 10n)
RRST rsts rst 50
RLAT lats lat 50
REQ eqs eq 50

X1 vh tap vbp vlb rst eq lat q qb vdda vssa vddd vssd himara_slice
CQ q vssd 10f
CQB qb vssd 10f

.control
save v(x1.lp) v(x1.ln) v(q) v(qb)
tran 20p 29.6n
let dl = v(x1.lp) - v(x1.ln)
meas tran d0 find dl at=7.4n
meas tran d1 find dl at=17.4n
meas tran d2 find dl at=27.4n
let gain = (d1 - d2) / 0.004
let vos_mv = -1000 * d0 / gain
print gain vos_mv
.endc
