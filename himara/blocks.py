"""ngspice draws each device's mismatch in netlist order, so the model's decks keep the levels
deck's order and put pads where its other slices, T/H and drivers would draw: each block
simulation then holds the die of the levels run it belongs to."""

import dataclasses
import math

import numpy as np

import model
from himara import bench, chain, headroom, measure
from model.parameters import polynomial

SLICES = (1, 8, 15)             # low, middle and top common mode
STEP_V = 0.003                  # VH 3 mV below and above the tap
READ_AT = 0.74                  # VH held, just before LAT, as a share of the conversion
LAT_AT = 0.75
REGENERATION = 1.0e-9           # read after LAT's rise in each conversion
LEAD = 2.3e-9                   # conversion 0 starts just before RST falls
TRACK_LEVELS = tuple(0.05 * i for i in range(9))
CAPACITANCE_LEVELS = (0.0, 0.2, 0.4)


def slices_deck(s, trim_code, title, tconv=bench.T_CONV, lead=LEAD):
    """Lines of the slices deck: slices 1, 8 and 15 each on its own VIN, Rs and T/H, on the DAC,
    ladder and drivers of the levels deck, with VTOP reading the DAC's current into TOP."""
    cells = chain.subcircuits(s.netlist.read_text())
    lines, vdd, vddd = bench.deck_head(s, title, trim_code)
    lines += chain.phase_lines(vddd, tconv, lead)
    for k in SLICES:
        lines += [f"VVIN{k} vin{k}_s 0 pwl(0 {k * measure.LSB_V:.7f})",
                  f"RVIN{k} vin{k}_s vin{k} {bench.RS_OHM}"]
    taps = " ".join(f"t{k}" for k in range(15, 0, -1))
    lines += ["xth1 vin1 vh1 trk1 trkb1 vdda 0 himara_th",
              "xdac vdda 0 iref trim4 trim3 trim2 trim1 trim0 dac_top vbp himara_trimdac",
              "VTOP dac_top top 0",
              "xvlb vbp vlb vdda 0 himara_vlb",
              f"xlad top {taps} 0 himara_ladder",
              "xph1 clk clko1 trk_i rst_i lat_i eq_i trk1 trkb1 rst lat eq vddd 0 himara_phases"]

    slice_draws = chain.draws("himara_slice", cells)
    pair_draws = chain.draws("himara_th", cells) + chain.draws("himara_phases", cells)
    slice_lines = {k: [f"xs{k} vh{k} t{k} vbp vlb rst eq lat q{k} qb{k} vdda 0 vddd 0 himara_slice"]
                   for k in SLICES}
    pair_lines = {k: [f"xth{k} vin{k} vh{k} trk{k} trkb{k} vdda 0 himara_th",
                      f"xph{k} 0 clko{k} trk_i 0 0 0 trk{k} trkb{k} rst{k} lat{k} eq{k} "
                      "vddd 0 himara_phases"] for k in SLICES}
    lines += _padded(range(1, 16), slice_lines, slice_draws, "slices")
    lines += _padded(range(2, 16), pair_lines, pair_draws, "holds")
    # KLU found no operating point for one die at slow (every stepping failed, the matrix went
    # singular at IREF); 1 pA a volt to ground on every node lets gmin stepping finish
    lines.append(".option rshunt=1e12")
    return lines, vdd, vddd


def _padded(order, present, draws_each, name):
    """Instances in `order`, a pad for each run of absent ones."""
    lines, absent, pads = [], 0, 0
    for k in list(order) + [None]:
        if k is not None and k not in present:
            absent += 1
            continue
        if absent:
            pads += 1
            lines += chain.pad_lines(absent * draws_each, name=f"{name}{pads}")
            absent = 0
        if k is not None:
            lines += present[k]
    return lines


def latch_prefix(cells):
    """How the StrongARM's inner nets are named inside a slice: xl.outp in the schematic, which
    nests the latch, and xl_outp in the flat extracted slice."""
    nested = any(words[0][0] in "xX" and chain.instance_cell(words) == "himara_latch"
                 for words in cells["himara_slice"][1])
    return "xl." if nested else "xl_"


def _slice_vectors(k, latch):
    return [f"vh{k}", f"xs{k}.lp", f"xs{k}.ln", f"xs{k}.po_p", f"xs{k}.po_n", f"q{k}",
            f"xs{k}.{latch}outp", f"xs{k}.{latch}outn", f"xs{k}.{latch}x1"]


