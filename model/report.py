#!/usr/bin/env python3
"""ORTAF model tables from the model bench's records"""

import argparse
import datetime
import json
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import bench, fit  # noqa: E402
from model.ortaf_model import ModelError, draw_yield  # noqa: E402

sys.path.insert(0, str(ROOT / "scripts"))
from matrix_table import TableError, extracted_cells  # noqa: E402

GENERATOR = "model/report.py"
LEAVES = ("ortaf_gm_core", "ortaf_gm_out", "ortaf_cmfb", "ortaf_bias", "ortaf_cint")
SOURCE = ("model: every figure comes from the ORTAF model fitted from block sweeps at the same corner, "
          "{netlists}; f0_transistor_khz is the filter's own AC sweep with the same netlists")
THD_VPPD = [round(0.1 * step, 1) for step in range(1, 15)]
RESPONSE_HZ = np.geomspace(10e3, 10e6, 100)
F0_LIMITS = (330e3, 760e3)
GAIN_LIMITS = (-0.3, 0.3)
DRAWS = 1000
SEED = 1
HISTOGRAM_BINS = 20


class ReportError(Exception):
    pass


def netlist_words(runs):
    """How the runs simulated the leaf blocks, from the netlists that signoff wrote for them."""
    found = set()
    for run in runs:
        try:
            cells = extracted_cells(Path(run) / "netlists")
        except TableError as error:
            raise ReportError(str(error)) from None
        if found and set(cells) != found:
            raise ReportError(f"{run} extracted {', '.join(cells) or 'no block'}, unlike the other runs")
        found = set(cells)
    if found >= set(LEAVES):
        return "with every leaf block extracted"
    if not found:
        return "with every block as a schematic"
    return f"with the extracted {', '.join(sorted(found))} and the other blocks as schematics"


def corner_names(path, seen=()):
    """Corner names in the order of a configuration and its includes."""
    path = Path(path)
    if path.resolve() in seen:
        raise ReportError(f"{path} includes itself")
    try:
        config = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ReportError(f"{path}: {error}") from None
    names = []
    includes = config.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        names += corner_names(ROOT / include, seen + (path.resolve(),))
    names += [corner["name"] for corner in config.get("corner", [])]
    if len(set(names)) != len(names):
        raise ReportError(f"{path}: a corner name appears twice")
    return names


def read_record(path):
    try:
        record = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise ReportError(f"{path}: {error}") from None
    for key in ("corner", "params", "model", "transistor", "f0_err_pct"):
        if key not in record:
            raise ReportError(f"{path}: the record has no '{key}'")
    return record


def worst(items, key, sense):
    """The item with the largest (sense "max") or smallest ("min") value, or largest magnitude ("abs")."""
    items = list(items)
    if not items:
        raise ReportError(f"no values of {key} to pick a worst from")
    values = [item[key] for item in items]
    if not all(np.isfinite(value) for value in values):
        raise ReportError(f"{key} holds a value that is not finite: {values}")
    measure = {"max": lambda v: v, "min": lambda v: -v, "abs": abs}.get(sense)
    if measure is None:
        raise ReportError(f"unknown sense {sense!r}")
    return max(items, key=lambda item: measure(item[key]))


def corner_entry(record):
    params = record["params"]
    model = bench.build(params)
    thd, reasons = bench.thd_curve(params, THD_VPPD, strict=False)
    return {
        "corner": record["corner"],
        "f0_khz": record["model"]["f0_khz"],
        "q": record["model"]["q"],
        "dc_gain_db": record["model"]["dc_gain_db"],
        "f0_transistor_khz": record["transistor"]["f0_khz"],
        "q_transistor": record["transistor"]["q"],
        "dc_gain_transistor_db": record["transistor"]["dc_gain_db"],
        "f0_err_pct": record["f0_err_pct"],
        "thd_1vppd_dbc": record["model"]["thd_dbc"],
        "vn_uvrms": record["model"]["vn_uvrms"],
        "thd_curve": {"vppd": THD_VPPD, "thd_dbc": thd, "not_solved": [reason for reason in reasons if reason]},
        "response": {"f_hz": RESPONSE_HZ.tolist(), "gain_db": model.response_db(RESPONSE_HZ).tolist()},
        "params": {key: value for key, value in params.items() if key != "sweep"}
                  | {"c1": record["c1"], "c2": record["c2"], "gx": record["gx"], "gy": record["gy"]},
    }


