"""Bias block layout script tests"""

import pytest

from conftest import ROOT, draw_layout as draw

SCRIPT = ROOT / "layout" / "ortaf_bias.py"
COMMON = ROOT / "layout" / "common.py"


def test_fails_without_magic(python, tmp_path):
    empty = tmp_path / "bin"
    empty.mkdir()
    result = draw(python, SCRIPT, tmp_path / "bias", PATH=str(empty))
    assert result.returncode != 0
    assert "magic is not on PATH" in result.stderr
    assert not (tmp_path / "bias" / "ortaf_bias.gds").exists()


def test_fails_without_kit(python, tmp_path):
    result = draw(python, SCRIPT, tmp_path / "bias", PDK_ROOT=str(tmp_path / "nokit"))
    assert result.returncode != 0
    assert "PDK_ROOT does not hold" in result.stderr


@pytest.mark.parametrize("old, new, message", [
    ('"XEN", "XCD"', '"XEN", "XEN", "XCD"', "XEN is placed 2.00 times"),
    ('"XEN", "XCD"', '"XCD"', "XEN is placed 0.00 times"),
    ('"XD3", "XDB/2"', '"XD3", "XDB/3"', "XDB is placed"),
    ('"XEN", "XCD"', '"XEN", "XCX"', "XCX, which is not in the device table"),
    ('"dummy": "XD2"', '"dummy": "XD9"', "XD9, which is not in the device table"),
])
def test_fails_on_a_wrong_floorplan(python, tmp_path, old, new, message):
    text = SCRIPT.read_text()
    assert text.count(old) == 1
    script = tmp_path / "ortaf_bias.py"
    script.write_text(text.replace(old, new))
    (tmp_path / "common.py").write_text(COMMON.read_text())
    result = draw(python, script, tmp_path / "bias")
    assert result.returncode != 0
    assert message in result.stderr
