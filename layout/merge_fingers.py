"""Magic extracts every gate stripe as a device of its own, so the slice's 60 transistors come out as
107 and a core of 15 slices simulates a third slower. Fingers in parallel (same model, gate, bulk,
length and diffusion nets, either way round) become one device whose w, ng and junction areas and
perimeters are their sums. Capacitors and every other line pass unchanged.

usage: merge_fingers.py EXTRACTED MERGED
"""

import sys

MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
SUMMED = ("w", "ng", "as", "ad", "ps", "pd")
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
         "f": 1e-15}


def number(text):
    """A SPICE number with an optional scale suffix (5u, 0.57p, 76f, 1meg)."""
    t = text.strip().lower()
    for suffix in ("meg", "t", "g", "k", "m", "u", "n", "p", "f"):
        if t.endswith(suffix):
            return float(t[: -len(suffix)]) * SCALE[suffix]
    return float(t)


def parse_device(line):
    """(name, nets, model, params) of an X line, or None for any other line."""
    words = line.split()
    if not words or words[0][0] not in "xX":
        return None
    positional = [w for w in words[1:] if "=" not in w]
    params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
    return words[0], positional[:-1], positional[-1], params


def merge(lines):
    out, groups, order = [], {}, []
    for line in lines:
        device = parse_device(line)
        if device is None or device[2] not in MOS:
            out.append(("line", line))
            continue
        name, nets, model, params = device
        if len(nets) != 4:
            raise ValueError(f"{name}: {len(nets)} terminals on a MOS device")
        d, g, s, b = nets
        fixed = tuple(sorted((k, v) for k, v in params.items() if k not in SUMMED))
        key = (model, g, b, frozenset((d, s)), fixed)
        if key not in groups:
            groups[key] = []
            order.append(key)
            out.append(("group", key))
        groups[key].append((name, d, s, params))

    text = []
    for kind, item in out:
        if kind == "line":
            text.append(item)
            continue
        members = groups[item]
        name, d0, s0, _ = members[0]
        model, g, b, _, fixed = item
        total = dict.fromkeys(SUMMED, 0.0)
        for _, d, s, params in members:
            same = d == d0
            total["w"] += number(params["w"])
            total["ng"] += number(params.get("ng", "1"))
            for here, there in (("as", "ad"), ("ps", "pd")):
                a, z = number(params.get(here, "0")), number(params.get(there, "0"))
                total[here] += a if same else z
                total[there] += z if same else a
        words = [name, d0, g, s0, b, model, f"w={total['w']:.6g}", f"ng={int(total['ng'])}"]
        words += [f"{k}={total[k]:.6g}" for k in ("as", "ad", "ps", "pd")]
        words += [f"{k}={v}" for k, v in fixed]
        text.append(" ".join(words))
    return text, sum(len(m) for m in groups.values()), len(groups)


def main(argv):
    if len(argv) != 3:
        sys.exit(__doc__.strip().splitlines()[-1])
    with open(argv[1]) as f:
        lines = f.read().splitlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        sys.exit(f"{argv[1]}: no subcircuit")
    text, fingers, devices = merge(lines)
    with open(argv[2], "w") as f:
        f.write(f"* written by layout/merge_fingers.py from {argv[1]}: {fingers} fingers, "
                f"{devices} devices\n")
        f.write("\n".join(text) + "\n")
    print(f"{argv[2]}: {fingers} MOS fingers merged into {devices} devices")


if __name__ == "__main__":
    main(sys.argv)
