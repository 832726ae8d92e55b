#!/usr/bin/env python3
"""Corner and mismatch tables from signoff sim"""

import argparse
import csv
import datetime
import math
import re
import statistics
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path
from typing import NamedTuple

ROOT = Path(__file__).resolve().parents[1]
HEADER = ["row", "where", "value", "unit", "netlist"]
NETLISTS = {"schematic": "sch", "layout": "ext", "configured": "ext"}
STATISTICS = ("mean", "sigma", "sigma/mean", "3sigma")
SAME_PRINT = 1e-5


class TableError(Exception):
    pass


@dataclass
class Row:
    name: str
    figure: str
    minimum: float | None = None
    maximum: float | None = None
    unit: str = ""
    samples: int = 0
    statistic: str = "worst"
    stretch: bool = False
    about: str = ""

    @property
    def bench(self):
        return self.figure.split(".", 1)[0]

    @property
    def bounded(self):
        return self.minimum is not None or self.maximum is not None

    @property
    def limit(self):
        words = []
        if self.minimum is not None:
            words.append(f"≥ {self.minimum:g}")
        if self.maximum is not None:
            words.append(f"≤ {self.maximum:g}")
        return ", ".join(words) or "none"

    def margin(self, value):
        margins = []
        if self.minimum is not None:
            margins.append(value - self.minimum)
        if self.maximum is not None:
            margins.append(self.maximum - value)
        return min(margins, default=0.0)


@dataclass
class Config:
    rows: dict
    corners: dict


@dataclass
class Value:
    number: float
    netlist: str


class Line(NamedTuple):
    row: Row
    corner: str
    sample: int | None
    statistic: tuple | None
    value: Value


@dataclass
class Run:
    benches: list
    corners: list
    path: Path
    lines: list = field(default_factory=list)
    extracted: list = field(default_factory=list)
    schematics: list = field(default_factory=list)
    date: str = ""


def read_config(path, seen=()):
    """Rows and corners of a configuration and of every file that it includes, in order."""
    path = Path(path)
    full = path if path.is_absolute() else ROOT / path
    if full in seen:
        raise TableError(f"{path} includes itself")
    try:
        data = tomllib.loads(full.read_text())
    except FileNotFoundError:
        raise TableError(f"configuration {path} is missing") from None
    except tomllib.TOMLDecodeError as error:
        raise TableError(f"configuration {path} can't be read: {error}") from None

    rows, corners = {}, {}
    includes = data.get("include", [])
    for name in [includes] if isinstance(includes, str) else includes:
        inner = read_config(name, (*seen, full))
        merge(rows, inner.rows, "row", path)
        merge(corners, inner.corners, "corner", path)

    for entry in data.get("spec", []):
        row = Row(name=entry["name"], figure=entry.get("figure", ""), minimum=entry.get("min"),
                  maximum=entry.get("max"), unit=entry.get("unit", ""), samples=entry.get("samples", 0),
                  statistic=entry.get("statistic", "worst"), stretch=entry.get("stretch", False),
                  about=entry.get("about", ""))
        merge(rows, {row.name: row}, "row", path)
    for entry in data.get("corner", []):
        merge(corners, {entry["name"]: entry}, "corner", path)
    return Config(rows, corners)


def merge(into, new, word, path):
    for name, item in new.items():
        if name in into:
            raise TableError(f"{word} {name} is defined twice under {path}")
        into[name] = item


def values_text(path):
    """Text of a values.csv that signoff sim wrote."""
    print(f"reading {path}")
    try:
        return Path(path).read_text()
    except FileNotFoundError:
        raise TableError(f"{path} is missing: signoff sim wrote no table") from None


def checked_lines(path, text, config, benches):
    """(place, row, where, value, netlist) of each line of a values.csv, checked against the configuration."""
    lines = list(csv.reader(text.splitlines()))
    if not lines or lines[0] != HEADER:
        raise TableError(f"{path} does not start with the header {','.join(HEADER)}")
    for number, words in enumerate(lines[1:], start=2):
        place = f"{path} line {number}"
        if len(words) != len(HEADER):
            raise TableError(f"{place} has {len(words)} columns, not {len(HEADER)}")
        name, where, value, unit, netlist = words
        row = config.rows.get(name)
        if row is None:
            raise TableError(f"{place}: no row {name!r} in the configuration")
        if row.bench not in benches:
            raise TableError(f"{place}: row {name} belongs to bench {row.bench}, which this run did not run")
        if unit != row.unit:
            raise TableError(f"{place}: row {name} is in {unit!r}, the configuration says {row.unit!r}")
        if netlist not in NETLISTS:
            raise TableError(f"{place}: unknown netlist {netlist!r}")
        try:
            number_value = float(value)
        except ValueError:
            raise TableError(f"{place}: value {value!r} is not a number") from None
        if not math.isfinite(number_value):
            raise TableError(f"{place}: value {value!r} is not finite")
        yield place, row, where, number_value, netlist


