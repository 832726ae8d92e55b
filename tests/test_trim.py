"""Trim code search and trim bench"""

import math
import subprocess
import sys

import pytest

from conftest import ROOT
from meas.trim import SearchError, find_code

sys.path.insert(0, str(ROOT / "benches" / "scripts"))
import trim_bench  # noqa: E402
from model.bench import BenchError  # noqa: E402


def curve(values):
    """A measure function over a list of f0 by code, counting its calls."""
    calls = []

    def measure(code):
        calls.append(code)
        return values[code]
    measure.calls = calls
    return measure


def geometric(start=420.0, ratio=1.012, codes=32):
    return [start * ratio ** code for code in range(codes)]


# known answers on a rising curve
def test_finds_nearest_code():
    values = geometric()
    for code in (1, 9, 16, 30):
        target = values[code] * 1.001
        result = find_code(curve(values), target)
        print(f"target {target:.3f} kHz: code {result.code}, {result.error_pct:+.3f} %")
        assert result.code == code
        assert result.error_pct == pytest.approx(100 * (values[code] / target - 1))


def test_error_sign_follows_f0():
    values = geometric()
    low = find_code(curve(values), values[10] * 1.004)
    high = find_code(curve(values), values[10] * 0.996)
    assert low.code == high.code == 10
    assert low.error_pct < 0 < high.error_pct


def test_linear_curve_and_run_count():
    values = [400.0 + 10.0 * code for code in range(32)]
    measure = curve(values)
    result = find_code(measure, 553.0)
    assert result.code == 15
    assert result.f0 == 550.0
    assert len(measure.calls) <= 2 + math.ceil(math.log2(31))
    assert len(set(measure.calls)) == len(measure.calls)


# ties and near ties, each way round
def test_tie_takes_lower_code():
    values = [400.0 + 10.0 * code for code in range(32)]
    assert find_code(curve(values), 505.0).code == 10
    assert find_code(curve(values), 515.0).code == 11


def test_near_tie_either_side():
    values = [400.0 + 10.0 * code for code in range(32)]
    assert find_code(curve(values), 505.001).code == 11
    assert find_code(curve(values), 504.999).code == 10


def test_unequal_steps_pick_nearer_either_way():
    values = [400.0 + 10.0 * code for code in range(32)]
    values[21] = 612.0
    assert find_code(curve(values), 605.0).code == 20
    assert find_code(curve(values), 607.0).code == 21
    assert find_code(curve(values), 617.0).code == 22


# targets outside the range
def test_target_above_range_gives_top_code():
    values = geometric()
    measure = curve(values)
    result = find_code(measure, values[31] * 1.1)
    assert result.code == 31
    assert result.error_pct == pytest.approx(100 * (1 / 1.1 - 1))
    assert len(measure.calls) == 2


def test_target_below_range_gives_bottom_code():
    values = geometric()
    measure = curve(values)
    result = find_code(measure, values[0] * 0.9)
    assert result.code == 0
    assert result.error_pct == pytest.approx(100 * (1 / 0.9 - 1))
    assert len(measure.calls) == 2


# curves that must fail
def test_falling_curve_fails():
    values = geometric()[::-1]
    with pytest.raises(SearchError, match="does not rise"):
        find_code(curve(values), 500.0)


def test_curve_that_dips_at_the_msb_fails():
    values = [420.0 + 6.0 * code for code in range(16)] + [480.0 + 6.0 * code for code in range(16)]
    with pytest.raises(SearchError, match="does not rise"):
        find_code(curve(values), 512.0)


@pytest.mark.parametrize("bad", [float("nan"), float("inf"), 0.0, -480.0, None])
def test_bad_measurement_fails(bad):
    values = geometric()
    values[15] = bad
    with pytest.raises(SearchError, match="code 15"):
        find_code(curve(values), 500.0)


def test_failed_simulation_propagates():
    def measure(code):
        raise BenchError(f"ngspice failed on code {code}")
    with pytest.raises(BenchError):
        find_code(measure, 500.0)


def test_run_limit():
    with pytest.raises(SearchError, match="3 runs"):
        find_code(curve(geometric()), 500.0, max_runs=3)


def test_bad_target_fails():
    with pytest.raises(SearchError):
        find_code(curve(geometric()), float("nan"))
    with pytest.raises(SearchError):
        find_code(curve(geometric()), -500.0)


# bench
def test_params_go_before_end():
    text = "title\nR1 a 0 1k\n.param trim=16\n.end\n"
    out = trim_bench.with_params(text, [".temp 27", ".param trim=3"])
    lines = out.splitlines()
    assert lines[-1] == ".end"
    assert lines[-3:-1] == [".temp 27", ".param trim=3"]
    assert lines.index(".param trim=16") < lines.index(".param trim=3")


