# ==============================================================================
# test_lane.py  lane bench's forwarded clock and its input duty
# ==============================================================================
import importlib.util
import re
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]

_spec = importlib.util.spec_from_file_location("lane", ROOT / "benches" / "lane.py")
lane = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(lane)

PULSE = re.compile(r"pulse\(([^)]*)\)")


def high_time(line):
    """Time between the mid-swing points of a pulse source's rise and fall."""
    low, high, delay, rise, fall, width, period = (float(field) for field in
                                                   PULSE.search(line).group(1)
                                                   .replace("p", "e-12").split())
    return width + rise / 2 + fall / 2, period


@pytest.mark.parametrize("duty", [42.0, 50.0, 58.0])
def test_forwarded_clock_is_high_for_its_duty(duty):
    lines = lane.forwarded_clock(1.2, 300e-12, duty)
    time, period = high_time(next(line for line in lines if line.startswith("vfwd")))
    assert period == pytest.approx(1e-9)
    assert time == pytest.approx(duty / 100 * 1e-9, abs=1e-15)


def test_forwarded_clock_is_at_mid_swing_at_the_given_time():
    lines = lane.forwarded_clock(1.2, 300e-12)
    assert "pulse(0 1.2 2.75e-10 50p 50p 4.5e-10 1e-09)" in lines[1]


def square(t, rising, period, vdd):
    return np.where(((t - rising) % period) < period / 2, vdd, 0.0)


@pytest.mark.parametrize("after_ps", [250.0, 120.0, 380.0])
def test_clock_after_pad_known_phase(after_ps):
    t = np.arange(0, 40e-9, 1e-12)
    pad = 1.1 + 0.05 * np.sin(2 * np.pi * (t - 100e-12) / 1e-9)
    clock = square(t, 100e-12 + after_ps * 1e-12, 1e-9, 1.2)
    assert lane.clock_after_pad(t, pad, clock, 1.2) == pytest.approx(after_ps, abs=2.0)


def test_clock_after_pad_is_the_clock_after_the_pad_not_before():
    t = np.arange(0, 40e-9, 1e-12)
    pad = 1.1 + 0.05 * np.sin(2 * np.pi * (t - 100e-12) / 1e-9)
    clock = square(t, 100e-12 - 100e-12, 1e-9, 1.2)
    assert lane.clock_after_pad(t, pad, clock, 1.2) == pytest.approx(400.0, abs=2.0)


def test_clock_after_pad_without_clock_edges_fails():
    t = np.arange(0, 10e-9, 1e-12)
    pad = 1.1 + 0.05 * np.sin(2 * np.pi * t / 1e-9)
    with pytest.raises(lane.LaneError):
        lane.clock_after_pad(t, pad, np.zeros(len(t)), 1.2)


def test_input_duty_from_the_parameter():
    assert lane.input_duty({}) == 50.0
    assert lane.input_duty({"SIGNOFF_DUTY_IN": ""}) == 50.0
    assert lane.input_duty({"SIGNOFF_DUTY_IN": "58.0"}) == 58.0
    assert lane.input_duty({"SIGNOFF_DUTY_IN": "42"}) == 42.0


@pytest.mark.parametrize("text", ["58%", "abc", "nan", "41.9", "58.1", "0.58"])
def test_input_duty_refuses_a_bad_parameter(text):
    with pytest.raises(lane.LaneError):
        lane.input_duty({"SIGNOFF_DUTY_IN": text})
