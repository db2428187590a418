# ==============================================================================
# test_dcc.py  duty corrector table and edge spacing on known signals
# ==============================================================================
import re
from pathlib import Path

import numpy as np
import pytest

from biaxo import dcc, model
from biaxo.measure import read_wrdata

CASES = Path(__file__).parent / "cases"
VDD = 1.2
T = dcc.PERIOD
DELAY = 300e-12
EDGE = 30e-12


def clocks(duties, first=dcc.SWEEP_START, swing=1.0):
    """cks and cksb, complementary, one period a duty; cksb rises duty x T after cks."""
    corners = {"cks": ([0.0], [0.0]), "cksb": ([0.0], [swing * VDD])}

    def edge(name, centre, rising):
        times, values = corners[name]
        low, high = 0.0, swing * VDD
        times += [centre - EDGE / 2, centre + EDGE / 2]
        values += [low, high] if rising else [high, low]

    for k, duty in enumerate(duties):
        opening = first + k * T + DELAY
        edge("cks", opening, True)
        edge("cksb", opening, False)
        edge("cksb", opening + duty / 100 * T, True)
        edge("cks", opening + duty / 100 * T, False)
    stop = first + (len(duties) + 1) * T
    edge("cks", first + len(duties) * T + DELAY, True)
    grid = np.unique(np.concatenate([np.linspace(0.0, stop, 20000)] +
                                    [corners[name][0] for name in corners]))
    wave = {"time": grid}
    for name, (times, values) in corners.items():
        wave[f"v({name})"] = np.interp(grid, times + [stop], values + [values[-1]])
    return wave


def sweep(duties):
    """Waveform of a table run, each code's first period at the given duty."""
    per_period = []
    for duty in duties:
        per_period += [duty] * dcc.PERIODS_PER_CODE
    return clocks(per_period)


# ------------------------------------------------------------------------------
# Edge spacing
# ------------------------------------------------------------------------------
def test_spacing_known_answer():
    wave = clocks([45.0, 45.0, 45.0])
    duty = dcc.spacing_pct(wave["time"], wave["v(cks)"], wave["v(cksb)"], VDD, dcc.SWEEP_START)
    assert duty == pytest.approx(45.0, abs=0.01)


def test_spacing_swapped_clocks_read_the_other_side():
    wave = clocks([45.0, 45.0, 45.0])
    shifted = dcc.SWEEP_START + 45.0 / 100 * T
    duty = dcc.spacing_pct(wave["time"], wave["v(cksb)"], wave["v(cks)"], VDD, shifted)
    assert duty == pytest.approx(55.0, abs=0.01)


def test_spacing_missing_cksb_edge_fails():
    wave = clocks([45.0, 45.0, 45.0])
    wave["v(cksb)"] = np.zeros_like(wave["time"])
    with pytest.raises(dcc.DutyError, match="cksb rising edges"):
        dcc.spacing_pct(wave["time"], wave["v(cks)"], wave["v(cksb)"], VDD, dcc.SWEEP_START)


def test_spacing_half_swing_fails():
    wave = clocks([45.0, 45.0, 45.0], swing=0.55)
    with pytest.raises(dcc.DutyError, match="rail to rail"):
        dcc.spacing_pct(wave["time"], wave["v(cks)"], wave["v(cksb)"], VDD, dcc.SWEEP_START)


def test_spacing_lost_cks_edge_fails():
    wave = clocks([45.0, 45.0, 45.0])
    t = wave["time"]
    gap = (t > dcc.SWEEP_START + T + DELAY - 100e-12) & (t < dcc.SWEEP_START + 2 * T + DELAY - 100e-12)
    wave["v(cks)"][gap] = 0.0
    with pytest.raises(dcc.DutyError, match="cks period"):
        dcc.spacing_pct(t, wave["v(cks)"], wave["v(cksb)"], VDD, dcc.SWEEP_START)


def test_spacing_no_cks_edge_in_window_fails():
    wave = clocks([45.0])
    with pytest.raises(dcc.DutyError, match="0 cks rising edges"):
        dcc.spacing_pct(wave["time"], wave["v(cks)"], wave["v(cksb)"], VDD, dcc.SWEEP_START + 5 * T)


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("direction", [1, -1])
def test_table_gives_each_code_its_own_period(direction):
    duties = 40.0 + direction * 0.9 * np.arange(len(dcc.SWEPT_CODES))
    table = dcc.read_table(sweep(duties), VDD)
    assert [row[0] for row in table] == list(dcc.SWEPT_CODES)
    assert [row[1] for row in table] == pytest.approx(list(duties), abs=0.01)


