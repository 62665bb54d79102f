"""Every reader here raises ValueError (or the missing file's error) on input it cannot take, so
that a power run with a part missing fails instead of reading low."""

import os
import re
from pathlib import Path

import numpy as np

from himara import bench, chain, measure

PDK_ROOT = Path(os.environ.get("PDK_ROOT") or "/opt/pdk")
STDCELLS = PDK_ROOT / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"

Q_NAMES = [f"q{k}" for k in range(1, 16)]
OUTPUTS = ["trk", "rst", "lat", "eq", "dout[3]", "dout[2]", "dout[1]", "dout[0]", "dclk"]
OUTPUT_LOAD = "20f"
CLOCK_DRIVER = "sg13g2_buf_4"
EDGE_RSTN = 0.1e-9
RECORD_TOL_V = 1e-3
LAT_TO_Q = 0.7e-9
EDGE_Q = 0.1e-9


# structural Verilog
_TOKEN = re.compile(r"\s*(?:(\\\S+)|([A-Za-z_][A-Za-z0-9_$]*)|(\d+'[bB][01]|\d+)|([()\[\]{}.,;:=#]))")


def _tokens(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text).rstrip()
    out, at = [], 0
    while at < len(text):
        m = _TOKEN.match(text, at)
        if not m:
            raise ValueError(f"unreadable Verilog near: {text[at:at + 40].strip()!r}")
        escaped, word, number, mark = m.groups()
        if escaped:
            out.append(("name", escaped[1:]))
        elif word:
            out.append(("word", word))
        elif number:
            out.append(("number", number))
        else:
            out.append(("mark", mark))
        at = m.end()
    return out


def _statements(tokens):
    statement = []
    for token in tokens:
        if token == ("word", "endmodule"):
            if statement:
                raise ValueError("a statement runs into endmodule")
            yield [token]
        elif token == ("mark", ";"):
            yield statement
            statement = []
        else:
            statement.append(token)
    if statement:
        raise ValueError("the netlist ends inside a statement")


def _net(tokens, buses):
    """A connection's net name: a scalar, an escaped name or one bit of a bus; None if open."""
    if not tokens:
        return None
    values = [v for _, v in tokens]
    if len(tokens) == 1 and tokens[0][0] in ("word", "name"):
        if values[0] in buses and buses[values[0]] != 1:
            raise ValueError(f"a whole bus {values[0]} on one pin")
        return values[0]
    if len(tokens) == 1 and tokens[0][0] == "number" and values[0] in ("1'b0", "1'b1"):
        return values[0]
    if len(tokens) == 4 and values[1] == "[" and values[3] == "]" and tokens[2][0] == "number":
        return f"{values[0]}[{int(values[2])}]"
    raise ValueError(f"unreadable connection: {' '.join(values)}")


def read_netlist(path):
    """(ports {name: direction}, instances [(cell, name, {pin: net})]) of a flat structural
    Verilog module; bus ports are listed bit by bit as name[index]."""
    statements = list(_statements(_tokens(Path(path).read_text())))
    if not statements or statements[0][:1] != [("word", "module")]:
        raise ValueError(f"{path}: no module")
    if statements[-1] != [("word", "endmodule")]:
        raise ValueError(f"{path}: no endmodule")
    ports, instances, buses = {}, [], {}
    for statement in statements[1:-1]:
        kind, first = statement[0]
        values = [v for _, v in statement]
        if first in ("input", "output", "inout", "wire"):
            bits = [None]
            rest = values[1:]
            if rest[:1] == ["["]:
                if len(rest) < 5 or rest[2] != ":" or rest[4] != "]":
                    raise ValueError(f"{path}: unreadable range in: {' '.join(values)}")
                a, b = int(rest[1]), int(rest[3])
                bits = list(range(min(a, b), max(a, b) + 1))
                rest = rest[5:]
            names = [v for v in rest if v != ","]
            if not names or len(names) != (len(rest) + 1) // 2:
                raise ValueError(f"{path}: unreadable declaration: {' '.join(values)}")
            for name in names:
                buses[name] = len(bits)
                if first != "wire":
                    for bit in bits:
                        ports[name if bit is None else f"{name}[{bit}]"] = first
        elif kind in ("word", "name") and len(statement) >= 3 and statement[2] == ("mark", "("):
            if statement[-1] != ("mark", ")"):
                raise ValueError(f"{path}: unreadable instance: {' '.join(values)}")
            pins, body = {}, statement[3:-1]
            while body:
                if len(body) < 4 or body[0] != ("mark", ".") or body[2] != ("mark", "("):
                    raise ValueError(f"{path}: instance {values[1]}: a pin without a name")
                close = body.index(("mark", ")"))
                pins[body[1][1]] = _net(body[3:close], buses)
                body = body[close + 1:]
                if body[:1] == [("mark", ",")]:
                    body = body[1:]
            instances.append((first, values[1], pins))
        else:
            raise ValueError(f"{path}: unparsed statement: {' '.join(values)}")
    return ports, instances


