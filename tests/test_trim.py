"""Run from the repository's top folder: python3 -m pytest tests"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import model  # noqa: E402
from himara import bench, chain, trim  # noqa: E402

STEP = 1 / 102.5           # full-scale step of one trim code, share of the middle


def test_level_half_a_step_below_the_top_transition():
    assert trim.LEVEL == pytest.approx(0.375 * (1 - STEP / 2))
    assert chain.STEP == pytest.approx(STEP)


# the search
def _die(fs_error):
    """A converter whose top transition is T15(code) = 0.375 (1 + fs_error + STEP (code - 15.5));
    returns T15 as a function of the code."""
    return lambda code: 0.375 * (1 + fs_error + STEP * (code - 15.5))


def _reads_below_15(t15, level, calls):
    def f(code):
        calls.append(code)
        return level < t15(code)
    return f


@pytest.mark.parametrize("target", [1, 2, 14, 15, 16, 17, 30, 31])
def test_search_level_just_below_and_above(target):
    t15 = _die(0.013)
    # just below T15(target) (and above T15(target - 1)): target is the lowest code below 15
    calls = []
    r = trim.search(_reads_below_15(t15, t15(target) - 1e-6, calls))
    assert (r.code, r.evaluations) == (target, 5 if target < 31 else 6)
    assert len(calls) == r.evaluations == len(set(calls))
    # just above T15(target): target itself reads 15, the next code is the answer
    if target < 30:
        r = trim.search(_reads_below_15(t15, t15(target) + 1e-6, []))
        assert r.code == target + 1


def test_search_every_target():
    for target in range(1, 32):
        r = trim.search(lambda c, target=target: c >= target)
        assert r.code == target


def test_search_out_of_range_at_both_ends():
    # below 15 already at code 0: the die is above the trim range
    calls = []
    with pytest.raises(trim.TrimRangeError, match="code 0"):
        trim.search(lambda c: calls.append(c) or True)
    assert calls == [15, 7, 3, 1, 0]
    # never below 15, code 31 included: below the trim range
    calls = []
    with pytest.raises(trim.TrimRangeError, match="code 31"):
        trim.search(lambda c: calls.append(c) or False)
    assert calls == [15, 23, 27, 29, 30, 31]
    # the same at a narrower range's ends
    with pytest.raises(trim.TrimRangeError):
        trim.search(lambda c: c >= 4, lo=4, hi=7)
    with pytest.raises(trim.TrimRangeError):
        trim.search(lambda c: c >= 8, lo=4, hi=7)
    r = trim.search(lambda c: c >= 5, lo=4, hi=7)
    assert (r.code, r.evaluations) == (5, 2)


def test_search_tester_level():
    # The tester's level on a die 4.1 steps of full scale high:
    # T15(c) = 0.375 (1 + STEP (c - 15.5 + 4.1)) is above the level from c = 11 (c > 10.9).
    r = trim.search(_reads_below_15(_die(4.1 * STEP), trim.LEVEL, []))
    assert (r.code, r.evaluations) == (11, 5)
    # the same die 4.1 steps low needs code 20 (c > 19.1); a swapped sign would give 11
    r = trim.search(_reads_below_15(_die(-4.1 * STEP), trim.LEVEL, []))
    assert r.code == 20


@pytest.mark.parametrize("kwargs", [dict(lo=5, hi=5), dict(lo=0.0, hi=31), dict(lo=0, hi=True)])
def test_search_bad_args(kwargs):
    with pytest.raises(ValueError):
        trim.search(lambda c: c > 3, **kwargs)


def test_search_garbled_reading():
    with pytest.raises(ValueError):
        trim.search(lambda c: 1 if c > 3 else 0)


# on the transistors of the lighter chain
class FakeChain:
    """Slice 15 of a die whose T15(code) = 0.375 (1 + offset + STEP (code - 15.5)); it reads 1
    above T15. Records what the routine asks of it."""

    def __init__(self, offset, calls):
        self.offset, self.calls = offset, calls

    def __call__(self, s, vin, trim_code, tag, at_trim_conditions, **kwargs):
        self.vin, self.code, self.at_trim = vin, trim_code, at_trim_conditions
        return self

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        pass

    def above(self, vin=None, trim_code=None, repeats=None):
        self.code = self.code if trim_code is None else trim_code
        self.calls.append((self.vin, self.code))
        return self.vin > 0.375 * (1 + self.offset + STEP * (self.code - 15.5))

    def check_temp(self, want):
        self.temp = want


def _setting(tmp_path):
    for name in ("h.spice", "n.spice"):
        (tmp_path / name).write_text("*\n")
    env = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(tmp_path / "h.spice"),
           "SIGNOFF_NETLIST": str(tmp_path / "n.spice"), "SIGNOFF_VDD": "1.08",
           "SIGNOFF_VDDD": "1.08", "SIGNOFF_TEMP": "-20", "SIGNOFF_CORNER": "slow"}
    return bench.Setting(env)


def test_on_chain_known_answers_both_signs(monkeypatch, tmp_path):
    calls = []
    fake = FakeChain(4.1 * STEP, calls)                 # 4.1 steps high: code 11
    monkeypatch.setattr(chain, "Chain", fake)
    r = trim.on_chain(_setting(tmp_path))
    assert r.code == 11 and fake.at_trim and fake.temp == 27
    assert [c[1] for c in calls] == [15, 7, 11, 9, 10]
    assert all(c[0] == pytest.approx(trim.LEVEL) for c in calls)
    monkeypatch.setattr(chain, "Chain", FakeChain(-4.1 * STEP, []))
    assert trim.on_chain(_setting(tmp_path)).code == 20


@pytest.mark.parametrize("offset", [0.2, -0.2])
def test_on_chain_out_of_range_raises(monkeypatch, tmp_path, offset):
    monkeypatch.setattr(chain, "Chain", FakeChain(offset, []))
    with pytest.raises(trim.TrimRangeError):
        trim.on_chain(_setting(tmp_path))


# on the model
def _model_die(segment_ohm):
    """A model die whose T15 is 15 x R_seg x u (87 + code) with u = 3 uA."""
    return model.Parameters(
        segment_ohm=segment_ohm, gradient=0.0, unit_current=3e-6, trim_code=16,
        hold=(0.0, 1.0, 0.0), ktc_noise=0.0, track_levels=(0.0, 0.4), track_tau=(0.0, 0.0),
        offset=(0.0, 0.0, 0.0), memory=(0.0, 0.0, 0.0), comparator_noise=0.0,
        regeneration_tau=50e-12, decision_time=0.4e-9, decision_overdrive=1e-3)


def _segment_for(t15, code):
    return t15 / (15 * 3e-6 * (87 + code))


@pytest.mark.parametrize("target", [1, 16, 31])
def test_on_model_level_just_below_and_above(target):
    # T15 of code `target` just above the level: target is the answer; just below: the next
    assert trim.on_model(_model_die(_segment_for(trim.LEVEL + 1e-6, target))).code == target
    if target < 31:
        assert trim.on_model(_model_die(_segment_for(trim.LEVEL - 1e-6, target))).code == \
            target + 1


def test_on_model_out_of_range_at_both_ends():
    with pytest.raises(trim.TrimRangeError, match="code 0"):
        trim.on_model(_model_die(_segment_for(trim.LEVEL + 1e-6, 0)))
    with pytest.raises(trim.TrimRangeError, match="code 31"):
        trim.on_model(_model_die(_segment_for(trim.LEVEL - 1e-6, 31)))
