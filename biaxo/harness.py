# ==============================================================================
# harness.py  logic bring-up in Icarus with the model answering
# ==============================================================================
import json
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

from biaxo import model, prbs

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
BENCH = ROOT / "benches" / "logic"
TOP = "biaxo_logic"
BENCH_MODULE = "logic_bench"

WORD = 8
TRAINING_ORDER = 15
DATA_ORDERS = {"victim": 7, "a": 9, "b": 11}
TAPS = ("post", "a0", "a1", "b0", "b1")
TRACED = TAPS + ("edge",)
STOPS = 16
CONVERGED_STEPS = 1

CK125_PS = 8000
LATENCY_WORDS = 4

# case options and their defaults
OPTIONS = {
    "coupling":             1.0,
    "duty_in_pct":          50.0,
    "duty_trip_pct":        [50.0, 50.0],
    "duty_sense":           1,
    "seed":                 1,
    "comparator_offset_mv": None,
    "sampler_offset_mv":    None,
    "phase_ps":             0,
    "data_bits":            32768,
    "max_cycles":           60000,
    "steps":                None,
    "registers":            {},
    "starts":               1,
    "stop_in_search":       None,
}
# STARTs after the first wait for the sequence before to end. A STOP in a duty
# search (straight or swapped) comes once that search is this many codes from 32.
SEARCHES = ("straight", "swapped")
STOP_CODES = 4
MID_CODE = 32
# bringup runs the whole sequence and counts checker errors in data mode;
# calibration stops where the sequence ends; reset only checks the outputs
CASES = ("bringup", "calibration", "reset")
# sequencer states that make up training
TRAINING_STATES = ("S_TRAIN_START", "S_TRAIN_LOCK", "S_TRAIN_RUN", "S_TRAIN_FREEZE", "S_TRAIN_EDGE")


class HarnessError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Neighbours' bits
# ------------------------------------------------------------------------------
class Neighbours:
    """Bits of the two neighbour lanes for each word that the TX launches.

    While the victim sends PRBS15 the neighbours send the same sequence a third
    and two thirds of a period ahead, found from the victim's own window. Any
    other victim pattern gets free-running PRBS9 and PRBS11.
    """

    HISTORY = 23
    WINDOW = HISTORY + WORD

    def __init__(self):
        length = prbs.period(TRAINING_ORDER)
        self.length = length
        sequence = prbs.prbs(TRAINING_ORDER, length)
        extended = np.concatenate([sequence, sequence[:TRAINING_ORDER - 1]])
        windows = np.zeros(length, dtype=np.int64)
        for k in range(TRAINING_ORDER):
            windows = (windows << 1) | extended[k:k + length]
        self.position = np.full(1 << TRAINING_ORDER, -1, dtype=np.int64)
        self.position[windows] = np.arange(length)
        self.sequence = np.concatenate([sequence, sequence[:WORD]])

        self.data = {}
        for name in ("a", "b"):
            bits = prbs.prbs(DATA_ORDERS[name], prbs.period(DATA_ORDERS[name]))
            self.data[name] = np.concatenate([bits, bits[:WORD]])
        self.index = {"a": 0, "b": 0}
        self.history = 0
        self.filled = 0

    @staticmethod
    def follows(window, length, order):
        """True when every bit of the window obeys the PRBS`order` recurrence."""
        lag = order - prbs.TAPS[order]
        mask = (1 << (length - order)) - 1
        return (window & mask) == ((window >> order) ^ (window >> (order - lag))) & mask

    def mode(self, window, length):
        """'prbs15', 'prbs7' or 'other' for a window of victim bits, first bit highest."""
        if window == 0:
            return "other"
        if self.follows(window, length, TRAINING_ORDER):
            return "prbs15"
        if self.follows(window, length, DATA_ORDERS["victim"]):
            return "prbs7"
        return "other"

    def word(self, victim):
        """Return (mode, a bits, b bits) for 8 victim bits, bit 0 first."""
        if len(victim) != WORD:
            raise HarnessError(f"a word is {WORD} bits of 0 or 1, got {victim!r}")
        window = self.history
        for bit in victim:
            if bit not in (0, 1):
                raise HarnessError(f"a word is {WORD} bits of 0 or 1, got {victim!r}")
            window = (window << 1) | int(bit)
        self.history = window & ((1 << self.HISTORY) - 1)
        self.filled = min(self.filled + WORD, self.HISTORY)

        mode = self.mode(window, self.WINDOW) if self.filled == self.HISTORY else "other"
        if mode == "prbs15":
            head = window >> (self.WINDOW - TRAINING_ORDER)
            first = int(self.position[head]) + self.HISTORY
            a = (first + prbs.TRAINING_OFFSETS["a"]) % self.length
            b = (first + prbs.TRAINING_OFFSETS["b"]) % self.length
            return mode, self.sequence[a:a + WORD], self.sequence[b:b + WORD]
        return mode, self._free("a"), self._free("b")

    def _free(self, name):
        sequence = self.data[name]
        start = self.index[name]
        self.index[name] = (start + WORD) % (len(sequence) - WORD)
        return sequence[start:start + WORD]


