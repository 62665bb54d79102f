"""Writes the datasheet's plots (doc/plots/*.png) from the run folders of one `signoff run` of
signoff/himara.toml, by default build/signoff/himara/spec. Each plot names the commit it was run on.

usage: python3 doc/plots.py [RUNS] [COMMIT]
"""

import re
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from himara import measure  # noqa: E402

OUT = ROOT / "doc" / "plots"
SIZE = (5.0, 3.0)
DPI = 90


def mv_list(text, label):
    found = re.search(rf"^{label}: (.*)$", text, re.M)
    if not found:
        raise ValueError(f"no line '{label}:'")
    return [float(v) for v in found.group(1).split()]


def figure_value(text, name):
    found = re.findall(rf"^{name}\s*=\s*([-+0-9.eE]+)", text, re.M)
    if not found:
        raise ValueError(f"no value of {name}")
    return float(found[-1])


def folder(runs, bench, corner):
    hits = sorted(p for p in (runs / bench).glob(f"{corner}*") if "sample" not in p.name)
    if not hits:
        raise FileNotFoundError(f"no {bench} run at {corner} in {runs}")
    return hits[0]


def save(fig, name, note):
    fig.text(0.99, 0.01, note, ha="right", va="bottom", fontsize=6, color="0.4")
    fig.tight_layout()
    fig.savefig(OUT / name, dpi=DPI)
    plt.close(fig)


def transfer(runs, note):
    text = (folder(runs, "staircase", "tt") / "command.log").read_text()
    levels = np.array(mv_list(text, "levels_mv"))[:32]
    codes = np.array([int(c) for c in mv_list(text, "codes")])[:32]
    ideal = [measure.expected_code(v / 1e3) for v in levels]
    fig, ax = plt.subplots(figsize=SIZE)
    ax.step(levels, ideal, where="mid", color="0.7", label="ideal")
    ax.plot(levels, codes, "o", ms=3, label="DOUT, tt")
    ax.set_xlabel("VIN (mV)")
    ax.set_ylabel("code")
    ax.set_yticks(range(0, 16, 3))
    ax.legend(loc="upper left", fontsize=7)
    save(fig, "transfer.png", note)


def dnl_inl(runs, note):
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(5.0, 3.6), sharex=True)
    for corner in ("tt", "slow", "fast"):
        text = (folder(runs, "levels", corner) / "command.log").read_text()
        dnl, inl, _, _, _ = measure.dnl_inl(np.array(mv_list(text, "levels_mv")) / 1e3)
        a1.plot(range(1, 15), dnl, "o-", ms=3, label=corner)
        a2.plot(range(1, 16), inl, "o-", ms=3, label=corner)
    a1.set_ylabel("DNL (LSB)")
    a2.set_ylabel("INL (LSB)")
    a2.set_xlabel("transition k")
    a1.legend(fontsize=7, ncol=3)
    a1.set_title("levels bench without mismatch", fontsize=8)
    for a in (a1, a2):
        a.axhline(0, color="0.7", lw=0.8)
    save(fig, "dnl_inl.png", note)


def offsets(runs, note):
    vos = [figure_value((p / "run.log").read_text(), "vos_mv")
           for p in sorted((runs / "slice").glob("tt_sample_*"))]
    if len(vos) < 2:
        raise ValueError(f"{len(vos)} offset samples in {runs / 'slice'}")
    fig, ax = plt.subplots(figsize=SIZE)
    ax.hist(vos, bins=12, color="C0")
    ax.set_xlabel(f"slice 15 offset (mV), {len(vos)} samples, sigma {np.std(vos, ddof=1):.2f} mV")
    ax.set_ylabel("samples")
    save(fig, "offset.png", note)


def spectrum(runs, note):
    import model
    codes = np.array([int(c) for c in
                      (folder(runs, "levels", "tt") / "model_codes.txt").read_text().split()])
    power = np.abs(np.fft.rfft(codes)) ** 2
    power[0] = 0.0
    db = 10 * np.log10(power / power.max() + 1e-20)
    freq = np.arange(power.size) / codes.size * model.SAMPLE_RATE / 1e6
    fig, ax = plt.subplots(figsize=SIZE)
    ax.plot(freq, db, lw=0.6)
    ax.set_ylim(-100, 5)
    ax.set_xlabel("frequency (MHz)")
    ax.set_ylabel("dB against the sine")
    ax.set_title(f"model, tt, {codes.size} points: SNDR {model.sndr_db(codes):.2f} dB", fontsize=8)
    save(fig, "spectrum.png", note)


def main(argv):
    runs = Path(argv[1]) if len(argv) > 1 else ROOT / "build" / "signoff" / "himara" / "spec"
    commit = argv[2] if len(argv) > 2 else "unknown commit"
    OUT.mkdir(exist_ok=True)
    note = f"schematic and extracted runs of {commit}; written by doc/plots.py"
    transfer(runs, note)
    dnl_inl(runs, note)
    offsets(runs, note)
    spectrum(runs, note)


if __name__ == "__main__":
    main(sys.argv)
