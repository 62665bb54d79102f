"""Every function raises ValueError (or the missing file's error) on input it cannot measure, so
that a check that can't run fails instead of reading as zero faults."""

import math
import numbers
from typing import Callable, Sequence

import numpy as np

BITS = 4
NCODES = 2 ** BITS          # 16 codes
NTRANS = NCODES - 1         # 15 transitions
LSB_V = 0.025               # 25 mV: 0.4 V window / 16


# codes
def expected_code(v, lsb=LSB_V, bits=BITS):
    """Ideal code of an input v: floor(v / lsb), clipped to 0 .. 2**bits - 1.

    An input within 1e-9 LSB below a transition counts as on it, so that levels written as
    k * lsb in floating point (0.075 / 0.025 = 2.9999999999999996) give code k.
    """
    v = float(v)
    if not math.isfinite(v):
        raise ValueError(f"input level is not finite: {v}")
    if not (lsb > 0 and math.isfinite(lsb)):
        raise ValueError(f"lsb must be positive and finite: {lsb}")
    top = 2 ** int(bits) - 1
    code = math.floor(v / lsb + 1e-9)
    return min(max(code, 0), top)


def staircase_levels(n=32, step=0.0125):
    """The staircase's levels: (i + 0.5) x step for i = 0 .. n - 1 (two levels a code)."""
    return [(i + 0.5) * step for i in range(n)]


def _check_codes(codes, what="codes"):
    """Codes as a list of ints in 0..15; ValueError on an empty list or any other value."""
    if codes is None or len(codes) == 0:
        raise ValueError(f"no {what}")
    out = []
    for c in codes:
        if isinstance(c, bool) or not isinstance(c, numbers.Real) or c != int(c):
            raise ValueError(f"{what}: {c!r} is not an integer code")
        c = int(c)
        if not 0 <= c < NCODES:
            raise ValueError(f"{what}: code {c} outside 0..{NCODES - 1}")
        out.append(c)
    return out


def code_faults(codes):
    """Faults of a sequence meant to rise (the staircase): codes of 0..15 never seen, plus steps
    down (codes[i + 1] < codes[i])."""
    codes = _check_codes(codes)
    missing = NCODES - len(set(codes))
    steps_down = sum(1 for a, b in zip(codes, codes[1:]) if b < a)
    return missing + steps_down


def _check_pairs(codes, expected):
    codes = _check_codes(codes, "codes")
    expected = _check_codes(expected, "expected codes")
    if len(codes) != len(expected):
        raise ValueError(f"{len(codes)} codes against {len(expected)} expected codes")
    return codes, expected


def jump_faults(codes, expected):
    """Count of codes more than one code away from their expected code."""
    codes, expected = _check_pairs(codes, expected)
    return sum(1 for c, e in zip(codes, expected) if abs(c - e) > 1)


def wrong_codes(codes, expected):
    """Count of codes not equal to their expected code."""
    codes, expected = _check_pairs(codes, expected)
    return sum(1 for c, e in zip(codes, expected) if c != e)


# waveforms
def _as_trace(x, n, what):
    a = np.asarray(x, dtype=float)
    if a.ndim != 1 or a.size != n:
        raise ValueError(f"{what}: {a.size} samples, expected {n}")
    if not np.all(np.isfinite(a)):
        raise ValueError(f"{what}: non-finite samples")
    return a


def sample_at_edges(t, clk, sigs, vth, edge="rise"):
    """Sample signals at the clock's edges.

    The edges are the instants where clk crosses vth in the given direction ("rise": from not
    above vth to above it; "fall": the reverse), linearly interpolated between samples. Each
    signal is interpolated at those instants and read as 1 when above vth.

    Returns (edge_times, bits): edge_times a numpy array, bits a list with one list of 0/1 a
    signal, in the order of sigs. No edge gives empty lists (the caller's count then fails).
    """
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")
    vth = float(vth)
    if not math.isfinite(vth):
        raise ValueError("vth is not finite")
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or t.size < 2:
        raise ValueError("time needs at least two samples")
    if not np.all(np.isfinite(t)) or np.any(np.diff(t) < 0):
        raise ValueError("time must be finite and non-decreasing")
    n = t.size
    clk = _as_trace(clk, n, "clk")
    traces = [_as_trace(s, n, f"signal {i}") for i, s in enumerate(sigs)]

    above = clk > vth
    if edge == "rise":
        idx = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        idx = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = t[idx], t[idx + 1]
    c0, c1 = clk[idx], clk[idx + 1]
    te = t0 + (vth - c0) * (t1 - t0) / (c1 - c0)   # c1 != c0 at a crossing
    bits = [[int(v > vth) for v in np.interp(te, t, s)] for s in traces]
    return te, bits