# ------------------------------------------------------------------------------
# Ports of the top level
# ------------------------------------------------------------------------------
PORT = re.compile(r"^(input|output|inout)\s+(?:(?:wire|logic|reg|var)\s+)?(?:(?:signed|unsigned)\s+)?"
                  r"(?:\[\s*(\d+)\s*:\s*(\d+)\s*\]\s*)?(.+)$", re.S)


def top_ports(text, module=TOP):
    """Return [(direction, width, name)] of an ANSI module header."""
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    header = re.search(rf"\bmodule\s+{module}\b\s*(?:#\s*\((?:[^()]|\([^()]*\))*\)\s*)?\((.*?)\)\s*;",
                       text, re.S)
    if header is None:
        raise HarnessError(f"no ANSI header of module {module}")

    ports = []
    direction = width = None
    for item in header.group(1).split(","):
        item = " ".join(item.split())
        if not item:
            raise HarnessError(f"empty port in the header of {module}")
        match = PORT.match(item)
        if match:
            direction = match.group(1)
            high, low = match.group(2), match.group(3)
            width = abs(int(high) - int(low)) + 1 if high is not None else 1
            name = match.group(4)
        elif direction is not None:
            name = item
        else:
            raise HarnessError(f"port {item!r} of {module} has no direction")
        if not re.fullmatch(r"[A-Za-z_]\w*", name):
            raise HarnessError(f"port {item!r} of {module} is not a plain declaration")
        ports.append((direction, width, name))
    if not ports:
        raise HarnessError(f"module {module} has no ports")
    return ports


def unknown_outputs(samples):
    """Names of the outputs that hold an X or Z bit in any sample."""
    names = set()
    for sample in samples:
        for name, value in sample.items():
            if not isinstance(value, str) or not value:
                raise HarnessError(f"output {name} has no value")
            if re.search(r"[xXzZuUwW-]", value):
                names.add(name)
            elif not re.fullmatch(r"[01]+", value):
                raise HarnessError(f"output {name} reads {value!r}")
    return sorted(names)


# ------------------------------------------------------------------------------
# Training trace
# ------------------------------------------------------------------------------
def code_at(trace, ui):
    """Codes of the trace in force at a UI (the last change at or before it)."""
    points = trace["ui"]
    k = int(np.searchsorted(points, ui, side="right")) - 1
    if k < 0:
        raise HarnessError(f"UI {ui} lies before the trace")
    return {name: trace[name][k] for name in TRACED}


def settled_band(trace, start, end):
    """Lowest and highest code of each tap over the second half of start..end."""
    check_trace(trace)
    if not start < end:
        raise HarnessError(f"training window {start} to {end} is empty")
    middle = (start + end) // 2
    points = np.asarray(trace["ui"])
    rows = (points > middle) & (points <= end)
    band = {}
    for name in TAPS:
        values = [code_at(trace, middle)[name]] + list(np.asarray(trace[name])[rows])
        band[name] = (int(min(values)), int(max(values)))
    return band


