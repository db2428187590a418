# ==============================================================================
# test_model.py  model measurements on cases with known answers
# ==============================================================================
import copy
import json
import math
from pathlib import Path

import numpy as np
import pytest

from biaxo import model

CASES = Path(__file__).parent / "cases"
TYPICAL = CASES / "model_tt.json"
UI = model.UI

CODES = dict(edge=2, tail_trim=32, cmp_trim=32, post=48, a0=32, a1=32, b0=32, b1=32, vref=16,
             duty=29, trim_even=32, trim_odd=32, trim_err=32, threshold=64, cal=0)


# ------------------------------------------------------------------------------
# Ideal steps in place of the channel
# ------------------------------------------------------------------------------
def ideal_step(height, ramp=0.0):
    """Step of the given height at t = 0, linear over `ramp` seconds."""
    time = np.arange(model.WINDOW) * model.STEP - model.ORIGIN
    if ramp == 0:
        return height * (time >= 0).astype(float)
    return height * np.clip(time / ramp, 0.0, 1.0)


class IdealSlice:
    """Slice whose sources are given step responses, unit scale."""

    def __init__(self, **heights):
        self.entries = {}
        offsets = {"main": 0.0, "post": UI, "a0": 0.0, "a1": UI, "b0": 0.0, "b1": UI,
                   "a_main": model.NEIGHBOUR_SKEW, "a_post": model.NEIGHBOUR_SKEW + UI,
                   "b_main": model.NEIGHBOUR_SKEW, "b_post": model.NEIGHBOUR_SKEW + UI}
        for name, offset in offsets.items():
            value = heights.get(name, 0.0)
            step = value if isinstance(value, np.ndarray) else ideal_step(value)
            self.entries[name] = (step, step, offset)

    def steps(self, edge):
        return self.entries

    def scale(self, trim):
        return 1.0

    def tap_weight(self, tap, code):
        return model.tap_weight(code)

    def vref_offset_v(self, vref, trim):
        return self.offset

    offset = 0.0


@pytest.fixture(scope="module")
def params():
    # Without its clock delays at 42 and 58 % input, the typical set keeps the
    # 50 % table at every input. The tests of those tables add their own.
    typical = model.load_params(TYPICAL)
    typical["receiver"].pop("delay_in_ps")
    return typical


# ------------------------------------------------------------------------------
# Parameter file
# ------------------------------------------------------------------------------
def test_typical_file_says_it_is_generated(params):
    assert "generated" in params["generated"]
    assert "blockruns" in params["generated"]


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        model.load_params(tmp_path / "absent.json")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.json"
    path.write_text(TYPICAL.read_text()[:5000])
    with pytest.raises(model.ParameterError):
        model.load_params(path)


@pytest.mark.parametrize("damage", [
    lambda p: p.pop("receiver"),
    lambda p: p["driver"].pop("main_ma"),
    lambda p: p["driver"].__setitem__("main_ma", "8 mA"),
    lambda p: p["driver"].__setitem__("main_ma", float("nan")),
    lambda p: p["driver"]["edges"].pop(),
    lambda p: p["driver"]["edges"][1]["taps"].pop("a1"),
    lambda p: p["driver"]["edges"][0].__setitem__("main_rise", [0.0, 0.5]),
    lambda p: p["tail"]["tail_ma"].pop(),
    lambda p: p["receiver"]["duty_pct"].pop("42"),
    lambda p: p["receiver"].__setitem__("delay_ps", [[32, 270.0], [0, 280.0]]),
    lambda p: p.__setitem__("format", 99),
    lambda p: p["receiver"].pop("laws"),
    lambda p: p["receiver"]["laws"].pop("threshold"),
    lambda p: p["receiver"]["laws"]["threshold"].pop(),
    lambda p: p["receiver"]["laws"]["trim_err"].pop(0),
    lambda p: p["receiver"]["laws"].__setitem__("trim_data", [[0, -30.0], [63, "30 mV"]]),
    lambda p: p["driver"]["tap_law_ua"].pop("b1"),
    lambda p: p["driver"]["tap_law_ua"].__setitem__("a0", [[63, 800.0], [0, -800.0]]),
])
def test_damaged_field_fails(tmp_path, damage):
    broken = json.loads(TYPICAL.read_text())
    damage(broken)
    path = tmp_path / "broken.json"
    path.write_text(json.dumps(broken))
    with pytest.raises(model.ParameterError):
        model.load_params(path)


# ------------------------------------------------------------------------------
# Pattern samples and cursors
# ------------------------------------------------------------------------------
def test_samples_follow_known_cursors():
    # A step that ramps over one UI makes a triangular pulse: at half a UI
    # after the bit starts its cursors are 0.5 (own bit) and 0.5 (previous).
    slice_ = IdealSlice(main=ideal_step(0.1, UI))
    codes = dict(CODES, post=32, a0=32, a1=32, b0=32, b1=32)
    streams = {"victim": np.array([0, 0, 1, 1, 0, 1, 0, 0, 1, 1, 1, 0] * 4, dtype=float),
               "a": np.zeros(48), "b": np.zeros(48)}
    samples = model.slicer_samples(slice_, codes, streams, UI / 2, first=30, only=("main",))
    bits = streams["victim"]
    expected = 0.1 * (0.5 * (bits[30:] - 0.5) + 0.5 * (bits[29:-1] - 0.5))
    assert samples == pytest.approx(expected, abs=1e-9)

    cursors = model.source_cursors(slice_, 0, "main", UI / 2)
    assert cursors[model.PRE] == pytest.approx(0.05, abs=1e-6)
    assert cursors[model.PRE + 1] == pytest.approx(0.05, abs=1e-6)
    assert np.sum(np.abs(np.delete(cursors, [model.PRE, model.PRE + 1]))) < 1e-9


def test_tap_sign_lowers_the_input_where_its_data_is_one():
    slice_ = IdealSlice(a0=ideal_step(-1e-4))
    streams = {"victim": np.zeros(40), "a": np.tile([1.0, 0.0], 20), "b": np.zeros(40)}
    high = model.slicer_samples(slice_, dict(CODES, a0=63), streams, UI / 2, first=30)
    ones = streams["a"][30:] == 1
    assert np.all(high[ones] < 0) and np.all(high[~ones] > 0)
    assert high[ones][0] == pytest.approx(-1e-4 * 63 / 2)


def test_vref_minus_centre_of_known_levels():
    slice_ = IdealSlice(main=ideal_step(0.1), a_main=ideal_step(0.01))
    streams = {"victim": np.tile([0.0, 1.0, 1.0, 0.0], 10), "a": np.ones(40), "b": np.zeros(40)}
    codes = dict(CODES, post=32, a0=32, a1=32, b0=32, b1=32)
    # levels at +-50 mV, both raised 5 mV by the neighbour's steady 1
    for offset, expected in ((3e-3, -2e-3), (-3e-3, -8e-3)):
        slice_.offset = offset
        assert model.vref_minus_centre_v(slice_, codes, streams, UI / 2, first=30) == pytest.approx(
            expected, abs=1e-9)
    with pytest.raises(ValueError):
        model.vref_minus_centre_v(slice_, codes, dict(streams, victim=np.ones(40)), UI / 2, first=30)


def test_real_slice_main_cursor(params):
    slice_ = model.slice_of(params)
    phase = slice_.sampling_phase_s(CODES)
    cursors = model.cursors(slice_, CODES, phase)
    # 8 mA into about 25 ohm is 200 mV of DC swing, about 4 dB lower at the main cursor
    assert 0.10 < cursors["victim"][model.PRE] < 0.17
    assert np.argmax(np.abs(cursors["victim"])) == model.PRE


