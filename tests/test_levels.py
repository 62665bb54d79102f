"""Tests of himara.levels: the read time, the reading of decisions and temperatures,
the full-scale error, the bisection windows and the levels deck's wiring.
Run from the repository's top folder: python3 -m pytest tests
"""

import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from himara import bench, chain, levels  # noqa: E402

T = 10e-9


def test_read_time_is_late_in_the_last_conversion():
    # the chain's two conversions, read at 95 % of the second: LAT high (75 - 100 %)
    assert levels.read_time(T) == pytest.approx(19.5e-9)
    assert levels.read_time(5e-9) == pytest.approx(9.75e-9)


def test_read_decisions_known_answers_both_orders():
    log = "q1 = 1.19\nq2 = 0.001\nq3 = 0.9\n"
    assert levels.read_decisions(log, ["q1", "q2", "q3"], 1.2) == [True, False, True]
    assert levels.read_decisions(log, ["q2", "q1"], 1.2) == [False, True]
    # the threshold follows VDDD: 0.9 V is a 1 at 1.2 V and undecided at 1.5 V
    with pytest.raises(ValueError):
        levels.read_decisions(log, ["q3"], 1.5)


@pytest.mark.parametrize("log", ["q1 = 0.6\n", "q2 = 1.2\n", "", "q1 = abc\n"])
def test_read_decisions_undecided_or_missing_raises(log):
    with pytest.raises((ValueError, RuntimeError)):
        levels.read_decisions(log, ["q1"], 1.2)


def test_read_decisions_bad_arguments():
    with pytest.raises(ValueError):
        levels.read_decisions("q1 = 1.2\n", [], 1.2)
    with pytest.raises(ValueError):
        levels.read_decisions("q1 = 1.2\n", ["q1"], 0)


def test_analysis_temp():
    log = "Doing analysis at TEMP = -20.000000 and TNOM = 27.000000\n"
    assert levels.analysis_temp(log) == -20.0
    assert levels.analysis_temp(log + log) == -20.0
    assert levels.analysis_temp("Doing analysis at TEMP = 85.000000 and TNOM = 27\n") == 85.0
    with pytest.raises(ValueError):
        levels.analysis_temp("Doing analysis at TEMP = 27.0\n" + log)     # two temperatures
    with pytest.raises(ValueError):
        levels.analysis_temp("no such line\n")


def test_check_temp(tmp_path):
    p = tmp_path / "x.log"
    p.write_text("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n")
    levels.check_temp(p, 27)
    with pytest.raises(RuntimeError):
        levels.check_temp(p, 85)
    with pytest.raises(FileNotFoundError):
        levels.check_temp(tmp_path / "none.log", 27)


def test_fs_error_lsb():
    assert levels.fs_error_lsb(0.3875) == pytest.approx(0.5)
    assert levels.fs_error_lsb(0.3625) == pytest.approx(-0.5)
    assert levels.fs_error_lsb(0.375) == pytest.approx(0.0, abs=1e-12)
    assert levels.fs_error_lsb(0.38, ideal=0.4, lsb=0.01) == pytest.approx(-2.0)
    with pytest.raises(ValueError):
        levels.fs_error_lsb(float("nan"))


def test_windows():
    lo, hi = levels.windows(0.02)
    assert len(lo) == len(hi) == 15
    assert lo[0] == pytest.approx(0.005) and hi[0] == pytest.approx(0.045)
    assert lo[14] == pytest.approx(0.355) and hi[14] == pytest.approx(0.395)
    lo, hi = levels.windows(0.05)
    assert lo[0] == pytest.approx(-0.025) and hi[14] == pytest.approx(0.425)
    for bad in (0, -0.01, 0.5):
        with pytest.raises(ValueError):
            levels.windows(bad)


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
    lines, vddd = levels.levels_deck(_setting(tmp_path), vins, 21, "t")
    assert vddd == 1.2
    text = "\n".join(lines)
    # VIN k at its own level through Rs into T/H k; slice k on T/H k's output and on tap k
    for k in range(1, 16):
        assert f"VVIN{k} vin{k}_s 0 {vins[k - 1]:.7f}" in lines
        assert f"RVIN{k} vin{k}_s vin{k} {bench.RS_OHM}" in lines
        assert re.search(rf"^xth{k} vin{k} vh{k} trk{k} trkb{k} ", text, re.M)
        assert re.search(rf"^xs{k} vh{k} t{k} vbp rst eq lat q{k} ", text, re.M)
        assert re.search(rf"^xph{k} clk clko{k} trk_i rst_i lat_i eq_i trk{k} trkb{k} ", text, re.M)
    # the ladder's ports run TOP T15 .. T1 VSSA
    assert "xlad top t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 0 himara_ladder" in lines
    # one driver for the slices' RST, LAT and EQ
    assert len(re.findall(r" rst lat eq vddd 0 himara_phases", text)) == 1
    # the core's order first: T/H 1, DAC, ladder, drivers 1, slices 1..15
    inst = [ln.split()[0] for ln in lines if ln.startswith("x")]
    assert inst[:19] == ["xth1", "xdac", "xlad", "xph1"] + [f"xs{k}" for k in range(1, 16)]
    assert len(inst) == 19 + 28
    # the controller's lines as in the chain
    for ln in chain.phase_lines(1.2, bench.T_CONV):
        assert ln in lines
    # the run's supplies, the analog one alone moved
    assert "VDDA vdda 0 1.08" in lines and "VDDD vddd 0 1.2" in lines


@pytest.mark.parametrize("bad", [[0.1] * 14, [0.1] * 16, [0.1] * 14 + [float("nan")]])
def test_levels_deck_bad_inputs(tmp_path, bad):
    with pytest.raises(ValueError):
        levels.levels_deck(_setting(tmp_path), bad, 15, "t")