def run_slices(s, trim_code, tconv=bench.T_CONV, reltol=None, lead=LEAD):
    """Three conversions of the slices deck, each read through its LAT. Conversion 0 starts from
    the reset state with each input on its tap and gives the T/H's pedestal there; conversions 1
    and 2 put VH 3 mV below and above the tap. Returns the operating point (taps, TOP, the DAC's
    current), the inputs and the waveforms."""
    lines, _, vddd = slices_deck(s, trim_code, "slices for the model", tconv, lead)
    if reltol is not None:
        lines.append(f".option reltol={reltol}")
    latch = latch_prefix(chain.subcircuits(s.netlist.read_text()))
    vectors = ["lat"] + [v for k in SLICES for v in _slice_vectors(k, latch)]
    path = s.dir / "model_slices.sp"
    stop = (2 + LAT_AT) * tconv - lead + REGENERATION
    end = stop + 0.1e-9
    with bench.Session("\n".join(lines), path) as session:
        session.command("save " + " ".join(f"v({v})" for v in vectors)
                        + " " + " ".join(f"v(t{k})" for k in range(1, 16)) + " v(top) i(vtop)")
        session.run_until(0.05e-9, end)
        names = [f"v(t{k})" for k in range(1, 16)] + ["v(top)", "i(vtop)"]
        start = _first_values(session, names)
        taps = [start[f"v(t{k})"] for k in range(1, 16)]
        session.command(*[f"alter vvin{k} pwl = [ 0 {taps[k - 1]:.7f} ]" for k in SLICES])

        session.run_until(READ_AT * tconv - lead, end)
        held = session.values([f"v(vh{k})" for k in SLICES])
        inputs = {}
        for k in SLICES:
            tap = taps[k - 1]
            on_tap = tap - (held[f"v(vh{k})"] - tap)
            inputs[k] = [tap, on_tap - STEP_V, on_tap + STEP_V]
        # an alter replaces the whole PWL, so one alter a source holds every step
        session.command(*[f"alter vvin{k} pwl = [ {_steps(inputs[k], tconv, lead)} ]"
                          for k in SLICES])

        session.run_until(stop, end)
        table = path.with_name("model_slices.txt")
        session.command("set wr_singlescale", "set wr_vecnames",
                        f"wrdata {table.name} " + " ".join(f"v({v})" for v in vectors))
    bench.check_temp(path.with_suffix(".log"), s.temp)
    return {"taps": taps, "top": start["v(top)"], "current": start["i(vtop)"],
            "inputs": inputs, "waves": measure.read_wrdata(table, vectors), "vddd": vddd,
            "tconv": tconv, "lead": lead, "trim_code": trim_code, "latch": latch}


def _steps(levels, tconv, lead):
    """PWL points of a source at levels[c] through conversion c, 0.2 ns edges at the starts."""
    half = bench.EDGE_VIN / 2
    points = [(0.0, levels[0])]
    for c in range(1, len(levels)):
        begin = c * tconv - lead
        points += [(begin - half, levels[c - 1]), (begin + half, levels[c])]
    return bench.pwl(points)


def _first_values(session, vectors):
    """Each vector's value at t = 0, the operating point."""
    cmds = []
    for i, vec in enumerate(vectors):
        cmds += [f"let start_v{i} = {vec}[0]", f"print start_v{i}"]
    text = session.command(*cmds)
    return {vec: bench.measured(text, f"start_v{i}") for i, vec in enumerate(vectors)}


def crossing(time, wave, level, after, falling=False, before=None):
    """The first time in (after, before) at which the wave crosses level, interpolated."""
    time, wave = np.asarray(time, dtype=float), np.asarray(wave, dtype=float)
    # from the last point at or before `after`, so a level passed within that step counts
    i = max(int(np.searchsorted(time, after, side="right")) - 1, 0)
    j = time.size if before is None else int(np.searchsorted(time, before))
    above = wave[i:j] > level
    edges = np.nonzero(above[:-1] & ~above[1:] if falling else ~above[:-1] & above[1:])[0]
    if edges.size == 0:
        raise ValueError(f"the wave does not cross {level:.4g} between {after:.4g} and "
                         f"{time[j - 1]:.4g} s")
    k = i + edges[0]
    return float(time[k] + (level - wave[k]) * (time[k + 1] - time[k]) / (wave[k + 1] - wave[k]))


