# ==============================================================================
# test_dutydet.py  duty detector trip deck and its reader
# ==============================================================================

import subprocess
from pathlib import Path

import pytest

from biaxo import dutydet
from biaxo.dutydet import (TripError, chopped_offset_pct, deck_text, follow_offset, probe_text, ramp_runs,
                           read_sense, read_source_trips, read_trips, toggle_block)

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent


def log(straight="4.971000e+01", swapped="5.043000e+01", source=("4.991000e+01", "5.063000e+01")):
    return ("Circuit: biaxo rx duty detector trips\n"
            "trip run 1 rate -0.5000 q after the first decision 1.2E-05 toggle at 2.9E-08 pin duty 49.2 %\n"
            f"trip_straight_pct = {straight}\n"
            f"trip_swapped_pct = {swapped}\n"
            "chopped_offset_pct = 7.000000e-02\n"
            f"source_straight_pct = {source[0]}\n"
            f"source_swapped_pct = {source[1]}\n"
            "source_offset_pct = 2.700000e-01\n")


# ------------------------------------------------------------------------------
# Reader
# ------------------------------------------------------------------------------
def test_known_trips():
    assert read_trips(log()) == pytest.approx((49.71, 50.43))


def test_trips_keep_their_order():
    straight, swapped = read_trips(log("5.020000e+01", "4.980000e+01"))
    assert (straight, swapped) == pytest.approx((50.2, 49.8))


def test_source_trips_are_read_apart_from_the_pin_trips():
    assert read_source_trips(log()) == pytest.approx((49.91, 50.63))
    assert read_source_trips(log(source=("5.063000e+01", "4.991000e+01"))) == pytest.approx((50.63, 49.91))
    assert read_trips(log(source=("5.063000e+01", "4.991000e+01"))) == pytest.approx((49.71, 50.43))


def test_ngspice_log_case():
    text = (CASES / "dutydet_trips_tt.log").read_text()
    straight, swapped = read_trips(text)
    assert 49.0 < straight < 51.0 and 49.0 < swapped < 51.0
    source = read_source_trips(text)
    assert all(49.0 < trip < 51.0 for trip in source)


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


@pytest.mark.parametrize("text", [
    log().replace("source_swapped_pct", "source_other_pct"),
    log() + "source_straight_pct = 5.000000e+01\n",
    log(source=("nan", "5.0e+01")),
    log(source=("4.99e+01", "5.0e+01x")),
    log(source=("4.99e+00", "5.0e+01")),
])
def test_missing_or_garbled_source_trips_fail(text):
    with pytest.raises(TripError):
        read_source_trips(text)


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
def test_runs_locate_then_ramp_both_ways_in_both_swap_states():
    runs = ramp_runs()
    assert [(run.swap, run.role, run.rate > 0) for run in runs] == [
        (0, "locate", True), (0, "down", False), (0, "up", True),
        (1, "locate", True), (1, "down", False), (1, "up", True)]
    lag = dutydet.RATE_PS_PER_NS * dutydet.LAG_NS[0]
    for run in runs:
        span = abs(run.rate) * (run.length - 2)
        assert float(run.length).is_integer()
        if run.role == "locate":
            # the averages read LOCATE_PS + 1 ps below 50 % at the start and
            # LOCATE_PS + 2 ps above it at the end
            assert run.start - lag == pytest.approx(-(dutydet.LOCATE_PS + 1))
            assert run.start + span - lag == pytest.approx(dutydet.LOCATE_PS + 2)
        else:
            assert run.start is None
            assert span == pytest.approx(2 * dutydet.REACH_PS + 3)


def test_following_run_starts_beyond_the_trip_on_its_own_side():
    lag = dutydet.RATE_PS_PER_NS * dutydet.LAG_NS[0]
    trip = 3.0
    # an upward toggle reads the trip late by the lag, a downward one early
    down_start = (trip + lag) + follow_offset(-dutydet.RATE_PS_PER_NS)
    up_start = (trip - lag) + follow_offset(dutydet.RATE_PS_PER_NS)
    assert down_start + lag == pytest.approx(trip + dutydet.REACH_PS + 1)
    assert up_start - lag == pytest.approx(trip - dutydet.REACH_PS - 1)


def test_deck_takes_trips_from_the_following_runs_only():
    text = deck_text()
    assert "let trip_straight_pct   = (pin_pct[1] + pin_pct[2])/2" in text
    assert "let trip_swapped_pct    = (pin_pct[4] + pin_pct[5])/2" in text
    assert "let source_straight_pct = 50 + (src_ps[1] + src_ps[2])/20" in text
    assert "let source_swapped_pct  = 50 + (src_ps[4] + src_ps[5])/20" in text
    for flag in ("failed", "repeated", "garbled"):
        assert f"if {flag} > 0" in text
    # each following run starts from the end state of the run before
    assert text.count("let start = 10*(pin_pct[") == 4
    assert "let start = 10*(pin_pct[0] - 50) + (-7.0000)" in text
    assert "let start = 10*(pin_pct[1] - 50) + (7.0000)" in text
    assert text.count("alterparam rp1 = 0") == 4


