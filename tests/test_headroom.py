import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from himara import chain, headroom  # noqa: E402

CELLS = chain.subcircuits((Path(__file__).parent / "cases" / "headroom_cells.spice").read_text())


def test_nested_slice_devices():
    found = headroom.preamp_devices(CELLS)
    assert found["tail"] == [("xf", "xp", "xm0")]
    assert found["pair"] == {"xf.inx": [("xf", "xp", "xm1")], "xf.innd": [("xf", "xp", "xm2")]}
    assert headroom.probe("x3", found["tail"][0], "vsat") == "@n.x3.xf.xp.xm0.nsg13_lv_pmos[vsat]"


def test_flat_slice_fingers_either_way_round_and_dummy_left_out():
    found = headroom.preamp_devices(CELLS, "flat_slice")
    assert found["tail"] == [("x0",), ("x1",)]
    assert found["pair"] == {"xf_inx": [("x2",), ("x3",)], "xf_innd": [("x4",)]}


@pytest.mark.parametrize("name", ["one_side_slice", "no_tail_slice"])
def test_no_pair_or_no_tail_raises(name):
    with pytest.raises(ValueError):
        headroom.preamp_devices(CELLS, name)


def slice_of(tail, side_a, side_b):
    return {"tail": [tail], "pair": {"a": [side_a], "b": [side_b]}}


VIN = np.array([0.0, 0.2, 0.4])
ON = np.full(3, 40e-6)


def test_margins_known_answer():
    # tail 80 uA with 0.10, 0.05, 0.02 V; side b switched off at 0.4 V, where its -0.3 V is not
    # counted; side a's 0.01 V at 0.2 V is the worst
    tail = (np.array([0.10, 0.05, 0.02]), np.full(3, 80e-6))
    a = (np.array([0.2, 0.01, 0.3]), ON)
    b = (np.array([0.2, 0.2, -0.3]), np.array([40e-6, 40e-6, 1e-6]))
    m = headroom.margins(VIN, [0.2], [slice_of(tail, a, b)])
    assert m["worst"] == (pytest.approx(0.01), 1, "a", pytest.approx(0.2))
    assert m["tail"] == pytest.approx(0.02)
    assert m["pair"] == pytest.approx(0.01)
    assert m["near"] == pytest.approx(0.01)
    assert m["itail"] == (pytest.approx(80e-6), pytest.approx(80e-6))


def test_margins_counts_a_side_at_ten_percent_of_half_the_tail():
    tail = (np.full(3, 0.5), np.full(3, 80e-6))
    a = (np.full(3, 0.4), ON)
    b_low = (np.full(3, -0.1), np.full(3, 3.9e-6))
    b_at = (np.full(3, -0.1), np.full(3, 4.1e-6))
    assert headroom.margins(VIN, [0.2], [slice_of(tail, a, b_low)])["worst"][0] == pytest.approx(0.4)
    assert headroom.margins(VIN, [0.2], [slice_of(tail, a, b_at)])["worst"][0] == pytest.approx(-0.1)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_margins_worst_slice_either_order(order):
    tail = (np.full(3, 0.5), np.full(3, 80e-6))
    good = slice_of(tail, (np.full(3, 0.3), ON), (np.full(3, 0.3), ON))
    bad = slice_of(tail, (np.full(3, 0.3), ON), (np.array([0.3, 0.07, 0.3]), ON))
    slices = [[good, bad][i] for i in order]
    m = headroom.margins(VIN, [0.1, 0.3], slices)
    assert m["worst"][0] == pytest.approx(0.07)
    assert m["worst"][1] == order.index(1) + 1
    assert m["worst"][2] == "b"


def test_margins_garbled_inputs_raise():
    tail = (np.full(3, 0.5), np.full(3, 80e-6))
    s = slice_of(tail, (np.full(3, 0.3), ON), (np.full(3, 0.3), ON))
    short = slice_of(tail, (np.full(2, 0.3), ON[:2]), (np.full(3, 0.3), ON))
    with pytest.raises(ValueError):
        headroom.margins(VIN, [0.1], [short])
    with pytest.raises(ValueError):
        headroom.margins(VIN, [0.1, 0.2], [s])
    with pytest.raises(ValueError):
        headroom.margins(np.array([0.0, np.nan, 0.4]), [0.1], [s])
    with pytest.raises(ValueError):
        headroom.margins(np.array([]), [], [])
