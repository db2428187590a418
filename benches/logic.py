#!/usr/bin/env python3
# ==============================================================================
# logic.py  self-checking logic bench on the typical model
# ==============================================================================
import argparse
import copy
import json
import os
import resource
import sys
import tomllib
import traceback
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402
from scipy.stats import binom  # noqa: E402

from biaxo import harness, model  # noqa: E402

PARAMS = ROOT / "tests" / "cases" / "model_tt.json"
SAMPLER_LAWS = ROOT / "tests" / "cases" / "sampler_laws_slow.json"
VREF_LAW_CASE = "vref_law_slow"
VREF_BUDGET_MV = 3.0
# cases run at once, each one Icarus process
WORKERS = int(os.environ.get("BIAXO_LOGIC_WORKERS", "2"))
# decisions per code in the model scans, and the share taken as uncertain
COARSE = 15
FINE = 200
REACH = 8
UNCERTAIN = 0.02
FALL = 0.3
# each 16-bit word holds eight decisions of every sampler
DECISIONS_PER_WORD = 8
DUTY_TOLERANCE_PCT = 2.0
END_MARGIN = 4
MID = 32
# beyond the trims' reach by half their range again
BEYOND_RANGE = 1.5
PHASES_PS = (0, 1300, 4000, 6700, 7990)
# detector offsets (% of duty) and the input duties they are run at
DUTY_OFFSETS_PCT = (3.0, -3.0)
DUTY_INPUTS_PCT = (42.0, 58.0)
# a detector 7 % low at 42 % input, whose straight search runs out at code 63
# (at 5 % low the typical law of the buffered duty pins reaches it, 55.0 %)
RANGE_OFFSET_PCT = -7.0
RANGE_INPUT_PCT = 42.0
# a time-out two steps into each search on the typical duty law, whose codes then lie
# either side of 32
TIMEOUT_CYCLES = 115
TX_STEPS = ["CMP", "TAIL"]
SAMPLERS = ("even", "odd", "err")
# two STARTs of the sampler and training steps, as after a temperature change
RESTART_STEPS = ["EVEN", "ODD", "ERR", "TRAIN"]
RESTART_CYCLES = 120000
# a duty code held before the step, away from 32 and from both searches' codes
ABORT_HELD = 20
ABORT_INPUT_PCT = 42.0


class BenchError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------
def cases(params):
    """Name, harness case, options and check of every case."""
    receiver, tail = params["receiver"], params["tail"]

    # negative offsets, which the trims must answer by stepping up to code 63
    sampler_offset = -BEYOND_RANGE * 32 * receiver["trim_step_mv"]
    comparator_offset = -BEYOND_RANGE * 32 * tail["comparator_trim_step_mv"]
    table = [
        ("reset", "reset", {}, check_reset),
        ("bringup", "bringup", {}, check_bringup),
        ("sampler_range", "calibration", {"sampler_offset_mv": {"even": sampler_offset}},
         check_sampler_range),
        ("comparator_range", "calibration",
         {"comparator_offset_mv": comparator_offset, "steps": TX_STEPS}, check_comparator_range),
        ("comparator_timeout", "calibration",
         {"steps": TX_STEPS, "registers": {"TX_TIMEOUT": 1}}, check_comparator_timeout),
        ("zero_coupling", "calibration", {"coupling": 0.0}, check_zero_coupling),
        ("duty_42", "calibration", {"duty_in_pct": 42.0, "steps": ["DUTY"]}, check_duty),
        ("duty_58", "calibration", {"duty_in_pct": 58.0, "steps": ["DUTY"]}, check_duty),
    ]
    for offset in DUTY_OFFSETS_PCT:
        for duty_in in DUTY_INPUTS_PCT:
            sign = "plus" if offset > 0 else "minus"
            table.append((f"duty_offset_{sign}{abs(offset):g}_{duty_in:g}", "calibration",
                          {"duty_in_pct": duty_in, "duty_trip_pct": offset_trips(offset),
                           "steps": ["DUTY"]}, check_duty))
    table.append(("duty_search_range", "calibration",
                  {"duty_in_pct": RANGE_INPUT_PCT, "duty_trip_pct": offset_trips(RANGE_OFFSET_PCT),
                   "steps": ["DUTY"]}, check_duty_range))
    table.append(("duty_search_timeout", "calibration",
                  {"duty_in_pct": 50.0, "duty_trip_pct": offset_trips(3.0), "steps": ["DUTY"],
                   "registers": {"CAL_TIMEOUT": TIMEOUT_CYCLES}}, check_duty_timeout))
    for search in harness.SEARCHES:
        table.append((f"duty_abort_{search}", "calibration",
                      {"duty_in_pct": ABORT_INPUT_PCT, "steps": ["DUTY"],
                       "registers": {"DUTY": ABORT_HELD}, "stop_in_search": search},
                      check_duty_abort))
    for phase in PHASES_PS:
        table.append((f"tx_phase_{phase}", "calibration", {"phase_ps": phase, "steps": TX_STEPS},
                      check_tx_steps))
    table.append(("restart", "calibration",
                  {"starts": 2, "steps": RESTART_STEPS, "max_cycles": RESTART_CYCLES}, check_restart))
    return table