# ------------------------------------------------------------------------------
# FEXT
# ------------------------------------------------------------------------------
def test_fext_suppression_of_a_known_case():
    # FEXT cursor F on bit k from A, tap cursor t per unit weight. Mid code
    # 32 is weight +1 and code P weight 2P - 63, so the power ratio is
    # ((F + t) / (F + (2P - 63) t))^2.
    fext, unit = 8e-3, -0.25e-3
    slice_ = IdealSlice(a_main=ideal_step(fext), a0=ideal_step(unit))
    codes = dict(CODES, a0=45)
    phases = [400e-12]
    expected = 20 * math.log10((fext + unit) / (fext + 27 * unit))
    assert model.suppression_db(slice_, codes, phases) == pytest.approx(expected, abs=0.05)
    # a tap of the wrong sign makes it worse, not better
    assert model.suppression_db(slice_, dict(codes, a0=18), phases) < 0


def test_end_margin_takes_the_nearer_end_of_every_code():
    assert model.end_margin(dict(a0=5, a1=40, b0=30, b1=33)) == 5
    assert model.end_margin(dict(a0=30, a1=40, b0=30, b1=60)) == 3
    assert model.end_margin(dict(a0=60, a1=40, b0=30, b1=5)) == 3


def test_correlations_of_training_sequences_are_low():
    victim, taps = model.correlations()
    assert victim < 0.1 and taps < 0.1


def test_correlations_see_a_neighbour_that_copies_the_victim():
    streams = model.training_streams(20000)
    streams["a"] = np.roll(streams["victim"], 3)
    victim, _ = model.correlations(streams)
    assert victim > 0.9
    streams = model.training_streams(20000)
    streams["b"] = streams["a"].copy()
    _, taps = model.correlations(streams)
    assert taps > 0.9


# ------------------------------------------------------------------------------
# Statistical eye
# ------------------------------------------------------------------------------
def test_bathtub_of_a_known_gaussian():
    height, sigma = 20e-3, 1e-3
    slice_ = IdealSlice(main=ideal_step(height))
    phases = np.array([0.2, 0.25, 0.3]) * UI
    volts, rate = model.statistical_eye(slice_, CODES, phases, sigma, 0.0)
    for threshold in (0.0, 1.5e-3, -2e-3):
        column = int(np.argmin(np.abs(volts - threshold)))
        expected = (0.5 * model.gaussian_tail(height / 2 - volts[column], sigma)
                    + 0.5 * model.gaussian_tail(height / 2 + volts[column], sigma))
        # the density is integrated by trapezoids on 0.1 mV bins
        assert rate[1, column] == pytest.approx(expected, rel=0.05)
    # opening at 1e-12: half of the errors on one side, Q(x) = 2e-12 at 6.937
    depth = 6.937 * sigma
    assert model.opening(volts, rate[1], 0.0) == pytest.approx(height - 2 * depth, abs=0.2e-3)


def test_jitter_closes_the_bathtub():
    # The crossing ramps 0.1 mV/ps, so 0.5 mV of noise is 5 ps of timing
    # noise. At 1e-12 each side lies 7.03 sigma from the crossing, and 10 ps
    # of jitter moves it by 7.03 (sqrt(10^2 + 5^2) - 5) ps.
    slice_ = IdealSlice(main=ideal_step(10e-3, 100e-12))
    phases = np.arange(0, 1.2 * UI, 2e-12)
    volts, quiet = model.statistical_eye(slice_, CODES, phases, 0.5e-3, 0.0)
    _, jittery = model.statistical_eye(slice_, CODES, phases, 0.5e-3, 10e-12)
    column = int(np.argmin(np.abs(volts)))
    closed = (model.opening(phases, quiet[:, column], 0.6 * UI)
              - model.opening(phases, jittery[:, column], 0.6 * UI))
    expected = 2 * 7.03 * (math.hypot(10, 5) - 5) * 1e-12
    assert closed == pytest.approx(expected, abs=6e-12)


def test_opening_needs_the_centre_open():
    axis = np.arange(10.0)
    rate = np.array([1, 1, 1e-15, 1e-15, 1e-15, 1, 1e-15, 1e-15, 1, 1])
    assert model.opening(axis, rate, 3) == 2
    assert model.opening(axis, rate, 6.2) == 1
    assert model.opening(axis, rate, 0) == 0


# ------------------------------------------------------------------------------
# Lane
# ------------------------------------------------------------------------------
def test_comparator_follows_the_replica_drop(params):
    lane = model.Lane(params, comparator_offset_mv=0.0)
    lane.comparator_noise = 0.0
    drops = [lane.slice.tail_ma(code) * params["tail"]["replica_ohm"] for code in range(64)]
    crossing = int(np.argmax(np.array(drops) > params["tail"]["reference_drop_mv"]))
    assert 0 < crossing < 63
    assert lane.comparator(crossing - 1, 32, 0) == 0
    assert lane.comparator(crossing + 1, 32, 0) == 1


def test_comparator_calibration_sign(params):
    lane = model.Lane(params, comparator_offset_mv=5.0)
    lane.comparator_noise = 0.0
    assert lane.comparator(32, 32, 1) == 1
    assert lane.comparator(32, 0, 1) == 0


def test_duty_detector_and_its_code_at_each_input(params):
    for duty_in, found in ((42.0, 48), (50.0, 28), (58.0, 8)):
        lane = model.Lane(params, duty_in_pct=duty_in)
        decisions = [lane.duty_detector(code) for code in range(64)]
        assert decisions == sorted(decisions)
        assert decisions.index(1) in (found, found + 1)


def linear_duty(params, slope=0.25):
    """Parameters whose pin duty is 40 % + slope x code at every input duty."""
    linear = copy.deepcopy(params)
    for key in ("42", "50", "58"):
        linear["receiver"]["duty_pct"][key] = [[0, 40.0], [63, 40.0 + 63 * slope]]
    return linear


@pytest.mark.parametrize("trips, straight, swapped", [
    ((50.0, 50.0), 41, 39),     # ideal: 1 above 50 % (code 40 sits on it), 1 below it swapped
    ((47.0, 53.0), 29, 51),     # reads 3 % high: 1 from 47 %, swapped 1 up to 53 %
    ((53.0, 47.0), 53, 27),     # reads 3 % low
])
def test_duty_detector_trips_in_both_swap_states(params, trips, straight, swapped):
    lane = model.Lane(linear_duty(params), duty_in_pct=42.0, duty_trip_pct=trips)
    assert [lane.duty_detector(code, 0) for code in range(64)] == [0] * straight + [1] * (64 - straight)
    assert [lane.duty_detector(code, 1) for code in range(64)] == [1] * (swapped + 1) + [0] * (63 - swapped)


@pytest.mark.parametrize("trips, straight, swapped", [
    ((50.0, 50.0), 41, 39),
    ((47.0, 53.0), 29, 51),
])
def test_falling_duty_detector_inverts_both_swap_states(params, trips, straight, swapped):
    lane = model.Lane(linear_duty(params), duty_in_pct=42.0, duty_trip_pct=trips, duty_sense=-1)
    assert [lane.duty_detector(code, 0) for code in range(64)] == [1] * straight + [0] * (64 - straight)
    assert [lane.duty_detector(code, 1) for code in range(64)] == [0] * (swapped + 1) + [1] * (63 - swapped)


