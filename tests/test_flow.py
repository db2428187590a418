# ==============================================================================
# test_flow.py  route and timing report readers of the flow script
# ==============================================================================
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "flow"

spec = importlib.util.spec_from_file_location("flow_script", ROOT / "flow" / "flow.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)


def write(folder, name, text):
    path = folder / name
    path.write_text(text)
    return path


# ==============================================================================
# Detailed-route violations
# ==============================================================================

def test_three_violations_counted():
    report = CASES / "route_drc_three.rpt"
    log = CASES / "route_three.log"
    assert flow.route_violations(report, log) == 3


def test_clean_route_is_zero(tmp_path):
    report = write(tmp_path, "drc.rpt", "")
    log = write(tmp_path, "route.log", (CASES / "route_three.log").read_text()
                .replace("Number of violations = 3.", "Number of violations = 0."))
    assert flow.route_violations(report, log) == 0


def test_report_and_log_disagreeing_fails(tmp_path):
    log = write(tmp_path, "route.log", (CASES / "route_three.log").read_text()
                .replace("Number of violations = 3.", "Number of violations = 0."))
    with pytest.raises(flow.FlowError, match="holds 3"):
        flow.route_violations(CASES / "route_drc_three.rpt", log)


def test_missing_route_report_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="no detailed-route report"):
        flow.route_violations(tmp_path / "absent.rpt", CASES / "route_three.log")


def test_log_without_count_fails(tmp_path):
    report = write(tmp_path, "drc.rpt", "")
    log = write(tmp_path, "route.log", "[INFO DRT-0194] Start detail routing.\n")
    with pytest.raises(flow.FlowError, match="no violation count"):
        flow.route_violations(report, log)


def test_garbled_route_report_fails(tmp_path):
    report = write(tmp_path, "drc.rpt", "Segmentation fault (core dumped)\n")
    with pytest.raises(flow.FlowError, match="unparsed line"):
        flow.route_violations(report, CASES / "route_three.log")


# ==============================================================================
# Timing figures
# ==============================================================================

def test_timing_figures_read_with_sign():
    figures = flow.timing_figures((CASES / "timing_slow.log").read_text())
    assert figures["setup_slack_ns"] == pytest.approx(0.4127)
    assert figures["hold_slack_ns"] == pytest.approx(-0.0215)
    assert figures["cell_count"] == 17342
    assert figures["core_area_um2"] == pytest.approx(479210.5)
    assert figures["utilisation_pct"] == pytest.approx(51.37)


def test_missing_timing_figure_fails():
    text = (CASES / "timing_slow.log").read_text()
    text = "\n".join(line for line in text.splitlines() if "hold_slack_ns" not in line)
    with pytest.raises(flow.FlowError, match="lacks hold_slack_ns"):
        flow.timing_figures(text)


def test_garbled_timing_figure_fails():
    text = (CASES / "timing_slow.log").read_text().replace("setup_slack_ns 0.4127",
                                                           "setup_slack_ns INF")
    with pytest.raises(flow.FlowError, match="unparsed figure line"):
        flow.timing_figures(text)


def test_figure_printed_twice_fails():
    text = (CASES / "timing_slow.log").read_text() + "figure setup_slack_ns -1.0000\n"
    with pytest.raises(flow.FlowError, match="printed twice"):
        flow.timing_figures(text)


def test_empty_timing_log_fails():
    with pytest.raises(flow.FlowError, match="lacks"):
        flow.timing_figures("")
