#!/usr/bin/env python3
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from himara import bench, ctrl_power, measure           # noqa: E402
import staircase                                        # noqa: E402

FLOW = ROOT / "build" / "flow"


def main():
    s = bench.Setting()

    # the staircase's levels and clocking, its comparators ideal
    levels = (measure.staircase_levels(32, measure.LSB_V / 2)
              + [(c + 0.5) * measure.LSB_V for c in staircase.JUMP_CODES])
    t_first, t_rstn, starts, tconv = staircase.conversion_starts(s, len(levels))
    per = 1.0 / s.fclk
    record = s.dir / "q.txt"
    ctrl_power.write_record(record, levels, [t + 3 * per for t in starts],
                            starts[-1] + 1.9 * tconv, s.vddd)

    power = ctrl_power.power_mw(FLOW / "himara_ctrl.v", FLOW / "typ.spef", record, s.fclk,
                                t_first, t_rstn, s.vddd, (starts[0], starts[32]), s.header,
                                s.dir)
    bench.check_temp(s.dir / "ctrl_power.log", s.temp)
    clock_net = bench.measured((s.dir / "ctrl_power.log").read_text(), "clock_net_mw")
    print(f"ctrl_power_mw = {power:.4f}")
    print(f"clock_net_mw = {clock_net:.4f}")


if __name__ == "__main__":
    main()