@pytest.mark.parametrize("sense", [0, 2, -2, True, None, "-1", 0.5])
def test_duty_sense_must_be_plus_or_minus_one(params, sense):
    with pytest.raises(ValueError):
        model.Lane(params, duty_sense=sense)


def test_duty_detector_default_is_ideal_and_straight(params):
    lane = model.Lane(linear_duty(params), duty_in_pct=42.0)
    assert lane.duty_trips == (50.0, 50.0) and lane.duty_sense == 1
    assert lane.duty_detector(41) == 1 and lane.duty_detector(40) == 0


@pytest.mark.parametrize("trips", [
    (50.0,), (47.0, 50.0, 53.0), ("high", 53.0), (float("nan"), 50.0), (0.0, 50.0), (50.0, 100.0), None,
])
def test_garbled_duty_trips_fail(params, trips):
    with pytest.raises(ValueError):
        model.Lane(params, duty_trip_pct=trips)


@pytest.mark.parametrize("swap", [2, -1, None])
def test_duty_detector_needs_a_swap_of_0_or_1(params, swap):
    with pytest.raises(ValueError):
        model.Lane(params).duty_detector(32, swap)


def test_word_decides_the_victim_data(params):
    lane = model.Lane(params, seed=7)
    streams = model.data_streams(400)
    wrong = 0
    for word in range(50):
        part = slice(8 * word, 8 * word + 8)
        data, _ = lane.word(streams["victim"][part], streams["a"][part], streams["b"][part],
                            dict(CODES, post=48, a0=6, a1=52, b0=6, b1=52))
        if word > 4:
            wrong += int(np.sum(np.array(data) != streams["victim"][part]))
    assert wrong == 0


def test_word_is_repeatable_for_a_seed(params):
    runs = []
    for seed in (3, 3, 4):
        lane = model.Lane(params, seed=seed)
        bits = [0, 1] * 4
        runs.append([lane.word(bits, bits, bits, dict(CODES, cal=1, trim_even=34))
                     for _ in range(20)])
    assert runs[0] == runs[1]
    assert runs[0] != runs[2]


def test_calibration_decides_on_offset_and_trim(params):
    lane = model.Lane(params, sampler_offset_mv={"even": 6.0, "odd": -6.0, "err": 0.0})
    lane.noise = 0.0
    bits = [1] * 8
    data, _ = lane.word(bits, bits, bits, dict(CODES, cal=1))
    # a positive offset is a higher threshold, so zero input decides 0
    assert data[0::2] == [0] * 4 and data[1::2] == [1] * 4
    data, _ = lane.word(bits, bits, bits, dict(CODES, cal=1, trim_even=20, trim_odd=44))
    assert data[0::2] == [1] * 4 and data[1::2] == [0] * 4


def test_error_sampler_threshold_direction(params):
    lane = model.Lane(params)
    lane.noise = 0.0
    lane.jitter = 0.0
    bits = [1] * 8
    for _ in range(6):
        _, low = lane.word(bits, bits, bits, dict(CODES, threshold=70))
    _, high = lane.word(bits, bits, bits, dict(CODES, threshold=127))
    assert low == [1] * 4 and high == [0] * 4


# ------------------------------------------------------------------------------
# Code laws
# ------------------------------------------------------------------------------
# a 6-bit law that steps back by 47 units at its carry
STEP_BACK = [[0, -100.0], [31, -7.0], [32, -54.0], [63, 100.0]]


def test_law_is_linear_between_its_measured_codes():
    assert model.law(STEP_BACK, 0) == -100.0
    assert model.law(STEP_BACK, 31) == -7.0
    assert model.law(STEP_BACK, 32) == -54.0
    assert model.law(STEP_BACK, 10) == pytest.approx(-100.0 + 93.0 * 10 / 31)
    assert model.law(STEP_BACK, 47.5) == pytest.approx(23.0)
    # the carry keeps its own sign, not the mean step's
    assert model.law(STEP_BACK, 32) - model.law(STEP_BACK, 31) == pytest.approx(-47.0)


def test_law_of_falling_and_rising_values():
    falling = [[0, 30.0], [32, 2.0], [63, -40.0]]
    rising = [[0, -40.0], [32, 2.0], [63, 30.0]]
    assert model.law(falling, 16) == pytest.approx(16.0)
    assert model.law(rising, 16) == pytest.approx(-19.0)
    assert model.law(falling, 48) == pytest.approx(2.0 - 42.0 * 16 / 31)
    assert model.law(rising, 48) == pytest.approx(2.0 + 28.0 * 16 / 31)


@pytest.mark.parametrize("rows", [
    [], [[0, 1.0]], [[63, 100.0], [31, -7.0], [0, -100.0]], [[0, 1.0], [0, 2.0]],
    [[0, "one"], [63, 2.0]], [[0, float("nan")], [63, 2.0]], [[0, 1.0, 2.0], [63, 2.0, 3.0]],
    "0 1 63 2", None,
])
def test_garbled_law_fails(rows):
    with pytest.raises(model.ParameterError):
        model.law(rows, 10)


@pytest.mark.parametrize("code", [-1, 64, 1e9, True, float("nan")])
def test_law_refuses_a_code_outside_its_measured_codes(code):
    with pytest.raises(ValueError):
        model.law(STEP_BACK, code)


def with_laws(params, threshold=None, trim_err=None, tap=None):
    params = copy.deepcopy(params)
    laws = params["receiver"]["laws"]
    if threshold is not None:
        laws["threshold"] = threshold
    if trim_err is not None:
        laws["trim_err"] = trim_err
    if tap is not None:
        params["driver"]["tap_law_ua"]["a0"] = tap
    return model.validate(params)


def test_error_sampler_follows_its_threshold_and_trim_laws(params):
    threshold = [[0, -300.0], [63, -10.0], [64, -50.0], [127, 250.0]]
    own = model.Slice(with_laws(params, threshold=threshold, trim_err=STEP_BACK))
    offsets = {"even": 0.0, "odd": 0.0, "err": 0.0}
    centre = dict(CODES, trim_err=32, threshold=64)
    assert own.threshold_v("err", centre, offsets) == 0.0
    # 40 mV above code 64 one code below it, and 300 mV over 63 codes above it
    assert own.threshold_v("err", dict(centre, threshold=63), offsets) == pytest.approx(40e-3)
    assert own.threshold_v("err", dict(centre, threshold=127), offsets) == pytest.approx(300e-3)
    assert own.threshold_v("err", dict(centre, threshold=0), offsets) == pytest.approx(-250e-3)
    assert own.threshold_v("err", dict(centre, trim_err=31), offsets) == pytest.approx(47e-3)
    assert own.threshold_v("err", dict(centre, trim_err=63), offsets) == pytest.approx(154e-3)
    # the data samplers keep their own law and no threshold DAC
    plain = model.Slice(params)
    for sampler in ("even", "odd"):
        codes = dict(centre, threshold=127, **{f"trim_{sampler}": 40})
        assert own.threshold_v(sampler, codes, offsets) == plain.threshold_v(sampler, codes, offsets)
        assert own.threshold_v(sampler, codes, offsets) == pytest.approx(
            (model.law(params["receiver"]["laws"]["trim_data"], 40)
             - model.law(params["receiver"]["laws"]["trim_data"], 32)) * 1e-3)


