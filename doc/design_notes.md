# Design notes

Each design failure met while building Himara, with its cause and its fix. Figures name the run
that made them; "scratch transient" means a hand-run ngspice deck at tt, 27 C, 1.2 V on the
schematic netlists, not a sign-off bench.

## Comparator slice

1. **SHORT closed while the slice should amplify.** The first local delay chain had three
   inversions from RST to the SHORT switch, so SHORT was RST inverted: in+ sat on the tap during
   amplification and every decision was the slice's own offset. Cause: an odd number of
   inverters. Fix: four inversions (RST, RSTB, a long-channel inverter, two more), so SHORT is RST
   delayed. Seen in a scratch transient of one slice (SHORT high from 2.6 to 10 ns).

2. **The SR latch made the StrongARM favour its previous decision.** The NAND SR latch loaded the
   StrongARM's outputs directly; the NAND whose output switches adds Miller charge to the output
   that falls, and which NAND switches depends on the state held. With the inputs at 1.2 V and
   +-10 mV between them, the decision followed the previous state, not the input. Fix: an
   inverter on each StrongARM output (equal loads in every state) and a NOR SR latch behind them.
   After the fix the latch alone resolved +-0.3 mV at 1.1 and 1.2 V common mode (scratch
   transient of himara_latch with ideal inputs).

3. **Latch kickback decided small inputs by the tap's impedance.** When LAT rises, the
   StrongARM's input pair forms its channels from the floating latch side of Cc: the latch-side
   nodes drop by about 0.4 V, through Cc the preamp outputs drop by about 0.3 V, and through the
   pair's Cgd both preamp inputs bounce. in+ reached VH through CONNECT (about 1.5 kohm) while in-
   sat on the tap directly, so the two bounces differed and, for inputs under about 2 to 8 mV,
   the slice decided by the tap's source impedance (it worked with a 1 kohm tap and failed with
   250 ohm, scratch transients of one slice). Fix: in- reaches the tap through an always-on copy
   of the CONNECT switch, so both inputs see the same switch resistance; with it one slice
   resolved +-0.5 mV for tap impedances of 250 ohm to 3 kohm with tap decoupling, and +-2 mV
   without (scratch transients).

## Trim DAC and ladder

4. **Preamp tail bias 10 to 16 % high.** The first NMOS mirror in the VBP branch ran in weak
   inversion, where its copy error is large. Fix: 0.4/5 um devices (moderate inversion); the
   80 uA tails then read within +-4 % over their drain range (scratch .op at tt, slow, fast).

5. **Trim steps read with +-0.3 % noise.** At reltol 1e-4 each full-scale step of the trim
   bench carried about 40 uV of solver tolerance, enough to move step_max toward the 1 % limit.
   Fix: the trim bench sets reltol=1e-6, vntol=1e-9, abstol=1e-15 for its .op sweep.

## Controller co-simulation

6. **Every clock edge counted twice.** An adc_bridge with a band (in_low 0.5 V, in_high 0.7 V)
   outputs an unknown inside the band, which reached Icarus as two rising edges; the controller
   converted every 5 ns. Fix: in_low = in_high = VDDD/2.

7. **Outputs 1 ns late.** d_cosim's default delay is 1 ns. Fix: delay = 10p on the model.

## Track-and-hold and phase drivers

9. **Pedestal of -6 to -11 mV at VIN = 0 with half-size dummies.** With a 100 ohm source the
   source side is a higher impedance than the hold node at the edge's frequencies, so most of the
   switch's channel charge lands on VH. Fix: the NMOS dummy is 0.67 x the switch (28.8/0.2 um
   against 43.2/0.2 um); the th bench then printed pedestal_mv 2.33 (tt), 2.15 (slow), 3.04
   (fast), against the 6 mV budget.

10. **TRKB led TRK by 32 ps, then lagged with a slow edge.** Fix: a 1/2 um cross-coupled pair
    ties the two paths together and the always-on TG of the TRKB path is 1.5/3 um; skew +11 ps
    at slow, +4 ps at tt (th bench).

11. **RST, LAT and EQ edges of 118 to 138 ps at slow.** Fix: larger final drivers (RST
    3.5/8 then 12/28 um, LAT 6/14 then 22/52 um, EQ 2/5 then 7/16 um); 61 to 72 ps at slow.

12. **The T/H's Ron change x C over budget once the real slices loaded VH.** The slices' 32/0.26
    um input pairs bring VH to 1.79 pF (from the 49 MHz current through Rs); with a 36 um switch
    Ron change x C was 137 ps against 130. Fix: the NMOS switch is 43.2 um wide: 114 ps at slow.

13. **The th bench's operating point failed at slow with RST low:** the slices' latch-side nodes
    then touch only capacitors. Fix: in the bench's held-track runs RST starts high and falls at
    2.5 ns, as in a conversion.

14. **The CONNECT kick settles slowly (open).** At slow and VIN = 0.4 V, VH moves by -39 mV when
    the slices' CONNECT switches close and is still -3.5 mV at 4.95 ns (budget 0.5 mV by 5.0 ns);
    the T/H's own time constant is about 0.33 ns, the slow tail is the 1/0.13 um CONNECT switch
    into the preamp's gate. Wider CONNECT and dummy switches (2 um) were tried in a scratch
    transient of one slice and made the slice's systematic offset worse (a +2 mV input read low
    with a 1 kohm tap), so they stay at 1 um for now.

15. **Offset sigma twice the limit: the latch's current-factor mismatch at full overdrive.** The
    slice bench read vos_mv sigma 5.95 mV over 3 samples and 6.84 mV over 6 (tt, schematic,
    `signoff sim signoff/himara.toml slice --corner tt --samples 6`), against 3 mV. Ten mismatch
    samples of the latch alone, bisected with ideal inputs in a scratch bench, read about 20 mV
    sigma at a 1.2 V input common mode: with the latch side of Cc reset to VDDD the input pair
    runs 0.75 V above VT, where its current-factor mismatch dominates. Attempts, each recorded:
    (a) cross-coupled pairs 2/0.35 and 4/0.35 um: 6.84 mV sigma (6 samples), no better;
    (b) a 1 pF capacitor on the slice's tap in the bench: 8.99 mV, worse;
    (c) the latch side reset to VLB, a bias inside each slice from VBP into an NMOS diode of the
    latch input's length (0.70 V at tt, 0.80 slow, 0.62 fast), so the pair runs about 0.25 V above
    VT at every corner: the latch alone fell to about 6 mV sigma and the slice to 3.30 mV
    (6 samples); with cross-coupled pairs of 3/0.35 um (NMOS) and 6/0.35 um (PMOS) the latch
    alone read about 4.5 mV. The lower common mode also shrinks the kickback (the latch side now
    drops about 0.2 V at LAT instead of 0.4 V).

