import math
import os
import queue
import re
import shutil
import subprocess
import threading
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORE = ROOT / "spice" / "himara_core.spice"
COSIM = ROOT / "build" / "rtl" / "himara_ctrl_cosim.vvp"

T_CONV = 10e-9          # one conversion at 100 MS/s
RS_OHM = 100            # the source impedance of VIN
EDGE_VIN = 0.2e-9
EDGE_CLK = 0.1e-9
EDGE_BRIDGE = 20e-12
TRIM_SOURCES = ("vtrim4", "vtrim3", "vtrim2", "vtrim1", "vtrim0")
Q_WIRE = "10f"          # a slice's Q wire to the controller


class Setting:
    """The run's corner as signoff hands it over in the environment."""

    def __init__(self, env=None):
        env = os.environ if env is None else env
        missing = [k for k in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD",
                               "SIGNOFF_VDDD", "SIGNOFF_TEMP", "SIGNOFF_CORNER") if not env.get(k)]
        if missing:
            raise RuntimeError(f"not run by signoff: {', '.join(missing)} unset")
        self.dir = Path(env["SIGNOFF_DIR"])
        self.header = Path(env["SIGNOFF_HEADER"])
        self.netlist = Path(env["SIGNOFF_NETLIST"])
        self.vdd = float(env["SIGNOFF_VDD"])
        self.vddd = float(env["SIGNOFF_VDDD"])
        self.temp = float(env["SIGNOFF_TEMP"])
        self.corner = env["SIGNOFF_CORNER"]
        # a row's `at = { fclk = ... }` arrives as a parameter; 400 MHz otherwise
        self.fclk = float(env.get("SIGNOFF_FCLK") or 400e6)
        for p in (self.header, self.netlist, CORE):
            if not p.is_file():
                raise FileNotFoundError(p)


def trim_levels(code, v):
    """TRIM4..TRIM0 levels (volts) for a trim code 0..31."""
    if not 0 <= int(code) <= 31:
        raise ValueError(f"trim code {code} outside 0..31")
    return [v * ((int(code) >> b) & 1) for b in (4, 3, 2, 1, 0)]


def pwl(points):
    """A PWL source's value list from (time, value) pairs."""
    return " ".join(f"{t:.6e} {v:.6f}" for t, v in points)


def steps(levels, t_starts, t0_level, edge=EDGE_VIN):
    """PWL points of a stepped source: level i from t_starts[i] (edge of `edge`)."""
    pts = [(0.0, t0_level)]
    prev = t0_level
    for lv, ts in zip(levels, t_starts):
        pts += [(ts, prev), (ts + edge, lv)]
        prev = lv
    return pts


def deck_head(s, title, trim_code, at_trim_conditions=False):
    """Title, models and cells, the core, supplies, IREF and TRIM. With at_trim_conditions the
    deck runs at 27 C and 1.2 V on the corner's process: the tester's trim conditions."""
    lines = [f"* {title}", f".include {s.header}"]
    vdd, vddd = s.vdd, s.vddd
    if at_trim_conditions:
        vdd = vddd = 1.2
        lines += [".temp 27", ".option temp=27", f".param vdd={vdd}", f".param vddd={vddd}"]
    # KLU solved the lighter chain 1.8 times as fast as the default solver and the levels deck
    # 1.2 times, with the same transition levels at tt (it breaks .noise, which these decks skip)
    lines += [".option klu", f".include {s.netlist}", f".include {CORE}",
              f"VDDA vdda 0 {vdd}", f"VDDD vddd 0 {vddd}",
              "* 10 uA drawn out of IREF: a sink with a real output impedance",
              "IIREF iref 0 10u", "RIREF iref 0 20meg"]
    for source, lv in zip(TRIM_SOURCES, trim_levels(trim_code, vdd)):
        pin = source[1:]
        lines += [f"{source} {pin}_s 0 pwl(0 {lv})", f"r{pin} {pin}_s {pin} 1k"]
    return lines, vdd, vddd


def latch_nodesets(vddd, pairs):
    """A .nodeset line that starts each SR latch with Q low. In reset an SR latch holds either
    state, and without a guess gmin stepping failed on the whole core at slow."""
    if not pairs:
        raise ValueError("no SR latch to set")
    return ".nodeset " + " ".join(f"v({q})=0 v({qb})={vddd}" for q, qb in pairs)


