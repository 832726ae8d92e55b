#!/usr/bin/env python3
"""Wake-up settling time"""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from meas import edge, rawfile, settle, window  # noqa: E402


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
    parser.add_argument("--nodes", help="comma-separated common-mode vectors against VCM, timed into --node-limit")
    parser.add_argument("--node-names", help="comma-separated names of the --nodes, for their figures")
    parser.add_argument("--node-limit", type=float, help="common-mode window of the --nodes in V")
    parser.add_argument("--open", help="logic vector whose rising edge must come after every node has settled; "
                                       "the nodes are then timed up to that edge")
    args = parser.parse_args()
    if (args.edge or args.ready or args.open) and args.tail is None:
        parser.error("--edge, --ready and --open take their high level from --tail")
    nodes = args.nodes.split(",") if args.nodes else []
    node_names = args.node_names.split(",") if args.node_names else []
    if len(nodes) != len(node_names) or (nodes and args.node_limit is None):
        parser.error("--nodes needs as many --node-names and a --node-limit")
    if args.open and not nodes:
        parser.error("--open is timed against the --nodes")

    # read the transient plot
    names = ["time", args.vector] + [name for name in (args.edge, args.ready, args.open) if name] + nodes
    path = rawfile.locate(args.raw)
    plot = rawfile.transient(path, names)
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

    # time the nodes into their window, up to the opening when there is one
    stop = len(time)
    if args.open:
        opened = edge.rise_time(time, plot.vector(args.open), args.tail)
        stop = int(np.searchsorted(time, opened, side="right"))
        print(f"wake_post: {args.open} rises at {opened * 1e6:.6g} us", flush=True)
    node_seconds = []
    for name, node in zip(node_names, nodes):
        try:
            node_seconds.append(window.entry_time(time[:stop], plot.vector(node)[:stop], t0, args.node_limit))
        except window.WindowError as error:
            where = f" where {args.open} rises" if args.open else ""
            raise window.WindowError(f"node {name} ({node}){where}: {error}") from None
    open_margin = opened - (t0 + max(node_seconds)) if args.open else None

    print(f"wake_us = {seconds * 1e6:.6g}")
    if margin is not None:
        print(f"ready_margin_us = {margin * 1e6:.6g}")
    for name, node_time in zip(node_names, node_seconds):
        print(f"vcm_us_{name} = {node_time * 1e6:.6g}")
    if open_margin is not None:
        print(f"open_margin_us = {open_margin * 1e6:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (rawfile.RawFileError, settle.SettleError, edge.EdgeError, window.WindowError) as error:
        print(f"wake_post: {error}", file=sys.stderr)
        sys.exit(1)
