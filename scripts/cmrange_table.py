#!/usr/bin/env python3
"""Input common-mode range table from signoff sim"""

import argparse
import datetime
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from matrix_table import (TableError, checked_lines, extracted_cells, markdown, netlist_tag,  # noqa: E402
                          read_config, values_text)

BENCHES = ("thd", "ac")
JUDGED = ("thd", "dc_gain")
SHOWN = ("thd", "dc_gain", "f0")
NOMINAL = 1.65


def read_sweep(path, config, corners, levels, parameter="vicm", benches=BENCHES, shown=SHOWN, unit="V"):
    """Values of one signoff sim over corners and levels of one parameter, keyed by (row, corner, level)."""
    text = values_text(path)
    found = {}
    for place, row, where, number_value, netlist in checked_lines(path, text, config, benches):
        match = re.fullmatch(rf"(\w+) {parameter}=([0-9.]+)", where)
        if not match:
            raise TableError(f"{place}: can't read where {where!r}")
        corner, level = match[1], float(match[2])
        if corner not in corners:
            raise TableError(f"{place}: corner {corner} was not asked of this run")
        if not any(math.isclose(level, asked, abs_tol=1e-9) for asked in levels):
            raise TableError(f"{place}: {parameter} = {level:g} {unit} was not asked of this run")
        level = min(levels, key=lambda asked: abs(asked - level))
        key = (row.name, corner, level)
        if key in found:
            raise TableError(f"{place}: row {row.name} at {corner}, {parameter} {level:g} {unit} is given twice")
        found[key] = (number_value, netlist)

    for name in shown:
        for corner in corners:
            lost = [f"{level:g}" for level in levels if (name, corner, level) not in found]
            if lost:
                raise TableError(f"row {name} has no value at {corner}, {parameter} {', '.join(lost)} {unit}")
    print(f"  {len(found)} values at {len(corners)} corners and {len(levels)} levels of {parameter}")
    return found


def meets(row, value):
    return row.margin(value) >= 0


def corner_range(config, found, corner, levels, nominal):
    """(low, high, fails below, fails above) of the passing run of vicm around the nominal."""
    passing = {level: all(meets(config.rows[name], found[(name, corner, level)][0]) for name in JUDGED)
               for level in levels}
    start = levels.index(nominal)
    if not passing[nominal]:
        return None, None, failure(config, found, corner, nominal), failure(config, found, corner, nominal)
    low = high = start
    while low > 0 and passing[levels[low - 1]]:
        low -= 1
    while high < len(levels) - 1 and passing[levels[high + 1]]:
        high += 1
    below = failure(config, found, corner, levels[low - 1]) if low > 0 else ""
    above = failure(config, found, corner, levels[high + 1]) if high < len(levels) - 1 else ""
    return levels[low], levels[high], below, above


def failure(config, found, corner, level):
    """The figures that miss their limit at one point, as a table cell."""
    words = []
    for name in JUDGED:
        row, value = config.rows[name], found[(name, corner, level)][0]
        if not meets(row, value):
            words.append(f"{name} {value:.4g} {row.unit}".strip())
    return f"{level:g} V ({', '.join(words)})"


def build(config, found, corners, levels, nominal, extracted):
    """Range lines and point lines of the table."""
    ranges, misses = [], []
    for corner in corners:
        low, high, below, above = corner_range(config, found, corner, levels, nominal)
        label = netlist_tag({found[(name, corner, level)][1] for name in JUDGED for level in levels}, extracted)
        if low is None:
            ranges.append([corner, "none", below, "none", above, label, f"missed at {nominal:g} V"])
            misses.append(corner)
            continue
        low_text = f"≤ {low:g}" if not below else f"{low:g}"
        high_text = f"≥ {high:g}" if not above else f"{high:g}"
        ranges.append([corner, low_text, below or "– (end of the sweep)", high_text,
                       above or "– (end of the sweep)", label, "met"])

    points = []
    for corner in corners:
        for level in levels:
            cells = [corner, f"{level:g}"]
            for name in SHOWN:
                row = config.rows[name]
                value, netlist = found[(name, corner, level)]
                mark = (" ✓" if meets(row, value) else " ✗") if name in JUDGED else ""
                cells.append(f"{value:.5g}{mark} {netlist_tag({netlist}, extracted)}")
            points.append(cells)
    return ranges, points, misses