def core_instance():
    q = " ".join(f"q{k}" for k in range(1, 16))
    return (f"xcore vin iref trim4 trim3 trim2 trim1 trim0 clk clko trk_i rst_i lat_i eq_i {q} "
            "vdda 0 vddd 0 himara_core")


def controller_lines(vddd, folder):
    """The controller under d_cosim (Icarus), its clock from the core's input buffer (CLKO), its
    phases into the core's drivers, its outputs and inputs through bridges with 20 ps edges.
    d_cosim's vectors: the first node of a bracket is the most significant bit."""
    if not COSIM.is_file():
        raise FileNotFoundError(f"{COSIM}: run make rtl")
    # ngspice lowers the case of sim_args, so the image is copied into the run's folder (ngspice's
    # working folder) under a lower-case name: a clone under /tmp/tmp.AbC found no image
    image = Path(folder) / COSIM.name
    shutil.copyfile(COSIM, image)
    qs = " ".join(f"dq{k}" for k in range(15, 0, -1))
    return [
        f".model ctrl d_cosim simulation=\"ivlng\" sim_args=[\"{image.name}\"] delay=10p",
        f"actrl [dclk_in drstn {qs}] [dtrk drst dlat deq dd3 dd2 dd1 dd0 ddclk] ctrl",
        f".model a2d adc_bridge(in_low={vddd / 2} in_high={vddd / 2} rise_delay=20p fall_delay=20p)",
        f".model d2a dac_bridge(out_low=0 out_high={vddd} out_undef={vddd / 2} t_rise=20p t_fall=20p)",
        "aclk [clko] [dclk_in] a2d",
        "arstn [rstn] [drstn] a2d",
        "aq [" + " ".join(f"q{k}" for k in range(15, 0, -1)) + "] [" + qs + "] a2d",
        "aph [dtrk drst dlat deq] [trk_i rst_i lat_i eq_i] d2a",
        "aout [dd3 dd2 dd1 dd0 ddclk] [dout3 dout2 dout1 dout0 dclk] d2a",
        "* the pins' wire and pad loads",
        "cdout3 dout3 0 20f", "cdout2 dout2 0 20f", "cdout1 dout1 0 20f", "cdout0 dout0 0 20f",
        "cdclk dclk 0 20f",
    ]


def clock_lines(vddd, fclk, t_first):
    """CLK from a driver with 0.1 ns edges through 50 ohm, first rising edge at t_first."""
    per = 1.0 / fclk
    return [f"VCLK clk_s 0 pulse(0 {vddd} {t_first:.6e} {EDGE_CLK} {EDGE_CLK} "
            f"{per / 2 - EDGE_CLK:.6e} {per:.6e})",
            "RCLK clk_s clk 50"]


# a transient operating point leaves latches wherever it stops, so it fails the run
_ERR = re.compile(r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|interrupted due to error|"
                  r"timestep too small|unable to open|no such command|undefined parameter|"
                  r"transient op started",
                  re.I | re.M)


def run_ngspice(deck_text, path, timeout_s=1800):
    """Write the deck, run ngspice -b on it in its folder; return the log. Raises on a non-zero
    exit, an error line or a time-out: a simulation that fails is never read as a result."""
    path = Path(path)
    path.write_text(deck_text.rstrip() + "\n.end\n")
    log = path.with_suffix(".log")
    with open(log, "w") as f:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=path.parent, stdout=f,
                              stderr=subprocess.STDOUT, timeout=timeout_s)
    text = log.read_text(errors="replace")
    bad = [ln for ln in text.splitlines() if _ERR.search(ln) and "failed!" not in ln]
    if done.returncode != 0 or bad:
        raise RuntimeError(f"ngspice failed on {path} (exit {done.returncode}): "
                           + "; ".join(bad[:3]))
    return text