16. **LAT to Q too slow for the capture at 8.75 ns once the latch was sized for offset.** With
    the longer cross-coupled devices the losing output recovers later: 0.89/1.01 ns at slow, 2 mV
    (scratch transient), against 1.25 ns less the drivers' 0.1 ns. Fix: the controller captures
    at 10.0 ns, as LAT falls; the NOR SR latch holds Q until the next LAT, and DOUT still changes
    at 12.5 ns.

17. **A preamp device out of saturation at slow.** The headroom bench read sat_margin_mv -2.49 at
    slow: slice 15 at VIN = 0 in amplification, where one pair device carries the whole 80 uA and
    its drain (80 uA x 5 kohm, wcs) rises within Vdsat of its source. Fix: loads of 4.75 kohm
    (1/18 um rppd); sat_margin_mv 18.66 at slow (headroom bench), gain 2.8 to 3.0 at tt.

## Ladder and slices together

8. **Ladder taps disturbed far beyond the 0.5 mV budget (DR-8).** The staircase at tt (schematic,
   `make staircase`, 400 MHz) printed tap_err_mv = 54.7 and 12 wrong codes (each the code above,
   on a level 6.25 mV below a transition), while code_faults stayed 0. Scratch transients of the
   chain with the taps and the ladder's currents probed (tt, DC inputs of 0.02, 0.131 and 0.38 V)
   showed two parts:
   - a kick when CONNECT moves in+ from the tap to VH: the pair's channel charge on the in- side
     changes with the input and pulls each tap by up to 50 mV; with TOP fed by a current source
     the ladder relaxes slowly (about 2 to 2.5 ns, its distributed RC with 15 gate loads), so
     10 to 12 mV remain at 7.5 ns;
   - a net, signal-dependent current of the 15 slices into the taps (the ladder's bottom current
     read 85.8 uA at VIN = 0.02 V and 110.5 uA at 0.38 V against a DAC current of 98.4 uA), from
     the charge that in+ carries between VH and the tap each conversion: a static error of the
     taps that follows the input.
   Tried in scratch decks, not adopted: a 10 pF or 3 pF capacitor from TOP to VSSA (settles the
   kick within 1 mV by 7.5 ns, but the static part stays, 34 mV across the window at TOP with
   3 pF); a 3 pF capacitor on the DAC's cascode gate (no change); a series 1 kohm between DAC and
   TOP (no change); thinner DAC cascodes (no change); precharging in+ to VSSA before SHORT (the
   static part stayed signal-dependent, 45 mV across the window at TOP). It was fixed in the
   second pass (notes 31 to 33): a 32/0.13 um pair, a ladder and DAC three times stiffer and a DAC
   with less capacitance at TOP.

## The slow corner and the chain benches

18. **No operating point at slow with the latch side reset to VLB.** While RST is low the latch
    side of Cc touches only capacitors; with the reset level at VLB (0.80 V at slow) the PMOS reset
    switches, their bulk at VDDD, conduct weakly at -20 C: on the chain at 1.08 V, -20 C, LP and LN
    stayed 160 to 200 mV apart at the end of RST, and ngspice found no operating point (gmin
    stepping, source stepping and the transient operating point failed). At tt every chain deck
    fell back to a transient operating point that took 45 to 58 s and left the latch side at
    0.46 V. Fix: the controller holds RST and TRK high and LAT and EQ low while RSTN is low, every
    deck's phase sources start in that state, and a log that shows the fallback ("Transient op
    started") fails the run. A whole-core chain of 20 ns at slow then found its operating point by
    dynamic gmin stepping and ran in 29 s (scratch command bench, trim code 16, 0.2 V read as 7).

19. **The levels deck does not reproduce the converter's levels while the taps are kicked.** With
    one slice per T/H, each slice's input sits near its own tap, so the SHORT switches dump little
    charge into the ladder; in the converter all 15 in+ come from one VH. At tt and the same trim
    code the levels deck put T15 at 357.2 mV and the chain at 375.9 mV. Cause: the ladder
    disturbance of note 8, since fixed; what remains between the two decks is in note 30.

20. **reltol 1e-3 moved a decision.** On the chain, reltol 1e-3 moved VH by 0.9 mV and flipped a
    decision near its trip point, so the bisecting benches (slice, fullscale, levels, the trim
    routine) keep the configuration's 1e-4; only the staircase, whose levels sit 6.25 mV from
    every transition, runs at 1e-3.

21. **A bisection with decisions that ignored the input** printed DNL 1.0 from a levels run whose
    slices read the same whatever the input (an operating point found by gmin stepping with
    `rshunt`, which left the slices stuck). `rshunt` was taken out.

## Second pass on the slice and the T/H

22. **Reset switches too weak (DR-12).** A 1/0.13 um PMOS passing VLB reads 5 to 9 kohm, so 2.5 ns
    of RST left a trace of the previous decision on Cc. Single-device decks read 1.06, 1.37 and
    1.49 kohm at slow, tt and fast for 6/0.13 um with the bulk on VDDD; an NMOS passing VLB does not
    conduct at slow. Fix: 6/0.13 um reset switches. The slice bench's reset_diff_mv (|LP - LN| at
    RST's fall) went from 1.64 to 0.03 mV at tt.

23. **Input switches with no overdrive at slow (DR-24).** A 1/0.13 um NMOS passing 0.42 V reads
    10.1 kohm at slow, 4/0.13 um 1.69 kohm and 6/0.13 um 1.0 kohm (single-device decks). Fix:
    SHORT, CONNECT and the always-on in- copy are 6/0.13 um, which puts the in+ time constant near
    55 ps by calculation, far inside the 1.25 ns before EQ is released.

