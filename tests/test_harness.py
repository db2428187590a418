# ==============================================================================
# test_harness.py  neighbour bits, port list, unknowns and training trace
# ==============================================================================

import json
import tomllib
from pathlib import Path

import numpy as np
import pytest

from biaxo import harness, model, prbs
from biaxo.harness import HarnessError

LENGTH = 32767


def words(bits):
    return [bits[k:k + 8] for k in range(0, len(bits) - 7, 8)]


# ==============================================================================
# Neighbours' bits
# ==============================================================================

@pytest.mark.parametrize("start", [0, 5000, 32760])
def test_training_neighbours_lead_by_a_third_and_two_thirds(start):
    sequence = prbs.prbs(15, 2 * LENGTH)
    source = harness.Neighbours()
    victim = sequence[start:start + 80]
    locked = 0
    for w, word in enumerate(words(victim)):
        mode, a, b = source.word(word)
        if mode != "prbs15":
            continue
        locked += 1
        uis = start + 8 * w + np.arange(8)
        assert np.array_equal(a, sequence[(uis + 10922) % LENGTH])
        assert np.array_equal(b, sequence[(uis + 21845) % LENGTH])
        # swapped neighbours must not pass
        assert not np.array_equal(a, sequence[(uis + 21845) % LENGTH])
    assert locked >= 6


def test_training_lock_needs_a_full_window():
    source = harness.Neighbours()
    modes = [source.word(word)[0] for word in words(prbs.prbs(15, 40))]
    assert modes[:2] == ["other", "other"]
    assert modes[-1] == "prbs15"


def test_data_mode_neighbours_are_prbs9_and_prbs11():
    source = harness.Neighbours()
    modes, a_bits, b_bits = [], [], []
    for word in words(prbs.prbs(7, 8 * 300)):
        mode, a, b = source.word(word)
        modes.append(mode)
        a_bits.extend(a)
        b_bits.extend(b)
    assert modes[3:] == ["prbs7"] * (len(modes) - 3)
    assert np.array_equal(a_bits[:511], prbs.prbs(9, 511))
    assert np.array_equal(b_bits[:2047], prbs.prbs(11, 2047))


def test_constant_and_reversed_sequences_are_not_training():
    source = harness.Neighbours()
    assert {source.word(np.zeros(8))[0] for _ in range(6)} == {"other"}
    assert {source.word(np.ones(8))[0] for _ in range(6)} == {"other"}

    # PRBS15 sent last bit first obeys another polynomial
    reversed_bits = prbs.prbs(15, 200)[::-1].copy()
    source = harness.Neighbours()
    assert {source.word(word)[0] for word in words(reversed_bits)} == {"other"}


def test_one_flipped_bit_drops_the_lock():
    bits = prbs.prbs(15, 160)
    bits[100] ^= 1
    source = harness.Neighbours()
    modes = [source.word(word)[0] for word in words(bits)]
    assert modes[12] == "other"
    assert modes[8] == "prbs15"


@pytest.mark.parametrize("word", [np.zeros(7), np.zeros(9), np.full(8, 2)])
def test_garbled_word_fails(word):
    with pytest.raises(HarnessError):
        harness.Neighbours().word(word)


# ==============================================================================
# Port list and unknown outputs
# ==============================================================================

HEADER = """
module other (input logic a, output logic b);
endmodule
// module biaxo_logic (input logic fake);
module biaxo_logic #(parameter int DEPTH = 4) (
    input  logic        tx_ck125,   // word clock
    input  logic        tx_rst_n,
    output logic [7:0]  ser_d,
    output logic [5:0]  post, a0,
    input  logic [15:0] bus_wdata,
    /* output logic ghost, */
    output logic        cmp_cal
);
endmodule
"""


def test_ports_of_the_top_level():
    assert harness.top_ports(HEADER) == [
        ("input", 1, "tx_ck125"), ("input", 1, "tx_rst_n"), ("output", 8, "ser_d"),
        ("output", 6, "post"), ("output", 6, "a0"), ("input", 16, "bus_wdata"),
        ("output", 1, "cmp_cal")]


@pytest.mark.parametrize("text", [
    "module other (input logic a);\nendmodule\n",
    "module biaxo_logic (a, b);\ninput a;\noutput b;\nendmodule\n",
    "module biaxo_logic (input logic [W-1:0] a);\nendmodule\n",
    "module biaxo_logic ();\nendmodule\n",
])
def test_unreadable_header_fails(text):
    with pytest.raises(HarnessError):
        harness.top_ports(text)


