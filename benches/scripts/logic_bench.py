#!/usr/bin/env python3
"""ortaf_ctrl testbenches in Icarus"""

import argparse
import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from meas import simlog  # noqa: E402

RTL = ["rtl/ortaf_ctrl.sv"]

# bench, its sources, the figure it prints, the count of checks behind it, the least such count
BENCHES = [
    ("ortaf_ctrl_tb", ["benches/logic/ortaf_ctrl_model.sv", "benches/logic/ortaf_ctrl_tb.sv"],
     "failures", "checks", 50000),
    ("ortaf_ctrl_reset_tb", ["benches/logic/ortaf_ctrl_reset_tb.sv"],
     "unknowns", "samples", 200),
]


class BenchError(Exception):
    """A bench that can't be compiled, run or read."""


def run(command, log, timeout):
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{command[0]} timed out after {timeout} s") from None
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        tail = "\n".join((result.stdout + result.stderr).splitlines()[-20:])
        raise BenchError(f"{' '.join(command)} failed (exit {result.returncode}):\n{tail}")
    return result.stdout


def main():
    parser = argparse.ArgumentParser(description="compile and run the ortaf_ctrl testbenches")
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR", "build/logic"),
                        help="folder for the compiled benches and logs ($SIGNOFF_DIR when set)")
    parser.add_argument("--rtl", nargs="+", default=RTL, help="design sources")
    args = parser.parse_args()

    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on PATH")
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)

    figures = []
    for name, sources, figure, total, least in BENCHES:
        # compile from source
        image = out / f"{name}.vvp"
        image.unlink(missing_ok=True)
        print(f"logic_bench: compiling {name}", flush=True)
        run(["iverilog", "-g2012", "-Wall", "-o", str(image), "-s", name, *args.rtl, *sources],
            out / f"{name}.compile.log", 120)

        # simulate and read the counts
        print(f"logic_bench: running {name}", flush=True)
        text = run(["vvp", "-n", str(image)], out / f"{name}.log", 600)
        try:
            found = simlog.counts(text, [figure, total])
        except simlog.SimLogError as error:
            raise BenchError(f"{name}: {error}") from None
        if found[total] < least:
            raise BenchError(f"{name}: only {found[total]} {total}, expected at least {least}")
        print(f"logic_bench: {name}: {found[figure]} {figure} in {found[total]} {total}", flush=True)
        figures.append((figure, found[figure]))

    for figure, value in figures:
        print(f"{figure} = {value}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"logic_bench: {error}", file=sys.stderr)
        sys.exit(1)
