#!/usr/bin/env python3
# Draw the ORTAF transconductor core

import argparse
from pathlib import Path

from common import (MET2, MET3_LABEL, METAL2_SPACE, VIA1_PAD, Terminal, check_placed, check_tools,
                    db, draw_nets, draw_tracks, fail, fresh_folder, gather_channels,
                    generate_devices, label_ports, new_layout, read_cell, run_magic, run_stub,
                    side_trunks, snap, split, square, terminals, variant_name, variant_of,
                    well_gencell, write)

# device sizes in um, equal to spice/ortaf_gm_core.spice
DEVICES = {
    #       type  W     L    nf  drain    gate   source  body
    # tail and pair
    "M8":  ("n", 160,  8,   8,  "t",     "vbn", "vssa", "vssa"),
    "M9":  ("n", 12.5, 10,  1,  "dn",    "inp", "t",    "t"),
    "M12": ("n", 12.5, 10,  1,  "dp",    "inn", "t",    "t"),

    # cell 1
    "MA1": ("n", 1.6,  10,  1,  "a1",    "inp", "s1",   "s1"),
    "MB1": ("n", 16.5, 10,  1,  "n1",    "inn", "s1",   "s1"),
    "MC1": ("n", 40,   2,   2,  "c1",    "vbc", "a1",   "vssa"),
    "MP1": ("p", 4,    8,   1,  "c1",    "c1",  "vdda", "vdda"),
    "MP2": ("p", 4,    8,   1,  "n1",    "c1",  "vdda", "vdda"),
    "MK1": ("p", 64,   4,   4,  "n1",    "vbp", "vdda", "vdda"),
    "MT1": ("n", 56,   2,   4,  "s1",    "n1",  "vssa", "vssa"),
    "MX1": ("n", 56,   2,   4,  "t",     "n1",  "vssa", "vssa"),
    "MY1": ("n", 56,   2,   4,  "icopy", "n1",  "vssa", "vssa"),
    "MS1": ("n", 0.42, 0.5, 1,  "n1",    "pd",  "vssa", "vssa"),
    "MQ1": ("p", 0.42, 0.5, 1,  "c1",    "pdb", "vdda", "vdda"),

    # cell 2
    "MA2": ("n", 1.6,  10,  1,  "a2",    "inn", "s2",   "s2"),
    "MB2": ("n", 16.5, 10,  1,  "n2",    "inp", "s2",   "s2"),
    "MC2": ("n", 40,   2,   2,  "c2",    "vbc", "a2",   "vssa"),
    "MP3": ("p", 4,    8,   1,  "c2",    "c2",  "vdda", "vdda"),
    "MP4": ("p", 4,    8,   1,  "n2",    "c2",  "vdda", "vdda"),
    "MK2": ("p", 64,   4,   4,  "n2",    "vbp", "vdda", "vdda"),
    "MT2": ("n", 56,   2,   4,  "s2",    "n2",  "vssa", "vssa"),
    "MX2": ("n", 56,   2,   4,  "t",     "n2",  "vssa", "vssa"),
    "MY2": ("n", 56,   2,   4,  "icopy", "n2",  "vssa", "vssa"),
    "MS2": ("n", 0.42, 0.5, 1,  "n2",    "pd",  "vssa", "vssa"),
    "MQ2": ("p", 0.42, 0.5, 1,  "c2",    "pdb", "vdda", "vdda"),
}

PORTS = "inp inn dp dn icopy vbn vbc vbp pd pdb vdda vssa".split()

# floorplan, top row first
# NAME/k is one of k equal parallel pieces. A row of wells holds (body net, pieces)
# per isolated p-well, with dummies added at both ends of each well. "up" lists the
# drain, source and body nets that leave the row upwards; gates always do.
ROWS = [
    {"pieces": ["MK1", "MP2", "MP1", "MQ1", "MQ2", "MP3", "MP4", "MK2"],
     "up": []},
    {"pieces": ["MC1", "MS1", "M8", "MS2", "MC2"],
     "up": ["c1", "c2"]},
    {"wells": [("s1", ["MB1/2", "MA1", "MB1/2"]),
               ("t", ["M9/2", "M12/2", "M12/2", "M9/2"]),
               ("s2", ["MB2/2", "MA2", "MB2/2"])],
     "up": ["a1", "a2"]},
    {"pieces": ["MT1/2", "MX1/2", "MY1/2", "MT2/2", "MX2/2", "MY2/2",
                "MY2/2", "MX2/2", "MT2/2", "MY1/2", "MX1/2", "MT1/2"],
     "dummy": "vssa",
     "up": ["s1", "s2", "t", "icopy"]},
]

