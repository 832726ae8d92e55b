"""Datasheet generator tests"""

import copy
import json
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from conftest import write_raw

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "datasheet"
sys.path.insert(0, str(ROOT / "scripts"))

import datasheet  # noqa: E402

TABLE = "scripts/matrix_table.py"
PICTURES = ["datasheet_response.png", "datasheet_thd.png", "datasheet_step.png", "datasheet_wake.png",
            "datasheet_yield.png"]


def copy_case(folder, name, edit=None):
    """A copy of a known table under folder, its text passed through edit."""
    text = (CASES / name).read_text()
    path = folder / name
    path.write_text(edit(text) if edit else text)
    return path


def transient_raw(path, vectors):
    time = np.linspace(0, 40e-6, 401)
    columns = [("time", "time", time)]
    columns += [(name, "voltage", 0.1 * (1 - np.exp(-time / 3e-6))) for name in vectors]
    return write_raw(path, [{"title": "test", "name": "Transient Analysis", "flags": "real", "vectors": columns}])


def run_sheet(folder, records=None, **files):
    """Run the generator on the known tables in folder, with any table swapped; return (code, stdout, stderr)."""
    names = {"corners": "corners.md", "mismatch": "mismatch.md", "cmrange": "cmrange.md", "margins": "margins.md",
             "amplitudes": "thd_amplitude.md", "trim": "trim.md", "model": "model.json"}
    paths = {key: files.get(key) or copy_case(folder, name) for key, name in names.items()}
    if records is not None:
        paths["model"] = folder / "model_edited.json"
        paths["model"].write_text(json.dumps(records))
    for picture in PICTURES:
        (folder / picture).write_bytes(b"png")
    step = transient_raw(folder / "step.raw", ["vod"])
    wake = transient_raw(folder / "wake.raw", ["vod"])
    arguments = [sys.executable, "scripts/datasheet.py", "--step-raw", str(step), "--wake-raw", str(wake),
                 "--plots", str(folder), "--out", str(folder / "datasheet.md")]
    for key, path in paths.items():
        arguments += [f"--{key}", str(path)]
    result = subprocess.run(arguments, cwd=ROOT, capture_output=True, text=True, timeout=60)
    return result.returncode, result.stdout, result.stderr


def characteristics(path, section="Electrical characteristics"):
    """Lines of one section's table, keyed by (parameter, conditions)."""
    text = Path(path).read_text().split(f"\n## {section}\n", 1)[1].split("\n## ", 1)[0]
    start = text.index("| Parameter | Conditions |")
    lines = [line for line in text[start:].split("\n\n", 1)[0].splitlines() if line.startswith("|")]
    head = datasheet.split_cells(lines[0])
    return {(cells[0], cells[1]): dict(zip(head, cells)) for cells in map(datasheet.split_cells, lines[2:])}


def model_case():
    return json.loads((CASES / "model.json").read_text())


# Table parser, known values

def test_corner_table_known():
    table = datasheet.read_table(CASES / "corners.md", TABLE)
    assert (table.command, table.date) == ("make corners", "2026-01-02")
    assert datasheet.corner_names(table) == ["tt", "ss_hot", "ff_cold"]
    cells = datasheet.corner_cells(table, "f0")
    assert [(cells[c].value, cells[c].mark, cells[c].netlist) for c in ("tt", "ss_hot", "ff_cold")] == [
        (480.0, "✓", "sch+ext"), (360.0, "✓", "sch+ext"), (700.0, "✓", "sch+ext")]
    q = datasheet.corner_cells(table, "q")
    assert (q["tt"].value, q["tt"].mark) == (0.711, "")


def test_mismatch_table_known():
    table = datasheet.read_table(CASES / "mismatch.md", TABLE)
    offset = datasheet.mismatch_row(table, "offset")
    assert (offset["sigma"], offset["samples"], offset["netlist"]) == (2.3, 20, "sch+ext")
    assert "least" not in offset
    f0 = datasheet.mismatch_row(table, "f0_mc", "ss_hot")
    assert (f0["least"], f0["greatest"], f0["mean"], f0["sigma"]) == (355, 362, 359, 2.1)


