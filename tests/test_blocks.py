"""Run from the repository's top folder: python3 -m pytest tests"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import model  # noqa: E402
from himara import bench, blocks, chain, levels  # noqa: E402

CELLS = Path(__file__).resolve().parent / "cases" / "cells_model.spice"


def _setting(tmp_path):
    (tmp_path / "h.spice").write_text("*\n")
    env = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(tmp_path / "h.spice"),
           "SIGNOFF_NETLIST": str(CELLS), "SIGNOFF_VDD": "1.2", "SIGNOFF_VDDD": "1.2",
           "SIGNOFF_TEMP": "27", "SIGNOFF_CORNER": "tt"}
    return bench.Setting(env)


def _draws_before(lines):
    """{instance: mismatch values drawn before it} of a deck's top-level instances."""
    cells = chain.subcircuits(CELLS.read_text())
    before, total, inside = {}, 0, False
    for line in lines:
        word = line.split()
        if word[0].lower() == ".subckt":
            inside = True
        elif word[0].lower() == ".ends":
            inside = False
        elif inside and word[0] == ".param":
            total += line.count("agauss")
        elif not inside and word[0][0] in "xX":
            before[word[0]] = total
            cell = chain.instance_cell(word)
            total += chain.draws(cell, cells) if not cell.startswith("himara_slices") \
                and not cell.startswith("himara_holds") else 0
    return before


# decks
def test_slices_deck_keeps_the_levels_decks_draws(tmp_path):
    s = _setting(tmp_path)
    lines, vdd, vddd = blocks.slices_deck(s, 17, "t")
    inst = [ln.split()[0] for ln in lines if ln[0] in "xX"]
    assert inst == ["xth1", "xdac", "xvlb", "xlad", "xph1", "xs1", "xslices1", "xs8",
                    "xslices2", "xs15", "xholds1", "xth8", "xph8", "xholds2", "xth15", "xph15"]
    ours = _draws_before(lines)
    theirs = _draws_before(levels.levels_deck(s, [0.1] * 15, 17, "t")[0])
    for name in ("xth1", "xdac", "xvlb", "xlad", "xph1", "xs1", "xs8", "xs15", "xth8", "xph8",
                 "xth15", "xph15"):
        assert ours[name] == theirs[name], name
    # the DAC reaches TOP through VTOP, which reads its current
    assert "VTOP dac_top top 0" in lines
    assert any(ln.startswith("xdac ") and " dac_top vbp " in ln for ln in lines)
    # each slice on its own T/H, the T/H of slices 8 and 15 on drivers of their own
    assert "xs8 vh8 t8 vbp vlb rst eq lat q8 qb8 vdda 0 vddd 0 himara_slice" in lines
    assert any(ln.startswith("xph15 0 clko15 trk_i 0 0 0 trk15 trkb15 ") for ln in lines)


def test_padded_runs():
    lines = blocks._padded(range(1, 6), {2: ["a"], 3: ["b"]}, 7, "p")
    assert [ln for ln in lines if not ln.startswith((".", "r"))] == [
        "xp1 0 himara_p1", "a", "b", "xp2 0 himara_p2"]
    assert sum(ln.count("agauss") for ln in lines) == 3 * 7


def test_still_deck(tmp_path):
    s = _setting(tmp_path)
    lines, _, _ = blocks.still_deck(s, 17, "t")
    assert ".option klu" not in lines
    assert ".option rshunt=1e12" in lines and ".option noopiter" in lines
    assert "VVIN vin_s 0 dc 0.2 ac 1" in lines
    ours = _draws_before(lines)
    theirs = _draws_before(levels.levels_deck(s, [0.1] * 15, 17, "t")[0])
    for name in ("xdac", "xvlb", "xlad", "xs15"):
        assert ours[name] == theirs[name], name
    assert "xprobe8 probe8 t8 vbp rst eq probe_po_p8 probe_po_n8 probe_rstb8 vdda vddd 0 0 " \
        "himara_front" in lines
    assert "xnoise_p nd1 nin ntail 0 sg13_lv_nmos w=6u l=0.42u ng=2 m=1" in lines
    assert "xnoise_n nd2 vlb ntail 0 sg13_lv_nmos w=6u l=0.42u ng=2 m=1" in lines
    assert "xnoise_tail ntail vddd 0 0 sg13_lv_nmos w=4u l=0.13u ng=2 m=1" in lines
    # the probes and the pair come after every device of the die
    assert lines.index("xs15 vh t15 vbp vlb rst eq lat q15 qb15 vdda 0 vddd 0 himara_slice") < \
        min(i for i, ln in enumerate(lines) if ln.startswith(("xnoise", "xprobe")))


