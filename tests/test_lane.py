# ==============================================================================
# test_lane.py  lane bench's forwarded clock and its input duty
# ==============================================================================
import importlib.util
import re
from pathlib import Path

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


def test_forwarded_clock_at_50_is_the_deck_as_before():
    lines = lane.forwarded_clock(1.2, 300e-12)
    assert "pulse(0 1.2 3e-10 50p 50p 4.5e-10 1e-09)" in lines[1]


def test_input_duty_from_the_parameter():
    assert lane.input_duty({}) == 50.0
    assert lane.input_duty({"SIGNOFF_DUTY_IN": ""}) == 50.0
    assert lane.input_duty({"SIGNOFF_DUTY_IN": "58.0"}) == 58.0
    assert lane.input_duty({"SIGNOFF_DUTY_IN": "42"}) == 42.0


@pytest.mark.parametrize("text", ["58%", "abc", "nan", "41.9", "58.1", "0.58"])
def test_input_duty_refuses_a_bad_parameter(text):
    with pytest.raises(lane.LaneError):
        lane.input_duty({"SIGNOFF_DUTY_IN": text})
