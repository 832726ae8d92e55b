#!/usr/bin/env python3
"""Wake-up settling time"""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from meas import rawfile, settle  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="settling time after power-up from a transient raw file")
    parser.add_argument("--raw", required=True, help="raw file, relative to $SIGNOFF_DIR when set")
    parser.add_argument("--vector", default="vod")
    parser.add_argument("--t0", type=float, required=True, help="time of the wake event in s")
    parser.add_argument("--band", type=float, required=True, help="relative band, 0.01 for 1%%")
    final = parser.add_mutually_exclusive_group(required=True)
    final.add_argument("--tail", type=float, help="final value is the mean of this last span in s")
    final.add_argument("--final", type=float, help="final value in V")
    args = parser.parse_args()

    # read the transient plot
    path = rawfile.locate(args.raw)
    plot = rawfile.plot_with(rawfile.read(path), ["time", args.vector])
    if plot.is_complex:
        raise rawfile.RawFileError(f"{path}: plot '{plot.name}' is complex, not a transient")
    print(f"read {path}: {plot.name}, {plot.points} points, vector {args.vector}", flush=True)

    # measure, then print
    seconds = settle.settling_time(plot.vector("time"), plot.vector(args.vector), args.t0, args.band,
                                   final=args.final, tail=args.tail)
    print(f"wake_us = {seconds * 1e6:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (rawfile.RawFileError, settle.SettleError) as error:
        print(f"wake_post: {error}", file=sys.stderr)
        sys.exit(1)