def converged_ui(trace, start, end, steps=CONVERGED_STEPS):
    """First UI from which every tap code stays inside its settled band.

    The band of a tap is the range of its code over the second half of the
    window, widened by `steps` codes on each side, so sign-sign dither and a
    slow wander of a code count as settled.
    """
    band = settled_band(trace, start, end)
    points = np.asarray(trace["ui"])
    outside = np.zeros(len(points), dtype=bool)
    for name, (low, high) in band.items():
        codes = np.asarray(trace[name])
        outside |= (codes < low - steps) | (codes > high + steps)
    late = np.nonzero(outside & (points <= end))[0]
    if len(late) == 0:
        return start
    return max(int(points[late[-1] + 1]), start)


def stop_points(trace, converged, end, count=STOPS):
    """Codes at `count` evenly spaced UIs between convergence and the end of training."""
    if end - converged < count:
        raise HarnessError(f"only {end - converged} UI between convergence and the end of training")
    uis = converged + (np.arange(count) + 0.5) * (end - converged) / count
    return [dict(code_at(trace, int(ui)), ui=int(ui)) for ui in uis]


def check_trace(trace):
    for name in ("ui",) + TRACED:
        if name not in trace:
            raise HarnessError(f"trace has no {name}")
        if len(trace[name]) != len(trace["ui"]):
            raise HarnessError(f"trace column {name} is not as long as ui")
    if len(trace["ui"]) == 0:
        raise HarnessError("trace is empty")
    if np.any(np.diff(trace["ui"]) <= 0):
        raise HarnessError("trace UIs do not rise")


# ------------------------------------------------------------------------------
# Run in Icarus
# ------------------------------------------------------------------------------
def sequencer_states(text):
    """State numbers of the sequencer from its enum."""
    states = {name: int(value) for name, value in
              re.findall(r"\b(S_\w+)\s*=\s*\d+'d(\d+)", text)}
    missing = [name for name in TRAINING_STATES + ("S_IDLE",) if name not in states]
    if missing:
        raise HarnessError(f"sequencer has no state {', '.join(missing)}")
    return states


def step_mask(names, registers):
    """STEPS register value enabling the named steps only."""
    fields = next(r for r in registers["rx"] if r["name"] == "STEPS")["fields"]
    bits = {field["name"]: int(field["bits"]) for field in fields}
    unknown = [name for name in names if name not in bits]
    if unknown:
        raise HarnessError(f"no step {', '.join(unknown)}, steps are {', '.join(bits)}")
    return sum(1 << bits[name] for name in set(names))


def case_options(case, options):
    if case not in CASES:
        raise HarnessError(f"case {case!r} is none of {', '.join(CASES)}")
    unknown = sorted(set(options) - set(OPTIONS))
    if unknown:
        raise HarnessError(f"unknown option {', '.join(unknown)}")
    settings = dict(OPTIONS, **options)
    if not 0 <= int(settings["phase_ps"]) < CK125_PS:
        raise HarnessError(f"phase_ps {settings['phase_ps']} lies outside 0 to {CK125_PS - 1}")
    if int(settings["max_cycles"]) <= 0 or int(settings["data_bits"]) <= 0:
        raise HarnessError("max_cycles and data_bits must be positive")
    if not isinstance(settings["starts"], int) or settings["starts"] < 1:
        raise HarnessError(f"starts {settings['starts']!r} is not a count of 1 or more")
    if settings["stop_in_search"] not in (None,) + SEARCHES:
        raise HarnessError(f"stop_in_search {settings['stop_in_search']!r} is none of {', '.join(SEARCHES)}")
    try:
        settings["duty_trip_pct"] = list(model.duty_trips(settings["duty_trip_pct"]))
        settings["duty_sense"] = model.detector_sense(settings["duty_sense"])
    except ValueError as error:
        raise HarnessError(str(error)) from None
    return settings