def trip_and_memory(offsets, reads, previous):
    """Solve read_c = K (x_c - trip - previous_c memory / 2) for the gain K, the trip point and
    the memory, from three conversions at VH - tap = x_c. previous_c is +1 after a high
    decision, -1 after a low one and 0 out of the reset state."""
    rows = np.column_stack([np.asarray(offsets, dtype=float), -np.ones(3),
                            -np.asarray(previous, dtype=float)])
    reads = np.asarray(reads, dtype=float)
    if rows.shape != (3, 3) or reads.shape != (3,) or not np.all(np.isfinite(rows)) \
            or not np.all(np.isfinite(reads)):
        raise ValueError("need three finite conversions")
    if abs(np.linalg.det(rows)) < 1e-12:
        raise ValueError(f"conversions at {offsets} after {previous} do not separate the terms")
    gain, gain_trip, gain_half_memory = np.linalg.solve(rows, reads)
    if not gain > 0:
        raise ValueError(f"the slice's read falls as VH rises (gain {gain:.4g})")
    return float(gain_trip / gain), float(2 * gain_half_memory / gain)


def readout_delay(time, parting, starts, level, latest):
    """The delay after LAT's rise at which the widest of the conversions' parting waves first
    reaches level; every conversion is read at that same delay."""
    latest = min(latest, time[-1] - max(starts))
    for delay in np.arange(0.1e-9, latest, 5e-12):
        if max(abs(np.interp(t + delay, time, parting)) for t in starts) >= level:
            return float(delay)
    raise ValueError(f"the latch outputs never part by {level:.3g} V within {latest:.3g} s")


def regeneration(time, parting, start, vddd):
    """(tau, decision time) of one StrongARM decision: the outputs' difference grows as
    exp(t / tau) from 5 % to 25 % of VDDD, and the decision falls where it reaches half of VDDD,
    counted from LAT's rise at `start`."""
    size = np.abs(np.asarray(parting, dtype=float))
    end = start + REGENERATION
    t1 = crossing(time, size, 0.05 * vddd, start + 0.1e-9, before=end)
    t2 = crossing(time, size, 0.25 * vddd, t1, before=end)
    t3 = crossing(time, size, 0.5 * vddd, t2, before=end)
    return (t2 - t1) / math.log(5), t3 - start


def worst_metastable(decisions, capture_time):
    """The decision (tau, decision time, overdrive) whose undecided band at capture is widest."""
    decisions = list(decisions)
    if not decisions:
        raise ValueError("no decisions")
    return max(decisions, key=lambda d: model.comparator.metastable_window(*d, capture_time))


def slice_figures(run):
    """The comparator, T/H and ladder figures of one run of the slices deck."""
    waves, tconv, vddd = run["waves"], run["tconv"], run["vddd"]
    time = waves["time"]
    starts = [c * tconv - run["lead"] for c in range(3)]
    lat_rises = [crossing(time, waves["lat"], vddd / 2, begin + (LAT_AT - 0.05) * tconv)
                 for begin in starts]
    held, trips, memories, decisions = [], [], [], []
    for k in SLICES:
        tap = run["taps"][k - 1]
        vh = [float(np.interp(begin + READ_AT * tconv, time, waves[f"vh{k}"]))
              for begin in starts]
        held += list(zip(run["inputs"][k], vh))
        previous = [0] + [1 if bench.logic_level(
            float(np.interp(starts[c] + 0.95 * tconv, time, waves[f"q{k}"])), vddd,
            f"q{k} in conversion {c}") else -1 for c in (0, 1)]
        parting = waves[f"xs{k}.{run['latch']}outp"] - waves[f"xs{k}.{run['latch']}outn"]
        delay = readout_delay(time, parting, lat_rises, 0.05 * vddd, REGENERATION)
        reads = [float(np.interp(t + delay, time, parting)) for t in lat_rises]
        offsets = [v - tap for v in vh]
        trip, memory = trip_and_memory(offsets, reads, previous)
        trips.append((tap, trip))
        memories.append((tap, memory))
        # the last conversion stops soon after its read, so tau comes from the first two
        c = int(np.argmax(np.abs(reads[:2])))
        tau, decided = regeneration(time, parting, lat_rises[c], vddd)
        overdrive = abs(offsets[c] - trip - previous[c] * memory / 2)
        decisions.append((tau, decided, overdrive))

    vin, vh = zip(*held)
    capture_time = (1 - LAT_AT) * tconv
    tau, decided, overdrive = worst_metastable(decisions, capture_time)
    segment_ohm, gradient = model.ladder.fit(run["taps"], run["top"], run["current"])

    # the preamp's path to the latch for the noise estimate, on slice 15 out of reset
    at = starts[0] + READ_AT * tconv
    top = SLICES[-1]
    attenuation = float(np.interp(at, time, waves[f"xs{top}.lp"] - waves[f"xs{top}.ln"])
                        / np.interp(at, time, waves[f"xs{top}.po_p"] - waves[f"xs{top}.po_n"]))
    integration = crossing(time, waves[f"xs{top}.{run['latch']}x1"], vddd - 0.4, lat_rises[0],
                           falling=True, before=lat_rises[0] + REGENERATION) - lat_rises[0]
    return {
        "segment_ohm": segment_ohm, "gradient": gradient,
        "unit_current": run["current"] / (model.ladder.FIXED_UNITS + run["trim_code"]),
        "trim_code": run["trim_code"],
        "hold": tuple(float(a) for a in np.polyfit(vin, vh, 2)[::-1]),
        "offset": model.through_three(trips), "memory": model.through_three(memories),
        "regeneration_tau": tau, "decision_time": decided, "decision_overdrive": overdrive,
        "attenuation": attenuation, "integration_time": integration,
        "taps": list(run["taps"]), "trips": trips, "memories": memories,
    }