def logic_level(v, vddd, what):
    """A node read as a logic level: above 70 % of VDDD is 1 (True), below 30 % is 0. A level
    between, or a non-finite one, raises: an undecided latch is no decision."""
    if not (math.isfinite(vddd) and vddd > 0):
        raise ValueError(f"VDDD must be positive, got {vddd}")
    if not math.isfinite(v):
        raise ValueError(f"{what} = {v}")
    if v > 0.7 * vddd:
        return True
    if v < 0.3 * vddd:
        return False
    raise ValueError(f"{what} = {v:.4f} V is neither 0 nor 1 at VDDD = {vddd} V")


_TEMP = re.compile(r"Doing analysis at TEMP\s*=\s*([-+0-9.eE]+)")


def analysis_temp(text):
    """The temperature ngspice ran at, from its log's `Doing analysis at TEMP = ...` lines; raises
    when there is none or when they differ."""
    found = {float(x) for x in _TEMP.findall(text)}
    if not found:
        raise ValueError("the log names no analysis temperature")
    if len(found) > 1:
        raise ValueError(f"the log names several analysis temperatures: {sorted(found)}")
    return found.pop()


def check_temp(log_path, want):
    """Raise unless the ngspice log at log_path ran at `want` degrees C (within 1 mK)."""
    got = analysis_temp(Path(log_path).read_text(errors="replace"))
    if abs(got - float(want)) > 1e-3:
        raise RuntimeError(f"{log_path} ran at {got} C, not at {want} C")


def measured(text, name):
    """A value printed by .control as `name = number` (echo or print): the last one."""
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)", text, re.M)
    if not found:
        raise RuntimeError(f"no value of {name} in the log")
    return float(found[-1])


_PROMPT = re.compile(r"^ngspice \d+ ->")


class Session:
    """One ngspice process in pipe mode (ngspice -p) that holds a deck and takes commands, so that
    a search can pause a transient, read, alter a source and resume it. Every command's output goes
    to the log beside the deck. An error line, ngspice ending or a command that takes longer than
    timeout_s raises."""

    def __init__(self, deck_text, path, timeout_s=1800):
        self.path = Path(path)
        self.path.write_text(deck_text.rstrip() + "\n.end\n")
        self.timeout_s = timeout_s
        self.log = open(self.path.with_suffix(".log"), "w")
        self.proc = subprocess.Popen(["ngspice", "-p"], cwd=self.path.parent, text=True,
                                     stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                     stderr=subprocess.STDOUT)
        self.lines = queue.Queue()
        threading.Thread(target=self._read, daemon=True).start()
        self.count = 0
        self.started = False
        self.command("set noaskquit", f"source {self.path.name}")

    def _read(self):
        for line in self.proc.stdout:
            self.lines.put(line)
        self.lines.put(None)

    def command(self, *commands):
        """Send commands; return their output once ngspice has done them all."""
        self.count += 1
        mark = f"session_done_{self.count}"
        try:
            self.proc.stdin.write("".join(c + "\n" for c in commands + (f"echo {mark}",)))
            self.proc.stdin.flush()
        except (BrokenPipeError, OSError) as e:
            raise RuntimeError(f"ngspice on {self.path} has ended: {e}") from None
        deadline = time.monotonic() + self.timeout_s
        out = []
        while True:
            left = deadline - time.monotonic()
            if left <= 0:
                self.close(kill=True)
                raise TimeoutError(f"ngspice on {self.path} took over {self.timeout_s} s: "
                                   f"{commands[0]}")
            try:
                line = self.lines.get(timeout=left)
            except queue.Empty:
                continue
            if line is None:
                self.log.flush()
                raise RuntimeError(f"ngspice on {self.path} ended during: {commands[0]}")
            self.log.write(line)
            if line.strip() == mark:
                break
            out.append(line)
        self.log.flush()
        bad = [ln.strip() for ln in out
               if _ERR.search(ln) and not _PROMPT.match(ln) and "failed!" not in ln]
        if bad:
            self.close()
            raise RuntimeError(f"ngspice failed on {self.path}: " + "; ".join(bad[:3]))
        return "".join(out)

    def run_until(self, t_pause, t_stop, step=100e-12):
        """Run (or resume) the transient until just past t_pause; raises if it stops short."""
        cmds = ["delete all", f"stop when time > {t_pause:.6e}"]
        if self.started:
            cmds.append("resume")
        else:
            cmds.append(f"tran {step:.3e} {t_stop:.6e}")
            self.started = True
        self.command(*cmds)
        reached = self.values(["time"])["time"]
        if reached < t_pause:
            raise RuntimeError(f"the transient of {self.path} stopped at {reached:.4e} s, "
                               f"short of {t_pause:.4e} s")

    def values(self, vectors):
        """The last point of each vector (names as ngspice knows them: time, v(x), ...)."""
        cmds = ["let session_n = length(time) - 1"]
        names = [f"session_v{i}" for i in range(len(vectors))]
        for name, vec in zip(names, vectors):
            cmds += [f"let {name} = {vec}[session_n]", f"print {name}"]
        text = self.command(*cmds)
        return {vec: measured(text, name) for name, vec in zip(names, vectors)}

    def step_source(self, name, t_edge, before, after, edge=EDGE_VIN):
        """Move a PWL source from `before` to `after` with an edge centred on t_edge."""
        self.command(f"alter {name} pwl = [ 0 {before:.7f} {t_edge - edge / 2:.6e} {before:.7f} "
                     f"{t_edge + edge / 2:.6e} {after:.7f} ]")

    def close(self, kill=False):
        if kill and self.proc.poll() is None:
            self.proc.kill()
            self.proc.wait()
        if self.proc.poll() is None:
            try:
                self.proc.stdin.write("quit\n")
                self.proc.stdin.flush()
                self.proc.wait(timeout=30)
            except (BrokenPipeError, OSError, subprocess.TimeoutExpired):
                self.proc.kill()
                self.proc.wait()
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()