def test_range_and_margins_known():
    ranges = datasheet.read_range(datasheet.read_table(CASES / "cmrange.md", "scripts/cmrange_table.py"), ["tt"])
    assert ranges["tt"] == (("1.4", 1.4), ("≥ 2.1", 2.1), "sch+ext")
    assert ranges["ff_cold"][0] == ("≤ 1.2", 1.2)
    margins = datasheet.read_margins(datasheet.read_table(CASES / "margins.md", "scripts/margin_table.py"))
    assert (margins["tt"]["x"].value, margins["tt"]["y"].value) == (75.5, 63.6)


# Min, typical and max pick

@pytest.mark.parametrize("order", [["tt", "ss_hot", "ff_cold"], ["ff_cold", "ss_hot", "tt"]])
def test_pick_in_both_orders(order):
    values = {"tt": 480.0, "ss_hot": 360.0, "ff_cold": 700.0}
    cells = {corner: datasheet.Cell(values[corner], "✓", "sch+ext") for corner in order}
    spread = datasheet.pick(cells)
    assert (spread.minimum, spread.minimum_at) == (360.0, "ss_hot")
    assert (spread.maximum, spread.maximum_at) == (700.0, "ff_cold")
    assert (spread.typical, spread.count, spread.netlist) == (480.0, 3, "sch+ext")


@pytest.mark.parametrize("reverse", [False, True])
def test_pick_from_table_in_both_column_orders(tmp_path, reverse):
    # negative figures: the least is the most negative, whichever column comes first
    def edit(text):
        if not reverse:
            return text
        lines, listed = [], []
        for line in text.splitlines():
            cells = line.split(" | ")
            if line.startswith("| ") and len(cells) == 9:
                cells[3], cells[5] = cells[5], cells[3]
            if line.startswith(("| tt | tt", "| ss_hot | ss", "| ff_cold | ff")):
                listed.append(line)
                continue
            if listed and not line.startswith("|"):
                lines += listed[::-1]
                listed = []
            lines.append(" | ".join(cells))
        return "\n".join(lines) + "\n"

    table = datasheet.read_table(copy_case(tmp_path, "corners.md", edit), TABLE)
    expected = ["ff_cold", "ss_hot", "tt"] if reverse else ["tt", "ss_hot", "ff_cold"]
    assert datasheet.corner_names(table) == expected
    assert datasheet.read_table(tmp_path / "corners.md", TABLE).sections["Rows"][0]["Limit"] == "≥ 330, ≤ 760"
    thd = datasheet.corner_spread(table, "thd")
    assert (thd.minimum, thd.minimum_at, thd.typical, thd.maximum, thd.maximum_at) == (
        -66.0, "ss_hot", -62.0, -58.0, "ff_cold")
    gain = datasheet.corner_spread(table, "dc_gain")
    assert (gain.minimum_at, gain.maximum_at) == ("ss_hot", "ff_cold")


def test_pick_needs_the_typical_corner():
    with pytest.raises(datasheet.SheetError, match="typical"):
        datasheet.pick({"ss_hot": datasheet.Cell(1.0, "", "sch")})


def test_pick_refuses_mixed_netlists():
    cells = {"tt": datasheet.Cell(1.0, "", "sch+ext"), "ss_hot": datasheet.Cell(2.0, "", "sch")}
    with pytest.raises(datasheet.SheetError, match="different netlists"):
        datasheet.pick(cells)


# Table parser, inputs that must fail