def test_tap_weight_follows_its_law(params):
    unit = params["driver"]["tap_unit_ua"]["a0"]
    slice_ = model.Slice(with_laws(params, tap=[[0, -63 * unit], [31, 5 * unit], [32, -3 * unit],
                                                [63, 63 * unit]]))
    assert slice_.tap_weight("a0", 31) == pytest.approx(5.0)
    assert slice_.tap_weight("a0", 32) == pytest.approx(-3.0)
    assert slice_.tap_weight("a0", 63) == pytest.approx(63.0)
    assert slice_.tap_weight("a0", 16) == pytest.approx(-63 + 68 * 16 / 31)
    weights = model.source_weights(dict(CODES, a0=31, b0=31), slice_)
    scale = slice_.scale(CODES["tail_trim"])
    assert weights["a0"] == ("a", pytest.approx(5.0 * scale))
    assert weights["b0"][1] == pytest.approx(scale * slice_.tap_weight("b0", 31))


def test_law_must_span_its_codes(params):
    with pytest.raises(model.ParameterError, match="threshold"):
        with_laws(params, threshold=[[0, -300.0], [64, 0.0], [126, 250.0]])
    with pytest.raises(model.ParameterError, match="trim_err"):
        with_laws(params, trim_err=[[1, -30.0], [63, 30.0]])


def test_bad_codes_fail(params):
    lane = model.Lane(params)
    bits = [0] * 8
    with pytest.raises(ValueError):
        lane.word(bits, bits, bits, dict(CODES, a0=64))
    with pytest.raises(KeyError):
        lane.word(bits, bits, bits, {key: value for key, value in CODES.items() if key != "vref"})
    with pytest.raises(ValueError):
        lane.word(bits[:7], bits, bits, CODES)


# ------------------------------------------------------------------------------
# Training and report
# ------------------------------------------------------------------------------
def sign_sign_training(params, codes, words, step=32, seed=1, coupling=1.0):
    """A small sign-sign LMS on the error sampler, standing in for the logic."""
    lane = model.Lane(params, seed=seed, coupling=coupling)
    streams = model.training_streams(8 * words)
    codes = dict(codes)
    totals = {name: 0 for name in model.TAPS}
    level = 0
    stops = []
    previous = {"victim": 0, "a": 0, "b": 0}
    for word in range(words):
        part = slice(8 * word, 8 * word + 8)
        bits = {name: streams[name][part].astype(int) for name in ("victim", "a", "b")}
        data, errors = lane.word(bits["victim"], bits["a"], bits["b"], codes)
        for number, error in enumerate(errors):
            k = 2 * number
            if data[k] != 1:
                continue
            sign = 1 if error else -1
            level += sign
            if abs(level) >= 16:
                codes["threshold"] = int(np.clip(codes["threshold"] + np.sign(level), 0, 127))
                level = 0
            earlier = {name: bits[name][k - 1] if k else previous[name] for name in bits}
            inputs = {"post": earlier["victim"], "a0": bits["a"][k], "a1": earlier["a"],
                      "b0": bits["b"][k], "b1": earlier["b"]}
            for name, x in inputs.items():
                totals[name] += sign * (1 if x else -1)
                if abs(totals[name]) >= step:
                    codes[name] = int(np.clip(codes[name] + np.sign(totals[name]), 0, 63))
                    totals[name] = 0
        previous = {name: bits[name][7] for name in bits}
        if word >= words - 16 * 20 and word % 20 == 0:
            stops.append({name: codes[name] for name in model.CANCELLERS})
    return {"codes": codes, "stops": stops, "training_ui": 8 * words, "trace": {}}


@pytest.fixture(scope="module")
def trained(params):
    slice_ = model.slice_of(params)
    start = dict(CODES, threshold=88)
    best = model.optimum_codes(slice_, start, slice_.sampling_phase_s(start))
    # start a few codes off the optimum, each tap on its own side
    start.update(post=best["post"] - 3, a0=best["a0"] + 3, a1=best["a1"] - 3,
                 b0=best["b0"] + 3, b1=best["b1"] - 3)
    return sign_sign_training(params, start, 3000), best


def test_training_reaches_the_least_squares_codes(trained):
    # The post tap settles where the signs of its errors balance. The main
    # pair's falling edge is about 15 ps later than its rising edge, which
    # the linear first post-cursor leaves out, so that code may differ more.
    result, best = trained
    for name in model.CANCELLERS:
        assert abs(result["codes"][name] - best[name]) <= 2, name
    assert abs(result["codes"]["post"] - best["post"]) <= 8


def test_report_figures(params, trained, tmp_path):
    result, _ = trained
    figures = model.report(params, result, tmp_path, "tt")
    assert figures["fext_suppression_db"] > 10
    assert figures["fext_suppression_worst_stop_db"] <= figures["fext_suppression_db"] + 3
    assert figures["canceller_margin_codes"] == model.end_margin(result["codes"])
    assert figures["corr_victim_max"] < 0.1 and figures["corr_taps_max"] < 0.1
    assert figures["noise_mv_rms"] == pytest.approx(params["receiver"]["noise_mv_rms"])
    assert 0 < figures["stat_eye_height_mv"] < figures["budget_main_cursor_mv"]
    assert (tmp_path / "eye_model.png").is_file()
    lines = ("main_cursor_mv", "isi_mv", "fext_mv", "wiring_allowance_mv", "drift_10ps_mv")
    assert figures["budget_eye_height_mv"] == pytest.approx(
        sum(figures[f"budget_{line}"] for line in lines))


def test_report_refuses_a_result_without_stops(params, trained, tmp_path):
    result, _ = trained
    broken = dict(result)
    broken.pop("stops")
    with pytest.raises(KeyError):
        model.report(params, broken, tmp_path, "tt")
    with pytest.raises(ValueError):
        model.report(params, dict(result, stops=result["stops"][:3]), tmp_path, "tt")


def test_worst_stop_is_the_lowest_in_either_order(params, trained, tmp_path):
    result, best = trained
    off = dict(best, a0=0, a1=63, b0=0, b1=63)
    stops = [dict(best)] * 15 + [off]
    first = model.report(params, dict(result, stops=stops), tmp_path, "fast")
    second = model.report(params, dict(result, stops=stops[::-1]), tmp_path, "fast")
    assert first["fext_suppression_worst_stop_db"] == second["fext_suppression_worst_stop_db"]
    slice_ = model.slice_of(params)
    codes = {name: int(result["codes"][name]) for name in model.CODE_NAMES}
    even = slice_.sampling_phase_s(codes)
    phases = (even, even + slice_.odd_shift_s(codes, 50.0))
    assert first["fext_suppression_worst_stop_db"] == pytest.approx(
        model.suppression_db(slice_, dict(codes, **{n: off[n] for n in model.CANCELLERS}), phases))


# ------------------------------------------------------------------------------
# Bring-ups at another input duty
# ------------------------------------------------------------------------------
def corrected_code(slice_, duty_in):
    return int(np.argmin([abs(slice_.duty_pct(code, duty_in) - 50) for code in range(64)]))


def reference_at(slice_, codes, duty):
    """report()'s figure of a 50 % bring-up that the shift is taken from."""
    after = (slice_.sampling_phase_s(dict(codes, duty=duty))
             - slice_.crossing_s(codes["edge"], codes["post"])) * 1e12
    return {"sample_after_crossing_ps": after}


def test_input_duty_figures_at_50_are_the_report_figures(params, trained, tmp_path):
    result, _ = trained
    report = model.report(params, result, tmp_path, "slow")
    figures = model.input_duty_figures(params, result, 50, report)
    assert figures["eye_50_mv"] == pytest.approx(report["eye_height_mv"], abs=1e-9)
    assert figures["stat_eye_height_50_mv"] == pytest.approx(report["stat_eye_height_mv"])
    assert figures["stat_eye_width_50_ui"] == pytest.approx(report["stat_eye_width_ui"])
    assert figures["fext_suppression_50_db"] == pytest.approx(report["fext_suppression_db"])
    assert figures["canceller_margin_50_codes"] == report["canceller_margin_codes"]
    assert figures["sample_shift_50_ps"] == pytest.approx(0.0, abs=1e-9)


