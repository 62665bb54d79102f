# Himara datasheet

Himara is a 4-bit flash analog-to-digital converter macro on IHP SG13G2 that converts one sample
every 10 ns. It digitizes the held output of a pulsed ultra-wideband energy detector over a 0.4 V
single-ended window, from a 1.08 to 1.32 V supply and from -20 to 85 C. A production trim of five
bits sets its full scale within 0.5 LSB after one test at 27 C and 1.2 V.

## Function

A CMOS track-and-hold samples VIN on a 0.7 pF MIM capacitor. Fifteen comparators compare the held
voltage VH with the taps of a 16-segment rppd ladder, which a PMOS current DAC feeds from IREF.
Each comparator is a PMOS preamplifier whose output offset is stored on two series MIM capacitors,
followed by a StrongARM latch and an SR latch. The controller, clocked at four times the sample
rate, sequences track, offset storage, release and evaluation, votes each thermometer bit with its
neighbours (majority of three) and encodes the result into DOUT[3:0].

The transfer is ideal for a code k between transitions k x 25 mV and (k + 1) x 25 mV, so code 0
covers VIN below 25 mV and code 15 covers VIN above 375 mV.

## Pins

| pin | direction | description |
|---|---|---|
| VIN | input | 0 to 0.4 V; the converter is specified from a 100 ohm source |
| IREF | input | reference current, 10 uA drawn out of the pin, which sits at 0.46 to 0.82 V (trim bench, schematic) |
| CLK | input | 400 MHz, 50 % duty cycle |
| RSTN | input | asynchronous reset, active low, released synchronously |
| TRIM[4:0] | input | static full-scale trim code, 0 to 31 |
| DOUT[3:0] | output | conversion result, binary |
| DCLK | output | data strobe; DOUT is valid at its rising edge |
| VDDA, VSSA | supply | analog supply: track-and-hold, ladder, trim DAC, preamplifiers |
| VDDD, VSSD | supply | digital supply: latches, switch drivers, controller |

VDDA and VDDD are each 1.08 to 1.32 V and may differ. Full scale is proportional to IREF, so the
full-scale and trim figures below hold for a constant 10 uA, and the tolerance of IREF and its
drift over temperature add to the full-scale error.

## Timing

One conversion takes four clock periods (10 ns at 100 MS/s). Times are from the start of a
conversion.

| signal | interval | action |
|---|---|---|
| TRK | 0 to 5.0 ns | the track-and-hold tracks VIN; its fall at 5.0 ns is the sampling instant |
| RST | 0 to 2.5 ns | offset storage: each preamplifier's inputs are shorted on its tap and its output offset is stored on the coupling capacitors |
| release | 2.5 to 5.0 ns | inside each comparator the latch-side reset switches open first, then the input short, then the input connects to VH |
| LAT | 7.5 to 10.0 ns | the StrongARM latches decide; the SR latches hold the decision until the next LAT |
| EQ | 10.0 to 11.25 ns | the preamplifier outputs are shorted, and each comparator holds its own short until its input short has closed again |
| DOUT | changes at 12.5 ns | the code of the sample taken at 5.0 ns |
| DCLK | rises at 15.0 ns, falls at 20.0 ns | DOUT is stable from 2.5 ns before DCLK's rise to 7.5 ns after it |

The latency from the sampling instant to DOUT is 7.5 ns. At 150 MS/s (a 600 MHz clock) every
interval scales by 2/3.

While RSTN is low, TRK and RST are held high and LAT and EQ low. VH then follows VIN and every
comparator idles in offset storage. The first conversion starts on the third rising clock edge
after RSTN rises, and its code is valid at the first DCLK rise. After power-up RSTN must stay low
for at least 10 us from the time VDDA reaches its range, while the bias settles; the bias comes
within 1 mV of its settled values 5.4 to 5.8 us after a 1 us ramp and 1.0 to 1.3 us after the end
of a 100 us ramp (startup bench at tt, slow and fast, schematic, in the run named under
Characteristics).

## Trim

Full scale is set by TRIM[4:0], which steers binary-weighted 1, 2, 4, 8 and 16 unit currents of
the DAC to the top of the ladder beside a fixed 87 units. Without mismatch each code step moves
full scale by 0.976 % of the middle of the range. The units' mismatch moves the steps, most at the
carry from code 15 to 16, and over 6 mismatch dies at each corner the largest step is 0.987 %
(trim bench, schematic, in the run named under Characteristics). The
range spans more than 15 % each way.

The trim code is found once per die at 27 C and 1.2 V with a DC input half a trim step below the
top transition, 373.17 mV. The routine bisects TRIM[4:0] and returns the lowest code at which the
converter reads this level as a code below 15. A die that already reads below 15 at code 0, or not
yet at code 31, is out of the trim range and is rejected. The routine is himara/trim.py.

## Characteristics

