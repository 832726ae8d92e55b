"""Core layout script tests"""

import pytest

from conftest import ROOT, draw_layout as draw

SCRIPT = ROOT / "layout" / "ortaf_gm_core.py"
COMMON = ROOT / "layout" / "common.py"


def test_fails_without_magic(python, tmp_path):
    empty = tmp_path / "bin"
    empty.mkdir()
    result = draw(python, SCRIPT, tmp_path / "core", PATH=str(empty))
    assert result.returncode != 0
    assert "magic is not on PATH" in result.stderr
    assert not (tmp_path / "core" / "ortaf_gm_core.gds").exists()


def test_fails_without_kit(python, tmp_path):
    result = draw(python, SCRIPT, tmp_path / "core", PDK_ROOT=str(tmp_path / "nokit"))
    assert result.returncode != 0
    assert "PDK_ROOT does not hold" in result.stderr


@pytest.mark.parametrize("old, new, message", [
    ('"MC1", "MS1", "M8"', '"MC1", "MS1", "MS1", "M8"', "MS1 is placed 2.00 times"),
    ('"MC1", "MS1", "M8"', '"MC1", "M8"', "MS1 is placed 0.00 times"),
    ('"MT1/2", "MX1/2"', '"MT1/2", "MX1/3"', "MX1 is placed"),
    ('"MC1", "MS1", "M8"', '"MC1", "MS3", "M8"', "MS3, which is not in the device table"),
])
def test_fails_on_a_wrong_floorplan(python, tmp_path, old, new, message):
    text = SCRIPT.read_text()
    assert old in text
    script = tmp_path / "ortaf_gm_core.py"
    script.write_text(text.replace(old, new, 1))
    (tmp_path / "common.py").write_text(COMMON.read_text())
    result = draw(python, script, tmp_path / "core")
    assert result.returncode != 0
    assert message in result.stderr
