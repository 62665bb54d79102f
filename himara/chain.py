"""On the lighter chain slices 1 to 14 stand in as their front ends alone (himara_front on their
taps and on the shared RST and EQ lines), so that VH and the ladder carry the load of 15 inputs
while one latch is simulated.

ngspice draws each device's mismatch in netlist order. The stand-ins draw fewer values than whole
slices, so a pad placed before slice 15 draws what their missing Cc, latches and reset switches
would have drawn. The trim DAC, the ladder and slice 15 then take the same values as in the core
and in the levels deck of the same die.
"""

from himara import bench, measure

STEP = 1.0 / 102.5           # one trim step, as a share of the middle full scale (87u + 15.5u)
TOP_TRANSITION = 0.375       # ideal transition 15, volts

# values each kit device draws in a mismatch run, counted on this kit's ngspice models: a MOS
# draws its four values in each of the six branches of its model's .if, taken or not
DRAWS = {"sg13_lv_nmos": 24, "sg13_lv_pmos": 24, "rppd": 3, "cap_cmim": 2, "cparasitic": 0}


def phase_lines(vddd, tconv, lead=0.0):
    """The controller's four lines as its bridges drive them: TRK 0-50 %, RST 0-25 %, LAT 75-100 %
    of each conversion, EQ from LAT's fall for 12.5 %. At t = 0 they stand in the reset state (TRK
    and RST high, LAT and EQ low), so the operating point has a DC path to every node. A lead
    starts every conversion that much earlier, cutting the first one's storage short; the
    operating point has already settled it."""
    e = bench.EDGE_BRIDGE

    def pulse(name, idle, active, start, width):
        return (f"V{name} {name} 0 pulse({idle} {active} {start * tconv - lead:.6e} {e} {e} "
                f"{width * tconv - e:.6e} {tconv:.6e})")
    return [pulse("trk_i", vddd, 0, 0.5, 0.5), pulse("rst_i", vddd, 0, 0.25, 0.75),
            pulse("lat_i", 0, vddd, 0.75, 0.25), pulse("eq_i", 0, vddd, 1.0, 0.125),
            "VCLK clk_s 0 0", "RCLK clk_s clk 50"]


