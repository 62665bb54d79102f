"""Fullscale bench: the top transition of the converter on transistors, after the tester's trim.

First the tester's trim routine (chain.trim) picks TRIM[4:0] on this die at 27 C and 1.2 V: the
lowest code at which a DC level half a trim step below 375 mV reads below 15 on the chain. Each of
its decks must have run at 27 C; the bench checks their logs.

Then, with that code, at the run's corner, supply and temperature (the row's point), the top
transition T15 is bisected on the same chain with the same deck (chain.decisions: the whole
himara_core, the controller's four lines from pulse sources with 20 ps edges, a DC level at VIN
through Rs = 100 ohm, two conversions a simulation, Q read in the second): the level at which
slice 15 flips, so the code goes from 14 to 15. Window 375 mV +- 40 mV, both ends checked,
7 halvings: T15 within 0.31 mV (0.0125 LSB). Each of these decks' logs must name the run's
temperature. The deck is the trim's, so both start from an operating point found the same way:
with slices that reset LP and LN to VLB, at tt, 27 C, code 12, Q15 of the second conversion read
1 at 380 and 390 mV from ngspice's transient operating point, and 0 at 395 and 400 mV from a
gmin-stepped one (1e12 ohm from every node to ground).

Prints:
  fs_error_lsb = (T15 - 375 mV) / 25 mV
  trim_code    = the code the trim routine chose
  t15_mv       = T15 in mV
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from himara import bench, chain, levels, measure      # noqa: E402

HALF_WINDOW = 0.040
HALVINGS = 7


def main():
    s = bench.Setting()
    trim = levels.trim_at_27c(s)

    count = [0]

    def above(v):
        count[0] += 1
        tag = f"t15_{count[0]}"
        q = chain.decisions(s, v, trim.code, tag, at_trim_conditions=False)
        levels.check_temp(s.dir / f"chain_{tag}.log", s.temp)
        return q[14] == 1

    t15 = measure.bisect_trip(above, levels.TOP_TRANSITION - HALF_WINDOW,
                              levels.TOP_TRANSITION + HALF_WINDOW, HALVINGS)
    print(f"trim_code = {trim.code}")
    print(f"t15_mv = {t15 * 1e3:.3f}")
    print(f"fs_error_lsb = {levels.fs_error_lsb(t15):.4f}")


if __name__ == "__main__":
    main()