def mismatch(records):
    """Spreads over the seeded samples; the nominal run of the same call has no seed."""
    records = [record for record in records if record.get("seed", "")]
    if len(records) < 2:
        raise ReportError(f"the mismatch run gave {len(records)} records, at least 2 are needed")
    corners = {record["corner"] for record in records}
    if len(corners) != 1:
        raise ReportError(f"the mismatch records come from several corners: {sorted(corners)}")
    g = [record["params"]["g"] for record in records]
    first = np.array([record["params"]["g_ac"] for record in records])
    second = np.array([record["params"]["g_second"] for record in records])
    own = fit.sigma(2 * (first - second) / (first + second)) / np.sqrt(2)
    common = np.sqrt(max(fit.relative_sigma(first) ** 2 - own ** 2, 0.0))
    c1 = [record["c1"] for record in records]
    c2 = [record["c2"] + record["params"]["load_c"] for record in records]
    vos = [record["params"]["curve"]["vos"] for record in records]
    seeds = [record.get("seed", "") for record in records]
    if len(set(seeds)) != len(seeds):
        raise ReportError(f"the mismatch records repeat a seed: {seeds}")
    return {
        "corner": records[0]["corner"],
        "samples": len(records),
        "offset_sigma_mv": 1e3 * fit.sigma(vos),
        "g_sigma_pct": 100 * own,
        "g_common_sigma_pct": 100 * common,
        "g_fixture_sigma_pct": 100 * fit.relative_sigma(g),
        "c1_sigma_pct": 100 * fit.relative_sigma(c1),
        "c2_sigma_pct": 100 * fit.relative_sigma(c2),
        "c_sigma_pct": 100 * max(fit.relative_sigma(c1), fit.relative_sigma(c2)),
        "f0_err_pct_max": max(abs(record["f0_err_pct"]) for record in records),
    }


def yield_entry(record, spread):
    model = bench.build(record["params"])
    result = draw_yield(model, spread["g_sigma_pct"] / 100, spread["c1_sigma_pct"] / 100,
                        spread["c2_sigma_pct"] / 100, DRAWS, SEED, F0_LIMITS, GAIN_LIMITS,
                        g_common_sigma=spread["g_common_sigma_pct"] / 100)
    counts, edges = np.histogram(result["f0_hz"] / 1e3, bins=HISTOGRAM_BINS)
    return {
        "corner": record["corner"], "draws": DRAWS, "seed": SEED,
        "f0_yield_pct": result["f0_yield_pct"], "gain_yield_pct": result["gain_yield_pct"],
        "f0_mean_khz": float(result["f0_hz"].mean() / 1e3), "f0_sigma_khz": float(result["f0_hz"].std(ddof=1) / 1e3),
        "gain_mean_db": float(result["dc_gain_db"].mean()), "gain_sigma_db": float(result["dc_gain_db"].std(ddof=1)),
        "f0_hist": {"edges_khz": edges.tolist(), "counts": counts.tolist()},
    }


