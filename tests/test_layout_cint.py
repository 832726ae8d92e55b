"""Capacitor array layout script tests"""

import pytest

from conftest import ROOT, draw_layout

SCRIPT = ROOT / "layout" / "ortaf_cint.py"
NETLIST = ROOT / "spice" / "ortaf_cint.spice"


def draw(python, out, *extra, **env_changes):
    return draw_layout(python, SCRIPT, out, *extra, **env_changes)


def test_fails_without_magic(python, tmp_path):
    empty = tmp_path / "bin"
    empty.mkdir()
    result = draw(python, tmp_path / "cint", PATH=str(empty))
    assert result.returncode != 0
    assert "magic is not on PATH" in result.stderr
    assert not (tmp_path / "cint" / "ortaf_cint.gds").exists()


def test_fails_without_kit(python, tmp_path):
    result = draw(python, tmp_path / "cint", PDK_ROOT=str(tmp_path / "nokit"))
    assert result.returncode != 0
    assert "PDK_ROOT does not hold" in result.stderr


@pytest.mark.parametrize("old, new, message", [
    ("Xc1_r3c5 ", "Xc1_row3col5 ", "cannot read the array, row and column of Xc1_row3col5"),
    ("Xc2_r4c7 ", "Xc3_r4c7 ", "cannot read the array, row and column of Xc3_r4c7"),
    ("Xc2_r4c7 ", "Xc2_r4c6 ", "Xc2_r4c6 takes a place already taken"),
])
def test_fails_on_unreadable_instance_names(python, tmp_path, old, new, message):
    text = NETLIST.read_text()
    assert old in text
    netlist = tmp_path / "ortaf_cint.spice"
    netlist.write_text(text.replace(old, new, 1))
    result = draw(python, tmp_path / "cint", "--netlist", str(netlist))
    assert result.returncode != 0
    assert message in result.stderr
    assert not (tmp_path / "cint" / "ortaf_cint.gds").exists()