# ------------------------------------------------------------------------------
# Toggle and pin duty, on ideal clocks
# ------------------------------------------------------------------------------
# cks rises at 0.637 ns and is high for 600 ps; cksb rises at 0.13 ns + s and
# is high for 400 ps, so the pins' rising-edge spacing is 493 ps + s and the
# falling edges are spaced otherwise.
def toggle_deck(rate, shift_at_toggle, q, cksb=None):
    start = shift_at_toggle - rate * 13.55
    cksb = cksb or f"1.2*edge(time + 0.17n - ({start} + {rate}*time*1e9)*1e-12, 400p)"
    return "\n".join([
        "* toggle block testbench", "vdd vdd 0 1.2", ".param tin = 60p",
        ".func edge(x, w) {min(1, max(0, (w/2 + tin/2 - abs(x - floor(x/1n)*1n - 0.5n))/tin))}",
        "bks cks 0 v = 1.2*edge(time - 0.437n, 600p)",
        f"bkb cksb 0 v = {cksb}",
        f"bshift shift 0 v = {start} + {rate}*time*1e9",
        f"vq q 0 {q}",
        ".control", "set num_threads=1",
        "let failed = 0", "let repeated = 0", "let garbled = 0", "let vsup = 1.2", "let half = 0.6",
        "let period = 0", "let duty = 0", "let pin_pct = vector(6)", "let src_ps = vector(6)",
        "let first = vector(6)",
        "tran 1p 16n",
        toggle_block(0, rate),
        "let pin = pin_pct[0]", "let source = src_ps[0]",
        "echo result $&failed $&repeated $&garbled $&pin $&source",
        ".endc", ".end", ""])


def run_toggle(folder, text):
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "deck.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    rows = [line.split()[1:] for line in result.stdout.splitlines() if line.startswith("result ")]
    if result.returncode != 0 or len(rows) != 1:
        raise RuntimeError(f"ngspice failed:\n{result.stdout[-1500:]}{result.stderr[-1500:]}")
    failed, repeated, garbled, pin, source = (float(field) for field in rows[0])
    return int(failed), int(repeated), int(garbled), pin, source


# q crosses half the supply at 13.55 ns
RISE = "pwl(0 0 13.54n 0 13.56n 1.2)"


def test_pin_duty_at_a_held_spacing(tmp_path):
    failed, repeated, garbled, pin, source = run_toggle(tmp_path, toggle_deck(0.0, 30.0, RISE))
    assert (failed, repeated, garbled) == (0, 0, 0)
    # 523 ps of 1000 at the pins, 30 ps at the source
    assert pin == pytest.approx(52.3, abs=0.005)
    assert source == pytest.approx(30.0, abs=0.01)


@pytest.mark.parametrize("rate", [20.0, -20.0])
def test_pin_duty_follows_the_ramp_to_the_toggle(tmp_path, rate):
    # the cksb edge read lies about 0.4 ns before the toggle, 8 ps of ramp
    failed, repeated, garbled, pin, source = run_toggle(tmp_path, toggle_deck(rate, 30.0, RISE))
    assert (failed, repeated, garbled) == (0, 0, 0)
    assert pin == pytest.approx(52.3, abs=0.01)
    assert source == pytest.approx(30.0, abs=0.01)


def test_no_toggle_counts_as_failed(tmp_path):
    failed, _, _, _, _ = run_toggle(tmp_path, toggle_deck(0.0, 30.0, "dc 0"))
    assert failed == 1


def test_second_toggle_counts_as_repeated(tmp_path):
    q = "pwl(0 0 13.54n 0 13.56n 1.2 14.54n 1.2 14.56n 0)"
    failed, repeated, _, _, _ = run_toggle(tmp_path, toggle_deck(0.0, 30.0, q))
    assert (failed, repeated) == (0, 1)


def test_missing_cksb_edge_counts_as_garbled(tmp_path):
    _, _, garbled, pin, _ = run_toggle(tmp_path, toggle_deck(0.0, 30.0, RISE, cksb="0"))
    assert garbled == 1 and pin == 0


def test_deck_with_header_includes_both_files_and_vdd(tmp_path):
    path = dutydet.write_deck(tmp_path / "trips.sp", tmp_path / "header.sp", tmp_path / "cells.spice", 1.14)
    text = path.read_text()
    assert text.splitlines()[0] == dutydet.TITLE
    assert f".include {(tmp_path / 'header.sp').resolve()}" in text
    assert f".include {(tmp_path / 'cells.spice').resolve()}" in text
    assert ".param vdd=1.14" in text
    assert text.count("\ntran 10p") == 7
    assert "xdut cks cksb ck swap q vdd 0 rx_dutydet" in text