def latch_pair_lines(cells):
    """A copy of the StrongARM's input pair and tail as the slice holds them, biased as evaluation
    starts (gates on VLB, tail on, drains at VDDD), with H sources reading the drain currents.
    .noise of v(nout1, nout2) against VNIN is the pair's input-referred density. The devices are
    found by their connections, so the schematic and the extracted slice serve alike."""
    if "himara_slice" not in cells:
        raise ValueError("himara_slice is not in the netlist")
    nmos = [d for d in headroom.flatten(cells, "himara_slice") if d[1] == "sg13_lv_nmos"]
    tails = [d for d in nmos if d[2][1] == "lat" and "vssd" in (d[2][0], d[2][2])]
    if len(tails) != 1:
        raise ValueError(f"himara_slice has {len(tails)} devices with gate LAT on VSSD, not one")
    tail_net = tails[0][2][0] if tails[0][2][2] == "vssd" else tails[0][2][2]
    wanted = [(tails[0], "xnoise_tail ntail vddd 0 0")]
    for gate, head in (("lp", "xnoise_p nd1 nin ntail 0"), ("ln", "xnoise_n nd2 vlb ntail 0")):
        found = [d for d in nmos if d[2][1] == gate and tail_net in (d[2][0], d[2][2])]
        if len(found) != 1:
            raise ValueError(f"himara_slice has {len(found)} devices with gate {gate} on the "
                             "StrongARM's tail, not one")
        wanted.append((found[0], head))
    lines = [f"{head} {device[1]} " + " ".join(device[3]) for device, head in wanted]
    return lines + ["VNIN nin vlb dc 0 ac 1", "VND1 vddd nd1 0", "VND2 vddd nd2 0",
                    "HN1 nout1 0 VND1 1", "HN2 nout2 0 VND2 1"]