24. **Systematic offset from unequal input capacitances (DR-13).** in+ carried two switch junctions
    and a wire capacitor, in- one junction. When the reset switches open, LP and LN jump about
    +80 mV in common mode, and through the pair's Cgd that jump bounced in+ and in- by amounts that
    differed by 0.3 mV, which the storage kept. Fix: an always-off copy of CONNECT and an equal
    wire load on in-. The slice's nominal offset went from -1.28 to -0.58 mV at tt. Most of the
    first cut's -5.35 mV was the T/H pedestal, which the slice bench now measures apart
    (pedestal_mv) and adds back, so vos_mv refers to VH.

25. **VLB kicked by 30 reset switches.** In a scratch chain at slow, VLB rose by 34 mV at RST's
    fall. A dummy reset switch on VLB, driven by RST, cancels that jump. What is left is the
    latch side returning to VLB after LAT, which recovers with a time constant of about 20 ns.
    With 2 pF on VLB it read 0 to -8.8 mV at RST's fall depending on history, with 6 pF
    (63.2 x 63.2 um) 0 to -3.9 mV, against the 2 mV budget. It stays open (see the design review,
    DR-12).

26. **CONNECT kick on VH unsettled at 5.0 ns at slow.** The th bench at slow read settle_mv 1.10 mV
    with 1 um input switches and 0.62 mV with 6 um ones, at VIN = 0.4 V, against 0.5 mV. At slow
    CONNECT closed 0.63 ns after the slice's RST edge, behind a long-channel inverter, and VH then
    recovered from -34 mV with a 0.37 ns time constant (scratch transient of the th deck). Fix:
    CONNECT follows SHORT's opening through two short inverters and a NOR with 2.4 um PMOS, so it
    closes 0.14 ns earlier at slow; the break before make at fast is still 72 to 89 ps (SHORT
    below 0.5 V to CONNECT above 0.5 V, scratch transient). settle_mv read 0.36 mV at slow.

27. **The th bench's settling read the sampling edge.** |VH - VIN| at the 90 % point of TRK's fall
    read 7 to 13 mV at tt, because by then the switch's channel charge was already flowing and
    pulled VIN itself 14 to 20 mV through Rs. Fix: VH is read against the source's level as the
    controller's TRK line falls, before the driver moves the switch.


28. **T1 six millivolts high at fast.** The staircase at fast read 31.25 mV as code 0, the only
    wrong code of its run (`signoff sim ... staircase --corner fast --at fclk=400e6`, wrong_codes
    1). The trim sets T15 by scaling the ladder, so an error common to every transition lands
    almost whole on T1, and the T/H's pedestal near VIN = 0 was such an error: -4.4 mV at fast and
    -2.7 mV at tt with the NMOS dummy at 0.67 x the switch (th bench). Fix: the dummy is 0.72 x
    (31.2/0.2 um); the pedestal reads -0.8 to 5.1 mV over the window at every corner. A first try
    at 0.83 x overshot to 6 to 10 mV.

## Benches that stand for the converter

29. **The lighter chain reads T15 0.47 mV above the whole core.** Two recorded runs at tt bisected
    T15 on both with 8 halvings: 372.11 against 371.64 mV (code 15, two conversions a step) and
    375.70 against 375.23 mV (code 16, one conversion a step), against the 0.3 mV the plan asks.
    Fourteen latches added on LAT left the chain's figure unchanged, so the likely cause is the
    kickback of the 14 missing latches through Cc, which the stand-ins leave out. It is 12 % of a
    trim step. Open.

30. **The levels deck's transitions sit 3 to 6 mV below the whole core's.** With trim code 16, T1,
    T8 and T15 bisected on the whole core and on the levels deck (scratch command benches on the
    design of commit c094397, one transient each, 7 halvings, each level within 0.16 mV) read:

    | corner | T1 core / levels | T8 core / levels | T15 core / levels |
    |---|---|---|---|
    | tt | 25.71 / 20.40 | 197.11 / 192.43 | 372.89 / 367.89 |
    | slow | 25.63 / 20.32 | 213.03 / 209.59 | 405.74 / 401.06 |
    | fast | 26.18 / 20.87 | 181.81 / 176.18 | 342.74 / 336.48 |

    Each T/H of the levels deck drives one slice instead of fifteen, so its pedestal is about
    three times the core's and every transition of that deck sits lower by about as much. The
    spans T15 - T1 agree within 0.3, 0.6 and 1.0 mV at tt, slow and fast, so DNL and INL against
    the end-point line stand, but the absolute levels do not agree within 1 mV, and the levels
    bench does not stand for the converter's absolute levels. The same record on the T/H with its
    0.67 x dummy (note 28) read the levels deck 1.9 to 3.8 mV low. Open.

## Second pass on the ladder and the trim DAC

31. **Taps pulled by the preamps' CONNECT kick.** With the 32/0.13 um pair and the first cut's
    ladder and DAC, T15 at 7.4 to 7.5 ns moved by -10.9 to +1.5 mV (whole core at tt, phase
    lines). TOP is fed by a current with 3.94 kohm to ground, and the DAC's 117 cascode drains of
    4/1 um put about 0.35 pF on it, so the kick of -60 to -80 mV at TOP relaxed with a time
    constant of 2 to 3 ns. Fix: the ladder three times stiffer (three 2/1.635 um strips a segment,
    82 ohm) and DAC units of 3 uA with compact 1.2/0.3 um cascodes at 2.5 uA per um, so that C_TOP
    is about 0.14 pF and TOP relaxes in about 0.7 ns. A 3 x DAC that kept the first cut's cascodes
    read -0.63 mV, with compact cascodes -0.32 mV (tt, 6 conversions). A 2 pF capacitor at TOP
    made it -7.2 mV, since a current-fed TOP with a capacitor turns the kick into a slow error.

32. **The cascode bias followed TOP.** The kick coupled through the cascodes' Cgd into VC, and the
    mirrors' drains carried it back into TOP. 1 pF from VC to VDDA took the worst slow case from
    1.17 to 0.56 mV (eight conversions chosen as the worst sequence); 2 pF is kept (note 34).

33. **DAC headroom at slow after the denser cascodes.** The unit mirror had 193 mV of VSD at slow,
    code 31, 43 mV above its Vdsat. Fix: the cascode bias device MB at 1/8 um; the mirror then
    has 279 mV and the cascode 290 mV against Vdsat of 150 and 148 mV (trim bench at slow).

