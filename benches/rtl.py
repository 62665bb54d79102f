#!/usr/bin/env python3
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from himara import logic                               # noqa: E402

TB = logic.ROOT / "tb"


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or logic.ROOT / "build" / "rtl_bench")

    bench = logic.simulate(TB / "himara_ctrl_tb.sv", folder)
    bench_failures = logic.count(bench, "failures")
    if logic.count(bench, "conversions") == 0:
        raise RuntimeError("the self-checking bench ran no conversion")

    reset = logic.simulate(TB / "himara_ctrl_reset_tb.sv", folder)
    reset_failures = logic.count(reset, "reset_failures")
    unknown_outputs = logic.count(reset, "unknown_outputs")
    if logic.count(reset, "samples") == 0 or logic.count(reset, "reset_samples") == 0:
        raise RuntimeError("the reset test sampled no output")

    for line in bench.splitlines() + reset.splitlines():
        if line.startswith("FAIL") or line.startswith("first unknown"):
            print(line)
    print(f"bench_failures = {bench_failures}")
    print(f"reset_failures = {reset_failures}")
    print(f"failures = {bench_failures + reset_failures}")
    print(f"unknown_outputs = {unknown_outputs}")


if __name__ == "__main__":
    main()
