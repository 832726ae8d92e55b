#!/usr/bin/env python3
"""Wake-up settling time"""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from meas import edge, rawfile, settle  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="settling time after power-up from a transient raw file")
    parser.add_argument("--raw", required=True, help="raw file, relative to $SIGNOFF_DIR when set")
    parser.add_argument("--vector", default="vod")
    start = parser.add_mutually_exclusive_group(required=True)
    start.add_argument("--t0", type=float, help="time of the wake event in s")
    start.add_argument("--edge", help="logic vector whose one rising edge is the wake event")
    parser.add_argument("--ready", help="logic vector whose rising edge is compared with the settling")
    parser.add_argument("--band", type=float, required=True, help="relative band, 0.01 for 1%%")
    final = parser.add_mutually_exclusive_group(required=True)
    final.add_argument("--tail", type=float, help="final value is the mean of this last span in s")
    final.add_argument("--final", type=float, help="final value in V")
    args = parser.parse_args()
    if (args.edge or args.ready) and args.tail is None:
        parser.error("--edge and --ready take their high level from --tail")

    # read the transient plot
    names = ["time", args.vector] + [name for name in (args.edge, args.ready) if name]
    path = rawfile.locate(args.raw)
    plot = rawfile.plot_with(rawfile.read(path), names)
    if plot.is_complex:
        raise rawfile.RawFileError(f"{path}: plot '{plot.name}' is complex, not a transient")
    print(f"read {path}: {plot.name}, {plot.points} points, vectors {', '.join(names[1:])}", flush=True)
    time = plot.vector("time")

    # wake event
    if args.edge:
        t0 = edge.rise_time(time, plot.vector(args.edge), args.tail)
        print(f"wake_post: {args.edge} rises at {t0 * 1e6:.6g} us", flush=True)
    else:
        t0 = args.t0

    # measure, then print
    seconds = settle.settling_time(time, plot.vector(args.vector), t0, args.band,
                                   final=args.final, tail=args.tail)
    margin = None
    if args.ready:
        ready = edge.rise_time(time, plot.vector(args.ready), args.tail)
        margin = ready - (t0 + seconds)
        print(f"wake_post: {args.ready} rises at {ready * 1e6:.6g} us", flush=True)
    print(f"wake_us = {seconds * 1e6:.6g}")
    if margin is not None:
        print(f"ready_margin_us = {margin * 1e6:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (rawfile.RawFileError, settle.SettleError, edge.EdgeError) as error:
        print(f"wake_post: {error}", file=sys.stderr)
        sys.exit(1)
