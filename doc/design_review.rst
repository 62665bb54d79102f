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
     - staircase reads DOUT at DCLK's rise and counts steps down; the rtl bench checks DOUT
       stable from 1 ns before to 1 ns after DCLK's rise (logic_bench), and the flow holds every
       output within half a period of its clock edge.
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
     - staircase power_mw; flow.power_mw (report_power at the typical Liberty corner).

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
       1.1 ns. DOUT still changes at 12.5 ns. The flow then found the vote and ones count too
       slow for the 2.5 ns from that capture to DOUT at the kit's slow Liberty corner (setup
       slack -0.35 ns after floorplan repair), so DOUT now registers Q through them at 12.5 ns,
       5 ns after LAT's rise, while the SR latches hold it. The flow times LAT out through the
       LAT to Q measured on transistors (benches/lat_to_q.sp) and back into DOUT as one path.
     - staircase at every corner (codes read at the stated latency); flow_setup_slow,
       flow_hold_slow, flow_setup_fast, flow_hold_fast.
   * - R2-3
     - serious
     - A trim search that keeps the highest code still reading 15 leaves T15 0.5 to 1.5 steps low.
     - The routine returns the lowest trim code at which the DC level reads below 15
       (himara/trim.py, on the lighter chain or on the model).
     - tests/test_trim.py: the level just above and just below a transition, every target
       code, both ends; fullscale at four points a corner.

Review of the first cut on transistors
--------------------------------------

The first cut was read in its netlists and waveforms, as a whole core with the controller at tt and
as the chain at slow, and the findings below changed the plan. Where a figure is quoted it names the
bench and corner of the schematic run that produced it.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - DR-10
     - serious
     - In reset the controller held RST and TRK low, so the latch side of Cc and VH had no DC path.
       At slow no operating point was found, at tt every chain deck fell back to a transient
       operating point that left the latches wherever it stopped.
     - The controller holds RST and TRK high and LAT and EQ low while RSTN is low; every deck's
       phase sources start in that state; a log that shows the transient fallback fails the run.
       The slow chain now solves by dynamic gmin stepping.
     - staircase at every corner from RSTN low, its first conversion counted; every command bench
       (bench.run_ngspice and the pipe session reject the fallback); the controller's reset test in
       Icarus checks RST and TRK high and LAT and EQ low in reset (rtl bench: failures in
       logic_bench, unknown outputs in logic_reset).
   * - DR-11
     - serious
     - The 15 preamp inputs pulled the current-fed ladder by -15 to +7 mV at LAT, so the trim set
       the ladder 3.1 % low and 0.1875 and 0.2125 V read one code high.
     - Pair 32/0.13 um, ladder and DAC 3 x stiffer (82 ohm segments, 3 uA units), compact static
       cascodes with switches below them, VC decoupled by 2 pF. Largest tap error at LAT's rise
       0.39, 0.69 and 0.24 mV at tt, slow and fast (whole core, phase lines, 24 conversions).
     - own row exact_codes (staircase wrong_codes at every corner); staircase tap_err_mv.
   * - DR-12
     - serious
     - The latch-side reset switches (1/0.13 um PMOS) read 6.7 to 8.6 kohm, and memory_mv read
       5.5 to 6.6 mV at tt.
     - Reset switches 6/0.13 um (1.06 to 1.49 kohm), one shared VLB with 6 pF and a dummy reset
       switch. memory_mv -0.105 to +0.019 mV and reset_diff_mv 0.03 to 0.10 mV at the three
       corners (slice bench, CI run of commit 4adfe32). VLB still moves by up to 3.9 mV with
       history at slow against its 2 mV budget (scratch chain, three attempts in the design
       notes); open.
     - own row memory on slice 15 at every corner; slice bench reset_diff_mv.
   * - DR-13
     - moderate
     - The slice's systematic offset read -5.35 mV.
     - Most of it was the T/H pedestal, which the slice bench now measures apart; the rest came
       from unequal capacitance on in+ and in-, now matched by an always-off CONNECT copy and an
       equal wire load. vos_mv -0.66, -0.03 and -1.04 mV at tt, slow and fast (CI run of commit
       4adfe32).
     - own row systematic_offset on slice 15 at every corner.
   * - DR-14
     - serious
     - The slice bench drove its 14 neighbours' switches from pulse sources with tt edges.
     - The slice bench holds slice 15 alone with the T/H, DAC, ladder, VLB and drivers; the
       lighter chain's 14 stand-ins are himara_front instances with their own switch logic on the
       real RST and EQ lines.
     - slice bench; chain (himara/chain.py). The chain reads T15 0.47 mV above the whole core at
       tt against 0.3 mV (two recorded attempts); open.
   * - DR-15
     - moderate
     - EQ rose 1.25 ns after LAT while the latches still regenerated at slow.
     - EQ rises with LAT's fall (10.0 ns) and falls at 11.25 ns; each slice holds its own EQ
       until its SHORT switch has closed.
     - levels and fullscale at slow; benches/cosim_check.sp checks EQ's edges from the controller.
   * - DR-16
     - moderate
     - noise_uv left out the stored instant and the StrongARM.
     - The estimate counts the preamp at both instants and the StrongARM's input pair, referred
       through gain and attenuation, without Rs: 0.54, 0.48 and 0.65 mV at tt, slow and fast
       (an estimate from .noise), against the 0.5 mV budget of the model; open until the model
       weighs flicker noise by the storage's cancellation.
     - slice bench noise_uv; the model (not built yet).
   * - DR-17
     - serious
     - The th bench used an ideal source, plain resistors and an ideal bias, and no row ran it.
     - th holds the real DAC, ladder, VLB and drivers, with the 15 slices' front ends on VH, and
       has own rows for Ron, HD2, pedestal and settling at every corner.
     - own rows th_ron, th_hd2, th_pedestal, th_settle.
   * - DR-18
     - serious
     - The whole run cost about 1160 CPU-min.
     - Reset state first, searches in one transient through an ngspice pipe, the lighter chain,
       one conversion a step where memory does not matter, halvings set by each row's resolution,
       reltol 1e-3 only for the trim search, where a die bisected both ways agreed.
     - the README's run table from the CI run: 217.6 CPU-min in all, over the 150 planned; open.
   * - DR-19
     - minor
     - The trim routine returned a code when code 0 already read below 15.
     - Out of range at either end raises TrimRangeError.
     - tests/test_trim.py, both ends, on the chain and on the model.
   * - DR-20
     - serious
     - The revision's own targets added up to about 265 CPU-min before the planted faults.
     - A run table first; the offset samples on a slice deck without neighbours; the model fault
       to aim at model_agreement.
     - the README's run table.
   * - DR-21
     - serious
     - A ladder 4 x stiffer breaks the power limit.
     - 3 x, paid for by one 40 uA VLB in place of 15 x 10 uA: staircase power_mw 2.551 mW at tt
       (CI run of commit 4adfe32).
     - power row.
   * - DR-22
     - serious
     - A pair of 62 squares loses gain at fast and the tail's headroom at slow.
     - 32/0.13 um (about 250 squares): gain 3.22, 3.69 and 2.71 at tt, slow and fast, attenuation
       0.87 to 0.89, sat_margin_mv 18.4 at slow.
     - offset_sigma, preamp_saturation, the slice bench's gain.
   * - DR-23
     - serious
     - The ladder's time constant left out TOP's capacitance.
     - The DAC's cascodes at 2.5 uA per um, C_TOP about 0.14 pF, TOP relaxes with tau about 0.7 ns.
     - staircase tap_err_mv, exact_codes.
   * - DR-24
     - moderate
     - The 1/0.13 um input switches had 8 to 12 kohm at slow, so storage started off after a low
       sample.
     - 6/0.13 um switches, 1.0 kohm at 0.42 V at slow; EQ released 1.25 ns after RST's rise,
       about 20 time constants of in+.
     - own row memory on slice 15 at slow.
   * - DR-25
     - serious
     - With the pair and the 3 x ladder, T15 still moved by -2.3 to +1.1 mV; a capacitor at TOP
       turned the kick into a slow drift.
     - The compact cascodes and decoupled VC (DR-23) without a capacitor at TOP; 2 pF at TOP made
       T15 move by -7.2 mV (tt). A run of 30 conversions at 0.02 V then 30 at 0.38 V drifted by
       0.056 mV at T15 (tt).
     - staircase tap_err_mv and exact_codes at every corner; the recorded long run.

