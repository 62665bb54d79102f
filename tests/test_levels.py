"""Run from the repository's top folder: python3 -m pytest tests"""

import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from himara import bench, chain, levels  # noqa: E402

T = 10e-9


def test_analysis_temp():
    log = "Doing analysis at TEMP = -20.000000 and TNOM = 27.000000\n"
    assert bench.analysis_temp(log) == -20.0
    assert bench.analysis_temp(log + log) == -20.0
    assert bench.analysis_temp("Doing analysis at TEMP = 85.000000 and TNOM = 27\n") == 85.0
    with pytest.raises(ValueError):
        bench.analysis_temp("Doing analysis at TEMP = 27.0\n" + log)     # two temperatures
    with pytest.raises(ValueError):
        bench.analysis_temp("no such line\n")


def test_check_temp(tmp_path):
    p = tmp_path / "x.log"
    p.write_text("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n")
    bench.check_temp(p, 27)
    with pytest.raises(RuntimeError):
        bench.check_temp(p, 85)
    with pytest.raises(FileNotFoundError):
        bench.check_temp(tmp_path / "none.log", 27)


def test_fs_error_lsb():
    assert levels.fs_error_lsb(0.3875) == pytest.approx(0.5)
    assert levels.fs_error_lsb(0.3625) == pytest.approx(-0.5)
    assert levels.fs_error_lsb(0.375) == pytest.approx(0.0, abs=1e-12)
    assert levels.fs_error_lsb(0.38, ideal=0.4, lsb=0.01) == pytest.approx(-2.0)
    with pytest.raises(ValueError):
        levels.fs_error_lsb(float("nan"))


def test_windows():
    centres = [0.025 * k + 0.001 * (k % 3) for k in range(1, 16)]
    lo, hi = levels.windows(centres, 0.02)
    assert lo[0] == pytest.approx(0.006) and hi[0] == pytest.approx(0.046)
    assert lo[14] == pytest.approx(0.355) and hi[14] == pytest.approx(0.395)
    assert all(h - l == pytest.approx(0.04) for l, h in zip(lo, hi))
    # each window follows its own centre, not k x 25 mV
    assert [0.5 * (l + h) for l, h in zip(lo, hi)] == pytest.approx(centres)
    for bad in ((centres[:14], 0.02), (centres, 0), (centres, -0.01), (centres, 0.5),
                (centres[:14] + [float("nan")], 0.02)):
        with pytest.raises(ValueError):
            levels.windows(*bad)


def test_mv_line():
    assert levels.mv_line("levels_mv", [0.025, 0.05012]) == "levels_mv: 25.00 50.12"
    assert "=" not in levels.mv_line("x", [0.1])
    for bad in ([], [float("nan")]):
        with pytest.raises(ValueError):
            levels.mv_line("x", bad)


def _setting(tmp_path):
    for name in ("h.spice", "n.spice"):
        (tmp_path / name).write_text("*\n")
    env = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(tmp_path / "h.spice"),
           "SIGNOFF_NETLIST": str(tmp_path / "n.spice"), "SIGNOFF_VDD": "1.08",
           "SIGNOFF_VDDD": "1.2", "SIGNOFF_TEMP": "85", "SIGNOFF_CORNER": "tt"}
    return bench.Setting(env)


