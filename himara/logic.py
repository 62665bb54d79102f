import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONTROLLER = tuple(ROOT / "rtl" / name for name in
                   ("himara_ctrl.sv", "himara_clock_gate.sv", "himara_capture_gate.sv"))
FINISH = re.compile(r"\$finish called at \d+")


def count(text, name):
    """The count printed once as `name = N` in a bench's log. A missing, repeated, negative or
    non-integer value raises: a check that did not report never reads as zero."""
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.M)
    if not found:
        raise RuntimeError(f"the log holds no {name}")
    if len(found) > 1:
        raise RuntimeError(f"the log holds {name} {len(found)} times")
    if not re.fullmatch(r"\d+", found[0]):
        raise RuntimeError(f"{name} = {found[0]} is not a count")
    return int(found[0])


def simulate(bench, folder, sources=CONTROLLER, timeout_s=300):
    """Compile a testbench with the controller in Icarus and run it in `folder`; return its log.
    A compiler message of any kind, a non-zero exit, a time-out or a run that never reaches
    $finish raises."""
    bench = Path(bench)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / f"{bench.stem}.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image), str(bench),
                               *map(str, sources)], capture_output=True, text=True,
                              timeout=timeout_s)
    messages = (compiled.stdout + compiled.stderr).strip()
    if compiled.returncode != 0 or messages:
        raise RuntimeError(f"iverilog on {bench.name} (exit {compiled.returncode}): {messages}")
    ran = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True,
                         cwd=folder, timeout=timeout_s)
    log = ran.stdout + ran.stderr
    (folder / f"{bench.stem}.log").write_text(log)
    if ran.returncode != 0 or not FINISH.search(log):
        tail = " | ".join(log.strip().splitlines()[-3:])
        raise RuntimeError(f"{bench.name} did not finish (exit {ran.returncode}): {tail}")
    return log