def test_deck_without_end_fails():
    with pytest.raises(BenchError):
        trim_bench.with_params("title\nR1 a 0 1k\n", [".temp 27"])


def test_bench_outside_signoff_fails(tmp_path):
    env = {"PATH": "/usr/bin:/bin", "HOME": str(tmp_path)}
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "scripts" / "trim_bench.py")], cwd=ROOT, env=env,
                            capture_output=True, text=True, timeout=60)
    print(result.stderr)
    assert result.returncode != 0
    assert "not run by signoff" in result.stderr


def test_garbled_ac_log_fails(tmp_path, monkeypatch):
    log = (ROOT / "tests" / "cases" / "trim" / "ac_garbled.log").read_text()
    monkeypatch.setattr(trim_bench, "simulate", lambda folder, name, text: log)
    monkeypatch.setattr(trim_bench, "compose", lambda *args: "title\n.end\n")
    with pytest.raises(BenchError, match="f0_khz"):
        trim_bench.ac_f0(tmp_path, "search", "h", "n", set(), [])


def test_failed_thd_post_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(trim_bench, "simulate", lambda folder, name, text: "")
    monkeypatch.setattr(trim_bench, "compose", lambda *args: "title\nwrite thd.raw vod\n.end\n")
    (tmp_path / "thd_r0.raw").write_bytes((ROOT / "tests" / "cases" / "trim" / "thd_truncated.raw").read_bytes())
    with pytest.raises(BenchError, match="thd_post failed"):
        trim_bench.thd(tmp_path, "thd_r0", "h", "n", set(), [], 50e3, 4)


def fake_signoff(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* tt\n.temp 85\n")
    netlist.write_text(".subckt ortaf_bias a b\n.ends\n.subckt ortaf_gm_core a b\n.ends\n")
    for name, value in (("SIGNOFF_DIR", tmp_path), ("SIGNOFF_HEADER", header), ("SIGNOFF_NETLIST", netlist),
                        ("SIGNOFF_CORNER", "tt")):
        monkeypatch.setenv(name, str(value))


def test_bench_prints_both_ranges(tmp_path, monkeypatch, capsys):
    fake_signoff(tmp_path, monkeypatch)

    # f0 rises 1.2 % a code at 27 C and sits 15 % lower at the corner; RANGE doubles it
    def ac_f0(folder, name, header, netlist, cells, lines):
        params = " ".join(lines)
        code = int(params.split("trim=")[1].split()[0])
        range_bit = int(params.split("range=")[1].split()[0])
        f0 = 420.0 * 1.012 ** code * (1 + range_bit)
        return f0 if ".temp 27" in params else 0.85 * f0

    monkeypatch.setattr(trim_bench, "ac_f0", ac_f0)
    monkeypatch.setattr(trim_bench, "thd", lambda folder, name, *args: -61.0 if name == "thd_r0" else -55.0)
    trim_bench.main(["--thd"])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    print(printed)
    expected = round(math.log(500 / 420) / math.log(1.012))
    assert int(printed["code"]) == int(printed["code_1m"]) == expected
    assert float(printed["f0_khz"]) == pytest.approx(0.85 * 420 * 1.012 ** expected, rel=1e-6)
    assert float(printed["f0_1m_khz"]) == pytest.approx(2 * float(printed["f0_khz"]), rel=1e-6)
    assert abs(float(printed["f0_err_pct"])) < 0.6
    assert float(printed["thd_dbc"]) == -61.0
    assert float(printed["thd_1m_dbc"]) == -55.0


def test_bench_fails_on_falling_f0(tmp_path, monkeypatch, capsys):
    fake_signoff(tmp_path, monkeypatch)
    monkeypatch.setattr(trim_bench, "ac_f0", lambda folder, name, h, n, c, lines:
                        600.0 - 5 * int(" ".join(lines).split("trim=")[1].split()[0]))
    with pytest.raises(SearchError):
        trim_bench.main([])


def test_bench_without_thd_runs_no_thd(tmp_path, monkeypatch, capsys):
    fake_signoff(tmp_path, monkeypatch)

    def no_thd(*args):
        raise AssertionError("thd ran without --thd")

    monkeypatch.setattr(trim_bench, "ac_f0", lambda folder, name, h, n, c, lines:
                        420.0 * 1.012 ** int(" ".join(lines).split("trim=")[1].split()[0]))
    monkeypatch.setattr(trim_bench, "thd", no_thd)
    trim_bench.main([])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert "code" in printed and "f0_khz" in printed and "thd_dbc" not in printed