# parasitics
def read_spef(path):
    """{net name: capacitance in farads} from a SPEF's *D_NET totals, names unescaped."""
    text = Path(path).read_text()
    unit = re.search(r"^\*C_UNIT\s+([0-9.eE+-]+)\s+(FF|PF|NF|F)\s*$", text, re.M)
    if not unit:
        raise ValueError(f"{path}: no *C_UNIT")
    scale = float(unit.group(1)) * {"FF": 1e-15, "PF": 1e-12, "NF": 1e-9, "F": 1.0}[unit.group(2)]
    names = {}
    block = re.search(r"^\*NAME_MAP\s*$(.*?)^\*(?:PORTS|D_NET)", text, re.M | re.S)
    if block:
        for line in block.group(1).splitlines():
            if line.strip():
                index, name = line.split()
                names[index] = name
    caps = {}
    for ref, total in re.findall(r"^\*D_NET\s+(\S+)\s+(\S+)", text, re.M):
        name = names.get(ref, ref).replace("\\", "")
        if name.startswith("*"):
            raise ValueError(f"{path}: {ref} is not in the name map")
        caps[name] = float(total) * scale
        if not caps[name] >= 0:
            raise ValueError(f"{path}: net {name} has capacitance {total}")
    if not caps:
        raise ValueError(f"{path}: no *D_NET")
    return caps


# record of the comparators' outputs
def pwl_points(t, v, tol=RECORD_TOL_V):
    """The record's points that a PWL needs to follow it within tol: each sample that has moved
    more than tol from the last one kept, with the sample before it, and both ends."""
    keep = [0]
    for i in range(1, len(t) - 1):
        if abs(v[i] - v[keep[-1]]) > tol:
            if keep[-1] != i - 1:
                keep.append(i - 1)
            keep.append(i)
    keep.append(len(t) - 1)
    return [(t[i], v[i]) for i in keep]


def write_record(path, levels, t_lat, t_stop, vddd, lsb=measure.LSB_V, lat_to_q=LAT_TO_Q):
    """A record of the comparators' outputs as wrdata writes it (time, q1..q15): Q_k moves
    lat_to_q after the LAT rise t_lat[i] to high if levels[i] exceeds k LSB and to low if not,
    with EDGE_Q edges, and holds until the next decision. All Q start low."""
    if len(levels) != len(t_lat) or not levels:
        raise ValueError(f"{len(levels)} levels for {len(t_lat)} LAT rises")
    if np.any(np.diff(t_lat) <= lat_to_q + EDGE_Q) or t_stop <= t_lat[-1] + lat_to_q + EDGE_Q:
        raise ValueError("the LAT rises must be apart and before t_stop by more than a decision")
    state = [0.0] * 15
    rows = [[0.0] + state]
    for level, t in zip(levels, t_lat):
        decision = [vddd if level > k * lsb else 0.0 for k in range(1, 16)]
        rows += [[t + lat_to_q] + state, [t + lat_to_q + EDGE_Q] + decision]
        state = decision
    rows.append([t_stop] + state)
    with open(path, "w") as f:
        f.write(" ".join(["time"] + Q_NAMES) + "\n")
        for row in rows:
            f.write(" ".join(f"{x:.6e}" for x in row) + "\n")


def _pwl_lines(name, node, points):
    values = [f"{t:.6e} {v:.5f}" for t, v in points]
    lines = [f"{name} {node} 0 pwl("]
    for i in range(0, len(values), 8):
        lines.append("+ " + " ".join(values[i:i + 8]))
    lines.append("+ )")
    return lines


# deck
def _spice_names(nets):
    """A node name for each net: n_ and the net's name with each other character made _,
    numbered where two meet, so that none meets a node of the deck's own."""
    out, used = {}, set()
    for net in sorted(nets):
        base = "n_" + re.sub(r"\W", "_", net)
        node, count = base, 1
        while node in used:
            node, count = f"{base}_{count}", count + 1
        used.add(node)
        out[net] = node
    return out


