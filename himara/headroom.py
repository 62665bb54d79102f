"""The schematic nests the preamp's devices (xf.xp.xm0) and the extracted slice splits them into
fingers with either diffusion as drain, so they are found by what they connect to: the tail is the
PMOS whose gate is VBP, and the pair is every PMOS with a diffusion on the tail's other end (CS)."""

import numpy as np

from himara import chain

PMOS = "sg13_lv_pmos"
BIG = 1e3               # margin of a point not counted, volts


def flatten(cells, name, nets=None, path=()):
    """The kit devices under subcircuit `name` as (path, cell, terminals, parameters) with the
    terminals named as nets of the top subcircuit; inner nets of a child get its path as prefix."""
    ports, body = cells[name]
    nets = {p.lower(): p.lower() for p in ports} if nets is None else nets
    prefix = ".".join(path)

    def net(local):
        local = local.lower()
        if local in nets:
            return nets[local]
        return f"{prefix}.{local}" if prefix else local

    found = []
    for words in body:
        if words[0][0] not in "xX":
            continue
        cell = chain.instance_cell(words)
        conns = [w for w in words[1:] if "=" not in w][:-1]
        here = path + (words[0].lower(),)
        if cell in cells:
            child_ports = cells[cell][0]
            if len(child_ports) != len(conns):
                raise ValueError(f"{words[0]}: {len(conns)} nets for {cell}'s {len(child_ports)} ports")
            found += flatten(cells, cell, {p.lower(): net(c) for p, c in zip(child_ports, conns)},
                             here)
        else:
            found.append((here, cell, [net(c) for c in conns], [w for w in words[1:] if "=" in w]))
    return found


def preamp_devices(cells, slice_name="himara_slice"):
    """{"tail": [paths], "pair": {gate net: [paths]}} of a slice's preamplifier."""
    devices = [d for d in flatten(cells, slice_name) if d[1] == PMOS]
    tails = [d for d in devices if d[2][1] == "vbp"]
    if not tails:
        raise ValueError(f"{slice_name}: no PMOS with its gate on VBP")
    common = {t[2][0] for t in tails if t[2][2] == "vdda"} | {t[2][2] for t in tails if t[2][0] == "vdda"}
    if len(common) != 1:
        raise ValueError(f"{slice_name}: the tail devices end on {sorted(common)}, not on one net")
    cs = common.pop()
    # dummies beside the pair have their gates on CS and stay off
    pair = {}
    for path, _, (d, g, s, _b), _ in devices:
        if g not in ("vbp", cs) and cs in (d, s):
            pair.setdefault(g, []).append(path)
    if len(pair) != 2:
        raise ValueError(f"{slice_name}: pair gates {sorted(pair)} on {cs}, not two")
    return {"tail": [t[0] for t in tails], "pair": pair}


def probe(instance, path, quantity):
    """ngspice's name of a kit MOS quantity inside slice `instance`."""
    return f"@n.{instance}.{'.'.join(path)}.n{PMOS}[{quantity}]"


def margins(vin, taps, slices, near=0.025):
    """Least Vds - Vdsat over a sweep of VIN, for one state of the slices.

    slices[k] = {"tail": [(vsat, ids), ...], "pair": {gate: [(vsat, ids), ...]}}, each an array
    over the sweep. The tail always counts. A pair side counts where its fingers together carry at
    least 10 % of half the tail's current: a side that a full input has switched off is not out of
    saturation. Returns the worst margin and its (slice, part, vin), the least tail and pair
    margins, the least margin within `near` of each slice's tap, and the tail current's range."""
    vin = np.asarray(vin, float)
    if vin.ndim != 1 or vin.size == 0 or not np.all(np.isfinite(vin)):
        raise ValueError("VIN must be a finite sweep")
    if len(taps) != len(slices):
        raise ValueError(f"{len(taps)} taps for {len(slices)} slices")
    worst = (BIG, None, None, None)
    tail_min = pair_min = near_min = BIG
    itail_range = [np.inf, 0.0]
    for k, (tap, dev) in enumerate(zip(taps, slices), 1):
        parts = [("tail", dev["tail"])] + [(g, dev["pair"][g]) for g in sorted(dev["pair"])]
        for _, fingers in parts:
            for vs, ids in fingers:
                if np.shape(vs) != vin.shape or np.shape(ids) != vin.shape:
                    raise ValueError(f"slice {k}: a device's sweep is not as long as VIN's")
        itail = sum(np.abs(ids) for _, ids in dev["tail"])
        itail_range = [min(itail_range[0], float(itail.min())), max(itail_range[1], float(itail.max()))]
        close = np.abs(vin - tap) <= near
        for part, fingers in parts:
            vs = np.min([f[0] for f in fingers], axis=0)
            if part == "tail":
                counted = np.ones_like(vin, bool)
            else:
                counted = sum(np.abs(ids) for _, ids in fingers) >= 0.1 * itail / 2
            m = np.where(counted, vs, BIG)
            i = int(np.argmin(m))
            if m[i] < worst[0]:
                worst = (float(m[i]), k, part, float(vin[i]))
            if part == "tail":
                tail_min = min(tail_min, float(m[i]))
            else:
                pair_min = min(pair_min, float(m[i]))
            if np.any(close):
                near_min = min(near_min, float(np.min(m[close])))
    if worst[1] is None:
        raise ValueError("no device was counted")
    return {"worst": worst, "tail": tail_min, "pair": pair_min, "near": near_min,
            "itail": tuple(itail_range)}