Review of the controller without capture registers
---------------------------------------------------

When the flow found the ones count too slow for the 2.5 ns between a capture at 10.0 ns and DOUT
(design note 60), the capture registers were removed and DOUT took Q through the vote and the ones
count at 12.5 ns. That change went to one reviewer who had no part in it, with the specification,
the plan and the controller's source, reading and calculating by hand. Its findings, and what was
done with them:

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - R3-1
     - serious
     - A comparator still deciding at 12.5 ns reaches all four DOUT registers through the ones
       count, and each may keep the old or the new value: at slice 8 (0111 to 1000) any code can
       be stored, at slices 4 and 12 up to 4 LSB off. One register bit a comparator kept such an
       error to 1 LSB.
     - The votes go through a thermometer-to-Gray encoder into a 4-bit register at 11.25 ns,
       which Gray-to-binary conversion follows into DOUT at 12.5 ns. Each vote enters one Gray
       bit, so a late comparator leaves one register bit in doubt and DOUT reads one of the two
       codes next to its decision.
     - rtl bench: the captured code at every conversion, and a late comparator at every position
       read within one code; the model's metastability term decides such a comparator at random.
   * - R3-2
     - serious
     - The controller's 0.77 mW from report_power looked too high for its registers and was not
       split; with the transistors' 2.55 mW the macro would draw 3.3 mW.
     - report_power now reads the routed netlist's own switching over the staircase (a zero-delay
       Icarus run annotating every pin) and prints registers, clock tree and logic apart:
       0.753 mW, of which registers 0.525 mW. OpenSTA adds the kit Liberty's unconditional
       clock-pin power to the state-dependent one; without that double count the registers would
       read about 0.24 mW less. The power row now counts the controller too, on transistors
       (DR-28).
     - flow.power_mw (no row); staircase.power_mw (power row).
   * - R3-3
     - moderate
     - At 150 MS/s LAT rises at 5.0 ns and DOUT is clocked at 8.33 ns; the flow timed 400 MHz
       only, while the staircase's controller has no delay, so code_150msps could print met where
       the controller fails.
     - The flow also times 600 MHz and prints its slacks: setup -0.454 ns at slow (Q into the
       capture) and +0.320 ns at fast. The controller does not close 150 MS/s at the kit's slow
       Liberty corner; the README says so beside code_150msps, a stretch row.
     - flow bench (the 600 MHz slacks, printed without a row).
   * - R3-4
     - moderate
     - Q, launched by LAT and captured later, was not constrained as that path: hold checked at the
       wrong edge could add delay cells on Q; the input delay left out LAT's register and drivers.
     - Q is constrained from the edge that launches LAT to the capture at 11.25 ns, its hold
       checked at the falling edge before LAT; the input delay is LAT's clock-to-output, the phase
       drivers and LAT to Q measured on the extracted slice at slow and fast
       (benches/lat_to_q.toml), with Q's edges from that run.
     - flow_setup_slow, flow_hold_slow, flow_setup_fast, flow_hold_fast.
   * - R3-5
     - moderate
     - A PMOS-input StrongARM resets its outputs low, which would set both SR latch outputs high
       through LAT low.
     - None needed: the StrongARM is NMOS-input, its outputs precharge high, which the NAND SR
       latch ignores.
     - staircase and levels at every corner (Q read through LAT low).
   * - R3-6
     - minor
     - Q now drives the vote gates and a wire to the controller, not one flop.
     - 10 fF of wire on each Q in the core and in every deck that holds a latch; the flow takes
       Q's edges from the transistor run.
     - staircase; flow.
   * - R3-7
     - minor
     - Q may glitch at the next LAT when the decision reverses at a small input.
     - None needed for timing: the capture at 11.25 ns lies 6.25 ns before the next LAT.
     - rtl bench (capture timing).
   * - R3-8
     - minor
     - The SR latches have no reset.
     - None in the logic: the first capture follows the first LAT after reset, and DCLK rises only
       after it.
     - rtl reset test: no unknown output at any clock edge during and after reset.
   * - R3-9
     - minor
     - The plan still describes a capture at 10.0 ns.
     - The README, the datasheet and design note 60 describe the Gray capture at 11.25 ns.
     - this table.

