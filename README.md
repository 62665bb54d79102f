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
               |                                  | Q1      | Q2        | Q15
 CLK -> himara_phases (clock buffer, drivers) <-> himara_ctrl (SystemVerilog)
          TRK/TRKB RST LAT EQ -> T/H, slices        majority of 3, ones count -> DOUT[3:0], DCLK

 slice k = input switches (SHORT / CONNECT, ordered inside the slice) -> PMOS preamp (rppd loads,
           EQ switch) -> 2 x Cc -> reset switches to VDDD -> StrongARM -> SR latch -> Qk
```

One conversion is four periods of the 400 MHz clock: TRK 0 to 5.0 ns (the fall samples), RST 0 to
2.5 ns (offset storage), release 2.5 to 5.0 ns (inside each slice: reset switches open, then SHORT,
then CONNECT), LAT 7.5 to 10 ns, capture at 10.0 ns (the SR latches hold Q through LAT's fall), EQ
from 8.75 ns until SHORT has closed again,
DOUT at 12.5 ns and DCLK rising at 15.0 ns. Latency from the sampling instant to DOUT is 7.5 ns.

## Results

RESULTS_TABLE

## Building and testing

The project needs the machine's EDA tools: ngspice 45 with XSPICE and d_cosim, xschem, Icarus
Verilog 13, Python 3 with NumPy and pytest, the IHP SG13G2 kit under PDK_ROOT, and `signoff`, the
sign-off command. `signoff` judges every figure against the specification's locked limits; the
last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off (SIGNOFF OPEN means
that everything that failed stands in signoff/pending, with its reason).

    make          # netlists from xschem, the controller's co-simulation image, then the staircase
                  # at the typical corner (trim, then 40 conversions), printing its codes
    make check    # the unit tests of the measurement code (pytest), then `signoff run` on each
                  # configuration in signoff/

`bash .ci/run` installs what the project uses, runs both, and prints signoff/pending.

## Layout of the repository

| path | what |
|---|---|
| xschem/ | the leaf cells: himara_th, himara_ladder, himara_trimdac, himara_preamp, himara_latch, himara_slice, himara_phases |
| spice/himara_core.spice | the hand-written top level of the analog core |
| rtl/ | himara_ctrl.sv, the controller, and its co-simulation wrapper |
| benches/ | ngspice decks (trim, th, slice, headroom) and command benches (staircase, fullscale, levels) |
| himara/ | measurement code: code counting, edge sampling, bisection, DNL/INL, the tester's trim routine, the chain |
| tests/ | unit tests of that code; tests/cases/ holds the inputs they read |
| signoff/ | himara.toml (cells, benches), the locked himara.limits.toml, and pending |
| doc/ | design_review.rst (the review findings and their cover), design_notes.md (each design failure, its cause and fix) |