def test_deck_with_header_needs_netlist_and_vdd(tmp_path):
    with pytest.raises(TripError):
        deck_text(tmp_path / "header.sp", None, 1.2)
    with pytest.raises(TripError):
        deck_text(tmp_path / "header.sp", tmp_path / "cells.spice", None)


def test_falling_sense_inverts_presets_and_start_sides():
    rising, falling = deck_text(sense=1), deck_text(sense=-1)
    assert rising.count("let sign = 1 - 2*0") == 3 and rising.count("let sign = 1 - 2*1") == 3
    assert falling.count("let sign = 2*0 - 1") == 3 and falling.count("let sign = 2*1 - 1") == 3
    assert ("if first[0] > 0.2 | first[1] < 0.8 | first[2] > 0.2 | first[3] < 0.8 | first[4] > 0.2"
            " | first[5] < 0.8") in rising
    assert ("if first[0] < 0.8 | first[1] > 0.2 | first[2] < 0.8 | first[3] > 0.2 | first[4] < 0.8"
            " | first[5] > 0.2") in falling
    assert dutydet.LATCH_IC[1] in rising and dutydet.LATCH_IC[-1] in falling
    assert dutydet.LATCH_IC[-1] not in rising and dutydet.LATCH_IC[1] not in falling
    # the trips are still the mean of the toggles
    assert falling.count("let trip_straight_pct   = (pin_pct[1] + pin_pct[2])/2") == 1


@pytest.mark.parametrize("sense", [0, 2, -2, True, None, "1"])
def test_deck_needs_a_sense_of_plus_or_minus_one(sense):
    with pytest.raises(TripError):
        deck_text(sense=sense)


def test_committed_deck_is_current():
    committed = (ROOT / "benches" / "dutydet_trips.sp").read_text()
    assert committed == deck_text()
    assert ".include" not in committed


# ------------------------------------------------------------------------------
# One swap state a deck
# ------------------------------------------------------------------------------
def between(text, start, end):
    return text[text.index(start):text.index(end)]


def test_swap_decks_hold_the_whole_decks_runs():
    whole = deck_text()
    straight, swapped = deck_text(swap=0), deck_text(swap=1)
    prologue = between(whole, ".control", "* Run 0:")
    runs_straight = between(whole, "* Run 0:", "* Run 3:")
    runs_swapped = between(whole, "* Run 3:", "* Figures")
    for text in (straight, swapped):
        assert prologue in text
    assert runs_straight in straight and "* Run 3:" not in straight
    assert runs_swapped in swapped and "* Run 0:" not in swapped
    # each prints its own trip only, from its own two following runs
    assert "let trip_straight_pct   = (pin_pct[1] + pin_pct[2])/2" in straight
    assert "trip_swapped_pct" not in straight
    assert "let trip_swapped_pct    = (pin_pct[4] + pin_pct[5])/2" in swapped
    assert "trip_straight_pct" not in swapped
    assert "alterparam sw = 1" not in straight and "alterparam sw = 0" not in swapped
    assert "in $&failed of 3 runs" in straight and "in $&failed of 6 runs" in whole
    # the start check names its own runs only
    assert "first[3]" not in straight and "first[0]" not in swapped
    with pytest.raises(TripError):
        deck_text(swap=2)


def test_measure_takes_each_trip_from_its_own_deck(tmp_path, monkeypatch):
    from biaxo import spice

    def fake(straight, swapped):
        logs = {"dutydet_sense": "probe_q_late = 1.0\nprobe_q_early = 0.0\n",
                "dutydet_trips_straight": f"trip_straight_pct = {straight}\n"
                                          "source_straight_pct = 50.5\n",
                "dutydet_trips_swapped": f"trip_swapped_pct = {swapped}\n"
                                         "source_swapped_pct = 49.5\n"}

        def run(folder, name, text, shared=None, outputs=(), unread=()):
            return spice.Run(logs[name], 1.0, 10, 5)
        return run

    header, netlist = tmp_path / "h.spice", tmp_path / "c.spice"
    for path in (header, netlist):
        path.write_text("* empty\n")
    for values in ((49.7, 50.4), (50.4, 49.7)):
        monkeypatch.setattr(spice, "run", fake(*values))
        trips, source, sense, runs = dutydet.measure(tmp_path / "run", header, netlist, 1.2)
        assert trips == pytest.approx(values)
        assert source == pytest.approx((50.5, 49.5))
        assert sense == 1 and len(runs) == 3
    # a deck that printed no trip fails
    monkeypatch.setattr(spice, "run", lambda folder, name, *args, **kwargs:
                        spice.Run("probe_q_late = 1.0\nprobe_q_early = 0.0\n", 1.0, 10, 5))
    with pytest.raises(TripError):
        dutydet.measure(tmp_path / "run", header, netlist, 1.2)
