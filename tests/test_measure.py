# ==============================================================================
# test_measure.py  lane measurements on signals with known answers
# ==============================================================================

from pathlib import Path

import numpy as np
import pytest

from biaxo.measure import (UNDECIDED, compare, crossings, digitise, edge_time, energy_pj_per_bit,
                           net_capacitance, spacing_pct, spice_number,
                           eye_height, eye_width, read_wrdata, sample, sampling_times)
from biaxo.prbs import prbs

CASES = Path(__file__).parent / "cases"

UI   = 500e-12
LOW  = 0.7
HIGH = 1.1
MID  = 0.9


def nrz(bits, shifts=None, edges=None, edge=50e-12, seed=1):
    """Linear-edge NRZ waveform on a non-uniform grid.

    Bit k spans [k UI, (k + 1) UI]. A transition into bit k crosses MID at
    k UI + shifts[k] and takes edges[k] from rail to rail. The grid holds
    every corner of the waveform, so linear interpolation on it is exact.
    """
    shifts = shifts or {}
    edges = edges or {}
    corner_time = [0.0]
    corner_value = [HIGH if bits[0] else LOW]
    for k in range(1, len(bits)):
        if bits[k] == bits[k - 1]:
            continue
        centre = k * UI + shifts.get(k, 0.0)
        duration = edges.get(k, edge)
        corner_time += [centre - duration / 2, centre + duration / 2]
        corner_value += [HIGH if bits[k - 1] else LOW, HIGH if bits[k] else LOW]
    corner_time.append(len(bits) * UI)
    corner_value.append(HIGH if bits[-1] else LOW)

    rng = np.random.default_rng(seed)
    extra = rng.uniform(0.0, len(bits) * UI, 30 * len(bits))
    t = np.unique(np.concatenate((corner_time, extra)))
    return t, np.interp(t, corner_time, corner_value)


def centres(count):
    """Bit centres that stay one UI clear of both waveform ends."""
    return (np.arange(1, count - 1) + 0.5) * UI


PATTERN = [0, 1, 1, 0, 1, 0, 0, 0, 1, 1, 1, 0, 1, 0, 1, 1, 0, 0, 1, 0]


# ==============================================================================
# read_wrdata
# ==============================================================================

def test_wrdata_reads_named_columns():
    data = read_wrdata(CASES / "wrdata_lane.txt", ["v(pad)", "i(vdd_slice)"])
    assert sorted(data) == ["i(vdd_slice)", "time", "v(pad)"]
    assert data["time"] == pytest.approx([0.0, 10e-12, 25e-12, 40e-12, 70e-12])
    assert data["v(pad)"] == pytest.approx([0.90, 0.95, 1.00, 1.05, 1.10])
    assert data["i(vdd_slice)"] == pytest.approx([-12e-3, -13e-3, -15e-3, -14e-3, -12e-3])


def test_wrdata_names_match_exactly():
    with pytest.raises(ValueError, match="not in header"):
        read_wrdata(CASES / "wrdata_lane.txt", ["V(pad)"])
    with pytest.raises(ValueError, match="not in header"):
        read_wrdata(CASES / "wrdata_lane.txt", ["pad"])


def test_wrdata_missing_column():
    with pytest.raises(ValueError, match=r"v\(xrx\.qb\)"):
        read_wrdata(CASES / "wrdata_lane.txt", ["v(xrx.q)", "v(xrx.qb)"])


def test_wrdata_missing_file():
    with pytest.raises(FileNotFoundError):
        read_wrdata(CASES / "wrdata_absent.txt", ["v(pad)"])


@pytest.mark.parametrize("name, message", [
    ("wrdata_empty.txt",          "empty"),
    ("wrdata_header_only.txt",    "no data rows"),
    ("wrdata_no_header.txt",      "header missing"),
    ("wrdata_bad_number.txt",     "not a number"),
    ("wrdata_nan.txt",            "non-finite"),
    ("wrdata_inf.txt",            "non-finite"),
    ("wrdata_short_row.txt",      "fields"),
    ("wrdata_time_repeats.txt",   "strictly increasing"),
    ("wrdata_time_backwards.txt", "strictly increasing"),
])
def test_wrdata_garbled_file_fails(name, message):
    with pytest.raises(ValueError, match=message):
        read_wrdata(CASES / name, ["v(xrx.q)"])