def test_unknown_outputs_on_a_known_vector():
    samples = [
        {"ser_d": "00000000", "post": "100000", "cmp_cal": "0", "a0": "1x0000"},
        {"ser_d": "0000000z", "post": "100000", "cmp_cal": "0", "a0": "100000"},
    ]
    assert harness.unknown_outputs(samples) == ["a0", "ser_d"]
    assert harness.unknown_outputs(samples[:1]) == ["a0"]
    assert harness.unknown_outputs([{"post": "100000", "cmp_cal": "1"}]) == []


@pytest.mark.parametrize("value", ["", None, "12", "0b101"])
def test_garbled_output_value_fails(value):
    with pytest.raises(HarnessError):
        harness.unknown_outputs([{"post": value}])


# ==============================================================================
# Training trace
# ==============================================================================

def trace_of(rows):
    names = ("ui",) + harness.TRACED
    return {name: [row[k] for row in rows] for k, name in enumerate(names)}


# ui, post, a0, a1, b0, b1, edge
ROWS = [
    (0,    32, 32, 32, 32, 32, 0),
    (400,  40, 30, 34, 30, 34, 0),
    (900,  46, 26, 38, 27, 37, 0),
    (1300, 47, 26, 39, 27, 37, 0),   # a0 two codes outside its settled band
    (1700, 47, 24, 40, 28, 37, 0),
    (2100, 48, 23, 39, 28, 36, 0),
    (2500, 47, 24, 40, 28, 37, 0),
    (3000, 48, 24, 41, 28, 37, 0),
]


def test_settled_band_is_the_second_half():
    band = harness.settled_band(trace_of(ROWS), 0, 4000)
    assert band == {"post": (47, 48), "a0": (23, 24), "a1": (39, 41), "b0": (28, 28),
                    "b1": (36, 37)}
    assert harness.settled_band(trace_of(ROWS), 0, 2400)["a0"] == (23, 26)
    assert harness.settled_band(trace_of(ROWS), 0, 1000)["post"] == (40, 46)


def test_converged_ui_from_a_known_trace():
    trace = trace_of(ROWS)
    assert harness.converged_ui(trace, 0, 4000) == 1700
    assert harness.converged_ui(trace, 0, 4000, steps=0) == 1700
    assert harness.converged_ui(trace, 0, 4000, steps=2) == 900
    assert harness.converged_ui(trace, 1800, 4000) == 1800


def test_late_wander_widens_the_band():
    rows = ROWS[:-1] + [(2600, 47, 27, 40, 28, 37, 0), (2700, 47, 24, 40, 28, 37, 0)]
    assert harness.settled_band(trace_of(rows), 0, 4000)["a0"] == (23, 27)
    assert harness.converged_ui(trace_of(rows), 0, 4000) == 900


def test_stop_points_are_spread_after_convergence():
    trace = trace_of(ROWS)
    stops = harness.stop_points(trace, 1700, 3300)
    assert len(stops) == 16
    assert [stop["ui"] for stop in stops[:3]] == [1750, 1850, 1950]
    assert stops[0]["post"] == 47 and stops[0]["a0"] == 24
    assert stops[4]["post"] == 48
    assert stops[-1]["ui"] == 3250 and stops[-1]["a0"] == 24


def test_stop_points_need_room():
    with pytest.raises(HarnessError):
        harness.stop_points(trace_of(ROWS), 1700, 1710)


ENUM = """
  typedef enum logic [3:0] {
    S_IDLE = 4'd0, S_TX_SEND = 4'd1, S_TRAIN_START = 4'd7, S_TRAIN_LOCK = 4'd8,
    S_TRAIN_RUN = 4'd9, S_TRAIN_FREEZE = 4'd10, S_TRAIN_EDGE = 4'd11, S_VREF = 4'd12
  } state_t;
"""


