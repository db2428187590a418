# ==============================================================================
# test_code_law.py  carry steps of a code law
# ==============================================================================
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import code_law  # noqa: E402


def log(values, name="duty"):
    lines = [f"{name}_code{code} = {value}" for code, value in values.items()]
    return "Note: run 3\n" + "\n".join(lines) + "\nduty_min_pct = 38.26\n"


def straight(full, step=0.4, start=38.0, carries=(), carry_steps=()):
    """Codes 0, full and both sides of each carry on a straight law, then
    the carry steps set to the given multiples of the mean step."""
    law = {0: start, full: start + full * step}
    for carry, multiple in zip(carries, carry_steps):
        law[carry - 1] = start + (carry - 0.5) * step - multiple * step / 2
        law[carry] = law[carry - 1] + multiple * step
    return law


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------
def test_straight_law_steps_one_mean_step():
    law = code_law.read_law(log(straight(63, carries=[32], carry_steps=[1.0])), "duty")
    largest, smallest, rising = code_law.carry_figures(law, 63, [32])
    assert (largest, smallest, rising) == (pytest.approx(1.0), pytest.approx(1.0), 1)


def test_carry_of_twice_the_mean_step():
    law = straight(63, carries=[32], carry_steps=[2.0])
    largest, smallest, _ = code_law.carry_figures(law, 63, [32])
    assert largest == pytest.approx(2.0)
    assert smallest == pytest.approx(2.0)


def test_rx_clk_figures_at_tt():
    law = {0: 38.26, 31: 51.08, 32: 51.324, 63: 63.13}
    largest, smallest, rising = code_law.carry_figures(law, 63, [32])
    mean = (63.13 - 38.26) / 63
    assert largest == pytest.approx(0.244 / mean)
    assert smallest == pytest.approx(0.244 / mean)
    assert rising == 1


@pytest.mark.parametrize("steps", [(0.6, 1.3, 1.0), (1.3, 1.0, 0.6), (1.0, 0.6, 1.3)])
def test_worst_carries_in_any_order(steps):
    law = straight(127, carries=[32, 64, 96], carry_steps=steps)
    largest, smallest, rising = code_law.carry_figures(law, 127, [32, 64, 96])
    assert largest == pytest.approx(1.3)
    assert smallest == pytest.approx(0.6)
    assert rising == 1


# ------------------------------------------------------------------------------
# Laws that do not rise
# ------------------------------------------------------------------------------
def test_falling_law_is_not_rising():
    law = {code: -value for code, value in straight(63, carries=[32], carry_steps=[1.0]).items()}
    largest, smallest, rising = code_law.carry_figures(law, 63, [32])
    assert largest == pytest.approx(1.0)
    assert rising == 0


def test_carry_that_steps_back():
    law = straight(63, carries=[32], carry_steps=[-0.5])
    largest, smallest, rising = code_law.carry_figures(law, 63, [32])
    assert largest == pytest.approx(-0.5)
    assert rising == 0


def test_dip_away_from_the_carry():
    law = straight(127, carries=[32, 64], carry_steps=[1.0, 1.0])
    law[63] = law[31] - 0.1
    law[64] = law[63] + 0.4
    assert code_law.carry_figures(law, 127, [32, 64])[2] == 0


# ------------------------------------------------------------------------------
# Missing or garbled input
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("text", [
    "",
    "duty_code0 = 38.2\nduty_code31 = 50.9\nduty_code63 = 63.1\n",
    "duty_code0 = 38.2\nduty_code31 = 50.9\nduty_code32 = 51.1\n",
    "duty_code0 = 38.2\nduty_code31 = 50.9\nduty_code32 = 51.1\nduty_code63 = 63.1\nduty_code0 = 38.3\n",
    "duty_code0 = 38.2\nduty_code31 = 50.9x\nduty_code32 = 51.1\nduty_code63 = 63.1\n",
    "duty_code0 = 38.2\nduty_code31 = nan\nduty_code32 = 51.1\nduty_code63 = 63.1\n",
    "duty_code0 = 38.2\nduty_code31 = 50.9\nduty_code32 = 51.1\nduty_code63 = 38.2\n",
])
def test_missing_or_garbled_law_fails(text):
    with pytest.raises(code_law.LawError):
        code_law.carry_figures(code_law.read_law(text, "duty"), 63, [32])


def test_carry_outside_the_codes_fails():
    law = straight(63, carries=[32], carry_steps=[1.0]) | {64: 70.0, 65: 70.4}
    with pytest.raises(code_law.LawError):
        code_law.carry_figures(law, 63, [65])


def test_post_script_prints_figures(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text(log(straight(63, carries=[32], carry_steps=[0.6])))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert code_law.main(["code_law.py", "duty", "63", "32"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["duty_carry_max"]) == pytest.approx(0.6, abs=1e-4)
    assert float(printed["duty_carry_min"]) == pytest.approx(0.6, abs=1e-4)
    assert printed["duty_rising"] == "1"


def test_post_script_without_log_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert code_law.main(["code_law.py", "duty", "63", "32"]) != 0