def test_wrdata_extra_field_fails(tmp_path):
    path = tmp_path / "long_row.txt"
    path.write_text(" time v(pad)\n 0 0.9\n 1e-11 0.95 0.3\n")
    with pytest.raises(ValueError, match="fields"):
        read_wrdata(path, ["v(pad)"])


# ==============================================================================
# crossings, sample, sampling_times, digitise
# ==============================================================================

def test_crossings_by_direction():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0]) * 1e-9
    v = np.array([0.0, 1.0, 0.0, 0.5, 0.0])
    assert crossings(t, v, 0.25, "rise") == pytest.approx([0.25e-9, 2.5e-9])
    assert crossings(t, v, 0.25, "fall") == pytest.approx([1.75e-9, 3.5e-9])
    assert crossings(t, v, 0.25, "both") == pytest.approx([0.25e-9, 1.75e-9, 2.5e-9, 3.5e-9])
    assert crossings(t, v, 0.75, "both") == pytest.approx([0.75e-9, 1.25e-9])
    assert len(crossings(t, v, 2.0, "both")) == 0


def test_crossings_bad_direction_fails():
    with pytest.raises(ValueError):
        crossings([0.0, 1.0], [0.0, 1.0], 0.5, "up")


def test_sample_interpolates():
    t = np.array([0.0, 1e-9, 3e-9])
    v = np.array([0.0, 1.0, 0.0])
    assert sample(t, v, [0.5e-9, 1e-9, 2.5e-9]) == pytest.approx([0.5, 1.0, 0.25])


@pytest.mark.parametrize("time", [-1e-12, 3.001e-9])
def test_sample_outside_fails(time):
    with pytest.raises(ValueError, match="outside"):
        sample([0.0, 1e-9, 3e-9], [0.0, 1.0, 0.0], [1e-9, time])


def test_sampling_times_on_both_edges():
    # 1 GHz clock, 1.2 V, 40 ps edges
    t = np.array([0.0, 80e-12, 120e-12, 580e-12, 620e-12, 1080e-12, 1120e-12, 1500e-12])
    clock = np.array([0.0, 0.0, 1.2, 1.2, 0.0, 0.0, 1.2, 1.2])
    assert sampling_times(t, clock, 1.2, "rise") == pytest.approx([100e-12, 1100e-12])
    assert sampling_times(t, clock, 1.2, "fall") == pytest.approx([600e-12])
    assert sampling_times(t, clock, 1.2, "both") == pytest.approx([100e-12, 600e-12, 1100e-12])


def test_digitise_thresholds():
    values = [1.19, 0.85, 0.83, 0.60, 0.37, 0.35, 0.01]
    assert list(digitise(values, 1.2)) == [1, 1, UNDECIDED, UNDECIDED, UNDECIDED, 0, 0]
    assert list(digitise(values, 2.4)) == [UNDECIDED, UNDECIDED, UNDECIDED, 0, 0, 0, 0]


# ==============================================================================
# compare
# ==============================================================================

SENT = np.tile(prbs(7, 127), 3)


def test_compare_clean_stream():
    result = compare(SENT, SENT[40:210])
    assert result == (0, 170, 40)
    assert result.found


def test_compare_three_planted_errors():
    received = SENT[40:210].astype(np.int8)
    received[[3, 77, 160]] ^= 1
    errors, bits, offset = compare(SENT, received)
    assert (errors, bits, offset) == (3, 170, 40)


def test_compare_undecided_counts_as_error():
    received = SENT[40:210].astype(np.int8)
    received[[10, 11]] = UNDECIDED
    assert compare(SENT, received) == (2, 170, 40)


def test_compare_skip_drops_start_up():
    received = np.concatenate(([UNDECIDED, 1, 1, 0, UNDECIDED], SENT[90:250]))
    assert compare(SENT, received, skip=5) == (0, 160, 90)