def test_training_window_from_the_sequencer_steps():
    states = harness.sequencer_states(ENUM)
    result = {"trace": trace_of(ROWS), "codes": {"vref": 15, "post": 47},
              "steps": [(0, 0), (1000, 7), (1100, 8), (1200, 9), (3200, 10), (3300, 12)]}
    found = harness.training(result, states)
    assert (found["start_ui"], found["last_run_ui"], found["end_ui"]) == (1000, 1200, 3200)
    assert found["converged_ui"] == 1700
    assert found["training_ui"] == 700
    assert len(found["stops"]) == 16
    assert found["stops"][0]["vref"] == 15 and found["stops"][0]["ui"] == 1746

    # a checker that never locked runs no pass
    result["steps"] = [(0, 0), (1000, 7), (1100, 8), (3300, 12)]
    assert harness.training(result, states) is None

    result["steps"] = [(0, 0), (1000, 7), (1100, 8), (1200, 9)]
    with pytest.raises(HarnessError):
        harness.training(result, states)


# ui, post, a0, a1, b0, b1, edge: a training to edge code 2, and a second
# START that returns every code to mid code at edge code 0
RESTART_ROWS = [
    (0,    32, 32, 32, 32, 32, 0),
    (1300, 40, 28, 36, 30, 34, 0),
    (2000, 44, 26, 38, 28, 36, 2),
    (2600, 45, 25, 38, 28, 36, 2),
    (5100, 32, 32, 32, 32, 32, 0),
    (6500, 41, 27, 37, 29, 35, 0),
    (7000, 44, 26, 38, 28, 36, 0),
]
RESTART_STEPS = [(0, 0), (950, 7), (1000, 8), (1200, 9), (3200, 10), (3300, 0),
                 (5050, 7), (5100, 8), (5300, 9), (8000, 10), (8100, 0)]


# RX registers read before each START: reset codes, then the first training's
HELD = [{"POST": 32, "A0": 32, "A1": 32, "B0": 32, "B1": 32, "EDGE": 0, "VREF": 16},
        {"POST": 46, "A0": 25, "A1": 38, "B0": 28, "B1": 36, "EDGE": 2, "VREF": 16}]


def restart_result(rows=RESTART_ROWS, steps=RESTART_STEPS, starts=(900, 5000), held=HELD):
    return {"trace": trace_of(rows), "codes": {"vref": 15}, "steps": list(steps),
            "start_uis": list(starts), "start_registers": list(held)}


def test_start_runs_from_known_steps():
    runs = harness.start_runs(restart_result(), harness.sequencer_states(ENUM))
    assert len(runs) == 2
    assert [run["start_ui"] for run in runs] == [950, 5050]
    assert [run["training_ui"] for run in runs] == [1050, 1450]
    mid = {"post": 32, "a0": 32, "a1": 32, "b0": 32, "b1": 32, "edge": 0}
    assert runs[0]["start_codes"] == runs[0]["held_codes"] == mid
    assert runs[1]["start_codes"] == mid
    assert runs[1]["held_codes"] == {"post": 46, "a0": 25, "a1": 38, "b0": 28, "b1": 36, "edge": 2}


def test_start_runs_see_codes_held_from_the_first_training():
    rows = RESTART_ROWS[:4] + RESTART_ROWS[5:]
    runs = harness.start_runs(restart_result(rows), harness.sequencer_states(ENUM))
    assert runs[1]["start_codes"] == {"post": 45, "a0": 25, "a1": 38, "b0": 28, "b1": 36, "edge": 2}
    assert runs[1]["held_codes"]["post"] == 46


@pytest.mark.parametrize("starts, steps, held", [
    ((), RESTART_STEPS, []),
    ((5000, 900), RESTART_STEPS, HELD),
    ((900, 5000), RESTART_STEPS[:6] + [(5050, 7), (5100, 8), (8100, 0)], HELD),
    ((900, 5000), RESTART_STEPS, HELD[:1]),
    ((900, 5000), RESTART_STEPS, [HELD[0], {"POST": 46}]),
])
def test_start_runs_fail_without_a_training_or_codes_for_each_start(starts, steps, held):
    with pytest.raises(HarnessError):
        harness.start_runs(restart_result(steps=steps, starts=starts, held=held),
                           harness.sequencer_states(ENUM))


def test_sequencer_without_training_states_fails():
    with pytest.raises(HarnessError):
        harness.sequencer_states(ENUM.replace("S_TRAIN_RUN", "S_ADAPT"))


@pytest.mark.parametrize("damage", ["column", "short", "order", "empty"])
def test_garbled_trace_fails(damage):
    trace = trace_of(ROWS)
    if damage == "column":
        del trace["b1"]
    elif damage == "short":
        trace["a1"] = trace["a1"][:-1]
    elif damage == "order":
        trace["ui"][2], trace["ui"][3] = trace["ui"][3], trace["ui"][2]
    else:
        trace = trace_of([])
    with pytest.raises(HarnessError):
        harness.converged_ui(trace, 0, 3000)