@pytest.mark.parametrize("case, edit, words", [
    ("truncated mid-line", lambda text: text[:text.index("| thd:") + 40], "truncated"),
    ("truncated mid-row", lambda text: text[:text.index("| thd:") + 40] + "\n", "does not start and end"),
    ("dropped cell", lambda text: text.replace("| 360 ✓ sch+ext ", ""), "has 8 cells, not 9"),
    ("garbled cell", lambda text: text.replace("360 ✓ sch+ext", "3x0 ✓ sch+ext"), "can't read the figure"),
    ("garbled netlist", lambda text: text.replace("360 ✓ sch+ext", "360 ✓ layout"), "can't read the figure"),
    ("not measured", lambda text: text.replace("360 ✓ sch+ext", "not measured"), "can't read the figure"),
    ("nan", lambda text: text.replace("360 ✓ sch+ext", "nan ✓ sch+ext"), "can't read the figure"),
    ("empty cell", lambda text: text.replace("360 ✓ sch+ext", " "), "empty cell"),
    ("missing row", lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("| f0:")) + "\n",
     "row f0 is missing"),
    ("row twice", lambda text: text + text[text.index("| f0:"):text.index("| dc_gain")], "appears 2 times"),
    ("no generator line", lambda text: text.split("\n", 1)[1], "not a table generated"),
    ("no run line", lambda text: text.replace("<!-- Made by", "<!-- made by"), "which command"),
    ("no rule", lambda text: text.replace("|---|---|---|---|---|---|---|---|---|\n", ""), "rule"),
    ("empty", lambda text: "", "not a table generated"),
])
def test_bad_corner_table_fails(tmp_path, case, edit, words):
    path = copy_case(tmp_path, "corners.md", edit)
    with pytest.raises(datasheet.SheetError, match=words):
        table = datasheet.read_table(path, TABLE)
        datasheet.corner_spread(table, "f0")


def test_missing_table_fails(tmp_path):
    with pytest.raises(datasheet.SheetError, match="missing"):
        datasheet.read_table(tmp_path / "corners.md", TABLE)


def test_mismatch_row_missing_fails(tmp_path):
    path = copy_case(tmp_path, "mismatch.md", lambda text: text.replace("| offset:", "| offsets:"))
    with pytest.raises(datasheet.SheetError, match="row offset at tt is missing"):
        datasheet.mismatch_row(datasheet.read_table(path, TABLE), "offset")


@pytest.mark.parametrize("edit, words", [
    (lambda text: text.replace("| ≥ 2.1 |", "| none |"), "no input common-mode range"),
    (lambda text: text.replace("| 1.4 | 1.3 V", "| 1.x | 1.3 V"), "not a number"),
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("| tt ")) + "\n", "no range at tt"),
])
def test_bad_range_fails(tmp_path, edit, words):
    path = copy_case(tmp_path, "cmrange.md", edit)
    with pytest.raises(datasheet.SheetError, match=words):
        datasheet.read_range(datasheet.read_table(path, "scripts/cmrange_table.py"), ["tt"])


# Model records

@pytest.mark.parametrize("key", datasheet.MODEL_TOP)
def test_missing_model_top_key_fails(tmp_path, key):
    model = model_case()
    del model[key]
    path = tmp_path / "model.json"
    path.write_text(json.dumps(model))
    with pytest.raises(datasheet.SheetError, match=f"has no {key}"):
        datasheet.read_model(path)


@pytest.mark.parametrize("part, key", [("corners", key) for key in datasheet.MODEL_CORNER]
                         + [("yield", key) for key in datasheet.MODEL_YIELD]
                         + [("mismatch", key) for key in datasheet.MODEL_MISMATCH])
def test_missing_model_key_fails(tmp_path, part, key):
    model = model_case()
    record = model[part] if part == "mismatch" else model[part][0]
    del record[key]
    code, stdout, stderr = run_sheet(tmp_path, records=model)
    assert code == 1, f"{part} without {key} passed"
    assert f"has no {key}" in stderr, stderr
    assert not (tmp_path / "datasheet.md").exists()


