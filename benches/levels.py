"""Levels bench: DNL and INL from the 15 transition levels, after the tester's trim.

The levels deck bisects all 15 transitions in one transient, one conversion a step: at tt two
conversions a step gave the same levels within one bisection step. Each window spans 20 mV either
side of its tap's DC value less 8 mV, 5 halvings: each Tk within 0.63 mV.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import model                                                # noqa: E402
from himara import bench, blocks, levels, measure, trim     # noqa: E402

HALF_WINDOW = 0.020
HALVINGS = 5
# Each T/H of this deck carries one slice, so its pedestal puts the trips 0.6 to 16.9 mV below
# their taps (20 runs of the CI run of commit 479c5bd), where one die's T15 lay beyond a window
# centred on its tap.
CENTRE = -0.008
# reltol 1e-3 took the deck from 190 to 70 CPU seconds at tt; one die bisected both ways moved
# 12 of the 15 levels by one step (1.25 mV) and DNL not at all
RELTOL = 1e-3


def main():
    s = bench.Setting()
    trimmed = trim.on_chain(s)
    tk, taps = levels.transition_levels(s, trimmed.code, HALF_WINDOW, HALVINGS,
                                         reltol=RELTOL, centre=CENTRE)
    _, _, dnl, inl, lsb = measure.dnl_inl(tk)

    print(f"trim_code = {trimmed.code}")
    print(f"lsb_mv = {lsb * 1e3:.4f}")
    print(levels.mv_line("levels_mv", tk))
    print(levels.mv_line("taps_mv", taps))
    print(levels.mv_line("trip_mv", [a - b for a, b in zip(tk, taps)]))
    print(f"dnl_lsb = {dnl:.4f}")
    print(f"inl_lsb = {inl:.4f}")

    parameters, figures = blocks.parameters(s, trimmed.code)
    predicted = model.transition_levels(parameters)
    for line in blocks.summary_lines(figures):
        print(line)
    print(levels.mv_line("model_levels_mv", predicted))
    print(f"model_tl_rms_lsb = {model.agreement_lsb(predicted, tk):.4f}")
    codes = model.record_of_die(tk, parameters)
    # the record stays in the run's folder for the datasheet's spectrum
    (s.dir / "model_codes.txt").write_text(" ".join(str(int(c)) for c in codes) + "\n")
    print(f"model_sndr_db = {model.sndr_db(codes):.3f}")


if __name__ == "__main__":
    main()