def test_latch_pair_needs_the_pair():
    cells = chain.subcircuits(CELLS.read_text().replace("X2 INN TAIL", "X2 INN X9"))
    with pytest.raises(ValueError, match="gate ln"):
        blocks.latch_pair_lines(cells)


FLAT_SLICE = """.subckt himara_slice VH TAP VBP VLB RST EQ LAT Q QB VDDA VSSA VDDD VSSD
X0 xl_tail LAT VSSD VSSD sg13_lv_nmos w=4e-06 ng=2 l=0.13u
X1 xl_x1 lp xl_tail VSSD sg13_lv_nmos w=6e-06 ng=2 l=0.42u
X2 xl_tail ln xl_x2 VSSD sg13_lv_nmos w=6e-06 ng=2 l=0.42u
X3 xl_outn xl_outp xl_x1 VSSD sg13_lv_nmos w=3e-06 ng=1 l=0.35u
.ends
"""


def test_latch_pair_of_the_flat_extracted_slice():
    cells = chain.subcircuits(FLAT_SLICE)
    lines = blocks.latch_pair_lines(cells)
    assert lines[:3] == ["xnoise_tail ntail vddd 0 0 sg13_lv_nmos w=4e-06 ng=2 l=0.13u",
                         "xnoise_p nd1 nin ntail 0 sg13_lv_nmos w=6e-06 ng=2 l=0.42u",
                         "xnoise_n nd2 vlb ntail 0 sg13_lv_nmos w=6e-06 ng=2 l=0.42u"]
    assert blocks.latch_prefix(cells) == "xl_"
    assert blocks.latch_prefix(chain.subcircuits(CELLS.read_text())) == "xl."


# readings
def test_crossing():
    t = np.linspace(0, 10, 11)
    wave = np.array([0, 1, 2, 3, 4, 5, 4, 3, 2, 1, 0], dtype=float)
    assert blocks.crossing(t, wave, 2.5, 0) == pytest.approx(2.5)
    assert blocks.crossing(t, wave, 2.5, 0, falling=True) == pytest.approx(7.5)
    with pytest.raises(ValueError):
        blocks.crossing(t, wave, 6.0, 0)
    with pytest.raises(ValueError):
        blocks.crossing(t, wave, 2.5, 8.0)


def test_trip_and_memory_known_answers():
    for trip, memory in ((-0.001, 0.0004), (0.002, -0.0003)):
        offsets = [0.004, -0.003, 0.003]
        previous = [0, 1, -1]
        reads = [3.0 * (x - trip - p * memory / 2) for x, p in zip(offsets, previous)]
        assert blocks.trip_and_memory(offsets, reads, previous) == pytest.approx((trip, memory))
    # both conversions after a high decision still separate the terms
    previous = [0, 1, 1]
    reads = [3.0 * (x + 0.001 - p * 0.0002) for x, p in zip(offsets, previous)]
    assert blocks.trip_and_memory(offsets, reads, previous) == pytest.approx((-0.001, 0.0004))


@pytest.mark.parametrize("offsets, reads, previous", [
    ([0.004, 0.004, 0.004], [1.0, 2.0, 3.0], [0, 1, 1]),        # nothing separates the terms
    ([0.004, -0.003, 0.003], [-1.0, 1.0, -1.0], [0, 1, -1]),    # the read falls as VH rises
    ([0.004, -0.003], [1.0, -1.0], [0, 1]),                     # a conversion missing
    ([0.004, -0.003, 0.003], [1.0, float("nan"), 1.0], [0, 1, -1]),
])
def test_trip_and_memory_bad_input(offsets, reads, previous):
    with pytest.raises(ValueError):
        blocks.trip_and_memory(offsets, reads, previous)


def _parting(time, start, initial, tau, vddd):
    grown = initial * np.exp(np.clip((time - start) / tau, -50, 50))
    return np.where(time < start, 0.0, np.clip(grown, -vddd, vddd))


