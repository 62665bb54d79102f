"""Run from the repository's top folder: python3 -m pytest tests"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from himara import measure as m  # noqa: E402

CASES = ROOT / "tests" / "cases"
VEC = ["clk", "d1", "d0"]


# codes
def test_expected_code():
    assert [m.expected_code(v) for v in (0.0, 0.0249, 0.025, 0.075, 0.1999, 0.3751)] == \
        [0, 0, 1, 3, 7, 15]
    assert m.expected_code(-0.01) == 0 and m.expected_code(0.5) == 15      # clipped
    assert m.expected_code(0.3, lsb=0.05) == 6 and m.expected_code(0.3, lsb=0.0125) == 15
    assert m.expected_code(0.3, bits=3) == 7
    with pytest.raises(ValueError):
        m.expected_code(float("nan"))


def test_staircase_levels():
    lv = m.staircase_levels()
    assert len(lv) == 32
    assert lv[0] == pytest.approx(0.00625) and lv[-1] == pytest.approx(0.39375)
    assert [m.expected_code(v) for v in lv] == [i // 2 for i in range(32)]


def test_code_faults():
    stair = [i // 2 for i in range(32)]
    assert m.code_faults(stair) == 0
    no5 = [4 if c == 5 else c for c in stair]               # code 5 never seen
    assert m.code_faults(no5) == 1
    down = stair[:]
    down[10] = 3                                            # 4 4 3 5: one step down
    assert m.code_faults(down) == 1
    assert m.code_faults(stair[::-1]) == 15                 # all there, 15 steps down
    assert m.code_faults([0, 3, 2, 3]) == 13 + 1            # 13 missing, 1 step down


@pytest.mark.parametrize("bad", [[], [0, 16], [-1, 3], [2.5], ["3"], None])
def test_code_faults_bad_input(bad):
    with pytest.raises(ValueError):
        m.code_faults(bad)


def test_jump_and_wrong_codes():
    exp = [0, 5, 8, 12, 15]
    assert m.jump_faults([0, 6, 8, 11, 15], exp) == 0       # one away, either sign
    assert m.jump_faults([2, 5, 6, 12, 15], exp) == 2       # +2 and -2 both count
    assert m.wrong_codes([0, 6, 8, 11, 15], exp) == 2
    assert m.wrong_codes(exp, exp) == 0
    for f in (m.jump_faults, m.wrong_codes):
        with pytest.raises(ValueError):
            f([0, 1], [0, 1, 2])
        with pytest.raises(ValueError):
            f([], [])
        with pytest.raises(ValueError):
            f([0, 17], [0, 1])


# waveforms
def _clock_and_bit():
    """1 V clock, 1 ns period, rising through 0.5 V at 0.25 + k ns and falling at 0.75 + k ns;
    the bit is high from 0.5 to 1.5 ns and from 2.5 ns on: read 0 1 0 1 at the rises
    (0.25, 1.25, 2.25, 3.25 ns) and 1 0 1 1 at the falls (0.75, 1.75, 2.75, 3.75 ns)."""
    t = np.arange(0, 4.0001, 0.05) * 1e-9
    ph = (t * 1e9) % 1.0
    clk = np.clip(np.where(ph < 0.5, (ph - 0.15) / 0.2, (0.85 - ph) / 0.2), 0, 1)
    tn = t * 1e9
    bit = np.where(((tn >= 0.5) & (tn < 1.5)) | (tn >= 2.5), 1.0, 0.0)
    return t, clk, bit


def test_sample_at_edges_rise_and_fall():
    t, clk, bit = _clock_and_bit()
    te, bits = m.sample_at_edges(t, clk, [bit], 0.5, "rise")
    assert te * 1e9 == pytest.approx([0.25, 1.25, 2.25, 3.25], abs=1e-6)
    assert bits == [[0, 1, 0, 1]]
    te, bits = m.sample_at_edges(t, clk, [bit], 0.5, "fall")
    assert te * 1e9 == pytest.approx([0.75, 1.75, 2.75, 3.75], abs=1e-6)
    assert bits == [[1, 0, 1, 1]]


def test_sample_at_edges_interpolates():
    # one rise sampled coarsely: 0 V at 1 ns, 1 V at 2 ns, vth 0.3 V -> 1.3 ns, not a sample time
    te, _ = m.sample_at_edges([0.0, 1e-9, 2e-9, 3e-9], [0, 0, 1, 1], [], 0.3)
    assert te * 1e9 == pytest.approx([1.3])


@pytest.mark.parametrize("args", [
    ([0, 1, 2], [0, 1, 0], [[0, 1]], 0.5, "rise"),          # signal length
    ([0, 2, 1], [0, 1, 0], [], 0.5, "rise"),                # time goes back
    ([0, 1, 2], [0, np.nan, 0], [], 0.5, "rise"),           # garbled clock
    ([0, 1, 2], [0, 1, 0], [], 0.5, "up"),                  # no such edge
    ([0], [0], [], 0.5, "rise"),                            # one sample
])
def test_sample_at_edges_bad_input(args):
    with pytest.raises(ValueError):
        m.sample_at_edges(*args)


def test_bits_to_codes():
    assert m.bits_to_codes([[0, 1, 1], [1, 0, 1]]) == [1, 2, 3]     # MSB list first
    assert m.bits_to_codes([[1], [0], [0], [0]]) == [8]
    for bad in ([], [[0, 1], [1]], [[0, 2]]):
        with pytest.raises(ValueError):
            m.bits_to_codes(bad)


# ngspice records (tests/cases/record.sp wrote record_*.txt)
@pytest.mark.parametrize("name", ["record_pairs.txt", "record_single.txt"])
def test_read_wrdata_record(name):
    rec = m.read_wrdata(CASES / name, VEC)
    assert set(rec) == {"time", "clk", "d1", "d0"}
    t = rec["time"]
    assert t[0] == 0 and t[-1] == pytest.approx(10e-9)
    # d1 low and d0 high at 0.5 ns: the columns are not swapped
    assert np.interp(0.5e-9, t, rec["d1"]) < 0.1 and np.interp(0.5e-9, t, rec["d0"]) > 1.1
    _, bits = m.sample_at_edges(t, rec["clk"], [rec["d1"], rec["d0"]], 0.6, "rise")
    assert m.bits_to_codes(bits) == [1, 2, 3, 0, 2]
    _, bits = m.sample_at_edges(t, rec["clk"], [rec["d1"], rec["d0"]], 0.6, "fall")
    assert m.bits_to_codes(bits) == [2, 3, 0, 2, 1]


def test_read_wrdata_v_names():
    rec = m.read_wrdata(CASES / "record_single.txt", ["v(clk)", "V(d1)", "d0"])
    assert set(rec) == {"time", "v(clk)", "V(d1)", "d0"}


@pytest.mark.parametrize("name, exc", [
    ("no_such_record.txt", FileNotFoundError),
    ("wrdata_empty.txt", ValueError),
    ("wrdata_header_only.txt", ValueError),
    ("wrdata_text_field.txt", ValueError),
    ("wrdata_columns.txt", ValueError),
    ("wrdata_short_row.txt", ValueError),
    ("wrdata_header_names.txt", ValueError),
    ("wrdata_time_columns.txt", ValueError),
])
def test_read_wrdata_bad_input(name, exc):
    with pytest.raises(exc):
        m.read_wrdata(CASES / name, VEC)


def test_read_wrdata_wrong_names():
    with pytest.raises(ValueError):
        m.read_wrdata(CASES / "record_pairs.txt", ["clk", "d1"])      # 6 columns, 2 vectors


# bisection
def test_bisect_trip_known_answer():
    trip = 0.3612345
    calls = []

    def decide(v):
        calls.append(v)
        return v > trip

    got = m.bisect_trip(decide, 0.0, 0.4, 20)
    assert abs(got - trip) <= 0.4 / 2 ** 21
    assert calls[:2] == [0.0, 0.4] and len(calls) == 22           # both ends first, then n


def test_bisect_trip_resolution_follows_n():
    trip = 0.1
    got = m.bisect_trip(lambda v: v > trip, 0.0, 0.4, 3)          # intervals of 0.05
    assert got == pytest.approx(0.125)


@pytest.mark.parametrize("decide", [
    lambda v: v < 0.2,          # swapped sign: the ends do not straddle
    lambda v: True,             # reads above at lo
    lambda v: False,            # never reads above
    lambda v: None,             # garbled decision
])
def test_bisect_trip_bad_ends(decide):
    with pytest.raises(ValueError):
        m.bisect_trip(decide, 0.0, 0.4, 10)


def test_bisect_trip_bad_args():
    with pytest.raises(ValueError):
        m.bisect_trip(lambda v: v > 0.2, 0.4, 0.0, 10)
    with pytest.raises(ValueError):
        m.bisect_trip(lambda v: v > 0.2, 0.0, 0.4, 0)


# DNL / INL
def _levels(steps_lsb, lsb=0.025, t1=0.025):
    """T1..T15 from 14 step widths in LSB."""
    return list(t1 + lsb * np.concatenate([[0.0], np.cumsum(steps_lsb)]))


def test_dnl_inl_ideal_with_gain_and_offset():
    lv = [0.011 + 0.03 * k for k in range(1, 16)]
    dnl, inl, wd, wi, lsb = m.dnl_inl(lv)
    assert lsb == pytest.approx(0.03)                              # (T15 - T1) / 14
    assert np.allclose(dnl, 0, atol=1e-12) and np.allclose(inl, 0, atol=1e-12)
    assert len(dnl) == 14 and len(inl) == 15


@pytest.mark.parametrize("sign", [1, -1])
def test_dnl_inl_single_wide_step_both_orders(sign):
    # step 3 wider by 0.6 LSB, step 6 narrower by 0.6, step 9 narrower by 0.2, step 12 wider by
    # 0.2: the end points stay 14 LSB apart, so LSB = 25 mV exactly. sign = -1 mirrors it.
    steps = np.ones(14)
    for k, d in ((3, 0.6), (6, -0.6), (9, -0.2), (12, 0.2)):
        steps[k - 1] += sign * d
    dnl, inl, wd, wi, lsb = m.dnl_inl(_levels(steps))
    assert lsb == pytest.approx(0.025)
    want_dnl = np.zeros(14)
    for k, d in ((3, 0.6), (6, -0.6), (9, -0.2), (12, 0.2)):
        want_dnl[k - 1] = sign * d
    assert dnl == pytest.approx(list(want_dnl), abs=1e-9)
    want_inl = np.zeros(15)
    want_inl[3:6] = 0.6 * sign          # T4..T6
    want_inl[9:12] = -0.2 * sign        # T10..T12
    assert inl == pytest.approx(list(want_inl), abs=1e-9)
    assert wd == pytest.approx(0.6) and wi == pytest.approx(0.6)


def test_dnl_inl_worst_is_largest_magnitude_in_both_orders():
    # positive DNL 0.3 against negative -0.45, and the mirror: |DNL| 0.45 either way
    for sign in (1, -1):
        steps = np.ones(14)
        steps[1] += 0.3 * sign
        steps[7] -= 0.45 * sign
        steps[12] += 0.15 * sign
        _, _, wd, _, _ = m.dnl_inl(_levels(steps))
        assert wd == pytest.approx(0.45)


@pytest.mark.parametrize("levels", [
    [0.025 * k for k in range(1, 15)],                     # 14 levels
    [0.025 * k for k in range(1, 17)],                     # 16 levels
    [0.025 * k for k in range(1, 15)] + [float("nan")],    # garbled
    [0.025 * k for k in range(15, 0, -1)],                 # falling: LSB < 0
    [0.1] * 15,                                            # LSB = 0
])
def test_dnl_inl_bad_input(levels):
    with pytest.raises(ValueError):
        m.dnl_inl(levels)


# bisect_many
def _comparators(trips):
    """Ideal comparators with the given trip points, decided together as one simulation is."""
    calls = []

    def decide_all(v):
        calls.append(list(v))
        return [x > t for x, t in zip(v, trips)]
    return decide_all, calls


def test_bisect_many_known_answers_unequal_both_orders():
    for trips in ([0.0251, 0.2037, 0.3712], [0.3712, 0.2037, 0.0251]):
        decide_all, calls = _comparators(trips)
        lo = [t - 0.02 for t in (0.025, 0.2, 0.375)][::1 if trips[0] < 0.1 else -1]
        hi = [x + 0.04 for x in lo]
        got = m.bisect_many(decide_all, lo, hi, 12)
        for g, t in zip(got, trips):
            assert abs(g - t) < 0.04 / 2 ** 12          # a factor of 2 in the step fails this
        assert len(calls) == 2 + 12                      # both ends, then one call a halving


def test_bisect_many_sign_of_decision():
    # a comparator that reads 'above' below its trip point (swapped sign) must not pass
    decide_all = lambda v: [x < 0.2 for x in v]         # noqa: E731
    with pytest.raises(ValueError, match="comparators \\[1\\]"):
        m.bisect_many(decide_all, [0.18], [0.22], 8)


@pytest.mark.parametrize("args", [
    ([], [], 4),                       # nothing to bisect
    ([0.1, 0.2], [0.3], 4),            # ends of unequal length
    ([0.3], [0.1], 4),                 # lo above hi
    ([0.1], [0.3], 0),                 # no halvings
    ([float("nan")], [0.3], 4),        # garbled end
])
def test_bisect_many_bad_args(args):
    decide_all, _ = _comparators([0.2])
    with pytest.raises(ValueError):
        m.bisect_many(decide_all, *args)


def test_bisect_many_garbled_decisions():
    with pytest.raises(ValueError):
        m.bisect_many(lambda v: [0.5 for _ in v], [0.1], [0.3], 4)      # not a bool
    with pytest.raises(ValueError):
        m.bisect_many(lambda v: [True], [0.1, 0.2], [0.3, 0.4], 4)      # too few decisions


def test_bisect_many_without_ends_known_answers_and_calls():
    trips = [0.0123, -0.0071]
    calls = []

    def decide(v):
        calls.append(list(v))
        return [x > t for x, t in zip(v, trips)]

    found = m.bisect_many(decide, [-0.02, -0.02], [0.02, 0.02], 5, check_ends=False)
    assert len(calls) == 5
    assert found == pytest.approx(trips, abs=0.04 / 2 ** 6)


@pytest.mark.parametrize("trip", [0.0199, 0.03, -0.0199, -0.03])
def test_bisect_many_without_ends_raises_at_or_beyond_an_end(trip):
    with pytest.raises(ValueError, match="comparators \\[2\\]"):
        m.bisect_many(lambda v: [v[0] > 0.001, v[1] > trip], [-0.02, -0.02], [0.02, 0.02],
                            5, check_ends=False)


def test_bisect_trip_without_ends():
    assert m.bisect_trip(lambda v: v > 0.3751, 0.355, 0.395, 5, check_ends=False) == \
        pytest.approx(0.3751, abs=0.04 / 2 ** 6)
    with pytest.raises(ValueError):
        m.bisect_trip(lambda v: v > 0.40, 0.355, 0.395, 5, check_ends=False)
