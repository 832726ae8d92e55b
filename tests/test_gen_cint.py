"""Integrating capacitor generator"""

import re
import subprocess
import sys
from collections import Counter

import pytest

from conftest import ROOT

SCRIPT = ROOT / "spice" / "gen_cint.py"
UNIT = re.compile(r"^Xc([12])_r(\d+)c(\d+) (\S+) (\S+) sky130_fd_pr__cap_mim_m3_1 ")


def generate(tmp_path, *extra):
    out = tmp_path / "cint.spice"
    arguments = ["--c1-units", "126", "--c2-units", "45", "--c1-switched", "64", "--c2-switched", "33", *extra]
    result = subprocess.run([sys.executable, str(SCRIPT), *arguments, "--out", str(out)],
                            capture_output=True, text=True)
    return result, out


def test_switched_units_per_side(tmp_path):
    result, out = generate(tmp_path)
    assert result.returncode == 0, result.stderr
    plates = Counter()
    for line in out.read_text().splitlines():
        match = UNIT.match(line)
        if match:
            plates[(match.group(4), match.group(5))] += 1
    assert plates[("xp", "bxp")] == plates[("xn", "bxn")] == 64
    assert plates[("xp", "vssa")] == plates[("xn", "vssa")] == 62
    assert plates[("yp", "byp")] == plates[("yn", "byn")] == 33
    assert plates[("yp", "vssa")] == plates[("yn", "vssa")] == 12


def test_switches_on_every_switched_plate(tmp_path):
    result, out = generate(tmp_path, "--x-switch", "20,0.5,2", "--y-switch", "10,0.5,1")
    assert result.returncode == 0, result.stderr
    switches = [line.split() for line in out.read_text().splitlines() if line.startswith("XS")]
    assert sorted(words[1] for words in switches) == ["bxn", "bxp", "byn", "byp"]
    for words in switches:
        assert words[2:4] == ["rlow", "vssa"]
        assert {"ad", "as", "pd", "ps"} <= {word.split("=")[0] for word in words if "=" in word}
    widths = {words[1]: words[6] for words in switches}
    assert widths["bxp"] == "w=20" and widths["byp"] == "w=10"


def test_switched_units_spread_over_the_array(tmp_path):
    result, out = generate(tmp_path)
    assert result.returncode == 0, result.stderr
    rows = Counter()
    for line in out.read_text().splitlines():
        match = UNIT.match(line)
        if match and match.group(1) == "1" and match.group(5) != "vssa":
            rows[int(match.group(2))] += 1
    # 128 switched units over 16 rows of 16
    assert min(rows.values()) >= 6 and max(rows.values()) <= 10


@pytest.mark.parametrize("extra", [["--c1-switched", "126"], ["--c2-switched", "0"], ["--x-switch", "20,0.5"],
                                   ["--y-switch", "10,-0.5,1"]])
def test_refuses_bad_counts_and_sizes(tmp_path, extra):
    result, out = generate(tmp_path, *extra)
    assert result.returncode != 0
    assert not out.exists()
