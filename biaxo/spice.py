# ==============================================================================
# spice.py  ngspice runs in a bench folder
# ==============================================================================
import fcntl
import hashlib
import json
import os
import re
import shutil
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
    cpu_s: float          # the deck's CPU time where it was simulated
    iterations: int
    points: int
    reused: bool = False  # taken from an identical deck simulated before in this build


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


def run(folder, name, text, shared=None, outputs=(), unread=()):
    """Runs one deck; raises on an ngspice error, an abort or a step too small.

    The deck should end its control section with
    `rusage totiter traniter tranpoints` so that the counts are in the log.
    With shared (a folder) the deck's log and the files named in outputs are
    kept there under the deck's key, and a deck of the same key is not
    simulated again but copied (see shared_run); unread names parameters
    that the header sets and the deck does not read.
    """
    if shared is not None:
        return shared_run(folder, name, text, Path(shared), outputs, unread)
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


# ------------------------------------------------------------------------------
# Decks shared between runs
# ------------------------------------------------------------------------------
# The model and lane benches make the same block runs at a corner, and the
# five duty points of the dcc bench the same detector trips. The deck's key
# is the hash of what ngspice reads: the deck, .spiceinit and every included
# file outside the kit by its content (comment lines left out, as the bench
# name heads signoff's netlist), so a changed cell, corner or deck gives a new
# key. A lock on the key makes a second run wait for the first and copy its
# log and outputs; a failed deck is not kept, and a kept file whose hash no
# longer matches is simulated again. A parameter that signoff's header sets
# for a bench and the deck does not read (dcc's duty_in in the trip deck) can
# be named unread: its .param line is left out of the key, and a key whose
# text still names it is refused.
SHARED = Path(__file__).resolve().parent.parent / "build" / "shared_runs"
INCLUDE = re.compile(r"^\s*\.(include|inc|lib)\s+(\"[^\"]+\"|'[^']+'|\S+)(.*)$", re.IGNORECASE)


def _keyed_text(text, base, seen, unread, texts, comments=True):
    """The text with each include outside the kit replaced by its content's hash.

    The included files' own keyed texts are appended to texts.
    """
    lines = []
    kit = str(pdk_root().resolve())
    skipped = [re.compile(rf"^\s*\.param\s+{re.escape(name)}\s*=[^=]*$", re.IGNORECASE)
               for name in unread]
    for line in text.splitlines():
        if not comments and line.lstrip().startswith("*"):
            continue
        if not comments and any(pattern.match(line) for pattern in skipped):
            continue
        found = INCLUDE.match(line)
        if found:
            name = found.group(2).strip("\"'")
            path = (Path(name) if Path(name).is_absolute() else Path(base) / name).resolve()
            if not str(path).startswith(kit):
                if path in seen:
                    raise SpiceError(f"{path} includes itself")
                if not path.is_file():
                    raise SpiceError(f"included file {path} not found")
                content = _keyed_text(path.read_text(errors="replace"), path.parent,
                                      seen | {path}, unread, texts, comments=False)
                texts.append(content)
                line = f".{found.group(1)} {{{hashlib.sha256(content.encode()).hexdigest()}}}" \
                       f"{found.group(3)}"
        lines.append(line)
    return "\n".join(lines)


def deck_key(folder, text, unread=()):
    """Hash of the deck as ngspice in folder reads it."""
    folder = Path(folder).resolve()
    init = folder / ".spiceinit"
    texts = []
    keyed = _keyed_text(text, folder, frozenset(), unread, texts)
    for name in unread:
        if any(re.search(rf"\b{re.escape(name)}\b", part, re.IGNORECASE)
               for part in [keyed, *texts]):
            raise SpiceError(f"the deck reads {name}, which its key would leave out")
    parts = [keyed.replace(str(folder), "{RUN}"), init.read_text() if init.is_file() else ""]
    return hashlib.sha256("\n\f\n".join(parts).encode()).hexdigest()


def _digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def _kept(entry, names):
    """The kept run's record, or None where it is missing or a file no longer matches."""
    try:
        record = json.loads((entry / "run.json").read_text())
        if sorted(record["files"]) != sorted(names):
            return None
        for file, digest in record["files"].items():
            if _digest(entry / file) != digest:
                return None
        return record
    except (OSError, ValueError, KeyError, TypeError):
        return None


def shared_run(folder, name, text, shared, outputs=(), unread=()):
    """run() once a key: a deck already kept under shared is copied into folder."""
    folder = Path(folder)
    shared.mkdir(parents=True, exist_ok=True)
    key = deck_key(folder, text, unread)
    entry = shared / key
    names = [f"{name}.log", *outputs]
    with open(shared / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        record = _kept(entry, names)
        if record is not None:
            (folder / f"{name}.sp").write_text(text)
            for file in names:
                shutil.copyfile(entry / file, folder / file)
            log = (folder / f"{name}.log").read_text(errors="replace")
            return Run(log, record["cpu_s"], _count(log, "Total iterations"),
                       _count(log, "Transient timepoints"), reused=True)
        result = run(folder, name, text)
        missing = [file for file in outputs if not (folder / file).is_file()]
        if missing:
            raise SpiceError(f"{name}: ngspice wrote no {', '.join(missing)}")
        staging = shared / f"{key}.new"
        shutil.rmtree(staging, ignore_errors=True)
        staging.mkdir()
        for file in names:
            shutil.copyfile(folder / file, staging / file)
        (staging / "run.json").write_text(json.dumps(
            {"deck": name, "cpu_s": result.cpu_s,
             "files": {file: _digest(staging / file) for file in names}}, indent=1) + "\n")
        shutil.rmtree(entry, ignore_errors=True)
        staging.rename(entry)
        return result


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