def still_deck(s, trim_code, title, tconv=bench.T_CONV):
    """Slice 15 on T/H 1 with the DAC, ladder and drivers of the levels deck, held still for op,
    .dc, .ac and .noise: no KLU (it breaks .noise), VIN with an AC source and a test current into
    VH. Behind everything come a copy of the latch's input pair and three probe front ends on
    taps 1, 8 and 15, each with its VH pin on a source of its own."""
    cells = chain.subcircuits(s.netlist.read_text())
    lines, vdd, vddd = bench.deck_head(s, title, trim_code)
    if ".option klu" not in lines:
        raise ValueError("the deck head no longer sets KLU where this deck expects it")
    lines = [ln for ln in lines if ln != ".option klu"]
    lines += chain.phase_lines(vddd, tconv)
    taps = " ".join(f"t{k}" for k in range(15, 0, -1))
    lines += ["VVIN vin_s 0 dc 0.2 ac 1", f"RVIN vin_s vin {bench.RS_OHM}", "ITEST vh 0 0",
              "xth vin vh trk trkb vdda 0 himara_th",
              "xdac vdda 0 iref trim4 trim3 trim2 trim1 trim0 top vbp himara_trimdac",
              "xvlb vbp vlb vdda 0 himara_vlb",
              f"xlad top {taps} 0 himara_ladder",
              "xph clk clko trk_i rst_i lat_i eq_i trk trkb rst lat eq vddd 0 himara_phases"]
    lines += chain.pad_lines(14 * chain.draws("himara_slice", cells), name="slices")
    lines.append("xs15 vh t15 vbp vlb rst eq lat q15 qb15 vdda 0 vddd 0 himara_slice")
    # in the amplification state the latch side of Cc touches only capacitors; plain Newton
    # never finds this deck's operating points, so each goes straight to gmin stepping
    lines += [".option rshunt=1e12", ".option noopiter"]
    lines += latch_pair_lines(cells)
    for k in SLICES:
        lines.append(f"VPROBE{k} probe{k} 0 dc 0.2 ac 1")
        lines.append(chain.instance(f"xprobe{k}", "himara_front", {
            "VH": f"probe{k}", "TAP": f"t{k}", "VBP": "vbp", "RST": "rst", "EQ": "eq",
            "PO_P": f"probe_po_p{k}", "PO_N": f"probe_po_n{k}", "RSTB": f"probe_rstb{k}",
            "VDDA": "vdda", "VSSA": "0", "VDDD": "vddd", "VSSD": "0"}, cells))
    return lines, vdd, vddd


def run_still(s, trim_code, levels=TRACK_LEVELS, test_current=10e-6, frequency=1e6):
    """The T/H's on-resistance over the window (10 uA into VH, the slice idle in storage), the
    capacitance on VH and on each probe's VH pin with every input connected (TRK high, RST low),
    slice 15's preamp noise in storage and in amplification as the slice bench takes it, and the
    latch pair's input density. The noise totals leave out the 100 ohm source's share."""
    lines, _, vddd = still_deck(s, trim_code, "small-signal figures for the model")
    control = [".control", f"alter itest dc = {test_current}",
               f"dc vvin {levels[0]} {levels[-1]} {levels[1] - levels[0]}",
               f"let ron = (v(vin) - v(vh)) / {test_current}"]
    for i in range(len(levels)):
        control += [f"let ron{i} = ron[{i}]", f"print ron{i}"]
    control += ["alter itest dc = 0", "alter vrst_i dc = 0"]
    for i, v in enumerate(CAPACITANCE_LEVELS):
        control += [f"alter vvin dc = {v}"] + [f"alter vprobe{k} dc = {v}" for k in SLICES]
        control += [f"ac lin 1 {frequency} {frequency}",
                    f"let c_vh{i} = abs(imag(i(vvin))) / (2 * pi * {frequency})",
                    f"print c_vh{i}"]
        for k in SLICES:
            control += [f"let c_probe{k}_{i} = abs(imag(i(vprobe{k}))) / (2 * pi * {frequency})",
                        f"print c_probe{k}_{i}"]
    # after each noise analysis the current plot holds its totals and the one before it the
    # spectra
    control += ["op", "let tap15 = v(t15)", "alter vvin dc = $&tap15",
                "noise v(xs15.po_p, xs15.po_n) vvin dec 5 1e6 1e11 1",
                "let amplify_sq = onoise_total^2 - onoise_total_rvin^2", "print amplify_sq",
                "setplot previous",
                "let preamp_gain = onoise_spectrum[0] / inoise_spectrum[0]", "print preamp_gain",
                f"alter vrst_i dc = {vddd}",
                "noise v(xs15.po_p, xs15.po_n) vvin dec 5 1e6 1e11 1",
                "let store_sq = onoise_total^2 - onoise_total_rvin^2", "print store_sq",
                "noise v(nout1, nout2) vnin lin 2 1e9 2e9 1",
                "setplot previous",
                "let latch_density_1g = inoise_spectrum[0]", "print latch_density_1g",
                ".endc"]
    path = s.dir / "model_still.sp"
    log = bench.run_ngspice("\n".join(lines + control), path)
    bench.check_temp(path.with_suffix(".log"), s.temp)
    found = {name: bench.measured(log, name) for name in (
        "store_sq", "amplify_sq", "preamp_gain", "latch_density_1g")}
    found["ron"] = [bench.measured(log, f"ron{i}") for i in range(len(levels))]
    found["c_vh"] = [bench.measured(log, f"c_vh{i}") for i in range(len(CAPACITANCE_LEVELS))]
    found["c_probe"] = {k: [bench.measured(log, f"c_probe{k}_{i}")
                            for i in range(len(CAPACITANCE_LEVELS))] for k in SLICES}
    found["levels"] = list(levels)
    return found


