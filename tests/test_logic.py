"""These tests need Icarus Verilog (iverilog, vvp) on the PATH, as the rtl bench does."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from himara import logic  # noqa: E402

CASES = ROOT / "tests" / "cases"


def test_count_reads_each_figure():
    text = (CASES / "rtl_log.txt").read_text()
    assert logic.count(text, "failures") == 3
    assert logic.count(text, "reset_failures") == 0
    assert logic.count(text, "conversions") == 145


def test_count_missing_repeated_or_garbled_raises():
    text = (CASES / "rtl_log.txt").read_text()
    with pytest.raises(RuntimeError):
        logic.count(text, "unknown_outputs")
    with pytest.raises(RuntimeError):
        logic.count((CASES / "rtl_log_twice.txt").read_text(), "failures")
    garbled = (CASES / "rtl_log_garbled.txt").read_text()
    for name in ("failures", "unknown_outputs", "samples"):
        with pytest.raises(RuntimeError):
            logic.count(garbled, name)
    with pytest.raises(RuntimeError):
        logic.count("", "failures")


def test_simulate_returns_a_finished_log(tmp_path):
    log = logic.simulate(CASES / "rtl_finish.sv", tmp_path, sources=())
    assert logic.count(log, "failures") == 0
    assert (tmp_path / "rtl_finish.log").read_text() == log


@pytest.mark.parametrize("bench", ["rtl_no_finish.sv", "rtl_fatal.sv", "rtl_broken.sv",
                                   "rtl_warning.sv", "rtl_missing.sv"])
def test_simulate_that_cannot_finish_raises(tmp_path, bench):
    with pytest.raises(RuntimeError):
        logic.simulate(CASES / bench, tmp_path, sources=())