Review of the drawn slice
-------------------------

The extracted slice was simulated in the benches that hold slices before the layout was taken as
done; the findings below came from those runs.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - L-1
     - serious
     - The slice bench read a systematic offset of +4.39 mV on the extracted slice against
       -0.54 mV on the schematic (own row systematic_offset, +-2 mV): the StrongARM pair's drain
       diffusions and wiring were unequal.
     - A two-dimensional common-centroid pair in which both drains are outer rows, X1 and X2 wired
       as mirror images, RST into the VLB dummy from both ends, EQL balanced across the outputs
       (design notes 62 to 66).
     - own row systematic_offset and memory on the extracted slice at every corner; offset_sigma.
   * - L-2
     - moderate
     - reset_diff_mv reads 0.12, 0.24 and 0.08 mV at tt, slow and fast on the extracted slice
       (CI run of commit 3796342) against its 0.1 mV budget.
     - None yet: RST's track couples into the front logic's delayed phases (design note 67); the
       memory row it serves reads within 0.03 mV.
     - slice bench reset_diff_mv (no row); own row memory.
   * - L-3
     - moderate
     - Magic's extraction splits every finger into a device: the core simulated a third slower,
       and the headroom bench's device probes named nothing.
     - The project's extraction is signoff's own with parallel fingers merged
       (layout/merge_fingers.py); the headroom bench finds the preamp's devices by connection.
     - tests/test_merge_fingers.py, tests/test_headroom.py; preamp_saturation on the extracted
       slice.

Third review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - DR-26
     - serious
     - The bias chain held a state with no current: 0.8 ms at tt, 18 ms at slow to start.
     - Bias taken from a small IREF diode through copies cascoded on IREF; the array's diode at
       20 uA (design notes 79, 81, 82).
     - startup at every corner.
   * - DR-27
     - serious
     - Trim steps over 1 % on 5 of 6 mismatch dies.
     - One 5/14 um device a unit at 2 uA, 87 fixed units: step 0.976 % (design note 80).
     - trim_step, trim_span_down, trim_span_up over 6 dies at every corner.
   * - DR-28
     - serious
     - The macro with its controller drew over 2.6 mW at tt.
     - Controller on gated clocks, no clock tree; ladder at 2 uA a unit (design notes 74 to 78,
       83, 86 to 92).
     - power (staircase.power_mw, the core and the routed controller on transistors); own row
       controller_power.
