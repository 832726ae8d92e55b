#!/usr/bin/env python3
# Draw the ORTAF transconductor output stage

import argparse
from pathlib import Path

from common import (MET2, MET3, VIA2, MET3_LABEL, METAL2_SPACE, METAL3_SPACE, VIA2_CUT,
                    check_placed, check_tools, db, draw_nets, fail, fresh_folder, generate_devices,
                    label_ports, new_layout, run_stub, snap, split, square, stub, terminals,
                    track_box, variant_name, variant_of, write)

CELL = "ortaf_gm_out"

# device sizes in um, equal to spice/ortaf_gm_out.spice
DEVICES = {
    #        type  W     L    nf  drain    gate    source  body
    # cascodes
    "XNCP": ("n", 160,  2,   8,  "outp",  "vbc",  "dp",    "vssa"),
    "XNCN": ("n", 160,  2,   8,  "outn",  "vbc",  "dn",    "vssa"),
    "XPCP": ("p", 160,  4,   8,  "outp",  "vbcp", "sp",    "vdda"),
    "XPCN": ("p", 160,  4,   8,  "outn",  "vbcp", "sn",    "vdda"),

    # copy mirror and its park device
    "XPD":  ("p", 20,   8,   2,  "icopy", "icopy", "vdda", "vdda"),
    "XPQP": ("p", 10,   8,   1,  "sp",    "icopy", "vdda", "vdda"),
    "XPQN": ("p", 10,   8,   1,  "sn",    "icopy", "vdda", "vdda"),
    "XPS":  ("p", 0.42, 0.5, 1,  "icopy", "pdb",   "vdda", "vdda"),

    # output sources
    "XPSP": ("p", 20,   8,   2,  "sp",    "cmc",  "vdda",  "vdda"),
    "XPSN": ("p", 20,   8,   2,  "sn",    "cmc",  "vdda",  "vdda"),
}

PORTS = "outp outn dp dn icopy cmc vbcp vbc pdb vdda vssa".split()

# The nfets under the ends of the first row sit lower than the pfets beside them, to keep
# their hvi 0.7 um from the row above and their p-tap 0.76 um from its n-wells.
NFET_DROP = 520

# floorplan, top row first
# NAME/k is one of k equal parallel pieces, and pieces right of the centre are mirrored.
# A row's dummies repeat its end pieces with every terminal on the dummy net. Each track
# is a metal3 line over the row at y (nm from the row's centre) for the nets named, which
# must not meet along it. A net with tracks in two rows is joined by a metal2 link.
# XPS sits low in its row, because its gate and strip stubs are closer in x than the
# metal2 spacing, so its gate must rise to pdb while its strips fall to icopy and vdda.
ROWS = [
    {"pieces": ["XPSP/2", "XPQP", "XPSP/2", "XPD/2", "XPS",
                "XPD/2", "XPSN/2", "XPQN", "XPSN/2"],
     "dummy": "vdda",
     "shift": {"XPS": -2000},
     "tracks": [(4500, "cmc"), (1500, "pdb"), (500, "sp sn"), (-3500, "icopy"), (-4500, "vdda")]},
    {"pieces": ["XNCP", "XPCP", "XPCN", "XNCN"],
     "shift": {"XNCP": -NFET_DROP, "XNCN": -NFET_DROP},
     "tracks": [(9000, "vbcp"), (8000, "vbc"), (6000, "sp sn"), (3000, "outp outn"), (0, "dp dn"),
                (-8000, "vdda"), (-9000, "vssa")]},
]

# rules and pitches, in nm
TRACK, TRACK_END = 500, 300
GAP_SAME = 0            # pieces of one type abut, so the pfets' n-wells merge
GAP_MIXED = 1000        # n-well to the nfet's p-tap ring
ROW_GAP = 0             # the cascode pfets' n-wells merge with the row above
LINK_STEP = 50


def row_tracks(row):
    tracks = {}
    for y, nets in row["tracks"]:
        for net in nets.split():
            tracks[net] = y
    return tracks


def check_floorplan():
    check_placed(DEVICES, [slot for row in ROWS for slot in row["pieces"]])

    # give every net of a row a track in it
    for index, row in enumerate(ROWS):
        tracks = row_tracks(row)
        for slot in row["pieces"]:
            name, _ = split(slot)
            for net in DEVICES[name][4:]:
                if net not in tracks:
                    fail("net %s of %s has no track in row %d" % (net, name, index + 1))
        if row.get("dummy") and row["dummy"] not in tracks:
            fail("the dummy net %s has no track in row %d" % (row["dummy"], index + 1))