34. **TOP settled slowly after a trim change.** With the cascodes steered by their gates, each
    switching gate dumped its charge into VC, which jumped by 44 mV and recovered over about
    200 ns; TOP was still 5.9 mV off 20 ns after the code went from 15 to 16 (DAC and ladder at
    tt), and a trim search that decides one conversion after each change chose 15 or 17 where
    the die needs 16. Fix: static cascode gates with PMOS switches below them, their inverters
    returning to VSSA. TOP now lands within 0.08 to 1.24 mV of its new value 20 ns after any of
    the codes tried (0.08 mV at slow for 15 to 16). It cost a little of the tap error at slow
    (0.56 to 0.77 mV with 1 pF on VC), which 2 pF on VC brings back to 0.67 mV.

35. **The trim bench drove TRIM at the wrong level.** Its own `.param vddd=1.2` came after
    signoff's parameters and won, so at slow and fast TRIM sat at 1.2 V on a 1.08 or 1.32 V
    supply. Fix: TRIM is driven from {vdd}, the VDDA level the core's benches use.

## Second pass on the benches

36. **The staircase expected a TRK rise at every conversion.** In the reset state TRK is already
    high, so conversion 0 has no rising edge and both tt runs failed after 15 to 20 CPU-minutes.
    Fix: conversions are found by TRK's fall.

37. **A mismatch pad too slow to parse.** The lighter chain keeps the draws of the DAC, the ladder
    and slice 15 equal to the core's by a pad of parameters that draws what the missing parts
    would have. One `.param` line a draw (8456 lines) added 12.7 s of parsing to every chain deck,
    and a chained sum crashed ngspice on its stack. Fix: 200 draws a line, 0.1 s.

38. **reltol 1e-3 for the searches.** The trim search chose code 16 at both 1e-4 and 1e-3 (tt, 57
    against 35 CPU-s), so it runs at 1e-3. T15 bisected at 1e-3 read 0.78 mV below 1e-4 and the
    levels 0.75 to 2.25 mV below, more than their resolution, so they stay at 1e-4.

39. **The run cost stays over its budget.** The CI run of commit 4adfe32 took 217.6 CPU-minutes
    against the 150 planned for the schematic (README, run cost). The levers taken were the reset
    state, searches in one transient through a pipe, the lighter chain, one conversion a step where
    memory does not matter (T15 read 372.31 against 372.11 mV with two), KLU on the command
    benches' decks (the same T15 in 115 against 231 CPU-s), and halvings set by each row's
    resolution. The staircase (15.6 CPU-min a run) and the levels bench (3.8) are the largest
    parts. The next cuts are note 40.


40. **reltol 1e-3 in the searches, second attempt.** One die bisected both ways on the present
    design: the slice bench at 7 halvings (0.31 mV a step) read vos_mv -0.63 and -0.54 mV and
    memory_mv -0.28 and -0.03 mV at tt nominal, and 0.49 against 0.48 and -0.04 against 0.01 mV on
    two mismatch samples, in 44 against 75 CPU-s. The levels deck moved 12 of its 15 levels down by
    one step (1.25 mV), with dnl_lsb 0.0321 both ways and inl_lsb 0.093 against 0.111, in 70
    against 190 CPU-s. T15 on the chain at slow read 373.125 mV both ways, in 47 against 79 CPU-s.
    All three agree within their resolution, so the slice, levels and fullscale benches run at
    1e-3; the slice bench also went from 9 to 7 halvings.

## The drawn slice

41. **Offset from reset lines beside the Cc plates.** The first drawn slice read a nominal offset
    of -1.15 mV (-0.95 mV at slow, -1.45 mV at fast) on its latch-side gain deck. RST and RSTB ran
    off the axis along the edges of opposite Cc bottom plates (0.71 fF into PO_P, 0.82 fF into
    PO_N), and switching against each other at the latch-side release they stored a differential
    error; EQL also passed over the PO_P drain vias. Fix: RST on Metal4 and RSTB on Metal5, both on
    the axis, and EQL moved to Metal4; the offset fell to -0.05, -0.10 and 0.00 mV.

42. **rppd not seen by LVS.** Magic wrote the resistors without the EXTBlock layer. Fix: a
    MASKHINTS_EXTBLOCK property on the rppd cell, whose values Magic reads in microns.

43. **MIM rules.** A Via4 under the MIM (MIM.i), a TopVia1 too close to the MIM contact, and a
    TopMetal1 lead 1.60 um across where it joined the plate. Fix: the Via4s on a bottom-plate tab
    at least 0.81 um from the MIM, the landing moved out, and the lead started 0.9 um inside the
    plate.

44. **First LVS mismatches.** The switches' VSSA tie stack sat on the INX strap, and the tail's
    drains were not joined to the pair's source strap. Fix: the stack moved and the link drawn.

45. **A device half a micron off.** A placement used Tcl's integer division (`$w/2` with w = 1).
    Fix: division by 2.0.

46. **The generators' guard rings on NMOS break pSD.j** in both Magic and KLayout. Fix: the
    script draws the taps itself.

47. **VSSA and VSSD are one substrate.** Without a marker, extraction shorted the two grounds
    through the substrate and LVS failed. Fix: the front logic and the latch lie under the kit's
    DIGITALID layer (16/0, Magic's digisub), which gives them their own substrate net, VSSD. The
    two grounds are separate only in the netlist; on silicon they share the substrate.

48. **Magic tool behaviour.** Magic's `load` read back a stale .mag from its working folder, and
    it crashed when HOME was unset. Fix: the Makefile empties build/layout before the script runs
    and sets HOME.

49. **Every finger a device.** Magic extracts each gate stripe as a device, so the slice's 60
    transistors came out as 107 and the levels deck at tt ran in 147 against 108 CPU-s on the
    schematic, and the headroom bench's device probes (xf.xp.xm1) named no device. Fix: the
    project's extraction is signoff's own with each device's parallel fingers merged
    (layout/merge_fingers.py: 103 fingers into 61 devices), 113 CPU-s; the headroom bench finds the
    tail and pair by their connections, and reads 18.34 mV at slow on both netlists.

50. **The lighter chain lost its stand-ins.** The chain's 14 stand-ins are himara_front, which the
    schematic slice's netlist used to carry along; the extracted slice does not, and the levels
    bench stopped with "himara_front is not in the netlist". Fix: every bench that trims on the
    chain lists himara_front.

## The model's block simulations

51. **A linear read of the preamp output missed the latch's offset.** Reading LP - LN at 7.4 ns put
    slice 8's trip point at -6.62 mV on VIN, against -7.89 mV bisected on the same deck: the kick
    at LAT, after the read, moves the decision. Fix: the latch outputs' difference is read at a
    fixed delay into regeneration, where it grows in proportion to the input; it lands within
    0.15 mV of the bisection.

52. **Three slices kick the ladder less than fifteen.** At tt the model's three-slice deck puts T8
    1.5 mV above the levels deck. It is left in the model's error (model_tl_rms_lsb 0.063 at tt and
    0.091 at fast on the schematic slice).

