#!/usr/bin/env python3
# Draw the ORTAF common-mode feedback amplifier

import argparse
from pathlib import Path

from common import (MET2, MET3, VIA2, MET3_LABEL, METAL2_SPACE, METAL3_SPACE, VIA2_CUT,
                    check_placed, check_tools, db, draw_nets, fail, fresh_folder, generate_devices,
                    label_ports, new_layout, run_stub, snap, split, square, stub, terminals,
                    track_box, variant_name, variant_of, write)

CELL = "ortaf_cmfb"

# device sizes in um, equal to spice/ortaf_cmfb.spice
# nf is the drawn finger count. XTM is drawn as two fingers of 11 um, so that it fits
# the width of the tail row; LVS merges them back into one device of 22 um.
DEVICES = {
    #        type  W      L    nf  drain  gate    source  body
    # tails and range switches
    "XTA":  ("n", 25.2,  8,   2,  "sa",  "vbn",  "vssa", "vssa"),
    "XTB":  ("n", 25.2,  8,   2,  "sb",  "vbn",  "vssa", "vssa"),
    "XTAH": ("n", 30.8,  8,   2,  "ta",  "vbn",  "vssa", "vssa"),
    "XTBH": ("n", 30.8,  8,   2,  "tb",  "vbn",  "vssa", "vssa"),
    "XTM":  ("n", 22,    8,   2,  "tm",  "vbn",  "vssa", "vssa"),
    "XSA":  ("n", 2,     0.5, 1,  "sah", "rlow", "ta",   "vssa"),
    "XSB":  ("n", 2,     0.5, 1,  "sbh", "rlow", "tb",   "vssa"),
    "XSM":  ("n", 2,     0.5, 1,  "cmc", "rhigh", "tm",  "vssa"),

    # sensing pairs
    "XA1":  ("n", 2.025, 4,   1,  "dd",  "outp", "sa",   "vssa"),
    "XA2":  ("n", 2.025, 4,   1,  "cmc", "vcm",  "sa",   "vssa"),
    "XB1":  ("n", 2.025, 4,   1,  "dd",  "outn", "sb",   "vssa"),
    "XB2":  ("n", 2.025, 4,   1,  "cmc", "vcm",  "sb",   "vssa"),
    "XA1H": ("n", 2.475, 4,   1,  "dd",  "outp", "sah",  "vssa"),
    "XA2H": ("n", 2.475, 4,   1,  "cmc", "vcm",  "sah",  "vssa"),
    "XB1H": ("n", 2.475, 4,   1,  "dd",  "outn", "sbh",  "vssa"),
    "XB2H": ("n", 2.475, 4,   1,  "cmc", "vcm",  "sbh",  "vssa"),

    # diodes and the copy
    "XD":   ("p", 10,    8,   1,  "cmc", "cmc",  "vdda", "vdda"),
    "XDD":  ("p", 14,    8,   2,  "dd",  "dd",   "vdda", "vdda"),
    "XK":   ("p", 4,     8,   1,  "cmc", "dd",   "vdda", "vdda"),
}

PORTS = "outp outn vcm cmc vbn rlow rhigh vdda vssa".split()

# floorplan, in um from the centre of the bottom edge
# Each band is a set of pieces with their centres (NAME/k is one of k equal parallel
# pieces, and a flipped piece has its drain strip on the left) and the metal3 tracks at
# absolute heights that its terminals run to on metal2. Tracks of one net at one height
# are one wire across bands. Each quad keeps every device in the same orientation, with
# the dd side (XA1, XB1) on one diagonal and the cmc side (XA2, XB2) on the other.
BANDS = [
    {"name": "diodes",
     "y": 43.755,
     "pieces": [("XD/2", -21.16, False), ("XDD/2", -10.58, False), ("XK", 0, False),
                ("XDD/2", 10.58, True), ("XD/2", 21.16, True)],
     "tracks": {"cmc": 42.955, "vdda": 43.755, "dd": 44.555}},
    {"name": "quad_h_top",
     "y": 35.035,
     "pieces": [("XA1H", -3.145, False), ("XA2H", 3.145, False)],
     "tracks": {"vssa": 32.785, "sah": 33.585, "dd": 34.385, "cmc": 34.385,
                "outp": 35.185, "vcm": 35.185}},
    {"name": "quad_h_bottom",
     "y": 28.965,
     "pieces": [("XB2H", -3.145, False), ("XB1H", 3.145, False)],
     "tracks": {"vssa": 26.715, "sbh": 27.515, "dd": 28.315, "cmc": 28.315,
                "outn": 29.115, "vcm": 29.115}},
    {"name": "quad_top",
     "y": 23.12,
     "pieces": [("XA1", -3.145, False), ("XA2", 3.145, False)],
     "tracks": {"vssa": 21.095, "sa": 21.895, "dd": 22.695, "cmc": 22.695,
                "outp": 23.495, "vcm": 23.495}},
    {"name": "quad_bottom",
     "y": 17.5,
     "pieces": [("XB2", -3.145, False), ("XB1", 3.145, False)],
     "tracks": {"vssa": 15.475, "sb": 16.275, "dd": 17.075, "cmc": 17.075,
                "outn": 17.875, "vcm": 17.875}},
    {"name": "tails_h",
     "y": 28.775,
     "pieces": [("XTAH", -18.58, False), ("XTBH", 18.58, True)],
     "tracks": {"vssa": 20.065, "ta": 17.485, "tb": 17.485, "vbn": 36.795}},
    # The switches' strips are closer to their gate and body stubs than the metal2
    # spacing, so their gate track lies above the gate and their strip tracks stay
    # above the body pad.
    {"name": "switches",
     "y": 17.485,
     "pieces": [("XSA", -20, True), ("XSB", 20, False), ("XSM", 22.79, False)],
     "tracks": {"vssa": 15.475, "sah": 16.685, "sbh": 16.685, "tm": 16.685,
                "ta": 17.485, "tb": 17.485, "cmc": 17.485, "rlow": 18.805, "rhigh": 18.805}},
    {"name": "tails",
     "y": 7.595,
     "pieces": [("XTA", -18.58, False), ("XTM", 0, False), ("XTB", 18.58, True)],
     "tracks": {"vssa": 7.595, "tm": 10.2, "sa": 11.0, "sb": 11.0, "vbn": 14.215}},
]

