"""Capacitor array layout script tests"""

import os
import shutil
import subprocess

import pytest

from conftest import ROOT

SCRIPT = ROOT / "layout" / "ortaf_cint.py"
NETLIST = ROOT / "spice" / "ortaf_cint.spice"


@pytest.fixture(scope="module")
def python():
    # the script needs klayout.db, which the test venv lacks
    path = os.environ.get("PYTHON_EXE") or shutil.which("python3")
    assert path, "no Python to run the layout scripts"
    found = subprocess.run([path, "-c", "import klayout.db"], capture_output=True)
    assert found.returncode == 0, f"{path} has no klayout.db"
    return path


def draw(python, out, *extra, **env_changes):
    env = dict(os.environ, **env_changes)
    print(f"drawing into {out}")
    return subprocess.run([python, str(SCRIPT), "--out", str(out), *extra], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=120)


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