# ==============================================================================
# Runs that must fail
# ==============================================================================

TT = Path(__file__).resolve().parent / "cases" / "model_tt.json"


@pytest.mark.parametrize("case, options", [
    ("training", {}),
    ("bringup", {"phase": 100}),
    ("bringup", {"phase_ps": 8000}),
    ("bringup", {"max_cycles": 0}),
    ("calibration", {"duty_trip_pct": [50.0]}),
    ("calibration", {"duty_trip_pct": ["high", 53.0]}),
    ("calibration", {"duty_trip_pct": [47.0, 153.0]}),
    ("calibration", {"duty_sense": 0}),
    ("calibration", {"duty_sense": "falling"}),
    ("calibration", {"starts": 0}),
    ("calibration", {"starts": 1.5}),
    ("calibration", {"stop_in_search": "both"}),
])
def test_bad_case_fails(tmp_path, case, options):
    with pytest.raises(HarnessError):
        harness.run(TT, tmp_path, case, **options)


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(HarnessError):
        harness.run(tmp_path / "absent.json", tmp_path / "run")


def test_garbled_parameter_file_fails(tmp_path):
    garbled = tmp_path / "params.json"
    garbled.write_text(TT.read_text()[:4000])
    with pytest.raises(HarnessError):
        harness.run(garbled, tmp_path / "run", "reset")


def test_cycle_limit_fails(tmp_path):
    with pytest.raises(HarnessError, match="ended early"):
        harness.run(TT, tmp_path, "bringup", max_cycles=200)


def test_duty_step_alone_with_an_offset_detector(tmp_path):
    found = harness.duty_step(TT, tmp_path, 42.0, (47.0, 53.0))
    # the straight search stops past 47 %, the swapped one past 53 %, and the
    # mean lands within a code of the ideal detector's code 48
    assert (found["straight"], found["swapped"], found["duty"]) == (41, 56, 49)
    assert (found["range"], found["timeout"], found["passed"]) == (0, 0, 1)
    assert found["straight_range"] == found["swapped_range"] == 0
    assert 48.0 < found["pin_duty_pct"] < 52.0


def test_duty_step_with_a_falling_detector_runs_to_range_ends(tmp_path):
    found = harness.duty_step(TT, tmp_path, 42.0, (50.0, 50.0), -1)
    # every answer is the wrong way, so both searches step away from 50 %
    # down to code 0 and flag it
    assert (found["straight"], found["swapped"], found["duty"]) == (0, 0, 0)
    assert found["straight_range"] == found["swapped_range"] == 1
    assert (found["range"], found["timeout"], found["passed"]) == (1, 0, 0)
    assert found["pin_duty_pct"] < 48.0
    assert found["result"]["options"]["duty_sense"] == -1


def test_duty_step_refuses_other_steps(tmp_path):
    with pytest.raises(HarnessError, match="alone"):
        harness.duty_step(TT, tmp_path, 42.0, steps=["EVEN"])


def test_reset_leaves_no_unknown_output(tmp_path):
    result = harness.run(TT, tmp_path, "reset")
    assert result["unknown_outputs"] == []
    assert len(result["outputs"]) == 2
    assert {"ser_d", "post", "bus_rdata", "lock"} <= set(result["outputs"][0])


# ==============================================================================
# Checks of the logic bench
# ==============================================================================

def bench_script():
    import importlib.util

    path = Path(__file__).resolve().parent.parent / "benches" / "logic.py"
    spec = importlib.util.spec_from_file_location("logic_bench_script", path)
    script = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(script)
    return script


@pytest.fixture(scope="module")
def script():
    return bench_script()


def test_boundary_of_rising_decisions(script):
    ones = [0.0] * 40 + [0.4, 0.6] + [1.0] * 22
    assert script.boundary(ones) == 41
    assert script.boundary([0.0] * 5 + [1.0] * 59) == 5
    # noise around one half does not move it by more than a code
    assert script.boundary([0.0] * 40 + [0.52, 0.48, 0.7] + [1.0] * 21) == 41


