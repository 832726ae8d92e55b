#!/usr/bin/env python3
"""Phase margin of the common-mode loops"""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from meas import loop, rawfile  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="phase margin of loop gains in an AC raw file")
    parser.add_argument("--raw", required=True, help="raw file, relative to $SIGNOFF_DIR when set")
    parser.add_argument("--vectors", required=True, help="loop gain vectors, comma separated")
    parser.add_argument("--names", required=True, help="one label for each vector, comma separated")
    args = parser.parse_args()
    vectors = [word.strip() for word in args.vectors.split(",")]
    names = [word.strip() for word in args.names.split(",")]
    if len(vectors) != len(names) or not all(vectors) or not all(names):
        parser.error(f"--vectors and --names must list the same number of names ({args.vectors!r}, {args.names!r})")

    # read the AC plot
    path = rawfile.locate(args.raw)
    plot = rawfile.plot_with(rawfile.read(path), ["frequency"] + vectors)
    if not plot.is_complex:
        raise rawfile.RawFileError(f"{path}: plot '{plot.name}' is real, not an AC sweep")
    print(f"read {path}: {plot.name}, {plot.points} points, vectors {', '.join(vectors)}", flush=True)

    # measure every loop before printing any figure
    margins = []
    for vector, name in zip(vectors, names):
        try:
            margins.append(loop.phase_margin(plot.vector("frequency"), plot.vector(vector)))
        except loop.LoopError as error:
            raise loop.LoopError(f"loop {name} ({vector}): {error}") from None

    for vector, name, margin in zip(vectors, names, margins):
        print(f"# loop {name} ({vector}), {len(margin.crossings)} unity crossing(s)")
        print(f"pm_deg = {margin.margin_deg:.4f}")
        print(f"fc_khz_{name} = {margin.crossover_hz / 1e3:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (rawfile.RawFileError, loop.LoopError) as error:
        print(f"cmfb_post: {error}", file=sys.stderr)
        sys.exit(1)
