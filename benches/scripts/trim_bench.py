#!/usr/bin/env python3
"""ORTAF f0 trim bench"""

import argparse
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from meas.trim import SearchError, find_code  # noqa: E402
from model.bench import BenchError, compose, environment, figures, netlist_cells, simulate  # noqa: E402

AC_DECK = ROOT / "benches" / "ac.sp"
THD_DECK = ROOT / "benches" / "thd.sp"
THD_POST = Path(__file__).resolve().parent / "thd_post.py"

# trim conditions
# The code is found as a microcontroller would store it, at room temperature
# and nominal supplies, with the corner's own process and passive models.
TRIM_TEMP = 27
TRIM_VDD = 3.3
TRIM_VCCD = 1.8
MAX_RUNS = 8

# range, target f0, tone and whole periods in the last 80 us, and figure suffix
RANGES = (
    (0, 500.0, 50e3, 4, ""),
    (1, 1000.0, 100e3, 8, "_1m"),
)


def with_params(text, lines):
    """The deck with lines placed just before its .end, where the last .param wins."""
    body = text.rstrip().splitlines()
    if not body or body[-1].strip().lower() != ".end":
        raise BenchError("the composed deck does not end with .end")
    return "\n".join(body[:-1] + list(lines) + [".end"]) + "\n"


def ac_f0(folder, name, header, netlist, cells, lines):
    text = with_params(compose(AC_DECK, header, netlist, cells), lines)
    log = simulate(folder, name, text)
    return figures(log, ["f0_khz"])["f0_khz"]


def thd(folder, name, header, netlist, cells, lines, freq, periods):
    text = with_params(compose(THD_DECK, header, netlist, cells), lines)
    text = text.replace("write thd.raw", f"write {name}.raw")
    simulate(folder, name, text)
    result = subprocess.run([sys.executable, str(THD_POST), "--raw", str(Path(folder) / f"{name}.raw"),
                             "--freq", f"{freq:g}", "--periods", str(periods)],
                            cwd=folder, capture_output=True, text=True, timeout=300)
    (Path(folder) / f"{name}_post.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"thd_post failed on {name}.raw (exit {result.returncode}): {result.stderr.strip()}")
    return figures(result.stdout, ["thd_dbc"])["thd_dbc"]


def main(argv=None):
    parser = argparse.ArgumentParser(description="find the trim code at 27 C, then run the filter at the corner")
    parser.add_argument("--thd", action="store_true", help="also run the thd deck at the corner with that code")
    args = parser.parse_args(argv)
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    header, netlist = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]
    cells = netlist_cells(netlist)
    if "ortaf_bias" not in cells or "ortaf_gm_core" not in cells:
        raise BenchError("the netlist holds no ortaf_bias or no ortaf_gm_core")
    print(f"trim: corner {env['SIGNOFF_CORNER']}, cells {', '.join(sorted(cells))}", flush=True)

    results = []
    for range_bit, target_khz, freq, periods, suffix in RANGES:
        # search at the trim conditions
        def measure(code):
            lines = [f".temp {TRIM_TEMP}", f".param vdd={TRIM_VDD} vccd={TRIM_VCCD}",
                     f".param trim={code} range={range_bit}"]
            f0 = ac_f0(folder, f"search_r{range_bit}_c{code}", header, netlist, cells, lines)
            print(f"trim: range {range_bit}, code {code}, f0 {f0:.3f} kHz at {TRIM_TEMP} C", flush=True)
            return f0

        search = find_code(measure, target_khz, max_runs=MAX_RUNS)
        print(f"trim: range {range_bit}, code {search.code} after {len(search.runs)} runs, "
              f"{search.error_pct:+.3f} % from {target_khz:g} kHz", flush=True)

        # filter at the corner with that code
        lines = [f".param trim={search.code} range={range_bit}"]
        f0_corner = ac_f0(folder, f"ac_r{range_bit}", header, netlist, cells, lines)
        print(f"trim: range {range_bit} at the corner, f0 {f0_corner:.3f} kHz", flush=True)
        thd_dbc = None
        if args.thd:
            thd_dbc = thd(folder, f"thd_r{range_bit}", header, netlist, cells,
                          lines + [f".param freq={freq:g}"], freq, periods)
            print(f"trim: range {range_bit} at the corner, THD {thd_dbc:.2f} dBc", flush=True)
        results.append((suffix, search, f0_corner, thd_dbc))

    for suffix, search, f0_corner, thd_dbc in results:
        print(f"code{suffix} = {search.code}")
        print(f"f0_err{suffix}_pct = {search.error_pct:.4f}")
        print(f"f0_trim{suffix}_khz = {search.f0:.4f}")
        print(f"f0{suffix}_khz = {f0_corner:.4f}")
        if thd_dbc is not None:
            print(f"thd{suffix}_dbc = {thd_dbc:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, SearchError, OSError, subprocess.TimeoutExpired) as error:
        print(f"trim: {error}", file=sys.stderr)
        sys.exit(1)