@pytest.mark.parametrize("ones", [
    [1.0] * 30 + [0.0] * 34,              # falling
    [0.0] * 64,                           # never toggles
    [1.0] * 64,
    [0.0] * 20 + [1.0] * 10 + [0.0] * 4 + [1.0] * 30,
    [0.0] * 40 + [1.0] * 23,              # one code short
])
def test_boundary_needs_one_rising_toggle(script, ones):
    with pytest.raises(script.BenchError):
        script.boundary(ones)


def test_accepted_codes_around_the_toggle(script):
    # a sharp toggle: the search ends a step either side, one more allowed
    assert script.accepted([0.0] * 41 + [1.0] * 23) == (39, 42)

    # noisy codes 31 to 35 widen it, a share below 2 % does not
    ones = [0.0] * 30 + [0.11, 0.29, 0.52, 0.79, 0.88, 0.985] + [1.0] * 28
    assert ones[30:36] == [0.11, 0.29, 0.52, 0.79, 0.88, 0.985]
    assert script.accepted(ones) == (29, 35)


def test_wrap_of_a_trim_is_found(script):
    clean = {"trims": {"trim_even": list(range(32, 64)) + [62, 63]}}
    wrapped = {"trims": {"trim_even": [61, 62, 63, 0, 1, 63, 0]}}
    down = {"trims": {"trim_even": [2, 1, 0, 63]}}
    assert script.no_wrap(clean, "trim_even") == []
    assert script.no_wrap(wrapped, "trim_even") == ["trim_even jumped 3 times, first from 63 to 0"]
    assert len(script.no_wrap(down, "trim_even")) == 1


def range_result(trims, code, flags):
    status = {"STATUS.EVEN_RANGE": 0, "STATUS.TRAIN_SKIPPED": 0, "STATUS2.VREF_SKIPPED": 0,
              "PASSED.STEPS": 0b000011011}
    status.update(flags)
    return {"status": status, "codes": {"trim_even": code}, "trims": {"trim_even": trims}}


def test_sampler_range_case_on_known_results(script):
    context = {"registers": {"STEPS": [{"name": name, "bits": str(k)} for k, name in
                                       enumerate(["CMP", "TAIL", "EVEN", "ODD", "ERR", "DUTY",
                                                  "TRAIN", "VREF", "DATA"])]}}
    flags = {"STATUS.EVEN_RANGE": 1, "STATUS.TRAIN_SKIPPED": 1, "STATUS2.VREF_SKIPPED": 1}
    good = range_result(list(range(32, 64)), 63, flags)
    assert script.check_sampler_range(context, good) == []

    wrapped = range_result(list(range(32, 64)) + [0, 1], 1, {"STATUS.TRAIN_SKIPPED": 1})
    misses = script.check_sampler_range(context, wrapped)
    assert "STATUS.EVEN_RANGE" in misses
    assert "trim_even ended at 1, not 63" in misses
    assert any("jumped" in miss for miss in misses)


# ------------------------------------------------------------------------------
# Chopped duty search
# ------------------------------------------------------------------------------
def linear_detector(straight_trip, swapped_trip):
    """Detector on pins of 40 % + code / 4."""
    def decide(code, swap):
        pins = 40.0 + code / 4
        return int(pins < swapped_trip) if swap else int(pins > straight_trip)
    return decide


@pytest.mark.parametrize("trips, straight, swapped, duty", [
    ((50.0, 50.0), (41, False), (40, False), 41),   # code 40 gives exactly 50 %, below neither
    ((47.0, 53.0), (28, False), (52, False), 40),
    ((53.0, 47.0), (53, False), (27, False), 40),
    ((56.0, 44.0), (63, True), (15, False), 39),    # straight never trips: range, mean kept
    ((37.0, 63.0), (0, True), (63, True), 32),
])
def test_chopped_search_on_a_known_detector(script, trips, straight, swapped, duty):
    found = script.chopped_search(linear_detector(*trips))
    assert found == {"straight": straight, "swapped": swapped, "duty": duty}


def test_chopped_search_needs_decisions_of_0_or_1(script):
    with pytest.raises(script.BenchError):
        script.chopped_search(lambda code, swap: 2)


def test_offset_trips_sign(script):
    assert script.offset_trips(3.0) == [47.0, 53.0]
    assert script.offset_trips(-3.0) == [53.0, 47.0]


