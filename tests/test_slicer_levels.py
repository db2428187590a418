# ==============================================================================
# test_slicer_levels.py  lane level codes for the slicer testbench
# ==============================================================================
import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import slicer_levels  # noqa: E402


def lane(folder, corner, levels, complete=True):
    path = folder / "spec" / "lane" / corner / "logic"
    path.mkdir(parents=True)
    (path / "result.json").write_text(json.dumps({"complete": complete, "registers": {"LEVELS": levels}}))
    return path / "result.json"


def run(folder, levels=None):
    levels = levels or {"tt": (79, 48), "slow": (81, 46), "fast": (77, 50)}
    for corner, (one, zero) in levels.items():
        lane(folder, corner, zero << 8 | one)
    return folder


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------
def test_fields_from_register_table():
    assert slicer_levels.fields() == {"ONE": (0, 7), "ZERO": (8, 7)}


def test_one_in_low_bits_zero_in_high(tmp_path):
    path = lane(tmp_path, "tt", 48 << 8 | 79)
    assert slicer_levels.read_levels(path, slicer_levels.fields()) == {"one": 79, "zero": 48}


def test_include_per_corner(tmp_path):
    out = tmp_path / "levels.inc"
    assert slicer_levels.main([str(run(tmp_path)), "--commit", "20fd56f", "--out", str(out)]) == 0
    text = out.read_text()
    assert ".param one_code_tt    =  79" in text
    assert ".param zero_code_tt   =  48" in text
    assert ".param one_code_slow  =  81" in text
    assert ".param zero_code_fast =  50" in text
    assert "commit 20fd56f" in text and "do not edit" in text


def test_corners_not_mixed(tmp_path):
    out = tmp_path / "levels.inc"
    levels = {"tt": (70, 60), "slow": (90, 30), "fast": (100, 20)}
    assert slicer_levels.main([str(run(tmp_path, levels)), "--commit", "abcdef1", "--out", str(out)]) == 0
    text = out.read_text()
    assert ".param one_code_slow  =  90" in text
    assert ".param zero_code_fast =  20" in text


# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------
def test_swapped_levels_fail(tmp_path):
    path = lane(tmp_path, "tt", 79 << 8 | 48)
    with pytest.raises(slicer_levels.LevelsError, match="not above"):
        slicer_levels.read_levels(path, slicer_levels.fields())


def test_missing_corner_fails(tmp_path):
    run(tmp_path, {"tt": (79, 48), "slow": (81, 46)})
    out = tmp_path / "levels.inc"
    assert slicer_levels.main([str(tmp_path), "--commit", "20fd56f", "--out", str(out)]) == 1
    assert not out.exists()


@pytest.mark.parametrize("value", [None, "12367", -1, 1.5, True, 1 << 7 | 48 << 8 | 79])
def test_bad_register_fails(tmp_path, value):
    path = lane(tmp_path, "tt", value)
    with pytest.raises(slicer_levels.LevelsError):
        slicer_levels.read_levels(path, slicer_levels.fields())


def test_incomplete_run_fails(tmp_path):
    path = lane(tmp_path, "tt", 48 << 8 | 79, complete=False)
    with pytest.raises(slicer_levels.LevelsError, match="not complete"):
        slicer_levels.read_levels(path, slicer_levels.fields())


def test_garbled_json_fails(tmp_path):
    path = lane(tmp_path, "tt", 0)
    path.write_text('{"complete": true, "registers": {"LEVELS": 123')
    with pytest.raises(slicer_levels.LevelsError, match="not JSON"):
        slicer_levels.read_levels(path, slicer_levels.fields())


def test_bad_commit_fails(tmp_path):
    out = tmp_path / "levels.inc"
    assert slicer_levels.main([str(run(tmp_path)), "--commit", "main", "--out", str(out)]) == 2