def read_values(run, config):
    """Check every line of one values.csv against the configuration and the run."""
    text = values_text(run.path)
    if run.path.name != "values.csv" or run.path.parent.name != "spec":
        raise TableError(f"{run.path} is not a spec/values.csv of signoff sim")
    run.date = datetime.datetime.fromtimestamp(run.path.stat().st_mtime, datetime.timezone.utc).date().isoformat()
    run.extracted = extracted_cells(run.path.parent.parent / "netlists")
    run.schematics = schematic_cells(run.path.parent.parent / "netlists")

    for place, row, where, number_value, netlist in checked_lines(run.path, text, config, run.benches):
        corner, sample, statistic = split_where(where, place)
        if corner not in run.corners:
            raise TableError(f"{place}: corner {corner} was not asked of this run")
        if row.samples and (sample, statistic) == (None, None) or not row.samples and (sample, statistic) != (None, None):
            raise TableError(f"{place}: {where!r} does not fit row {row.name}, with {row.samples} samples")
        if statistic is not None and statistic[0] != row.statistic:
            raise TableError(f"{place}: {where!r} is not the {row.statistic} that row {row.name} asks for")
        run.lines.append(Line(row, corner, sample, statistic, Value(number_value, netlist)))
    print(f"  {len(run.lines)} values at {len({line.corner for line in run.lines})} corners")


def split_where(where, place):
    """(corner, sample, (statistic, count)) from signoff's where column.

    The parameters that a row's at sets follow the corner as name=value words.
    The row names them itself, so they are passed over here.
    """
    where = re.sub(r"^(\w+)(?: [A-Za-z_]\w*=[^\s,=]+)+", r"\1", where)
    if match := re.fullmatch(r"(\w+)", where):
        return match[1], None, None
    if match := re.fullmatch(r"(\w+) sample (\d+)", where):
        return match[1], int(match[2]), None
    if match := re.fullmatch(r"(\w+), (\S+) of (\d+) samples", where):
        if match[2] not in STATISTICS:
            raise TableError(f"{place}: unknown statistic {match[2]!r}")
        return match[1], None, (match[2], int(match[3]))
    raise TableError(f"{place}: can't read where {where!r}")


def extracted_cells(folder):
    """Cells that the run simulated from an extraction, by the netlists that signoff wrote."""
    if not folder.is_dir():
        raise TableError(f"{folder} is missing, so the netlists of the run are unknown")
    found = []
    for path in sorted(folder.glob("*.spice")):
        if path.name.endswith(".schematic.spice"):
            continue
        first = path.read_text().split("\n", 1)[0]
        if "extracted" not in first:
            raise TableError(f"{path} is neither a schematic nor an extraction: {first!r}")
        found.append(path.name.removesuffix(".spice"))
    return found


def schematic_cells(folder):
    """Cells that the run simulated from their schematics, by the netlists that signoff wrote."""
    if not folder.is_dir():
        raise TableError(f"{folder} is missing, so the netlists of the run are unknown")
    return [path.name.removesuffix(".schematic.spice") for path in sorted(folder.glob("*.schematic.spice"))]


def netlist_sentence(extracted, schematics):
    """What the runs simulated from an extraction and what from a schematic."""
    if extracted and not schematics:
        return (f"The runs simulated every leaf block ({', '.join(extracted)}) from its extracted layout, with "
                "estimated wire loads only between the blocks.")
    if extracted:
        return (f"The runs simulated {', '.join(extracted)} from its extracted layout and the other blocks from "
                "their schematics.")
    return "The runs simulated every block from its schematic."


def folders_sentence(folders):
    """netlist_sentence for the netlists folders of several runs."""
    extracted = sorted({cell for folder in folders for cell in extracted_cells(folder)})
    schematics = sorted({cell for folder in folders for cell in schematic_cells(folder)})
    return netlist_sentence(extracted, schematics)


def worst(row, values):
    return min(values, key=lambda value: row.margin(value.number))