def test_table_reads_the_first_period_after_a_change():
    per_period = []
    for index in range(len(dcc.SWEPT_CODES)):
        per_period += [44.0 + index, 30.0]
    table = dcc.read_table(clocks(per_period), VDD)
    assert table[3][1] == pytest.approx(47.0, abs=0.01)


def test_table_names_the_code_that_failed():
    duties = [45.0] * len(dcc.SWEPT_CODES)
    wave = sweep(duties)
    t = wave["time"]
    late = t > dcc.segment_start(5)
    wave["v(cksb)"][late] = 0.0
    with pytest.raises(dcc.DutyError, match=f"code {dcc.SWEPT_CODES[5]}:"):
        dcc.read_table(wave, VDD)


def test_table_from_a_garbled_file_fails():
    with pytest.raises(ValueError):
        read_wrdata(CASES / "wrdata_bad_number.txt", ["time", "v(cks)", "v(cksb)"])
    with pytest.raises(FileNotFoundError):
        read_wrdata(CASES / "no_such_table.txt", ["time", "v(cks)", "v(cksb)"])


@pytest.mark.parametrize("low, high", [(40.0, 48.0), (48.0, 40.0)])
def test_duty_between_swept_codes(low, high):
    table = [[0, 30.0], [4, low], [8, high]]
    assert dcc.duty_at(table, 5) == pytest.approx(low + (high - low) / 4)
    assert dcc.duty_at(table, 4) == pytest.approx(low)


def test_duty_outside_or_unsorted_table_fails():
    with pytest.raises(dcc.DutyError, match="outside"):
        dcc.duty_at([[0, 30.0], [4, 40.0]], 5)
    with pytest.raises(dcc.DutyError, match="rise"):
        dcc.duty_at([[4, 40.0], [0, 30.0]], 2)
    with pytest.raises(dcc.DutyError, match="rise"):
        dcc.duty_at([], 2)


# ------------------------------------------------------------------------------
# Final run
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("before, last", [(49.0, 49.1), (49.1, 49.0)])
def test_settled_duty_is_the_last_period(before, last):
    per_period = [40.0] * (dcc.FINAL_PERIODS - 3) + [before, last, 60.0]
    assert dcc.settled_pct(clocks(per_period), VDD) == pytest.approx(last, abs=0.01)


def test_unsettled_duty_fails():
    per_period = [40.0] * (dcc.FINAL_PERIODS - 3) + [49.0, 50.0, 50.0]
    with pytest.raises(dcc.DutyError, match="not settled"):
        dcc.settled_pct(clocks(per_period), VDD)


# ------------------------------------------------------------------------------
# Decks and the model's table
# ------------------------------------------------------------------------------
def pwl_points(line):
    values = [float(value) for value in re.search(r"pwl\((.*)\)", line).group(1).split()]
    return np.array(values[0::2]), np.array(values[1::2])


@pytest.mark.parametrize("duty_in", [42.0, 58.0])
def test_forwarded_clock_duty_at_mid_supply(duty_in):
    times, values = pwl_points(dcc.forwarded_clock(duty_in, 2e-9, 3, VDD)[0])
    grid = np.linspace(0.0, times[-1], 200001)
    wave = np.interp(grid, times, values)
    rises = grid[1:][(wave[:-1] < VDD / 2) & (wave[1:] >= VDD / 2)]
    falls = grid[1:][(wave[:-1] >= VDD / 2) & (wave[1:] < VDD / 2)]
    assert (falls[0] - rises[0]) / T * 100 == pytest.approx(duty_in, abs=0.05)
    assert rises[1] - rises[0] == pytest.approx(T)


def test_code_sources_step_each_bit():
    lines = dcc.code_sources([(0.0, 5), (10e-9, 58)], VDD)
    for bit, line in enumerate(lines):
        if "pwl" in line:
            times, values = pwl_points(line)
            before, after = np.interp([5e-9, 20e-9], times, values)
        else:
            before = after = float(line.split()[-1])
        assert before == pytest.approx(VDD * ((5 >> bit) & 1))
        assert after == pytest.approx(VDD * ((58 >> bit) & 1))


def test_detector_found_in_netlist():
    assert dcc.has_detector("* cells\n.SUBCKT rx_dutydet cks cksb ck swap q vdd vss\n")
    assert not dcc.has_detector(".subckt rx_dutydet_unit a b\n* rx_dutydet\n")


@pytest.mark.parametrize("duty_in", [42.0, 50.0, 58.0])
def test_model_answers_the_swept_table(duty_in):
    base = model.load_params(CASES / "model_tt.json")
    table = [[0, 35.0], [32, 48.0], [63, 61.0]]
    params = dcc.model_params(base, table)
    lane = model.Slice(params)
    assert lane.duty_pct(16, duty_in) == pytest.approx(41.5)
    assert lane.duty_pct(63, duty_in) == pytest.approx(61.0)