# rules and pitches, in nm
TRACK, TRACK_PITCH = 500, 1000
TRACK_END = 300
TRUNK_PITCH = 1000
GAP_NFET = 800          # abutted rings would leave 0.12 um between p+ implants; hvi spacing is 0.7 um
GAP_PFET = 0            # pfets abut, so their n-wells merge
WELL_MARGIN = 2500      # device to deep n-well edge, leaves 1.5 um to the n-well ring
WELL_GAP = 6500         # deep n-well spacing is 6.3 um
CLEARANCE = 1500


def row_slots(row):
    slots = list(row.get("pieces", []))
    for _, well_slots in row.get("wells", []):
        slots += well_slots
    return slots


def lay_out_row(row, devices):
    """Place a row's pieces about x = 0 and y = 0, and list their terminals."""
    wells = "wells" in row
    groups = row["wells"] if wells else [(row.get("dummy"), row["pieces"])]
    margin = WELL_MARGIN if wells else 0
    spacing = WELL_GAP if wells else 0

    # line up each group's pieces from left to right, with dummies at both ends
    placed_groups = []
    for dummy_net, slots in groups:
        items = [(slot, None) for slot in slots]
        if dummy_net:
            items = [(slots[0], dummy_net)] + items + [(slots[-1], dummy_net)]
        kinds = {DEVICES[split(slot)[0]][0] for slot, _ in items}
        if len(kinds) != 1:
            fail("a row or well mixes nfets and pfets")
        gap = GAP_PFET if kinds == {"p"} else GAP_NFET
        placed, x = [], 0
        for slot, dummy in items:
            device = devices[variant_name(variant_of(DEVICES, slot))]
            x -= device.bbox.left
            placed.append((slot, dummy, device, x))
            x += device.bbox.right + gap
        placed_groups.append((dummy_net, placed, x - gap))

    # set the groups side by side, wells apart by the deep n-well spacing
    total = sum(width + 2 * margin for _, _, width in placed_groups) + spacing * (len(groups) - 1)
    low = min(device.bbox.bottom for _, placed, _ in placed_groups for _, _, device, _ in placed)
    high = max(device.bbox.top for _, placed, _ in placed_groups for _, _, device, _ in placed)
    pieces, areas = [], []
    x = -snap(total / 2)
    for dummy_net, placed, width in placed_groups:
        x += margin
        for slot, dummy, device, offset in placed:
            pieces.append((slot, dummy, device, x + offset))
        if wells:
            areas.append((dummy_net, db.Box(x - margin, low - margin, x + width + margin, high + margin)))
        x += width + margin + spacing

    # list the terminals; pieces right of the axis take mirrored drain and source strips
    up = set(row["up"])

    def usual(role, net):
        return role == "gate" or net in up

    found = []
    for slot, dummy, device, x in pieces:
        if dummy:
            found += terminals(device, x, 0, (dummy,) * 4, x > 0, lambda role, net: False)
        else:
            found += terminals(device, x, 0, DEVICES[split(slot)[0]][4:], x > 0, usual)

    # allow for the n-well ring, which reaches 0.55 um outside the deep n-well
    ring = 550 if wells else 0
    return {"pieces": pieces, "wells": areas, "terminals": found,
            "low": low - margin - ring, "high": high + margin + ring}


def place_ties(entry, above):
    """Pick a spot on each well's top ring for its VDDA tie, clear of other stubs."""
    ties = []
    for net, area in entry["wells"]:
        y = area.top + 30
        busy = [t.x for t in above + [t for t in entry["terminals"] if t.up] if t.net != "vdda"]
        spot = None
        x = area.left + 1500
        while x <= area.right - 1500:
            if all(abs(x - other) >= 1000 for other in busy):
                spot = x
                break
            x += 500
        if spot is None:
            fail("no room for the tie of well %s" % net)
        ties.append(Terminal("vdda", spot, y, square(spot, y, VIA1_PAD), True))
    return ties