def one_value(row, values, place):
    """The value that stands for one run: the worst, or for a row with no limit the one printed."""
    if row.bounded:
        return worst(row, values)
    first = values[0].number
    scale = max(abs(first), 1e-12)
    if any(abs(value.number - first) > SAME_PRINT * scale for value in values):
        raise TableError(f"row {row.name} has no limit and gave {len(values)} different values at {place}")
    return values[0]


def number(value):
    return f"{value:.5g}"


def netlist_tag(netlists, extracted):
    """sch, ext, or sch+ext for schematic runs with an extracted cell."""
    kinds = {NETLISTS[netlist] for netlist in netlists}
    if kinds == {"sch"} and extracted:
        return "sch+ext"
    return "/".join(sorted(kinds))


def tag(values, run):
    return netlist_tag({value.netlist for value in values}, run.extracted)


def mark(row, value):
    if not row.bounded:
        return ""
    return " ✓" if row.margin(value.number) >= 0 else " ✗"


def replaced(runs):
    """The corner table's one run: the first, with each later run's benches taken from that run."""
    first = runs[0]
    lines = list(first.lines)
    for run in runs[1:]:
        if sorted(run.corners) != sorted(first.corners):
            raise TableError(f"{run.path} runs other corners than {first.path}")
        if unknown := [bench for bench in run.benches if bench not in first.benches]:
            raise TableError(f"{run.path} runs {', '.join(unknown)} again, which {first.path} did not run")
        if (run.extracted, run.schematics) != (first.extracted, first.schematics):
            raise TableError(f"{run.path} simulated other netlists than {first.path}")
        lines = [line for line in lines if line.row.bench not in run.benches] + run.lines
    return Run(first.benches, first.corners, first.path, lines, first.extracted, first.schematics, first.date)


def corner_table(config, run):
    corners = list(config.corners)
    if sorted(run.corners) != sorted(corners):
        missing = [corner for corner in corners if corner not in run.corners]
        raise TableError(f"the run leaves out corners {', '.join(missing) or '(none)'} of the configuration")
    if len(set(run.corners)) != len(run.corners):
        raise TableError("the run names a corner twice")
    if [line for line in run.lines if line.row.samples]:
        raise TableError("the corner run holds sampled rows, which it must leave out")
    present = {line.corner for line in run.lines}
    if missing := [corner for corner in corners if corner not in present]:
        raise TableError(f"no value at corners {', '.join(missing)}: they are missing from the run")

    chosen = [row for row in config.rows.values() if row.bench in run.benches and not row.samples]
    lines, misses, unmeasured = [], [], []
    for row in chosen:
        found = {}
        for line in run.lines:
            if line.row is row:
                found.setdefault(line.corner, []).append(line.value)
        if not found:
            unmeasured.append(row.name)
            lines.append([row_title(row), row.limit, unit_cell(row)] + ["not measured"] * len(corners)
                         + ["not measured", "–", "not measured"])
            continue
        if missing := [corner for corner in corners if corner not in found]:
            raise TableError(f"row {row.name} has no value at {', '.join(missing)}: those corners are missing")

        cells, picked = [], {}
        for corner in corners:
            value = one_value(row, found[corner], corner)
            picked[corner] = value
            cells.append(f"{number(value.number)}{mark(row, value)} {tag(found[corner], run)}")
        if row.bounded:
            corner = min(corners, key=lambda name: row.margin(picked[name].number))
            missed = [name for name in corners if row.margin(picked[name].number) < 0]
            status = f"missed at {len(missed)} of {len(corners)}" if missed else f"met at all {len(corners)}"
            summary = [number(picked[corner].number), corner]
            if missed:
                misses.append(f"{row.name}{' (stretch)' * row.stretch}: {len(missed)} corners, "
                              f"worst {number(picked[corner].number)} {row.unit} at {corner}")
        else:
            low = min(corners, key=lambda name: picked[name].number)
            high = max(corners, key=lambda name: picked[name].number)
            status = "recorded"
            summary = [f"{number(picked[low].number)} to {number(picked[high].number)}", f"{low}, {high}"]
        if row.stretch:
            status += " (stretch)"
        lines.append([row_title(row), row.limit, unit_cell(row)] + cells + summary + [status])

    head = ["Row", "Limit", "Unit", *corners, "Worst", "Worst at", "Status"]
    return head, lines, misses, unmeasured


