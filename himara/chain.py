"""The chain: the core driven by phase pulses in place of the controller, read at one slice.

The tester's trim routine and the top-transition bisection run here (DR-7): the T/H, the trim
DAC, the ladder and the slices, with TRK_I, RST_I, LAT_I and EQ_I from pulse sources with 20 ps
edges (standing for the controller's bridges) into the core's drivers, and a DC level at VIN
through Rs. The core's slices are all present, so VH carries its real load.
"""

from himara import bench, measure

STEP = 1.0 / 101.5           # one trim step, as a share of the middle full scale (86u + 15.5u)
TOP_TRANSITION = 0.375       # ideal transition 15, volts
N_CONV = 2                   # the first conversion settles the slices from the operating point


def phase_lines(vddd, tconv):
    """The controller's four lines as its bridges drive them: TRK 0-50 %, RST 0-25 %, LAT 75-100 %
    of each conversion, EQ from LAT's fall for 12.5 %. At t = 0 they stand in the reset state (TRK
    and RST high, LAT and EQ low), so the operating point has a DC path to every node."""
    e = bench.EDGE_BRIDGE

    def pulse(name, idle, active, start, width):
        return (f"V{name} {name} 0 pulse({idle} {active} {start * tconv:.6e} {e} {e} "
                f"{width * tconv - e:.6e} {tconv:.6e})")
    return [pulse("trk_i", vddd, 0, 0.5, 0.5), pulse("rst_i", vddd, 0, 0.25, 0.75),
            pulse("lat_i", 0, vddd, 0.75, 0.25), pulse("eq_i", 0, vddd, 1.0, 0.125),
            "VCLK clk_s 0 0", "RCLK clk_s clk 50"]


def decisions(s, vin, trim_code, tag, at_trim_conditions, tconv=bench.T_CONV):
    """Q1..Q15 (as 0/1) read at 95 % of the last of N_CONV conversions, with VIN at a DC level."""
    lines, vdd, vddd = bench.deck_head(s, f"chain {tag}", trim_code, at_trim_conditions)
    lines += phase_lines(vddd, tconv)
    lines += [f"VVIN vin_s 0 {vin:.7f}", f"RVIN vin_s vin {bench.RS_OHM}", bench.core_instance()]
    t_read = (N_CONV - 1 + 0.95) * tconv
    lines += [f".tran 100p {N_CONV * tconv:.6e}", ".control", "run"]
    for k in range(1, 16):
        lines += [f"meas tran q{k} find v(q{k}) at={t_read:.6e}", f"echo \"chainq{k} = $&q{k}\""]
    lines += [".endc"]
    log = bench.run_ngspice("\n".join(lines), s.dir / f"chain_{tag}.sp")
    return [int(bench.measured(log, f"chainq{k}") > vddd / 2) for k in range(1, 16)]


def thermometer_code(q):
    """The controller's code from Q1..Q15: majority of 3 with t0 = 1, t16 = 0, then ones."""
    t = [1] + list(q) + [0]
    if len(t) != 17 or any(b not in (0, 1) for b in t):
        raise ValueError(f"need 15 decisions of 0 or 1, got {q}")
    return sum((t[k - 1] + t[k] + t[k + 1]) >= 2 for k in range(1, 16))


def trim(s):
    """The tester's routine: the lowest trim code at which the DC level, half a trim step below
    the top transition, reads below 15; at 27 C and 1.2 V on this die."""
    level = TOP_TRANSITION * (1 - STEP / 2)

    def reads_below_15(code):
        return thermometer_code(decisions(s, level, code, f"trim{code}", True)) < 15

    result = measure.trim_search(reads_below_15)
    if not result.found:
        raise RuntimeError("no trim code reads the test level below 15")
    return result