def test_compare_alignment_limit_is_one_eighth():
    rng = np.random.default_rng(7)
    flips = rng.choice(160, size=22, replace=False)
    received = SENT[20:180].astype(np.int8)
    received[flips[:20]] ^= 1
    assert compare(SENT, received) == (20, 160, 20)
    received[flips[20:]] ^= 1
    assert compare(SENT, received) == (160, 160, -1)


def test_compare_inverted_stream_is_all_errors():
    result = compare(SENT, 1 - SENT[40:210])
    assert result == (170, 170, -1)
    assert not result.found


def test_compare_random_stream_is_all_errors():
    rng = np.random.default_rng(3)
    received = rng.integers(0, 2, 170)
    assert compare(SENT, received) == (170, 170, -1)


def test_compare_tie_between_windows_is_not_found():
    rng = np.random.default_rng(11)
    received = rng.integers(0, 2, 16)
    first = received.copy()
    first[3] ^= 1
    second = received.copy()
    second[9] ^= 1
    filler = 1 - received
    sent = np.concatenate((first, filler, second))
    assert compare(sent, received) == (16, 16, -1)

    # same layout with the second copy worse is one alignment
    second[12] ^= 1
    sent = np.concatenate((first, filler, second))
    assert compare(sent, received) == (1, 16, 0)


@pytest.mark.parametrize("received, skip", [
    ([], 0),
    ([1, 0, 1], 3),
    (np.ones(400, dtype=int), 0),
    ([1, 0, 2], 0),
])
def test_compare_bad_input_fails(received, skip):
    with pytest.raises(ValueError):
        compare(SENT, received, skip)


# ==============================================================================
# eye_height
# ==============================================================================

def test_eye_height_worst_one_first_and_last():
    values = [0.18, -0.20, 0.25, -0.27, 0.30, -0.31, 0.28]
    bits   = [1,     0,    1,     0,    1,     0,    1]
    assert eye_height(values, bits) == pytest.approx(0.18 - (-0.20))
    assert eye_height(values[::-1], bits[::-1]) == pytest.approx(0.38)

    values = [0.30, -0.31, 0.25, -0.27, 0.28, -0.20, 0.18]
    assert eye_height(values, bits) == pytest.approx(0.38)
    assert eye_height(values[::-1], bits[::-1]) == pytest.approx(0.38)


def test_eye_height_closed_is_negative():
    assert eye_height([0.05, -0.10, -0.02, 0.04], [1, 0, 1, 0]) == pytest.approx(-0.06)


def test_eye_height_on_slow_edge():
    # one 700 ps rising edge, seen 250 ps either side of its crossing
    bits = [0, 0, 0, 1, 1, 1, 0, 0]
    t, v = nrz(bits, edges={3: 700e-12})
    times = centres(len(bits))
    values = sample(t, v, times) - MID
    slope = (HIGH - LOW) / 700e-12
    assert eye_height(values, bits[1:-1]) == pytest.approx(2 * slope * 250e-12, rel=1e-9)


@pytest.mark.parametrize("values, bits", [
    ([-0.2, -0.3], [0, 0]),
    ([0.2, 0.3], [1, 1]),
    ([0.2, -0.3, 0.1], [1, 0]),
    ([], []),
    ([0.2, float("nan")], [1, 0]),
])
def test_eye_height_bad_input_fails(values, bits):
    with pytest.raises(ValueError):
        eye_height(values, bits)


# ==============================================================================
# eye_width
# ==============================================================================

def folded_width(shifts):
    """Classic folded-eye width in UI for crossings spread by shifts."""
    spread = max(list(shifts) + [0.0]) - min(list(shifts) + [0.0])
    return (UI - spread) / UI


def width_of(bits, **kwargs):
    t, v = nrz(bits, **kwargs)
    return eye_width(t, v, MID, centres(len(bits)), bits[1:-1], UI)


def test_eye_width_clean_is_one_ui():
    assert width_of(PATTERN) == pytest.approx(1.0, rel=1e-9)


def test_eye_width_late_and_early_crossing():
    shifts = {3: 40e-12, 12: -30e-12}
    assert width_of(PATTERN, shifts=shifts) == pytest.approx(0.86, rel=1e-9)
    assert width_of(PATTERN, shifts=shifts) == pytest.approx(folded_width(shifts.values()), rel=1e-9)