class Conversions(Session):
    """A deck run one step at a time in one transient. At the start of a step the PWL sources named
    in `levels` move (0.2 ns edges) where their level changes; the step is `repeats` conversions at
    those levels, and the nodes are read at 95 % of its last one, while LAT is high and the SR
    latches hold. With two, the first conversion leaves the slices' memory in the state that this
    input gives. The first `warmup` conversions from the reset state come on top of the first
    step."""

    MAX_CONVERSIONS = 1000

    def __init__(self, lines, path, levels, nodes, vddd, tconv=T_CONV, repeats=1, warmup=0,
                 timeout_s=1800):
        if repeats < 1 or warmup < 0:
            raise ValueError(f"need repeats >= 1 and warmup >= 0, got {repeats}, {warmup}")
        super().__init__("\n".join(lines), path, timeout_s)
        self.levels = dict(levels)
        self.nodes = list(nodes)
        self.vddd = vddd
        self.tconv = tconv
        self.repeats = repeats
        self.warmup = warmup
        self.done = 0
        self.command("save " + " ".join(self.nodes))

    def convert(self, levels, repeats=None):
        """One step with the sources at `levels` ({source: volts}, the others kept) and `repeats`
        conversions (the deck's own if None); the nodes' logic levels at the end of its last
        conversion, in order."""
        repeats = self.repeats if repeats is None else repeats
        if repeats < 1:
            raise ValueError(f"a step needs at least one conversion, got {repeats}")
        for name, v in levels.items():
            if name not in self.levels:
                raise KeyError(f"{name} is not a stepped source of {self.path.name}")
            if v == self.levels[name]:
                continue
            if self.done == 0:
                self.command(f"alter {name} pwl = [ 0 {v:.7f} ]")
            else:
                self.step_source(name, self.done * self.tconv, self.levels[name], v)
            self.levels[name] = v
        for _ in range(repeats + (self.warmup if self.done == 0 else 0)):
            if self.done >= self.MAX_CONVERSIONS:
                raise RuntimeError(f"{self.path.name}: over {self.MAX_CONVERSIONS} conversions")
            self.run_until((self.done + 0.95) * self.tconv, self.MAX_CONVERSIONS * self.tconv)
            self.done += 1
        read = self.values([f"v({n})" if not n.startswith("v(") else n for n in self.nodes])
        return [logic_level(v, self.vddd, f"{k} in conversion {self.done - 1}")
                for k, v in read.items()]

    def start(self):
        """Find the operating point and run 0.1 ns, short of any conversion's events."""
        if self.done == 0 and not self.started:
            self.run_until(0.1e-9, self.MAX_CONVERSIONS * self.tconv)

    def check_temp(self, want):
        self.log.flush()
        check_temp(self.path.with_suffix(".log"), want)