def test_input_duty_shifts_the_sampling_edge_by_the_clock_delay(params, trained):
    # At tt the codes that correct 42, 50 and 58 % input are 50, 29 and 9,
    # and the clock path's delay falls as the code rises.
    result, _ = trained
    slice_ = model.slice_of(params)
    codes = {name: int(result["codes"][name]) for name in model.CODE_NAMES}
    middle = corrected_code(slice_, 50)
    reference = reference_at(slice_, codes, middle)
    for duty in (42, 58):
        code = corrected_code(slice_, duty)
        figures = model.input_duty_figures(params, dict(result, codes=dict(codes, duty=code)),
                                           duty, reference)
        expected = (slice_.clock_delay_s(code) - slice_.clock_delay_s(middle)) * 1e12
        assert figures[f"sample_shift_{duty}_ps"] == pytest.approx(expected, abs=1e-6)
        assert figures[f"code_duty_{duty}"] == code
        assert figures[f"pin_duty_{duty}_pct"] == pytest.approx(50, abs=0.5)
    assert model.input_duty_figures(params, dict(result, codes=dict(codes, duty=8)), 58,
                                    reference)["sample_shift_58_ps"] > 20
    assert model.input_duty_figures(params, dict(result, codes=dict(codes, duty=51)), 42,
                                    reference)["sample_shift_42_ps"] < -20

    # with its own input's delay table the clock path is 4 ps quicker at 58 %
    quicker = model.input_duty_figures(with_input_delays(params, {"42": 0.0, "58": 4.0}),
                                       dict(result, codes=dict(codes, duty=8)), 58, reference)
    expected = (slice_.clock_delay_s(8) - slice_.clock_delay_s(middle)) * 1e12 - 4.0
    assert quicker["sample_shift_58_ps"] == pytest.approx(expected, abs=1e-6)


def test_uncorrected_input_duty_moves_the_odd_sampler(params, trained):
    # The code that corrects 50 % input leaves the pins near 58 % with a
    # 58 % input, so the odd sampler takes its bits 80 ps late after their
    # own crossings.
    result, _ = trained
    slice_ = model.slice_of(params)
    codes = {name: int(result["codes"][name]) for name in model.CODE_NAMES}
    middle = dict(codes, duty=corrected_code(slice_, 50))
    reference = reference_at(slice_, codes, middle["duty"])
    figures = model.input_duty_figures(params, dict(result, codes=middle), 58, reference)
    assert figures["pin_duty_58_pct"] == pytest.approx(58, abs=1.5)
    even = slice_.sampling_phase_s(middle)
    odd = even + model.PERIOD * figures["pin_duty_58_pct"] / 100 - UI
    assert odd - even == pytest.approx(80e-12, abs=15e-12)
    assert figures["fext_suppression_58_db"] == pytest.approx(
        model.suppression_db(slice_, middle, (even, odd)))
    corrected = model.input_duty_figures(
        params, dict(result, codes=dict(codes, duty=corrected_code(slice_, 58))), 58, reference)
    assert figures["fext_suppression_58_db"] < corrected["fext_suppression_58_db"]


def test_report_places_the_odd_sampler_at_the_input_duty(params, trained, tmp_path):
    result, _ = trained
    straight = model.report(params, result, tmp_path, "fast")
    skewed = model.report(params, result, tmp_path, "fast", duty_in_pct=58.0)
    assert skewed["fext_suppression_db"] < straight["fext_suppression_db"]
    assert skewed["eye_height_mv"] == pytest.approx(straight["eye_height_mv"])


@pytest.mark.parametrize("duty, reference", [
    (30.0, {"sample_after_crossing_ps": 300.0}),
    (70.0, {"sample_after_crossing_ps": 300.0}),
    (float("nan"), {"sample_after_crossing_ps": 300.0}),
    (58.0, {"sample_after_crossing_ps": float("nan")}),
    (58.0, {"sample_after_crossing_ps": "late"}),
])
def test_input_duty_figures_refuse_bad_inputs(params, trained, duty, reference):
    result, _ = trained
    with pytest.raises(ValueError):
        model.input_duty_figures(params, result, duty, reference)


def test_input_duty_figures_need_codes(params, trained):
    result, _ = trained
    reference = {"sample_after_crossing_ps": 300.0}
    with pytest.raises(KeyError):
        model.input_duty_figures(params, {"stops": result["stops"]}, 58, reference)
    with pytest.raises(KeyError):
        model.input_duty_figures(params, result, 58, {"eye_height_mv": 140.0})
    codes = dict(result["codes"])
    codes.pop("duty")
    with pytest.raises(KeyError):
        model.input_duty_figures(params, dict(result, codes=codes), 58, reference)
    with pytest.raises(ValueError):
        model.input_duty_figures(params, dict(result, codes=dict(result["codes"], duty=64)), 58,
                                 reference)


# ------------------------------------------------------------------------------
# Block-run measurements
# ------------------------------------------------------------------------------
from biaxo import blockruns, spice  # noqa: E402


def test_step_shape_and_height():
    t = np.arange(0, 4e-9, 1e-12)
    crossing = 2e-9
    current = 5e-3 - 8e-3 * np.clip((t - crossing + 20e-12) / 40e-12, 0, 1)
    shape, height = blockruns.step_shape(t, current, crossing)
    assert height == pytest.approx(-8e-3, rel=1e-6)
    times = np.arange(blockruns.SHAPE_START_PS, blockruns.SHAPE_STOP_PS + 1, blockruns.SHAPE_STEP_PS)
    assert np.interp(0.0, times, shape) == pytest.approx(0.5, abs=1e-6)
    assert np.interp(-10.0, times, shape) == pytest.approx(0.25, abs=1e-6)
    assert shape[0] == pytest.approx(0) and shape[-1] == pytest.approx(1)


def test_switch_point_midway_and_through_a_dither():
    values = np.arange(12.0)
    assert blockruns.switch_point(np.array([1, 0, 0, 0, 0, 1, 1, 1, 1, 1, 1, 1]), values, "x") == 4.5
    assert blockruns.switch_point(np.array([0, 0, 0, 0, 1, 0, 1, 1, 1, 1, 1, 1]), values, "x") == 4.5
    for bits in ([0] * 12, [0] + [1] * 11, [0] * 6 + [1, 0, 1, 0, 1, 0]):
        with pytest.raises(spice.SpiceError):
            blockruns.switch_point(np.array(bits), values, "x")


# ramp: index of the last cycle below its threshold
KNOWN_SWITCH = {"mid": 9, "trim0": 14, "trim31": 10, "trim63": 6, "err_mid": 16, "err_trim0": 5,
                "err_trim31": 12, "err_trim63": 19, "thr0": 11, "thr31": 13, "thr32": 7,
                "thr63": 17, "thr65": 8, "thr95": 15, "thr96": 9, "thr127": 12}
# aperture: index of the first step swept past unseen
KNOWN_UNSEEN = {"quarter": 4, "three_quarters": 7}