def bits_to_codes(bit_lists):
    """Codes from bit lists, most significant bit's list first: one code an edge."""
    if bit_lists is None or len(bit_lists) == 0:
        raise ValueError("no bit lists")
    lengths = {len(b) for b in bit_lists}
    if len(lengths) != 1:
        raise ValueError(f"bit lists of unequal lengths {sorted(lengths)}")
    codes = []
    for column in zip(*bit_lists):
        code = 0
        for b in column:
            if isinstance(b, bool) or b not in (0, 1):
                raise ValueError(f"bit {b!r} is not 0 or 1")
            code = 2 * code + int(b)
        codes.append(code)
    return codes


def _norm_name(name):
    """A vector name as ngspice may write it: case-insensitive, v(x) read as x."""
    s = name.strip().lower()
    if s.startswith("v(") and s.endswith(")"):
        s = s[2:-1]
    return s


def read_wrdata(path, names):
    """Read an ngspice wrdata file of the vectors names into {"time": t, name: values, ...}.

    Two layouts: a time column before each vector (time, a, time, b, ...: wrdata's default), or
    one time column (time, a, b, ...: with `set wr_singlescale`). `set wr_vecnames` adds a
    header line, which must name the same vectors in the same order (v(x) and x are one name).
    Raises on a missing file, an empty file, a column count that fits neither layout, rows of
    unequal length, a non-numeric field, a header that names other vectors, or time columns
    that differ.
    """
    names = list(names)
    if not names:
        raise ValueError("no vector names")
    if "time" in (_norm_name(n) for n in names):
        raise ValueError("'time' is the scale, not a vector name")
    with open(path, encoding="ascii") as f:
        lines = [ln.split() for ln in f]
    lines = [ln for ln in lines if ln]
    if not lines:
        raise ValueError(f"{path}: empty file")

    header = None
    try:
        float(lines[0][0])
    except ValueError:
        header, lines = lines[0], lines[1:]
    if not lines:
        raise ValueError(f"{path}: no data rows")

    ncol = len(lines[0])
    nvec = len(names)
    if ncol == 2 * nvec:
        layout = "pairs"
    elif ncol == nvec + 1:
        layout = "single"
    else:
        raise ValueError(f"{path}: {ncol} columns for {nvec} vectors")

    rows = []
    for i, ln in enumerate(lines):
        if len(ln) != ncol:
            raise ValueError(f"{path}: data row {i + 1} has {len(ln)} fields, not {ncol}")
        try:
            rows.append([float(x) for x in ln])
        except ValueError as e:
            raise ValueError(f"{path}: data row {i + 1}: {e}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: non-finite values")

    if layout == "pairs":
        time_cols, value_cols = list(range(0, ncol, 2)), list(range(1, ncol, 2))
    else:
        time_cols, value_cols = [0], list(range(1, ncol))

    if header is not None:
        if len(header) != ncol:
            raise ValueError(f"{path}: header has {len(header)} names for {ncol} columns")
        if any(_norm_name(header[c]) != "time" for c in time_cols):
            raise ValueError(f"{path}: header {header} has no time column where expected")
        got = [_norm_name(header[c]) for c in value_cols]
        if got != [_norm_name(n) for n in names]:
            raise ValueError(f"{path}: header names {got}, expected {names}")

    t = data[:, time_cols[0]]
    for c in time_cols[1:]:
        if not np.array_equal(data[:, c], t):
            raise ValueError(f"{path}: time columns differ")
    out = {"time": t}
    for name, c in zip(names, value_cols):
        out[name] = data[:, c]
    return out