def test_regeneration_known_answers():
    time = np.arange(0, 3e-9, 0.1e-12)
    tau, start, vddd = 80e-12, 1e-9, 1.2
    parting = _parting(time, start, -2e-3, tau, vddd)
    got_tau, decided = blocks.regeneration(time, parting, start, vddd)
    assert got_tau == pytest.approx(tau, rel=1e-3)
    assert decided == pytest.approx(tau * math.log(0.6 / 2e-3), rel=1e-3)
    slow = _parting(time, start, -2e-3, 2 * tau, vddd)
    assert blocks.regeneration(time, slow, start, vddd)[0] == pytest.approx(2 * tau, rel=1e-3)


def test_readout_delay_reads_the_widest():
    time = np.arange(0, 6e-9, 0.1e-12)
    tau, vddd = 80e-12, 1.2
    starts = [1e-9, 4e-9]
    want = tau * math.log(0.06 / 4e-3)
    for first, second in ((1e-3, -4e-3), (-4e-3, 1e-3)):
        parting = (_parting(time, 1e-9, first, tau, vddd) * (time < 3e-9)
                   + _parting(time, 4e-9, second, tau, vddd))
        assert blocks.readout_delay(time, parting, starts, 0.06, 1e-9) == pytest.approx(
            want, abs=6e-12)
    with pytest.raises(ValueError):
        blocks.readout_delay(time, np.zeros_like(time), starts, 0.06, 1e-9)


def test_worst_metastable_both_orders():
    quick = (50e-12, 0.4e-9, 1e-3)
    slow = (150e-12, 0.6e-9, 1e-3)
    assert blocks.worst_metastable([quick, slow], 2.5e-9) == slow
    assert blocks.worst_metastable([slow, quick], 2.5e-9) == slow
    with pytest.raises(ValueError):
        blocks.worst_metastable([], 2.5e-9)


# figures from a synthetic run of the slices deck
TRIPS = {1: -0.0004, 8: -0.0012, 15: -0.0007}
MEMORIES = {1: 0.0003, 8: 0.0001, 15: -0.0002}
HOLD = (0.003, 1.018, -0.008)
TAU = 85e-12
GAIN = 400.0


def _synthetic_run():
    tconv, lead, vddd, code = 10e-9, blocks.LEAD, 1.2, 17
    current = 3e-6 * (87 + code)
    taps = list(model.ladder.taps(82.0, 0.001, current))
    top = 16 * 82.0 * current
    stop = (2 + blocks.LAT_AT) * tconv - lead + blocks.REGENERATION
    time = np.arange(0, stop, 0.5e-12)
    starts = [c * tconv - lead for c in range(3)]
    lats = [b + blocks.LAT_AT * tconv for b in starts]
    lat = np.zeros_like(time)
    for t0 in lats:
        rise = np.clip((time - t0) / 20e-12 + 0.5, 0, 1)
        fall = np.clip((t0 + 0.25 * tconv - time) / 20e-12 + 0.5, 0, 1)
        lat += vddd * np.minimum(rise, fall)
    waves = {"time": time, "lat": lat}
    inputs = {}
    for k in blocks.SLICES:
        tap = taps[k - 1]
        pedestal = model.track_hold.held(tap, HOLD) - tap
        vin = [tap, tap - pedestal - 0.003, tap - pedestal + 0.003]
        inputs[k] = vin
        vh = np.zeros_like(time)
        parting = np.zeros_like(time)
        q = np.zeros_like(time)
        x1 = np.full_like(time, vddd)
        previous = 0
        for c, b in enumerate(starts):
            inside = (time >= b) & (time < b + tconv)
            held = float(model.track_hold.held(vin[c], HOLD))
            vh[inside] = held
            overdrive = held - tap - TRIPS[k] - previous * MEMORIES[k] / 2
            now = inside & (time >= lats[c])
            parting[now] = _parting(time[now], lats[c] + 5e-12, GAIN * overdrive * 1e-3, TAU,
                                    vddd)
            x1[now] = np.maximum(0.0, vddd - (time[now] - lats[c]) / 100e-12 * vddd)
            decided = inside & (time >= lats[c] + 1e-9)
            q[decided] = vddd if overdrive > 0 else 0.0
            q[(time >= b + tconv)] = vddd if overdrive > 0 else 0.0
            previous = 1 if overdrive > 0 else -1
        po = 3.0 * (vh - np.array(taps[k - 1]))
        waves.update({f"vh{k}": vh, f"q{k}": q, f"xs{k}.xl.outp": parting / 2,
                      f"xs{k}.xl.outn": -parting / 2, f"xs{k}.xl.x1": x1,
                      f"xs{k}.po_p": po / 2, f"xs{k}.po_n": -po / 2,
                      f"xs{k}.lp": 0.44 * po + 0.7, f"xs{k}.ln": -0.44 * po + 0.7})
    return {"taps": taps, "top": top, "current": current, "inputs": inputs, "waves": waves,
            "vddd": vddd, "tconv": tconv, "lead": lead, "trim_code": code, "latch": "xl."}


