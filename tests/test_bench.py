"""These tests need ngspice on the PATH, as every bench does."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from himara import bench, measure  # noqa: E402

T = 10e-9


def _comparator_deck(threshold=0.3):
    """VIN through an RC of 0.1 ns into a comparator that reads at 1.2 V when VIN is above the
    threshold; the input steps at each conversion's start."""
    return ["* comparator", "vvin vs 0 pwl(0 0.1)", "r1 vs vin 1k", "c1 vin 0 0.1p",
            f"bq q 0 v = v(vin) > {threshold} ? 1.2 : 0", "rq q 0 1meg"]


def test_logic_level_known_answers_and_bad_levels():
    assert bench.logic_level(1.19, 1.2, "q") is True
    assert bench.logic_level(0.001, 1.2, "q") is False
    assert bench.logic_level(0.9, 1.2, "q") is True       # 75 % of 1.2 V
    for v, vddd in ((0.9, 1.5), (0.6, 1.2), (float("nan"), 1.2), (1.0, 0), (1.0, float("inf"))):
        with pytest.raises(ValueError):
            bench.logic_level(v, vddd, "q")


def test_conversions_bisect_a_known_threshold(tmp_path):
    with bench.Conversions(_comparator_deck(0.3131), tmp_path / "c.sp", {"vvin": 0.1}, ["q"],
                           1.2, T, repeats=2) as deck:
        trip = measure.bisect_trip(lambda v: deck.convert({"vvin": v})[0], 0.2, 0.4, 10)
        # two ends and ten halvings, two conversions each, in one transient
        assert deck.done == 24
        assert deck.values(["time"])["time"] == pytest.approx(23.95 * T, abs=0.2e-9)
    assert trip == pytest.approx(0.3131, abs=0.2 / 2 ** 11)
    log = (tmp_path / "c.log").read_text()
    assert log.count("-> tran ") == 1 and log.count("-> resume") == 23


def test_conversions_warmup_and_repeats(tmp_path):
    with bench.Conversions(_comparator_deck(), tmp_path / "c.sp", {"vvin": 0.1}, ["q"],
                           1.2, T, repeats=3, warmup=2) as deck:
        deck.convert({})
        assert deck.done == 5
        deck.convert({"vvin": 0.5})
        assert deck.done == 8
        assert deck.convert({"vvin": 0.1}, repeats=1) == [False]
        assert deck.done == 9
        with pytest.raises(ValueError):
            deck.convert({}, repeats=0)
    for bad in (dict(repeats=0), dict(warmup=-1)):
        with pytest.raises(ValueError):
            bench.Conversions(_comparator_deck(), tmp_path / "d.sp", {"vvin": 0.1}, ["q"],
                              1.2, T, **bad)


def test_conversions_step_at_the_conversion_start(tmp_path):
    # the level set for a conversion holds through it, the level before holds through the last one
    with bench.Conversions(_comparator_deck(), tmp_path / "c.sp", {"vvin": 0.1}, ["v(q)"],
                           1.2, T) as deck:
        assert deck.convert({}) == [False]
        assert deck.convert({"vvin": 0.5}) == [True]
        assert deck.convert({"vvin": 0.1}) == [False]
        assert deck.convert({}) == [False]


def test_conversions_unknown_source_raises(tmp_path):
    with bench.Conversions(_comparator_deck(), tmp_path / "c.sp", {"vvin": 0.1}, ["q"],
                           1.2, T) as deck:
        with pytest.raises(KeyError):
            deck.convert({"vother": 0.2})


def test_conversions_undecided_level_raises(tmp_path):
    lines = _comparator_deck() + ["bmid m 0 v = 0.6", "rm m 0 1meg"]
    with bench.Conversions(lines, tmp_path / "c.sp", {"vvin": 0.1}, ["q", "m"], 1.2, T) as deck:
        with pytest.raises(ValueError, match="neither 0 nor 1"):
            deck.convert({})


def test_session_error_line_raises(tmp_path):
    with bench.Session("\n".join(_comparator_deck()), tmp_path / "c.sp") as session:
        with pytest.raises(RuntimeError, match="no such command"):
            session.command("no_such_command_here")


def test_session_unread_vector_raises(tmp_path):
    with bench.Session("\n".join(_comparator_deck()), tmp_path / "c.sp") as session:
        session.run_until(1e-9, 5e-9)
        with pytest.raises(RuntimeError):
            session.values(["v(no_such_node)"])


def test_session_transient_ending_short_raises(tmp_path):
    with bench.Session("\n".join(_comparator_deck()), tmp_path / "c.sp") as session:
        with pytest.raises(RuntimeError, match="short of"):
            session.run_until(8e-9, 5e-9)


def test_session_time_out_raises(tmp_path):
    with bench.Session("\n".join(_comparator_deck()), tmp_path / "c.sp", timeout_s=0.5) as session:
        with pytest.raises(TimeoutError):
            session.command("tran 1f 1u")


def test_session_bad_deck_raises(tmp_path):
    with pytest.raises(RuntimeError):
        bench.Session("* bad\nx1 a b no_such_subckt\n", tmp_path / "c.sp").command("op")


def test_latch_nodesets_start_q_low():
    line = bench.latch_nodesets(1.08, [("q1", "xcore.qb1"), ("q15", "xcore.qb15")])
    assert line == ".nodeset v(q1)=0 v(xcore.qb1)=1.08 v(q15)=0 v(xcore.qb15)=1.08"
    with pytest.raises(ValueError):
        bench.latch_nodesets(1.2, [])


def test_controller_image_named_in_lower_case(tmp_path, monkeypatch):
    image = tmp_path / "Build" / "himara_ctrl_cosim.vvp"
    image.parent.mkdir()
    image.write_text("image")
    folder = tmp_path / "Run"
    folder.mkdir()
    monkeypatch.setattr(bench, "COSIM", image)
    model = bench.controller_lines(1.2, folder)[0]
    assert 'sim_args=["himara_ctrl_cosim.vvp"]' in model
    assert (folder / "himara_ctrl_cosim.vvp").read_text() == "image"
    monkeypatch.setattr(bench, "COSIM", tmp_path / "none.vvp")
    with pytest.raises(FileNotFoundError):
        bench.controller_lines(1.2, folder)
