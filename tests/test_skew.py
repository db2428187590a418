# ==============================================================================
# test_skew.py  neighbour skew of the model and its sweep
# ==============================================================================
from pathlib import Path

import numpy as np
import pytest

from biaxo import model, skew

TYPICAL = Path(__file__).parent / "cases" / "model_tt.json"
UI = model.UI


@pytest.fixture(scope="module")
def params():
    return model.load_params(TYPICAL)


def test_default_skew_is_the_design_value(params):
    assert model.NEIGHBOUR_SKEW == pytest.approx(250e-12)
    steps = model.Slice(params).steps(0)
    lag = params["driver"]["edges"][0]["dd_lag_ps"] * 1e-12
    assert steps["a_main"][2] == pytest.approx(250e-12)
    assert steps["b_post"][2] == pytest.approx(250e-12 + UI + lag)
    assert model.Lane(params).slice.skew == pytest.approx(250e-12)
    assert model.Lane(params, skew=-75e-12).slice.skew == pytest.approx(-75e-12)


def test_skew_delays_the_fext_and_nothing_else(params):
    # neighbours 100 ps later put the same FEXT 100 ps later at the sampler
    early = model.Slice(params, skew=0.0)
    late = model.Slice(params, skew=100e-12)
    phase = 400e-12
    assert model.source_cursors(late, 0, "a_main", phase + 100e-12) == pytest.approx(
        model.source_cursors(early, 0, "a_main", phase), abs=1e-12)
    assert model.source_cursors(late, 0, "a_main", phase) != pytest.approx(
        model.source_cursors(early, 0, "a_main", phase), abs=1e-5)
    assert model.source_cursors(late, 0, "main", phase) == pytest.approx(
        model.source_cursors(early, 0, "main", phase), abs=1e-12)


def test_fext_on_the_next_bit_is_a_miss(params):
    # at the design skew the taps reach the FEXT; half a UI early it falls
    # on the neighbour's next bit, which no tap carries
    design = skew.point(params, 250)
    early = skew.point(params, -250)
    assert design["trained_db"] > skew.ROW_DB
    assert early["trained_db"] < skew.ROW_DB
    assert early["optimum_db"] < skew.ROW_DB
    assert abs(design["trained_db"] - design["optimum_db"]) < 2


def rows(values):
    return [{"skew_ps": value, "edge": 0, "margin": 20, "trained_db": db, "optimum_edge": 0,
             "optimum_db": db} for value, db in values]


def test_table_marks_each_miss_and_the_lanes_in_step():
    results = {"tt": rows([(-250, 2.0), (-25, 12.0), (0, 9.5), (25, 15.0)]),
               "slow": rows([(-250, 1.0), (-25, 8.0), (0, 11.0), (25, 15.0)])}
    lines = skew.table(results).splitlines()
    assert "failing case" in lines[1] and lines[1].endswith("miss at tt, miss at slow")
    assert lines[2].endswith("miss at slow")
    assert "in step" in lines[3] and lines[3].endswith("miss at tt")
    assert "miss" not in lines[4]
    text = skew.summary(results)
    assert "tt: lanes in step 9.5 dB (miss), failing case 2.0 dB (miss)" in text
    assert "slow: lanes in step 11.0 dB (met)" in text
    assert "misses at -250 ps, -25 ps" in text
    assert skew.failing_case_misses(results)
    results["slow"][0]["trained_db"] = 10.5
    assert not skew.failing_case_misses(results)


def test_sweep_without_the_lanes_in_step_fails():
    with pytest.raises(skew.SweepError):
        skew.summary({"tt": rows([(-250, 2.0), (-25, 12.0), (25, 15.0)])})
    with pytest.raises(skew.SweepError):
        skew.summary({"tt": rows([(0, 12.0), (25, 15.0)])})
    with pytest.raises(skew.SweepError):
        skew.table({"tt": rows([(0, 12.0)]), "fast": rows([(25, 12.0)])})


def test_missing_or_repeated_parameter_files_fail(tmp_path):
    with pytest.raises(SystemExit) as stop:
        skew.main([str(tmp_path / "absent.json")])
    assert "not found" in str(stop.value)
    with pytest.raises(SystemExit) as stop:
        skew.main([str(TYPICAL), str(TYPICAL)])
    assert "given twice" in str(stop.value)


def test_sweep_steps():
    assert skew.SKEWS_PS[0] == -250 and skew.SKEWS_PS[-1] == 250
    assert np.all(np.diff(skew.SKEWS_PS) == 25)
    assert skew.IN_STEP_PS in skew.SKEWS_PS