def subcircuits(text):
    """{name: (ports, instance lines)} of every .subckt in a netlist, continuation lines joined."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    found, name = {}, None
    for line in lines:
        word = line.split()
        if word[0].lower() == ".subckt":
            name = word[1]
            ports = [w for w in word[2:] if "=" not in w]
            found[name] = (ports, [])
        elif word[0].lower() == ".ends":
            name = None
        elif name is not None and not word[0].startswith("."):
            found[name][1].append(word)
    return found


def instance_cell(words):
    """The subcircuit an X line instantiates: the last word that is not a parameter."""
    return [w for w in words if "=" not in w][-1]


def draws(name, cells):
    """Mismatch values the subcircuit `name` draws, counted through its hierarchy."""
    if name in DRAWS:
        return DRAWS[name]
    if name not in cells:
        raise ValueError(f"subcircuit {name} is neither in the netlist nor a known kit device")
    total = 0
    for words in cells[name][1]:
        if words[0][0] in "xX":
            total += draws(instance_cell(words), cells)
    return total


def pad_lines(count, group=200, name="draws"):
    """A subcircuit and its instance that draw `count` values and connect nothing. ngspice skips a
    parameter that nothing uses, so each parameter sums `group` draws and their sum sets a
    resistor from ground to ground. One parameter a draw would cost seconds of parsing. A deck
    with several pads gives each its own name."""
    if count < 0:
        raise ValueError(f"cannot draw {count} values")
    if count == 0:
        return []
    lines = [f".subckt himara_{name} n"]
    names = []
    for first in range(0, count, group):
        names.append(f"d{len(names) + 1}")
        lines.append(f".param {names[-1]} = '"
                     + " + ".join(["agauss(0, 1, 1)"] * min(group, count - first)) + "'")
    return lines + ["rpad n n {1e12 + 0 * (" + " + ".join(names) + ")}", ".ends",
                    f"x{name} 0 himara_{name}"]


def instance(name, cell, nodes, cells):
    """An X line of `cell` with its ports connected by name (case-insensitive)."""
    if cell not in cells:
        raise ValueError(f"{cell} is not in the netlist")
    ports = cells[cell][0]
    lower = {k.lower(): v for k, v in nodes.items()}
    missing = [p for p in ports if p.lower() not in lower]
    extra = set(lower) - {p.lower() for p in ports}
    if missing or extra:
        raise ValueError(f"{cell}: ports {missing} not connected, {sorted(extra)} not its ports")
    return f"{name} " + " ".join(lower[p.lower()] for p in ports) + f" {cell}"


def chain_deck(s, vin, trim_code, title, at_trim_conditions, tconv=bench.T_CONV):
    """The lighter chain's deck lines with VIN at vin (a PWL source, VVIN) and the trim code."""
    cells = subcircuits(s.netlist.read_text())
    lines, vdd, vddd = bench.deck_head(s, title, trim_code, at_trim_conditions)
    lines += phase_lines(vddd, tconv)
    lines += [f"VVIN vin_s 0 pwl(0 {vin:.7f})", f"RVIN vin_s vin {bench.RS_OHM}"]
    taps = " ".join(f"t{k}" for k in range(15, 0, -1))
    lines += ["xth vin vh trk trkb vdda 0 himara_th",
              "xdac vdda 0 iref trim4 trim3 trim2 trim1 trim0 top vbp himara_trimdac",
              "xvlb vbp vlb vdda 0 himara_vlb",
              f"xlad top {taps} 0 himara_ladder",
              "xph clk clko trk_i rst_i lat_i eq_i trk trkb rst lat eq vddd 0 himara_phases"]
    for k in range(1, 15):
        lines.append(instance(f"xf{k}", "himara_front", {
            "VH": "vh", "TAP": f"t{k}", "VBP": "vbp", "RST": "rst", "EQ": "eq",
            "PO_P": f"po_p{k}", "PO_N": f"po_n{k}", "RSTB": f"rstb{k}",
            "VDDA": "vdda", "VSSA": "0", "VDDD": "vddd", "VSSD": "0"}, cells))
    lines += pad_lines(14 * (draws("himara_slice", cells) - draws("himara_front", cells)))
    lines.append(instance("xs15", "himara_slice", {
        "VH": "vh", "TAP": "t15", "VBP": "vbp", "VLB": "vlb", "RST": "rst", "EQ": "eq",
        "LAT": "lat", "Q": "q15", "QB": "qb15",
        "VDDA": "vdda", "VSSA": "0", "VDDD": "vddd", "VSSD": "0"}, cells))
    lines.append(f"cq15 q15 0 {bench.Q_WIRE}")
    lines.append(bench.latch_nodesets(vddd, [("q15", "qb15")]))
    return lines, vdd, vddd


class Chain(bench.Conversions):
    """The lighter chain in one transient; convert() returns slice 15's decision (True = above)."""

    def __init__(self, s, vin, trim_code, tag, at_trim_conditions, tconv=bench.T_CONV,
                 reltol=None, repeats=1, warmup=0):
        lines, vdd, vddd = chain_deck(s, vin, trim_code, f"chain {tag}", at_trim_conditions, tconv)
        if reltol is not None:
            lines.append(f".option reltol={reltol}")
        levels = {"vvin": vin}
        levels.update(zip(bench.TRIM_SOURCES, bench.trim_levels(trim_code, vdd)))
        super().__init__(lines, s.dir / f"chain_{tag}.sp", levels, ["v(q15)"], vddd, tconv,
                         repeats, warmup)
        self.vdd = vdd
        self.temp = 27.0 if at_trim_conditions else s.temp

    def above(self, vin=None, trim_code=None, repeats=None):
        levels = {}
        if vin is not None:
            levels["vvin"] = vin
        if trim_code is not None:
            levels.update(zip(bench.TRIM_SOURCES, bench.trim_levels(trim_code, self.vdd)))
        return self.convert(levels, repeats)[0]


def top_transition(s, trim_code, half_window, halvings, tag="t15", reltol=None, repeats=1):
    """T15 on the chain at the run's supply and temperature, bisected in one transient over
    375 mV +- half_window. The ends are not simulated: a trip point that every halving placed on
    one side raises."""
    lo, hi = TOP_TRANSITION - half_window, TOP_TRANSITION + half_window
    with Chain(s, lo, trim_code, tag, False, reltol=reltol, repeats=repeats) as chain:
        t15 = measure.bisect_trip(lambda v: chain.above(vin=v), lo, hi, halvings, check_ends=False)
        chain.check_temp(s.temp)
    return t15