def slicer_wave(path, switch=KNOWN_SWITCH, unseen=KNOWN_UNSEEN, vdd=1.2, ramps=None,
                output=None):
    """A ramp deck's output whose samplers switch at known cycles.

    With no output, the first pass's two group files.
    """
    ramps = blockruns.RAMPS if ramps is None else ramps
    if output is None:
        for group in blockruns.SAMPLER_GROUPS:
            slicer_wave(path, switch, unseen, vdd, blockruns.group_ramps(group, ramps),
                        f"slicer_{group}.txt")
        return
    apertures = blockruns.APERTURES if output == "slicer_trim.txt" else {}
    cycles = blockruns.SLICER_CYCLES
    edges = np.array([blockruns.slicer_edge(cycle) for cycle in range(cycles)])
    t = np.arange(0, blockruns.slicer_edge(cycles), 1e-12)
    # 40 ps edges through vdd/2 at the nominal instants
    corners = [(0.0, 0.0)]
    for edge in edges:
        corners += [(edge - 20e-12, 0.0), (edge + 20e-12, vdd), (edge + 460e-12, vdd),
                    (edge + 500e-12, 0.0)]
    clock = np.interp(t, *zip(*corners))
    columns = [t, clock]
    names = list(ramps) + list(apertures)
    for name in names:
        if name in switch:
            bits = (np.arange(cycles) > switch[name]).astype(int)
        else:
            bits = (np.arange(cycles) < unseen[name]).astype(int)
        q = np.zeros(len(t))
        for edge, bit in zip(edges, bits):
            q = np.where((t > edge + 100e-12) & (t < edge + 950e-12), vdd * bit, q)
        columns.append(q)
    header = f"time v({names[0]}_ck) " + " ".join(f"v(q{name})" for name in names)
    np.savetxt(path / output, np.column_stack(columns), header=header, comments="")


def ramp_switch(name, switch=KNOWN_SWITCH, ramps=None):
    """Input midway between the last cycle below the threshold and the first above."""
    trim, threshold, low, high = (blockruns.RAMPS if ramps is None else ramps)[name]
    cycle = switch[name] + 0.5
    return low + (high - low) * cycle * model.PERIOD / (
        blockruns.slicer_edge(blockruns.SLICER_CYCLES) - blockruns.SLICER_START)


def test_slicer_figures_take_each_figure_from_its_own_sampler(tmp_path):
    slicer_wave(tmp_path)
    figures = blockruns.slicer_figures(tmp_path, 1.2)
    assert figures["slicer_offset_mv"] == pytest.approx(ramp_switch("mid") * 1e3)
    assert figures["trim_step_mv"] == pytest.approx(
        (ramp_switch("trim63") - ramp_switch("trim0")) / 63 * 1e3)
    assert figures["err_trim_step_mv"] == pytest.approx(
        (ramp_switch("err_trim63") - ramp_switch("err_trim0")) / 63 * 1e3)
    assert figures["threshold_step_mv"] == pytest.approx(
        (ramp_switch("thr127") - ramp_switch("thr0")) / 127 * 1e3)
    # steps at -30 + 5k ps: the quarter point lies between -15 and -10 ps,
    # the three-quarter point between 0 and 5 ps
    assert figures["aperture_delay_ps"] == pytest.approx(-5.0)
    assert figures["aperture_width_ps"] == pytest.approx(15.0)

    # the data and the error ramps swapped give other figures
    swapped = dict(KNOWN_SWITCH, trim0=KNOWN_SWITCH["err_trim0"], err_trim0=KNOWN_SWITCH["trim0"],
                   mid=KNOWN_SWITCH["err_mid"], err_mid=KNOWN_SWITCH["mid"])
    slicer_wave(tmp_path, swapped)
    other = blockruns.slicer_figures(tmp_path, 1.2)
    for name in ("slicer_offset_mv", "trim_step_mv", "err_trim_step_mv"):
        assert other[name] != pytest.approx(figures[name], abs=0.05)


def test_slicer_laws_take_every_code_from_its_own_sampler(tmp_path):
    slicer_wave(tmp_path)
    laws = blockruns.slicer_figures(tmp_path, 1.2)["laws"]
    assert [code for code, _ in laws["threshold"]] == list(blockruns.THRESHOLD_LAW_CODES)
    assert [code for code, _ in laws["trim_data"]] == [0, 31, 32, 63]
    names = {0: "thr0", 31: "thr31", 32: "thr32", 63: "thr63", 64: "err_mid", 65: "thr65",
             95: "thr95", 96: "thr96", 127: "thr127"}
    for code, value in laws["threshold"]:
        assert value == pytest.approx(ramp_switch(names[code]) * 1e3)
    assert dict(map(tuple, laws["trim_data"]))[31] == pytest.approx(ramp_switch("trim31") * 1e3)
    assert dict(map(tuple, laws["trim_err"]))[31] == pytest.approx(ramp_switch("err_trim31") * 1e3)
    assert dict(map(tuple, laws["trim_err"]))[32] == pytest.approx(ramp_switch("err_mid") * 1e3)
    # 63 and 65 swapped move the law's points, not its ends
    swapped = dict(KNOWN_SWITCH, thr63=KNOWN_SWITCH["thr65"], thr65=KNOWN_SWITCH["thr63"])
    slicer_wave(tmp_path, swapped)
    other = dict(map(tuple, blockruns.slicer_figures(tmp_path, 1.2)["laws"]["threshold"]))
    assert other[63] == pytest.approx(ramp_switch("thr63", swapped) * 1e3)
    assert other[63] != pytest.approx(dict(map(tuple, laws["threshold"]))[63], abs=1.0)


def test_second_pass_ramps_about_the_first_and_gives_the_laws(tmp_path):
    coarse = {name: 1e-3 * number for number, name in enumerate(blockruns.RAMPS)}
    ramps = blockruns.fine_ramps(coarse)
    for name, (trim, threshold, low, high) in ramps.items():
        first = blockruns.RAMPS[name]
        assert (trim, threshold) == first[:2]
        assert (low + high) / 2 == pytest.approx(coarse[name])
        # wider than the first pass's step, far narrower than its window
        assert (first[3] - first[2]) / blockruns.SLICER_CYCLES < (high - low) / 2
        assert high - low < (first[3] - first[2]) / (4 if name.startswith("thr") else 1)
    slicer_wave(tmp_path, ramps=ramps, output="law.txt")
    fine, instants = blockruns.ramp_switches(tmp_path, "law.txt", ramps, {}, 1.2)
    assert instants == {}
    slicer_wave(tmp_path)
    laws = blockruns.slicer_figures(tmp_path, 1.2, fine)["laws"]
    assert dict(map(tuple, laws["threshold"]))[96] == pytest.approx(ramp_switch("thr96", ramps=ramps) * 1e3)
    with pytest.raises(spice.SpiceError, match="thr95"):
        blockruns.fine_ramps({name: 0.0 for name in blockruns.RAMPS if name != "thr95"})
    with pytest.raises(spice.SpiceError, match="thr31"):
        blockruns.slicer_figures(tmp_path, 1.2, {name: 0.0 for name in fine if name != "thr31"})


def test_slicer_figures_fail_on_a_sampler_that_never_switches(tmp_path):
    slicer_wave(tmp_path, dict(KNOWN_SWITCH, err_trim63=blockruns.SLICER_CYCLES))
    with pytest.raises(spice.SpiceError, match="err_trim63"):
        blockruns.slicer_figures(tmp_path, 1.2)
    slicer_wave(tmp_path, dict(KNOWN_SWITCH, thr63=0))
    with pytest.raises(spice.SpiceError, match="thr63"):
        blockruns.slicer_figures(tmp_path, 1.2)
    (tmp_path / "slicer_trim.txt").write_text("time v(mid_ck)\n0 0\n")
    with pytest.raises((spice.SpiceError, ValueError)):
        blockruns.slicer_figures(tmp_path, 1.2)


