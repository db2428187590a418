# ==============================================================================
# test_departures.py  departures table on cases with known answers
# ==============================================================================
import math
from pathlib import Path

import numpy as np
import pytest

from biaxo import departures, model

CASES = Path(__file__).parent / "cases"
TYPICAL = CASES / "model_tt.json"
UI = model.UI
PRE = model.PRE
LENGTH = model.PRE + model.POST + 1


def cursor(**lags):
    """Cursor vector with the given values at lags (lag_m1 for lag -1)."""
    values = np.zeros(LENGTH)
    for name, value in lags.items():
        lag = -int(name[5:]) if name.startswith("lag_m") else int(name[4:])
        values[PRE + lag] = value
    return values


class StepSlice:
    """Ideal steps at each source's own delay, unit scale."""

    def __init__(self, **heights):
        offsets = {"main": 0.0, "post": UI, "a0": 0.0, "a1": UI, "b0": 0.0, "b1": UI,
                   "a_main": model.NEIGHBOUR_SKEW, "a_post": model.NEIGHBOUR_SKEW + UI,
                   "b_main": model.NEIGHBOUR_SKEW, "b_post": model.NEIGHBOUR_SKEW + UI}
        time = np.arange(model.WINDOW) * model.STEP - model.ORIGIN
        self.entries = {}
        for name, offset in offsets.items():
            step = heights.get(name, 0.0) * (time >= 0).astype(float)
            self.entries[name] = (step, step, offset)

    def steps(self, edge):
        return self.entries

    def scale(self, trim):
        return 1.0

    def tap_weight(self, tap, code):
        return model.tap_weight(code)


@pytest.fixture(scope="module")
def params():
    return model.load_params(TYPICAL)


# ------------------------------------------------------------------------------
# Eyes of two levels
# ------------------------------------------------------------------------------
def test_pam16_sub_eye_of_a_known_pulse():
    # An ideal step of 160 mV gives a flat 2 ns symbol, so the sub-eye is
    # 10 mV, and with 0.5 mV of noise each side loses Q^-1(2e-12) sigma.
    slice_ = StepSlice(main=0.16, a_main=0.02, b_main=0.02)
    codes = dict(edge=0, tail_trim=32)
    spacing, uniform = departures.pam_cursors(slice_, codes, 1e-9, cancel=True)
    assert spacing == pytest.approx(0.01)
    assert np.all(uniform == 0)
    rows = departures.pam_rows(slice_, codes, 1e-9, cancel=True)
    height = departures.statistical_height(rows, 0.5e-3)
    assert height == pytest.approx(0.01 - 2 * 6.937 * 0.5e-3, abs=0.2e-3)

    # each neighbour's settled step is one evenly spread cursor of 20 mV
    spacing, uniform = departures.pam_cursors(slice_, codes, 1e-9, cancel=False)
    assert np.sum(np.abs(uniform)) == pytest.approx(0.04)
    assert departures.worst_height(spacing, uniform=uniform) == pytest.approx(-0.03)


def test_spread_symbols_close_less_than_two_valued_ones():
    # Worst case both close 8 mV of a 20 mV opening. At 1e-12 a two-valued
    # cursor sits at its worst half the time, so the noise takes
    # Q^-1(4e-12) sigma a side; an evenly spread one closes less.
    sigma = 0.2e-3
    binary = departures.statistical_height([(1.0, 0.02, [0.008], ())], sigma)
    spread = departures.statistical_height([(1.0, 0.02, (), [0.008])], sigma)
    assert binary == pytest.approx(0.012 - 2 * 6.84 * sigma, abs=0.2e-3)
    assert binary < spread < 0.012


def test_statistical_height_matches_the_model_eye():
    slice_ = StepSlice(main=0.05)
    codes = dict(model_codes(), edge=0)
    volts, rate = model.statistical_eye(slice_, codes, [0.3 * UI], 1e-3, 0.0)
    ours = departures.statistical_height([(1.0, 0.05, (), ())], 1e-3)
    assert ours == pytest.approx(model.opening(volts, rate[0], 0.0), abs=0.1e-3)


