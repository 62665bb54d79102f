"""Levels bench: the 15 transition levels of the converter on transistors, DNL and INL.

First the tester's trim routine (chain.trim) picks TRIM[4:0] on this die at 27 C and 1.2 V; each
of its decks must have run at 27 C (the bench checks their logs).

Then, at the run's corner, the transition levels Tk (the input at which slice k flips) are
bisected for all 15 slices at once (measure.bisect_many), each slice on its own input through its
own T/H against the transistor ladder's taps: the levels deck of levels.py holds the trim DAC at
that code, the ladder, 15 himara_th each fed by its own VIN source through Rs = 100 ohm, 15
himara_slice (slice k on tap k and on T/H k's output), one himara_phases for the slices and T/H 1
and one more for each other T/H; the controller's four lines from pulse sources with 20 ps edges
(chain.phase_lines). The deck draws the trim DAC, the ladder, T/H 1, the slices' drivers and the
15 slices as the chain does, so a mismatch sample is the same die for them as in the trim routine.
Two conversions a simulation, Q read in the second (as on the chain); windows k x 25 mV +- 50 mV
(residual offsets of 15 mV and more were met at tt with mismatch), both ends checked, 8 halvings:
each Tk within 0.2 mV, each DNL within 0.016 LSB.

DNL and INL against the end-point line (measure.dnl_inl): LSB = (T15 - T1) / 14.

Prints:
  dnl_lsb = largest |DNL|, LSB
  inl_lsb = largest |INL|, LSB
  trim_code, lsb_mv
  lines without '=', in mV: levels_mv (T1 .. T15); taps_mv (the taps' DC values); taps_lat_mv
  (the taps at 7.4 ns of the second conversion with the inputs at the last bisection step: the
  ladder does not settle within a conversion); trip_mv (Tk less tap k's DC value)
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from himara import bench, chain, levels, measure      # noqa: E402

HALF_WINDOW = 0.050
HALVINGS = 8


def main():
    s = bench.Setting()
    trim = levels.trim_at_27c(s)

    count = [0]
    taps_dc, taps_lat = [], []

    def above_all(vins):
        count[0] += 1
        decisions, dc, lat = levels.slice_decisions(s, vins, trim.code, f"b{count[0]}")
        taps_dc.append(dc)
        taps_lat.append(lat)
        return decisions

    lo, hi = levels.windows(HALF_WINDOW)
    tk = measure.bisect_many(above_all, lo, hi, HALVINGS)
    _, _, dnl, inl, lsb = measure.dnl_inl(tk)
    tap = taps_dc[-1]

    print(f"trim_code = {trim.code}")
    print(f"lsb_mv = {lsb * 1e3:.4f}")
    print(levels.mv_line("levels_mv", tk))
    print(levels.mv_line("taps_mv", tap))
    print(levels.mv_line("taps_lat_mv", taps_lat[-1]))
    print(levels.mv_line("trip_mv", [a - b for a, b in zip(tk, tap)]))
    print(f"dnl_lsb = {dnl:.4f}")
    print(f"inl_lsb = {inl:.4f}")


if __name__ == "__main__":
    main()
