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
then CONNECT), LAT 7.5 to 10 ns, capture at 10.0 ns (the SR latches hold Q through LAT's fall), EQ
from LAT's fall at 10.0 ns to 11.25 ns, held by each slice until its SHORT switch has closed, DOUT
at 12.5 ns and DCLK rising at 15.0 ns. Latency from the sampling instant to DOUT is 7.5 ns. While
RSTN is low the controller holds RST and TRK high and LAT and EQ low, so the comparators idle in
offset storage with VH tracking, and every node has a DC path.

## Results

Every figure below is from the schematic (xschem netlists of the leaf cells with estimated wire
loads; no layout is drawn yet), from one `bash .ci/run` in a clean clone of commit 2390d16 on
2026-12-20 (8 cores), unless the row names another run; the commits after it change documents,
signoff/pending and one shared function of the fullscale and levels benches. "open" rows stand in signoff/pending
with their reasons; doc/design_notes.md says what was tried.

| row (limit) | figure | corner | result | state |
|---|---|---|---|---|
| function_tt (0 codes) | staircase.code_faults | tt | 0 | met |
| function (0 codes) | staircase.code_faults | tt, fast / slow | 0, 0 / no operating point at -20 C | open |
| power (<= 2.6 mW) | staircase.power_mw | tt | 2.30 mW (VDDA and VDDD, every transistor of the core) | met |
| code_150msps (stretch, 0) | staircase.wrong_codes | slow, 600 MHz | no operating point at -20 C | stretch |
| offset_sigma (<= 3 mV) | slice.vos_mv, sigma of 30 samples | tt | 2.07 mV (mean -5.35 mV) | met |
| preamp_saturation (>= 0) | headroom.sat_margin_mv | slow | 18.7 mV | met |
| dnl (<= 0.5 LSB, 6 samples) | levels.dnl_lsb | tt / fast / slow | 0.16 to 0.29 / 0.23 to 0.37 (0.03 without mismatch) / no operating point | open |
| inl (<= 0.5 LSB, 6 samples) | levels.inl_lsb | tt / fast / slow | 0.14 to 0.30 / 0.16 to 0.32 (0.08 without mismatch) / no operating point | open |
| full_scale (+-0.5 LSB) | fullscale.fs_error_lsb | tt and fast: 5 of 8 points / the rest, slow | +0.0125 to +0.0625 / no operating point at -20 C (tt both supplies, fast 1.08 V) and at slow | open |
| trim_span_down (>= 15 %) | trim.span_down_pct | tt, slow, fast | 15.27, 15.27, 15.27 % | met |
| trim_span_up (>= 15 %) | trim.span_up_pct | tt, slow, fast | 15.27, 15.27, 15.27 % | met |
| trim_step (<= 1 %) | trim.step_max_pct | tt, slow, fast | 0.985, 0.985, 0.985 % | met |
| sndr, sndr_stretch, model_agreement | levels (model) | all | the model is not built | open |
| logic_bench, logic_reset, flow_* | rtl, flow | - | not built | open |

Figures without a row, from the same run: the staircase read wrong_codes 12 at tt and 9 at fast
(each one code high, on a level 6.25 mV below a transition) and tap_err_mv 53.1 at tt and 46.4
at fast (the ladder disturbance of DR-8, open); the trim routine chose code 12 at tt and 20 to 23
at fast; the slice bench read memory_mv 5.5 to 6.6 mV (tt, 30 samples), gain 2.8 to 3.0 and an
input-referred noise estimate from .noise of about 0.41 mV rms. The th bench (run by `signoff sim
... th`, before the slice's last change) read ron_max_ohm 40.7 / 83.0 / 32.0, hd2_dbc -57.8 /
-44.9 / -59.5 and pedestal_mv 2.33 / 2.15 / 3.04 at tt / slow / fast.

Run time: the whole `bash .ci/run` took about 82 minutes, on a machine that other simulations
shared for its first 40 minutes. Wall time of each bench's runs in that
run (one ngspice thread a run, eight runs at a time): staircase 4 runs, 62 min in all (two ran to
the end, about 30 min each; the slow ones stopped at the operating point); slice 30 runs, 109 min;
levels 21 runs, 250 min; fullscale 12 runs, 55 min (most stopped at the operating point); trim,
headroom and th under a minute each. DR-7's budget of about 25 minutes on 8 cores is not met.


## Building and testing

The project needs the machine's EDA tools: ngspice 45 with XSPICE and d_cosim, xschem, Icarus
Verilog 13, Python 3 with NumPy and pytest, the IHP SG13G2 kit under PDK_ROOT, and `signoff`, the
sign-off command. `signoff` judges every figure against the specification's locked limits; the
last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off (SIGNOFF OPEN means
that everything that failed stands in signoff/pending, with its reason).

    make             # netlists from xschem and the controller's co-simulation image
    make check       # the unit tests of the measurement code (pytest), then `signoff run` on
                     # each configuration in signoff/
    make staircase   # the whole converter at the typical corner: trim, then 40 conversions
    make crossings   # each block's shortest bench at the crossings of the ranges (outside CI)

`bash .ci/run` checks for the tools, installs the Python packages it imports, runs `make` and
`make check`, and prints signoff/pending and its own wall time.

## Layout of the repository

| path | what |
|---|---|
| xschem/ | the leaf cells: himara_th, himara_ladder, himara_trimdac, himara_vlb, himara_preamp, himara_front, himara_latch, himara_slice, himara_phases |
| spice/himara_core.spice | the hand-written top level of the analog core |
| rtl/ | himara_ctrl.sv, the controller, and its co-simulation wrapper |
| benches/ | ngspice decks (trim, th, slice, headroom), command benches (staircase, fullscale, levels) and crossings.toml, the extra corners of `make crossings` |
| himara/ | measurement code: code counting, edge sampling, bisection, DNL/INL, the tester's trim routine, the lighter chain, the levels deck, an ngspice session driven through a pipe |
| tests/ | unit tests of that code; tests/cases/ holds the inputs they read |
| signoff/ | himara.toml (cells, benches), the locked himara.limits.toml, and pending |
| doc/ | design_review.rst (the review findings and their cover), design_notes.md (each design failure, its cause and fix) |