def duty_result(straight, swapped, duty, range_flags=(0, 0), swaps=(0, 1, 0), passed_duty=1):
    status = {"DUTY_SEARCH.STRAIGHT": straight, "DUTY_SEARCH.SWAPPED": swapped,
              "DUTY_SEARCH.STRAIGHT_RANGE": range_flags[0], "DUTY_SEARCH.SWAPPED_RANGE": range_flags[1],
              "DUTY_SEARCH.STRAIGHT_TIMEOUT": 0, "DUTY_SEARCH.SWAPPED_TIMEOUT": 0,
              "STATUS.DUTY_RANGE": int(any(range_flags)), "STATUS.DUTY_TIMEOUT": 0,
              "STATE.SWAP": 0, "PASSED.STEPS": passed_duty << 5}
    return {"status": status, "codes": {"duty": duty},
            "detector": {"duty": [32] * len(swaps), "swap": list(swaps)}}


STEPS = {"registers": {"STEPS": [{"name": name, "bits": str(k)} for k, name in
                                 enumerate(["CMP", "TAIL", "EVEN", "ODD", "ERR", "DUTY",
                                            "TRAIN", "VREF", "DATA"])]}}


def test_search_misses_on_known_results(script):
    inside = {"straight": (28, False), "swapped": (52, False), "duty": 40}
    assert script.search_misses(STEPS, duty_result(28, 52, 40), inside) == []
    # the straight search's code kept in place of the mean, in either order
    assert any("rounded mean" in miss
               for miss in script.search_misses(STEPS, duty_result(28, 52, 28), inside))
    assert any("swapped search ended" in miss
               for miss in script.search_misses(STEPS, duty_result(52, 28, 40), inside))
    # swap never raised, or raised twice
    for swaps in ((0,), (0, 1, 0, 1, 0)):
        assert any("duty_swap" in miss
                   for miss in script.search_misses(STEPS, duty_result(28, 52, 40, swaps=swaps), inside))


def test_search_misses_at_a_range_end(script):
    ended = {"straight": (63, True), "swapped": (15, False), "duty": 39}
    good = duty_result(63, 15, 39, range_flags=(1, 0), passed_duty=0)
    assert script.search_misses(STEPS, good, ended) == []
    unflagged = duty_result(63, 15, 39, passed_duty=0)
    misses = script.search_misses(STEPS, unflagged, ended)
    assert any("STATUS.DUTY_RANGE" in miss for miss in misses)
    assert any("straight search range flag" in miss for miss in misses)
    passed = duty_result(63, 15, 39, range_flags=(1, 0), passed_duty=1)
    assert "duty step passed with a search at an end code" in script.search_misses(STEPS, passed, ended)



def test_timeout_check_on_known_results(script, monkeypatch):
    monkeypatch.setattr(script, "expected_search", lambda context, result: {
        "straight": (20, False), "swapped": (37, False), "duty": 29})

    def cut(straight, swapped, duty, passed_duty=0):
        result = duty_result(straight, swapped, duty, passed_duty=passed_duty)
        result["status"].update({"STATUS.DUTY_TIMEOUT": 1, "DUTY_SEARCH.STRAIGHT_TIMEOUT": 1,
                                 "DUTY_SEARCH.SWAPPED_TIMEOUT": 1})
        return result

    assert script.check_duty_timeout(STEPS, cut(28, 36, 32)) == []
    assert any("rounded mean" in miss for miss in script.check_duty_timeout(STEPS, cut(28, 36, 28)))
    # a search that ran the wrong way, in either order
    assert any("straight search stopped" in miss for miss in script.check_duty_timeout(STEPS, cut(36, 36, 36)))
    assert any("swapped search stopped" in miss for miss in script.check_duty_timeout(STEPS, cut(28, 28, 28)))
    assert "duty step passed after a time-out" in script.check_duty_timeout(STEPS, cut(28, 36, 32, 1))
    unflagged = cut(28, 36, 32)
    unflagged["status"]["STATUS.DUTY_TIMEOUT"] = 0
    assert "STATUS.DUTY_TIMEOUT" in script.check_duty_timeout(STEPS, unflagged)


# ------------------------------------------------------------------------------
# Duty search stopped
# ------------------------------------------------------------------------------
def abort_result(search, rows, stop_ui, duty=20, aborted=1, passed_duty=0):
    status = {"STATUS.DUTY_RANGE": 0, "STATUS.DUTY_TIMEOUT": 0, "STATUS2.DUTY_ABORTED": aborted,
              "STATE.SWAP": 0, "STATE.BUSY": 0, "PASSED.STEPS": passed_duty << 5}
    return {"options": {"stop_in_search": search, "registers": {"DUTY": 20}}, "status": status,
            "codes": {"duty": duty}, "registers": {"DUTY": duty}, "stop_ui": stop_ui,
            "detector": {"ui": [row[0] for row in rows], "duty": [row[1] for row in rows],
                         "swap": [row[2] for row in rows]}}


