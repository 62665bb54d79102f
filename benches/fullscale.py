"""Fullscale bench: the top transition on the lighter chain after the tester's trim.

T15 is bisected in one transient, one conversion a step: at tt two conversions a step moved it by
0.2 mV. Window 375 mV +- 20 mV, 5 halvings: T15 within 0.63 mV. The sign-off options' reltol 1e-4
stays: at 1e-3 T15 moved by 0.78 mV at tt.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from himara import bench, chain, levels, trim      # noqa: E402

HALF_WINDOW = 0.020
HALVINGS = 5


def main():
    s = bench.Setting()
    trimmed = trim.on_chain(s)
    t15 = chain.top_transition(s, trimmed.code, HALF_WINDOW, HALVINGS)
    print(f"trim_code = {trimmed.code}")
    print(f"t15_mv = {t15 * 1e3:.3f}")
    print(f"fs_error_lsb = {levels.fs_error_lsb(t15):.4f}")


if __name__ == "__main__":
    main()