def simulator_environment(folder, case_file):
    import cocotb_tools.config
    import find_libpython

    library = find_libpython.find_libpython()
    if library is None:
        raise HarnessError("no libpython for cocotb")
    env = dict(os.environ)
    env.update({
        "GPI_USERS":                       f"{library};{cocotb_tools.config.pygpi_entry_point()}",
        "PYGPI_PYTHON_BIN":                sys.executable,
        "PYTHONPATH":                      os.pathsep.join([str(BENCH), str(ROOT)]),
        "PYTHONDONTWRITEBYTECODE":         "1",
        "COCOTB_TOPLEVEL":                 "biaxo_bench",
        "COCOTB_TEST_MODULES":             BENCH_MODULE,
        "TOPLEVEL_LANG":                   "verilog",
        "COCOTB_RESULTS_FILE":             str(folder / "results.xml"),
        "COCOTB_RANDOM_SEED":              "1",
        # no assertion rewriting, which recompiles every module the bench imports
        "COCOTB_REWRITE_ASSERTION_FILES":  "",
        "BIAXO_CASE":                      str(case_file),
        "OPENBLAS_NUM_THREADS":            "1",
        "OMP_NUM_THREADS":                 "1",
    })
    return env, cocotb_tools.config.lib_entry("vpi", "icarus")


def build(folder, phase_ps):
    files = RTL / "files.f"
    if not files.is_file():
        raise HarnessError(f"no file list {files}")
    sources = [RTL / line.strip() for line in files.read_text().splitlines()
               if line.strip() and not line.lstrip().startswith(("#", "//"))]
    missing = [str(path) for path in sources if not path.is_file()]
    if missing:
        raise HarnessError(f"missing sources: {', '.join(missing)}")
    command = ["iverilog", "-g2012", "-o", str(folder / "sim.vvp"), "-s", "biaxo_bench",
               f"-Pbiaxo_bench.PHASE_PS={int(phase_ps)}",
               f"-Pbiaxo_bench.LATENCY={LATENCY_WORDS}",
               *map(str, sources), str(BENCH / "biaxo_bench.sv")]
    with open(folder / "build.log", "w") as log:
        code = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, cwd=folder).returncode
    if code != 0:
        raise HarnessError(f"iverilog failed ({code}), see {folder / 'build.log'}")
    return sources


def simulate(folder, case_file):
    env, entry = simulator_environment(folder, case_file)
    for name in ("result.json", "results.xml"):
        (folder / name).unlink(missing_ok=True)
    with open(folder / "sim.log", "w") as log:
        code = subprocess.run(["vvp", "-m", entry, str(folder / "sim.vvp"), "-none"],
                              stdout=log, stderr=subprocess.STDOUT, cwd=folder, env=env).returncode
    if code != 0:
        raise HarnessError(f"vvp failed ({code}), see {folder / 'sim.log'}")

    answer = folder / "result.json"
    result = json.loads(answer.read_text()) if answer.is_file() else None
    if result is not None and result.get("limit_reached"):
        raise HarnessError(f"the sequence ended early at the limit of "
                           f"{result['options']['max_cycles']} cycles, see {folder / 'sim.log'}")

    report = folder / "results.xml"
    if not report.is_file():
        raise HarnessError(f"cocotb wrote no results, see {folder / 'sim.log'}")
    text = report.read_text()
    if "<testcase" not in text or "<failure" in text or "<error" in text:
        raise HarnessError(f"cocotb test failed, see {folder / 'sim.log'}")
    if result is None:
        raise HarnessError(f"the bench wrote no result, see {folder / 'sim.log'}")
    return result


