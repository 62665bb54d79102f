"""Transition levels of Himara's slices: the levels deck, and what the fullscale and levels
benches read from their logs.

The levels deck: the trim DAC and the ladder as in the core, 15 T/H, each fed by its own VIN
source through Rs = 100 ohm, and 15 slices, slice k on tap k and on T/H k's output. One
himara_phases drives the 15 slices' RST, LAT and EQ and T/H 1, as in the core; each other T/H has
its own himara_phases for TRK and TRKB (one T/H a driver, as in the core; their RST, LAT and EQ
outputs drive nothing). The controller's four lines come from chain.phase_lines (pulse sources,
20 ps edges). The instances come in the core's order (T/H 1, DAC, ladder, drivers 1, slices 1 to
15), so a mismatch sample draws the same values for those devices as in the chain: ngspice draws
them in netlist order, and the expanded listings of the two decks (seed 3, tt) agree device by
device. The other T/H and drivers follow.

Two conversions a simulation, read at 95 % of the second, as in chain.decisions: the ladder's taps
do not settle within a conversion, so the first conversion from the operating point starts from
another ladder state than a running converter. On the chain at tt, code 15, VIN 393 mV, TOP rose
by 66 mV within 1 ns of RST closing the SHORT switches in a running conversion (151 mV in a first
conversion started in the state at 87.5 % of a conversion) and decayed with a time constant of
about 2 ns; T15 bisected with one conversion from that state was 399.1 mV, with two conversions
(chain.decisions) 387.2 mV; the second, third and fourth conversions of one run held slice 15's
tap at 7.4 ns within 0.12 mV. In the levels deck, where each slice's input sits near its own tap,
the first conversion's taps were up to 9 mV off at 7.4 ns, the second's within 0.5 mV of their DC
values.

Conventions as in measure.py: volts, seconds; functions raise on input they cannot read.
"""

import math
import re
from pathlib import Path

from himara import bench, chain, measure

N = measure.NTRANS              # 15 slices
TOP_TRANSITION = 0.375          # ideal T15, volts
LSB = measure.LSB_V             # 25 mV


def read_time(tconv=bench.T_CONV):
    """When Q is read: at 95 % of the last of chain.N_CONV conversions."""
    return (chain.N_CONV - 1 + 0.95) * tconv


def read_decisions(text, names, vddd):
    """Decisions (True = 1) of the nodes `names` printed as `name = volts` in a log: a node above
    70 % of VDDD reads 1, below 30 % reads 0. A level between, or a missing or non-finite one,
    raises: an undecided latch is no decision."""
    if not math.isfinite(vddd) or vddd <= 0:
        raise ValueError(f"VDDD must be positive, got {vddd}")
    names = list(names)
    if not names:
        raise ValueError("no node names")
    out = []
    for n in names:
        v = bench.measured(text, n)
        if not math.isfinite(v):
            raise ValueError(f"{n} = {v}")
        if v > 0.7 * vddd:
            out.append(True)
        elif v < 0.3 * vddd:
            out.append(False)
        else:
            raise ValueError(f"{n} = {v:.4f} V is neither 0 nor 1 at VDDD = {vddd} V")
    return out


_TEMP = re.compile(r"Doing analysis at TEMP\s*=\s*([-+0-9.eE]+)")


def analysis_temp(text):
    """The temperature ngspice ran at, from its log's `Doing analysis at TEMP = ...` lines; raises
    when there is none or when they differ."""
    found = {float(x) for x in _TEMP.findall(text)}
    if not found:
        raise ValueError("the log names no analysis temperature")
    if len(found) > 1:
        raise ValueError(f"the log names several analysis temperatures: {sorted(found)}")
    return found.pop()


def check_temp(log_path, want):
    """Raise unless the ngspice log at log_path ran at `want` degrees C (within 1 mK)."""
    got = analysis_temp(Path(log_path).read_text(errors="replace"))
    if abs(got - float(want)) > 1e-3:
        raise RuntimeError(f"{log_path} ran at {got} C, not at {want} C")


def trim_at_27c(s):
    """The tester's trim routine on this die (chain.trim), with every one of its decks' logs
    checked to have run at 27 C; returns its measure.TrimResult."""
    trim = chain.trim(s)
    trim_logs = sorted(Path(s.dir).glob("chain_trim*.log"))
    if not trim_logs:
        raise RuntimeError(f"no trim deck's log in {s.dir}")
    for log in trim_logs:
        check_temp(log, 27)
    return trim


def fs_error_lsb(t15, ideal=TOP_TRANSITION, lsb=LSB):
    """Full-scale error: the top transition less its ideal level, in LSB."""
    t15 = float(t15)
    if not math.isfinite(t15):
        raise ValueError(f"T15 is not finite: {t15}")
    return (t15 - ideal) / lsb


