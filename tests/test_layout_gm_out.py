"""Output stage layout script tests"""

import pytest

from conftest import ROOT, draw_layout as draw

SCRIPT = ROOT / "layout" / "ortaf_gm_out.py"
COMMON = ROOT / "layout" / "common.py"


def test_fails_without_magic(python, tmp_path):
    empty = tmp_path / "bin"
    empty.mkdir()
    result = draw(python, SCRIPT, tmp_path / "out", PATH=str(empty))
    assert result.returncode != 0
    assert "magic is not on PATH" in result.stderr
    assert not (tmp_path / "out" / "ortaf_gm_out.gds").exists()


def test_fails_without_kit(python, tmp_path):
    result = draw(python, SCRIPT, tmp_path / "out", PDK_ROOT=str(tmp_path / "nokit"))
    assert result.returncode != 0
    assert "PDK_ROOT does not hold" in result.stderr


@pytest.mark.parametrize("old, new, message", [
    ('"XPD/2", "XPS",', '"XPD/2", "XPS", "XPS",', "XPS is placed 2.00 times"),
    ('"XPD/2", "XPS",', '"XPD/2",', "XPS is placed 0.00 times"),
    ('"XPSP/2", "XPQP"', '"XPSP/3", "XPQP"', "XPSP is placed"),
    ('"XPD/2", "XPS",', '"XPD/2", "XPT",', "XPT, which is not in the device table"),
    ('(1500, "pdb"), ', '', "net pdb of XPS has no track in row 1"),
])
def test_fails_on_a_wrong_floorplan(python, tmp_path, old, new, message):
    text = SCRIPT.read_text()
    assert old in text
    script = tmp_path / "ortaf_gm_out.py"
    script.write_text(text.replace(old, new, 1))
    (tmp_path / "common.py").write_text(COMMON.read_text())
    result = draw(python, script, tmp_path / "out")
    assert result.returncode != 0
    assert message in result.stderr