def parse(argv):
    parser = argparse.ArgumentParser(description="Input common-mode range of ORTAF from a signoff sim over vicm.")
    parser.add_argument("--config", required=True)
    parser.add_argument("--corners", required=True, help="corners given to signoff sim, with commas")
    parser.add_argument("--vicm", required=True, help="input common modes given to signoff sim, in V, with commas")
    parser.add_argument("--values", required=True, help="the values.csv that signoff sim wrote")
    parser.add_argument("--nominal", type=float, default=NOMINAL)
    parser.add_argument("--command", required=True)
    parser.add_argument("--out", required=True)
    return parser.parse_args(argv)


def main(argv=None):
    args = parse(argv)
    try:
        config = read_config(args.config)
        for name in SHOWN:
            if name not in config.rows:
                raise TableError(f"{args.config} has no row {name}")
        corners = [word for word in args.corners.split(",") if word]
        if unknown := [corner for corner in corners if corner not in config.corners]:
            raise TableError(f"no corner {', '.join(unknown)} in {args.config}")
        try:
            levels = sorted(float(word) for word in args.vicm.split(","))
        except ValueError:
            raise TableError(f"--vicm {args.vicm!r} is not a list of numbers") from None
        if len(set(levels)) != len(levels) or not corners:
            raise TableError("--vicm names a level twice, or --corners is empty")
        nominal = [level for level in levels if math.isclose(level, args.nominal, abs_tol=1e-9)]
        if not nominal:
            raise TableError(f"the sweep leaves out the nominal input common mode {args.nominal:g} V")

        values = Path(args.values)
        found = read_sweep(values, config, corners, levels)
        extracted = extracted_cells(values.parent.parent / "netlists")
        date = datetime.datetime.fromtimestamp(values.stat().st_mtime, datetime.timezone.utc).date().isoformat()
        ranges, points, misses = build(config, found, corners, levels, nominal[0], extracted)

        thd, gain = config.rows["thd"], config.rows["dc_gain"]
        step = max(b - a for a, b in zip(levels, levels[1:])) if len(levels) > 1 else 0
        source = (f"The runs simulated {', '.join(extracted)} from its extracted layout and the other blocks from "
                  "their schematics." if extracted else "The runs simulated every block from its schematic.")
        text = [
            "<!-- Generated by scripts/cmrange_table.py from the values.csv of signoff sim. Do not edit. -->",
            f"<!-- Made by `{args.command}`, run on {date}. -->",
            "",
            "# ORTAF input common-mode range",
            "",
            f"This table is generated. It was made by `{args.command}` from the runs of {date}.",
            "",
            f"The thd and ac benches were run with both inputs at the common mode vicm, from {levels[0]:g} to "
            f"{levels[-1]:g} V, at each corner below. {source}",
            "",
            f"The range is the run of swept points around {nominal[0]:g} V where THD at 50 kHz and 1 Vppd meets "
            f"{thd.limit} {thd.unit} and the DC gain meets {gain.limit} {gain.unit}. The true edge lies between the "
            f"last point that meets both and the first that misses one, at most {step:.2g} V further out. "
            "An edge marked ≤ or ≥ is the end of the sweep, and the range may reach further. "
            "sch+ext marks a figure with the extracted core and the other blocks from their schematics.",
            "",
            "## Range",
            "",
            *markdown(["Corner", "Low end (V)", "Misses below at", "High end (V)", "Misses above at", "Netlist",
                       "Status"], ranges),
            "",
            "## Points",
            "",
            *markdown(["Corner", "vicm (V)", f"THD ({thd.unit})", f"DC gain ({gain.unit})",
                       f"f0 ({config.rows['f0'].unit})"], points),
        ]
        Path(args.out).write_text("\n".join(text) + "\n")
        print(f"wrote {args.out}")
    except TableError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for corner in misses:
        print(f"missed: no range at {corner}, the nominal input common mode misses")
    return 0


if __name__ == "__main__":
    sys.exit(main())