def test_sampler_groups_hold_every_law_point_once():
    groups = [blockruns.group_ramps(group) for group in blockruns.SAMPLER_GROUPS]
    assert sorted(name for group in groups for name in group) == sorted(blockruns.RAMPS)
    assert "err_mid" in groups[0] and "thr127" in groups[1] and "thr0" not in groups[0]
    body, control, vectors = blockruns.slicer_deck(1.2, "thr")
    assert not any(line.startswith(("xquarter ", "xmid ")) for line in body)
    assert "slicer_thr.txt" in control[-1]
    body, control, vectors = blockruns.law_deck(1.2, {name: 0.0 for name in blockruns.RAMPS}, "trim")
    assert any(line.startswith("xerr_mid ") for line in body)
    assert not any(line.startswith(("xquarter ", "xthr96 ")) for line in body)
    with pytest.raises(ValueError):
        blockruns.group_ramps("nogroup")


def test_data_samplers_are_the_data_variant():
    body, _, _ = blockruns.slicer_deck(1.2)
    cells = {line.split()[0]: line.split()[-1] for line in body if line.startswith("x")}
    for name, (trim, threshold, low, high) in blockruns.RAMPS.items():
        assert cells[f"x{name}"] == ("rx_slicer_data" if threshold is None else "rx_slicer")
    assert cells["xthr127"] == "rx_slicer" and cells["xerr_mid"] == "rx_slicer"
    assert cells["xmid"] == cells["xtrim0"] == cells["xquarter"] == "rx_slicer_data"
    data = next(line for line in body if line.startswith("xmid ")).split()
    error = next(line for line in body if line.startswith("xthr127 ")).split()
    # inp inn ck, 6 trim pins, q qb vdd vss, and 7 threshold pins on the error sampler
    assert len(data) == 1 + 3 + 6 + 4 + 1 and len(error) == 1 + 3 + 6 + 7 + 4 + 1


def test_law_samplers_take_their_codes_from_logic_buffers():
    body, _, _ = blockruns.slicer_deck(1.2)
    aperture = next(line for line in body if line.startswith("xquarter ")).split()
    assert aperture[4:10] == ["0"] * 5 + ["vdd_b"]
    for body in (blockruns.slicer_deck(1.2)[0],
                 blockruns.law_deck(1.2, {name: 0.0 for name in blockruns.RAMPS})[0]):
        check_law_pins(body)


def check_law_pins(body):
    error = next(line for line in body if line.startswith("xthr96 ")).split()
    pins = error[4:17]
    # 96 = 64 + 32, trim 32: one trim pin and two threshold pins high
    for pin in pins:
        buffer = next(line for line in body if line.startswith(f"x{pin}_buf ")).split()
        assert buffer[1:] == [pin, f"{pin}_in", "vdd_l", "0", "sg13g2_buf_1"]
        assert f"c{pin}_load {pin} 0 10f" in body
    levels = [float(next(line for line in body if line.startswith(f"v{pin}_in ")).split()[-1])
              for pin in pins]
    assert levels == [0, 0, 0, 0, 0, 1.2] + [0, 0, 0, 0, 0, 1.2, 1.2]


def test_clock_deck_loads_the_clocks_with_samplers():
    body, _ = blockruns.clock_deck(1.2)
    samplers = [line.split() for line in body if line.startswith("x") and "rx_slicer" in line]
    clocks = sorted((words[3], words[-1]) for words in samplers)
    assert clocks == [("cks", "rx_slicer"), ("cks", "rx_slicer_data"), ("cksb", "rx_slicer_data")]
    capacitors = {line.split()[1]: line.split()[3] for line in body if line.startswith("ccks")}
    assert capacitors == {"cks": "18f", "cksb": "18f"}
    # duty code pins driven as the logic drives them
    for bit in range(6):
        assert f"xdu{bit}_buf du{bit} du{bit}_in vdd_l 0 sg13g2_buf_1" in body
        assert f"cdu{bit}_load du{bit} 0 10f" in body


def test_echoed_lines_and_their_faults():
    log = "noise\ntail 3 0.25\nsomething else\ntail 4 0.5\n"
    assert spice.echoed(log, "tail") == [[3.0, 0.25], [4.0, 0.5]]
    with pytest.raises(spice.SpiceError):
        spice.echoed(log, "vref")
    with pytest.raises(spice.SpiceError):
        spice.echoed("tail 3 nan-ish\n", "tail")


def fake_run(lines):
    return spice.Run("\n".join(lines), 1.0, 1, 0)


def test_tail_figures_of_a_known_replica():
    # 25 ohm replica, 0.1 mA a trim code from 6 mA, taps of 13 uA units
    lines = [f"tail {code} {25 * (6e-3 + code * 0.1e-3):.9f}" for code in blockruns.TRIM_CODES]
    lines += ["replica 0 0.2", f"replica 1 {0.2 - 25e-3:.9f}", "tap 0 -2e-3"]
    lines += [f"tap {number} {-2e-3 - 63 * 13e-6:.9f}" for number in range(1, 6)]
    lines += tap_law_lines(13e-6)
    figures = blockruns.tail_figures(fake_run(lines))
    assert figures["replica_ohm"] == pytest.approx(25.0)
    assert figures["tap_unit_ua"]["a1"] == pytest.approx(13.0)
    assert figures["drop_mv"][20] == pytest.approx(25 * 8e-3 * 1e3)
    with pytest.raises(spice.SpiceError):
        blockruns.tail_figures(fake_run(lines[1:]))
    # a tap wired with its sign reversed keeps its sign, a dead tap fails
    laws = tap_law_lines(13e-6)
    plain = lines[:-len(laws)]
    flipped = plain[:-5] + [f"tap {number} {-2e-3 + 63 * 13e-6:.9f}" for number in range(1, 6)]
    assert blockruns.tail_figures(fake_run(flipped + laws))["tap_unit_ua"]["a0"] == pytest.approx(-13.0)
    dead = plain[:-5] + [f"tap {number} -2e-3" for number in range(1, 6)] + laws
    with pytest.raises(spice.SpiceError):
        blockruns.tail_figures(fake_run(dead))


def tap_law_lines(unit, step_back=0.0, swapped=False):
    """taplaw lines of taps whose sink current is (2P - 63) units, less step_back at 32 on."""
    lines = []
    for number in range(1, 6):
        for code in blockruns.TAP_LAW_CODES:
            weight = (2 * code - 63) * unit - (step_back if code >= 32 else 0.0)
            low, high = (1, 0) if swapped else (0, 1)
            lines += [f"taplaw {number} {code} {low} -2e-3",
                      f"taplaw {number} {code} {high} {-2e-3 - weight:.9f}"]
    return lines


def test_tap_laws_of_known_taps():
    laws = blockruns.tap_laws(fake_run(tap_law_lines(13e-6, step_back=40e-6)))
    assert list(laws) == list(model.TAPS)
    law = dict(map(tuple, laws["b0"]))
    assert law[0] == pytest.approx(-63 * 13.0)
    assert law[31] == pytest.approx(-13.0)
    assert law[32] == pytest.approx(13.0 - 40.0)
    assert law[63] == pytest.approx(63 * 13.0 - 40.0)
    # data low and high swapped give the law's sign reversed
    swapped = tap_law_lines(13e-6, swapped=True)
    assert dict(map(tuple, blockruns.tap_laws(fake_run(swapped))["a1"]))[63] == pytest.approx(-63 * 13.0)
    lines = tap_law_lines(13e-6)
    with pytest.raises(spice.SpiceError, match="b1"):
        blockruns.tap_laws(fake_run(lines[:-1]))
    with pytest.raises(spice.SpiceError):
        blockruns.tap_laws(fake_run(lines + lines[:1]))
    with pytest.raises(spice.SpiceError):
        blockruns.tap_laws(fake_run(lines[:3] + ["taplaw 1 31 0 -2e-3x"] + lines[4:]))


