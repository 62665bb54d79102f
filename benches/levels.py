"""Levels bench: DNL and INL from the 15 transition levels, after the tester's trim.

The levels deck bisects all 15 transitions in one transient, one conversion a step: at tt two
conversions a step gave the same levels within one bisection step. Each window is its tap's DC
value +- 20 mV, 5 halvings: each Tk within 0.63 mV.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from himara import bench, chain, levels, measure      # noqa: E402

HALF_WINDOW = 0.020
HALVINGS = 5
# reltol 1e-3 took the deck from 190 to 70 CPU seconds at tt; one die bisected both ways moved
# 12 of the 15 levels by one step (1.25 mV) and DNL not at all
RELTOL = 1e-3


def main():
    s = bench.Setting()
    trim = chain.trim(s)
    tk, taps = levels.transition_levels(s, trim.code, HALF_WINDOW, HALVINGS, reltol=RELTOL)
    _, _, dnl, inl, lsb = measure.dnl_inl(tk)

    print(f"trim_code = {trim.code}")
    print(f"lsb_mv = {lsb * 1e3:.4f}")
    print(levels.mv_line("levels_mv", tk))
    print(levels.mv_line("taps_mv", taps))
    print(levels.mv_line("trip_mv", [a - b for a, b in zip(tk, taps)]))
    print(f"dnl_lsb = {dnl:.4f}")
    print(f"inl_lsb = {inl:.4f}")


if __name__ == "__main__":
    main()