53. **An alter replaces the whole PWL source.** Two steps issued in one pause lost the first. Fix:
    one PWL holding every step.

54. **Tracking measured on the lighter chain cost too much.** It took 22 to 35 CPU-s, since each
    operating point needed gmin stepping and .noise cannot use KLU. Fix: the still deck with probe
    front ends, and `.option noopiter` to skip the plain Newton attempt.

55. **Fifteen times one slice's input capacitance was wrong.** It read 1.45 pF on VH against
    1.75 pF on the chain, because the input capacitance depends on VH - tap. Fix: probe front ends
    at three taps, interpolated over all fifteen.

56. **reltol 1e-3 not adopted on the slices deck.** It halved that deck's time but moved the
    model's T15 by 1.5 mV, more than the levels' 0.63 mV resolution, so the deck stays at 1e-4.

57. **The ideal SNDR depends on the amplitude.** An ideal 4-bit quantizer reads 25.59 dB at the
    full window and 25.84 dB 0.1 dB inside it, so the record is 0.1 dB inside the window.

58. **The block decks named the StrongARM's nets as the schematic nests them.** On the extracted
    slice the levels bench stopped with "no such vector xs1.xl.outp" (the flat netlist names it
    xl_outp), and the latch pair's noise copy was read from himara_latch, which the extracted
    slice does not carry. Fix: the prefix follows the netlist, and the pair and tail are found in
    the slice by their connections (LAT and VSSD, LP and LN on the tail).

59. **The window's ends cost two conversions a search.** Each bisection simulated both ends of its
    window first, two of seven conversions of the levels deck. Fix: the ends are not simulated; a
    trip point that every halving placed on one side raises, as the end check did. The levels
    deck went from 117 to 98 CPU-s at tt on the extracted slice, and a fullscale run at slow
    (trim and T15) from about 87 to 75 CPU-s.

## The controller

60. **The ones count did not fit between capture and DOUT.** With Q registered at 10.0 ns and DOUT
    at 12.5 ns, the majority vote and ones count missed setup at the kit's slow Liberty corner
    (1.08 V, 125 C) by 0.46 ns after synthesis and 0.35 ns after the floorplan's repair; three other
    ways of writing the count gave the same netlist. The capture registers were then removed and
    DOUT took Q straight through the vote and the count; the review that followed is R3 in
    doc/design_review.rst.

61. **OpenROAD crashed in timing-driven placement** (signal 6 in OpenSTA's required-time search)
    with the first SDC, where Q entered capture registers timed from LAT. It did not recur with the
    final constraints.

## The drawn slice, second pass

62. **Offset +4.4 mV on the extracted slice.** The slice bench on the extracted slice read vos_mv
    +4.39 mV at tt against the schematic's -0.54 (its latch-side gain deck, which reads LP - LN
    before LAT, read -0.05 mV and could not see it). The StrongARM pair's A B B A fingers gave X1
    two end columns (2.04 pF of diffusion) and X2 one shared middle column (1.14 pF), and X1's
    Metal2 bar ran across the whole pair; equalising X1's diffusion alone in a copy of the
    extracted netlist moved vos to +0.45 mV. Fix: the pair as two stacks of horizontal fingers
    either side of the tail, a two-dimensional common centroid in which every drain is an outer row
    of its own, and X1 and X2 wired as mirror images. vos_mv now reads -0.82, -0.47 and -0.96 mV
    at tt, slow and fast against the schematic's -0.83, -0.17 and -1.39.

63. **reset_diff 1.60 mV.** RST reached the VLB dummy's gate from the top only, its via stack under
    LP's landing and PO_P's bottom plate (RST to LP 0.058 against 0.003 fF to LN). Fix: gate
    contacts at both ends; reset_diff_mv 0.10 mV at tt.

64. **EQL coupled into PO_P only** (0.73 against 0.05 fF, about 0.6 mV of offset in a netlist test).
    Fix: the equalising switch turned so that EQL runs straight through it across both output
    straps, a mirror stub, and Cc moved 2 um; 0.85 against 0.83 fF.

65. **The first redraw read -2.87 mV.** The OUTP riser ran 0.35 um from the VSSD bus (2.46 against
    1.48 fF to OUTN). Fix: the risers moved clear; the slice grew 2.6 um wider.

66. **The first redraw failed LVS.** The tail's two outer columns were not joined. Fix: a Metal2
    link over the tail.

67. **reset_diff stays over its 0.1 mV budget.** It reads 0.104, 0.213 and 0.055 mV at tt, slow and
    fast on the extracted slice against 0.040, 0.088 and 0.016 on the schematic. RST's Metal2
    track couples into the front logic's delayed phases (S1DB, N3, SHORT, CONN), which moves the
    input switches' edges against RST's mid-crossing where the bench samples; with those
    capacitances set to zero in a copy of the extracted netlist tt reads 0.042 mV. memory_mv, the
    row this budget serves, reads -0.024, -0.024 and -0.020 mV. Not mended: it needs RST's track
    re-spaced through the front logic.

## Power on the extracted slice

68. **Power over the limit with the drawn slices.** The CI run of commit 534c9c3 read power_mw
    2.6535 mW at tt on the extracted slices, against 2.551 mW on the schematic and the 2.6 mW
    limit: the drawn slice's wiring adds capacitance on the phase lines and the latch nodes that
    the estimated wire loads left out. Fix: the preamp tails carry 72 uA in place of 80. The trim
    DAC's NMOS mirror into the tail bias diode is 0.36/5 um in place of 0.4/5 um (9 uA), so the
    drawn slice and the tail's 5 um fingers stay as they are, and VLB's bias falls from 40 to
    36 uA with it. The slice bench at tt then read gain 3.03 against 3.22, vos_mv -0.68 mV and
    memory_mv -0.013 mV.