# ui, duty, swap
STRAIGHT_ROWS = [(0, 20, 0), (100, 32, 0), (200, 33, 0), (300, 34, 0), (400, 35, 0),
                 (500, 36, 0), (560, 20, 0)]
SWAPPED_ROWS = STRAIGHT_ROWS[:-1] + [(600, 51, 0), (700, 32, 1), (800, 33, 1), (900, 34, 1),
                                     (1000, 35, 1), (1100, 36, 1), (1160, 20, 0)]


def test_duty_abort_on_known_results(script):
    assert script.check_duty_abort(STEPS, abort_result("straight", STRAIGHT_ROWS, 520)) == []
    assert script.check_duty_abort(STEPS, abort_result("swapped", SWAPPED_ROWS, 1120)) == []

    # the half-finished code kept, at the pins and in the trace
    kept = abort_result("straight", STRAIGHT_ROWS[:-1], 520, duty=36)
    misses = script.check_duty_abort(STEPS, kept)
    assert any("held before the step" in miss for miss in misses)
    assert any("after the STOP" in miss for miss in misses)

    # no flag, or a step that passed
    assert "STATUS2.DUTY_ABORTED" in script.check_duty_abort(
        STEPS, abort_result("straight", STRAIGHT_ROWS, 520, aborted=0))
    assert "duty step passed after a STOP" in script.check_duty_abort(
        STEPS, abort_result("straight", STRAIGHT_ROWS, 520, passed_duty=1))


def test_duty_abort_needs_the_named_search(script):
    # the swapped search's trace judged as the straight one, and the other way
    misses = script.check_duty_abort(STEPS, abort_result("straight", SWAPPED_ROWS, 1120))
    assert "the swapped search had begun before the STOP" in misses
    misses = script.check_duty_abort(STEPS, abort_result("swapped", STRAIGHT_ROWS, 520))
    assert any("swapped search was not" in miss for miss in misses)
    # a STOP before the search had moved, and none at all
    early = abort_result("straight", STRAIGHT_ROWS[:3] + [(260, 20, 0)], 250)
    assert any("straight search was not" in miss for miss in script.check_duty_abort(STEPS, early))
    assert "no STOP was given" in script.check_duty_abort(
        STEPS, abort_result("straight", STRAIGHT_ROWS, None))


# ------------------------------------------------------------------------------
# Two STARTs
# ------------------------------------------------------------------------------
MID_CODES = {"post": 32, "a0": 32, "a1": 32, "b0": 32, "b1": 32, "edge": 0}
TRAINED = {"post": 45, "a0": 25, "a1": 38, "b0": 28, "b1": 36, "edge": 2}


def two_starts(second_start=MID_CODES, held=TRAINED, runs=2, passed_steps=0b001011100):
    result = {"runs": [{"start_codes": MID_CODES, "held_codes": MID_CODES, "training_ui": 1050},
                       {"start_codes": second_start, "held_codes": held, "training_ui": 1450}][:runs],
              "status": {"PASSED.STEPS": passed_steps, "STATUS.EDGE": 0, "STATUS2.DUTY_ABORTED": 0},
              "codes": {"a0": 25, "a1": 38, "b0": 28, "b1": 36}}
    return result


def test_restart_on_known_results(script):
    assert script.check_restart(STEPS, two_starts()) == []
    # the second START trained from the held codes
    misses = script.check_restart(STEPS, two_starts(second_start=TRAINED))
    assert misses == ["START 2 trained from post 45, a0 25, a1 38, b0 28, b1 36, edge 2, "
                      "not mid code at edge code 0"]
    # only an edge code held, or only one tap
    assert any("edge 1" in miss for miss in
               script.check_restart(STEPS, two_starts(second_start=dict(MID_CODES, edge=1))))
    assert any("b1 40" in miss for miss in
               script.check_restart(STEPS, two_starts(second_start=dict(MID_CODES, b1=40))))


