# ==============================================================================
# test_dutydet.py  duty detector trip deck and its reader
# ==============================================================================

from pathlib import Path

import pytest

from biaxo import dutydet
from biaxo.dutydet import (TripError, chopped_offset_pct, deck_text, probe_text, ramp_runs, read_sense,
                           read_trips)

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent


def log(straight="4.971000e+01", swapped="5.043000e+01"):
    return ("Circuit: biaxo rx duty detector trips\n"
            "trip run 0 swap 0 rate 0.5000 q after the first decision 1.2E-05 toggle at 2.9E-08\n"
            f"trip_straight_pct = {straight}\n"
            f"trip_swapped_pct = {swapped}\n"
            "chopped_offset_pct = 7.000000e-02\n")


# ------------------------------------------------------------------------------
# Reader
# ------------------------------------------------------------------------------
def test_known_trips():
    assert read_trips(log()) == pytest.approx((49.71, 50.43))


def test_trips_keep_their_order():
    straight, swapped = read_trips(log("5.020000e+01", "4.980000e+01"))
    assert (straight, swapped) == pytest.approx((50.2, 49.8))


def test_ngspice_log_case():
    straight, swapped = read_trips((CASES / "dutydet_trips_tt.log").read_text())
    assert 49.5 < straight < 50.5 and 49.5 < swapped < 50.5


@pytest.mark.parametrize("text", [
    "",
    log().replace("trip_swapped_pct", "trip_other_pct"),
    log() + "trip_straight_pct = 5.000000e+01\n",
    log(straight="nan"),
    log(swapped="5.0e+01x"),
    log(straight="4.9e+00"),
    log(swapped="7.100000e+01"),
])
def test_missing_or_garbled_log_fails(text):
    with pytest.raises(TripError):
        read_trips(text)


def test_error_log_fails():
    with pytest.raises(TripError):
        read_trips("Error: measure  m_t  when(WHEN) : out of interval\ndutydet trips: q did not toggle in 1 runs\n")


# ------------------------------------------------------------------------------
# Polarity probe
# ------------------------------------------------------------------------------
def probe_log(late="9.999781e-01", early="2.344176e-05"):
    return ("Circuit: biaxo rx duty detector polarity\n"
            f"probe spacing 30 ps q {late} difference 38.0984 mV\n"
            f"probe spacing -30 ps q {early} difference -22.3634 mV\n"
            f"probe_q_late = {late}\n"
            f"probe_q_early = {early}\n")


def test_sense_of_a_detector_rising_with_the_spacing():
    assert read_sense(probe_log()) == 1


def test_sense_of_a_detector_falling_with_the_spacing():
    assert read_sense(probe_log("2.402403e-05", "9.999895e-01")) == -1


@pytest.mark.parametrize("late, early", [
    ("9.999781e-01", "1.000013e+00"),
    ("2.3e-05", "-1.0e-03"),
])
def test_same_q_at_both_spacings_fails(late, early):
    with pytest.raises(TripError, match="both spacings"):
        read_sense(probe_log(late, early))


@pytest.mark.parametrize("text", [
    "",
    probe_log().replace("probe_q_early", "probe_q_other"),
    probe_log() + "probe_q_late = 1.000000e+00\n",
    probe_log(late="nan"),
    probe_log(early="0.0x"),
    probe_log(late="5.000000e-01"),
    probe_log(early="-1.000000e+00"),
    probe_log(late="1.500000e+00"),
    "Error: measure  m_q  find : out of interval\n",
])
def test_missing_or_garbled_probe_log_fails(text):
    with pytest.raises(TripError):
        read_sense(text)


def test_probe_holds_both_spacings_with_swap_low(tmp_path):
    text = probe_text(tmp_path / "header.sp", tmp_path / "cells.spice", 1.14)
    assert text.splitlines()[0] == dutydet.PROBE_TITLE
    assert ".param vdd=1.14" in text
    assert text.count("\ntran 10p 14n") == 2
    assert "alterparam s0 = 30\n" in text and "alterparam s0 = -30\n" in text
    assert "alterparam rate" not in text and "alterparam sw" not in text
    # both averages start at the common mode, 0.54 of 1.14 V
    assert text.count("= 0.6156\n") == 4
    assert dutydet.PROBE_LATCH_IC in text and dutydet.LATCH_IC[1] not in text