@pytest.mark.parametrize("case, edit, words", [
    ("text figure", lambda model: model["corners"][0].update(f0_err_pct="1.2"), "not a finite number"),
    ("null figure", lambda model: model["yield"][0].update(f0_yield_pct=None), "not a finite number"),
    ("short curve", lambda model: model["corners"][1]["thd_curve"].update(thd_dbc=[-80.0, -72.0]), "thd_curve"),
    ("histogram edges", lambda model: model["yield"][0]["f0_hist"]["counts"].append(3), "f0_hist"),
    ("no typical", lambda model: model["corners"][0].update(corner="ss_cold"), "no tt"),
    ("bad date", lambda model: model.update(date="today"), "not YYYY-MM-DD"),
    ("other design", lambda model: model["corners"][1].update(f0_transistor_khz=380.0), "the model's transistor f0"),
])
def test_bad_model_fails(tmp_path, case, edit, words):
    model = model_case()
    edit(model)
    code, _, stderr = run_sheet(tmp_path, records=model)
    assert code == 1, f"{case} passed"
    assert words in stderr, stderr


def unsolved_top(model, note):
    curve = model["corners"][1]["thd_curve"]
    curve["thd_dbc"][-1] = None
    curve["not_solved"] = [note] if note else []
    return curve["vppd"][-1]


def test_unsolved_point_with_its_note_is_left_out():
    model = model_case()
    level = unsolved_top(model, None)
    model["corners"][1]["thd_curve"]["not_solved"] = [f"{level:g} Vppd: static curve: no fit"]
    curve = datasheet.solved_curve(model["corners"][1]["thd_curve"], "case")
    assert level not in curve["vppd"]
    assert len(curve["vppd"]) == len(model["corners"][1]["thd_curve"]["vppd"]) - 1
    assert None not in curve["thd_dbc"]


@pytest.mark.parametrize("note", [None, "0.1 Vppd: static curve: no fit"])
def test_unsolved_point_without_its_note_fails(tmp_path, note):
    model = model_case()
    unsolved_top(model, note)
    code, _, stderr = run_sheet(tmp_path, records=model)
    assert code == 1 and "no not_solved line" in stderr, stderr


def test_missing_model_fails(tmp_path):
    code, _, stderr = run_sheet(tmp_path, model=tmp_path / "none.json")
    assert code == 1 and "none.json is missing" in stderr
    assert not (tmp_path / "datasheet.md").exists()


def test_garbled_model_fails(tmp_path):
    path = tmp_path / "model.json"
    path.write_text((CASES / "model.json").read_text()[:200])
    code, _, stderr = run_sheet(tmp_path, model=path)
    assert code == 1 and "can't be read" in stderr


# Whole datasheet

def test_datasheet_known(tmp_path):
    code, stdout, stderr = run_sheet(tmp_path)
    assert code == 0, stderr
    text = (tmp_path / "datasheet.md").read_text()
    first, second = text.splitlines()[:2]
    assert first.startswith("<!-- Generated by scripts/datasheet.py") and "Do not edit" in first
    assert "`make datasheet`" in second

    lines = characteristics(tmp_path / "datasheet.md")
    f0 = lines[("f0, −3 dB", "3 corners")]
    assert (f0["Min"], f0["Typ"], f0["Max"]) == ("360.0 (ss_hot)", "480.0", "700.0 (ff_cold)")
    assert (f0["Source"], f0["Run"]) == ("extracted core", "`make corners`, 2026-01-02")
    thd = lines[("THD", "50 kHz, 1 Vppd, 3 corners")]
    assert (thd["Min"], thd["Typ"], thd["Max"]) == ("−66.0 (ss_hot)", "−62.0", "−58.0 (ff_cold)")
    ipd = lines[("Power-down supply current", "VDDA and VCCD, ENA low, worst of three states, 3 corners")]
    assert (ipd["Typ"], ipd["Unit"]) == ("3.70", "nA")
    offset = next(line for key, line in lines.items() if key[0] == "Output offset, sigma")
    assert (offset["Typ"], offset["Run"]) == ("2.30", "`make mc SEEDS=20`, 2026-01-03")
    low = next(line for key, line in lines.items() if key[0] == "Input common-mode range, low end")
    high = next(line for key, line in lines.items() if key[0] == "Input common-mode range, high end")
    assert (low["Typ"], low["Max"]) == ("1.4", "1.5 (ss_hot)")
    assert (high["Min"], high["Typ"]) == ("1.9 (ss_hot)", "≥ 2.1")
    x = next(line for key, line in lines.items() if key[0] == "CMFB phase margin, node X")
    y = next(line for key, line in lines.items() if key[0] == "CMFB phase margin, node Y")
    assert (x["Min"], x["Typ"], y["Min"]) == ("70.0 (ff_cold)", "75.5", "58.5 (ff_cold)")
    ready = next(line for key, line in lines.items() if key[0] == "Ready after settling")
    assert (ready["Min"], ready["Typ"], ready["Max"]) == ("3.30 (ff_cold)", "4.00", "4.40 (ss_hot)")
    assert x["Run"] == "`make margins`, 2026-01-05"
    model = next(line for key, line in lines.items() if key[0] == "Model f0 against transistors")
    assert (model["Typ"], model["Max"], model["Run"]) == ("0.42", "1.43 (ff_cold)", "`make model`, 2026-01-06")
    assert model["Source"] == "model, against the transistors with the extracted ortaf_gm_core and the other blocks as schematics"
    for picture in PICTURES:
        assert f"]({picture})" in text
    assert " nan" not in text and "| |" not in text