def test_front_figures_need_a_rising_vref():
    lines = [f"vref {code} {0.143 - code * 0.002:.6f} 50.0" for code in range(32)]
    figures = blockruns.front_figures(fake_run(lines))
    assert figures["vref_below_vdd_mv"][16] == pytest.approx(111.0)
    lines[20], lines[21] = lines[21].replace("vref 21", "vref 20"), lines[20].replace("vref 20", "vref 21")
    with pytest.raises(spice.SpiceError):
        blockruns.front_figures(fake_run(lines))


def test_noise_of_a_flat_density(tmp_path):
    frequency = np.logspace(6, 11, 101)
    for number in range(len(blockruns.NOISE_CLOCK_V)):
        density = np.full(len(frequency), 10e-9 * (number + 1))
        np.savetxt(tmp_path / f"noise{number}.txt", np.column_stack([frequency, density]),
                   header="frequency density", comments="")
    lines = ["balance 0 0 1.15", "balance 1 0.5 0.6", "balance 2 0 0.62", "balance 3 0 0.3"]
    figures = blockruns.noise_figures(tmp_path, fake_run(lines), 50.0, 1.2)
    # level 2 is balanced with p nearest half of vdd: 30 nV/rtHz over 10 GHz
    assert figures["noise_mv_rms"] == pytest.approx(30e-9 * math.sqrt(1e10) * 1e3)
    with pytest.raises(spice.SpiceError):
        blockruns.noise_figures(tmp_path, fake_run(["balance 0 0.4 0.6"]), 50.0, 1.2)


def test_clock_figures_of_known_edges(tmp_path):
    vdd, period = 1.2, model.PERIOD
    t = np.arange(0, blockruns.CLOCK_START + 3 * len(blockruns.CLOCK_SEGMENTS) * period, 1e-12)
    cks, cksb = np.zeros(len(t)), np.zeros(len(t))
    for number, (percent, code) in enumerate(blockruns.CLOCK_SEGMENTS):
        duty = 0.4 + code / 630 + (50 - percent) / 400
        delay = 300e-12 - code * 1e-12
        for cycle in range(3):
            start = blockruns.CLOCK_START + (3 * number + cycle) * period
            rise = start + blockruns.CLOCK_EDGE / 2 + delay
            cks[(t >= rise) & (t < rise + 0.45 * period)] = vdd
            later = rise + duty * period
            cksb[(t >= later) & (t < later + 0.45 * period)] = vdd
    np.savetxt(tmp_path / "clock.txt", np.column_stack([t, cks, cksb]), header="time v(cks) v(cksb)",
               comments="")
    figures = blockruns.clock_figures(tmp_path, vdd)
    assert dict(map(tuple, figures["delay_ps"]))[32] == pytest.approx(268.0, abs=1.5)
    duty = dict(map(tuple, figures["duty_pct"]["42"]))
    assert duty[52] == pytest.approx(100 * (0.4 + 52 / 630 + 8 / 400), abs=0.2)
    assert [code for code, _ in figures["delay_ps"]] == [0, 16, 28, 31, 32, 48, 63]
    assert dict(map(tuple, figures["delay_in_ps"]["58"]))[8] == pytest.approx(292.0, abs=1.5)
    assert dict(map(tuple, figures["delay_in_ps"]["42"]))[63] == pytest.approx(237.0, abs=1.5)


def with_input_delays(params, early_ps):
    """The typical set with 42 and 58 % tables whose delay is early_ps below the 50 % table's."""
    params = copy.deepcopy(params)
    slice_ = model.Slice(params)
    params["receiver"]["delay_in_ps"] = {
        duty: [[code, slice_.clock_delay_s(code) * 1e12 - early_ps[duty]] for code in codes]
        for duty, codes in (("42", (40, 52, 63)), ("58", (0, 8, 20)))}
    return params


def test_clock_delay_follows_the_input_duty(params):
    slice_ = model.Slice(with_input_delays(params, {"42": 1.0, "58": 4.0}))
    plain = model.Slice(params)
    for code in (0, 8, 29, 51, 63):
        base = plain.clock_delay_s(code)
        assert slice_.clock_delay_s(code) == base
        assert slice_.clock_delay_s(code, 58.0) == pytest.approx(base - 4e-12, abs=1e-15)
        assert slice_.clock_delay_s(code, 54.0) == pytest.approx(base - 2e-12, abs=1e-15)
        assert slice_.clock_delay_s(code, 42.0) == pytest.approx(base - 1e-12, abs=1e-15)
        # a set without the tables keeps the 50 % table at every input
        assert plain.clock_delay_s(code, 58.0) == base


def test_input_delay_tables_are_checked(params):
    broken = with_input_delays(params, {"42": 1.0, "58": 4.0})
    broken["receiver"]["delay_in_ps"].pop("58")
    with pytest.raises(model.ParameterError, match="delay_in_ps.58"):
        model.validate(broken)
    broken = with_input_delays(params, {"42": 1.0, "58": 4.0})
    broken["receiver"]["delay_in_ps"]["42"] = [[52, 300.0], [40, 310.0]]
    with pytest.raises(model.ParameterError, match="codes must rise"):
        model.validate(broken)


# ------------------------------------------------------------------------------
# Eye for the lane comparison
# ------------------------------------------------------------------------------
def test_eye_height_at_matches_the_pattern_eye(params):
    slice_ = model.slice_of(params)
    codes = dict(CODES, post=48, a0=8, a1=50, b0=8, b1=50)
    streams = model.data_streams(170)
    crossing = model.crossing_phase_s(slice_, codes, streams, model.POST)
    offset = slice_.vref_offset_v(codes["vref"], codes["tail_trim"])
    for phase_ps in (200.0, 250.0, 300.0):
        height = model.eye_height_at(params, codes, streams["victim"], streams["a"], streams["b"],
                                     phase_ps)
        pad = model.slicer_samples(slice_, codes, streams, crossing + phase_ps * 1e-12, model.POST)
        sent = streams["victim"][model.POST:] == 1
        # the reference shifts both levels alike, so the height is the pad's own
        expected = (pad - offset)[sent].min() - (pad - offset)[~sent].max()
        assert height == pytest.approx(expected, abs=1e-9)
        centre = model.vref_minus_centre_at(params, codes, streams["victim"], streams["a"],
                                            streams["b"], phase_ps)
        assert centre == pytest.approx(-((pad - offset)[sent].min() + (pad - offset)[~sent].max()) / 2,
                                       abs=1e-9)
    late = model.eye_height_at(params, codes, streams["victim"], streams["a"], streams["b"], 450.0)
    assert late < height


def test_eye_height_at_refuses_bad_patterns(params):
    streams = model.data_streams(100)
    with pytest.raises(ValueError):
        model.eye_height_at(params, CODES, streams["victim"] * 2, streams["a"], streams["b"], 250.0)
    with pytest.raises(ValueError):
        model.eye_height_at(params, CODES, streams["victim"], streams["a"][:90], streams["b"], 250.0)
    with pytest.raises(ValueError):
        model.eye_height_at(params, CODES, np.ones(100), streams["a"], streams["b"], 250.0)