def run(params_path, folder, case="bringup", **options):
    """Build and run the logic against the model of params_path; return the result."""
    params_path = Path(params_path).resolve()
    if not params_path.is_file():
        raise HarnessError(f"no parameter file {params_path}")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    settings = case_options(case, options)

    top = RTL / f"{TOP}.sv"
    if not top.is_file():
        raise HarnessError(f"no top level {top}")
    ports = top_ports(top.read_text())
    registers = tomllib.loads((RTL / "registers.toml").read_text())
    states = sequencer_states((RTL / "rx_sequencer.sv").read_text())
    steps = None if settings["steps"] is None else step_mask(settings["steps"], registers)

    build(folder, settings["phase_ps"])
    case_file = folder / "case.json"
    case_file.write_text(json.dumps({
        "case": case, "options": settings, "steps": steps, "ports": ports,
        "params": str(params_path), "registers": str(RTL / "registers.toml"), "states": states,
    }, indent=1) + "\n")
    result = simulate(folder, case_file)
    if not result.get("complete"):
        raise HarnessError(f"the bench gave no complete result, see {folder / 'sim.log'}")

    result["unknown_outputs"] = unknown_outputs(result["outputs"])
    found = training(result, states) if case != "reset" else None
    result["training"] = found
    result["training_ui"] = found["training_ui"] if found else None
    result["stops"] = found["stops"] if found else []
    if settings["starts"] > 1:
        result["runs"] = start_runs(result, states)
    return result


def training(result, states):
    """Training window, convergence and stop points, or None where no training pass ran."""
    inside = {states[name] for name in TRAINING_STATES}
    steps = result["steps"]
    entries = [k for k, (_, step) in enumerate(steps) if step in inside]
    if not entries:
        return None
    start = steps[entries[0]][0]
    runs = [k for k in entries if steps[k][1] == states["S_TRAIN_RUN"]]
    if not runs:
        return None
    if runs[-1] + 1 >= len(steps):
        raise HarnessError("the run ended inside a training pass")
    last_start, end = steps[runs[-1]][0], steps[runs[-1] + 1][0]

    trace = result["trace"]
    converged = converged_ui(trace, last_start, end)
    return {
        "start_ui":     start,
        "last_run_ui":  last_start,
        "end_ui":       end,
        "converged_ui": converged,
        "training_ui":  converged - start,
        "band":         settled_band(trace, last_start, end),
        "stops":        [dict(result["codes"], **stop) for stop in stop_points(trace, converged, end)],
    }


def start_runs(result, states):
    """Training of each START, with the codes held before it and those it trains from.

    The steps of a START run from its UI in result["start_uis"] to the next
    START's. held_codes are the RX registers read just before the START, and
    start_codes the TX pins as its first pass began. Every START must have
    run a training pass.
    """
    starts = result.get("start_uis")
    held = result.get("start_registers") or []
    if not starts:
        raise HarnessError("the result holds no START points")
    if len(held) != len(starts):
        raise HarnessError(f"{len(held)} register reads for {len(starts)} STARTs")
    if any(later <= earlier for earlier, later in zip(starts, starts[1:])):
        raise HarnessError(f"START points {starts} do not rise")
    runs = []
    for k, begin in enumerate(starts):
        end = starts[k + 1] if k + 1 < len(starts) else np.inf
        steps = [(ui, step) for ui, step in result["steps"] if begin <= ui < end]
        found = training(dict(result, steps=steps), states)
        if found is None:
            raise HarnessError(f"START {k + 1} ran no training pass")
        first = next(ui for ui, step in steps if step == states["S_TRAIN_RUN"])
        found["start_codes"] = code_at(result["trace"], first)
        try:
            found["held_codes"] = {name: held[k][name.upper()] for name in TRACED}
        except (KeyError, TypeError):
            raise HarnessError(f"the registers read before START {k + 1} lack a code") from None
        runs.append(found)
    return runs