def windows(half, lsb=LSB):
    """Bisection windows of the 15 transitions: k x lsb +- half, k = 1..15 (slice 1's may reach
    below 0 V: a transition is measured wherever it lies)."""
    if not (half > 0 and half < lsb * N):
        raise ValueError(f"window half-width {half} V outside (0, {lsb * N})")
    lo = [k * lsb - half for k in range(1, N + 1)]
    hi = [k * lsb + half for k in range(1, N + 1)]
    return lo, hi


def mv_line(label, volts):
    """One line `label: a b c ...` of values in mV with two decimals (no '=', so no figure)."""
    vals = [float(v) for v in volts]
    if not vals or not all(math.isfinite(v) for v in vals):
        raise ValueError(f"{label}: no values or a non-finite one: {vals}")
    return f"{label}: " + " ".join(f"{v * 1e3:.2f}" for v in vals)


# ---- the levels deck ---------------------------------------------------------------------------

def levels_deck(s, vins, trim_code, title, tconv=bench.T_CONV):
    """The levels deck's text (see the module's docstring), VIN k at vins[k - 1] (volts, DC)."""
    vins = [float(v) for v in vins]
    if len(vins) != N or not all(math.isfinite(v) for v in vins):
        raise ValueError(f"need {N} finite input levels, got {vins}")
    lines, vdd, vddd = bench.deck_head(s, title, trim_code)
    lines += chain.phase_lines(vddd, tconv)
    for k, v in enumerate(vins, 1):
        lines += [f"VVIN{k} vin{k}_s 0 {v:.7f}", f"RVIN{k} vin{k}_s vin{k} {bench.RS_OHM}"]
    taps = " ".join(f"t{k}" for k in range(N, 0, -1))
    # the core's order first: T/H 1, DAC, ladder, drivers 1, slices 1..15
    lines += ["xth1 vin1 vh1 trk1 trkb1 vdda 0 himara_th",
              "xdac vdda 0 iref trim4 trim3 trim2 trim1 trim0 top vbp himara_trimdac",
              "xvlb vbp vlb vdda 0 himara_vlb",
              f"xlad top {taps} 0 himara_ladder",
              "xph1 clk clko1 trk_i rst_i lat_i eq_i trk1 trkb1 rst lat eq vddd 0 himara_phases"]
    lines += [f"xs{k} vh{k} t{k} vbp vlb rst eq lat q{k} qb{k} vdda 0 vddd 0 himara_slice"
              for k in range(1, N + 1)]
    for k in range(2, N + 1):
        lines += [f"xth{k} vin{k} vh{k} trk{k} trkb{k} vdda 0 himara_th",
                  f"xph{k} clk clko{k} trk_i rst_i lat_i eq_i trk{k} trkb{k} rst{k} lat{k} eq{k} "
                  "vddd 0 himara_phases"]
    return lines, vddd


def slice_decisions(s, vins, trim_code, tag, tconv=bench.T_CONV):
    """Decisions of slices 1..15 (True = above), each with its own DC input vins[k - 1], read at
    95 % of the second conversion at the run's supply and temperature. Also the taps' DC values
    (the operating point) and their values at 74 % of the second conversion, just before LAT
    rises, in volts. Returns (decisions, taps_dc, taps_before_lat)."""
    lines, vddd = levels_deck(s, vins, trim_code, f"levels {tag}", tconv)
    q = [f"q{k}" for k in range(1, N + 1)]
    t = [f"t{k}" for k in range(1, N + 1)]
    t_read = read_time(tconv)
    t_lat = (chain.N_CONV - 1 + 0.74) * tconv
    lines += [f".tran 100p {chain.N_CONV * tconv:.6e}", ".control",
              "save " + " ".join(q + t), "run"]
    for n in q:
        lines += [f"meas tran m_{n} find v({n}) at={t_read:.6e}", f"echo \"{n} = $&m_{n}\""]
    for n in t:
        lines += [f"meas tran m_{n} find v({n}) at={t_lat:.6e}", f"echo \"lat_{n} = $&m_{n}\"",
                  f"let dc_{n} = v({n})", f"let dc0_{n} = dc_{n}[0]",
                  f"echo \"dc_{n} = $&dc0_{n}\""]
    lines += [".endc"]
    path = s.dir / f"levels_{tag}.sp"
    log = bench.run_ngspice("\n".join(lines), path)
    check_temp(path.with_suffix(".log"), s.temp)
    taps_dc = [bench.measured(log, f"dc_{n}") for n in t]
    taps_lat = [bench.measured(log, f"lat_{n}") for n in t]
    return read_decisions(log, q, vddd), taps_dc, taps_lat