def generate_wells(folder, rows):
    script = ""
    for entry in rows:
        for (net, area), tie in zip(entry["wells"], entry["ties"]):
            width, height = area.width() / 1000, area.height() / 1000
            x = (tie.x - area.left) / 1000
            script += well_gencell("well_" + net, width, height, x)
    run_magic(folder, "wells.tcl", script)


def main():
    parser = argparse.ArgumentParser(description="Draw the ORTAF transconductor core.")
    parser.add_argument("--out", default="build/layout", help="output folder")
    args = parser.parse_args()

    # check the tools and the floorplan
    check_tools()
    slots = [slot for row in ROWS for slot in row_slots(row)]
    check_placed(DEVICES, slots)
    folder = fresh_folder(Path(args.out) / "magic" / "ortaf_gm_core")

    # generate the devices and read them back
    print("ortaf_gm_core: generating devices")
    layout, top = new_layout("ortaf_gm_core")
    devices = generate_devices(layout, folder, "ortaf_gm_core", DEVICES, slots)

    # lay out the rows, then the wells with their ties
    print("ortaf_gm_core: placing rows")
    rows = [lay_out_row(row, devices) for row in ROWS]
    for index, entry in enumerate(rows):
        above = [t for t in rows[index - 1]["terminals"] if not t.up] if index else []
        entry["ties"] = place_ties(entry, above) if entry["wells"] else []
        entry["terminals"] += entry["ties"]
    if any(entry["wells"] for entry in rows):
        print("ortaf_gm_core: generating isolated p-wells")
        generate_wells(folder, rows)

    # gather the channels' terminals
    channels = gather_channels(rows)
    for channel in channels:
        nets = {}
        for t in channel["below"]:
            nets.setdefault(t.net, [0, 0])[0] += 1
        for t in channel["above"]:
            nets.setdefault(t.net, [0, 0])[1] += 1
        # nets reached from below take the lower tracks
        channel["nets"] = sorted(nets, key=lambda net: (nets[net][1] / sum(nets[net]), net))
        channel["height"] = 2 * CLEARANCE + TRACK_PITCH * len(nets)

    # stack channels and rows from the top down
    y = 0
    for index, channel in enumerate(channels):
        channel["bottom"] = y - channel["height"]
        channel["tracks"] = {net: channel["bottom"] + CLEARANCE + TRACK_PITCH * k + TRACK_PITCH // 2
                             for k, net in enumerate(channel["nets"])}
        y = channel["bottom"]
        if index < len(rows):
            rows[index]["y"] = y - rows[index]["high"]
            y = rows[index]["y"] + rows[index]["low"]
    for entry in rows:
        for t in entry["terminals"]:
            t.lift(entry["y"])

    # join a net's tracks in several channels by a trunk at the side
    sides = [abs(x + device.bbox.left) for entry in rows for _, _, device, x in entry["pieces"]]
    sides += [abs(x + device.bbox.right) for entry in rows for _, _, device, x in entry["pieces"]]
    sides += [max(abs(area.left), abs(area.right)) + 550 for entry in rows for _, area in entry["wells"]]
    trunks = side_trunks(channels, max(sides) + 2000, TRUNK_PITCH)

    # place the devices and the wells
    print("ortaf_gm_core: wiring")
    metal2 = {}
    for entry in rows:
        for _, _, device, x in entry["pieces"]:
            top.insert(db.CellInstArray(device.cell.cell_index(), db.Trans(x, entry["y"])))
        for net, area in entry["wells"]:
            well = read_cell(layout, folder / ("well_%s.gds" % net), "ortaf_gm_core_well_" + net)
            top.insert(db.CellInstArray(well.cell_index(), db.Trans(area.left, area.bottom + entry["y"])))

    # run a stub from each terminal to its track
    extent = {}
    for index, channel in enumerate(channels):
        for t in channel["below"] + channel["above"]:
            run_stub(top, t, channel["tracks"][t.net], metal2)
            extent.setdefault((index, t.net), []).append(t.x)

    # draw the tracks and the trunks
    labels = draw_tracks(top, channels, extent, trunks, metal2, TRACK, TRACK_END)

    # draw the stubs and keep nets apart
    draw_nets(top, MET2, "metal2", metal2, METAL2_SPACE, close=True)

    # label the ports on metal3
    label_ports(top, MET3_LABEL, PORTS, labels)
    write(layout, top, args.out)


if __name__ == "__main__":
    main()
