#!/usr/bin/env python3
"""Input common-mode range table from signoff sim"""

import argparse
import datetime
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from matrix_table import (TableError, checked_lines, extracted_cells, folders_sentence, markdown, netlist_tag,  # noqa: E402
                          read_config, values_text, write_page)

BENCHES = ("thd", "ac")
JUDGED = ("thd", "dc_gain")
SHOWN = ("thd", "dc_gain", "f0")
NOMINAL = 1.65


def split_params(where, place):
    """(corner, {name: value}) from a where column such as 'tt trim=16.0 vicm=1.5'."""
    words = where.split(" ")
    if not re.fullmatch(r"\w+", words[0]) or len(words) < 2:
        raise TableError(f"{place}: can't read where {where!r}")
    params = {}
    for word in words[1:]:
        match = re.fullmatch(r"([A-Za-z_]\w*)=([0-9.eE+-]+)", word)
        if not match or match[1] in params:
            raise TableError(f"{place}: can't read where {where!r}")
        try:
            params[match[1]] = float(match[2])
        except ValueError:
            raise TableError(f"{place}: can't read where {where!r}") from None
    return words[0], params


def read_sweep(path, config, corners, levels, parameter="vicm", benches=BENCHES, shown=SHOWN, unit="V",
               fixed=None):
    """Values of one signoff sim over corners and levels of one parameter, keyed by (row, corner, level).

    fixed holds the other parameters that the run set with --at, each of which every line must carry.
    """
    fixed = fixed or {}
    text = values_text(path)
    found = {}
    for place, row, where, number_value, netlist in checked_lines(path, text, config, benches):
        if row.name not in shown:
            continue
        corner, params = split_params(where, place)
        if parameter not in params:
            raise TableError(f"{place}: can't read where {where!r}")
        level = params.pop(parameter)
        if set(params) != set(fixed) or any(not math.isclose(params[name], fixed[name], abs_tol=1e-9)
                                            for name in fixed):
            raise TableError(f"{place}: {where!r} was not run at {fixed or 'no other parameter'}")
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
    parser.add_argument("--corners", help="corners given to signoff sim, with commas")
    parser.add_argument("--vicm", required=True, help="input common modes given to signoff sim, in V, with commas")
    parser.add_argument("--values", help="the values.csv that signoff sim wrote")
    parser.add_argument("--run", nargs=3, action="append", default=[], metavar=("TRIM", "CORNERS", "VALUES"),
                        help="a run made with --at trim=TRIM at CORNERS, in place of --corners and --values")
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
        if bool(args.run) == bool(args.corners or args.values):
            raise TableError("give either --corners and --values, or one --run for each trim code")
        runs = [(None, args.corners, args.values)] if not args.run else args.run
        try:
            levels = sorted(float(word) for word in args.vicm.split(","))
        except ValueError:
            raise TableError(f"--vicm {args.vicm!r} is not a list of numbers") from None
        if len(set(levels)) != len(levels):
            raise TableError("--vicm names a level twice")
        nominal = [level for level in levels if math.isclose(level, args.nominal, abs_tol=1e-9)]
        if not nominal:
            raise TableError(f"the sweep leaves out the nominal input common mode {args.nominal:g} V")

        ranges, points, misses, dates = [], [], [], []
        for code, corner_text, values_path in runs:
            corners = [word for word in (corner_text or "").split(",") if word]
            if not corners or not values_path:
                raise TableError("a run has no corners or no values.csv")
            if unknown := [corner for corner in corners if corner not in config.corners]:
                raise TableError(f"no corner {', '.join(unknown)} in {args.config}")
            fixed = {}
            if code is not None:
                try:
                    fixed = {"trim": float(code)}
                except ValueError:
                    raise TableError(f"trim code {code!r} is not a number") from None
            values = Path(values_path)
            found = read_sweep(values, config, corners, levels, fixed=fixed)
            run_extracted = extracted_cells(values.parent.parent / "netlists")
            run_ranges, run_points, run_misses = build(config, found, corners, levels, nominal[0], run_extracted)
            if code is not None:
                run_ranges = [[line[0], f"{float(code):g}", *line[1:]] for line in run_ranges]
                run_points = [[line[0], f"{float(code):g}", *line[1:]] for line in run_points]
            ranges += run_ranges
            points += run_points
            misses += [(corner, code) for corner in run_misses]
            dates.append(datetime.datetime.fromtimestamp(values.stat().st_mtime, datetime.timezone.utc).date())
        date = max(dates).isoformat()
        coded = bool(args.run)
        code_head = ["TRIM"] if coded else []

        thd, gain = config.rows["thd"], config.rows["dc_gain"]
        step = max(b - a for a, b in zip(levels, levels[1:])) if len(levels) > 1 else 0
        source = folders_sentence([Path(values_path).parent.parent / "netlists" for _, _, values_path in runs])
        text = [
            "<!-- Generated by scripts/cmrange_table.py from the values.csv of signoff sim. Do not edit. -->",
            f"<!-- Made by `{args.command}`, run on {date}. -->",
            "",
            "# ORTAF input common-mode range",
            "",
            f"This table is generated. It was made by `{args.command}` from the runs of {date}.",
            "",
            f"The thd and ac benches were run with both inputs at the common mode vicm, from {levels[0]:g} to "
            f"{levels[-1]:g} V, at each corner below"
            + (", with TRIM at the code given beside the corner. " if coded else ". ") + source,
            "",
            f"The range is the run of swept points around {nominal[0]:g} V where THD at 50 kHz and 1 Vppd meets "
            f"{thd.limit} {thd.unit} and the DC gain meets {gain.limit} {gain.unit}. The true edge lies between the "
            f"last point that meets both and the first that misses one, at most {step:.2g} V further out. "
            "An edge marked ≤ or ≥ is the end of the sweep, and the range may reach further. "
            "sch+ext marks a figure with the extracted core and the other blocks from their schematics, and ext "
            "one with every leaf block extracted.",
            "",
            "## Range",
            "",
            *markdown(["Corner", *code_head, "Low end (V)", "Misses below at", "High end (V)", "Misses above at",
                       "Netlist", "Status"], ranges),
            "",
            "## Points",
            "",
            *markdown(["Corner", *code_head, "vicm (V)", f"THD ({thd.unit})", f"DC gain ({gain.unit})",
                       f"f0 ({config.rows['f0'].unit})"], points),
        ]
        write_page(args.out, text)
    except TableError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for corner, code in misses:
        where = corner if code is None else f"{corner}, TRIM {float(code):g}"
        print(f"missed: no range at {where}, the nominal input common mode misses")
    return 0


if __name__ == "__main__":
    sys.exit(main())
