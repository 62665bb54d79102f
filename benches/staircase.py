"""Staircase bench: the whole core with its controller under d_cosim, after the tester's trim on
the lighter chain. The run starts with RSTN low, so the first conversion after reset is counted.
Each code is assigned to the conversion whose sample it carries (sampled at 5.0 ns, read at DCLK's
rise at 15.0 ns). tap_err_mv is the largest |tap - its DC value| over the 15 taps from 7.4 to
7.5 ns of each conversion, just before LAT rises.
"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from himara import bench, ctrl_power, measure          # noqa: E402
from himara import trim                                 # noqa: E402

JUMP_CODES = [15, 0, 15, 7, 0, 14, 1, 8]               # low, middle and high, both directions
LSB = measure.LSB_V
FLOW = bench.ROOT / "build" / "flow"


def conversion_starts(s, n):
    """Source-clock times at which conversions 0..n-1 start. The controller releases reset on
    the second rising edge after RSTN rises and starts conversion 0 at the third
    (rtl/himara_ctrl.sv)."""
    per = 1.0 / s.fclk
    t_first = 1.0e-9
    t_rstn = t_first + 1.5 * per                        # midway between two edges
    t0 = t_first + 4 * per
    tconv = 4 * per
    return t_first, t_rstn, [t0 + i * tconv for i in range(n)], tconv


def main():
    s = bench.Setting()
    trimmed = trim.on_chain(s)
    print(f"trim_code = {trimmed.code}")

    stair = measure.staircase_levels(32, LSB / 2)
    jumps = [(c + 0.5) * LSB for c in JUMP_CODES]
    levels = stair + jumps
    n = len(levels)
    t_first, t_rstn, starts, tconv = conversion_starts(s, n)
    t_stop = starts[-1] + 1.9 * tconv
    per = 1.0 / s.fclk

    lines, vdd, vddd = bench.deck_head(s, f"staircase at {s.corner}", trimmed.code)
    lines += bench.clock_lines(vddd, s.fclk, t_first)
    lines += [f"VRSTN rstn_s 0 pwl({bench.pwl([(0, 0), (t_rstn, 0), (t_rstn + 0.1e-9, vddd)])})",
              "RRSTN rstn_s rstn 50", "CRSTN rstn 0 10f",
              f"VVIN vin_s 0 pwl({bench.pwl(bench.steps(levels, starts, levels[0]))})",
              f"RVIN vin_s vin {bench.RS_OHM}",
              bench.core_instance(),
              bench.latch_nodesets(vddd, [(f"q{k}", f"xcore.qb{k}") for k in range(1, 16)])]
    lines += bench.controller_lines(vddd, s.dir)
    taps = " ".join(f"v(xcore.t{k})" for k in range(1, 16))
    qs = " ".join(f"v(q{k})" for k in range(1, 16))
    # reltol 1e-3 for this long run (the sign-off options' 1e-4 doubles its time): the codes rest
    # on 6.25 mV margins, three orders of magnitude above that tolerance
    lines += [".option reltol=1e-3", f".tran 100p {t_stop:.6e}",
              ".control",
              "save v(dout3) v(dout2) v(dout1) v(dout0) v(dclk) v(trk_i) i(vdda) i(vddd) " + taps
              + " " + qs,
              "run",
              f"meas tran ia avg i(vdda) from={starts[0]:.6e} to={starts[32]:.6e}",
              f"meas tran id avg i(vddd) from={starts[0]:.6e} to={starts[32]:.6e}",
              f"let core_power_mw = -(ia * {vdd} + id * {vddd}) * 1000",
              "echo \"core_power_mw = $&core_power_mw\"",
              "set wr_singlescale", "set wr_vecnames",
              "wrdata stair.txt v(dout3) v(dout2) v(dout1) v(dout0) v(dclk) v(trk_i) " + taps,
              "wrdata q.txt " + qs,
              ".endc"]
    # the whole core on the extracted slices runs about 20 CPU-minutes a corner
    log = bench.run_ngspice("\n".join(lines), s.dir / "staircase.sp", timeout_s=3600)
    core_mw = bench.measured(log, "core_power_mw")

    names = ["dout3", "dout2", "dout1", "dout0", "dclk", "trk_i"] + [f"xcore.t{k}" for k in range(1, 16)]
    d = measure.read_wrdata(s.dir / "stair.txt", names)
    t = d["time"]
    vth = vddd / 2

    # each conversion samples where the controller's TRK falls, half a conversion after its
    # start; TRK is already high at the first conversion's start (the reset state), so its rises
    # do not mark every conversion
    trk_falls, _ = measure.sample_at_edges(t, d["trk_i"], [], vth, "fall")
    samples = []
    for i, ts in enumerate(starts):
        want = ts + 0.5 * tconv
        near = [e for e in trk_falls if want <= e < want + 0.5 * per]
        if len(near) != 1:
            raise RuntimeError(f"conversion {i}: TRK does not fall within {0.5 * per:.2e} s "
                               f"after {want:.3e} s (TRK falls at {trk_falls[:4]})")
        samples.append(near[0])

    # DOUT read at DCLK's rise; conversion i's code is read at 15.0 ns of its time line (at
    # 150 MS/s every interval scales: 6 clock periods)
    edges, bits = measure.sample_at_edges(t, d["dclk"], [d[f"dout{b}"] for b in (3, 2, 1, 0)], vth, "rise")
    codes = measure.bits_to_codes(bits)
    by_conv = []
    for i, ts in enumerate(starts):
        want = ts + 6 * per
        hit = [c for e, c in zip(edges, codes) if want <= e < want + 0.5 * per]
        if len(hit) != 1:
            raise RuntimeError(f"conversion {i}: {len(hit)} DCLK rises near {want:.3e} s")
        by_conv.append(hit[0])

    expected = [measure.expected_code(v) for v in levels]
    stair_codes, jump_codes = by_conv[:32], by_conv[32:]
    code_faults = (measure.code_faults(stair_codes)
                   + measure.jump_faults(jump_codes, expected[32:]))
    wrong = measure.wrong_codes(by_conv, expected)

    # taps against their DC value (the operating point at t = 0, in reset) just before LAT
    err = 0.0
    for ts in samples:
        win = (t >= ts + 0.24 * tconv) & (t <= ts + 0.25 * tconv)
        if not np.any(win):
            raise RuntimeError("no time points in a tap window")
        for k in range(1, 16):
            v = d[f"xcore.t{k}"]
            err = max(err, float(np.max(np.abs(v[win] - v[0]))))

    print("levels_mv: " + " ".join(f"{v * 1e3:.2f}" for v in levels))
    print("codes: " + " ".join(str(c) for c in by_conv))
    print("expected: " + " ".join(str(c) for c in expected))
    print(f"code_faults = {code_faults}")
    print(f"wrong_codes = {wrong}")
    print(f"core_power_mw = {core_mw:.4f}")
    # the macro's power row holds at tt and 100 MS/s: there the routed controller runs on
    # transistors with the comparators' outputs of this run
    if s.corner == "tt" and s.fclk == 400e6:
        controller_mw = ctrl_power.power_mw(FLOW / "himara_ctrl.v", FLOW / "typ.spef",
                                            s.dir / "q.txt", s.fclk, t_first, t_rstn, vddd,
                                            (starts[0], starts[32]), s.header, s.dir)
        print(f"controller_power_mw = {controller_mw:.4f}")
        print(f"power_mw = {core_mw + controller_mw:.4f}")
    print(f"tap_err_mv = {err * 1e3:.4f}")


if __name__ == "__main__":
    main()