# ------------------------------------------------------------------------------
# Duty step alone
# ------------------------------------------------------------------------------
def duty_step(params, folder, duty_in_pct, duty_trip_pct=(50.0, 50.0), duty_sense=1, **options):
    """Run the logic's duty step alone on the model and return its codes and flags.

    params is a model parameter file or a parameter dict (written to
    folder/model_params.json), duty_in_pct the input duty (%) of rx_clk, and
    duty_trip_pct the detector's trips (straight, swapped) in pin duty (%),
    (50 - o, 50 + o) for a detector that reads o % high, and duty_sense its
    polarity, +1 when q rises with the spacing (swap low) and -1 when it
    falls, which inverts every answer of the model's detector. Further
    options are those of run(), for example seed, registers or max_cycles.
    The answer:

        duty              final duty code, the rounded mean of the two searches
        straight          code where the search with duty_swap low ended
        swapped           code where the search with duty_swap high ended
        straight_range, straight_timeout, swapped_range, swapped_timeout
                          each search's own flags (DUTY_SEARCH)
        range, timeout    STATUS.DUTY_RANGE and STATUS.DUTY_TIMEOUT
        passed            PASSED.DUTY, set when neither flag is
        pin_duty_pct      the model's pin duty at the final code
        result            the whole result of run()

    For example, duty_step("build/model/slow/model_params.json", "build/dcc/42",
    42.0, (47.0, 53.0)) searches a 42 % input with a detector 3 % high. A run
    that fails, or in which the duty step did not run, raises HarnessError.
    """
    folder = Path(folder)
    if isinstance(params, dict):
        folder.mkdir(parents=True, exist_ok=True)
        params_path = folder / "model_params.json"
        params_path.write_text(json.dumps(params, indent=1) + "\n")
    else:
        params_path = Path(params)
    if "steps" in options:
        raise HarnessError("the duty step runs alone, so steps is not an option here")
    result = run(params_path, folder, "calibration", duty_in_pct=duty_in_pct,
                 duty_trip_pct=list(duty_trip_pct), duty_sense=duty_sense, steps=["DUTY"],
                 **options)

    states = sequencer_states((RTL / "rx_sequencer.sv").read_text())
    if states.get("S_DUTY") not in [step for _, step in result["steps"]]:
        raise HarnessError(f"the duty step did not run, see {folder / 'sim.log'}")
    status = result["status"]
    wanted = ("STATUS.DUTY_RANGE", "STATUS.DUTY_TIMEOUT", "PASSED.STEPS", "DUTY_SEARCH.STRAIGHT",
              "DUTY_SEARCH.SWAPPED", "DUTY_SEARCH.STRAIGHT_RANGE", "DUTY_SEARCH.STRAIGHT_TIMEOUT",
              "DUTY_SEARCH.SWAPPED_RANGE", "DUTY_SEARCH.SWAPPED_TIMEOUT")
    missing = [name for name in wanted if name not in status]
    if missing:
        raise HarnessError(f"the result lacks {', '.join(missing)}")
    if result["registers"].get("DUTY") != result["codes"]["duty"]:
        raise HarnessError(f"DUTY reads {result['registers'].get('DUTY')}, "
                           f"the pins carry {result['codes']['duty']}")

    registers = tomllib.loads((RTL / "registers.toml").read_text())
    code = result["codes"]["duty"]
    return {
        "duty":             code,
        "straight":         status["DUTY_SEARCH.STRAIGHT"],
        "swapped":          status["DUTY_SEARCH.SWAPPED"],
        "straight_range":   status["DUTY_SEARCH.STRAIGHT_RANGE"],
        "straight_timeout": status["DUTY_SEARCH.STRAIGHT_TIMEOUT"],
        "swapped_range":    status["DUTY_SEARCH.SWAPPED_RANGE"],
        "swapped_timeout":  status["DUTY_SEARCH.SWAPPED_TIMEOUT"],
        "range":            status["STATUS.DUTY_RANGE"],
        "timeout":          status["STATUS.DUTY_TIMEOUT"],
        "passed":           int(bool(status["PASSED.STEPS"] & step_mask(["DUTY"], registers))),
        "pin_duty_pct":     model.slice_of(model.load_params(params_path)).duty_pct(code, duty_in_pct),
        "result":           result,
    }

