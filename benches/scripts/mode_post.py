#!/usr/bin/env python3
"""Settling after each mode change"""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from meas import rawfile, settle, window  # noqa: E402


class ModeError(Exception):
    """A record that can't give the settling of every change."""


def logic_edges(time, value, least_swing=0.5):
    """Times where a logic waveform crosses halfway between its lowest and highest level.

    Returns the crossing times and, for each, +1 for a rising and -1 for a falling edge.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    low, high = float(np.min(value)), float(np.max(value))
    if high - low < least_swing:
        raise ModeError(f"swings only {high - low:g} V, less than the {least_swing:g} V of a logic edge")
    level = (low + high) / 2
    above = value >= level
    changes = np.nonzero(above[1:] != above[:-1])[0]
    times = []
    for index in changes:
        step = (level - value[index]) / (value[index + 1] - value[index])
        times.append(float(time[index] + step * (time[index + 1] - time[index])))
    signs = [1 if above[index + 1] else -1 for index in changes]
    return np.array(times), np.array(signs, dtype=int)


def change_time(time, value, direction):
    """Time of the one edge of a logic waveform in a direction, "rise" or "fall"."""
    if direction not in ("rise", "fall"):
        raise ModeError(f"direction must be rise or fall, not {direction!r}")
    times, signs = logic_edges(time, value)
    times = times[signs == (1 if direction == "rise" else -1)]
    if times.size != 1:
        raise ModeError(f"has {times.size} {direction} edges, expected exactly one")
    return float(times[0])


def ready_time(time, ready, start):
    """Time of the last rise of ready in a record that must end with ready high.

    A ready that stayed high over the change at start gives its rise before
    start, so the margin after that change comes out negative.
    """
    times, signs = logic_edges(time, ready)
    low, high = float(np.min(ready)), float(np.max(ready))
    if ready[-1] < (low + high) / 2:
        raise ModeError(f"ready is low at {time[-1] * 1e6:.6g} us, so it never rose after the change "
                        f"at {start * 1e6:.6g} us")
    rises = times[signs > 0]
    if rises.size == 0:
        raise ModeError(f"ready never rises before {time[-1] * 1e6:.6g} us")
    return float(rises[-1])


def segment_figures(time, differential, common, ready, changes, band, limit, tail, guard=20e-9):
    """For each change: the settling time in s and the margin of ready after it, in s.

    ready and the new code leave the logic on one clock edge, and the code's pin
    crosses its threshold a few ns after ready because it drives more gates, so
    ready is read up to guard seconds before the next change.
    """
    changes = list(changes)
    if any(later <= earlier for earlier, later in zip(changes, changes[1:])):
        raise ModeError("changes must come one after another, "
                        + ", ".join(f"{change * 1e6:.6g} us" for change in changes))
    stops = changes[1:] + [float(time[-1])]
    figures = []
    for index, (start, stop) in enumerate(zip(changes, stops)):
        # slice up to the last sample before the next change
        inside = time < stop if index + 1 < len(changes) else time <= stop
        segment_time = time[inside]
        segment_value = differential[inside]
        try:
            final = settle.final_value(segment_time, segment_value, tail, after=start)
            differential_seconds = settle.settling_time(segment_time, segment_value, start, band, final=final)
        except settle.SettleError as error:
            raise ModeError(f"change {index + 1} at {start * 1e6:.6g} us: {error}") from None
        try:
            common_seconds = window.entry_time(segment_time, common[inside], start, limit)
            ready_inside = time < stop - guard if index + 1 < len(changes) else time <= stop
            ready_at = ready_time(time[ready_inside], ready[ready_inside], start)
        except window.WindowError as error:
            raise ModeError(f"change {index + 1} at {start * 1e6:.6g} us: common mode: {error}") from None
        except ModeError as error:
            raise ModeError(f"change {index + 1} at {start * 1e6:.6g} us: {error}") from None
        seconds = max(differential_seconds, common_seconds)
        figures.append((seconds, ready_at - (start + seconds), differential_seconds, common_seconds, final))
    return figures


def main():
    parser = argparse.ArgumentParser(description="settling and ready after each mode change in a transient raw file")
    parser.add_argument("--raw", required=True, help="raw file, relative to $SIGNOFF_DIR when set")
    parser.add_argument("--vector", default="vod", help="differential output")
    parser.add_argument("--common", default="vocm", help="output common mode against VCM")
    parser.add_argument("--ready", required=True, help="logic vector of ready")
    parser.add_argument("--change", action="append", required=True,
                        help="NAME:rise or NAME:fall, a logic vector whose one edge that way is a change, "
                             "in the order of the changes")
    parser.add_argument("--band", type=float, required=True, help="relative band of the output, 0.01 for 1%%")
    parser.add_argument("--common-limit", type=float, required=True, help="common-mode limit in V")
    parser.add_argument("--guard", type=float, default=20e-9,
                        help="time in s before each change at which ready is read, for the pins' own delay")
    parser.add_argument("--tail", type=float, required=True,
                        help="final value is the mean of this last span before the next change, in s")
    args = parser.parse_args()

    wanted = []
    for change in args.change:
        name, colon, direction = change.rpartition(":")
        if not (colon and name):
            parser.error(f"--change takes NAME:rise or NAME:fall, not {change!r}")
        wanted.append((name, direction))

    # read the transient plot
    names = ["time", args.vector, args.common, args.ready, *dict.fromkeys(name for name, _ in wanted)]
    path = rawfile.locate(args.raw)
    plot = rawfile.transient(path, names)
    print(f"read {path}: {plot.name}, {plot.points} points, vectors {', '.join(names[1:])}", flush=True)
    time = plot.vector("time")
    if time.size < 2 or not np.all(np.isfinite(time)) or np.any(np.diff(time) < 0):
        raise ModeError("time must be finite and must not decrease")
    vectors = [plot.vector(name) for name in names[1:]]
    if not all(np.all(np.isfinite(vector)) for vector in vectors):
        raise ModeError("record holds a non-finite sample")

    # find the changes
    changes = []
    for name, direction in wanted:
        try:
            changes.append(change_time(time, plot.vector(name), direction))
        except ModeError as error:
            raise ModeError(f"{name}: {error}") from None
        print(f"mode_post: {name} changes at {changes[-1] * 1e6:.6g} us ({direction})", flush=True)

    # settle each segment, then print
    figures = segment_figures(time, plot.vector(args.vector), plot.vector(args.common),
                              plot.vector(args.ready), changes, args.band, args.common_limit, args.tail,
                              guard=args.guard)
    for name, (seconds, margin, differential_seconds, common_seconds, final) in zip(args.change, figures):
        print(f"mode_post: after {name}: output within {args.band:g} of {final * 1e3:.5g} mV "
              f"after {differential_seconds * 1e6:.4g} us, common mode after {common_seconds * 1e6:.4g} us, "
              f"ready {margin * 1e6:.4g} us later", flush=True)
    for seconds, *_ in figures:
        print(f"mode_us = {seconds * 1e6:.6g}")
    for _, margin, *_ in figures:
        print(f"mode_ready_margin_us = {margin * 1e6:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (rawfile.RawFileError, settle.SettleError, ModeError) as error:
        print(f"mode_post: {error}", file=sys.stderr)
        sys.exit(1)