69. **No operating point for the model's slices deck on one die.** In the CI run of commit 2a660fa
    the slices deck of the levels bench at slow, mismatch sample 4, failed dynamic and true gmin
    stepping and source stepping under KLU (the matrix went singular at IREF), fell back to a
    transient operating point and stopped, so dnl, inl and sndr had no value for that die. The
    same deck without KLU, or with `.option rshunt=1e12`, solved by dynamic gmin stepping. Fix:
    rshunt 1e12 (1 pA a volt to ground) in that deck, as the slice, headroom and still decks have.

## The controller's capture, second pass

70. **The first Gray capture missed setup at slow by 0.038 ns.** DOUT's load enable sat in the
    decode path, and the capture's enable came from the phase counter, a half-period path. Fix:
    DOUT loads at every rising edge (the captured code changes once a conversion) and the capture
    is enabled by the falling-edge flop that ends at 11.25 ns.

71. **The hold multicycle counted LAT's periods.** `-hold 1` defaults to the launch clock, which put
    the check at -1.25 ns. Fix: `-end`, so hold is checked at the falling edge before LAT.

72. **The LAT to Q deck did not flip slices driven with 2 mV** on the extracted slice, which tripped
    3 to 6 mV above its tap in that deck (the slice before its latch side was redrawn, note 62).
    Fix: the deck drives the small-input slices with 6 mV.

73. **The staircase outran its hang guard.** On the extracted slice with unmerged fingers and a
    loaded machine, one staircase at tt passed the bench's 1800 s limit on its ngspice run. Fix:
    merged fingers (note 49) and an hour's guard; in the CI run of commit 3796342 the four
    staircases took 19.9 CPU-minutes a run on average.

## The controller's clocks and power

74. **Every register on the 400 MHz clock.** All nineteen registers took every edge, although
    within a conversion only TRK, RST, LAT and the falling-edge register behind EQ need them. On
    transistors the routed controller drew 0.429 mW at tt over the staircase's conversions (note
    77), which the macro's 2.6 mW cannot carry beside the core's 2.4 to 2.55 mW. Fix: the capture's
    four registers and DOUT's four take one edge a conversion through the kit's clock gate
    sg13g2_lgcp_1, enabled by LAT and RST a full period ahead. The gate holds its enable while the
    clock is high, so a gated clock carries only whole pulses. The synchroniser, decided, vld and a
    new started register run on a third gate from reset until vld is set. DCLK is vld AND NOT TRK:
    vld rises only at an edge that leaves TRK high, so DCLK cannot glitch. The phase counter is
    gone, since TRK, RST and LAT step through their four states themselves, and started makes the
    first edge after release keep the reset state, as the counter did. Four registers remain on
    the ungated clock. The self-checking bench and the reset test pass unchanged.

75. **The kit's clock gate in Icarus.** Icarus rejects the kit's Verilog model, so
    rtl/himara_clock_gate.sv instantiates sg13g2_lgcp_1 where SYNTHESIS is defined, as the flow's
    slang frontend defines it, and otherwise holds the cell's latch and AND. yosys writes no model
    of the cell from its Liberty, whose latch is a state table, so flow/sg13g2_lgcp_1.v stands for
    it in the routed netlist's activity run.

76. **Clock trees behind the gates broke the output bound.** With CTS's defaults each gated clock
    got a tree of two buffers, the gates got a tree of their own, and CTS balanced the ungated
    registers against them with two delay buffers. TRK's clock then arrived 0.69 ns after CLK, and
    TRK, DCLK and EQ missed their half-period bound at slow by up to 0.128 ns. Fix: CTS_ARGS builds
    the tree on clk alone, so each gate drives its registers, as one tree for the gates and the
    ungated registers (-no_insertion_delay) and without dummy loads. The tree has three buffers
    where CTS's defaults built eighteen, and the hold repair placed three delay cells where it had
    placed one.

77. **Figures before and after.** The flow bench (`signoff sim signoff/himara.toml flow`) on the
    design of commit 45ee485 read setup slack 0.068 ns and hold slack 0.347 ns at slow, 0.737 and
    0.118 ns at fast, and report_power 0.753 mW. On the design of commit b6d7518 it read 0.011 and
    0.385 ns at slow, 0.704 and 0.131 ns at fast, 0 violations and report_power 0.339 mW, of
    which registers 0.183, logic 0.063 and the clock tree 0.094 mW. The worst setup path is still
    the Gray to binary conversion in its half period. At 600 MHz the setup slack at slow went from
    -0.454 to -0.405 ns. On transistors, `make ctrl-power` read 0.4303 mW before and 0.2244 mW
    after. Commit 8782909, with the gates but the phase counter and CTS's separate trees of gates
    and registers, read 0.3526 mW and report_power 0.513 mW. Over conversions 2 to 9 of the
    final netlist, with each group of cells on its own supply in a scratch copy of the deck, the
    registers took 78 uW, the clock tree 52, the three gates 30, the output buffers 28, the logic
    27 and the clock inverters 8 uW.

78. **The controller's power on transistors.** himara/ctrl_power.py puts the routed netlist on the
    kit's transistor cells, drops fillers without devices, lumps each net's SPEF capacitance to
    ground and plays a record of Q1 to Q15 back through PWL sources. CLK comes through a kit
    sg13g2_buf_4 on a supply of its own, as the core's clock buffer drives it, so only the
    controller's VDDD is counted. `make` runs the flow once into build/flow for the routed netlist
    and the typical-corner SPEF (51 CPU-s on this design). The flow bench keeps running the flow
    itself: it costs under a CPU-minute, and a bench that timed build/flow would time whatever
    make built last. The deck runs at reltol 1e-3 with a 100 ps step. On the design of commit
    45ee485 that read 0.4303 mW in 6.3 CPU-minutes, against 0.4294 mW in 16.6 CPU-minutes at the
    sign-off's 1e-4 and a 10 ps step. The final design's run took 6.0 CPU-minutes. The record of
    `make ctrl-power` is ideal: each Q moves 0.7 ns after LAT with 0.1 ns edges. A scratch copy of
    the final design's deck that also wrote DOUT, DCLK and the phases read the ideal code at all
    38 DCLK rises up to conversion 39, with every phase edge 0.6 to 0.7 ns after its source clock
    edge. The staircase does not call the function yet, so no run has added the controller to the
    power row.

