import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from himara import bench, chain  # noqa: E402


def test_trim_levels_bit_order():
    # TRIM4 first: code 16 sets only TRIM4, code 1 only TRIM0 (a swapped order fails)
    assert bench.trim_levels(16, 1.2) == [1.2, 0, 0, 0, 0]
    assert bench.trim_levels(1, 1.2) == [0, 0, 0, 0, 1.2]
    assert bench.trim_levels(22, 1.0) == [1.0, 0, 1.0, 1.0, 0]


@pytest.mark.parametrize("bad", [-1, 32])
def test_trim_levels_bad_code(bad):
    with pytest.raises(ValueError):
        bench.trim_levels(bad, 1.2)


CELLS = Path(__file__).resolve().parent / "cases" / "cells_draws.spice"


def test_subcircuits_ports_and_continuations():
    cells = chain.subcircuits(CELLS.read_text())
    assert set(cells) == {"himara_front", "himara_preamp", "himara_slice"}
    assert cells["himara_front"][0] == ["VH", "TAP", "VBP", "RST", "EQ", "PO_P", "PO_N", "RSTB",
                                        "VDDA", "VDDD", "VSSA", "VSSD"]
    # a '+' line belongs to the line above; comments are no instances
    xm1 = [w for w in cells["himara_preamp"][1] if w[0] == "XM1"][0]
    assert "l=0.13u" in xm1 and chain.instance_cell(xm1) == "sg13_lv_pmos"
    assert all(not w[0].startswith("*") for _, body in cells.values() for w in body)


def test_draws_known_answers():
    cells = chain.subcircuits(CELLS.read_text())
    # preamp: 2 MOS x 24 + rppd 3 + cparasitic 0; front: preamp + 1 MOS; slice: front + cap 2
    # + 1 MOS (the plain resistor draws nothing)
    assert chain.draws("himara_preamp", cells) == 51
    assert chain.draws("himara_front", cells) == 75
    assert chain.draws("himara_slice", cells) == 101
    assert chain.draws("sg13_lv_nmos", cells) == 24


def test_draws_unknown_cell_raises():
    cells = chain.subcircuits(CELLS.read_text().replace("cap_cmim", "cap_unknown"))
    with pytest.raises(ValueError, match="cap_unknown"):
        chain.draws("himara_slice", cells)


@pytest.mark.parametrize("count", [1, 199, 200, 201, 8456])
def test_pad_lines_draw_count(count):
    lines = chain.pad_lines(count)
    assert sum(ln.count("agauss(0, 1, 1)") for ln in lines) == count
    # every parameter is used by the resistor, or ngspice would not draw it
    params = [ln.split()[1] for ln in lines if ln.startswith(".param")]
    assert len(params) == -(-count // 200)
    assert all(f" {p}" in lines[-3] or f"({p}" in lines[-3] for p in params)
    assert lines[-3].startswith("rpad n n {1e12 + 0 * (")
    assert lines[-1] == "xdraws 0 himara_draws"


def test_pad_lines_none_or_negative():
    assert chain.pad_lines(0) == []
    with pytest.raises(ValueError):
        chain.pad_lines(-1)


def test_instance_connects_by_port_name():
    cells = chain.subcircuits(CELLS.read_text())
    nodes = {"VH": "vh", "TAP": "t3", "VBP": "vbp", "RST": "rst", "EQ": "eq", "PO_P": "a",
             "PO_N": "b", "RSTB": "c", "VDDA": "vdda", "VDDD": "vddd", "VSSA": "0", "VSSD": "0"}
    line = chain.instance("xf3", "himara_front", nodes, cells)
    assert line == "xf3 vh t3 vbp rst eq a b c vdda vddd 0 0 himara_front"
    # the dictionary's order does not matter
    line2 = chain.instance("xf3", "himara_front", dict(reversed(list(nodes.items()))), cells)
    assert line2 == line
    with pytest.raises(ValueError):
        chain.instance("xf3", "himara_front", {k: v for k, v in nodes.items() if k != "EQ"}, cells)
    with pytest.raises(ValueError):
        chain.instance("xf3", "himara_front", dict(nodes, LAT="lat"), cells)
    with pytest.raises(ValueError):
        chain.instance("xf3", "himara_latch", nodes, cells)


def _setting(tmp_path, netlist=CELLS):
    (tmp_path / "h.spice").write_text("*\n")
    env = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(tmp_path / "h.spice"),
           "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_VDD": "1.08",
           "SIGNOFF_VDDD": "1.08", "SIGNOFF_TEMP": "-20", "SIGNOFF_CORNER": "slow"}
    return bench.Setting(env)


