"""These tests need ngspice and the kit (PDK_ROOT) on the machine, as the benches do."""

import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from himara import ctrl_power  # noqa: E402

CASES = ROOT / "tests" / "cases"
NETLIST = CASES / "ctrl_power_pair.v"
SPEF = CASES / "ctrl_power_pair.spef"

VDDD = 1.2
FCLK = 400e6
PERIOD = 1 / FCLK
T_FIRST = 1e-9
T_RSTN = T_FIRST + 1.5 * PERIOD
STARTS = [T_FIRST + 4 * PERIOD + i * 10e-9 for i in range(10)]
WINDOW = (STARTS[1], STARTS[9])

# the pair's loads from its SPEF: CLK's inverter drives 100 fF, Q1's 200 fF; CLK's own net
# is 1 fF there and 100 fF in the copy
CLOCK_LOAD = 100e-15
VOTE_LOAD = 200e-15
CLOCK_NET = 99e-15


@pytest.fixture
def kit(tmp_path, monkeypatch):
    """The kit's models at tt and ngspice's start-up file with the kit's OSDI devices."""
    pdk = Path(os.environ.get("PDK_ROOT") or "/opt/pdk") / "ihp-sg13g2" / "libs.tech" / "ngspice"
    devices = sorted((pdk / "osdi").glob("*.osdi"))
    if not devices:
        raise FileNotFoundError(f"no OSDI devices under {pdk}")
    (tmp_path / ".spiceinit").write_text(
        "set num_threads=1\n" + "".join(f"osdi '{d}'\n" for d in devices))
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    header = tmp_path / "header.spice"
    header.write_text(f".lib {pdk / 'models' / 'cornerMOSlv.lib'} mos_tt\n.temp 27\n")
    return header


def variant(source, path, *changes):
    """A copy of a case file with the (old, new) changes made, so each garbled case differs from
    the good one by those lines alone."""
    text = source.read_text()
    for old, new in changes:
        assert text.count(old) == 1, f"{old!r} is not once in {source.name}"
        text = text.replace(old, new)
    path.write_text(text)
    return path


def record(path, levels, t_stop=STARTS[-1] + 10e-9):
    ctrl_power.write_record(path, levels, [t + 3 * PERIOD for t in STARTS[:len(levels)]], t_stop,
                            VDDD)
    return path


def power(header, folder, record_path, netlist=NETLIST, spef=SPEF, window=WINDOW):
    return ctrl_power.power_mw(netlist, spef, record_path, FCLK, T_FIRST, T_RSTN, VDDD, window,
                               header, folder) * 1e-3


def test_power_is_c_v2_f_of_the_clock_and_vote_loads(kit, tmp_path):
    still = power(kit, tmp_path / "still", record(tmp_path / "still.txt", [0.01] * 10))
    toggling = power(kit, tmp_path / "toggling", record(tmp_path / "toggling.txt", [0.03, 0.01] * 5))

    # CLK's inverter charges its load every period, its input and 1 fF of wire a few percent more
    assert 1.0 <= still / (CLOCK_LOAD * VDDD ** 2 * FCLK) <= 1.1
    # Q1 moves every conversion, so its inverter charges its load once in two
    assert 0.95 <= (toggling - still) / (VOTE_LOAD * VDDD ** 2 / 20e-9) <= 1.1


def test_clock_net_is_counted_once(kit, tmp_path):
    levels = record(tmp_path / "still.txt", [0.01] * 10)
    light = power(kit, tmp_path / "light", levels)
    spef = variant(SPEF, tmp_path / "clock.spef", ("*D_NET *3 0.001", "*D_NET *3 0.1"))
    heavy = power(kit, tmp_path / "heavy", levels, spef=spef)

    # the driver charges CLK's net every period, and its unloaded copy's draw is taken off
    assert 0.95 <= (heavy - light) / (CLOCK_NET * VDDD ** 2 * FCLK) <= 1.1


def test_record_follows_the_conversions(tmp_path):
    path = record(tmp_path / "q.txt", [0.03, 0.08])
    rows = [line.split() for line in path.read_text().splitlines()]
    assert rows[0] == ["time"] + ctrl_power.Q_NAMES
    decided = STARTS[0] + 3 * PERIOD + ctrl_power.LAT_TO_Q + ctrl_power.EDGE_Q
    after = next(row for row in rows[1:] if float(row[0]) >= decided)
    assert [float(v) for v in after[1:4]] == [VDDD, 0.0, 0.0]
    assert [float(v) for v in rows[-1][1:5]] == [VDDD, VDDD, VDDD, 0.0]


def test_missing_or_garbled_inputs_fail(kit, tmp_path):
    still = record(tmp_path / "still.txt", [0.01] * 10)
    short = record(tmp_path / "short.txt", [0.01] * 8, STARTS[8])
    with pytest.raises(FileNotFoundError):
        power(kit, tmp_path / "a", still, netlist=tmp_path / "none.v")
    with pytest.raises(ValueError):
        power(kit, tmp_path / "b", CASES / "ctrl_power_no_q15.txt")
    with pytest.raises(ValueError):
        power(kit, tmp_path / "c", short)
    assigned = variant(NETLIST, tmp_path / "assign.v",
                       (" sg13g2_tielo u_dclk (.L_LO(dclk));\n", " assign dclk = trk;\n"))
    with pytest.raises(ValueError, match="unparsed statement: assign"):
        power(kit, tmp_path / "d", still, netlist=assigned)
    # a net of the SPEF that the netlist lacks
    stray = variant(SPEF, tmp_path / "stray.spef",
                    ("*4 q[1]\n", "*4 q[1]\n*5 captured\\[0\\]\n"),
                    ("*D_NET dout[3] 0.001\n*END\n",
                     "*D_NET dout[3] 0.001\n*END\n\n*D_NET *5 0.002\n"))
    with pytest.raises(ValueError, match=r"nets captured\[0\] are not in"):
        power(kit, tmp_path / "e", still, spef=stray)