def test_eye_width_narrow_side_left_and_right():
    # a late crossing eats the left margin, an early one the right
    assert width_of(PATTERN, shifts={4: 60e-12}) == pytest.approx(0.88, rel=1e-9)
    assert width_of(PATTERN, shifts={4: -60e-12}) == pytest.approx(0.88, rel=1e-9)
    assert width_of(PATTERN, shifts={4: 60e-12, 11: -20e-12}) == pytest.approx(0.84, rel=1e-9)
    assert width_of(PATTERN, shifts={4: -60e-12, 11: 20e-12}) == pytest.approx(0.84, rel=1e-9)


def test_eye_width_narrowest_bit_first_and_last():
    # left margins, worst on the first and on the last sample
    first = {1: 70e-12, 8: 20e-12, 18: 10e-12}
    last = {1: 10e-12, 8: 20e-12, 18: 70e-12}
    assert width_of(PATTERN, shifts=first) == pytest.approx(0.86, rel=1e-9)
    assert width_of(PATTERN, shifts=last) == pytest.approx(0.86, rel=1e-9)

    # right margins, worst on an early and on the last sample
    early = {3: -70e-12, 8: -20e-12, 19: -10e-12}
    last = {3: -10e-12, 8: -20e-12, 19: -70e-12}
    assert width_of(PATTERN, shifts=early) == pytest.approx(0.86, rel=1e-9)
    assert width_of(PATTERN, shifts=last) == pytest.approx(0.86, rel=1e-9)


def test_eye_width_reference_off_centre():
    # 40 mV above MID with 100 ps rise and 200 ps fall moves rising crossings
    # 10 ps late and falling ones 20 ps early
    bits = PATTERN
    rising = {k: 100e-12 for k in range(1, len(bits)) if bits[k] > bits[k - 1]}
    falling = {k: 200e-12 for k in range(1, len(bits)) if bits[k] < bits[k - 1]}
    t, v = nrz(bits, edges={**rising, **falling})
    width = eye_width(t, v, MID + 0.04, centres(len(bits)), bits[1:-1], UI)
    assert width == pytest.approx(0.94, rel=1e-9)

    # the same reference given as a waveform, or already subtracted
    reference = np.full(len(t), MID + 0.04)
    assert eye_width(t, v, reference, centres(len(bits)), bits[1:-1], UI) == pytest.approx(0.94, rel=1e-9)
    assert eye_width(t, v - reference, 0.0, centres(len(bits)), bits[1:-1], UI) == pytest.approx(0.94, rel=1e-9)
    with pytest.raises(ValueError, match="reference"):
        eye_width(t, v, reference[:-1], centres(len(bits)), bits[1:-1], UI)


def test_eye_width_matches_folded_eye_with_jitter():
    rng = np.random.default_rng(5)
    bits = list(rng.integers(0, 2, 60))
    shifts = {k: float(rng.uniform(-50e-12, 50e-12)) for k in range(1, len(bits))}
    used = [shifts[k] for k in range(1, len(bits)) if bits[k] != bits[k - 1]]
    width = width_of(bits, shifts=shifts)
    assert width == pytest.approx(folded_width(used), rel=1e-2)


def test_eye_width_margins_capped_at_one_ui():
    bits = [1, 1, 1, 1, 1, 1]
    assert width_of(bits) == pytest.approx(2.0)

    # the only crossing is 1.5 UI before the first sample
    bits = [1, 1, 0, 0, 0, 0, 0, 0, 0]
    t, v = nrz(bits)
    times = (np.arange(3, 8) + 0.5) * UI
    assert eye_width(t, v, MID, times, bits[3:8], UI) == pytest.approx(2.0)


def test_eye_width_wrong_side_is_zero():
    # crossing 300 ps late leaves the next sample on the old bit
    assert width_of(PATTERN, shifts={5: 300e-12}) == 0.0


