# ==============================================================================
# spice.py  ngspice runs in a bench folder
# ==============================================================================
import os
import re
import subprocess
from pathlib import Path
from typing import NamedTuple

OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]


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
