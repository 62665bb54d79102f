# the slice's height is the ladder's segment pitch; everything matched mirrors about yc
set height 20.0
set yc 10.0

# painting
proc rect {layer x0 y0 x1 y1} {
  if {$x0 > $x1} {lassign [list $x1 $x0] x0 x1}
  if {$y0 > $y1} {lassign [list $y1 $y0] y0 y1}
  box values ${x0}um ${y0}um ${x1}um ${y1}um
  paint $layer
}
proc hbar {layer y x0 x1 {w 0.3}} { rect $layer $x0 [expr {$y - $w/2.0}] $x1 [expr {$y + $w/2.0}] }
proc vbar {layer x y0 y1 {w 0.3}} { rect $layer [expr {$x - $w/2.0}] $y0 [expr {$x + $w/2.0}] $y1 }
proc square {layer x y half} {
  rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# via n joins metal n to metal n+1; a stack keeps the middle pads above minimum area
proc via {n x y} {
  square metal$n $x $y 0.15
  square metal[expr {$n + 1}] $x $y 0.15
  square via$n $x $y 0.1
}
proc stack {n0 n1 x y} {
  for {set n $n0} {$n < $n1} {incr n} { via $n $x $y }
  for {set n [expr {$n0 + 1}]} {$n < $n1} {incr n} { square metal$n $x $y 0.19 }
}

# poly contact on a gate strip, with its via to metal2
proc gate_contact {x y} {
  square poly $x $y 0.15
  square pc $x $y 0.08
  rect metal1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
  square via1 $x $y 0.1
  square metal2 $x $y 0.15
}

# a generated device with its origin at (x, y); orientation as for getcell (0, v, 90, ...)
proc device {name type x y orient args} {
  box values 0 0 0 0
  magic::gencell sg13g2::$type generated {*}$args
  set cell [instance list celldef generated]
  select cell generated
  delete
  box values 0 0 0 0
  getcell $cell $orient child 0 0 parent ${x}um ${y}um
  identify $name
  select clear
  return $cell
}

proc pin {name layer x0 y0 x1 y1} {
  box values ${x0}um ${y0}um ${x1}um ${y1}um
  label $name FreeSans 0.2 0 0 0 c $layer
  port make
}

# input switches: top XMS (fingers 0, 3) and XMC (1, 2) onto INX, bottom XMD (0, 3) and the
# dummy XMDD (1, 2) onto INND; columns TAP INX VH INX TAP and TAP INND TAP INND TAP
proc switches {xs} {
  global yc
  foreach {name dy} {XF_SW1 2.35 XF_SW2 -2.35} {
    set y [expr {$yc + $dy}]
    device $name sg13_lv_nmos $xs $y 0 w 3 l 0.13 nf 4 guard 0 topc 1 botc 1 conn_gates 0 \
      viasrc 0 viadrn 0 viagate 0
    for {set f 0} {$f < 4} {incr f} {
      set x [expr {$xs + ($f - 1.5)*0.51}]
      rect metal1 [expr {$x - 0.13}] [expr {$y + 1.64}] [expr {$x + 0.13}] [expr {$y + 2.0}]
      rect metal1 [expr {$x - 0.13}] [expr {$y - 2.0}] [expr {$x + 0.13}] [expr {$y - 1.64}]
    }
  }
  set top [expr {$yc + 2.35}]
  set bottom [expr {$yc - 2.35}]

  # gates: SHORT above, CONN and the dummy's VSSA next to the axis, VDDD below
  foreach f {0 3} {
    via 1 [expr {$xs + ($f - 1.5)*0.51}] [expr {$top + 1.85}]
    via 1 [expr {$xs + ($f - 1.5)*0.51}] [expr {$bottom - 1.85}]
  }
  foreach f {1 2} {
    via 1 [expr {$xs + ($f - 1.5)*0.51}] [expr {$top - 1.85}]
    via 1 [expr {$xs + ($f - 1.5)*0.51}] [expr {$bottom + 1.85}]
  }
  hbar metal2 [expr {$top + 1.85}] [expr {$xs - 1.85}] [expr {$xs + 0.92}]
  hbar metal2 [expr {$top - 1.85}] [expr {$xs - 1.95}] [expr {$xs + 0.41}]
  hbar metal2 [expr {$bottom + 1.85}] [expr {$xs - 0.41}] [expr {$xs + 1.85}]
  hbar metal2 [expr {$bottom - 1.85}] [expr {$xs - 2.1}] [expr {$xs + 0.92}]

  # INX and INND on the pair's gate straps
  foreach c {1 3} {
    via 1 [expr {$xs + ($c - 2)*0.51}] $top
    via 1 [expr {$xs + ($c - 2)*0.51}] $bottom
  }

  # TAP: bottom columns 0, 2, 4 on a metal2 bar, risers to the top columns 0 and 4
  foreach c {0 2 4} { via 1 [expr {$xs + ($c - 2)*0.51}] [expr {$yc - 1.5}] }
  hbar metal2 [expr {$yc - 1.5}] [expr {$xs - 1.17}] [expr {$xs + 1.17}]
  foreach c {0 4} {
    set x [expr {$xs + ($c - 2)*0.51}]
    stack 2 3 $x [expr {$yc - 1.5}]
    stack 1 3 $x [expr {$yc + 1.5}]
    vbar metal3 $x [expr {$yc - 1.5}] [expr {$yc + 1.5}]
  }
  stack 3 4 [expr {$xs - 1.02}] [expr {$yc - 1.5}]

  # VH on the top middle column
  stack 1 3 $xs [expr {$yc + 1.5}]

  # substrate tie, VSSA
  set xt [expr {$xs + 1.65}]
  rect psd [expr {$xt - 0.15}] [expr {$bottom - 1.5}] [expr {$xt + 0.15}] [expr {$top + 1.5}]
  rect psc [expr {$xt - 0.08}] [expr {$bottom - 1.43}] [expr {$xt + 0.08}] [expr {$top + 1.43}]
  rect metal1 [expr {$xt - 0.13}] [expr {$bottom - 1.43}] [expr {$xt + 0.13}] [expr {$top + 1.43}]
  stack 1 3 $xt [expr {$bottom + 1.85}]
  stack 1 3 $xt [expr {$top + 0.95}]
}

# tail: two halves of eight fingers, mirrored about the axis, in one VDDA well
proc tails {xt} {
  global yc
  foreach {name s orient} {XF_XP_M0A 1 0 XF_XP_M0B -1 v} {
    set y [expr {$yc + $s*3.495}]
    device $name sg13_lv_pmos $xt $y $orient w 5 l 0.5 nf 8 guard 0 topc 1 botc 0 conn_gates 1 \
      viasrc 0 viadrn 0 viagate 0
    for {set c 0} {$c <= 8} {incr c} {
      set x [expr {$xt + ($c - 4)*0.88}]
      if {$c % 2 == 0} { via 1 $x [expr {$yc + $s*1.25}] } else { via 1 $x [expr {$yc + $s*5.55}] }
    }
    # drains to CS, sources to VDDA
    hbar metal2 [expr {$yc + $s*1.25}] [expr {$xt - 3.67}] [expr {$xt + 5.35}]
    hbar metal2 [expr {$yc + $s*5.55}] [expr {$xt - 4.6}] [expr {$xt + 3.67}]
    stack 2 3 [expr {$xt - 4.4}] [expr {$yc + $s*5.55}]

    # gate strap to VBP
    set yg [expr {$yc + $s*6.12}]
    rect metal1 [expr {$xt + 3.5}] [expr {$yg - 0.08}] [expr {$xt + 4.55}] [expr {$yg + 0.08}]
    stack 1 3 [expr {$xt + 4.4}] [expr {$yg + $s*0.07}]

    # well tie
    set yn [expr {$yc + $s*6.65}]
    rect nsd [expr {$xt - 3.67}] [expr {$yn - 0.15}] [expr {$xt + 3.67}] [expr {$yn + 0.15}]
    rect nsc [expr {$xt - 3.6}] [expr {$yn - 0.08}] [expr {$xt + 3.6}] [expr {$yn + 0.08}]
    rect metal1 [expr {$xt - 4.55}] [expr {$yn - 0.08}] [expr {$xt + 3.65}] [expr {$yn + 0.08}]
    stack 1 3 [expr {$xt - 4.4}] $yn
  }
  vbar metal2 [expr {$xt + 5.2}] [expr {$yc - 1.4}] [expr {$yc + 1.4}]
  hbar metal2 $yc [expr {$xt + 5.05}] [expr {$xt + 6.2}]
  rect nwell [expr {$xt - 3.98}] [expr {$yc - 7.04}] [expr {$xt + 3.98}] [expr {$yc + 7.04}]
}

# input pair: 20 fingers, two dummies at each end, drains A B B A A B B A (A: M1, INX, PO_N)
proc pair {xp xin} {
  global yc
  device XF_XP_M12 sg13_lv_pmos $xp $yc 0 w 4 l 0.13 nf 20 guard 0 topc 1 botc 1 conn_gates 0 \
    viasrc 0 viadrn 0 viagate 0
  set p 0.51
  set owner {d d a a b b b b a a a a b b b b a a d d}
  for {set f 0} {$f < 20} {incr f} {
    set x [expr {$xp + ($f - 9.5)*$p}]
    rect metal1 [expr {$x - 0.13}] [expr {$yc + 2.14}] [expr {$x + 0.13}] [expr {$yc + 2.50}]
    rect metal1 [expr {$x - 0.13}] [expr {$yc - 2.50}] [expr {$x + 0.13}] [expr {$yc - 2.14}]
    set o [lindex $owner $f]
    if {$o eq "a"} { via 1 $x [expr {$yc + 2.35}] }
    if {$o eq "b"} { via 1 $x [expr {$yc - 2.35}] }
  }

  # gate straps, INX above and INND below
  hbar metal2 [expr {$yc + 2.35}] $xin [expr {$xp + 7.5*$p + 0.15}]
  hbar metal2 [expr {$yc - 2.35}] $xin [expr {$xp + 7.5*$p + 0.15}]

  # dummy gates tied to the end columns
  foreach side {-1 1} {
    set xc [expr {$xp + $side*10*$p}]
    set xf [expr {$xp + $side*8.5*$p}]
    foreach sy {-1 1} {
      rect metal1 [expr {$xc - 0.13}] [expr {$yc + $sy*1.93}] [expr {$xc + 0.13}] [expr {$yc + $sy*2.50}]
      rect metal1 [expr {$xc - 0.13}] [expr {$yc + $sy*2.14}] [expr {$xf + $side*0.13}] [expr {$yc + $sy*2.50}]
    }
  }

  # common source on every even column and the dummies' columns
  for {set c 0} {$c <= 20} {incr c} {
    if {$c % 2 == 0 || $c == 1 || $c == 19} { via 1 [expr {$xp + ($c - 10)*$p}] $yc }
  }
  hbar metal2 $yc [expr {$xp - 6.0}] [expr {$xp + 5.85}]

  # drains: PO_P rises, PO_N falls, each onto a metal4 strap
  foreach {c net} {3 n 5 p 7 p 9 n 11 n 13 p 15 p 17 n} {
    set x [expr {$xp + ($c - 10)*$p}]
    set s [expr {$net eq "p" ? 1 : -1}]
    stack 1 3 $x [expr {$yc + $s*1.3}]
    vbar metal3 $x [expr {$yc + $s*1.3}] [expr {$yc + $s*3.25}]
    via 3 $x [expr {$yc + $s*3.25}]
  }

  # well ties on both ends, on the common source
  foreach side {-1 1} {
    set xt [expr {$xp + $side*5.70}]
    rect nsd [expr {$xt - 0.15}] [expr {$yc - 2}] [expr {$xt + 0.15}] [expr {$yc + 2}]
    rect nsc [expr {$xt - 0.08}] [expr {$yc - 1.93}] [expr {$xt + 0.08}] [expr {$yc + 1.93}]
    rect metal1 [expr {$xt - 0.13}] [expr {$yc - 1.93}] [expr {$xt + 0.13}] [expr {$yc + 1.93}]
    via 1 $xt $yc
  }
  rect nwell [expr {$xp - 6.1}] [expr {$yc - 2.31}] [expr {$xp + 6.1}] [expr {$yc + 2.31}]
}

# loads: rppd 1 x 18 um along x, R2 (PO_P) above and R1 (PO_N) below, in guard rings on VSSA;
# the PO end is on the right, the VSSA end is tied to its ring
proc loads {xr xvssa} {
  global yc
  foreach {name s} {XF_XP_R2 1 XF_XP_R1 -1} {
    set y [expr {$yc + $s*8.57}]
    set cell [device $name rppd $xr $y 90 w 1 l 18 bar 0 guard 1]
    # Magic leaves the implant block of rppd out of its GDS; the cell carries it as a mask hint
    cellname property $cell MASKHINTS_EXTBLOCK "-0.7 -9.61 0.7 9.61"
    rect metal1 [expr {$xr - 9.91}] [expr {$y - 0.3}] [expr {$xr - 9.38}] [expr {$y + 0.3}]
    set xpo [expr {$xr + 9.24}]
    stack 2 3 $xpo $y
    vbar metal3 $xpo [expr {$yc + $s*3.25}] $y
    via 3 $xpo [expr {$yc + $s*3.25}]
    # ring to the VSSA bus
    hbar metal1 $y $xvssa [expr {$xr - 9.9}] 0.3
    stack 1 3 $xvssa $y
  }
}

# equalising switch M3 across the preamp outputs, finger along y, EQL on both gate ends; PO_P
# leaves the left column upwards and PO_N the right one downwards, so that the switch and EQL look
# the same from either output
proc eq_switch {xe} {
  global yc
  device XF_XP_M3 sg13_lv_nmos $xe $yc 0 w 2 l 0.13 nf 1 guard 0 topc 1 botc 1 conn_gates 0 \
    viasrc 0 viadrn 0 viagate 0
  foreach s {1 -1} {
    set xcolumn [expr {$xe - $s*0.255}]
    set xriser [expr {$xe - $s*0.9}]
    set y [expr {$yc + $s*0.5}]
    via 1 $xcolumn $y
    hbar metal2 $y $xcolumn $xriser
    via 2 $xriser $y
    vbar metal3 $xriser $y [expr {$yc + $s*3.25}]
    via 3 $xriser [expr {$yc + $s*3.25}]
    stack 1 3 $xe [expr {$yc + $s*1.3}]
  }

  # EQL runs on across both output straps, so that it couples into each alike
  vbar metal3 $xe [expr {$yc - 5.5}] [expr {$yc + 5.5}]
}

# coupling capacitors stacked about the axis; bottom plates on the PO straps, top plates led out
# on TopMetal1 to landings at xland
proc coupling_caps {xc xland} {
  global yc
  foreach {name s} {XCC1 1 XCC2 -1} {
    set y [expr {$yc + $s*5.15}]
    device $name cap_cmim $xc $y 0 w 8.2 l 8.2
    # vias to the bottom plate sit on a tab, clear of the MIM
    set yp [expr {$yc + $s*3.25}]
    rect metal5 [expr {$xc - 5.75}] [expr {$yp - 0.45}] [expr {$xc - 4.6}] [expr {$yp + 0.45}]
    foreach dy {-0.22 0.22} { square via4 [expr {$xc - 5.25}] [expr {$yp + $dy}] 0.1 }
    rect metal4 [expr {$xc - 5.45}] [expr {$yp - 0.35}] [expr {$xc - 5.05}] [expr {$yp + 0.35}]
    set yl [expr {$yc + $s*1.85}]
    rect metal6 [expr {$xc + 2.9}] [expr {$yl - 1.0}] [expr {$xland + 0.65}] [expr {$yl + 1.0}]
    square metal5 $xland $yl 0.36
    square via5 $xland $yl 0.31
    stack 2 5 $xland $yl
  }
}

# reset switches MR1 (LP) above and MR2 (LN) below the axis, the VLB dummy MRD on it, one VDDD well
proc reset_switches {xr} {
  global yc
  foreach {name s orient} {XMR1 1 0 XMR2 -1 v} {
    device $name sg13_lv_pmos $xr [expr {$yc + $s*2.505}] $orient w 3 l 0.13 nf 2 guard 0 \
      topc 0 botc 1 conn_gates 0 viasrc 0 viadrn 0 viagate 0
    # RSTB on both gates
    set yg [expr {$yc + $s*0.88}]
    rect metal1 [expr {$xr - 0.385}] [expr {$yg - 0.08}] [expr {$xr + 1.05}] [expr {$yg + 0.08}]
    stack 1 4 [expr {$xr + 0.9}] [expr {$yg - $s*0.075}]
    # VLB on the middle column, LP or LN on the outer ones
    stack 1 3 $xr [expr {$yc + $s*2.6}]
    foreach dx {-0.51 0.51} { via 1 [expr {$xr + $dx}] [expr {$yc + $s*1.85}] }
    # well tie
    set yn [expr {$yc + $s*4.6}]
    rect nsd [expr {$xr - 0.66}] [expr {$yn - 0.15}] [expr {$xr + 0.66}] [expr {$yn + 0.15}]
    rect nsc [expr {$xr - 0.59}] [expr {$yn - 0.08}] [expr {$xr + 0.59}] [expr {$yn + 0.08}]
    rect metal1 [expr {$xr - 0.64}] [expr {$yn - 0.08}] [expr {$xr + 0.64}] [expr {$yn + 0.08}]
    stack 1 3 [expr {$xr + 0.6}] $yn
    vbar metal3 [expr {$xr + 0.6}] $yn [expr {$yc + $s*9.7}]
    via 2 [expr {$xr + 0.6}] [expr {$yc + $s*9.7}]
  }
  vbar metal4 [expr {$xr + 0.9}] [expr {$yc - 0.805}] [expr {$yc + 0.805}]

  # dummy: every column on VLB, gates on RST from both ends, so that RST couples into both
  # capacitors' bottom plates alike
  set xd [expr {$xr - 2.2}]
  device XMRD sg13_lv_pmos $xd $yc 0 w 3 l 0.13 nf 2 guard 0 topc 1 botc 1 conn_gates 0 \
    viasrc 0 viadrn 0 viagate 0
  foreach dx {-0.51 0 0.51} { via 1 [expr {$xd + $dx}] $yc }
  hbar metal2 $yc [expr {$xd - 0.66}] [expr {$xr + 0.15}]
  via 2 $xr $yc
  foreach s {1 -1} {
    rect metal1 [expr {$xd - 0.385}] [expr {$yc + $s*1.64}] [expr {$xd + 0.385}] [expr {$yc + $s*1.8}]
    stack 1 4 $xd [expr {$yc + $s*1.76}]
  }
  vbar metal4 $xd [expr {$yc - 1.76}] [expr {$yc + 1.76}]

  rect nwell [expr {$xr - 3.17}] [expr {$yc - 4.99}] [expr {$xr + 0.97}] [expr {$yc + 4.99}]
}

# StrongARM: the tail on the axis between two stacks of input fingers, the OUTN half above and the
# OUTP half below; the latch outputs leave for the set-reset stage, which starts at xout
proc strongarm {xl xout} {
  global yc
  set xm [expr {$xl + 4.6}]
  set xa [expr {$xm - 2.55}]
  set xb [expr {$xm + 2.55}]

  # tail M0 on LAT, outer columns on TAIL, the middle one to VSSD
  device XL_M0 sg13_lv_nmos $xm $yc 0 w 2 l 0.13 nf 2 guard 0 topc 1 botc 1 conn_gates 0 \
    viasrc 0 viadrn 0 viagate 0
  foreach s {1 -1} {
    set yg [expr {$yc + $s*1.22}]
    set ylat [expr {$yc + $s*1.27}]
    rect metal1 [expr {$xm - 0.95}] [expr {$yg - 0.08}] [expr {$xm + 0.385}] [expr {$yg + 0.08}]
    stack 1 4 [expr {$xm - 0.8}] $ylat
    hbar metal4 $ylat $xl [expr {$xm - 0.8}]
    via 3 $xl $ylat
    stack 1 4 $xm [expr {$yc + $s*0.6}]
  }

  # input pair: two stacks of horizontal fingers on TAIL rows, M1 (LP, X1) above M2 (LN, X2) on the
  # left and below it on the right; every drain row is an outer row of its own
  device XL_M12_LEFT sg13_lv_nmos $xa $yc 270 w 3 l 0.42 nf 2 guard 0 topc 1 botc 0 conn_gates 0 \
    viasrc 0 viadrn 0 viagate 0
  device XL_M12_RIGHT sg13_lv_nmos $xb $yc 90 w 3 l 0.42 nf 2 guard 0 topc 1 botc 0 conn_gates 0 \
    viasrc 0 viadrn 0 viagate 0
  rect metal1 [expr {$xa + 1.4}] [expr {$yc - 0.13}] [expr {$xm - 0.38}] [expr {$yc + 0.13}]
  rect metal1 [expr {$xm + 0.38}] [expr {$yc - 0.13}] [expr {$xb - 1.4}] [expr {$yc + 0.13}]
  foreach dx {-0.51 0.51} { via 1 [expr {$xm + $dx}] $yc }
  hbar metal2 $yc [expr {$xm - 0.51}] [expr {$xm + 0.51}]

  # X1 from the left top row and the right bottom row onto a metal4 bar above, X2 the other way;
  # the bars mirror each other, and X2's taps are X1's mirrored and moved 1 um right, so that each
  # riser crosses the same rows
  foreach {s dx} {1 -0.5 -1 0.5} {
    set xleft [expr {$xa + $dx}]
    set xright [expr {$xb + $dx}]
    set ybar [expr {$yc + $s*2.4}]
    stack 1 3 $xleft [expr {$yc + $s*0.8}]
    stack 1 3 $xright [expr {$yc - $s*0.8}]
    vbar metal3 $xleft [expr {$yc + $s*0.8}] $ybar
    vbar metal3 $xright [expr {$yc - $s*0.8}] $ybar
    via 3 $xleft $ybar
    via 3 $xright $ybar
    hbar metal4 $ybar [expr {$xa - 0.5}] [expr {$xb + 0.5}]
  }

  # LP to M1's fingers and LN to M2's: on the left straight onto the gate contacts, on the right
  # through stubs to risers of their own; the bars and stubs of both nets run on to the outer riser
  set xend [expr {$xb + 2.95}]
  foreach {s xriser} [list 1 [expr {$xb + 2.2}] -1 [expr {$xb + 2.8}]] {
    set xpad [expr {$xa - 1.675}]
    set ybar [expr {$yc + $s*1.85}]
    via 1 $xpad [expr {$yc + $s*0.4}]
    vbar metal2 $xpad [expr {$yc + $s*0.4}] $ybar
    hbar metal2 $ybar $xl $xend
    set yright [expr {$yc - $s*0.4}]
    rect metal1 [expr {$xb + 1.545}] [expr {$yright - 0.13}] $xend [expr {$yright + 0.13}]
    via 1 $xriser $yright
    vbar metal2 $xriser $yright $ybar
  }

  # cross coupling on two risers right of the pair, OUTP's 0.55 um further out; 1.5 um to LN's riser
  # and 2 um to the VSSD bus keep either from coupling more into one output
  set xoutn [expr {$xb + 4.3}]
  set xoutp [expr {$xoutn + 0.55}]

  # orientations of M3, M5, M9 and M7 above the axis, then of their mirrors M4, M6, M10 and M8
  foreach {s o3 o5 o9 o7 top} {1 90 90v 270 90v 1 -1 90v 90 270v 90 0} {
    set y3 [expr {$yc + $s*3.25}]
    set y5 [expr {$yc + $s*4.95}]
    set y7 [expr {$yc + $s*6.8}]
    if {$top} { set n3 XL_M3; set n5 XL_M5; set n9 XL_M9; set n7 XL_M7 } \
    else { set n3 XL_M4; set n5 XL_M6; set n9 XL_M10; set n7 XL_M8 }
    device $n3 sg13_lv_nmos $xm $y3 $o3 w 3 l 0.35 nf 1 guard 0 topc 1 botc 0 \
      viasrc 0 viadrn 0 viagate 0
    device $n5 sg13_lv_pmos $xm $y5 $o5 w 6 l 0.35 nf 1 guard 0 topc 1 botc 0 \
      viasrc 0 viadrn 0 viagate 0
    device $n9 sg13_lv_pmos [expr {$xm - 1.7}] $y7 $o9 w 1 l 0.13 nf 1 guard 0 topc 1 botc 0 \
      viasrc 0 viadrn 0 viagate 0
    device $n7 sg13_lv_pmos [expr {$xm + 0.2}] $y7 $o7 w 1 l 0.13 nf 1 guard 0 topc 1 botc 0 \
      viasrc 0 viadrn 0 viagate 0

    # X1 (X2 below): from the bar to the M3 source and the M9 drain
    set x1 [expr {$xm - 1.35}]
    via 3 $x1 [expr {$yc + $s*2.4}]
    stack 1 3 $x1 [expr {$yc + $s*2.885}]
    stack 1 3 $x1 [expr {$yc + $s*6.545}]
    vbar metal3 $x1 [expr {$yc + $s*2.4}] [expr {$yc + $s*6.545}]

    # OUTN (OUTP below): drains of M3, M5, M7
    set xo [expr {$xm - 0.2}]
    stack 1 3 $xo [expr {$yc + $s*3.615}]
    stack 1 3 $xo [expr {$yc + $s*4.585}]
    stack 1 3 $xo [expr {$yc + $s*6.545}]
    vbar metal3 $xo [expr {$yc + $s*3.615}] [expr {$yc + $s*6.545}]

    # gates of M3 and M5, joined on metal2 and led out to the other half's riser
    set xcross [expr {$top ? $xoutp : $xoutn}]
    stack 1 2 [expr {$xm + 1.7}] $y3
    stack 1 2 [expr {$xm + 3.2}] $y5
    hbar metal2 $y3 [expr {$xm + 1.7}] $xcross
    vbar metal2 [expr {$xm + 3.35}] $y3 $y5
    via 2 $xcross $y3

    # VDDD: M5 source row, M7 and M9 sources through the well tie
    set yn [expr {$yc + $s*7.75}]
    rect nsd [expr {$xm - 3.0}] [expr {$yn - 0.15}] [expr {$xm + 1.2}] [expr {$yn + 0.15}]
    rect nsc [expr {$xm - 2.93}] [expr {$yn - 0.08}] [expr {$xm + 1.13}] [expr {$yn + 0.08}]
    rect metal1 [expr {$xm - 3.15}] [expr {$yn - 0.08}] [expr {$xm + 1.18}] [expr {$yn + 0.08}]
    foreach dx {-1.7 0.2} {
      rect metal1 [expr {$xm + $dx - 0.13}] [expr {$yc + $s*7.0}] [expr {$xm + $dx + 0.13}] $yn
    }
    stack 1 3 [expr {$xm - 3.0}] [expr {$yc + $s*5.315}]
    stack 1 3 [expr {$xm - 3.0}] $yn
    vbar metal3 [expr {$xm - 3.0}] [expr {$yc + $s*5.315}] [expr {$yc + $s*9.7}]
    via 2 [expr {$xm - 3.0}] [expr {$yc + $s*9.7}]

    # LAT on M7 and M9
    stack 1 4 [expr {$xm - 2.4}] $y7
    stack 1 4 [expr {$xm + 0.9}] $y7
    hbar metal4 $y7 $xl [expr {$xm + 0.9}]
    via 3 $xl $y7

    # OUTN (OUTP below) over to its riser and on to the set-reset stage
    set xown [expr {$top ? $xoutn : $xoutp}]
    stack 2 3 $xo [expr {$yc + $s*5.565}]
    hbar metal2 [expr {$yc + $s*5.565}] $xo $xown
    stack 2 3 $xown [expr {$yc + $s*5.565}]
    vbar metal3 $xown [expr {$yc + $s*5.565}] [expr {$yc - $s*3.25}]
    stack 2 3 $xown [expr {$yc + $s*1.55}]
    hbar metal2 [expr {$yc + $s*1.55}] $xown $xout

    rect nwell [expr {$xm - 3.405}] [expr {$yc + $s*4.125}] [expr {$xm + 3.215}] [expr {$yc + $s*8.14}]
  }
}

# set-reset stage: inverter and NOR above the axis (SP, QB), their mirror below (RP, Q); NMOS next
# to the VSSD tie on the axis, PMOS outside
proc sr_stage {xq} {
  global yc
  set xi [expr {$xq + 1.3}]
  set xn [expr {$xq + 2.765}]

  # VSSD tie on the axis
  rect psd [expr {$xq + 0.1}] [expr {$yc - 0.15}] [expr {$xq + 4.0}] [expr {$yc + 0.15}]
  rect psc [expr {$xq + 0.17}] [expr {$yc - 0.08}] [expr {$xq + 3.93}] [expr {$yc + 0.08}]
  rect metal1 [expr {$xq + 0.12}] [expr {$yc - 0.2}] [expr {$xq + 3.98}] [expr {$yc + 0.2}]
  stack 1 3 [expr {$xq + 0.35}] $yc

  foreach {s top} {1 1 -1 0} {
    set o [expr {$s > 0 ? "0" : "v"}]
    if {$top} { set names {XL_M12I XL_M11 XL_MQN XL_MQP} } \
    else { set names {XL_M14I XL_M13 XL_MPN XL_MPP} }
    lassign $names ni pi nn pn
    device $ni sg13_lv_nmos $xi [expr {$yc + $s*0.8}] $o w 0.4 l 0.13 nf 1 guard 0 topc 0 botc 0 \
      viasrc 0 viadrn 0 viagate 0
    device $pi sg13_lv_pmos $xi [expr {$yc + $s*2.9}] $o w 0.6 l 0.13 nf 1 guard 0 topc 0 botc 0 \
      viasrc 0 viadrn 0 viagate 0
    device $nn sg13_lv_nmos $xn [expr {$yc + $s*0.8}] $o w 0.4 l 0.13 nf 2 guard 0 topc 0 botc 0 \
      conn_gates 0 viasrc 0 viadrn 0 viagate 0
    device $pn sg13_lv_pmos $xn [expr {$yc + $s*3.1}] $o w 1 l 0.13 nf 2 guard 0 topc 0 botc 0 \
      conn_gates 0 viasrc 0 viadrn 0 viagate 0

    # gate strips and inputs: inverter on track a, NOR first gate on track b, second on track a
    set ya [expr {$yc + $s*1.55}]
    set yb [expr {$yc + $s*2.1}]
    foreach x [list $xi [expr {$xn - 0.255}] [expr {$xn + 0.255}]] {
      vbar poly $x [expr {$yc + $s*1.0}] [expr {$yc + $s*2.6}] 0.13
    }
    gate_contact $xi $ya
    gate_contact [expr {$xn - 0.255}] $yb
    gate_contact [expr {$xn + 0.255}] $ya

    # sources to the rails
    foreach {x y0 y1} [list [expr {$xi + 0.255}] [expr {$yc + $s*0.2}] [expr {$yc + $s*0.8}] \
                            [expr {$xn - 0.51}] [expr {$yc + $s*0.2}] [expr {$yc + $s*0.8}] \
                            [expr {$xn + 0.51}] [expr {$yc + $s*0.2}] [expr {$yc + $s*0.8}] \
                            [expr {$xi + 0.255}] [expr {$yc + $s*2.9}] [expr {$yc + $s*4.15}] \
                            [expr {$xn - 0.51}] [expr {$yc + $s*3.1}] [expr {$yc + $s*4.15}]] {
      rect metal1 [expr {$x - 0.13}] $y0 [expr {$x + 0.13}] $y1
    }

    # inverter output SP (RP) onto track b
    set xd [expr {$xi - 0.255}]
    stack 1 3 $xd [expr {$yc + $s*0.8}]
    stack 1 3 $xd [expr {$yc + $s*2.9}]
    vbar metal3 $xd [expr {$yc + $s*0.8}] [expr {$yc + $s*2.9}]
    via 2 $xd $yb
    hbar metal2 $yb $xd [expr {$xn - 0.255}]

    # NOR output QB (Q): PMOS column 2 and NMOS column 1
    stack 1 3 [expr {$xn + 0.51}] [expr {$yc + $s*3.1}]
    stack 1 3 $xn [expr {$yc + $s*0.8}]
    vbar metal3 [expr {$xn + 0.51}] [expr {$yc + $s*0.8}] [expr {$yc + $s*3.1}]
    hbar metal3 [expr {$yc + $s*0.8}] $xn [expr {$xn + 0.51}]
    hbar metal2 [expr {$yc + $s*3.1}] [expr {$xn + 0.51}] [expr {$xq + 5.6}]

    # VDDD tie and rail
    set yn [expr {$yc + $s*4.15}]
    rect nsd [expr {$xq + 0.6}] [expr {$yn - 0.15}] [expr {$xq + 4.0}] [expr {$yn + 0.15}]
    rect nsc [expr {$xq + 0.67}] [expr {$yn - 0.08}] [expr {$xq + 3.93}] [expr {$yn + 0.08}]
    rect metal1 [expr {$xq + 0.62}] [expr {$yn - 0.13}] [expr {$xq + 5.25}] [expr {$yn + 0.13}]
    stack 1 3 [expr {$xq + 5.1}] $yn
    rect nwell [expr {$xq + 0.3}] [expr {$yc + $s*2.29}] [expr {$xq + 4.3}] [expr {$yc + $s*4.54}]
  }

  # QB down to the second gate of the lower NOR, Q up to that of the upper one
  hbar metal3 [expr {$yc + 0.8}] [expr {$xn + 0.51}] [expr {$xn + 1.1}]
  vbar metal3 [expr {$xn + 1.1}] [expr {$yc - 1.55}] [expr {$yc + 0.8}]
  via 2 [expr {$xn + 1.1}] [expr {$yc - 1.55}]
  hbar metal2 [expr {$yc - 1.55}] [expr {$xn + 0.255}] [expr {$xn + 1.1}]
  hbar metal3 [expr {$yc - 3.1}] [expr {$xn + 0.51}] [expr {$xn + 1.7}]
  vbar metal3 [expr {$xn + 1.7}] [expr {$yc - 3.1}] [expr {$yc + 1.55}]
  via 2 [expr {$xn + 1.7}] [expr {$yc + 1.55}]
  hbar metal2 [expr {$yc + 1.55}] [expr {$xn + 0.255}] [expr {$xn + 1.7}]
}

# front logic in one row: NMOS below, PMOS above, inputs on four metal2 tracks between them
set logic_cells {
  I  inv  2.605  0.6 0.3 0.13 {EQ 2}           {EQB 4}
  A  inv  3.765  2   1   0.13 {RST 1}          {RSTB 2}
  B  inv  5.06   0.5 0.3 0.4  {RSTB 2}         {N2 3}
  C  inv  6.355  0.6 0.3 0.13 {N2 3}           {N3 2}
  D  inv  7.515  1.6 0.8 0.13 {N3 2}           {SHORT 3}
  E  inv  8.675  0.6 0.3 0.13 {SHORT 3}        {S1DB 2}
  F  inv  9.835  0.6 0.3 0.13 {S1DB 2}         {S1D 3}
  G  nor  11.25  2.4 0.4 0.13 {RST 1 S1D 3}    {CONN 0}
  H  nand 12.92  0.6 0.6 0.13 {RST 1 S1DB 2}   {N1N 3}
  J  nand 14.59  0.6 0.6 0.13 {EQB 4 N1N 3}    {EQL 0}
}
proc logic_track {t} { return [expr {9.235 + ($t - 1)*0.51}] }

proc front_logic {} {
  global logic_cells
  set ytop 8.6
  set ybot 11.4
  set names {I {XF_MI6N XF_MI6P} A {XF_MI1N XF_MI1P} B {XF_MI2N XF_MI2P} C {XF_MI3N XF_MI3P}
             D {XF_MI7N XF_MI7P} E {XF_MI4N XF_MI4P} F {XF_MI5N XF_MI5P} G {XF_MNGN XF_MNGP}
             H {XF_MNHN XF_MNHP} J {XF_MNJN XF_MNJP}}
  foreach {cell kind x wp wn l inputs outputs} $logic_cells {
    lassign [dict get $names $cell] nname pname
    set nf [expr {$kind eq "inv" ? 1 : 2}]
    set pitch [expr {$l + 0.38}]
    device $nname sg13_lv_nmos $x [expr {$ytop - $wn/2.0}] 0 w $wn l $l nf $nf guard 0 topc 0 \
      botc 0 conn_gates 0 viasrc 0 viadrn 0 viagate 0
    device $pname sg13_lv_pmos $x [expr {$ybot + $wp/2.0}] 0 w $wp l $l nf $nf guard 0 topc 0 \
      botc 0 conn_gates 0 viasrc 0 viadrn 0 viagate 0

    # gate strips and input contacts
    set fingers [expr {$nf == 1 ? [list $x] : [list [expr {$x - 0.255}] [expr {$x + 0.255}]]}]
    foreach xf $fingers {net t} $inputs {
      vbar poly $xf $ytop $ybot $l
      gate_contact $xf [logic_track $t]
    }

    # columns: sources to the rails, drains to the output
    set dp [expr {min(0.3, $wp/2.0)}]
    set dn [expr {min(0.3, $wn/2.0)}]
    switch $kind {
      inv  { set psrc [list [expr {$x + $pitch/2.0}]]; set nsrc [list [expr {$x + $pitch/2.0}]]
             set pout [expr {$x - $pitch/2.0}]; set nout $pout }
      nor  { set psrc [list [expr {$x - 0.51}]]; set nsrc [list [expr {$x - 0.51}] [expr {$x + 0.51}]]
             set pout [expr {$x + 0.51}]; set nout $x }
      nand { set psrc [list [expr {$x - 0.51}] [expr {$x + 0.51}]]; set nsrc [list [expr {$x + 0.51}]]
             set pout $x; set nout [expr {$x - 0.51}] }
    }
    foreach xs $psrc { rect metal1 [expr {$xs - 0.13}] [expr {$ybot + $dp}] [expr {$xs + 0.13}] 14.4 }
    foreach xs $nsrc { rect metal1 [expr {$xs - 0.13}] 7.0 [expr {$xs + 0.13}] [expr {$ytop - $dn}] }
    stack 1 3 $pout [expr {$ybot + $dp}]
    stack 1 3 $nout [expr {$ytop - $dn}]
    vbar metal3 $pout [expr {$ytop - $dn}] [expr {$ybot + $dp}]
    if {$pout != $nout} { hbar metal3 [expr {$ytop - $dn}] $nout $pout }
    lassign $outputs net t
    if {$t > 0} { via 2 $pout [logic_track $t] }
  }

  # tracks, with RST and EQ taken from their buses
  via 2 1.3 [logic_track 1]
  via 2 0.6 [logic_track 2]
  foreach {t x0 x1} {
    1 1.3 12.665
    2 0.6 2.605  2 3.51 5.06  2 6.1 7.515  2 8.42 13.175
    3 4.67 6.355  3 7.26 8.675  3 9.58 11.505  3 12.92 14.845
    4 2.35 14.335
  } { hbar metal2 [logic_track $t] $x0 $x1 }

  # rails and well ties
  rect psd 2.0 6.85 15.4 7.15
  rect psc 2.07 6.92 15.33 7.08
  rect metal1 1.75 6.8 15.4 7.2
  rect nsd 2.0 14.25 15.4 14.55
  rect nsc 2.07 14.32 15.33 14.48
  rect metal1 1.75 14.2 15.4 14.6
  rect nwell 1.69 11.09 15.71 14.79
  stack 1 3 1.9 7.0
  vbar metal3 1.9 0.3 7.0
  via 3 1.9 0.3
  stack 1 3 1.9 14.4
  vbar metal3 1.9 14.4 19.7
  via 2 1.9 19.7
}

# placement, left to right: front logic, input switches, tail, pair, equaliser, coupling
# capacitors, reset switches, StrongARM, set-reset stage. Run this in an empty folder (make layout
# does): load would read back a himara_slice.mag left there.
load himara_slice -silent
set xs 18.0
set xt [expr {$xs + 7.2}]
set xp [expr {$xt + 12.0}]
set xe [expr {$xp + 7.6}]
set xc [expr {$xe + 5.5}]
set xr [expr {$xc + 6.5}]
set xl [expr {$xr + 2.0}]
set xq [expr {$xl + 14.0}]
set width [expr {$xq + 5.6}]

front_logic
switches $xs
tails $xt
pair $xp [expr {$xs - 0.66}]
loads [expr {$xp - 5.04}] [expr {$xs + 1.65}]
eq_switch $xe
coupling_caps $xc [expr {$xr - 1.0}]
reset_switches $xr
strongarm $xl [expr {$xq + 1.3}]
sr_stage $xq

# preamp outputs on metal4 to the capacitors' bottom plates
foreach s {1 -1} { hbar metal4 [expr {$yc + $s*3.25}] [expr {$xp - 3.8}] [expr {$xe + 1.05}] 0.4 }

# LP and LN on metal2 from the capacitor landings to the reset switches and on into the latch
foreach s {1 -1} { hbar metal2 [expr {$yc + $s*1.85}] [expr {$xr - 1.15}] $xl }

# control lines from the front logic on metal4
hbar metal4 8.5 0 [expr {$xs - 1.02}]
hbar metal4 7.9 11.25 [expr {$xs - 1.8}]
vbar metal3 11.25 7.9 8.3
via 3 11.25 7.9
via 3 [expr {$xs - 1.8}] 7.9
vbar metal3 [expr {$xs - 1.8}] 7.9 [expr {$yc + 0.5}]
via 2 [expr {$xs - 1.8}] [expr {$yc + 0.5}]
hbar metal4 11.8 7.26 [expr {$xs - 1.7}]
vbar metal3 7.26 11.7 11.8
via 3 7.26 11.8
via 3 [expr {$xs - 1.7}] 11.8
vbar metal3 [expr {$xs - 1.7}] 11.8 [expr {$yc + 4.2}]
via 2 [expr {$xs - 1.7}] [expr {$yc + 4.2}]
# RST on metal4 and RSTB on metal5, both on the axis: they switch against each other as the latch
# side is released, and off the axis each coupled into one coupling capacitor's bottom plate
hbar metal4 $yc 1.3 [expr {$xr - 2.2}]
via 3 1.3 $yc
stack 3 5 3.51 [expr {$yc + 0.6}]
vbar metal5 3.51 $yc [expr {$yc + 0.6}]
hbar metal5 $yc 3.51 [expr {$xr + 0.9}]
via 4 [expr {$xr + 0.9}] $yc

# EQL above the preamp; a stub below mirrors the line's run along PO_P's strap and across its load
# riser
vbar metal3 14.59 11.7 15.5
via 3 14.59 15.5
hbar metal4 15.5 14.59 $xe
foreach y {4.5 15.5} { via 3 $xe $y }
hbar metal4 4.5 [expr {$xp - 4.2}] $xe

# VDDD on the gates of XMD
via 2 [expr {$xs - 1.95}] [expr {$yc - 4.2}]
vbar metal3 [expr {$xs - 1.95}] 0.3 [expr {$yc - 4.2}]
via 2 [expr {$xs - 1.95}] 0.3

# latch tail source to the VSSD bus
foreach s {1 -1} {
  hbar metal4 [expr {$yc + $s*0.6}] [expr {$xl + 4.6}] [expr {$xq + 0.35}]
  via 3 [expr {$xq + 0.35}] [expr {$yc + $s*0.6}]
}

# supplies along both edges, VDDD on metal2 and VSSD on metal4
foreach y {0.3 19.7} {
  hbar metal2 $y 0 $width
  hbar metal4 $y 0 $width
  via 2 [expr {$xq + 5.1}] $y
  via 3 [expr {$xq + 0.35}] $y
}

# buses across the slice, so that slices abut on them
foreach {name x} [list EQ 0.6 RST 1.3 VH $xs VSSA [expr {$xs + 1.65}] VDDA [expr {$xt - 4.4}] \
    VBP [expr {$xt + 4.4}] VLB $xr LAT $xl VSSD [expr {$xq + 0.35}] VDDD [expr {$xq + 5.1}]] {
  vbar metal3 $x 0 $height 0.4
  pin $name metal3 [expr {$x - 0.2}] [expr {$height - 0.6}] [expr {$x + 0.2}] $height
}
pin TAP metal4 0 8.35 0.4 8.65
pin QB metal2 [expr {$width - 0.4}] [expr {$yc + 2.95}] $width [expr {$yc + 3.25}]
pin Q metal2 [expr {$width - 0.4}] [expr {$yc - 3.25}] $width [expr {$yc - 2.95}]

# the front logic and the latch sit on their own substrate net, VSSD
rect digisub 0 0 16.2 $height
rect digisub [expr {$xr - 3.4}] 0 $width $height

select top cell
gds write himara_slice.gds
quit -noprompt