# ------------------------------------------------------------------------------
# Expected results from the model
# ------------------------------------------------------------------------------
def boundary(ones):
    """Code at which decisions that rise with the code turn mostly to 1."""
    ones = np.asarray(ones, dtype=float)
    if len(ones) != 64 or not ones[0] < 0.5 < ones[-1]:
        raise BenchError("model decisions do not toggle within the trim range")
    if np.any(np.diff(ones) < -FALL):
        raise BenchError("model decisions do not rise with the code")
    return int(np.count_nonzero(ones <= 0.5))


def accepted(ones, votes=1):
    """Codes where a search that steps until its majority vote toggles may end.

    It ends one step past the first vote that differs, so a step either side
    of the boundary, and anywhere the model's noise leaves a vote of `votes`
    decisions uncertain, with one step beyond.
    """
    vote = binom.sf(votes // 2, votes, np.clip(np.asarray(ones, dtype=float), 0.0, 1.0))
    edge = boundary(vote)
    uncertain = [code for code, one in enumerate(vote) if UNCERTAIN <= one <= 1 - UNCERTAIN]
    return min(uncertain + [edge - 1]) - 1, max(uncertain + [edge]) + 1


def decision_curve(decide, coarse=COARSE, fine=FINE):
    """Share of 1 decisions at every code, finer where they toggle."""
    ones = [np.mean([decide(code) for _ in range(coarse)]) for code in range(64)]
    edge = boundary(ones)
    for code in range(max(0, edge - REACH), min(64, edge + REACH + 1)):
        ones[code] = np.mean([decide(code) for _ in range(fine)])
    return ones


def offset_trips(offset_pct):
    """Detector trips (straight, swapped) of a detector that reads offset_pct high."""
    return [50.0 - offset_pct, 50.0 + offset_pct]


def chopped_search(decide, start=MID, top=63):
    """Codes at which the logic's straight and swapped duty searches end.

    decide(code, swap) is the detector's decision without noise. Each search
    starts at `start`, steps the way its first decision gives (down on a 1
    with swap low, up on a 1 with swap high) until a decision differs from the
    first, and stops at an end code with its range flag. Returns
    {"straight": (code, range), "swapped": (code, range), "duty": rounded mean}.
    """
    ends = {}
    for name, swap in (("straight", 0), ("swapped", 1)):
        code = start
        first = decide(code, swap)
        if first not in (0, 1):
            raise BenchError(f"detector decision {first!r} at code {code} is not 0 or 1")
        up = bool(first) == bool(swap)
        while True:
            if decide(code, swap) != first:
                ends[name] = (code, False)
                break
            if (up and code == top) or (not up and code == 0):
                ends[name] = (code, True)
                break
            code += 1 if up else -1
    ends["duty"] = (ends["straight"][0] + ends["swapped"][0] + 1) // 2
    return ends


def lane_of(params, options):
    names = ("coupling", "duty_in_pct", "comparator_offset_mv", "sampler_offset_mv")
    return model.Lane(params, seed=7, **{name: options[name] for name in names if name in options})


def comparator_ranges(params, options, cmp_trim, votes):
    """Accepted comparator trims and tail trims on the model's comparator."""
    lane = lane_of(params, options)
    offset = decision_curve(lambda code: lane.comparator(32, code, 1))
    tail = decision_curve(lambda code: lane.comparator(code, cmp_trim, 0))
    return accepted(offset, votes), accepted(tail, votes)


def sampler_ranges(params, options, codes, votes):
    """Accepted trims of each sampler, whose decision on the shorted input falls with its trim."""
    lane = lane_of(params, options)
    zeros = np.zeros(8, dtype=int)
    pick = {"even": lambda data, error: data[0::2], "odd": lambda data, error: data[1::2],
            "err": lambda data, error: error}
    ranges = {}
    for sampler in SAMPLERS:
        def decide(code):
            trial = dict(codes, cal=1, threshold=64, **{f"trim_{sampler}": code})
            return 1 - np.mean(pick[sampler](*lane.word(zeros, zeros, zeros, trial)))
        ranges[sampler] = accepted(decision_curve(decide, COARSE // 4 + 1, FINE // 4), votes)
    return ranges


# ------------------------------------------------------------------------------
# Checks, each returning the list of misses
# ------------------------------------------------------------------------------
def flags_set(status, names):
    return [name for name in names if status.get(name) != 1]


def flags_clear(status, prefixes=("STATUS.", "STATUS2.")):
    return [name for name, value in status.items() if name.startswith(prefixes) and value]


def passed(status, registers, names):
    fields = {field["name"]: int(field["bits"]) for field in registers["STEPS"]}
    return [name for name in names if not (status["PASSED.STEPS"] >> fields[name]) & 1]


def no_wrap(result, name):
    """A trim moves one code at a time, so a larger jump is a wrap past an end code."""
    codes = result["trims"][name]
    jumps = [(a, b) for a, b in zip(codes, codes[1:]) if abs(a - b) > 1]
    if jumps:
        return [f"{name} jumped {len(jumps)} times, first from {jumps[0][0]} to {jumps[0][1]}"]
    return []


def tx_relayed(result):
    registers, codes = result["registers"], result["codes"]
    misses = []
    for register, name in (("CMP_TRIM", "cmp_trim"), ("TAIL_TRIM", "tail_trim")):
        if registers[register] != codes[name]:
            misses.append(f"RX reads {name} {registers[register]}, TX drives {codes[name]}")
    if registers["TX_STATUS"] != result["tx_status"]:
        misses.append(f"RX reads TX status {registers['TX_STATUS']:#x}, TX holds {result['tx_status']:#x}")
    return misses


def check_reset(context, result):
    return [f"output {name} unknown after reset" for name in result["unknown_outputs"]]


def check_tx_trims(context, result):
    codes = result["codes"]
    ranges = comparator_ranges(context["params"], result["options"], codes["cmp_trim"],
                               result["registers"]["TX_VOTES"])
    misses = []
    for name, (low, high) in zip(("cmp_trim", "tail_trim"), ranges):
        if not low <= codes[name] <= high:
            misses.append(f"{name} {codes[name]}, model toggles within {low} to {high}")
    return misses


def check_tx_steps(context, result):
    status = result["status"]
    misses = passed(status, context["registers"], TX_STEPS)
    misses += flags_clear(status)
    misses += flags_set(status, ["TX_STATUS.CMP_DONE", "TX_STATUS.TAIL_DONE"])
    misses += tx_relayed(result)
    return misses + check_tx_trims(context, result)


def check_bringup(context, result):
    status, codes = result["status"], result["codes"]
    every_step = [field["name"] for field in context["registers"]["STEPS"]]
    misses = passed(status, context["registers"], every_step)
    misses += flags_clear(status)
    misses += flags_set(status, ["STATE.DONE", "STATE.LOCK"])
    misses += tx_relayed(result) + check_tx_trims(context, result)

    ranges = sampler_ranges(context["params"], result["options"], codes,
                            result["registers"]["CAL_VOTES"] * DECISIONS_PER_WORD)
    for sampler, (low, high) in ranges.items():
        code = codes[f"trim_{sampler}"]
        if not low <= code <= high:
            misses.append(f"trim_{sampler} {code}, model toggles within {low} to {high}")
    misses += duty_misses(context, result)

    for name in model.CANCELLERS:
        if not END_MARGIN <= codes[name] <= 63 - END_MARGIN:
            misses.append(f"{name} {codes[name]} within {END_MARGIN} of an end code")
    misses += vref_misses(context, codes)
    if not result.get("training"):
        misses.append("no training in the trace")
    elif len(result["stops"]) != harness.STOPS:
        misses.append("no stop points after convergence")

    for mode in ("prbs15", "prbs7"):
        if not result["mode_words"].get(mode):
            misses.append(f"TX never sent {mode}")
    if result["errors"] != 0 or result["line_errors"] != 0:
        misses.append(f"checker counted {result['errors']} errors, the line carried "
                      f"{result['line_errors']}")
    if result["bits"] is None or result["bits"] < result["options"]["data_bits"]:
        misses.append(f"checker compared {result['bits']} bits, "
                      f"{result['options']['data_bits']} wanted")
    return misses


def vref_misses(context, codes):
    """Vref centred on the pad's mean, which is the eye centre of the linear model."""
    receiver = context["params"]["receiver"]
    step = np.mean(np.abs(np.diff(receiver["vref_below_vdd_mv"])))
    tolerance = step + receiver["threshold_step_mv"] / 2
    offset = model.slice_of(context["params"]).vref_offset_v(codes["vref"], codes["tail_trim"]) * 1e3
    if not 0 < codes["vref"] < 31:
        return [f"vref at end code {codes['vref']}"]
    if abs(offset) > tolerance:
        return [f"vref {offset:.1f} mV from the pad's mean at code {codes['vref']}"]
    return []


def check_sampler_range(context, result):
    status, codes = result["status"], result["codes"]
    misses = flags_set(status, ["STATUS.EVEN_RANGE", "STATUS.TRAIN_SKIPPED", "STATUS2.VREF_SKIPPED"])
    if codes["trim_even"] != 63:
        misses.append(f"trim_even ended at {codes['trim_even']}, not 63")
    misses += no_wrap(result, "trim_even")
    misses += [f"{step} step passed" for step in ("EVEN", "TRAIN", "VREF")
               if step not in passed(status, context["registers"], [step])]
    misses += passed(status, context["registers"], ["ODD", "ERR"])
    return misses


def check_comparator_range(context, result):
    status, codes = result["status"], result["codes"]
    misses = flags_set(status, ["STATUS.CMP_RANGE", "STATUS.TAIL_SKIPPED",
                                "TX_STATUS.CMP_RANGE", "TX_STATUS.TAIL_SKIPPED"])
    if codes["cmp_trim"] != 63:
        misses.append(f"cmp_trim ended at {codes['cmp_trim']}, not 63")
    if codes["tail_trim"] != MID:
        misses.append(f"tail trimmed to {codes['tail_trim']} against the comparator offset")
    return misses + no_wrap(result, "cmp_trim") + no_wrap(result, "tail_trim")


def check_comparator_timeout(context, result):
    status, codes = result["status"], result["codes"]
    misses = flags_set(status, ["STATUS.CMP_TIMEOUT", "STATUS.TAIL_SKIPPED"])
    if codes["tail_trim"] != MID:
        misses.append(f"tail trimmed to {codes['tail_trim']} after the comparator timed out")
    return misses


def check_zero_coupling(context, result):
    codes = result["codes"]
    misses = [f"{name} {codes[name]} more than one step from mid" for name in model.CANCELLERS
              if abs(codes[name] - MID) > 1]
    return misses + passed(result["status"], context["registers"], ["TRAIN"])


def duty_misses(context, result):
    duty_in = result["options"]["duty_in_pct"]
    duty = model.slice_of(context["params"]).duty_pct(result["codes"]["duty"], duty_in)
    if abs(duty - 50.0) > DUTY_TOLERANCE_PCT:
        return [f"duty {duty:.2f} % at code {result['codes']['duty']} with {duty_in:g} % in"]
    return []


def expected_search(context, result):
    options = result["options"]
    lane = model.Lane(context["params"], duty_in_pct=options["duty_in_pct"],
                      duty_trip_pct=options["duty_trip_pct"], duty_sense=options["duty_sense"])
    return chopped_search(lane.duty_detector)


def search_misses(context, result, expected):
    """Both searches' codes and flags, the kept mean and the swap's course."""
    status, codes = result["status"], result["codes"]
    misses = []
    for name in ("straight", "swapped"):
        code, at_end = expected[name]
        field = f"DUTY_SEARCH.{name.upper()}"
        if status.get(field) != code:
            misses.append(f"{name} search ended at {status.get(field)}, the model's at {code}")
        if status.get(f"{field}_RANGE") != int(at_end):
            misses.append(f"{name} search range flag {status.get(f'{field}_RANGE')}, "
                          f"expected {int(at_end)}")
        if status.get(f"{field}_TIMEOUT") != 0:
            misses.append(f"{name} search timed out")
    mean = (status.get("DUTY_SEARCH.STRAIGHT", 0) + status.get("DUTY_SEARCH.SWAPPED", 0) + 1) // 2
    if codes["duty"] != mean or codes["duty"] != expected["duty"]:
        misses.append(f"duty code {codes['duty']} is not the rounded mean {mean} of the searches "
                      f"(model {expected['duty']})")

    at_end = expected["straight"][1] or expected["swapped"][1]
    if status.get("STATUS.DUTY_RANGE") != int(at_end):
        misses.append(f"STATUS.DUTY_RANGE {status.get('STATUS.DUTY_RANGE')}, expected {int(at_end)}")
    others = [name for name in flags_clear(status) if name != "STATUS.DUTY_RANGE"]
    misses += [f"{name} set" for name in others]
    failed = passed(status, context["registers"], ["DUTY"])
    if at_end and not failed:
        misses.append("duty step passed with a search at an end code")
    elif not at_end:
        misses += failed

    swaps = [value for k, value in enumerate(result["detector"]["swap"])
             if k == 0 or value != result["detector"]["swap"][k - 1]]
    if swaps != [0, 1, 0] or status.get("STATE.SWAP") != 0:
        misses.append(f"duty_swap ran {swaps}, not low, high and low again")
    return misses


def check_duty(context, result):
    """Searches as on the model, their mean within the tolerance of 50 % at the pins."""
    return search_misses(context, result, expected_search(context, result)) + \
        duty_misses(context, result)


def check_duty_timeout(context, result):
    """Both searches cut short on their way, and their mean kept with the time-out flag."""
    status, codes = result["status"], result["codes"]
    expected = expected_search(context, result)
    misses = flags_set(status, ["STATUS.DUTY_TIMEOUT", "DUTY_SEARCH.STRAIGHT_TIMEOUT",
                                "DUTY_SEARCH.SWAPPED_TIMEOUT"])
    found = {}
    for name in ("straight", "swapped"):
        end = expected[name][0]
        found[name] = status.get(f"DUTY_SEARCH.{name.upper()}", -1)
        if not min(MID, end) < found[name] < max(MID, end):
            misses.append(f"{name} search stopped at {found[name]}, not between {MID} and {end}")
    mean = (found["straight"] + found["swapped"] + 1) // 2
    if codes["duty"] != mean:
        misses.append(f"duty code {codes['duty']} is not the rounded mean {mean} of the searches")
    if not passed(status, context["registers"], ["DUTY"]):
        misses.append("duty step passed after a time-out")
    return misses


def check_duty_range(context, result):
    """The mean is kept, and the range flag set, where one search ends at an end code."""
    expected = expected_search(context, result)
    if not (expected["straight"][1] or expected["swapped"][1]):
        return ["the case's detector leaves both searches inside the range on the model"]
    return search_misses(context, result, expected)


def check_duty_abort(context, result):
    """A STOP in one search restores the code held before the step and flags it."""
    options, status, codes = result["options"], result["status"], result["codes"]
    search, held = options["stop_in_search"], options["registers"]["DUTY"]
    swap = harness.SEARCHES.index(search)
    misses = flags_set(status, ["STATUS2.DUTY_ABORTED"])
    misses += [f"{name} set" for name in flags_clear(status) if name != "STATUS2.DUTY_ABORTED"]
    if not passed(status, context["registers"], ["DUTY"]):
        misses.append("duty step passed after a STOP")
    if codes["duty"] != held or result["registers"].get("DUTY") != held:
        misses.append(f"duty code {codes['duty']} at the pins and {result['registers'].get('DUTY')} "
                      f"in DUTY after the STOP, {held} held before the step")
    if status.get("STATE.SWAP") != 0 or status.get("STATE.BUSY") != 0:
        misses.append(f"STATE.SWAP {status.get('STATE.SWAP')} and STATE.BUSY "
                      f"{status.get('STATE.BUSY')} after the STOP")

    stop = result.get("stop_ui")
    if stop is None:
        return misses + ["no STOP was given"]
    trace = result["detector"]
    rows = list(zip(trace["ui"], trace["duty"], trace["swap"]))
    before = [(code, state) for ui, code, state in rows if ui <= stop]
    after = [(code, state) for ui, code, state in rows if ui > stop]
    begun = [k for k, (code, state) in enumerate(before) if (code, state) == (MID, swap)]
    searched = before[begun[0]:] if begun else []
    if not any(state == swap and abs(code - MID) >= harness.STOP_CODES for code, state in searched):
        misses.append(f"the {search} search was not {harness.STOP_CODES} codes from {MID} at the STOP")
    if search == "straight" and any(state for _, state in before):
        misses.append("the swapped search had begun before the STOP")
    if after != [(held, 0)]:
        misses.append(f"duty and swap ran {after} after the STOP, not straight back to ({held}, 0)")
    return misses


def check_restart(context, result):
    """Both STARTs train from mid code at edge code 0, the second on a trained lane."""
    runs = result.get("runs") or []
    if len(runs) != 2:
        return [f"{len(runs)} trainings found, one for each of two STARTs wanted"]
    misses = []
    for number, run in enumerate(runs, 1):
        start = run["start_codes"]
        off = [f"{name} {start[name]}" for name in harness.TAPS if start[name] != MID]
        off += [f"edge {start['edge']}"] if start["edge"] != 0 else []
        if off:
            misses.append(f"START {number} trained from {', '.join(off)}, not mid code at edge code 0")
    held = runs[1]["held_codes"]
    if held["edge"] == 0 and all(held[name] == MID for name in harness.TAPS):
        misses.append("the first training left mid codes at edge code 0, so the second START shows nothing")

    status, codes = result["status"], result["codes"]
    misses += passed(status, context["registers"], RESTART_STEPS)
    misses += flags_clear(status)
    for name in model.CANCELLERS:
        if not END_MARGIN <= codes[name] <= 63 - END_MARGIN:
            misses.append(f"{name} {codes[name]} within {END_MARGIN} of an end code")
    return misses


def codes_text(codes):
    return ", ".join(f"{name} {codes[name]}" for name in harness.TRACED)


# ------------------------------------------------------------------------------
# vref on the error sampler's measured law
# ------------------------------------------------------------------------------
def law_params(params, laws_path, folder):
    """The typical set with the error sampler's threshold and trim laws of another corner."""
    try:
        measured = json.loads(Path(laws_path).read_text())
        laws = {name: measured["laws"][name] for name in ("threshold", "trim_err")}
        source = f"{measured['generated']} ({measured['corner']})"
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise BenchError(f"{laws_path}: no sampler laws ({error})") from None
    mixed = copy.deepcopy(params)
    mixed["receiver"]["laws"].update(laws)
    mixed["generated"] += f"; the error sampler's laws {source}"
    try:
        model.validate(mixed)
    except model.ParameterError as error:
        raise BenchError(f"{laws_path}: {error}") from None
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "params.json"
    path.write_text(json.dumps(mixed, indent=1) + "\n")
    return path


def run_vref_law(params_path, folder, name=VREF_LAW_CASE, laws_path=SAMPLER_LAWS):
    """Whole calibration on the typical model with the error sampler's laws of laws_path."""
    try:
        path = law_params(model.load_params(params_path), laws_path, folder / name)
        return name, harness.run(path, folder / name, "calibration"), None
    except (BenchError, harness.HarnessError) as error:
        return name, None, str(error)


def vref_from_centre_mv(params, result):
    """vref less the eye centre at the even sampling instant for the result's codes."""
    slice_ = model.slice_of(params)
    codes = {name: int(result["codes"][name]) for name in model.CODE_NAMES}
    even = slice_.sampling_phase_s(codes, result["options"]["duty_in_pct"])
    streams = model.data_streams(2047 + model.POST)
    return model.vref_minus_centre_v(slice_, codes, streams, even) * 1e3


def check_vref_law(context, params, result):
    misses = passed(result["status"], context["registers"], ["VREF"])
    offset = vref_from_centre_mv(params, result)
    if abs(offset) > VREF_BUDGET_MV:
        levels = result["registers"].get("LEVELS", 0)
        misses.append(f"vref {offset:+.1f} mV from the eye centre at code {result['codes']['vref']}, "
                      f"mean levels at threshold codes {levels & 0x7f} and {(levels >> 8) & 0x7f}")
    return misses


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
def run_case(params_path, folder, name, case, options):
    try:
        return name, harness.run(params_path, folder / name, case, **options), None
    except harness.HarnessError as error:
        return name, None, str(error)


def run_all(params_path, folder):
    params = model.load_params(params_path)
    register_table = tomllib.loads((harness.RTL / "registers.toml").read_text())
    registers = {register["name"]: register["fields"] for register in register_table["rx"]}
    context = {"params": params, "registers": registers}

    table = cases(params)
    results = {}
    with ProcessPoolExecutor(max_workers=WORKERS) as pool:
        jobs = [pool.submit(run_case, params_path, folder, name, case, options)
                for name, case, options, _ in table]
        law_job = pool.submit(run_vref_law, params_path, folder)
        for job in jobs:
            name, result, error = job.result()
            results[name] = (result, error)
        law_name, law_result, law_error = law_job.result()
        results[law_name] = (law_result, law_error)

    misses = {}
    for name, _, _, check in table:
        result, error = results[name]
        if result is None:
            misses[name] = [error]
            continue
        found = check(context, result)
        if found:
            misses[name] = found
    if law_result is None:
        misses[law_name] = [law_error]
    else:
        found = check_vref_law(context, model.load_params(folder / law_name / "params.json"), law_result)
        if found:
            misses[law_name] = found
    return table, results, misses


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--params", default=str(PARAMS))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", str(ROOT / "build" / "logic")))
    parser.add_argument("--plot", help="write the training trace of the bring-up to this PNG")
    args = parser.parse_args()
    folder = Path(args.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    table, results, misses = run_all(Path(args.params).resolve(), folder)
    reset, error = results["reset"]
    if reset is None:
        raise BenchError(f"the reset run failed, so no output was checked: {error}")

    for name in results:
        for miss in misses.get(name, []):
            print(f"miss: {name}: {miss}")
    params = model.load_params(args.params)
    for name, _, options, _ in table:
        result = results[name][0]
        if result is None:
            continue
        if options.get("stop_in_search"):
            print(f"abort: {abort_line(result)}  ({name})")
        elif "duty_in_pct" in options:
            print(f"duty: {duty_line(params, result)}  ({name})")
    restart = results["restart"][0]
    if restart is not None and len(restart.get("runs") or []) == 2:
        first, second = restart["runs"]
        print(f"restart: START 2 found {codes_text(second['held_codes'])} and trained from "
              f"{codes_text(second['start_codes'])}, ending at edge code {restart['codes']['edge']}")
        print(f"restart: training {first['training_ui']} UI after START 1 and "
              f"{second['training_ui']} UI after START 2")
        print(f"restart_training_ui = {second['training_ui']}")
    law_result = results[VREF_LAW_CASE][0]
    if law_result is not None:
        laws = model.load_params(folder / VREF_LAW_CASE / "params.json")
        print(f"{VREF_LAW_CASE}_mv = {vref_from_centre_mv(laws, law_result):.3f}")
    print(f"failed: {' '.join(misses) if misses else 'none'}")
    print(f"failures = {len(misses)}")
    print(f"cases = {len(results)}")
    print(f"unknown_outputs = {len(reset['unknown_outputs'])}")
    bringup = results["bringup"][0]
    if bringup is not None and bringup.get("training"):
        print(f"training_ui = {bringup['training_ui']}")
    usage = resource.getrusage(resource.RUSAGE_SELF).ru_utime + \
        resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    print(f"cpu_s = {usage:.1f}")

    if args.plot:
        if bringup is None or not bringup.get("training"):
            raise BenchError("no bring-up trace to plot")
        plot_training(bringup, Path(args.plot))


def duty_line(params, result):
    """Input, trips, both searches, the kept code and its pin duty on the model."""
    options, status = result["options"], result["status"]
    code = result["codes"]["duty"]
    pins = model.slice_of(params).duty_pct(code, options["duty_in_pct"])
    straight, swapped = (f"{status.get(f'DUTY_SEARCH.{name}')}"
                         f"{' at the end' if status.get(f'DUTY_SEARCH.{name}_RANGE') else ''}"
                         for name in ("STRAIGHT", "SWAPPED"))
    trips = ", ".join(f"{trip:g}" for trip in options["duty_trip_pct"])
    return (f"input {options['duty_in_pct']:g} %, trips ({trips}) %, straight {straight}, "
            f"swapped {swapped}, kept {code}, pins {pins:.2f} %, "
            f"range {status.get('STATUS.DUTY_RANGE')}, timeout {status.get('STATUS.DUTY_TIMEOUT')}")


def abort_line(result):
    """Search stopped, the code it had reached, and the code and flag after the STOP."""
    options, status = result["options"], result["status"]
    if result.get("stop_ui") is None:
        return f"no STOP in the {options['stop_in_search']} search"
    trace = result["detector"]
    reached = [code for ui, code in zip(trace["ui"], trace["duty"]) if ui <= result["stop_ui"]]
    return (f"{options['stop_in_search']} search stopped at code {reached[-1]}, "
            f"held {options['registers']['DUTY']}, duty {result['codes']['duty']} after the STOP, "
            f"DUTY_ABORTED {status.get('STATUS2.DUTY_ABORTED')}")


def plot_training(result, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from PIL import Image

    trace, training = result["trace"], result["training"]
    ui = np.asarray(trace["ui"] + [training["end_ui"] + 4096])
    figure, (codes_axes, edge_axes) = plt.subplots(2, 1, figsize=(6, 4), dpi=100, sharex=True,
                                                   gridspec_kw={"height_ratios": [4, 1]})
    for name in harness.TAPS:
        values = trace[name] + [trace[name][-1]]
        codes_axes.step(ui / 1e3, values, where="post", linewidth=0.9, label=name)
    codes_axes.axvline(training["converged_ui"] / 1e3, color="black", linewidth=0.6, linestyle=":",
                       label="settled")
    codes_axes.set_ylim(0, 63)
    codes_axes.set_ylabel("code")
    codes_axes.legend(ncol=6, fontsize=7, loc="upper center")
    edge_axes.step(ui / 1e3, trace["edge"] + [trace["edge"][-1]], where="post", color="black",
                   linewidth=0.9)
    edge_axes.set_ylim(-0.5, 3.5)
    edge_axes.set_ylabel("edge")
    edge_axes.set_xlabel("UI (thousands)")
    edge_axes.set_xlim(training["start_ui"] / 1e3, ui[-1] / 1e3)
    codes_axes.set_title("Training at tt, logic in Icarus on the model (logic bench bring-up)",
                         fontsize=9)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    plt.close(figure)

    # a 64-colour palette keeps the committed plot small
    Image.open(path).convert("RGB").quantize(64).save(path, optimize=True)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, harness.HarnessError, model.ParameterError, OSError) as error:
        traceback.print_exc()
        print(f"logic bench could not run: {error}", file=sys.stderr)
        sys.exit(1)