# transition levels
def bisect_trip(decide: Callable[[float], bool], lo, hi, n, check_ends=True):
    """Trip point of a comparator by bisection.

    decide(v) is True when the comparator reads 'above' at input v. With check_ends both ends are
    checked first: decide(lo) must be False and decide(hi) True, or ValueError. Then n halvings of
    [lo, hi]; returns the middle of the last interval (within (hi - lo) / 2**(n + 1) of the trip
    point). Without check_ends a trip point that every halving placed on one side, at or beyond
    the window's end, raises instead.
    """
    found = bisect_many(lambda v: [decide(v[0])], [lo], [hi], n, check_ends)
    return found[0]


def bisect_many(decide_all: Callable[[Sequence[float]], Sequence[bool]], lo, hi, n,
                check_ends=True):
    """Trip points of several comparators at once, each bisected on its own input.

    decide_all(v) takes one input per comparator and returns one decision per comparator (True
    = 'above'), from a single simulation. lo and hi are per-comparator ends. With check_ends both
    ends are checked first, in two calls, and must straddle every trip point, or ValueError names
    the comparators that do not. Then n halvings; returns the middles of the last intervals.
    Without check_ends the two calls are saved, and a comparator whose every decision went the
    same way, so that its trip point lies in the window's first or last step or beyond, raises.
    """
    lo = [float(x) for x in lo]
    hi = [float(x) for x in hi]
    m = len(lo)
    if m == 0 or len(hi) != m:
        raise ValueError(f"need as many lo as hi ends, got {len(lo)} and {len(hi)}")
    if not all(math.isfinite(a) and math.isfinite(b) and a < b for a, b in zip(lo, hi)):
        raise ValueError("need finite lo < hi for every comparator")
    if isinstance(n, bool) or not isinstance(n, numbers.Integral) or n < 1:
        raise ValueError(f"n must be a positive integer, got {n!r}")

    def call(v):
        d = list(decide_all(list(v)))
        if len(d) != m:
            raise ValueError(f"{len(d)} decisions for {m} comparators")
        return [_decision(x, f"comparator {i + 1} at {v[i]}") for i, x in enumerate(d)]

    if check_ends:
        at_lo, at_hi = call(lo), call(hi)
        bad = [i + 1 for i in range(m) if at_lo[i] or not at_hi[i]]
        if bad:
            raise ValueError(f"ends do not straddle the trip point of comparators {bad}")
    seen = [set() for _ in range(m)]
    for _ in range(int(n)):
        mid = [0.5 * (a + b) for a, b in zip(lo, hi)]
        for i, above in enumerate(call(mid)):
            seen[i].add(above)
            if above:
                hi[i] = mid[i]
            else:
                lo[i] = mid[i]
    if not check_ends:
        bad = [i + 1 for i in range(m) if len(seen[i]) < 2]
        if bad:
            raise ValueError(f"the trip points of comparators {bad} lie at or beyond the ends of "
                             "their windows")
    return [0.5 * (a + b) for a, b in zip(lo, hi)]


def _decision(d, where):
    if not isinstance(d, (bool, np.bool_)):
        raise ValueError(f"decision at {where} is {d!r}, not True or False")
    return bool(d)


def dnl_inl(levels: Sequence[float]):
    """DNL and INL from the 15 transition levels T1..T15 (volts), against the end-point line.

    LSB = (T15 - T1) / 14; DNL_k = (T_{k+1} - T_k) / LSB - 1 for k = 1..14;
    INL_k = (T_k - (T1 + (k - 1) LSB)) / LSB for k = 1..15.
    Returns (dnl list, inl list, worst |DNL|, worst |INL|, lsb). Raises on a count other than 15,
    non-finite levels, or levels that make LSB <= 0.
    """
    t = np.asarray(levels, dtype=float)
    if t.ndim != 1 or t.size != NTRANS:
        raise ValueError(f"{t.size} transition levels, expected {NTRANS}")
    if not np.all(np.isfinite(t)):
        raise ValueError("non-finite transition level")
    lsb = (t[-1] - t[0]) / (NTRANS - 1)
    if not lsb > 0:
        raise ValueError(f"LSB = {lsb} <= 0: T15 is not above T1")
    dnl = np.diff(t) / lsb - 1.0
    inl = (t - (t[0] + np.arange(NTRANS) * lsb)) / lsb
    return (dnl.tolist(), inl.tolist(), float(np.max(np.abs(dnl))),
            float(np.max(np.abs(inl))), float(lsb))