def mismatch_table(config, runs, samples):
    lines, misses, unmeasured = [], [], []
    for run in runs:
        chosen = [row for row in config.rows.values() if row.bench in run.benches and row.samples]
        for line in run.lines:
            name = line.row.name
            if line.sample is not None and not 1 <= line.sample <= samples:
                raise TableError(f"row {name} has sample {line.sample} at {line.corner}, outside 1 to {samples}")
            if line.statistic is not None and line.statistic[1] != samples:
                raise TableError(f"row {name} took its {line.statistic[0]} over {line.statistic[1]} samples, "
                                 f"not {samples}")
        for row in chosen:
            mine = [line for line in run.lines if line.row is row]
            if not mine:
                unmeasured.append(row.name)
                lines.append([row_title(row), ", ".join(run.corners), row.limit, unit_cell(row), str(samples)]
                             + ["not measured"] * 6)
                continue
            for corner in run.corners:
                here = [line for line in mine if line.corner == corner]
                if not here:
                    raise TableError(f"row {row.name} has no value at {corner}: the corner is missing from the run")
                cells, missed = spread_cells(row, here, samples, corner, run)
                lines.append([row_title(row), corner, row.limit, unit_cell(row), str(samples)] + cells)
                if missed:
                    misses.append(f"{row.name}{' (stretch)' * row.stretch} at {corner}: {missed}")

    head = ["Row", "Corner", "Limit", "Unit", "Samples", "Least", "Greatest", "Mean", "Sigma", "Worst", "Status"]
    return head, lines, misses, unmeasured


def spread_cells(row, here, samples, corner, run):
    """Least, greatest, mean, sigma, worst and status of one row at one corner."""
    if row.statistic != "worst":
        values = [line.value for line in here]
        wanted = 2 if row.statistic == "3sigma" else 1
        if len(values) != wanted:
            raise TableError(f"row {row.name} gave {len(values)} values of its {row.statistic} at {corner}")
        value = worst(row, values)
        met = row.margin(value.number) >= 0
        status = ("met" if met else "missed") if row.bounded else "recorded"
        status += " (stretch)" * row.stretch
        text = f"{row.statistic} {number(value.number)}{mark(row, value)} {tag(values, run)}"
        sigma = text if row.statistic == "sigma" else "–"
        cells = ["–", "–", "–", sigma, text, status]
        return cells, "" if met or not row.bounded else f"{row.statistic} {number(value.number)} {row.unit}".strip()

    by_sample = {}
    for line in here:
        if line.sample is None:
            raise TableError(f"row {row.name} at {corner} has a value that is no sample")
        by_sample.setdefault(line.sample, []).append(line.value)
    if sorted(by_sample) != list(range(1, samples + 1)):
        lost = sorted(set(range(1, samples + 1)) - set(by_sample))
        raise TableError(f"row {row.name} at {corner} lacks samples {', '.join(map(str, lost))}")

    picked = {sample: one_value(row, values, f"{corner} sample {sample}") for sample, values in by_sample.items()}
    numbers = [picked[sample].number for sample in sorted(picked)]
    label = tag([value for values in by_sample.values() for value in values], run)
    cells = [number(min(numbers)), number(max(numbers)), number(statistics.fmean(numbers)),
             number(statistics.stdev(numbers))]
    if not row.bounded:
        return cells + [f"– {label}", "recorded" + " (stretch)" * row.stretch], ""
    bad = min(picked, key=lambda sample: row.margin(picked[sample].number))
    missed = [sample for sample in picked if row.margin(picked[sample].number) < 0]
    status = f"missed by {len(missed)} of {samples}" if missed else f"met by all {samples}"
    status += " (stretch)" * row.stretch
    text = f"{number(picked[bad].number)}{mark(row, picked[bad])} {label}, sample {bad}"
    note = f"{len(missed)} of {samples} samples, worst {number(picked[bad].number)} {row.unit} in sample {bad}" if missed else ""
    return cells + [text, status], note


def row_title(row):
    return f"{row.name}: {row.about}" if row.about else row.name


def unit_cell(row):
    return row.unit or "–"


def write_page(path, lines):
    """Write a generated page from its lines and say where."""
    Path(path).write_text("\n".join(lines) + "\n")
    print(f"wrote {path}")


def markdown(head, lines):
    out = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for line in lines:
        if len(line) != len(head) or any(cell == "" for cell in line):
            raise TableError(f"table line for {line[0]} is incomplete")
        out.append("| " + " | ".join(cell.replace("|", r"\|") for cell in line) + " |")
    return out


