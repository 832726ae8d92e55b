#!/usr/bin/env python3
"""Common-mode loop margins of X and Y from signoff sim"""

import argparse
import datetime
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from matrix_table import (TableError, checked_lines, extracted_cells, folders_sentence, markdown, netlist_tag,  # noqa: E402
                          read_config, values_text, write_page)

ROW = "cmfb_margin"
NODES = ("x", "y")
SAME = 1e-3


def read_post(path, corner):
    """Phase margin and crossover of each named loop in one cmfb post log."""
    try:
        lines = Path(path).read_text().splitlines()
    except FileNotFoundError:
        raise TableError(f"{path} is missing: the cmfb post script did not run at {corner}") from None
    loops, current = {}, None
    for number, line in enumerate(lines, start=1):
        place = f"{path} line {number}"
        if match := re.fullmatch(r"# loop (\w+) \((\w+)\), (\d+) unity crossing\(s\)", line):
            current = match[1]
            if current in loops:
                raise TableError(f"{place}: loop {current} is given twice")
            loops[current] = {}
            continue
        if match := re.fullmatch(r"(pm_deg|fc_khz_(\w+)) = (\S+)", line):
            if current is None:
                raise TableError(f"{place}: {match[1]} comes before any loop")
            if match[2] is not None and match[2] != current:
                raise TableError(f"{place}: {match[1]} under loop {current}")
            key = "pm" if match[2] is None else "fc"
            if key in loops[current]:
                raise TableError(f"{place}: loop {current} gives {match[1]} twice")
            try:
                value = float(match[3])
            except ValueError:
                raise TableError(f"{place}: {match[3]!r} is not a number") from None
            if not math.isfinite(value):
                raise TableError(f"{place}: {match[3]!r} is not finite")
            loops[current][key] = value
    for node in NODES:
        if node not in loops or set(loops[node]) != {"pm", "fc"}:
            raise TableError(f"{path} lacks the margin or the crossover of loop {node}")
    if extra := sorted(set(loops) - set(NODES)):
        raise TableError(f"{path} has loops {', '.join(extra)}, not only {', '.join(NODES)}")
    return loops


def read_margins(values, config, corners):
    """The cmfb_margin values of values.csv, by corner, with their netlists."""
    text = values_text(values)
    found = {corner: [] for corner in corners}
    for place, row, where, value, netlist in checked_lines(values, text, config, ("cmfb",)):
        if row.name != ROW:
            continue
        if where not in found:
            raise TableError(f"{place}: corner {where!r} was not asked of this run")
        found[where].append((value, netlist))
    for corner, margins in found.items():
        if len(margins) != len(NODES):
            raise TableError(f"{values} has {len(margins)} values of {ROW} at {corner}, not {len(NODES)}")
    return found


def parse(argv):
    parser = argparse.ArgumentParser(description="Phase margins of the X and Y common-mode loops at every corner.")
    parser.add_argument("--config", required=True)
    parser.add_argument("--corners", required=True, help="corners given to signoff sim, with commas")
    parser.add_argument("--run", required=True, help="the folder that signoff sim --out wrote")
    parser.add_argument("--command", required=True)
    parser.add_argument("--out", required=True)
    return parser.parse_args(argv)


def main(argv=None):
    args = parse(argv)
    try:
        config = read_config(args.config)
        if ROW not in config.rows:
            raise TableError(f"{args.config} has no row {ROW}")
        row = config.rows[ROW]
        corners = [word for word in args.corners.split(",") if word]
        if unknown := [corner for corner in corners if corner not in config.corners]:
            raise TableError(f"no corner {', '.join(unknown)} in {args.config}")
        if not corners or len(set(corners)) != len(corners):
            raise TableError("--corners is empty or names a corner twice")

        run = Path(args.run)
        values = run / "spec" / "values.csv"
        printed = read_margins(values, config, corners)
        extracted = extracted_cells(run / "netlists")
        date = datetime.datetime.fromtimestamp(values.stat().st_mtime, datetime.timezone.utc).date().isoformat()

        # take each loop by name from the post log, and check it against what signoff judged
        lines, misses = [], []
        for corner in corners:
            loops = read_post(run / "spec" / "cmfb" / corner / "post.log", corner)
            judged = sorted(value for value, _ in printed[corner])
            logged = sorted(loops[node]["pm"] for node in NODES)
            if any(abs(a - b) > SAME * max(abs(b), 1) for a, b in zip(judged, logged)):
                raise TableError(f"at {corner} signoff judged margins {judged} and the post log gives {logged}")
            netlists = {netlist for _, netlist in printed[corner]}
            if len(netlists) != 1:
                raise TableError(f"at {corner} the two margins come from different netlists")
            label = netlist_tag(netlists, extracted)
            cells = [corner]
            for node in NODES:
                margin = loops[node]["pm"]
                met = row.margin(margin) >= 0
                if not met:
                    misses.append(f"{node.upper()} at {corner}, {margin:.4g} deg")
                cells += [f"{margin:.4g} {'✓' if met else '✗'} {label}", f"{loops[node]['fc']:.4g}"]
            lines.append(cells)

        source = folders_sentence([run / "netlists"])
        head = ["Corner", "X margin (deg)", "X crossover (kHz)", "Y margin (deg)", "Y crossover (kHz)"]
        text = [
            "<!-- Generated by scripts/margin_table.py from the values.csv and post logs of signoff sim. "
            "Do not edit. -->",
            f"<!-- Made by `{args.command}`, run on {date}. -->",
            "",
            "# ORTAF common-mode loop margins",
            "",
            f"This table is generated. It was made by `{args.command}` from the runs of {date}.",
            "",
            f"The cmfb bench breaks the common-mode loop of each integrating node as a whole, both CMFB amplifiers "
            f"of the node together, and prints the phase margin and crossover of X and of Y. {source} "
            f"✓ marks a margin that meets the row's limit ({row.limit} {row.unit}) and ✗ one that misses it. "
            "sch+ext marks a figure with the extracted core and the other blocks from their schematics, and ext "
            "one with every leaf block extracted.",
            "",
            "## Margins",
            "",
            *markdown(head, lines),
        ]
        write_page(args.out, text)
    except TableError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for miss in misses:
        print(f"missed: {miss}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