BOLTZMANN = 1.380649e-23


def still_figures(still, taps, attenuation, integration_time, temp):
    """T/H time constant over the window, kT/C and the comparator's noise, from the still deck.
    VH in the converter carries the T/H, slice 15 and the 14 other slices' inputs: each of those
    is a probe's capacitance at its own tap, interpolated between taps 1, 8 and 15."""
    levels = np.asarray(still["levels"], dtype=float)
    ron = np.asarray(still["ron"], dtype=float)
    if ron.shape != levels.shape or not np.all(np.isfinite(ron)) or np.any(ron <= 0):
        raise ValueError(f"on-resistance {ron.tolist()} is not positive over the window")
    total = []
    for i, v in enumerate(CAPACITANCE_LEVELS):
        probes = [(taps[k - 1], still["c_probe"][k][i]) for k in SLICES]
        others = sum(polynomial(model.through_three(probes), taps[k - 1]) for k in range(1, 15))
        total.append(still["c_vh"][i] + others)
    capacitance = np.interp(levels, CAPACITANCE_LEVELS, total)
    if not np.all(capacitance > 0):
        raise ValueError(f"VH's capacitance {total} is not positive")
    tau = (bench.RS_OHM + ron) * capacitance

    ktc = math.sqrt(BOLTZMANN * (temp + 273.15) / float(np.interp(0.2, levels, capacitance)))
    gain = still["preamp_gain"]
    if not (gain > 0 and attenuation > 0 and integration_time > 0):
        raise ValueError(f"preamp gain {gain}, attenuation {attenuation}, integration time "
                         f"{integration_time}: a noise estimate needs them positive")
    preamp = math.sqrt(still["store_sq"] + still["amplify_sq"]) / gain
    latch = still["latch_density_1g"] / math.sqrt(2 * integration_time) / (gain * attenuation)
    return {"track_levels": tuple(float(v) for v in levels),
            "track_tau": tuple(float(t) for t in tau),
            "capacitance": [float(c) for c in total], "ktc_noise": ktc,
            "preamp_noise": preamp, "latch_noise": latch,
            "comparator_noise": math.sqrt(preamp ** 2 + latch ** 2)}


def parameters(s, trim_code):
    """The model's parameters of this die at this corner and trim code, from the slices deck and
    the still deck; also the figures behind them."""
    figures = slice_figures(run_slices(s, trim_code))
    still = still_figures(run_still(s, trim_code), figures["taps"], figures["attenuation"],
                          figures["integration_time"], s.temp)
    names = {f.name for f in dataclasses.fields(model.Parameters)}
    values = {**figures, **still}
    return model.Parameters.from_mapping({n: values[n] for n in names}), values


def summary_lines(values):
    """The parameters as lines `label: ...` for the run's log (no '=', so no figures)."""
    tau = values["track_tau"]
    return [
        f"model_ladder: segment {values['segment_ohm']:.3f} ohm, gradient "
        f"{values['gradient']:.3e} a segment, unit {values['unit_current'] * 1e6:.4f} uA",
        "model_trips_mv: " + " ".join(f"{trip * 1e3:.3f}" for _, trip in values["trips"]),
        "model_memory_mv: " + " ".join(f"{m * 1e3:.3f}" for _, m in values["memories"]),
        "model_hold: pedestal {:.3f} mV, gain {:.5f}, curvature {:.4f} /V".format(
            values["hold"][0] * 1e3, values["hold"][1], values["hold"][2]),
        "model_track_tau_ps: " + " ".join(f"{t * 1e12:.1f}" for t in tau),
        f"model_noise_uv: kT/C {values['ktc_noise'] * 1e6:.1f}, comparator "
        f"{values['comparator_noise'] * 1e6:.1f} (preamp {values['preamp_noise'] * 1e6:.1f}, "
        f"latch {values['latch_noise'] * 1e6:.1f}), an estimate from .noise",
        f"model_latch: tau {values['regeneration_tau'] * 1e12:.1f} ps, decision "
        f"{values['decision_time'] * 1e12:.1f} ps from {values['decision_overdrive'] * 1e3:.3f} mV",
    ]
