"""Shared test fixtures"""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))


def write_raw(path, plots, binary=True):
    """Write plots as ngspice does, each a dict of title, name, flags and vectors.

    vectors is a list of (name, type, array). Values are written with 17
    digits, so an ASCII file reads back exactly.
    """
    chunks = []
    for plot in plots:
        complex_plot = plot["flags"] == "complex"
        vectors = plot["vectors"]
        points = len(vectors[0][2])
        header = [
            f"Title: {plot['title']}",
            "Date: Thu Jan  1 00:00:00  1970",
            f"Plotname: {plot['name']}",
            f"Flags: {plot['flags']}",
            f"No. Variables: {len(vectors)}",
            f"No. Points: {points}",
            "Variables:",
        ]
        header += [f"\t{index}\t{name}\t{kind}" for index, (name, kind, _) in enumerate(vectors)]
        header.append("Binary:" if binary else "Values:")
        chunks.append(("\n".join(header) + "\n").encode("latin-1"))

        table = np.array([np.asarray(array) for _, _, array in vectors]).T
        if binary:
            if complex_plot:
                table = table.astype(complex)
                pairs = np.empty(table.shape + (2,))
                pairs[..., 0] = table.real
                pairs[..., 1] = table.imag
                chunks.append(pairs.astype("<f8").tobytes())
            else:
                chunks.append(table.astype("<f8").tobytes())
        else:
            lines = []
            for point, row in enumerate(table):
                words = [_ascii(value, complex_plot) for value in row]
                lines.append(f" {point}\t{words[0]}")
                lines += [f"\t{word}" for word in words[1:]]
                lines.append("")
            chunks.append(("\n".join(lines) + "\n").encode("latin-1"))
    Path(path).write_bytes(b"".join(chunks))
    return Path(path)


def _ascii(value, complex_plot):
    if complex_plot:
        value = complex(value)
        return f"{value.real:.17e},{value.imag:.17e}"
    return f"{float(value):.17e}"


def run_ngspice(folder, name, deck, arguments=()):
    """Run a deck in batch mode in folder, failing the test if ngspice can't run."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH, so this known-answer case can't run")
    deck_path = Path(folder) / f"{name}.cir"
    deck_path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", *arguments, deck_path.name], cwd=folder, capture_output=True,
                            text=True, timeout=120, env={**os.environ, "HOME": str(folder)})
    (Path(folder) / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        pytest.fail(f"ngspice failed on {deck_path} (exit {result.returncode}):\n{result.stderr[-2000:]}")
    return result


def run_post(script, arguments, signoff_dir=None):
    """Run a post script from the project root; return (exit code, figures, stdout, stderr)."""
    env = dict(os.environ)
    env.pop("SIGNOFF_DIR", None)
    if signoff_dir is not None:
        env["SIGNOFF_DIR"] = str(signoff_dir)
    result = subprocess.run([sys.executable, f"benches/scripts/{script}.py", *arguments], cwd=ROOT,
                            capture_output=True, text=True, timeout=120, env=env)
    figures = []
    for line in result.stdout.splitlines():
        name, equals, number = line.partition(" = ")
        if equals and not name.startswith("#"):
            figures.append((name.strip(), float(number)))
    return result.returncode, figures, result.stdout, result.stderr


@pytest.fixture(scope="session")
def python():
    """The Python that runs the layout scripts, which need klayout.db that the test venv lacks."""
    path = os.environ.get("PYTHON_EXE") or shutil.which("python3")
    assert path, "no Python to run the layout scripts"
    found = subprocess.run([path, "-c", "import klayout.db"], capture_output=True)
    assert found.returncode == 0, f"{path} has no klayout.db"
    return path


def draw_layout(python, script, out, *extra, **env_changes):
    """Run one layout script into out, with some environment variables changed."""
    env = dict(os.environ, **env_changes)
    print(f"drawing {Path(script).name} into {out}")
    return subprocess.run([python, str(script), "--out", str(out), *extra], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=120)


@pytest.fixture(scope="module")
def cases(request):
    """Own folder under tests/cases for the inputs that a test module writes."""
    folder = CASES / Path(request.module.__file__).stem.removeprefix("test_")
    folder.mkdir(parents=True, exist_ok=True)
    return folder


@pytest.fixture(scope="session")
def raw_writer():
    return write_raw


@pytest.fixture(scope="session")
def ngspice():
    return run_ngspice


@pytest.fixture(scope="session")
def post():
    return run_post


def section(path, name):
    """The table under '## name' of a generated markdown table, as a list of dicts."""
    text = Path(path).read_text().split(f"## {name}", 1)[1].split("\n## ", 1)[0]
    lines = [line for line in text.splitlines() if line.startswith("|")]
    head = [cell.strip() for cell in lines[0].strip("|").split("|")]
    return [dict(zip(head, (cell.strip() for cell in line.strip("|").split("|")))) for line in lines[2:]]