def test_modes_known(tmp_path):
    code, _, stderr = run_sheet(tmp_path)
    assert code == 0, stderr
    text = (tmp_path / "datasheet.md").read_text()
    assert "| TRIM[4:0] | input |" in text and "| RANGE | input |" in text
    assert "`inp inn outp outn vcm iref ena trim4 trim3 trim2 trim1 trim0 range vccd vdda vssa`" in text

    high = characteristics(tmp_path / "datasheet.md", "1 MHz range")
    f0 = high[("f0, −3 dB", "3 corners, RANGE high")]
    assert (f0["Min"], f0["Typ"], f0["Max"]) == ("720.0 (ss_hot)", "960.0", "1400.0 (ff_cold)")
    f0_mc = next(line for key, line in high.items() if key[0] == "f0, −3 dB, RANGE high")
    assert (f0_mc["Min"], f0_mc["Typ"], f0_mc["Max"]) == ("952.0", "965.0", "978.0")
    assert f0_mc["Run"] == "`make mc SEEDS=20`, 2026-01-03"
    wake_cm = next(line for key, line in high.items() if key[0] == "Output common mode after a wake with RANGE high")
    assert (wake_cm["Min"], wake_cm["Typ"], wake_cm["Max"]) == ("0.40 (ss_hot)", "1.20", "28.70 (ff_cold)")
    overdrive = next(line for key, line in high.items() if key[0] == "Differential output after an overdrive")
    assert (overdrive["Min"], overdrive["Typ"], overdrive["Max"]) == ("0.0004 (ff_cold)", "0.0012", "0.0012 (tt)")

    trim = characteristics(tmp_path / "datasheet.md", "f0 trim")
    error = next(line for key, line in trim.items() if key[0] == "f0 error at 27 °C, 500 kHz range")
    assert (error["Min"], error["Typ"], error["Max"]) == ("−0.46 (ss_hot)", "0.19", "0.37 (ff_cold)")
    codes = next(line for key, line in trim.items() if key[0] == "TRIM code, 1 MHz range")
    assert (codes["Min"], codes["Typ"], codes["Max"]) == ("7 (ff_cold)", "18", "29 (ss_hot)")
    ipd = next(line for key, line in trim.items() if key[0] == "Power-down supply current at TRIM 0 and 31")
    assert (ipd["Typ"], ipd["Max"], ipd["Unit"]) == ("4.10", "5.20 (ff_cold)", "nA")
    section = text.split("\n## f0 trim\n", 1)[1].split("\n## ", 1)[0]
    assert "| 500 kHz | 0.861 | 1.228 | 0.88 | 2.61 |" in section
    assert "| 16 | 480 sch+ext | 1.52 | 960 sch+ext | 1.49 |" in section
    assert "`make trim-table`, 2026-01-07" in section

    mode = characteristics(tmp_path / "datasheet.md", "Mode changes")
    settle = next(line for key, line in mode.items() if key[0] == "Settling after a wake or a mode change")
    assert (settle["Min"], settle["Typ"], settle["Max"]) == ("6.90 (ff_cold)", "7.13", "7.40 (ss_hot)")