def deck_lines(netlist, spef, record, fclk, t_first, t_rstn, vddd, window, header):
    """The deck's lines; its .control prints power_mw, VDDD's mean power over the window with
    clock_net_mw, what CLK's net costs its driver."""
    t0, t1 = window
    if not (fclk > 0 and vddd > 0):
        raise ValueError(f"need a positive clock and VDDD, got {fclk} Hz and {vddd} V")
    if not 0 < t_rstn < t0 < t1:
        raise ValueError(f"need 0 < RSTN's rise < t0 < t1, got {t_rstn}, {t0}, {t1}")
    ports, instances = read_netlist(netlist)
    caps = read_spef(spef)
    cells = chain.subcircuits(Path(STDCELLS).read_text())
    recorded = measure.read_wrdata(record, Q_NAMES)
    t = recorded["time"]
    if not (t[0] <= 0 < t1 <= t[-1]):
        raise ValueError(f"{record} spans {t[0]:.4e} to {t[-1]:.4e} s, not 0 to {t1:.4e} s")

    wanted = ["clk", "rstn"] + [f"q[{k}]" for k in range(1, 16)] + OUTPUTS
    missing = [p for p in wanted if p not in ports]
    if missing:
        raise ValueError(f"{netlist}: no port {', '.join(missing)}")
    nets = set(ports)
    for _, _, pins in instances:
        nets.update(n for n in pins.values() if n is not None and not n.startswith("1'b"))
    strays = sorted(set(caps) - nets)
    if strays:
        raise ValueError(f"{spef}: nets {', '.join(strays[:5])} are not in {netlist}")
    node = _spice_names(nets)
    node.update({"1'b0": "0", "1'b1": "vddd_ctrl"})

    # The core's clock buffer drives CLK, and the core's power leaves out the controller's load on
    # it. The controller is charged with what that load costs the driver: the driver's supply less
    # an unloaded copy's.
    lines = ["* the controller's routed netlist on the kit's cells", f".include {header}",
             f".include {STDCELLS}",
             f"VDDD vddd_ctrl 0 {vddd}",
             "* the clock's driver and its unloaded copy",
             f"VCLKD vddd_clock 0 {vddd}",
             f"VCLKC vddd_copy 0 {vddd}"]
    per = 1.0 / fclk
    lines += [f"VCLK clk_s 0 pulse(0 {vddd} {t_first:.6e} {bench.EDGE_CLK} {bench.EDGE_CLK} "
              f"{per / 2 - bench.EDGE_CLK:.6e} {per:.6e})",
              "RCLK clk_s clk_a 50",
              f"XCLKD {node['clk']} clk_a vddd_clock 0 {CLOCK_DRIVER}",
              f"XCLKC clk_copy clk_a vddd_copy 0 {CLOCK_DRIVER}",
              f"VRSTN rstn_s 0 pwl({bench.pwl([(0, 0), (t_rstn, 0), (t_rstn + EDGE_RSTN, vddd)])})",
              f"RRSTN rstn_s {node['rstn']} 50"]
    for k, name in enumerate(Q_NAMES, 1):
        lines += _pwl_lines(f"VQ{k}", node[f"q[{k}]"], pwl_points(t, recorded[name]))

    lines.append("* cells")
    for number, (cell, name, pins) in enumerate(instances):
        if cell not in cells:
            raise ValueError(f"{netlist}: cell {cell} of {name} is not in {STDCELLS}")
        cell_pins, devices = cells[cell]
        if not devices:
            continue
        nodes = []
        for pin in cell_pins:
            if pin == "VDD":
                nodes.append("vddd_ctrl")
            elif pin == "VSS":
                nodes.append("0")
            elif pins.get(pin) is not None:
                nodes.append(node[pins[pin]])
            else:
                nodes.append(f"open_{number}_{pin}")
        unknown = set(pins) - set(cell_pins)
        if unknown:
            raise ValueError(f"{netlist}: {name} has pins {sorted(unknown)} that {cell} lacks")
        lines.append(f"X{number} {' '.join(nodes)} {cell}")

    lines.append("* wiring")
    unextracted = sorted(n for n in nets if n not in caps and n not in ("1'b0", "1'b1"))
    connected = {n for _, _, pins in instances for n in pins.values()}
    unextracted = [n for n in unextracted if n in connected]
    if unextracted:
        raise ValueError(f"{spef}: no capacitance for nets {', '.join(unextracted[:5])}")
    for number, net in enumerate(sorted(caps)):
        lines.append(f"CW{number} {node[net]} 0 {caps[net]:.6e}")
    lines += [f"CL{number} {node[p]} 0 {OUTPUT_LOAD}" for number, p in enumerate(OUTPUTS)]

    # reltol 1e-3 for this long run: it halves the run's time against the sign-off's 1e-4
    lines += [".option reltol=1e-3", f".tran 100p {t1:.6e}",
              ".control",
              "save i(vddd) i(vclkd) i(vclkc)",
              "run",
              f"meas tran ictrl avg i(vddd) from={t0:.6e} to={t1:.6e}",
              f"meas tran idriver avg i(vclkd) from={t0:.6e} to={t1:.6e}",
              f"meas tran icopy avg i(vclkc) from={t0:.6e} to={t1:.6e}",
              f"let clock_net_mw = -(idriver - icopy) * {vddd} * 1000",
              f"let power_mw = -ictrl * {vddd} * 1000 + clock_net_mw",
              "echo \"clock_net_mw = $&clock_net_mw\"",
              "echo \"power_mw = $&power_mw\"",
              ".endc"]
    return lines


def power_mw(netlist, spef, record, fclk, t_first, t_rstn, vddd, window, header, folder,
             timeout_s=3600):
    """Mean power in mW from the controller's own VDDD over window (t0, t1), with what CLK's net
    costs its driver: the routed netlist on the kit's transistors with its nets' capacitance,
    clocked at fclk from t_first, RSTN rising at t_rstn, the comparator outputs played back from
    record."""
    for path in (netlist, spef, record, header):
        if not Path(path).is_file():
            raise FileNotFoundError(path)
    lines = deck_lines(netlist, spef, record, fclk, t_first, t_rstn, vddd, window, header)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    log = bench.run_ngspice("\n".join(lines), folder / "ctrl_power.sp", timeout_s)
    return bench.measured(log, "power_mw")