## The trim DAC's bias and matching

79. **A bias state with no current.** The cascode gate VC was set by MB from a current that
    MBPC, itself cascoded by VC, fed through the NMOS mirror. CVC held VC at VDDA while the supply
    ramped, so every cascode on VC was off, no current reached the IREF diode, the IREF sink
    pulled the pin to 0 V, and MBPC, the only path that could pull VC down, was off too. The loop
    left that state only on MBPC's subthreshold current. The startup bench (benches/startup.sp:
    VDDA ramped from 0 V with every node at 0 V, IREF drawn by a 4/2 um NMOS mirror whose
    reference ramps with VDDA) read 40 us at tt and slow, the whole of its window after each ramp,
    and 24.4 us at fast, on the design of commit 45ee485. Fix: no bias node is set through a
    cascode that it biases. A small diode takes IREF, and its copies set NB and NBC; NB sets VC
    through MN2 and MB, and NBC the NMOS cascodes. Each node then has one state.

80. **Trim steps over mismatch.** The 2/2 um units, three devices to a unit, spread by about
    0.66 % a unit, and the nominal step of 0.985 % left 1.5 % of a step for mismatch. The 15 to
    16 carry differs by 31 units, so on 5 of 6 dies a step read over 1 % (trim bench, worst
    1.110 % at tt). Fix: 87 fixed units (nominal step 0.976 %, span 15.12 %, the most fixed units
    that keep the span above 15 %), and a unit of one 5/14 um device at 2 uA, each its own
    instance. Scratch operating points of 300 devices at tt spread 0.152 % for 5/14 um, 0.145 %
    for 4/16 um and 0.162 % for 5/13 um; 4/16 um needed 0.83 V of VSG at ss, 1.08 V and 85 C,
    which left the NMOS sink of note 81 no room below the gate. Over the 6 dies the largest step
    reads 0.9863, 0.9868 and 0.9856 % at tt, slow and fast, and the spans 15.09 to 15.13 % (trim
    bench on the schematic, CI run of commit dbfa604).

81. **The array's gate settled in 9 to 10 us.** The 128 units put about 100 pF on the mirror
    gate, and with the IREF diode driving it at 10 uA the gate's time constant was about 1.4 us at
    slow: with VC out of its loop the startup bench read 8.7, 10.3 and 9.4 us at tt, slow and
    fast (`signoff sim`, schematic). A start-up branch that pulled the gate down during the ramp ended early or
    overshot, and the recovery from below took as long. Fix: the array has its own diode, 10
    units at 20 uA, drawn by an NMOS sink from NB, so its gm is twice that of a 10 uA diode; the
    bench reads 5.5, 5.4 and 5.8 us (schematic, CI run of commit dbfa604).

82. **Full scale moved with supply and temperature through the copies.** The sink's drain is the
    gate itself, VDDA less VSG, which moves with VDDA: uncascoded it moved full scale by 4.5 %
    between 1.08 and 1.32 V, so the sink, the NB diode and the tail bias mirror are cascoded by
    NBC. A first cascode bias left MN1C and then MNKC out of saturation at ss, 1.08 V and 85 C,
    and the IREF diode's copies, their drains held 0.15 V below VDDA by cascodes on IREF, ran
    near triode while the diode did not: the fullscale bench read -0.325 to +0.425 LSB over its
    twelve points, 3 % of full scale from -20 to 85 C. Fix: NMOS units of 2/8 um, so that the
    cascoded diode leaves its cascode saturated, and a cascode (MRPC) under the IREF diode as
    under each copy, so that the diode and its copies share one VSD. Full scale then moves 0.3 %
    from -20 to 85 C and 0.6 to 0.9 % from 1.08 to 1.32 V at the code of 9 (scratch operating
    points). The ladder, fed now by exactly 2 uA a unit, has segments of one 4/1.62 um strip.

83. **The ladder's current and the taps at LAT.** To pay for the controller's power (note 74) the
    ladder went from 3 to 2 uA a unit. A first cut at 1.54 uA a unit (2.6 kohm) with 3/0.5 um
    cascodes read tap_err_mv 6.5 mV at tt on the staircase: with VIN near 0 every comparator's
    CONNECT kick pulls the taps, and T15 still sat 7 mV low at LAT, because the ladder and the
    cascodes' drains on TOP relax more slowly. Scratch runs of three conversions at VIN = 6.25 mV
    read T15 -4.0 mV at LAT with 0.8/0.5 um cascodes and -1.5 mV with those cascodes at 2 uA a
    unit (1.96 kohm). On the final DAC the CI run of commit dbfa604 read tap_err_mv 1.15, 1.94
    and 0.76 mV at tt, slow and fast, against 0.18, 0.31 and 0.15 mV on the 3 uA ladder and the
    plan's budget of 2 mV, and memory_mv +0.30 mV at slow, where T15 relaxes more slowly after a
    decision; exact_codes holds.

84. **No operating point for the whole core at slow.** With the new DAC the staircase at slow
    failed gmin and source stepping (singular at T2) and fell back to a transient operating
    point, which the bench rejects. In reset each SR latch holds either state. Fix: every deck
    that holds slices gives their SR latches a nodeset with Q low; the same operating point then
    solves by dynamic gmin stepping in 5 s.

85. **The trim sweep stalled at one code.** Stepping the bits from one code to the next in a DC
    sweep stopped at code 20 on one die at slow. Fix: the swept code moves the bits over 0.4 of
    a code between integers, in steps of 0.25, so each integer is a whole code and no step is a
    discontinuity.

## The controller's power, second pass

86. **The controller's load on the clock counted nowhere.** `make ctrl-power` drove CLK from a kit
    buffer on a supply of its own (note 78), and the core's power leaves the controller's load on
    its clock buffer out, so a design that put more of its clock sinks on CLK read lower. Fix:
    himara/ctrl_power.py adds what CLK's net costs its driver, the driver's draw less that of an
    unloaded copy of it, and the bench prints it as clock_net_mw. A unit test with 100 fF on CLK's
    net reads 1.01 times C V^2 f. On the design of commit c8188f9 `make ctrl-power` then read
    0.2284 mW, the clock net 4.0 uW of it, against 0.2244 mW before.

