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
          TRK/TRKB RST LAT EQ -> T/H, slices        majority of 3, ones count -> DOUT[3:0], DCLK

 slice k = himara_front (switch logic, SHORT / CONNECT, PMOS preamp with rppd loads and EQ switch)
           -> 2 x Cc -> reset switches to VLB -> StrongARM -> SR latch -> Qk
```

One conversion is four periods of the 400 MHz clock: TRK 0 to 5.0 ns (the fall samples), RST 0 to
2.5 ns (offset storage), release 2.5 to 5.0 ns (inside each slice: reset switches open, then SHORT,
then CONNECT), LAT 7.5 to 10 ns, EQ from LAT's fall at 10.0 ns to 11.25 ns, held by each slice
until its SHORT switch has closed, DOUT at 12.5 ns and DCLK rising at 15.0 ns. DOUT registers Q
through the majority vote and the ones count, and the SR latches hold Q from their decision until
the next LAT. Latency from the sampling instant to DOUT is 7.5 ns. While RSTN is low the
controller holds RST and TRK high and LAT and EQ low, so the comparators idle in offset storage
with VH tracking, and every node has a DC path.

## Results

Every figure below is from the schematic (xschem netlists of the leaf cells with estimated wire
loads; no layout is drawn yet), from one `bash .ci/run` in a clean clone of commit 4adfe32 on
2026-12-21 (8 cores, ended SIGNOFF OPEN), unless the row names another run. The commits after it
change documents, comments and signoff/pending only. Rows marked open stand in signoff/pending with their reasons, and
doc/design_notes.md says what was tried.

| row (limit) | figure | corner | result | state |
|---|---|---|---|---|
| function_tt, function (0 codes) | staircase.code_faults | tt, slow, fast | 0, 0, 0 | met |
| exact_codes, own (0 codes) | staircase.wrong_codes | tt, slow, fast | 0, 0, 0 | met |
| power (<= 2.6 mW) | staircase.power_mw | tt | 2.551 mW | met |
| code_150msps (stretch, 0 codes) | staircase.wrong_codes | slow, 600 MHz | 3 | stretch, missed |
| offset_sigma (<= 3 mV) | slice.vos_mv, sigma of 30 samples | tt | 1.93 mV | met |
| systematic_offset, own (+-2 mV) | slice.vos_mv | tt, slow, fast | -0.66, -0.03, -1.04 mV | met |
| memory, own (+-1 mV) | slice.memory_mv | tt, slow, fast | -0.105, -0.026, +0.019 mV | met |
| preamp_saturation (>= 0 mV) | headroom.sat_margin_mv | slow | 18.3 mV | met |
| dnl (<= 0.5 LSB, 6 samples) | levels.dnl_lsb | tt, slow, fast | worst 0.416 (fast, sample 6); 0.03 to 0.07 without mismatch | met |
| inl (<= 0.5 LSB, 6 samples) | levels.inl_lsb | tt, slow, fast | worst 0.373 (fast, sample 2); 0.07 to 0.14 without mismatch | met |
| full_scale (+-0.5 LSB, 12 points) | fullscale.fs_error_lsb | tt, slow, fast at 1.08 and 1.32 V, -20 and 85 C | -0.075 to +0.125 LSB | met |
| trim_span_down, trim_span_up (>= 15 %) | trim.span_down_pct, span_up_pct | tt, slow, fast | 15.253 to 15.266 % | met |
| trim_step (<= 1 %) | trim.step_max_pct | tt, slow, fast | 0.9846 to 0.9850 % | met |
| th_ron, own (<= 170 ohm) | th.ron_max_ohm | tt, slow, fast | 40.7, 83.0, 32.0 ohm | met |
| th_hd2, own (<= -40 dBc) | th.hd2_dbc | tt, slow, fast | -53.5, -43.9, -68.3 dBc | met |
| th_pedestal, own (<= 6 mV) | th.pedestal_mv | tt, slow, fast | 5.13, 4.85, 4.78 mV | met |
| th_settle, own (<= 0.5 mV) | th.settle_mv | tt, slow, fast | 0.20, 0.36, 0.18 mV | met |
| model_agreement (<= 0.2 LSB) | levels.model_tl_rms_lsb | tt, slow, fast | 0.063, 0.045, 0.091 LSB (one `signoff sim signoff/himara.toml levels` run a corner without mismatch, outside CI) | met |
| sndr (>= 23.5 dB, 6 samples), sndr_stretch (>= 24.5 dB) | levels.model_sndr_db | tt, slow, fast | 25.53, 25.15, 25.33 dB without mismatch, 25.15 and 24.73 dB on fast samples 1 and 2 (one `signoff sim ... --samples 2` run); the other samples not run | met where run |
| logic_bench, logic_reset, flow_* | rtl, flow | - | not built | open |

The rows marked logic runs come from `signoff sim signoff/himara.toml rtl --corner tt --samples 0`
and the same for flow, on the design of this README's commit, not from the CI run. The flow bench
also printed the controller's power, flow.power_mw = 0.770 mW, from report_power at the typical
Liberty corner (1.2 V, 25 C) at 400 MHz with the staircase's activity on the controller's ports
(the self-checking bench's first 40 conversions) and OpenSTA's propagation inside. Most of it is
the clock: 0.368 mW in the 15 registers and 0.127 mW in the clock tree.

Figures without a row, from the CI run: the trim routine chose code 17 at tt, 8 at slow and 26 at
fast without mismatch; staircase.tap_err_mv (the largest deviation of any tap from its DC value at
LAT's rise) read 0.37, 0.57 and 0.27 mV at tt, slow and fast; the slice bench read gain 3.22, 3.68
and 2.71, attenuation 0.88, 0.89 and 0.87, reset_diff_mv 0.04, 0.10 and 0.03 mV, and noise_uv 545,
478 and 651 uV (an estimate from .noise, covering the preamp at both instants and the StrongARM)
at tt, slow and fast.

The levels bench bisects each slice on its own T/H, so its T/Hs carry one slice each. Against the
whole core at trim code 16 its T1, T8 and T15 sit 3.4 to 6.3 mV lower at every corner, while the
spans T15 - T1 agree within 1 mV (scratch runs on commit c094397's design, design note 30): its DNL
and INL stand for the converter, its absolute levels do not.

### Run cost

The table gives each bench's runs in that CI run and their CPU time, taken from each run folder's
first and last file times (one ngspice thread a run, eight runs at a time on 8 cores). The whole
`bash .ci/run` took 28.4 minutes of wall time and 217.6 CPU-minutes (`time`). That is over the
150 CPU-minutes planned for the schematic and the 200 allowed for the whole run, and on a 2-core
machine it would take about 110 minutes of CI's 120; it stands in signoff/pending as run_cost.

| bench | runs | CPU-min a run | CPU-min |
|---|---|---|---|
| staircase | 4 (tt, slow, fast, slow at 600 MHz) | 15.6 | 62.3 |
| levels | 21 (6 samples and one nominal run at each corner) | 3.8 | 80.2 |
| slice | 33 (30 samples at tt, one nominal run at each corner) | 1.5 | 50.0 |
| fullscale | 12 (4 points at each corner) | 1.9 | 22.3 |
| th | 3 | 2.1 | 6.3 |
| trim | 3 | 0.07 | 0.2 |
| headroom | 1 | 0.16 | 0.2 |

The two logic benches were not in that CI run. Timed with `time` on their `signoff sim` runs, rtl
takes 0.04 CPU-minutes a run and flow 2.3 (one OpenROAD thread), each run once.

### Crossings

`make crossings` ran trim, th, headroom and slice once at three extra corners, outside CI, on the
design of commit c7d0d7a (the T/H's NMOS dummy was still 0.67 x, see design note 28). The slow and
cold crossing is the slow corner itself.

| crossing | what ran | what it read |
|---|---|---|
| ff, 1.08 V, 85 C, bcs passives | trim, th, headroom, slice | every trim, th, memory and offset row met; headroom sat_margin_mv -131 mV (a pair device at VIN = 0) |
| ss, 1.08 V, -20 C, bcs passives | trim, th, headroom, slice | every row met; sat_margin_mv 57.7 mV |
| ff, 1.32 V, 85 C, wcs passives | trim, th, headroom, slice | every trim, th, memory and offset row met; sat_margin_mv -190 mV, and -27 mV in storage |

The specification asks for saturation at slow, 1.08 V, -20 C, where it holds; the two fast
crossings stay listed in signoff/pending until the preamp is mended for them.

## Building and testing

The project needs the machine's EDA tools: ngspice 45 with XSPICE and d_cosim, xschem, Icarus
Verilog 13, Python 3 with NumPy and pytest, the IHP SG13G2 kit under PDK_ROOT, OpenROAD, Yosys and
the OpenROAD flow scripts under FLOW_HOME (platform ihp-sg13g2), and `signoff`, the
sign-off command. `signoff` judges every figure against the specification's locked limits; the
last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off (SIGNOFF OPEN means
that everything that failed stands in signoff/pending, with its reason).

    make             # netlists from xschem and the controller's co-simulation image
    make check       # the unit tests of the measurement code (pytest), then `signoff run` on
                     # each configuration in signoff/
    make staircase   # the whole converter at the typical corner: trim, then 40 conversions
    make crossings   # each block's shortest bench at the crossings of the ranges (outside CI)
    make rtl-bench   # the controller's self-checking bench and reset test in Icarus
    make flow        # the controller through the kit's OpenROAD flow, timed at slow and fast
    make lat-to-q    # LAT to Q on transistors at slow and fast, the figures of the flow's SDC

`bash .ci/run` checks for the tools, installs the Python packages it imports, runs `make` and
`make check`, and prints signoff/pending and its own wall time.

## Layout of the repository

| path | what |
|---|---|
| xschem/ | the leaf cells: himara_th, himara_ladder, himara_trimdac, himara_vlb, himara_preamp, himara_front, himara_latch, himara_slice, himara_phases |
| spice/himara_core.spice | the hand-written top level of the analog core |
| rtl/ | himara_ctrl.sv, the controller, and its co-simulation wrapper |
| tb/ | the controller's self-checking bench around a model of the converter, and its reset test |
| flow/ | the controller's flow: ORFS design configuration, SDC, hooks, run.sh and the timing script |
| benches/ | ngspice decks (trim, th, slice, headroom), command benches (staircase, fullscale, levels) and crossings.toml, the extra corners of `make crossings` |
| himara/ | measurement code: code counting, edge sampling, bisection, DNL/INL, the tester's trim routine, the lighter chain, the levels deck, the block simulations that give the model its parameters, an ngspice session driven through a pipe |
| model/ | the Python model of errors and noise: transition levels from the ladder, the comparators' offsets and the T/H's transfer, and the SNDR of a 49 MHz sine with tracking, kT/C, comparator noise, memory and metastability |
| tests/ | unit tests of that code and of the model; tests/cases/ holds the inputs they read and the planted faults |
| signoff/ | himara.toml (cells, benches), the locked himara.limits.toml, and pending |
| doc/ | design_review.rst (the review findings and their cover), design_notes.md (each design failure, its cause and fix) |
