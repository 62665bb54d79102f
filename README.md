# Himara

Himara is a 4-bit, 100 MS/s flash ADC hard macro on IHP SG13G2. It digitizes the held output of a
pulsed ultra-wideband energy detector (a squarer and an integrator, as in "An energy detection
receiver for non-coherent IR-UWB", Journal of Semiconductors, 2011) one conversion every 10 ns,
over a 0.4 V single-ended window from 1.08 to 1.32 V and -20 to 85 C. Its comparators are
output-offset-stored preamplifiers ahead of StrongARM latches (F. S. Lee, doctoral thesis, MIT,
2007, section 4.2.4 and Figure 4-16); a CMOS track-and-hold, an rppd ladder fed by a 5-bit PMOS
trim DAC and a SystemVerilog controller complete it.

```
 VIN -[Rs]-> himara_th (TG + dummies + C_H) --VH--+---------+--- ... ---+
                                                  |         |           |
 IREF <- himara_trimdac ---- TOP -> himara_ladder | T1      | T2        | T15  (k x 25 mV)
 TRIM[4:0]     | VBP (tail bias) ------------> slice 1   slice 2  ...  slice 15
               +-> himara_vlb -- VLB --------->   | Q1      | Q2        | Q15
 CLK -> himara_phases (clock buffer, drivers) <-> himara_ctrl (SystemVerilog)
          TRK/TRKB RST LAT EQ -> T/H, slices        majority of 3, Gray capture -> DOUT[3:0], DCLK

 slice k = himara_front (switch logic, SHORT / CONNECT, PMOS preamp with rppd loads and EQ switch)
           -> 2 x Cc -> reset switches to VLB -> StrongARM -> SR latch -> Qk
```

One conversion is four periods of the 400 MHz clock: TRK 0 to 5.0 ns (the fall samples), RST 0 to
2.5 ns (offset storage), release 2.5 to 5.0 ns (inside each slice: reset switches open, then SHORT,
then CONNECT), LAT 7.5 to 10 ns, EQ from LAT's fall at 10.0 ns to 11.25 ns, held by each slice
until its SHORT switch has closed, DOUT at 12.5 ns and DCLK rising at 15.0 ns. The SR latches hold
Q from their decision until the next LAT. The controller takes a majority of 3 on Q, registers the
votes as a 4-bit Gray code at 11.25 ns and converts that code to binary into DOUT at 12.5 ns. Each
vote enters one Gray bit, so a comparator still deciding at 11.25 ns leaves one register bit in
doubt, and DOUT reads one of the two adjacent codes that its decision would give. Latency from the
sampling instant to DOUT is 7.5 ns. While RSTN is low the controller holds RST and TRK high and LAT
and EQ low, so the comparators idle in offset storage with VH tracking, and every node has a DC
path.

## Results

Every figure below comes from one `bash .ci/run` in a clean clone of commit dbfa604 on 2026-12-21
(8 cores), unless the row names another run. A second clean-clone run, of commit 6648511, which
adds the own row controller_power, read the same figures and ended SIGNOFF PASS on both
configurations in 19.2 minutes and 123.7 CPU-minutes. A third, of commit 1f38f61 in a clone under
a mixed-case mktemp folder (design note 94), read the same figures again and ended SIGNOFF PASS on
both configurations in 21.6 minutes and 133.5 CPU-minutes, beside the end of a stopped run; the
commits after it change documents only. Each row names its netlist. Extracted means the drawn comparator slice
(layout/himara_slice.tcl), extracted with its wiring capacitance and its fingers merged, at all 15
positions of the core, of the levels deck, of the slice bench and as slice 15 of the lighter chain,
with every other block as its schematic; the lighter chain's 14 stand-ins and the th bench's front
ends are the himara_front schematic. signoff prints such mixed runs as "on the schematic"; the run
folders' netlists hold the extracted slice. Model means the Python model with the parameters that
the same levels run measured. Rows marked open stand in signoff/pending with their reasons, and
doc/design_notes.md says what was tried.

| row (limit) | figure | corner | result | netlist | state |
|---|---|---|---|---|---|
| function_tt, function (0 codes) | staircase.code_faults | tt, slow, fast | 0, 0, 0 | extracted | met |
| exact_codes, own (0 codes) | staircase.wrong_codes | tt, slow, fast | 0, 0, 0 | extracted | met |
| power (<= 2.6 mW) | staircase.power_mw | tt | 2.533 mW: core 2.377 mW, controller 0.157 mW | extracted, routed on transistors | met |
| controller_power, own (<= 0.4 mW) | staircase.controller_power_mw | tt | 0.157 mW (0.431 mW on the design of commit 45ee485) | routed on transistors | met |
| code_150msps (stretch, 0 codes) | staircase.wrong_codes | slow, 600 MHz | 5 | extracted | stretch, missed |
| offset_sigma (<= 3 mV) | slice.vos_mv, sigma of 30 samples | tt | 1.88 mV | extracted | met |
| systematic_offset, own (+-2 mV) | slice.vos_mv | tt, slow, fast | -0.98, -0.51, -1.09 mV | extracted | met |
| memory, own (+-1 mV) | slice.memory_mv | tt, slow, fast | -0.013, +0.301, -0.011 mV | extracted | met |
| preamp_saturation (>= 0 mV) | headroom.sat_margin_mv | slow | 24.8 mV | extracted | met |
| dnl (<= 0.5 LSB, 6 samples) | levels.dnl_lsb | tt, slow, fast | worst 0.267 (fast, sample 1); 0.029 to 0.057 without mismatch | extracted | met |
| inl (<= 0.5 LSB, 6 samples) | levels.inl_lsb | tt, slow, fast | worst 0.357 (fast, sample 6); 0.078 to 0.108 without mismatch | extracted | met |
| full_scale (+-0.5 LSB, 12 points) | fullscale.fs_error_lsb | tt, slow, fast at 1.08 and 1.32 V, -20 and 85 C | -0.075 to +0.125 LSB | extracted | met |
| trim_span_down, trim_span_up (>= 15 %, 6 samples) | trim.span_down_pct, span_up_pct | tt, slow, fast | 15.089 to 15.127 % | schematic | met |
| trim_step (<= 1 %, 6 samples) | trim.step_max_pct | tt, slow, fast | worst 0.9868 % (slow, sample 2); 0.9775 to 0.9868 % | schematic | met |
| startup (<= 10 us) | startup.settle_us | tt, slow, fast | 5.53, 5.38, 5.75 us | schematic | met |
| sndr (>= 23.5 dB, 6 samples), sndr_stretch (>= 24.5 dB) | levels.model_sndr_db | tt, slow, fast | least 24.91 dB (slow, sample 2) of 18 dies; 25.14, 25.13, 25.50 dB without mismatch | model | met |
| model_agreement (<= 0.2 LSB) | levels.model_tl_rms_lsb | tt, slow, fast | 0.082, 0.061, 0.080 LSB | model against extracted | met |
| th_ron, own (<= 170 ohm) | th.ron_max_ohm | tt, slow, fast | 40.7, 83.0, 32.0 ohm | schematic | met |
| th_hd2, own (<= -40 dBc) | th.hd2_dbc | tt, slow, fast | -52.6, -43.9, -62.1 dBc | schematic | met |
| th_pedestal, own (<= 6 mV) | th.pedestal_mv | tt, slow, fast | 5.35, 5.15, 5.02 mV | schematic | met |
| th_settle, own (<= 0.5 mV) | th.settle_mv | tt, slow, fast | 0.28, 0.31, 0.28 mV | schematic | met |
| logic_bench (0 checks) | rtl.failures | - | 0 | logic | met |
| logic_reset (0 bits) | rtl.unknown_outputs | - | 0 | logic | met |
| flow_setup_slow, flow_hold_slow (>= 0 ns) | flow.setup_slack_slow_ns, hold_slack_slow_ns | kit's slow Liberty | 0.156, 0.221 ns | routed | met |
| flow_setup_fast, flow_hold_fast (>= 0 ns) | flow.setup_slack_fast_ns, hold_slack_fast_ns | kit's fast Liberty | 0.777, 0.063 ns | routed | met |
| flow_derate (>= 5 %), flow_violations (0) | flow.derate_pct, flow.violations | - | 5 %, 0 | routed | met |

The drawn slice has its own configuration, signoff/slice.toml, which ended SIGNOFF PASS in the same
run: zero DRC errors in the kit's KLayout deck, an LVS match, and the project's own row latch_gain
(the gain from VH - TAP to LP - LN at LAT's rise, at least 2.0) at tt, slow and fast. The slice is
78.4 by 20.0 um (himara_slice.area_um2 = 1568), so 15 slices stack at the ladder's 20 um segment
pitch; doc/himara_slice.png shows it.

The power row counts every transistor of the macro. The staircase bench at tt simulates the analog
core with the controller in Icarus, then puts the routed controller (build/flow, from `make`) on the
kit's transistor cells with each net's capacitance from its SPEF and plays back the comparator
outputs that the core's run produced; the sum is staircase.power_mw. The controller's 0.157 mW
includes 0.023 mW for its load on the core's clock buffer. The core alone drew 2.002 mW at slow and
2.785 mW at fast in the same run. Before the controller's clocks were gated and the ladder went to
2 uA a unit, the same bench read 2.937 mW at tt on the design of commit 45ee485 (core 2.506 mW,
controller 0.431 mW), beside the CI run.

The routed controller's worst setup path at slow is the Gray to binary conversion in its half
period from 11.25 to 12.5 ns. The flow bench also timed 600 MHz and printed setup slacks of
-0.260 ns at slow and +0.360 ns at fast, so the controller does not close 150 MS/s at the kit's
slow Liberty corner; code_150msps, a stretch row, is simulated with the controller in Icarus,
without delays. The flow bench's report_power at the typical Liberty corner reads 0.247 mW
(registers 0.188, logic 0.027, clock 0.032 mW); OpenSTA adds the kit Liberty's unconditional
clock-pin power of each register to its state-dependent one, so it reads above the transistor run.

Figures without a row, from the CI run and on the extracted slices: the trim routine chose code 16
at tt, 8 at slow and 26 at fast without mismatch; staircase.tap_err_mv (the largest deviation of any
tap from its DC value at LAT's rise) read 1.15, 1.94 and 0.76 mV at tt, slow and fast, within the
plan's 2 mV, and 7.96 mV at slow and 600 MHz; the slice bench read gain 3.00, 3.49 and 2.49,
attenuation 0.85, 0.86 and 0.84, reset_diff_mv 0.12, 0.24 and 0.07 mV (over its 0.1 mV budget at tt
and slow, design note 67), and noise_uv 534, 469 and 646 uV (an estimate from .noise, covering the
preamp at both instants and the StrongARM) at tt, slow and fast. The memory row's +0.30 mV at slow
follows the ladder at 2 uA a unit, whose T15 relaxes more slowly after each decision.

The levels bench bisects each slice on its own T/H, so its T/Hs carry one slice each. Against the
whole core at trim code 16 its T1, T8 and T15 sat 3.4 to 6.3 mV lower at every corner, while the
spans T15 - T1 agreed within 1 mV (scratch runs on commit c094397's design, design note 30): its
DNL and INL stand for the converter, its absolute levels do not. Its windows are centred 8 mV below
each tap, where that T/H's pedestal puts the trips (0.6 to 19.9 mV below their taps in this run).

### Run cost

The table gives each bench's runs in that CI run and their time, taken from each run folder's
first and last file times (one ngspice thread a run, eight runs at a time on 8 cores). The whole
`bash .ci/run` took 19.1 minutes of wall time; whole run: 123.3 CPU-min (user and system time of
the whole run, from `/usr/bin/time`), within the 180 allowed; on a 2-core machine it would take about
62 minutes of CI's 120. An earlier run of the same benches on this machine (commit 479c5bd) took
143.3 CPU-minutes.

| bench | runs | CPU-min a run | CPU-min |
|---|---|---|---|
| staircase | 4 (tt, slow, fast, slow at 600 MHz) | 11.95 | 47.8 |
| levels | 21 (6 samples and one nominal run at each corner) | 1.51 | 31.7 |
| slice | 33 (30 samples at tt, one nominal run at each corner) | 0.64 | 21.0 |
| fullscale | 12 (4 points at each corner) | 0.67 | 8.0 |
| th | 3 | 1.31 | 3.9 |
| trim | 18 (6 samples at each corner) | 0.12 | 2.2 |
| flow | 1 | 0.75 | 0.8 |
| startup | 3 | 0.21 | 0.6 |
| headroom | 1 | 0.19 | 0.2 |
| rtl | 1 | 0.00 | 0.0 |
| planted faults | levels 3 (ladder segment), trim 18 (MSB mirror), rtl 1 (vote), each in a patched and rebuilt copy | | 2.6 (156 s of wall time) |
| signoff/slice.toml | DRC, LVS, extraction, the slice_gain deck at three corners, the layout fault | | about 1 |

The staircase's tt run includes the routed controller's transistor run (about 4 CPU-minutes). The
rest is building (xschem, Magic, Icarus, the controller's flow), the unit tests and signoff's own
checks.

### Crossings

`make crossings` ran trim, startup, th, headroom and slice once at three extra corners, outside CI,
on the design of commit dbfa604; headroom and slice held the extracted slice, and trim, startup and
th hold no drawn block and ran on the schematic. The levels bench last ran at the two fast
crossings on the design of commit 1a0c532, before the trim DAC and ladder were rebuilt, and read
dnl_lsb 0.032 and 0.025, inl_lsb 0.061 and 0.075. The slow and cold crossing is the slow corner
itself.

| crossing | what it read |
|---|---|
| ff, 1.08 V, 85 C, bcs passives | every trim, startup (6.04 us), th, memory and offset row met; headroom sat_margin_mv -108 mV |
| ss, 1.08 V, -20 C, bcs passives | every row met; startup 5.27 us, sat_margin_mv 64.6 mV |
| ff, 1.32 V, 85 C, wcs passives | every trim, startup (5.90 us), th, memory and offset row met; sat_margin_mv -161 mV, and -7.6 mV in storage; full scale at the middle code 442 mV, 10 % above the ideal 0.4 V, so the trim range covers it with 5 % to spare |

At the two fast crossings a pair device of the low slices leaves saturation when VIN is near 0 V.
On the design of commit 1a0c532 the converter still worked there: the transition levels kept their
DNL and INL, and the offset and memory of slice 15 were met. The specification asks for saturation
at 1.08 V, slow, -20 C, so no row stands for these two cases; they are listed here.

## Building and testing

The project needs the machine's EDA tools: ngspice 45 with XSPICE and d_cosim, xschem, Magic,
Icarus Verilog 13, Python 3 with NumPy and pytest (matplotlib for the datasheet's plots, which CI
does not draw), the IHP SG13G2 kit under PDK_ROOT, OpenROAD, Yosys and
the OpenROAD flow scripts under FLOW_HOME (platform ihp-sg13g2), and `signoff`, the
sign-off command. `signoff` judges every figure against the specification's locked limits; the
last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off (SIGNOFF OPEN means
that everything that failed stands in signoff/pending, with its reason).

    make             # netlists from xschem, the controller's co-simulation image, the drawn
                     # slice (layout/himara_slice.tcl in Magic) and its extraction, and the
                     # routed controller with its typical-corner SPEF (build/flow/)
    make check       # the unit tests of the measurement code (pytest), then `signoff run` on
                     # each configuration in signoff/
    make staircase   # the whole converter at the typical corner: trim, then 40 conversions
    make crossings   # each block's shortest bench at the crossings of the ranges (outside CI)
    make rtl-bench   # the controller's self-checking bench and reset test in Icarus
    make flow        # the controller through the kit's OpenROAD flow, timed at slow and fast
    make lat-to-q    # LAT to Q on transistors at slow and fast, the figures of the flow's SDC
    make ctrl-power  # the routed controller's power on transistors at tt over the staircase's
                     # conversions, its comparators ideal

`bash .ci/run` checks for the tools, installs the Python packages it imports, runs `make` and
`make check`, and prints signoff/pending and its own wall time.

## Layout of the repository

| path | what |
|---|---|
| layout/ | himara_slice.tcl, the Magic script that draws the comparator slice, and merge_fingers.py, which merges each device's fingers in its extraction |
| xschem/ | the leaf cells: himara_th, himara_ladder, himara_trimdac, himara_vlb, himara_preamp, himara_front, himara_latch, himara_slice, himara_phases |
| spice/himara_core.spice | the hand-written top level of the analog core |
| rtl/ | himara_ctrl.sv, the controller, himara_clock_gate.sv and himara_capture_gate.sv, its clock gates, and its co-simulation wrapper |
| tb/ | the controller's self-checking bench around a model of the converter, and its reset test |
| flow/ | the controller's flow: ORFS design configuration, SDC, hooks, run.sh and the timing script |
| benches/ | ngspice decks (trim, startup, th, slice, headroom), command benches (staircase, fullscale, levels, ctrl_power), crossings.toml, the extra corners of `make crossings`, and ctrl_power.toml, the configuration of `make ctrl-power` |
| himara/ | measurement code: code counting, edge sampling, bisection, DNL/INL, the tester's trim routine, the lighter chain, the levels deck, the block simulations that give the model its parameters, an ngspice session driven through a pipe, the routed controller's power on transistors |
| model/ | the Python model of errors and noise: transition levels from the ladder, the comparators' offsets and the T/H's transfer, and the SNDR of a 49 MHz sine with tracking, kT/C, comparator noise, memory and metastability |
| tests/ | unit tests of that code and of the model; tests/cases/ holds the inputs they read and the planted faults |
| signoff/ | himara.toml (cells, benches, faults), the locked himara.limits.toml, slice.toml (the drawn slice's DRC, LVS and own row) and pending |
| doc/ | datasheet.md, design_review.rst (the review findings and their cover), design_notes.md (each design failure, its cause and fix), the plots and the scripts that write them |