87. **Where that power went.** A scratch copy of the deck with each cell on a supply of its own,
    over the same window, read 51.6 uW in the three clock buffers and 57.5 uW in the four
    registers on the ungated clock (TRK, RST, LAT and the falling-edge register behind EQ, 13.2 to
    15.3 uW each, whether or not their data moved). The three clock gates took 30.8 uW, the hold
    repair's delay cells on LAT and RST 9.5 uW, DCLK's sg13g2_buf_8 8.7 uW and the falling-edge
    register's clock inverter 3.8 uW.

88. **Fewer cells on the 400 MHz clock.** EQ is now the capture's gated pulse ANDed with RST, high
    from 10.0 to 11.25 ns as before, so the falling-edge register, its inverter and its gate are
    gone. The capture's gate (rtl/himara_capture_gate.sv) is the kit's sg13g2_dllrq_1, a latch
    open while CLK is low and reset with the registers, and a sg13g2_nand2_2. Its output rises at
    11.25 ns and clocks the capture registers directly, where the kit's gate needed an inverter at
    each, and its reset lowers EQ at once, as the register's did. OpenSTA infers the clock gating
    check on the NAND. The capture's edge sets decided and DOUT's edge sets vld, so neither reads
    LAT or RST on the settling clock any more, and the hold repair's delay cells on those paths are
    gone. The flow removes the three buffers that CTS places (flow/post_cts.tcl), so CLK's seven
    sinks hang on CLK itself, and only the input ports are buffered, so that each Q still carries
    one cell's pin as the LAT to Q deck assumes. In scratch runs the design read 0.1695 mW with the
    kit's gate for the capture and every port buffered, and 0.1561 mW with the outputs unbuffered,
    which also took the hold repair's delay cell off LAT.

89. **The Gray to binary conversion with the kit's gate.** With the tree and the output buffers
    gone, the conversion missed setup at slow by 0.010 ns in a scratch run. The capture
    registers' clock arrived 0.33 ns after CLK's fall, through the kit's gate and an inverter, and
    DOUT's 0.24 ns after CLK's rise, through its gate. Through the capture gate's NAND it arrives
    0.14 ns after CLK's fall. A sg13g2_nand2_1 there took 0.19 ns, and its slower edge into six
    pins lengthened the registers' clock to Q by 0.05 ns, which left 0.037 ns. Writing bit 0 as
    two levels of XOR changed nothing, since ABC rebuilt the chain of three, which is smaller.

90. **Figures before and after.** The flow bench (`signoff sim signoff/himara.toml flow`) on the
    design of commit c8188f9 read setup and hold slacks of 0.011 and 0.385 ns at slow and 0.704
    and 0.131 ns at fast, and report_power 0.339 mW (registers 0.183, logic 0.063, clock tree
    0.094 mW). On the design of commit 76ae7ea it read 0.156 and 0.221 ns at slow, 0.777 and
    0.063 ns at fast, 0 violations, and report_power 0.247 mW (0.188, 0.027 and 0.032 mW). The
    worst setup path is still the Gray to binary conversion. The hold slack at fast is now the
    capture gate's own gating check: the latch's output moves 0.115 ns after the CLK fall that
    opens it, less the 0.05 ns of uncertainty. At 600 MHz the setup slack at slow went from -0.405
    to -0.260 ns. `make ctrl-power` read 0.2284 mW before and 0.1556 mW after, the clock net
    22.6 uW of it. The scratch split of the final deck gave the three phase registers 46.4 uW,
    the gates 34.1, the capture and DOUT registers 25.0, the cells that drive TRK, RST, EQ and DCLK
    into their 20 fF 15.8 and the rest 11.6 uW.

91. **The outputs' delays.** Every output moves on the same clock edge as before, and the
    self-checking bench and the reset test pass unchanged. The delays are shorter: a scratch copy
    of the power deck on transistors at tt, which wrote the outputs over conversion 2, read TRK
    and RST 0.29 to 0.32 ns after CLK's rise against 0.53 to 0.54 ns before, LAT 0.24 to 0.26 ns
    against 0.47 to 0.50 ns and DCLK 0.42 to 0.49 ns against 0.53 to 0.56 ns. EQ rises 0.38 ns
    after CLK's rise against 0.54 ns, after RST and LAT as before, and falls 0.17 ns after CLK's
    fall against 0.52 ns, so it is high 1.05 ns against 1.23 ns. The slices hold their equalizer on from RST's rise until
    SHORT has closed. Taken from the gate alone EQ rose 0.37 ns after CLK at slow, before LAT's
    fall, which is why RST is in its AND. No bench of the core has run with these delays, since the
    staircase co-simulates the RTL.

92. **Left as it is.** TRK, RST and LAT could step as a two-register Johnson count, which would
    take about 14 uW more off the ungated clock. LAT would then be decoded from both registers,
    and a reset asserted in period 2 moves both at once, which can pulse LAT on the way into
    reset. The settling gate still takes 6.6 uW on the ungated clock after vld is set. The flow
    times no path to the LAT port, since LAT's generated clock starts there, so its bound of half
    a period is not checked. The path reports put it 0.41 to 0.47 ns after CLK at slow.

## The levels bench's windows

93. **A trip beyond its bisection window.** In the CI run of commit 479c5bd the levels bench at
    fast, mismatch sample 6, stopped: T15 lay beyond the window of its tap's DC value +- 20 mV.
    Each T/H of the levels deck carries one slice, so its pedestal puts the trips below their
    taps, by 3 mV at T1 and 13 mV at T15 at fast without mismatch, and that die's offset took
    T15 further. Fix: each window is centred 8 mV below its tap; in the CI run of commit dbfa604
    the same die's T15 reads 19.9 mV below its tap and every trip lies 0.6 to 19.9 mV below.

## The controller's image in a clone's path

94. **The staircase found no controller in a mixed-case clone.** In a clone under a folder that
    mktemp named /tmp/tmp.HnT6k6Y4Qs, d_cosim looked for /tmp/tmp.hnt6k6y4qs/build/rtl/
    himara_ctrl_cosim.vvp: ngspice lowers the case of sim_args. The run at slow failed on the
    log's error line, and those at tt and fast waited without end. Fix: each deck copies the
    image into its own run folder, where ngspice works, and names it there by its lower-case
    file name alone.