def test_eye_width_sample_near_end_fails():
    t, v = nrz(PATTERN)
    times = (np.arange(0, len(PATTERN) - 1) + 0.5) * UI
    with pytest.raises(ValueError, match="one UI"):
        eye_width(t, v, MID, times, PATTERN[:-1], UI)


def test_eye_width_bits_length_fails():
    t, v = nrz(PATTERN)
    with pytest.raises(ValueError):
        eye_width(t, v, MID, centres(len(PATTERN)), PATTERN[1:], UI)


# ==============================================================================
# energy_pj_per_bit
# ==============================================================================

def test_energy_of_linear_current_on_non_uniform_grid():
    rng = np.random.default_rng(2)
    t = np.unique(np.concatenate(([0.0, 10e-9], rng.uniform(0.0, 10e-9, 300))))
    current = 10e-3 + 1e6 * t
    # mean over 2 to 6 ns is 14 mA
    energy = energy_pj_per_bit(t, current, 1.2, 2e9, 2e-9, 6e-9)
    assert energy == pytest.approx(14e-3 * 1.2 / 2e9 * 1e12, rel=1e-9)
    assert energy == pytest.approx(8.4, rel=1e-9)


def test_energy_of_pulsed_current():
    # 4 mA with 16 mA pulses of 250 ps mean area every ns, so 8 mA mean
    corners_t, corners_i = [], []
    for period in range(8):
        start = period * 1e-9
        corners_t += [start, start + 200e-12, start + 210e-12, start + 450e-12, start + 460e-12]
        corners_i += [4e-3, 4e-3, 20e-3, 20e-3, 4e-3]
    corners_t.append(8e-9)
    corners_i.append(4e-3)
    rng = np.random.default_rng(4)
    t = np.unique(np.concatenate((corners_t, rng.uniform(0.0, 8e-9, 500))))
    current = np.interp(t, corners_t, corners_i)
    energy = energy_pj_per_bit(t, current, 1.2, 2e9, 1e-9, 7e-9)
    assert energy == pytest.approx(4.8, rel=1e-9)


@pytest.mark.parametrize("start, stop", [
    (-1e-9, 5e-9),
    (2e-9, 11e-9),
    (6e-9, 2e-9),
    (3e-9, 3e-9),
])
def test_energy_window_outside_fails(start, stop):
    t = np.linspace(0.0, 10e-9, 101)
    with pytest.raises(ValueError):
        energy_pj_per_bit(t, np.full(101, 5e-3), 1.2, 2e9, start, stop)


def test_energy_negative_mean_fails():
    t = np.linspace(0.0, 10e-9, 101)
    with pytest.raises(ValueError, match="negative"):
        energy_pj_per_bit(t, np.full(101, -5e-3), 1.2, 2e9, 1e-9, 9e-9)


# ------------------------------------------------------------------------------
# Edge time
# ------------------------------------------------------------------------------
def test_edge_time_of_linear_edges():
    # a linear rail-to-rail edge of 100 ps spends 60 ps between 20 and 80 %
    t, v = nrz([0, 1, 1, 0, 1, 0, 0, 1], edge=100e-12)
    assert edge_time(t, v) == pytest.approx(60e-12, rel=1e-6)


def test_edge_time_takes_the_median_of_rises_and_falls():
    # three slow rises against two fast falls: the median is a rise
    bits = [0, 1, 0, 1, 0, 1]
    edges = {1: 200e-12, 3: 200e-12, 5: 200e-12, 2: 50e-12, 4: 50e-12}
    t, v = nrz(bits, edges=edges)
    assert edge_time(t, v) == pytest.approx(120e-12, rel=1e-6)
    swapped = {k: (50e-12 if e == 200e-12 else 200e-12) for k, e in edges.items()}
    t, v = nrz(bits, edges=swapped)
    assert edge_time(t, v) == pytest.approx(30e-12, rel=1e-6)


def test_edge_time_fails_on_a_flat_or_garbled_waveform():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(ValueError):
        edge_time(t, np.full_like(t, MID))
    with pytest.raises(ValueError):
        edge_time(t, np.r_[np.full(10, LOW), np.nan])
    with pytest.raises(ValueError):
        edge_time(t, np.linspace(LOW, HIGH, 11), low=0.8, high=0.2)