def markdown(entries, failed, spread, yields, command, date, netlists):
    lines = [
        f"<!-- Generated by {GENERATOR} from the records of the model bench. Do not edit. -->",
        f"<!-- Made by `{command}`, run on {date}. -->",
        "",
        "# ORTAF model",
        "",
        "This table is generated. Every figure in it comes from the ORTAF model, fitted at each corner from block "
        f"sweeps {netlists}. The transistor f0 beside it is the filter's own AC sweep at the same corner, with the "
        "same netlists.",
        "",
        "The model takes G, the static curve, the offset and the excess phase of one transconductor from its DC and "
        "AC sweeps, the output conductance from its output admittance, and C1 and C2 per side from AC runs of the "
        "MIM array, the transconductor's input and output, the CMFB input, the park devices and the ADC load gate, "
        "plus the estimated wire loads of the filter level. f0 is the point 3 dB below the gain at 10 Hz.",
        "",
        "## Corners",
        "",
        "| Corner | f0 model (kHz) | f0 transistors (kHz) | f0 error (%) | Q model | Q transistors "
        "| DC gain model (dB) | THD at 1 Vppd, 50 kHz (dBc) | Output noise (uV rms) |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for entry in entries:
        lines.append(f"| {entry['corner']} | {entry['f0_khz']:.2f} | {entry['f0_transistor_khz']:.2f} "
                     f"| {entry['f0_err_pct']:+.3f} | {entry['q']:.4f} | {entry['q_transistor']:.4f} "
                     f"| {entry['dc_gain_db']:.5f} | {entry['thd_1vppd_dbc']:.1f} | {entry['vn_uvrms']:.1f} |")
    for corner, reason in failed:
        lines.append(f"| {corner} | failed: {reason} | | | | | | | |")
    if entries:
        largest = worst(entries, "f0_err_pct", "abs")
        lines += ["", f"The largest f0 error is {largest['f0_err_pct']:+.3f} % at {largest['corner']}, "
                      "against the specification's 3 %."]

    lines += ["", "## THD against input amplitude", "",
              "Each amplitude is a 50 kHz sine, solved in time on the two nodes with the fitted static curves.", "",
              "| Corner | " + " | ".join(f"{value:g}" for value in THD_VPPD) + " |",
              "|---|" + "---|" * len(THD_VPPD)]
    for entry in entries:
        lines.append(f"| {entry['corner']} | " + " | ".join("–" if value is None else f"{value:.1f}"
                                                             for value in entry["thd_curve"]["thd_dbc"]) + " |")
    lines += ["", "Amplitudes are in Vppd and THD in dBc. A dash marks an amplitude that the model could not solve, "
                  "because no polynomial of the static curve held over its span:"]
    unsolved = [f"- {entry['corner']}, {reason}" for entry in entries for reason in entry["thd_curve"]["not_solved"]]
    lines += [""] + (unsolved or ["- none"])

    if spread:
        lines += ["", "## Mismatch", "",
                  f"The spreads come from {spread['samples']} fixed-seed mismatch samples of the model bench at "
                  f"{spread['corner']}. Each sample fits one transconductor and its node loads.", "",
                  "| Figure | Sigma |", "|---|---|",
                  f"| input-referred offset of one transconductor | {spread['offset_sigma_mv']:.3f} mV |",
                  f"| G of each transconductor, from two on one bias block | {spread['g_sigma_pct']:.3f} % |",
                  f"| G of all four together, from the bias block | {spread['g_common_sigma_pct']:.3f} % |",
                  f"| C1 per side | {spread['c1_sigma_pct']:.4f} % |",
                  f"| C2 per side, with the load | {spread['c2_sigma_pct']:.4f} % |"]
    if yields:
        lines += ["", "## Yield", "",
                  f"Each corner's yield takes {DRAWS} draws (seed {SEED}) of G1 to G4, C1 and C2, normal with the "
                  "sigmas above about the corner's fitted values. Each G has its own draw and one common draw for "
                  "the bias block. The limits are the "
                  "specification's, f0 from 330 to 760 kHz and DC gain 0 ± 0.3 dB.", "",
                  "| Corner | f0 mean (kHz) | f0 sigma (kHz) | f0 yield (%) | DC gain mean (dB) | DC gain sigma (dB) "
                  "| DC gain yield (%) |", "|---|---|---|---|---|---|---|"]
        for entry in yields:
            lines.append(f"| {entry['corner']} | {entry['f0_mean_khz']:.2f} | {entry['f0_sigma_khz']:.2f} "
                         f"| {entry['f0_yield_pct']:.1f} | {entry['gain_mean_db']:.4f} | {entry['gain_sigma_db']:.4f} "
                         f"| {entry['gain_yield_pct']:.1f} |")
    return "\n".join(lines) + "\n"


def records_in(folder):
    folder = Path(folder)
    if not folder.is_dir():
        raise ReportError(f"{folder} is not a folder of signoff sim")
    return sorted(folder.rglob(bench.PARAMS))


def parse(argv):
    parser = argparse.ArgumentParser(description="model tables from the model bench's records")
    parser.add_argument("--config", required=True, help="configuration whose corners were run")
    parser.add_argument("--corners", required=True, help="out folder of signoff sim over the corners")
    parser.add_argument("--mc", required=True, help="out folder of signoff sim with mismatch samples")
    parser.add_argument("--command", required=True)
    parser.add_argument("--md", required=True)
    parser.add_argument("--json", required=True)
    return parser.parse_args(argv)


def main(argv=None):
    args = parse(argv)
    date = datetime.date.today().isoformat()
    names = corner_names(args.config)
    netlists = netlist_words([args.corners, args.mc])

    # corner records
    found = {}
    for path in records_in(args.corners):
        record = read_record(path)
        if record["corner"] in found:
            raise ReportError(f"two records of corner {record['corner']} in {args.corners}")
        found[record["corner"]] = record
    entries, failed = [], []
    for name in names:
        if name not in found:
            failed.append((name, "no record"))
            continue
        print(f"report: corner {name}", flush=True)
        try:
            entries.append(corner_entry(found[name]))
        except (fit.FitError, ModelError) as error:
            failed.append((name, str(error)))

    # mismatch and yield
    spread = mismatch([read_record(path) for path in records_in(args.mc)])
    print(f"report: mismatch at {spread['corner']}, {spread['samples']} samples", flush=True)
    yields = []
    for entry in entries:
        yields.append(yield_entry(found[entry["corner"]], spread))

    document = {
        "generator": GENERATOR, "command": args.command, "date": date, "source": SOURCE.format(netlists=netlists), "netlists": netlists,
        "corners": entries, "failed": [{"corner": corner, "reason": reason} for corner, reason in failed],
        "mismatch": spread, "yield": yields,
    }
    Path(args.json).write_text(json.dumps(document, indent=1) + "\n")
    Path(args.md).write_text(markdown(entries, failed, spread, yields, args.command, date, netlists))

    # summary
    for entry in entries:
        print(f"{entry['corner']:>20}  f0 {entry['f0_khz']:8.2f} kHz  transistors {entry['f0_transistor_khz']:8.2f} kHz"
              f"  error {entry['f0_err_pct']:+7.3f} %  THD {entry['thd_1vppd_dbc']:6.1f} dBc")
    for entry in yields:
        print(f"{entry['corner']:>20}  f0 yield {entry['f0_yield_pct']:5.1f} %  gain yield {entry['gain_yield_pct']:5.1f} %")
    for corner, reason in failed:
        print(f"{corner:>20}  failed: {reason}")
    print(f"report: wrote {args.md} and {args.json}")
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ReportError, fit.FitError, ModelError) as error:
        print(f"model report: {error}", file=sys.stderr)
        sys.exit(1)
