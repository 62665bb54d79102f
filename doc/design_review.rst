Himara design review
====================

The plan was read against the specification before design, by hand calculation and with no
simulation; a second reading of the plan followed.
Each finding below keeps its failing case, its severity, the fix taken (or the reason for none) and
the test or run that covers it. "Covered" names a bench of signoff/himara.toml; where the cover is
not built yet the row says so, and the part stands in signoff/pending.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - DR-1
     - serious
     - A small preamplifier (4/0.26 um at 30 uA, gain about 2.6) refers an 8 mV latch offset to
       3.5 to 4.5 mV at the input: offset sigma and DNL fail.
     - Preamp pair 32/0.26 um at 40 uA a side (gm/Id 16.5 at tt, 18.4 at slow, from a .op sweep of
       the device; the plan's 16/0.26 gave 12.9), rppd loads of 4.75 kohm: gain 2.8 to 3.0 at tt
       (slice bench). Latch input pair 6/0.42 um; cross-coupled pairs 3/0.35 and 6/0.35 um; the
       latch side of Cc reset to VLB (about 0.25 V above VT) rather than VDDD, where the pair's
       current-factor mismatch gave the latch alone about 20 mV sigma. Slice: 2.42 mV sigma over
       6 samples at tt (`signoff sim ... slice --corner tt --samples 6`, schematic).
     - slice bench: vos_mv over 30 fixed-seed samples (offset_sigma), and the gain it measures;
       levels: dnl at every corner.
   * - DR-2
     - serious
     - Slow, 1.08 V, -20 C, slice 15 at 0.375 to 0.42 V: the pair's VSG leaves the tail no
       headroom, and the stored offset no longer cancels.
     - Pair in its own n-well tied to its common source (no body effect), moderate inversion:
       VSG 0.52 V at slow and -20 C for 40 uA (.op sweep); tail 80/0.5 um, W/L 160.
     - headroom bench at slow over VIN = 0 to 0.42 V in storage and amplification
       (preamp_saturation).
   * - DR-3
     - serious
     - Slow, VIN near 0.4 V: the TG's NMOS barely conducts; Ron change over the window gives HD2
       near -30 dBc and the CONNECT kick has too little time to settle.
     - Long-channel NMOS with the PMOS beside it, half-size dummies, C_H about 0.7 pF; CONNECT
       closes right after the release (about 2.6 ns), while VH still tracks.
     - th bench (ron_max_ohm, hd2_dbc, pedestal_mv) at every corner; staircase at slow; the model's
       SNDR (not built yet).
   * - DR-4
     - serious
     - The previous decision (+-0.5 V at the preamp outputs) is only partly erased within 2.5 ns
       of storage: a signed memory of 10 to 14 mV at the input.
     - EQ switch across the preamp outputs from capture until SHORT has closed in the next
       conversion, generated inside each slice from EQ and its own copy of RST. Not enough yet:
       the slice bench reads memory_mv 5.5 to 6.4 mV at tt (6 samples) and 11.1 mV at slow
       (one run without mismatch), from the taps' and VH's recovery and the preamp's 0.8 ns
       output time constant; open.
     - slice bench: memory_mv (trip point after a previous decision of each sign); staircase:
       the jump conversions (a stale or remembered decision more than one code off counts in
       code_faults).
   * - DR-5
     - serious
     - With code 16 as the middle the span up is 14.69 %; an uncascoded mirror compresses it;
       a one-sided trim residual pushes full scale over budget.
     - Every branch from one unit: fixed 86u + 1, 2, 4, 8, 16u, cascoded; middle =
       (FS(0) + FS(31))/2; the tester's level half a step below 375 mV.
     - trim bench at every corner (span_down_pct, span_up_pct, step_max_pct); fullscale at four
       supply and temperature points a corner; the trim routine's unit tests.
   * - DR-6
     - serious
     - DOUT and DCLK change together: a code read on DCLK can be half old, half new.
     - DOUT registered at 12.5 ns, DCLK rising at 15.0 ns (2.5 ns setup, 7.5 ns hold).
     - staircase reads DOUT at DCLK's rise and counts steps down; the controller's own bench
       (DOUT stable around DCLK) is not built yet.
   * - DR-7
     - serious
     - The rows imply more simulation than CI's time allows.
     - Trim search and top-transition bisection on the chain (phase pulses in place of the
       controller, two conversions a simulation); levels bisects all 15 slices at once. Not met:
       as built a staircase run takes about 20 CPU-minutes, a levels run about 20, a fullscale
       run about 10 and a slice run about 2 (runs of `signoff sim` at tt, schematic); the whole
       configuration is several CPU-hours, against 170 CPU-minutes. Open: the chain of the plan
       (slice 15 complete, the other 14 front ends as VH's load), one trim search shared by a
       die's runs, bisection inside one transient, and a shorter staircase.
     - CI log: each bench's run count and CPU time, in the README's results table.
   * - DR-8
     - minor
     - The tap kick was budgeted where it is common mode; the decision uses the tap from 5.0 to
       7.5 ns.
     - Budget restated: tap within 0.5 mV of its DC value from 5.0 to 7.5 ns. Missed: the first
       staircase at tt printed tap_err_mv 54.7, from the preamp pairs' input charge (see the
       design notes, "Ladder and slices together"); fixes tried in scratch decks did not close
       it; open.
     - staircase prints tap_err_mv.
   * - DR-9
     - minor
     - power_mw misses the controller and the DAC's dump current.
     - power_mw is every transistor of the core over the staircase, the dump included; the
       controller's power from the flow's report is to be reported beside it.
     - staircase power_mw; the flow (not built yet).

Second reading of the plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - R2-1
     - serious
     - A rising staircase cannot see a capture that takes the previous conversion's comparator
       outputs: the codes come one conversion late, all appear, none steps down.
     - The staircase reads each code at the stated latency (the DCLK rise 15.0 ns after its own
       conversion's start) and ends with eight conversions that jump between low, middle and
       high levels; any of them more than one code from its own level counts in code_faults.
     - staircase (code_faults) at every corner.
   * - R2-2
     - serious
     - The loop from LAT through the latches to the capture at 8.75 ns is never timed with the
       routed controller's delays.
     - The capture moved to 10.0 ns (rising edge, as LAT falls; the SR latches hold Q until the
       next LAT), so the loop has 2.5 ns: LAT to Q measured 0.89 to 1.01 ns at slow with 2 mV
       (scratch transient of himara_latch at 0.80 V common mode), where 8.75 ns left about
       1.1 ns. DOUT still changes at 12.5 ns. The flow is still to time LAT out to the capture
       as one path with that delay.
     - staircase at every corner (codes read at the stated latency); the flow (pending).
   * - R2-3
     - serious
     - A trim search that keeps the highest code still reading 15 leaves T15 0.5 to 1.5 steps low.
     - The routine returns the lowest trim code at which the DC level reads below 15
       (measure.trim_search).
     - tests/test_measure.py: the level just above and just below a transition, every target
       code, both ends; fullscale at four points a corner.
