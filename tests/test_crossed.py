# ==============================================================================
# test_crossed.py  crossed-corner run collection
# ==============================================================================
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import crossed  # noqa: E402

ROWS = [{"name": "des_setup", "short": "setup_margin_ps", "min": 100, "unit": "ps"},
        {"name": "des_hold", "short": "hold_margin_ps", "min": 100, "unit": "ps"}]


def log(errors=0):
    return ("Note: Simulation executed from .control section\n"
            "errors = 0.000000e+00\n"
            f"errors = {errors:e}\n"
            "bits = 6.000000e+01\n"
            "setup_margin_ps = 1.805000e+02\n"
            "tran3.hold_margin_ps = 9.525000e+01\n"
            "xdut.x1 1.14\n")


def output(setup="met on the schematic", hold="met on the schematic", errors=0):
    return (f"rx_des ss_cold: setup_margin_ps=180.5, hold_margin_ps=95.25, errors={errors}, bits=60\n"
            f"row des_setup, {setup}: 180.5 ps (at least 100) at ss_cold\n"
            f"row des_hold, {hold}: 95.25 ps (at least 100) at ss_cold\n"
            "Not a sign-off.\n")


def test_figures_and_verdicts():
    figures, verdicts = crossed.parse(output(), log(), "rx_des", "ss_cold", ROWS)
    assert figures == {"setup_margin_ps": 180.5, "hold_margin_ps": 95.25, "errors": 0, "bits": 60}
    assert verdicts["des_hold"][0] == "met on the schematic"


@pytest.mark.parametrize("setup, hold", [("met on the schematic", "missed on the schematic"),
                                         ("missed on the schematic", "met on the schematic")])
def test_one_missed_row_in_either_place(setup, hold):
    result = crossed.judge(1, output(setup, hold), log(), "rx_des", "ss_cold", ROWS)
    assert result["status"] == "complete"
    assert sorted(result["rows"].values()) == ["met", "missed"]
    assert result["rows"]["des_setup"] == ("met" if setup.startswith("met") else "missed")
    assert crossed.block_status({("rx_des", "ss_cold"): result}, "rx_des", "ss_cold") == "missed"


def test_figure_printed_twice_is_a_span():
    text = output().replace("bits=60", "bits=60, duty_pct=49.87..50.12")
    deck = log() + "duty_pct = 5.012e+01\nduty_pct = 4.987e+01\n"
    figures, _ = crossed.parse(text, deck, "rx_des", "ss_cold", ROWS)
    assert figures["duty_pct"] == [49.87, 50.12]
    assert crossed.value_text(figures["duty_pct"]) == "49.87..50.12"


def test_bit_errors_miss_with_rows_met():
    result = crossed.judge(0, output(errors=3), log(errors=3), "rx_des", "ss_cold", ROWS)
    assert result["figures"]["errors"] == [0, 3]
    assert result["rows"]["rx_des.errors"] == "missed"


def test_every_row_met_is_met():
    result = crossed.judge(0, output(), log(), "rx_des", "ss_cold", ROWS)
    assert result["status"] == "complete"
    assert crossed.block_status({("rx_des", "ss_cold"): result}, "rx_des", "ss_cold") == "met"


@pytest.mark.parametrize("text, deck", [
    ("", log()),
    (output().replace("rx_des ss_cold:", "rx_des ff_hot:"), log()),
    (output().replace("hold_margin_ps=95.25", "hold_margin_ps"), log()),
    (output().replace("bits=60", "ngspice: Error: no such vector"), log()),
    ("rx_des ss_cold: ngspice: Error: Transient op failed\n", log()),
    (output().replace("row des_hold, met on the schematic: 95.25 ps (at least 100) at ss_cold\n", ""),
     log()),
    (output(), ""),
    (output(), log().replace("bits = 6.000000e+01", "bits = nan")),
    (output(), log().replace("bits = 6.000000e+01\n", "")),
])
def test_missing_or_garbled_output_raises(text, deck):
    with pytest.raises(ValueError):
        crossed.parse(text, deck, "rx_des", "ss_cold", ROWS)
    assert crossed.judge(0, text, deck, "rx_des", "ss_cold", ROWS)["status"] == "failed"


def test_shortened_list_is_read_from_the_log():
    text = output().replace(", errors=0, bits=60", ", errors=0 and 1 more")
    figures, _ = crossed.parse(text, log(), "rx_des", "ss_cold", ROWS)
    assert figures["bits"] == 60


def test_unmeasured_row_fails():
    text = output(hold="not measured")
    assert crossed.judge(1, text, log(), "rx_des", "ss_cold", ROWS)["status"] == "failed"


@pytest.mark.parametrize("returncode", [1, 2, -9, None])
def test_exit_without_a_missed_row_fails(returncode):
    assert crossed.judge(returncode, output(), log(), "rx_des", "ss_cold", ROWS)["status"] == "failed"


def test_run_not_made_fails(tmp_path):
    result = crossed.collect(tmp_path, "rx_des", "ss_cold", ROWS)
    assert result["status"] == "failed"


def test_configuration():
    benches, corners, rows, sources = crossed.load(crossed.ROOT / crossed.CONFIG)
    assert len(benches) == 9 and len(corners) == 6
    assert "cells/rx_des.spice" in sources and "benches/rx_des.sp" in sources
    assert {corner["name"] for corner in corners}.isdisjoint({"tt", "slow", "fast"})
    assert set(rows) <= set(benches)