def test_levels_deck_wiring(tmp_path):
    vins = [0.01 * k for k in range(1, 16)]
    lines, vdd, vddd = levels.levels_deck(_setting(tmp_path), vins, 21, "t")
    assert (vdd, vddd) == (1.08, 1.2)
    text = "\n".join(lines)
    # VIN k at its own level through Rs into T/H k; slice k on T/H k's output and on tap k
    for k in range(1, 16):
        assert f"VVIN{k} vin{k}_s 0 pwl(0 {vins[k - 1]:.7f})" in lines
        assert f"RVIN{k} vin{k}_s vin{k} {bench.RS_OHM}" in lines
        assert re.search(rf"^xth{k} vin{k} vh{k} trk{k} trkb{k} ", text, re.M)
        assert re.search(rf"^xs{k} vh{k} t{k} vbp vlb rst eq lat q{k} ", text, re.M)
        assert re.search(rf"^xph{k} \S+ clko{k} trk_i \S+ \S+ \S+ trk{k} trkb{k} ", text, re.M)
    # the ladder's ports run TOP T15 .. T1 VSSA
    assert "xlad top t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 0 himara_ladder" in lines
    # one driver for the slices' RST, LAT and EQ; the others' inputs held low
    assert len(re.findall(r" rst lat eq vddd 0 himara_phases", text)) == 1
    assert len(re.findall(r"^xph\d+ 0 clko\d+ trk_i 0 0 0 ", text, re.M)) == 14
    # the core's order first: T/H 1, DAC, VLB, ladder, drivers 1, slices 1..15
    inst = [ln.split()[0] for ln in lines if ln.startswith("x")]
    assert inst[:20] == ["xth1", "xdac", "xvlb", "xlad", "xph1"] + [f"xs{k}" for k in range(1, 16)]
    assert len(inst) == 20 + 28
    # the controller's lines as in the chain
    for ln in chain.phase_lines(1.2, bench.T_CONV):
        assert ln in lines
    # the run's supplies, the analog one alone moved
    assert "VDDA vdda 0 1.08" in lines and "VDDD vddd 0 1.2" in lines


@pytest.mark.parametrize("bad", [[0.1] * 14, [0.1] * 16, [0.1] * 14 + [float("nan")]])
def test_levels_deck_bad_inputs(tmp_path, bad):
    with pytest.raises(ValueError):
        levels.levels_deck(_setting(tmp_path), bad, 15, "t")



class FakeLevels:
    """15 comparators that trip at their tap + offset k; the taps sit 1 % above k x 25 mV."""

    def __init__(self, offsets, calls):
        self.offsets, self.calls = offsets, calls
        self.taps = [1.01 * 0.025 * k for k in range(1, 16)]

    def __call__(self, s, trim_code, tag, **kwargs):
        return self

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        pass

    def start(self):
        self.calls.append("start")

    def taps_dc(self):
        return list(self.taps)

    def above(self, vins, repeats=None):
        self.calls.append(repeats)
        return [v > t + o for v, t, o in zip(vins, self.taps, self.offsets)]

    def check_temp(self, want):
        self.temp = want


def test_transition_levels_known_answers(monkeypatch, tmp_path):
    offsets = [0.001 * (k % 5) - 0.008 + 0.0002 * k for k in range(1, 16)]
    calls = []
    fake = FakeLevels(offsets, calls)
    monkeypatch.setattr(levels, "Levels", fake)
    tk, taps = levels.transition_levels(_setting(tmp_path), 16, 0.02, 5)
    assert taps == fake.taps and fake.temp == 85
    assert tk == pytest.approx([t + o for t, o in zip(fake.taps, offsets)], abs=0.04 / 2 ** 6)
    # the operating point first, then the halvings alone; the ends are not simulated
    assert calls == ["start"] + [None] * 5


def test_transition_levels_outside_window_raises(monkeypatch, tmp_path):
    offsets = [0.0] * 14 + [-0.025]                       # T15 25 mV below its tap
    monkeypatch.setattr(levels, "Levels", FakeLevels(offsets, []))
    with pytest.raises(ValueError, match="15"):
        levels.transition_levels(_setting(tmp_path), 16, 0.02, 5)


def test_transition_levels_window_centre_both_ways(monkeypatch, tmp_path):
    offsets = [-0.008] * 14 + [-0.025]                    # T15 25 mV below its tap
    monkeypatch.setattr(levels, "Levels", FakeLevels(offsets, []))
    tk, taps = levels.transition_levels(_setting(tmp_path), 16, 0.02, 5, centre=-0.008)
    assert tk[14] - taps[14] == pytest.approx(-0.025, abs=0.04 / 2 ** 6)
    offsets = [-0.008] * 14 + [0.015]                     # above the shifted window's top
    monkeypatch.setattr(levels, "Levels", FakeLevels(offsets, []))
    with pytest.raises(ValueError, match="15"):
        levels.transition_levels(_setting(tmp_path), 16, 0.02, 5, centre=-0.008)
