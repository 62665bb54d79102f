"""Transition levels of the 15 slices, each slice on its own input through its own T/H.

The levels deck's instances come in the core's order (T/H 1, DAC, VLB, ladder, drivers 1, slices 1
to 15), so a mismatch sample draws the same values for those devices as in the core and the chain.
The other T/H and their drivers follow. Each T/H has a driver of its own, as in the core; the RST,
LAT and EQ outputs of drivers 2 to 15 drive nothing, so their inputs are held low.
"""

import math

from himara import bench, chain, measure

N = measure.NTRANS              # 15 slices
TOP_TRANSITION = chain.TOP_TRANSITION
LSB = measure.LSB_V             # 25 mV

def fs_error_lsb(t15, ideal=TOP_TRANSITION, lsb=LSB):
    """Full-scale error: the top transition less its ideal level, in LSB."""
    t15 = float(t15)
    if not math.isfinite(t15):
        raise ValueError(f"T15 is not finite: {t15}")
    return (t15 - ideal) / lsb


def windows(centres, half):
    """Bisection windows centre +- half for each transition (slice 1's may reach below 0 V: a
    transition is measured wherever it lies)."""
    centres = [float(c) for c in centres]
    if len(centres) != N or not all(math.isfinite(c) for c in centres):
        raise ValueError(f"need {N} finite window centres, got {centres}")
    if not 0 < half < LSB * N:
        raise ValueError(f"window half-width {half} V outside (0, {LSB * N})")
    return [c - half for c in centres], [c + half for c in centres]


def mv_line(label, volts):
    """One line `label: a b c ...` of values in mV with two decimals (no '=', so no figure)."""
    vals = [float(v) for v in volts]
    if not vals or not all(math.isfinite(v) for v in vals):
        raise ValueError(f"{label}: no values or a non-finite one: {vals}")
    return f"{label}: " + " ".join(f"{v * 1e3:.2f}" for v in vals)


def levels_deck(s, vins, trim_code, title, tconv=bench.T_CONV):
    """The levels deck's lines, VIN k a PWL source (VVINk) at vins[k - 1] through Rs."""
    vins = [float(v) for v in vins]
    if len(vins) != N or not all(math.isfinite(v) for v in vins):
        raise ValueError(f"need {N} finite input levels, got {vins}")
    lines, vdd, vddd = bench.deck_head(s, title, trim_code)
    lines += chain.phase_lines(vddd, tconv)
    for k, v in enumerate(vins, 1):
        lines += [f"VVIN{k} vin{k}_s 0 pwl(0 {v:.7f})", f"RVIN{k} vin{k}_s vin{k} {bench.RS_OHM}"]
    taps = " ".join(f"t{k}" for k in range(N, 0, -1))
    lines += ["xth1 vin1 vh1 trk1 trkb1 vdda 0 himara_th",
              "xdac vdda 0 iref trim4 trim3 trim2 trim1 trim0 top vbp himara_trimdac",
              "xvlb vbp vlb vdda 0 himara_vlb",
              f"xlad top {taps} 0 himara_ladder",
              "xph1 clk clko1 trk_i rst_i lat_i eq_i trk1 trkb1 rst lat eq vddd 0 himara_phases"]
    lines += [f"xs{k} vh{k} t{k} vbp vlb rst eq lat q{k} qb{k} vdda 0 vddd 0 himara_slice"
              for k in range(1, N + 1)]
    lines += [f"cq{k} q{k} 0 {bench.Q_WIRE}" for k in range(1, N + 1)]
    lines.append(bench.latch_nodesets(vddd, [(f"q{k}", f"qb{k}") for k in range(1, N + 1)]))
    for k in range(2, N + 1):
        lines += [f"xth{k} vin{k} vh{k} trk{k} trkb{k} vdda 0 himara_th",
                  f"xph{k} 0 clko{k} trk_i 0 0 0 trk{k} trkb{k} rst{k} lat{k} eq{k} "
                  "vddd 0 himara_phases"]
    return lines, vdd, vddd


class Levels(bench.Conversions):
    """The levels deck in one transient; convert() takes the 15 inputs and returns the 15
    decisions (True = above)."""

    def __init__(self, s, trim_code, tag, tconv=bench.T_CONV, reltol=None, repeats=1):
        vins = [k * LSB for k in range(1, N + 1)]
        lines, _, vddd = levels_deck(s, vins, trim_code, f"levels {tag}", tconv)
        if reltol is not None:
            lines.append(f".option reltol={reltol}")
        sources = {f"vvin{k}": v for k, v in enumerate(vins, 1)}
        super().__init__(lines, s.dir / f"levels_{tag}.sp", sources,
                         [f"v(q{k})" for k in range(1, N + 1)], vddd, tconv, repeats)
        self.command("save " + " ".join(f"v(t{k})" for k in range(1, N + 1)))

    def above(self, vins, repeats=None):
        vins = list(vins)
        if len(vins) != N:
            raise ValueError(f"{len(vins)} inputs for {N} slices")
        return self.convert({f"vvin{k}": v for k, v in enumerate(vins, 1)}, repeats)

    def taps_dc(self):
        """The taps at t = 0: the operating point, in the reset state."""
        self.log.flush()
        cmds = []
        for k in range(1, N + 1):
            cmds += [f"let tap_dc{k} = v(t{k})[0]", f"print tap_dc{k}"]
        text = self.command(*cmds)
        return [bench.measured(text, f"tap_dc{k}") for k in range(1, N + 1)]


def transition_levels(s, trim_code, half_window, halvings, tag="tk", reltol=None, repeats=1,
                      centre=0.0):
    """T1..T15 bisected at once in one transient, each window centred `centre` volts from its
    tap's DC value; also returns those taps. The window's ends are not simulated: a slice whose
    every halving went one way raises, since its trip point lies at or beyond an end."""
    with Levels(s, trim_code, tag, reltol=reltol, repeats=repeats) as deck:
        deck.start()
        taps = deck.taps_dc()
        lo, hi = windows([t + centre for t in taps], half_window)
        tk = measure.bisect_many(deck.above, lo, hi, halvings, check_ends=False)
        deck.check_temp(s.temp)
    return tk, taps