def model_codes():
    return dict(edge=0, tail_trim=32, cmp_trim=32, post=32, a0=32, a1=32, b0=32, b1=32,
                vref=16, duty=29, trim_even=32, trim_odd=32, trim_err=32, threshold=64)


# ------------------------------------------------------------------------------
# FFE
# ------------------------------------------------------------------------------
def test_channel_without_isi_leaves_none():
    assert departures.residual_isi(cursor(lag_0=0.13)) == (0.0, 0.0)


def test_post_tap_zeroes_its_cursor_with_the_right_sign():
    # a tap whose unit lowers the input by 0.1 mV needs weight +21 against +2.1 mV
    unit = cursor(lag_1=-1e-4)
    target = cursor(lag_m1=0.5e-3, lag_0=0.13, lag_1=2.1e-3, lag_2=0.7e-3, lag_3=0.3e-3)
    weights = departures.zero_forcing(target, unit, (1,))
    assert weights == {1: 21}
    worst, rms = departures.residual_isi(target + 21 * unit)
    assert worst == pytest.approx(1.5e-3)
    assert rms == pytest.approx(math.sqrt(0.5 ** 2 + 0.7 ** 2 + 0.3 ** 2) * 1e-3 / 2)

    # the longer FFE also takes the pre-cursor and the later post-cursors
    weights = departures.zero_forcing(target, unit, (-1, 1, 2, 3))
    assert weights == {-1: 5, 1: 21, 2: 7, 3: 3}
    longer = target + sum(weight * departures.shifted(unit, delay - 1)
                          for delay, weight in weights.items())
    assert departures.residual_isi(longer) == pytest.approx((0.0, 0.0), abs=1e-12)


def test_shifted_moves_a_cursor_either_way():
    values = cursor(lag_0=1.0, lag_1=0.5)
    assert departures.shifted(values, 2)[PRE + 2] == 1.0
    assert departures.shifted(values, -1)[PRE - 1] == 1.0
    assert departures.shifted(values, -1)[PRE] == 0.5


def test_quantised_keeps_the_code_grid_and_range():
    assert departures.quantised(21.0) == 21
    assert departures.quantised(20.4) == 21
    assert departures.quantised(-200) == -63
    assert departures.quantised(200) == 63


# ------------------------------------------------------------------------------
# Canceller length
# ------------------------------------------------------------------------------
def test_fext_within_two_ui_gives_equal_suppression_at_2_and_8_taps():
    # Fitted at the first phase, where the FEXT lies on bits k and k - 1
    # alone, and judged at both. The second phase carries 1.1 times the
    # FEXT, so 0.1 of it is left there, against the mid-code reference
    # (FEXT + tap0 + tap1) at each phase.
    tap0, tap1 = cursor(lag_0=-1e-4), cursor(lag_1=-1e-4)
    fext = cursor(lag_0=2.05e-3, lag_1=-1.02e-3)
    rows = [[(fext, tap0, tap1), (1.1 * fext, tap0, tap1)]]
    two = departures.canceller_suppression(rows, departures.CANCELLER_OFFSETS[2])
    eight = departures.canceller_suppression(rows, departures.CANCELLER_OFFSETS[8])
    reference = (1.95 ** 2 + 1.12 ** 2) + (2.155 ** 2 + 1.222 ** 2)
    expected = 10 * math.log10(reference / (0.205 ** 2 + 0.102 ** 2))
    assert two == pytest.approx(expected, abs=0.01)
    assert eight == pytest.approx(two, abs=0.01)
    assert departures.within_two_ui_pct([fext]) == pytest.approx(100.0)


def test_canceller_weights_take_the_sign_that_cancels():
    # a tap whose unit lowers the input by 0.1 mV needs +20.5 against +2.05 mV
    tap0, tap1 = cursor(lag_0=-1e-4), cursor(lag_1=-1e-4)
    fext = cursor(lag_0=2.05e-3, lag_1=-1.02e-3)
    assert departures.canceller_fit(fext, tap0, tap1, (0, 1)) == pytest.approx([20.5, -10.2])
    # beyond the taps' range the weight stops at 63
    assert departures.canceller_fit(10 * fext, tap0, tap1, (0, 1)) == pytest.approx([63, -63])