def test_slice_figures_known_answers():
    f = blocks.slice_figures(_synthetic_run())
    for (tap, trip), k in zip(f["trips"], blocks.SLICES):
        assert trip == pytest.approx(TRIPS[k], abs=2e-6)
    for (tap, memory), k in zip(f["memories"], blocks.SLICES):
        assert memory == pytest.approx(MEMORIES[k], abs=2e-6)
    assert f["hold"] == pytest.approx(HOLD, rel=1e-6, abs=1e-9)
    assert f["segment_ohm"] == pytest.approx(82.0) and f["gradient"] == pytest.approx(0.001)
    assert f["unit_current"] == pytest.approx(3e-6)
    assert f["regeneration_tau"] == pytest.approx(TAU, rel=0.02)
    assert f["attenuation"] == pytest.approx(0.88)
    assert f["integration_time"] == pytest.approx(100e-12 / 3, rel=0.02)
    tap = f["taps"][0]
    offsets = model.comparator.polynomial(f["offset"], [t for t, _ in f["trips"]])
    assert offsets == pytest.approx([TRIPS[k] for k in blocks.SLICES], abs=2e-6)
    assert tap == pytest.approx(model.ladder.taps(82.0, 0.001, 3e-6 * 104)[0])


def test_slice_figures_missing_wave():
    run = _synthetic_run()
    del run["waves"]["xs8.xl.outp"]
    with pytest.raises(KeyError):
        blocks.slice_figures(run)


# figures of the still deck
def _still(ron=20.0, c_vh=0.9e-12, c_probe=50e-15):
    n = len(blocks.TRACK_LEVELS)
    return {"levels": list(blocks.TRACK_LEVELS), "ron": [ron] * n,
            "c_vh": [c_vh] * len(blocks.CAPACITANCE_LEVELS),
            "c_probe": {k: [c_probe] * len(blocks.CAPACITANCE_LEVELS) for k in blocks.SLICES},
            "store_sq": 4e-6, "amplify_sq": 5e-6, "preamp_gain": 3.0,
            "latch_density_1g": 4e-9}


def test_still_figures_known_answers():
    taps = list(0.025 * np.arange(1, 16))
    f = blocks.still_figures(_still(), taps, 0.8, 50e-12, 27)
    total = 0.9e-12 + 14 * 50e-15
    assert f["track_tau"] == pytest.approx([120.0 * total] * 9)
    assert f["ktc_noise"] == pytest.approx(math.sqrt(1.380649e-23 * 300.15 / total))
    assert f["preamp_noise"] == pytest.approx(math.sqrt(9e-6) / 3.0)
    assert f["latch_noise"] == pytest.approx(4e-9 / math.sqrt(100e-12) / 2.4)
    assert f["comparator_noise"] == pytest.approx(math.hypot(1e-3, 4e-9 / 1e-5 / 2.4))
    # a doubled on-resistance shows in the time constant, a doubled probe in the capacitance
    g = blocks.still_figures(_still(ron=40.0, c_probe=100e-15), taps, 0.8, 50e-12, 27)
    assert g["track_tau"][0] == pytest.approx(140.0 * (0.9e-12 + 14 * 100e-15))


@pytest.mark.parametrize("change", [dict(ron=-1.0), dict(ron=float("nan")), dict(c_vh=-2e-12)])
def test_still_figures_bad_input(change):
    taps = list(0.025 * np.arange(1, 16))
    with pytest.raises(ValueError):
        blocks.still_figures(_still(**change), taps, 0.8, 50e-12, 27)
    with pytest.raises(ValueError):
        blocks.still_figures(_still(), taps, 0.0, 50e-12, 27)


def test_summary_lines_print_no_figure():
    taps = list(0.025 * np.arange(1, 16))
    values = {**blocks.slice_figures(_synthetic_run()),
              **blocks.still_figures(_still(), taps, 0.8, 50e-12, 27)}
    lines = blocks.summary_lines(values)
    assert lines and all("=" not in line for line in lines)
    assert any("an estimate from .noise" in line for line in lines)
