# ==============================================================================
# spice.py  ngspice runs in a bench folder
# ==============================================================================
import os
import re
import subprocess
from pathlib import Path
from typing import NamedTuple

OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
# the flow's output load on every port of the placed logic
LOGIC_LOAD_FF = 10


class SpiceError(RuntimeError):
    pass


class Run(NamedTuple):
    log: str
    cpu_s: float
    iterations: int
    points: int


def pdk_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def spiceinit(folder):
    """One thread, the kit's compact models, and wrdata with one time column."""
    lines = ["set num_threads=1", "set ng_nomodcheck", "set wr_singlescale", "set wr_vecnames"]
    lines += [f"osdi {pdk_root() / 'ihp-sg13g2/libs.tech/ngspice/osdi' / model}" for model in OSDI]
    Path(folder, ".spiceinit").write_text("\n".join(lines) + "\n")


def code_pins(prefix, code, width, high="vdd_b"):
    """Static code pins tied to the bench rails through 1 ohm."""
    if not 0 <= code < 2 ** width:
        raise ValueError(f"code {code} does not fit {width} bits")
    nodes = [f"{prefix}{k}" for k in range(width)]
    lines = [f"r{node} {node} {high if (code >> k) & 1 else '0'} 1"
             for k, node in enumerate(nodes)]
    return nodes, lines


def logic_pins(prefix, code, width, vdd, supply="vdd_l"):
    """Code pins driven as the placed logic drives them.

    Each pin is an sg13g2_buf_1 on the logic's supply with the flow's
    output load, fed by an ideal source v<pin>_in that a deck can alter.
    """
    if not 0 <= code < 2 ** width:
        raise ValueError(f"code {code} does not fit {width} bits")
    nodes = [f"{prefix}{k}" for k in range(width)]
    lines = []
    for k, node in enumerate(nodes):
        level = vdd if (code >> k) & 1 else 0
        lines += [f"v{node}_in {node}_in 0 dc {level}",
                  f"x{node}_buf {node} {node}_in {supply} 0 sg13g2_buf_1",
                  f"c{node}_load {node} 0 {LOGIC_LOAD_FF}f"]
    return nodes, lines


def alter_code(nodes, code, vdd):
    """Control lines that set pins made by logic_pins to another code."""
    return [f"alter v{node}_in dc = {vdd if (code >> k) & 1 else 0}" for k, node in enumerate(nodes)]


def _count(log, label):
    found = re.findall(rf"{label}\s*=\s*(\d+)", log)
    return int(found[-1]) if found else 0


def run(folder, name, text):
    """Runs one deck; raises on an ngspice error, an abort or a step too small.

    The deck should end its control section with
    `rusage totiter traniter tranpoints` so that the counts are in the log.
    """
    folder = Path(folder)
    path = folder / f"{name}.sp"
    path.write_text(text)
    # the child's own rusage, so that runs in parallel threads are not mixed
    with open(folder / f"{name}.log", "w") as output:
        process = subprocess.Popen(["ngspice", "-b", path.name], cwd=folder,
                                   stdout=output, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    code = os.waitstatus_to_exitcode(status)
    log = (folder / f"{name}.log").read_text(errors="replace")
    failed = [line for line in log.splitlines()
              if line.lower().startswith("error") or "simulation(s) aborted" in line.lower()
              or "timestep too small" in line.lower() or "singular matrix" in line.lower()]
    if code != 0 or failed:
        raise SpiceError(f"ngspice failed on {name} (exit {code}): " + "; ".join(failed[:5]))
    cpu = usage.ru_utime + usage.ru_stime
    return Run(log, cpu, _count(log, "Total iterations"), _count(log, "Transient timepoints"))


def echoed(log, tag):
    """Values of the lines `tag value ...` that a deck echoed, as lists of floats."""
    rows = []
    for line in log.splitlines():
        fields = line.split()
        if fields and fields[0] == tag:
            try:
                rows.append([float(field) for field in fields[1:]])
            except ValueError:
                raise SpiceError(f"garbled '{tag}' line in the log: {line}") from None
    if not rows:
        raise SpiceError(f"no '{tag}' lines in the log")
    return rows