@pytest.mark.parametrize("edit, words", [
    (lambda text: text.replace("| 16 | 480 sch+ext |", "| 16 | 490 sch+ext |"), "different designs"),
    (lambda text: text.replace("| 16 | 480 sch+ext | 1.52 | 960 sch+ext |", "| 16 | 480 sch+ext | 1.52 | 980 sch+ext |"),
     "different designs"),
    (lambda text: text.replace("| 16 |", "| 15 |"), "no single line for TRIM 16"),
    (lambda text: text.replace("## Span", "## Spans"), "no table under '## Span'"),
    (lambda text: text.replace("Step, 1 MHz range (%)", "Step (%)"), "does not have the columns"),
    (lambda text: text.replace("480 sch+ext", "480 kHz"), "can't read the figure"),
])
def test_bad_trim_table_fails(tmp_path, edit, words):
    trim = copy_case(tmp_path, "trim.md", edit)
    code, _, stderr = run_sheet(tmp_path, trim=trim)
    assert code == 1 and words in stderr


def test_missing_trim_table_fails(tmp_path):
    code, _, stderr = run_sheet(tmp_path, trim=tmp_path / "none.md")
    assert code == 1 and "none.md is missing" in stderr


def test_range_ends_name_every_corner_of_a_tie(tmp_path):
    cmrange = copy_case(tmp_path, "cmrange.md", lambda text: text.replace("| ≤ 1.2 |", "| 1.5 |"))
    code, _, stderr = run_sheet(tmp_path, cmrange=cmrange)
    assert code == 0, stderr
    lines = characteristics(tmp_path / "datasheet.md")
    low = next(line for key, line in lines.items() if key[0] == "Input common-mode range, low end")
    assert low["Max"] == "1.5 (ss_hot, ff_cold)"


def test_stale_margin_table_fails(tmp_path):
    margins = copy_case(tmp_path, "margins.md", lambda text: text.replace("58.5 ✓", "59.5 ✓"))
    code, _, stderr = run_sheet(tmp_path, margins=margins)
    assert code == 1 and "different designs" in stderr


def test_amplitudes_known():
    points = datasheet.read_amplitudes(datasheet.read_table(CASES / "thd_amplitude.md", "scripts/thd_table.py"))
    assert sorted(points) == ["ff_cold", "ss_hot", "tt"]
    assert [(level, cell.value) for level, cell in sorted(points["ss_hot"].items())] == [
        (0.5, -79.0), (1.0, -66.0), (2.0, -49.0)]


@pytest.mark.parametrize("case, edit, words", [
    ("other design", lambda text: text.replace("| tt | 1 | -62 sch+ext |", "| tt | 1 | -61 sch+ext |"),
     "different designs"),
    ("no 1 Vppd", lambda text: text.replace("| tt | 1 | -62 sch+ext |\n", ""), "no point at 1 Vppd at tt"),
    ("twice", lambda text: text + "| tt | 2 | -45 sch+ext |\n", "twice"),
    ("garbled", lambda text: text.replace("-45 sch+ext", "-45 dBc"), "can't read the figure"),
])
def test_bad_amplitudes_fail(tmp_path, case, edit, words):
    amplitudes = copy_case(tmp_path, "thd_amplitude.md", edit)
    code, _, stderr = run_sheet(tmp_path, amplitudes=amplitudes)
    assert code == 1, f"{case} passed"
    assert words in stderr, stderr