# metal2 links between tracks of one net: net, x and the heights of the tracks it joins (um)
# Links in the centre column run in the gaps between the quads' strips and gates.
LINKS = [
    ("dd", 0, [17.075, 22.695, 28.315, 34.385, 44.555]),
    ("vcm", -2.07, [17.875, 23.495, 29.115, 35.185]),
    ("vssa", 2.07, [15.475, 21.095, 26.715, 32.785]),
    ("outp", -4.22, [23.495, 35.185]),
    ("outn", 4.22, [17.875, 29.115]),
    ("cmc", -6.2, [17.075, 28.315, 42.955]),
    ("cmc", 6.2, [22.695, 34.385, 42.955]),
    ("sa", -7.8, [11.0, 21.895]),
    ("sb", 7.8, [11.0, 16.275]),
    ("sah", -9.4, [16.685, 33.585]),
    ("sbh", 9.4, [16.685, 27.515]),
    ("cmc", 24.6, [17.485, 42.955]),
    ("vbn", -24.8, [14.215, 36.795]),
    ("vssa", -26.87, [7.595, 15.475, 20.065]),
    ("vssa", 26.87, [7.595, 15.475, 20.065]),
    ("tm", 21.6, [10.2, 16.685]),
]

# rules and pitches, in nm
PSDM = (94, 20)
PSDM_SPACE = 380
TRACK, TRACK_END = 500, 300


def nm(value):
    return snap(value * 1000)


def check_floorplan():
    check_placed(DEVICES, [slot for band in BANDS for slot, _, _ in band["pieces"]])

    # give every net of a band a track in it, and every link a net
    for band in BANDS:
        for slot, _, _ in band["pieces"]:
            name, _ = split(slot)
            for net in DEVICES[name][4:]:
                if net not in band["tracks"]:
                    fail("net %s of %s has no track in band %s" % (net, name, band["name"]))
    nets = {net for entry in DEVICES.values() for net in entry[4:]}
    for net, _, _ in LINKS:
        if net not in nets:
            fail("link of %s, which no device uses" % net)


def main():
    parser = argparse.ArgumentParser(description="Draw the ORTAF common-mode feedback amplifier.")
    parser.add_argument("--out", default="build/layout", help="output folder")
    args = parser.parse_args()

    # check the tools and the floorplan
    check_tools()
    check_floorplan()
    folder = fresh_folder(Path(args.out) / "magic" / CELL)

    # generate the devices and read them back
    print("%s: generating devices" % CELL)
    layout, top = new_layout(CELL)
    slots = [slot for band in BANDS for slot, _, _ in band["pieces"]]
    devices = generate_devices(layout, folder, CELL, DEVICES, slots)

    # place the pieces and list their terminals
    print("%s: placing %d bands" % (CELL, len(BANDS)))
    found = []
    for band in BANDS:
        y = nm(band["y"])
        for slot, x, flipped in band["pieces"]:
            name, _ = split(slot)
            device = devices[variant_name(variant_of(DEVICES, slot))]
            x = nm(x)
            top.insert(db.CellInstArray(device.cell.cell_index(), db.Trans(x, y)))
            for t in terminals(device, x, y, DEVICES[name][4:], flipped):
                found.append((t, nm(band["tracks"][t.net])))

    # fill the gaps between the p-implants of abutting nfet rings
    # Abutting rings leave their p-implants 0.12 um apart, under the implant spacing, so
    # the gaps are filled rather than the nfets moved apart.
    psdm = db.Region(top.begin_shapes_rec(layout.layer(*PSDM)))
    closed = psdm.sized(PSDM_SPACE // 2).sized(-(PSDM_SPACE // 2))
    top.shapes(layout.layer(*PSDM)).insert(closed - psdm)

    # run a stub from each terminal to its net's track in the band
    print("%s: wiring" % CELL)
    metal2, tracks = {}, {}
    for t, track in found:
        run_stub(top, t, track, metal2)
        tracks.setdefault((t.net, track), []).append(t.x)

    # join the tracks of a net by metal2 links
    via2 = layout.layer(*VIA2)
    for net, x, heights in LINKS:
        x, met = nm(x), [nm(y) for y in heights]
        for y in met:
            if (net, y) not in tracks:
                fail("the link of %s at x = %g um meets no track of it at y = %g um" % (net, x / 1000, y / 1000))
        metal2[net].insert(stub(x, min(met), max(met)))
        for y in met:
            top.shapes(via2).insert(square(x, y, VIA2_CUT))
            tracks[(net, y)].append(x)

    # draw the tracks
    metal3, labels = {}, {}
    for (net, y), xs in sorted(tracks.items()):
        metal3.setdefault(net, db.Region()).insert(track_box(xs, y, TRACK, TRACK_END))
        labels.setdefault(net, (snap(sum(xs) / len(xs)), y))

    # draw the stubs and tracks and keep nets apart
    draw_nets(top, MET2, "metal2", metal2, METAL2_SPACE, close=True)
    draw_nets(top, MET3, "metal3", metal3, METAL3_SPACE)

    # label the ports on metal3
    label_ports(top, MET3_LABEL, PORTS, labels)
    write(layout, top, args.out)


if __name__ == "__main__":
    main()