# ------------------------------------------------------------------------------
# Wiring capacitance of an extracted netlist
# ------------------------------------------------------------------------------
def test_spice_number_scales():
    assert spice_number("2.5f") == pytest.approx(2.5e-15)
    assert spice_number("0.5fF") == pytest.approx(0.5e-15)
    assert spice_number("1e-15") == pytest.approx(1e-15)
    assert spice_number("3MEG") == pytest.approx(3e6)
    assert spice_number("3m") == pytest.approx(3e-3)


@pytest.mark.parametrize("text", ["", "f", "1.2.3f", "abc", "1f2"])
def test_spice_number_garbled_fails(text):
    with pytest.raises(ValueError):
        spice_number(text)


def test_net_capacitance_sums_the_net():
    text = (CASES / "extracted_driver.spice").read_text()
    # 10 f to ground, 2.5 f written with the net second, 0.5 f as c=
    assert net_capacitance(text, "tx_driver", "pad") == pytest.approx(13.0e-15)
    assert net_capacitance(text, "tx_driver", "tail") == pytest.approx(7.0e-15)
    assert net_capacitance(text, "tx_other", "pad") == pytest.approx(100e-15)


def test_net_capacitance_schematic_fails():
    text = ".subckt tx_driver pad vdd vss\nxr pad vdd vss rppd w=4u l=5.9u\n.ends\n"
    with pytest.raises(ValueError, match="not an extracted"):
        net_capacitance(text, "tx_driver", "pad")


@pytest.mark.parametrize("text, message", [
    (".subckt tx_bias iref vss\nC1 iref vss 1f\n.ends\n", "not found"),
    (".subckt tx_driver pad vss\nC1 pad vss 1f\n", "no .ends"),
    (".subckt tx_driver pad vss\nC1 pad vss one\n.ends\n", "not a SPICE number"),
    (".subckt tx_driver pad vss\nC1 pad vss\n.ends\n", "too short"),
])
def test_net_capacitance_garbled_fails(text, message):
    with pytest.raises(ValueError, match=message):
        net_capacitance(text, "tx_driver", "pad")


# ==============================================================================
# spacing_pct
# ==============================================================================

GRID = np.linspace(0, 10e-9, 10001)


def clock(period, duty, delay, edge=20e-12):
    """Trapezoid clock on GRID, high for duty of the period between its mid-swing points."""
    times, values = [0.0], [0.0]
    for rise in delay + np.arange(int((GRID[-1] - delay) / period)) * period:
        fall = rise + duty * period
        times += [rise - edge / 2, rise + edge / 2, fall - edge / 2, fall + edge / 2]
        values += [0.0, 1.2, 1.2, 0.0]
    return GRID, np.interp(GRID, times, values)


def test_spacing_of_one_clock_is_its_duty():
    period = 1e-9
    for duty in (0.42, 0.58):
        t, v = clock(period, duty, 0.3e-9)
        assert spacing_pct(t, v, v, 0.6, period, "fall") == pytest.approx(100 * duty, abs=0.01)


def test_spacing_of_a_pair_in_both_orders():
    period = 1e-9
    t, cks = clock(period, 0.45, 0.2e-9)
    _, cksb = clock(period, 0.45, 0.2e-9 + 0.53e-9)
    assert spacing_pct(t, cks, cksb, 0.6, period) == pytest.approx(53.0, abs=0.01)
    assert spacing_pct(t, cksb, cks, 0.6, period) == pytest.approx(47.0, abs=0.01)


def test_spacing_needs_its_crossings():
    period = 1e-9
    t, v = clock(period, 0.5, 0.2e-9)
    with pytest.raises(ValueError, match="no rise"):
        spacing_pct(t, v, np.zeros(len(t)), 0.6, period)
    with pytest.raises(ValueError, match="direction"):
        spacing_pct(t, v, v, 0.6, period, "both")
    with pytest.raises(ValueError, match="period"):
        spacing_pct(t, v, v, 0.6, 0.0)
    garbled = v.copy()
    garbled[10] = np.nan
    with pytest.raises(ValueError):
        spacing_pct(t, garbled, v, 0.6, period)