def test_missing_plot_fails(tmp_path):
    code, _, _ = run_sheet(tmp_path)
    assert code == 0
    (tmp_path / "datasheet_wake.png").unlink()
    arguments = [sys.executable, "scripts/datasheet.py", "--step-raw", str(tmp_path / "step.raw"),
                 "--wake-raw", str(tmp_path / "wake.raw"), "--plots", str(tmp_path), "--out",
                 str(tmp_path / "again.md")]
    for key, name in (("corners", "corners.md"), ("mismatch", "mismatch.md"), ("cmrange", "cmrange.md"),
                      ("margins", "margins.md"), ("amplitudes", "thd_amplitude.md"), ("trim", "trim.md"),
                          ("model", "model.json")):
        arguments += [f"--{key}", str(tmp_path / name)]
    result = subprocess.run(arguments, cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == 1 and "datasheet_wake.png is missing" in result.stderr


# Plots

def run_plots(folder, wake_vectors=("vod",), model=CASES / "model.json"):
    step = transient_raw(folder / "step.raw", ["vod"])
    wake = transient_raw(folder / "wake.raw", list(wake_vectors))
    arguments = [sys.executable, "scripts/plot_datasheet.py", "--corners", str(CASES / "corners.md"),
                 "--amplitudes", str(CASES / "thd_amplitude.md"), "--model", str(model), "--step-raw", str(step), "--wake-raw", str(wake), "--out", str(folder)]
    result = subprocess.run(arguments, cwd=ROOT, capture_output=True, text=True, timeout=120)
    return result.returncode, result.stdout, result.stderr


def test_plots_written(tmp_path):
    code, stdout, stderr = run_plots(tmp_path)
    assert code == 0, stderr
    for picture in PICTURES:
        path = tmp_path / picture
        assert path.read_bytes()[:4] == b"\x89PNG" and path.stat().st_size < 100 * 1024


def test_plots_fail_on_missing_vector(tmp_path):
    code, _, stderr = run_plots(tmp_path, wake_vectors=("vout",))
    assert code == 1 and "vod" in stderr, stderr
    assert not (tmp_path / "datasheet_wake.png").exists()


def test_plots_fail_on_truncated_raw(tmp_path):
    step = transient_raw(tmp_path / "step.raw", ["vod"])
    data = step.read_bytes()
    step.write_bytes(data[: len(data) // 2])
    arguments = [sys.executable, "scripts/plot_datasheet.py", "--corners", str(CASES / "corners.md"),
                 "--amplitudes", str(CASES / "thd_amplitude.md"), "--model", str(CASES / "model.json"),
                 "--step-raw", str(step),
                 "--wake-raw", str(transient_raw(tmp_path / "wake.raw", ["vod"])), "--out", str(tmp_path)]
    result = subprocess.run(arguments, cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert result.returncode == 1 and "step.raw" in result.stderr, result.stderr


def model_without(tmp_path, corner):
    model = model_case()
    model["corners"] = [record for record in model["corners"] if record["corner"] != corner]
    path = tmp_path / "model.json"
    path.write_text(json.dumps(model))
    return path


def test_amplitude_corner_missing_from_model_fails(tmp_path):
    code, _, stderr = run_sheet(tmp_path, model=model_without(tmp_path, "ff_cold"))
    assert code == 1 and "ff_cold that the model lacks" in stderr, stderr


def test_plots_fail_on_amplitude_corner_not_in_model(tmp_path):
    code, _, stderr = run_plots(tmp_path, model=model_without(tmp_path, "ss_hot"))
    assert code == 1 and "ss_hot" in stderr, stderr


def test_plots_leave_out_model_corners_beyond_the_amplitude_run(tmp_path):
    model = model_case()
    extra = copy.deepcopy(model["corners"][1])
    extra["corner"] = "ss_cold"
    model["corners"].append(extra)
    path = tmp_path / "model.json"
    path.write_text(json.dumps(model))
    code, _, stderr = run_plots(tmp_path, model=path)
    assert code == 0, stderr


# Number text

@pytest.mark.parametrize("value, digits, text", [
    (-62.862, 1, "−62.9"), (483.79, 1, "483.8"), (2.5206e-05, 4, "0.00003"), (-0.0027979, 4, "−0.0028"),
    (0.0, 2, "0.00")])
def test_fixed(value, digits, text):
    assert datasheet.fixed(value, digits) == text
