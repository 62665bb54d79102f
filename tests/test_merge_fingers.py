import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))

import merge_fingers  # noqa: E402

EXTRACTED = """* extracted
.subckt s A B C VSS
X0 A G C VSS sg13_lv_nmos ad=0.57p pd=3.38u as=1.02p ps=6.68u w=3u l=0.42u pre_layout=0
X1 C G A VSS sg13_lv_nmos ad=0.57p pd=3.38u as=0.57p ps=3.38u w=3u l=0.42u pre_layout=0
X2 A G C VSS sg13_lv_nmos ad=0.57p pd=3.38u as=0.57p ps=3.38u w=3u l=0.13u pre_layout=0
X3 A B C VSS sg13_lv_nmos ad=0.57p pd=3.38u as=0.57p ps=3.38u w=3u l=0.42u pre_layout=0
X4 A C cap_cmim l=8.2u w=8.2u
C1 A VSS 1.5f
.ends s
"""


def test_numbers_with_suffixes():
    assert merge_fingers.number("0.57p") == pytest.approx(0.57e-12)
    assert merge_fingers.number("76f") == pytest.approx(76e-15)
    assert merge_fingers.number("1meg") == pytest.approx(1e6)
    assert merge_fingers.number("3u") == pytest.approx(3e-6)
    with pytest.raises(ValueError):
        merge_fingers.number("3x")


def test_parallel_fingers_either_way_round_merge():
    text, fingers, devices = merge_fingers.merge(EXTRACTED.splitlines())
    assert (fingers, devices) == (4, 3)
    merged = [ln for ln in text if ln.startswith("X0 ")][0].split()
    params = dict(w.split("=") for w in merged if "=" in w)
    assert merged[1:6] == ["A", "G", "C", "VSS", "sg13_lv_nmos"]
    assert float(params["w"]) == pytest.approx(6e-6)
    assert params["ng"] == "2"
    # X1's drain is on C, so its as (on A) adds to ad, and its ad (on C) to as
    assert float(params["ad"]) == pytest.approx(0.57e-12 + 0.57e-12)
    assert float(params["as"]) == pytest.approx(1.02e-12 + 0.57e-12)
    assert params["l"] == "0.42u"


def test_other_lengths_gates_and_lines_stay():
    text, _, _ = merge_fingers.merge(EXTRACTED.splitlines())
    assert any(ln.startswith("X2 ") for ln in text)
    assert any(ln.startswith("X3 ") for ln in text)
    assert "X4 A C cap_cmim l=8.2u w=8.2u" in text
    assert "C1 A VSS 1.5f" in text
    assert not any(ln.startswith("X1 ") for ln in text)


def test_garbled_device_raises():
    with pytest.raises(ValueError):
        merge_fingers.merge(["X0 A G C sg13_lv_nmos w=1u l=0.13u"])


def test_file_without_subcircuit_fails(tmp_path):
    src = tmp_path / "x.spice"
    src.write_text("* nothing\n")
    with pytest.raises(SystemExit):
        merge_fingers.main(["merge_fingers.py", str(src), str(tmp_path / "y.spice")])