def corner_list(config, corners):
    out = ["| Corner | Process | VDDA (V) | Temperature (°C) | Resistors and capacitors | VCCD (V) |",
           "|---|---|---|---|---|---|"]
    for name in corners:
        entry = config.corners[name]
        res, cap = entry.get("res", "typical"), entry.get("cap", "typical")
        passives = res if res == cap else f"res {res}, cap {cap}"
        vccd = entry.get("params", {}).get("vccd", "–")
        out.append(f"| {name} | {entry['process']} | {entry['vdd']:g} | {entry['temp']:g} | {passives} | {vccd} |")
    return out


def legend(runs, extra=""):
    extracted = sorted({cell for run in runs for cell in run.extracted})
    schematics = sorted({cell for run in runs for cell in run.schematics})
    source = netlist_sentence(extracted, schematics)
    if extracted and schematics:
        source = source[:-1] + ", which signoff's values.csv records as schematic."
    return [
        source,
        "",
        "In each cell, ✓ marks a figure that meets the row's limit and ✗ one that misses it. "
        "sch marks a figure from the schematic, sch+ext one with the extracted core and the other blocks from their "
        "schematics, and ext one with every leaf block extracted. A row printed more than once in one run (ipd, the CMFB "
        "margin of X and Y) shows its worst value. A row with no limit is recorded and gates nothing. "
        "A stretch row gates nothing either." + extra,
    ]


def write(path, title, command, runs, body, extra=""):
    dates = sorted({run.date for run in runs})
    lines = [
        "<!-- Generated by scripts/matrix_table.py from the values.csv of signoff sim. Do not edit. -->",
        f"<!-- Made by `{command}`, run on {', '.join(dates)}. -->",
        "",
        f"# {title}",
        "",
        f"This table is generated. It was made by `{command}` from the runs of {', '.join(dates)}.",
        "",
        *legend(runs, extra),
        "",
        *body,
    ]
    Path(path).write_text("\n".join(lines) + "\n")
    print(f"wrote {path}")


def parse(argv):
    parser = argparse.ArgumentParser(description="Tables of the corner matrix and the mismatch run from signoff sim.")
    parser.add_argument("mode", choices=["corners", "mc", "list-corners"])
    parser.add_argument("--config", required=True)
    parser.add_argument("--run", nargs=3, action="append", default=[], metavar=("BENCHES", "CORNERS", "VALUES"),
                        help="benches and corners given to one signoff sim, and the values.csv that it wrote")
    parser.add_argument("--samples", type=int, default=0)
    parser.add_argument("--command", default="")
    parser.add_argument("--out")
    return parser.parse_args(argv)


def main(argv=None):
    args = parse(argv)
    try:
        config = read_config(args.config)
        if args.mode == "list-corners":
            print(",".join(config.corners))
            return 0
        if not args.out or not args.command or not args.run:
            raise TableError("--run, --command and --out are needed")

        runs = []
        for benches, corners, values in args.run:
            run = Run(benches.split(","), corners.split(","), Path(values))
            for bench in run.benches:
                if not any(row.bench == bench for row in config.rows.values()):
                    raise TableError(f"no row of {args.config} reads bench {bench}")
            if unknown := [corner for corner in run.corners if corner not in config.corners]:
                raise TableError(f"no corner {', '.join(unknown)} in {args.config}")
            read_values(run, config)
            runs.append(run)

        if args.mode == "corners":
            head, lines, misses, unmeasured = corner_table(config, replaced(runs))
            body = ["## Corners", "", *corner_list(config, config.corners), "", "## Rows", "", *markdown(head, lines)]
            title, extra = "ORTAF corner matrix", ""
        else:
            if args.samples < 2:
                raise TableError("the mismatch table needs --samples of 2 or more")
            taken = [(row, corner) for run in runs for row in config.rows.values() if row.samples
                     and row.bench in run.benches for corner in run.corners]
            if len(taken) != len(set((row.name, corner) for row, corner in taken)):
                raise TableError("two runs sample the same row at the same corner")
            head, lines, misses, unmeasured = mismatch_table(config, runs, args.samples)
            corners = list(dict.fromkeys(corner for run in runs for corner in run.corners))
            body = ["## Corners", "", *corner_list(config, corners), "", "## Rows", "", *markdown(head, lines)]
            title = f"ORTAF mismatch run, {args.samples} samples"
            extra = (" Least, greatest, mean and sigma are taken over the samples, one value a sample."
                     " A row judged by a statistic (the offset's sigma) shows only that statistic, and – marks the"
                     " columns that it does not give.")
        write(args.out, title, args.command, runs, body, extra)
    except TableError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for miss in misses:
        print(f"missed: {miss}")
    for name in unmeasured:
        print(f"not measured: {name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