def lay_out_row(row, devices):
    """Place a row's pieces about x = 0 and y = 0, and list their terminals."""
    slots = [(slot, None) for slot in row["pieces"]]
    if row.get("dummy"):
        slots = [(row["pieces"][0], row["dummy"])] + slots + [(row["pieces"][-1], row["dummy"])]

    # line the pieces up from left to right, nfets and pfets apart
    placed, x, last = [], 0, None
    for slot, dummy in slots:
        name, _ = split(slot)
        device = devices[variant_name(variant_of(DEVICES, slot))]
        kind = DEVICES[name][0]
        if last is not None:
            x += GAP_SAME if kind == last else GAP_MIXED
        x -= device.bbox.left
        placed.append((slot, dummy, device, x, row.get("shift", {}).get(name, 0)))
        x += device.bbox.right
        last = kind
    offset = -snap(x / 2)
    pieces = [(slot, dummy, device, px + offset, dy) for slot, dummy, device, px, dy in placed]

    # list the terminals
    found = []
    for slot, dummy, device, px, dy in pieces:
        name, _ = split(slot)
        nets = DEVICES[name][4:] if dummy is None else (dummy,) * 4
        found += terminals(device, px, dy, nets, px > 0)
    low = min(device.bbox.bottom + dy for _, _, device, _, dy in pieces)
    high = max(device.bbox.top + dy for _, _, device, _, dy in pieces)
    return {"pieces": pieces, "terminals": found, "tracks": row_tracks(row), "low": low, "high": high}


def find_link(net, x_range, y_low, y_high, metal2):
    """Pick the x nearest the middle of X_RANGE where a metal2 link of NET clears other nets."""
    others = db.Region()
    for other, region in metal2.items():
        if other != net:
            others += region
    others = others.sized(METAL2_SPACE)
    middle = snap((x_range[0] + x_range[1]) / 2)
    for step in range((x_range[1] - x_range[0]) // LINK_STEP + 1):
        for x in (middle + step * LINK_STEP, middle - step * LINK_STEP):
            if not x_range[0] <= x <= x_range[1]:
                continue
            box = stub(x, y_low, y_high)
            if (others & db.Region(box)).is_empty():
                return x
    fail("no room for the link of %s between its tracks" % net)


def main():
    parser = argparse.ArgumentParser(description="Draw the ORTAF transconductor output stage.")
    parser.add_argument("--out", default="build/layout", help="output folder")
    args = parser.parse_args()

    # check the tools and the floorplan
    check_tools()
    check_floorplan()
    folder = fresh_folder(Path(args.out) / "magic" / CELL)

    # generate the devices and read them back
    print("%s: generating devices" % CELL)
    layout, top = new_layout(CELL)
    slots = [slot for row in ROWS for slot in row["pieces"]]
    devices = generate_devices(layout, folder, CELL, DEVICES, slots)

    # stack the rows from the top down
    print("%s: placing rows" % CELL)
    rows = [lay_out_row(row, devices) for row in ROWS]
    y = 0
    for entry in rows:
        entry["y"] = y - entry["high"]
        y = entry["y"] + entry["low"] - ROW_GAP
    for entry in rows:
        for t in entry["terminals"]:
            t.lift(entry["y"])
        entry["tracks"] = {net: entry["y"] + ty for net, ty in entry["tracks"].items()}

    # place the devices
    for entry in rows:
        for _, _, device, x, dy in entry["pieces"]:
            top.insert(db.CellInstArray(device.cell.cell_index(), db.Trans(x, entry["y"] + dy)))

    # run a stub from each terminal to its net's track in the row
    print("%s: wiring" % CELL)
    metal2, extent = {}, {}
    for index, entry in enumerate(rows):
        for t in entry["terminals"]:
            run_stub(top, t, entry["tracks"][t.net], metal2)
            extent.setdefault((index, t.net), []).append(t.x)

    # join a net's tracks in neighbouring rows by a metal2 link
    via2 = layout.layer(*VIA2)
    for index in range(len(rows) - 1):
        upper, lower = rows[index], rows[index + 1]
        for net in sorted(set(upper["tracks"]) & set(lower["tracks"])):
            if (index, net) not in extent or (index + 1, net) not in extent:
                continue
            above, below = extent[(index, net)], extent[(index + 1, net)]
            x_range = (max(min(above), min(below)), min(max(above), max(below)))
            if x_range[0] > x_range[1]:
                x_range = (min(above + below), max(above + below))
            y_high, y_low = upper["tracks"][net], lower["tracks"][net]
            x = find_link(net, x_range, y_low, y_high, metal2)
            metal2[net].insert(stub(x, y_low, y_high))
            for row_index, track in ((index, y_high), (index + 1, y_low)):
                top.shapes(via2).insert(square(x, track, VIA2_CUT))
                extent[(row_index, net)].append(x)

    # draw the tracks
    metal3, labels = {}, {}
    for (index, net), xs in extent.items():
        track = rows[index]["tracks"][net]
        metal3.setdefault(net, db.Region()).insert(track_box(xs, track, TRACK, TRACK_END))
        labels.setdefault(net, (snap(sum(xs) / len(xs)), track))

    # draw the stubs and tracks and keep nets apart
    draw_nets(top, MET2, "metal2", metal2, METAL2_SPACE, close=True)
    draw_nets(top, MET3, "metal3", metal3, METAL3_SPACE)

    # label the ports on metal3
    label_ports(top, MET3_LABEL, PORTS, labels)
    write(layout, top, args.out)


if __name__ == "__main__":
    main()