def test_probe_needs_header_netlist_and_vdd(tmp_path):
    with pytest.raises(TripError):
        probe_text(tmp_path / "header.sp", None, 1.2)


# ------------------------------------------------------------------------------
# Chopped offset
# ------------------------------------------------------------------------------
def test_offset_of_opposite_trips_cancels():
    # a detector reading the spacing 0.4 % high trips at 49.6 and 50.4
    assert chopped_offset_pct((49.6, 50.4)) == pytest.approx(0.0)


def test_offset_common_to_both_trips_stays():
    assert chopped_offset_pct((49.6, 50.2)) == pytest.approx(0.1)
    assert chopped_offset_pct((50.2, 49.6)) == pytest.approx(0.1)
    assert chopped_offset_pct((50.3, 50.5)) == pytest.approx(0.4)


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
def test_runs_ramp_both_ways_in_both_swap_states():
    runs = ramp_runs()
    assert [(swap, rate > 0) for swap, _, rate, _ in runs] == [(0, True), (0, False), (1, True), (1, False)]
    lag = dutydet.RATE_PS_PER_NS * dutydet.LAG_NS[0]
    for _, start, rate, length in runs:
        reading = start - lag if rate > 0 else start + lag
        end = start + rate * (length - 2)
        assert abs(reading) == pytest.approx(dutydet.REACH_PS + 1)
        assert abs(end) - lag == pytest.approx(dutydet.REACH_PS + 2)
        assert reading * rate < 0


def test_deck_with_header_includes_both_files_and_vdd(tmp_path):
    path = dutydet.write_deck(tmp_path / "trips.sp", tmp_path / "header.sp", tmp_path / "cells.spice", 1.14)
    text = path.read_text()
    assert text.splitlines()[0] == dutydet.TITLE
    assert f".include {(tmp_path / 'header.sp').resolve()}" in text
    assert f".include {(tmp_path / 'cells.spice').resolve()}" in text
    assert ".param vdd=1.14" in text
    assert text.count("\ntran 10p") == 5
    assert "xdut cks cksb ck swap q vdd 0 rx_dutydet" in text


def test_deck_with_header_needs_netlist_and_vdd(tmp_path):
    with pytest.raises(TripError):
        deck_text(tmp_path / "header.sp", None, 1.2)
    with pytest.raises(TripError):
        deck_text(tmp_path / "header.sp", tmp_path / "cells.spice", None)


def test_falling_sense_inverts_presets_and_start_sides():
    rising, falling = deck_text(sense=1), deck_text(sense=-1)
    assert rising.count("let sign = 1 - 2*0") == 2 and rising.count("let sign = 1 - 2*1") == 2
    assert falling.count("let sign = 2*0 - 1") == 2 and falling.count("let sign = 2*1 - 1") == 2
    assert "if first[0] > 0.2 | first[1] < 0.8 | first[2] < 0.8 | first[3] > 0.2" in rising
    assert "if first[0] < 0.8 | first[1] > 0.2 | first[2] > 0.2 | first[3] < 0.8" in falling
    assert dutydet.LATCH_IC[1] in rising and dutydet.LATCH_IC[-1] in falling
    assert dutydet.LATCH_IC[-1] not in rising and dutydet.LATCH_IC[1] not in falling
    # the trips are still the mean of the toggles
    assert falling.count("let trip_straight_pct = 50 + (toggle[0] + toggle[1])/20") == 1


@pytest.mark.parametrize("sense", [0, 2, -2, True, None, "1"])
def test_deck_needs_a_sense_of_plus_or_minus_one(sense):
    with pytest.raises(TripError):
        deck_text(sense=sense)


def test_committed_deck_is_current():
    committed = (ROOT / "benches" / "dutydet_trips.sp").read_text()
    assert committed == deck_text()
    assert ".include" not in committed
