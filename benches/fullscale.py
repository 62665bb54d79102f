"""Fullscale bench: the top transition on the lighter chain after the tester's trim.

T15 is bisected in one transient, one conversion a step: at tt two conversions a step moved it by
0.2 mV. Window 375 mV +- 20 mV, 5 halvings: T15 within 0.63 mV. reltol 1e-3 took the bisection from
94 to 38 CPU seconds at slow, where one die bisected both ways gave the same T15.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from himara import bench, chain, levels, trim      # noqa: E402

HALF_WINDOW = 0.020
HALVINGS = 5
RELTOL = 1e-3


def main():
    s = bench.Setting()
    trimmed = trim.on_chain(s)
    t15 = chain.top_transition(s, trimmed.code, HALF_WINDOW, HALVINGS, reltol=RELTOL)
    print(f"trim_code = {trimmed.code}")
    print(f"t15_mv = {t15 * 1e3:.3f}")
    print(f"fs_error_lsb = {levels.fs_error_lsb(t15):.4f}")


if __name__ == "__main__":
    main()