def test_restart_needs_a_trained_lane_and_two_runs(script):
    assert "the first training left mid codes at edge code 0, so the second START shows nothing" in \
        script.check_restart(STEPS, two_starts(held=MID_CODES))
    assert script.check_restart(STEPS, two_starts(runs=1)) == [
        "1 trainings found, one for each of two STARTs wanted"]
    assert "TRAIN" in script.check_restart(STEPS, two_starts(passed_steps=0b000011100))


# ------------------------------------------------------------------------------
# vref on a measured threshold law
# ------------------------------------------------------------------------------
def laws_file(path, threshold, corner="slow", **extra):
    laws = {"threshold": threshold, "trim_err": [[0, -33.0], [31, -1.0], [32, 0.0], [63, 32.0]]}
    path.write_text(json.dumps({"generated": "generated by a test", "corner": corner,
                                "laws": dict(laws, **extra)}))
    return path


CODES = dict(edge=2, tail_trim=32, cmp_trim=32, post=48, a0=32, a1=32, b0=32, b1=32, vref=16,
             duty=29, trim_even=32, trim_odd=32, trim_err=32, threshold=64)
STEPPED = [[0, -230.0], [31, -100.0], [32, -126.0], [63, -11.0], [64, 0.0], [65, 7.0],
           [95, 130.0], [96, 107.0], [127, 214.0]]


def test_law_params_take_the_error_sampler_laws_alone(script, tmp_path):
    typical = model.load_params(TT)
    path = script.law_params(typical, laws_file(tmp_path / "laws.json", STEPPED), tmp_path / "case")
    mixed = model.load_params(path)
    assert mixed["receiver"]["laws"]["threshold"] == STEPPED
    assert mixed["receiver"]["laws"]["trim_err"][1] == [31, -1.0]
    assert mixed["receiver"]["laws"]["trim_data"] == typical["receiver"]["laws"]["trim_data"]
    assert "slow" in mixed["generated"]
    slice_ = model.Slice(mixed)
    codes = dict(CODES, trim_err=32)
    offsets = {"even": 0.0, "odd": 0.0, "err": 0.0}
    assert slice_.threshold_v("err", dict(codes, threshold=32), offsets) == pytest.approx(-0.126)


@pytest.mark.parametrize("write", [
    lambda path: None,
    lambda path: path.write_text("{not json"),
    lambda path: path.write_text(json.dumps({"generated": "x", "corner": "slow",
                                             "laws": {"threshold": STEPPED}})),
    lambda path: laws_file(path, STEPPED[:-1]),
    lambda path: laws_file(path, [[code, "1 mV"] for code, _ in STEPPED]),
])
def test_law_params_refuse_a_missing_or_garbled_file(script, tmp_path, write):
    path = tmp_path / "laws.json"
    write(path)
    with pytest.raises(script.BenchError):
        script.law_params(model.load_params(TT), path, tmp_path / "case")


def vref_result(vref, steps=0xFF):
    return {"codes": dict(CODES, vref=vref), "status": {"PASSED.STEPS": steps},
            "registers": {"LEVELS": (60 << 8) | 70}, "options": {"duty_in_pct": 50.0}}


def test_vref_from_centre_follows_the_vref_law(script):
    params = model.load_params(TT)
    below = params["receiver"]["vref_below_vdd_mv"]
    low, high = (script.vref_from_centre_mv(params, vref_result(code)) for code in (15, 16))
    # a higher vref code puts vref nearer vdd by the law's own step
    assert high - low == pytest.approx(below[15] - below[16], abs=1e-6)
    assert high > low


def test_vref_law_check_judges_the_distance_and_the_step(script):
    params = model.load_params(TT)
    table = tomllib.loads((harness.RTL / "registers.toml").read_text())
    context = {"registers": {register["name"]: register["fields"] for register in table["rx"]}}
    distance = {code: abs(script.vref_from_centre_mv(params, vref_result(code))) for code in range(32)}
    best = min(distance, key=distance.get)
    assert distance[best] < script.VREF_BUDGET_MV
    assert script.check_vref_law(context, params, vref_result(best)) == []
    far = max(distance, key=distance.get)
    misses = script.check_vref_law(context, params, vref_result(far))
    assert len(misses) == 1 and "from the eye centre" in misses[0] and "70 and 60" in misses[0]
    vref_bit = next(int(field["bits"]) for field in context["registers"]["STEPS"]
                    if field["name"] == "VREF")
    failed = script.check_vref_law(context, params, vref_result(best, 0xFF & ~(1 << vref_bit)))
    assert failed == ["VREF"]