def test_chain_deck_order_and_wiring(tmp_path):
    lines, vdd, vddd = chain.chain_deck(_setting(tmp_path), 0.37, 21, "t", False)
    assert (vdd, vddd) == (1.08, 1.08)
    inst = [ln.split()[0] for ln in lines if ln[0] in "xX"]
    # the core's order up to the drivers, 14 stand-ins, the pad, then slice 15
    assert inst == (["xth", "xdac", "xvlb", "xlad", "xph"] + [f"xf{k}" for k in range(1, 15)]
                    + ["xdraws", "xs15"])
    assert sum(ln.count("agauss") for ln in lines) == 14 * (101 - 75)
    for k in range(1, 15):
        assert f"xf{k} vh t{k} vbp rst eq po_p{k} po_n{k} rstb{k} vdda vddd 0 0 himara_front" \
            in lines
    assert "xs15 vh t15 vbp vlb rst eq lat q15 qb15 vdda 0 vddd 0 himara_slice" in lines
    # the slices' lines come only from the driver: no source drives rst, eq, lat or a switch
    sources = [ln for ln in lines if ln[0] in "vV"]
    assert not [ln for ln in sources if ln.split()[1] in ("rst", "eq", "lat", "trk", "trkb")]
    # VIN and TRIM are PWL sources that a search can step; TRIM 21 = 10101 at VDDA
    assert "VVIN vin_s 0 pwl(0 0.3700000)" in lines
    assert [ln for ln in lines if ln.startswith("vtrim")] == [
        "vtrim4 trim4_s 0 pwl(0 1.08)", "vtrim3 trim3_s 0 pwl(0 0.0)", "vtrim2 trim2_s 0 pwl(0 1.08)",
        "vtrim1 trim1_s 0 pwl(0 0.0)", "vtrim0 trim0_s 0 pwl(0 1.08)"]


def test_chain_deck_at_trim_conditions(tmp_path):
    lines, vdd, vddd = chain.chain_deck(_setting(tmp_path), 0.37, 21, "t", True)
    assert (vdd, vddd) == (1.2, 1.2)
    assert ".temp 27" in lines and "VDDA vdda 0 1.2" in lines


class FakeChain:
    """Slice 15 of a die whose T15(code) = 0.375 (1 + offset + STEP (code - 15.5)); it reads 1
    above T15. Records what the routines ask of it."""

    def __init__(self, offset, calls):
        self.offset, self.calls = offset, calls
        self.vin, self.code = None, None

    def __call__(self, s, vin, trim_code, tag, at_trim_conditions, **kwargs):
        self.vin, self.code, self.at_trim = vin, trim_code, at_trim_conditions
        return self

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        pass

    def above(self, vin=None, trim_code=None, repeats=None):
        self.vin = self.vin if vin is None else vin
        self.code = self.code if trim_code is None else trim_code
        self.calls.append((self.vin, self.code, repeats))
        return self.vin > 0.375 * (1 + self.offset + chain.STEP * (self.code - 15.5))

    def check_temp(self, want):
        self.temp = want


def test_top_transition_known_answer(monkeypatch, tmp_path):
    calls = []
    fake = FakeChain(0.0123, calls)
    monkeypatch.setattr(chain, "Chain", fake)
    t15 = chain.top_transition(_setting(tmp_path), 14, 0.02, 5, repeats=2)
    want = 0.375 * (1 + 0.0123 + chain.STEP * (14 - 15.5))
    assert t15 == pytest.approx(want, abs=0.04 / 2 ** 6) and fake.temp == -20
    assert not fake.at_trim
    # the halvings alone, with the deck's own count; the ends are not simulated
    assert calls[0][0] == pytest.approx(0.375)
    assert [c[2] for c in calls] == [None] * 5
    assert all(c[1] == 14 for c in calls)
