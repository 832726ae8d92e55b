"""CMFB amplifier layout script tests"""

import pytest

from conftest import ROOT, draw_layout as draw

SCRIPT = ROOT / "layout" / "ortaf_cmfb.py"
COMMON = ROOT / "layout" / "common.py"


def test_fails_without_magic(python, tmp_path):
    empty = tmp_path / "bin"
    empty.mkdir()
    result = draw(python, SCRIPT, tmp_path / "out", PATH=str(empty))
    assert result.returncode != 0
    assert "magic is not on PATH" in result.stderr
    assert not (tmp_path / "out" / "ortaf_cmfb.gds").exists()


def test_fails_without_kit(python, tmp_path):
    result = draw(python, SCRIPT, tmp_path / "out", PDK_ROOT=str(tmp_path / "nokit"))
    assert result.returncode != 0
    assert "PDK_ROOT does not hold" in result.stderr


@pytest.mark.parametrize("old, new, message", [
    ('("XK", 0, False),', '("XK", 0, False), ("XK", 0, False),', "XK is placed 2.00 times"),
    ('("XK", 0, False),', '', "XK is placed 0.00 times"),
    ('("XD/2", -21.16, False)', '("XD/3", -21.16, False)', "XD is placed"),
    ('("XK", 0, False)', '("XQ", 0, False)', "XQ, which is not in the device table"),
    ('"rlow": 18.805, ', '', "net rlow of XSA has no track in band switches"),
    ('("tm", 21.6, [10.2, 16.685])', '("tm", 21.6, [10.2, 16.6])', "meets no track of it"),
])
def test_fails_on_a_wrong_floorplan(python, tmp_path, old, new, message):
    text = SCRIPT.read_text()
    assert old in text
    script = tmp_path / "ortaf_cmfb.py"
    script.write_text(text.replace(old, new, 1))
    (tmp_path / "common.py").write_text(COMMON.read_text())
    result = draw(python, script, tmp_path / "out")
    assert result.returncode != 0
    assert message in result.stderr
