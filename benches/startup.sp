* startup: the bias chain from VDDA at 0 V, every node at 0 V, IREF drawn by an NMOS mirror

.param tramp=1u

VDDA vdda 0 dc {vdd} pwl(0 0 {tramp} {vdd})
VSSA vssa 0 0

* IREF sink: an NMOS mirror whose 10 uA reference ramps with VDDA, so it cannot pull the pin
* below ground
BREF 0 nref I = 10u * v(vdda) / {vdd}
XMSD nref nref vssa vssa sg13_lv_nmos w=4u l=2u ng=1 m=1
XMSO iref nref vssa vssa sg13_lv_nmos w=4u l=2u ng=1 m=1

* trim code 17
RT4 vdda trim4 1k
RT3 vssa trim3 1k
RT2 vssa trim2 1k
RT1 vssa trim1 1k
RT0 vdda trim0 1k

XDAC vdda vssa iref trim4 trim3 trim2 trim1 trim0 top vbp himara_trimdac
XVLB vbp vlb vdda vssa himara_vlb
XLAD top t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 vssa himara_ladder

* the 15 preamplifiers as in reset: both inputs on the tap, EQ open
XP1  t1  t1  po1  pn1  vssa vbp vdda vssa himara_preamp
XP2  t2  t2  po2  pn2  vssa vbp vdda vssa himara_preamp
XP3  t3  t3  po3  pn3  vssa vbp vdda vssa himara_preamp
XP4  t4  t4  po4  pn4  vssa vbp vdda vssa himara_preamp
XP5  t5  t5  po5  pn5  vssa vbp vdda vssa himara_preamp
XP6  t6  t6  po6  pn6  vssa vbp vdda vssa himara_preamp
XP7  t7  t7  po7  pn7  vssa vbp vdda vssa himara_preamp
XP8  t8  t8  po8  pn8  vssa vbp vdda vssa himara_preamp
XP9  t9  t9  po9  pn9  vssa vbp vdda vssa himara_preamp
XP10 t10 t10 po10 pn10 vssa vbp vdda vssa himara_preamp
XP11 t11 t11 po11 pn11 vssa vbp vdda vssa himara_preamp
XP12 t12 t12 po12 pn12 vssa vbp vdda vssa himara_preamp
XP13 t13 t13 po13 pn13 vssa vbp vdda vssa himara_preamp
XP14 t14 t14 po14 pn14 vssa vbp vdda vssa himara_preamp
XP15 t15 t15 po15 pn15 vssa vbp vdda vssa himara_preamp

* Settled values are the operating point at full supply. Each ramp runs 40 us past its end; a node
* still outside 1 mV there prints settle_us as the whole 40 us, a lower bound that fails the row.
.control
save top vbp vlb vdda iref
op
setplot const
let top_op = op1.v(top)
let vbp_op = op1.v(vbp)
let vlb_op = op1.v(vlb)
let settle = vector(2)
let n = 0
let top_op_mv = top_op * 1000
let vbp_op_mv = vbp_op * 1000
let vlb_op_mv = vlb_op * 1000
print top_op_mv vbp_op_mv vlb_op_mv

set ramps = ( 1u 100u )
foreach ramp $ramps
  alterparam tramp = $ramp
  reset
  let tr = $ramp
  let tstop = tr + 40u
  tran 50n $&tstop 0 50n uic
  let e1 = abs(v(top) - top_op)
  let e2 = abs(v(vbp) - vbp_op)
  let e3 = abs(v(vlb) - vlb_op)
  let e12 = (e1 + e2 + abs(e1 - e2)) / 2
  let err = (e12 + e3 + abs(e12 - e3)) / 2
  let late = time * (err gt 1e-3)
  let const.settle[const.n] = (vecmax(late) - tr) / 1u
  let const.n = const.n + 1
  setplot const
end
setplot const
let settle = abs(settle * (settle gt 0))
let settle_1us_ramp_us = settle[0]
let settle_100us_ramp_us = settle[1]
let settle_us = vecmax(settle)
print settle_1us_ramp_us settle_100us_ramp_us settle_us
.endc