def test_fext_beyond_two_ui_needs_the_longer_canceller():
    tap0, tap1 = cursor(lag_0=-1e-4), cursor(lag_1=-1e-4)
    fext = cursor(lag_0=2.05e-3, lag_1=-1.02e-3, lag_2=1.5e-3)
    rows = [[(fext, tap0, tap1)]]
    two = departures.canceller_suppression(rows, departures.CANCELLER_OFFSETS[2])
    eight = departures.canceller_suppression(rows, departures.CANCELLER_OFFSETS[8])
    assert eight > two + 10
    share = 100 * (2.05 ** 2 + 1.02 ** 2) / (2.05 ** 2 + 1.02 ** 2 + 1.5 ** 2)
    assert departures.within_two_ui_pct([fext]) == pytest.approx(share)


def test_no_fext_cannot_be_shared():
    with pytest.raises(ValueError):
        departures.within_two_ui_pct([np.zeros(LENGTH)])


# ------------------------------------------------------------------------------
# Training rules
# ------------------------------------------------------------------------------
def test_both_rules_reach_the_least_squares_codes(params):
    slice_ = model.Slice(params)
    codes = departures.optimum_codes(slice_)
    noise = params["receiver"]["noise_mv_rms"] * 1e-3
    for rule in ("sign", "full"):
        trained, converged = departures.train(slice_, codes, rule, noise, count=32768)
        for name in model.CANCELLERS:
            assert abs(trained[name] - codes[name]) <= 2, (rule, name)
        assert 0 < converged < 32768


def test_unknown_training_rule_fails(params):
    slice_ = model.Slice(params)
    with pytest.raises(ValueError):
        departures.train(slice_, departures.optimum_codes(slice_), "median", 1e-3, count=1000)


def test_freeze_takes_the_most_frequent_code_and_a_tie_to_the_newer():
    assert departures._most_frequent([12, 13, 13, 12, 13], 40) == 13
    assert departures._most_frequent([12, 13, 13, 12], 40) == 12
    assert departures._most_frequent([13, 12, 12, 13], 40) == 13
    assert departures._most_frequent([], 40) == 40


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------
def test_worst_corner_in_either_order():
    assert departures.worst_corner({"tt": 20.0, "slow": 15.0}, True) == "slow"
    assert departures.worst_corner({"slow": 15.0, "tt": 20.0}, True) == "slow"
    assert departures.worst_corner({"tt": 20.0, "slow": 15.0}, False) == "tt"
    assert departures.worst_corner({"slow": 15.0, "tt": 20.0}, False) == "tt"
    assert departures.worst_corner({"slow": 0.0, "tt": 0.0}, True) == "equal"


def test_eye_cost_and_its_verdict():
    assert departures.eye_cost_pct(100.0, 80.0) == pytest.approx(-20.0)
    assert departures.eye_cost_pct(80.0, 100.0) == pytest.approx(25.0)
    assert departures.eye_cost_pct(0.0, 10.0) == math.inf
    assert departures.verdict(25.0).startswith("costs 25 %")
    assert departures.verdict(-100.0).startswith("gains 100 %")
    assert departures.verdict(5.0).startswith("within")


def test_typical_table(params):
    figures = departures.departures(params)
    assert figures["modulation_nrz_stat_cancelled_mv"] > 50
    assert figures["modulation_pam_stat_cancelled_mv"] == 0.0
    assert figures["ffe_post_isi_worst_mv"] < figures["ffe_none_isi_worst_mv"]
    assert figures["canceller_suppression_8_db"] >= figures["canceller_suppression_2_db"] - 0.1
    assert abs(figures["canceller_model_suppression_db"]
               - figures["lms_sign_suppression_db"]) < 2
    text = departures.table([figures])
    assert "4. Sign-sign LMS in place of full LMS" in text


def test_missing_and_garbled_parameter_files_fail(tmp_path, capsys):
    with pytest.raises(SystemExit) as stop:
        departures.main([str(tmp_path / "absent.json")])
    assert "not found" in str(stop.value)
    garbled = tmp_path / "garbled.json"
    garbled.write_text(TYPICAL.read_text()[:4000])
    with pytest.raises(SystemExit) as stop:
        departures.main([str(garbled)])
    assert "not a JSON file" in str(stop.value)
    assert capsys.readouterr().out == ""
