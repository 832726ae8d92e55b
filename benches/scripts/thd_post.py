#!/usr/bin/env python3
"""THD of the filter output tone"""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from meas import rawfile, spectrum  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="THD of a steady tone in a transient raw file")
    parser.add_argument("--raw", required=True, help="raw file, relative to $SIGNOFF_DIR when set")
    parser.add_argument("--vector", default="vod")
    parser.add_argument("--freq", type=float, required=True, help="tone frequency in Hz")
    parser.add_argument("--periods", type=int, required=True, help="whole periods at the end of the record")
    parser.add_argument("--harmonics", type=int, default=9, help="highest harmonic counted")
    parser.add_argument("--floor", type=float, default=-90.0, help="interpolation error floor in dBc")
    args = parser.parse_args()

    # read the transient plot
    path = rawfile.locate(args.raw)
    plot = rawfile.transient(path, ["time", args.vector])
    print(f"read {path}: {plot.name}, {plot.points} points, vector {args.vector}", flush=True)

    # measure, then print
    tone = spectrum.thd(plot.vector("time"), plot.vector(args.vector), args.freq, args.periods,
                        harmonics=args.harmonics, floor_dbc=args.floor)
    print(f"thd_dbc = {tone.thd_dbc:.4f}")
    print(f"amp_v = {tone.amplitude:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (rawfile.RawFileError, spectrum.SpectrumError) as error:
        print(f"thd_post: {error}", file=sys.stderr)
        sys.exit(1)