Every figure below comes from one run of the project's sign-off, `bash .ci/run` in a clean clone of
commit dbfa604 on 2026-12-21, and names the netlist it was simulated on: extracted (the drawn
comparator slice, extracted with its wiring capacitance, at all 15 positions, with the other blocks
as schematics), schematic (xschem netlists with estimated wire loads), routed (the controller from
the kit's OpenROAD flow) or model (the Python model of errors and noise, with parameters from block
simulations of the same run and corner). The corners are tt (1.2 V, 27 C), slow (ss, 1.08 V,
-20 C, slow passives) and fast (ff, 1.32 V, 85 C, fast passives). Every conversion figure is at
100 MS/s with the trim code that the routine above chose for the same die at 27 C and 1.2 V.

| parameter | limit | tt | slow | fast | netlist |
|---|---|---|---|---|---|
| missing codes and steps down, 32-level staircase | 0 | 0 | 0 | 0 | extracted |
| conversions off their ideal code, staircase and 8 jumps | 0 (own) | 0 | 0 | 0 | extracted |
| conversions off their ideal code at 150 MS/s | 0 (stretch) | | 5 | | extracted |
| power of the macro, VDDA and VDDD | at most 2.6 mW | 2.533 mW | | | extracted, routed |
| comparator offset sigma, 30 mismatch samples | at most 3 mV | 1.88 mV | | | extracted |
| comparator offset without mismatch, slice 15 | +-2 mV (own) | -0.98 mV | -0.51 mV | -1.09 mV | extracted |
| comparator memory, slice 15 | +-1 mV (own) | -0.013 mV | +0.301 mV | -0.011 mV | extracted |
| preamplifier saturation margin over the window | at least 0 | | 24.8 mV | | extracted |
| DNL, worst of 6 mismatch samples | +-0.5 LSB | 0.237 LSB | 0.220 LSB | 0.267 LSB | extracted |
| INL, worst of 6 mismatch samples | +-0.5 LSB | 0.290 LSB | 0.273 LSB | 0.357 LSB | extracted |
| full-scale error at 1.08 and 1.32 V, -20 and 85 C | +-0.5 LSB | -0.075 to +0.025 LSB | -0.025 to +0.125 LSB | -0.025 to +0.125 LSB | extracted |
| trim span below and above the middle, worst of 6 mismatch samples | at least 15 % | 15.107 % | 15.089 % | 15.113 % | schematic |
| largest trim step, worst of 6 mismatch samples | at most 1 % | 0.9863 % | 0.9868 % | 0.9856 % | schematic |
| bias settled within 1 mV after a 1 us ramp from 0 V | at most 10 us | 5.53 us | 5.38 us | 5.75 us | schematic |
| SNDR at 100 MS/s, 49.1 MHz, least of 6 dies | at least 23.5 dB (24.5 stretch) | 25.01 dB | 24.91 dB | 25.18 dB | model |
| model against transistor transition levels, rms | at most 0.2 LSB | 0.082 LSB | 0.061 LSB | 0.080 LSB | model |
| track-and-hold on-resistance over the window | at most 170 ohm (own) | 40.7 ohm | 83.0 ohm | 32.0 ohm | schematic |
| track-and-hold HD2, 49 MHz full-window sine | at most -40 dBc (own) | -52.6 dBc | -43.9 dBc | -62.1 dBc | schematic |
| track-and-hold pedestal over the window | at most 6 mV (own) | 5.35 mV | 5.15 mV | 5.02 mV | schematic |
| VH settled at the sampling instant | at most 0.5 mV (own) | 0.28 mV | 0.31 mV | 0.28 mV | schematic |
| comparator input noise, an estimate from .noise | | 534 uV | 469 uV | 646 uV | extracted |

Own limits are the project's, set beside the specification's to guard a design decision. The
controller passes its self-checking bench and its reset test in Icarus with no failure and no
unknown output, and routed through the kit's OpenROAD flow it has no routing, antenna or
connectivity violation and setup and hold slacks of 0.156 and 0.221 ns at the kit's slow Liberty
corner and 0.777 and 0.063 ns at the fast one, with a 5 % derate. It does not close 600 MHz at the
slow corner (setup slack -0.260 ns).

## Power

The macro draws 2.533 mW at tt and 100 MS/s from VDDA and VDDD together, against the
specification's 2.6 mW: 2.377 mW in the analog core, simulated on transistors with the extracted
slices over the staircase, and 0.157 mW in the controller, its routed netlist simulated on the
kit's transistor cells over the same conversions, its load on the clock buffer included. The core
draws 2.002 mW at slow and 2.785 mW at fast; the controller is simulated at tt alone. The fifteen
preamplifiers take 72 to 76 uA each at tt, and the trim DAC and ladder 2 uA a unit.

## Area

Only the comparator slice is drawn. It measures 78.4 um by 20.0 um (1568 um2), and 15 slices stack
at the 20 um pitch of the ladder's segments, 23520 um2 in all. The track-and-hold, ladder, trim
DAC, VLB bias, phase drivers and controller are not drawn, so the macro's area is not given.

![the drawn comparator slice](himara_slice.png)

## Plots

Each plot was drawn by doc/plots.py from the run folders of the run named above.

![DOUT over the staircase at tt](plots/transfer.png)

![DNL and INL without mismatch](plots/dnl_inl.png)

![offset of slice 15 over 30 mismatch samples at tt](plots/offset.png)

![spectrum of the model's 4096-point record at tt](plots/spectrum.png)
