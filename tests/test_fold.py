# ==============================================================================
# test_fold.py  folding of the driver's extracted fingers
# ==============================================================================
import importlib.util
from pathlib import Path

import pytest

from biaxo.measure import spice_number

SPEC = importlib.util.spec_from_file_location(
    "fold", Path(__file__).parent.parent / "layout" / "fold.py")
fold = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(fold)

NETLIST = """* extracted
.subckt cell pad tail g vss
X0 pad g tail vss sg13_lv_nmos ad=10f pd=1u as=20f ps=2u w=1u l=0.13u pre_layout=0
X1 tail g pad vss sg13_lv_nmos ad=40f pd=4u as=30f ps=3u w=1u l=0.13u pre_layout=0
X2 pad g tail vss sg13_lv_nmos ad=10f pd=1u as=20f ps=2u w=1u l=0.13u pre_layout=0
X3 pad g tail vss sg13_lv_nmos ad=10f pd=1u as=20f ps=2u w=2u l=0.13u pre_layout=0
C0 pad vss 5f
.ends
"""


def folded_devices(text):
    lines, fingers, devices = fold.fold(text.splitlines(keepends=True))
    return [line.split() for line in lines if line.startswith("Xf")], lines, fingers, devices


def test_parallel_fingers_become_one_instance():
    devices, lines, fingers, count = folded_devices(NETLIST)
    assert (fingers, count) == (4, 2)
    first = dict(word.split("=") for word in devices[0][6:])
    assert devices[0][1:6] == ["pad", "g", "tail", "vss", "sg13_lv_nmos"]
    assert first["m"] == "3" and first["w"] == "1u"
    # X1 is drawn with drain and source exchanged, so its as and ad swap
    assert spice_number(first["ad"]) == pytest.approx(50e-15 / 3, rel=1e-5)
    assert spice_number(first["as"]) == pytest.approx(80e-15 / 3, rel=1e-5)
    assert spice_number(first["pd"]) == pytest.approx(5e-6 / 3, rel=1e-5)
    assert spice_number(first["ps"]) == pytest.approx(8e-6 / 3, rel=1e-5)
    second = dict(word.split("=") for word in devices[1][6:])
    assert second["m"] == "1" and second["w"] == "2u"


def test_capacitors_kept_and_ends_last():
    _, lines, _, _ = folded_devices(NETLIST)
    assert "C0 pad vss 5f\n" in lines
    assert lines[-1].startswith(".ends")


def test_multiplied_device_fails():
    text = NETLIST.replace("pre_layout=0\nX1", "pre_layout=0 m=2\nX1", 1)
    with pytest.raises(ValueError, match="already multiplied"):
        fold.fold(text.splitlines(keepends=True))


def test_garbled_size_fails():
    with pytest.raises(ValueError, match="not a SPICE number"):
        fold.fold(NETLIST.replace("ad=10f", "ad=ten", 1).splitlines(keepends=True))


def test_missing_ends_fails():
    with pytest.raises(StopIteration):
        fold.fold(NETLIST.replace(".ends\n", "").splitlines(keepends=True))
