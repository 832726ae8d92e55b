#!/usr/bin/env python3
# Draw the ORTAF bias block

import argparse
from pathlib import Path

from common import (MET1, MET2, MET3_LABEL, METAL2_SPACE, STUB, VIA1_PAD, VIA2_CUT, Terminal,
                    boxes, check_placed, check_tools, db, draw_nets, draw_tracks, fail,
                    fresh_folder, gather_channels, gencell, generate_devices, label_ports,
                    new_layout, read_cell, run_magic, run_stub, side_trunks, snap, split, square,
                    terminals, variant_name, variant_of, write)

# device sizes in um, equal to spice/ortaf_bias.spice
DEVICES = {
    #        type  W      L    nf  drain    gate     source  body
    # enable input and power-down levels
    "XPU1": ("p", 0.42,  20,  1,  "pdx",   "vssa",  "pu1",  "vdda"),
    "XPU2": ("p", 0.42,  20,  1,  "pu1",   "vssa",  "pu2",  "vdda"),
    "XPU3": ("p", 0.42,  20,  1,  "pu2",   "vssa",  "pu3",  "vdda"),
    "XPU4": ("p", 0.42,  20,  1,  "pu3",   "vssa",  "pu4",  "vdda"),
    "XPU5": ("p", 0.42,  20,  1,  "pu4",   "vssa",  "vdda", "vdda"),
    "XEN":  ("n", 2,     0.5, 1,  "pdx",   "ena",   "en1",  "vssa"),
    "XCD":  ("n", 2,     0.5, 1,  "en1",   "vccd",  "vssa", "vssa"),
    "XI1P": ("p", 1,     0.5, 1,  "pdb",   "pdx",   "vdda", "vdda"),
    "XI1N": ("n", 0.5,   0.5, 1,  "pdb",   "pdx",   "vssa", "vssa"),
    "XI2P": ("p", 4,     0.5, 1,  "pd",    "pdb",   "vdda", "vdda"),
    "XI2N": ("n", 2,     0.5, 1,  "pd",    "pdb",   "vssa", "vssa"),

    # range input and levels
    "XRU1": ("p", 0.42,  20,  1,  "rsel",  "vssa",  "ru1",  "vdda"),
    "XRU2": ("p", 0.42,  20,  1,  "ru1",   "vssa",  "ru2",  "vdda"),
    "XRU3": ("p", 0.42,  20,  1,  "ru2",   "vssa",  "ru3",  "vdda"),
    "XRU4": ("p", 0.42,  20,  1,  "ru3",   "vssa",  "ru4",  "vdda"),
    "XRU5": ("p", 0.42,  20,  1,  "ru4",   "vssa",  "vdda", "vdda"),
    "XRE":  ("n", 0.42,  0.5, 1,  "rsel",  "pdb",   "r1",   "vssa"),
    "XRR":  ("n", 0.42,  0.5, 1,  "r1",    "range", "r2",   "vssa"),
    "XRC":  ("n", 0.42,  0.5, 1,  "r2",    "vccd",  "vssa", "vssa"),
    "XRP":  ("p", 0.42,  0.5, 1,  "rsel",  "pdb",   "vdda", "vdda"),
    "XRK":  ("n", 0.42,  0.5, 1,  "r1",    "pd",    "vssa", "vssa"),
    "XR1P": ("p", 2,     0.5, 1,  "rhigh", "rsel",  "vdda", "vdda"),
    "XR1N": ("n", 1,     0.5, 1,  "rhigh", "rsel",  "vssa", "vssa"),
    "XR2P": ("p", 8,     0.5, 2,  "rlow",  "rhigh", "vdda", "vdda"),
    "XR2N": ("n", 4,     0.5, 1,  "rlow",  "rhigh", "vssa", "vssa"),

    # reference and vbp diodes
    "XN0":  ("n", 40,    4,   2,  "iref",  "iref",  "vssa", "vssa"),
    "XP0":  ("p", 320,   4,   14, "vbp",   "vbp",   "vdda", "vdda"),

    # trim DAC segments and switches
    "XDB":  ("n", 56.87, 4,   4,  "vbp",   "iref",  "vssa", "vssa"),
    "XD0":  ("n", 4.91,  16,  1,  "vbp",   "iref",  "d0",   "vssa"),
    "XD1":  ("n", 4.9,   8,   1,  "vbp",   "iref",  "d1",   "vssa"),
    "XD2":  ("n", 5.01,  4,   1,  "vbp",   "iref",  "d2",   "vssa"),
    "XD3":  ("n", 10.04, 4,   1,  "vbp",   "iref",  "d3",   "vssa"),
    "XD4":  ("n", 24.54, 4,   2,  "vbp",   "iref",  "d4",   "vssa"),
    "XU0":  ("n", 5.48,  16,  1,  "vbp",   "iref",  "u0",   "vssa"),
    "XU1":  ("n", 5.43,  8,   1,  "vbp",   "iref",  "u1",   "vssa"),
    "XU2":  ("n", 5.56,  4,   1,  "vbp",   "iref",  "u2",   "vssa"),
    "XU3":  ("n", 10.7,  4,   1,  "vbp",   "iref",  "u3",   "vssa"),
    "XV0":  ("n", 3.77,  20,  1,  "vbp",   "iref",  "v0",   "vssa"),
    "XV1":  ("n", 4.48,  12,  1,  "vbp",   "iref",  "v1",   "vssa"),
    "XV2":  ("n", 5.62,  8,   1,  "vbp",   "iref",  "v2",   "vssa"),
    "XW0":  ("n", 6,     0.5, 1,  "d0",    "trim0", "vssa", "vssa"),
    "XW1":  ("n", 12,    0.5, 1,  "d1",    "trim1", "vssa", "vssa"),
    "XW2":  ("n", 24,    0.5, 2,  "d2",    "trim2", "vssa", "vssa"),
    "XW3":  ("n", 48.6,  0.5, 4,  "d3",    "trim3", "vssa", "vssa"),
    "XW4":  ("n", 120,   0.5, 8,  "d4",    "trim4", "vssa", "vssa"),
    "XWU0": ("n", 12,    0.5, 1,  "u0",    "trim0", "h4",   "vssa"),
    "XWU1": ("n", 24,    0.5, 2,  "u1",    "trim1", "h4",   "vssa"),
    "XWU2": ("n", 48,    0.5, 4,  "u2",    "trim2", "h4",   "vssa"),
    "XWU3": ("n", 100,   0.5, 8,  "u3",    "trim3", "h4",   "vssa"),
    "XWH4": ("n", 184,   0.5, 12, "h4",    "trim4", "vssa", "vssa"),
    "XWV0": ("n", 6,     0.5, 1,  "v0",    "trim0", "h3",   "vssa"),
    "XWV1": ("n", 12,    0.5, 1,  "v1",    "trim1", "h3",   "vssa"),
    "XWV2": ("n", 24,    0.5, 2,  "v2",    "trim2", "h3",   "vssa"),
    "XWH3": ("n", 41,    0.5, 4,  "h3",    "trim3", "vssa", "vssa"),

    # DAC park devices
    "XSD0": ("n", 0.42,  0.5, 1,  "d0",    "pd",    "vssa", "vssa"),
    "XSD1": ("n", 0.42,  0.5, 1,  "d1",    "pd",    "vssa", "vssa"),
    "XSD2": ("n", 0.42,  0.5, 1,  "d2",    "pd",    "vssa", "vssa"),
    "XSD3": ("n", 0.42,  0.5, 1,  "d3",    "pd",    "vssa", "vssa"),
    "XSD4": ("n", 0.42,  0.5, 1,  "d4",    "pd",    "vssa", "vssa"),
    "XSU0": ("n", 0.42,  0.5, 1,  "u0",    "pd",    "vssa", "vssa"),
    "XSU1": ("n", 0.42,  0.5, 1,  "u1",    "pd",    "vssa", "vssa"),
    "XSU2": ("n", 0.42,  0.5, 1,  "u2",    "pd",    "vssa", "vssa"),
    "XSU3": ("n", 0.42,  0.5, 1,  "u3",    "pd",    "vssa", "vssa"),
    "XSH4": ("n", 0.42,  0.5, 1,  "h4",    "pd",    "vssa", "vssa"),
    "XSV0": ("n", 0.42,  0.5, 1,  "v0",    "pd",    "vssa", "vssa"),
    "XSV1": ("n", 0.42,  0.5, 1,  "v1",    "pd",    "vssa", "vssa"),
    "XSV2": ("n", 0.42,  0.5, 1,  "v2",    "pd",    "vssa", "vssa"),
    "XSH3": ("n", 0.42,  0.5, 1,  "h3",    "pd",    "vssa", "vssa"),

    # vbn, vbc and vbcp lines
    "XP1":  ("p", 320,   4,   14, "vbn",   "vbp",   "vdda", "vdda"),
    "XNB":  ("n", 160,   8,   7,  "vbn",   "vbn",   "vssa", "vssa"),
    "XN4":  ("n", 40,    4,   2,  "vbf",   "iref",  "vssa", "vssa"),
    "XP4":  ("p", 40,    2,   2,  "vbf",   "vbf",   "vdda", "vdda"),
    "XP2":  ("p", 80,    2,   4,  "vbc",   "vbf",   "vdda", "vdda"),
    "XC2":  ("n", 160,   2,   8,  "vbc",   "vbc",   "lev",  "vssa"),
    "XC1":  ("n", 22,    8,   2,  "lev",   "lev",   "vssa", "vssa"),
    "XC3":  ("p", 240,   2,   12, "vbcp",  "vbcp",  "sp",   "vdda"),
    "XN3":  ("n", 60,    4,   3,  "vbcp",  "iref",  "vssa", "vssa"),

    # park devices of the bias lines, the integrating nodes and the CMFB outputs
    "XSI":  ("n", 2,     0.5, 1,  "iref",  "pd",    "vssa", "vssa"),
    "XSN":  ("n", 2,     0.5, 1,  "vbn",   "pd",    "vssa", "vssa"),
    "XSC":  ("n", 2,     0.5, 1,  "vbc",   "pd",    "vssa", "vssa"),
    "XSL":  ("n", 0.42,  0.5, 1,  "lev",   "pd",    "vssa", "vssa"),
    "XSP":  ("p", 2,     0.5, 1,  "vbp",   "pdb",   "vdda", "vdda"),
    "XSF":  ("p", 0.42,  0.5, 1,  "vbf",   "pdb",   "vdda", "vdda"),
    "XSQ":  ("p", 2,     0.5, 1,  "vbcp",  "pdb",   "vdda", "vdda"),
    "XSXP": ("n", 0.42,  0.5, 1,  "xp",    "pd",    "vssa", "vssa"),
    "XSXN": ("n", 0.42,  0.5, 1,  "xn",    "pd",    "vssa", "vssa"),
    "XSYP": ("n", 0.42,  0.5, 1,  "yp",    "pd",    "vssa", "vssa"),
    "XSYN": ("n", 0.42,  0.5, 1,  "yn",    "pd",    "vssa", "vssa"),
    "XSM1": ("p", 0.42,  0.5, 1,  "cmc1",  "pdb",   "vdda", "vdda"),
    "XSM2": ("p", 0.42,  0.5, 1,  "cmc2",  "pdb",   "vdda", "vdda"),
    "XSM3": ("p", 0.42,  0.5, 1,  "cmc3",  "pdb",   "vdda", "vdda"),
    "XSM4": ("p", 0.42,  0.5, 1,  "cmc4",  "pdb",   "vdda", "vdda"),
}

# vbcp resistors, top end and bottom end, as the inner strips of one generated cell
RESISTORS = {"XR1": ("vdda", "rm"), "XR2": ("sp", "rm")}
RESISTOR_WIDTH, RESISTOR_LENGTH = 0.69, 50
RESISTOR_SLOT = "XR1|XR2"

PORTS = ("iref ena trim4 trim3 trim2 trim1 trim0 range vccd vbn vbc vbp vbcp pd pdb rlow rhigh "
         "xp xn yp yn cmc1 cmc2 cmc3 cmc4 vdda vssa").split()

# floorplan, top row first
# NAME/k is one of k equal parallel pieces, and LOWER^UPPER stacks two long devices in
# one column, the lower one wired downwards and the upper one upwards. "dummy" names
# the device whose shape the row's end dummies take. Gates leave upwards unless named
# in "down"; drains, sources and bodies leave downwards unless named in "up". A 0.5 um
# device must lead its gate and its strips opposite ways, because their stubs sit
# closer than the metal2 spacing.
ROWS = [
    {"pieces": ["XSF", "XSQ", "XSM1", "XSM2", "XSM3", "XSM4", "XSP",
                "XWV0", "XSV0", "XWU0", "XSU0", "XWV2", "XSV2", "XW1", "XSD1", "XW2", "XSD2",
                "XW3", "XSD3", "XWH3", "XSH3", RESISTOR_SLOT, "XWH4", "XSH4", "XW4", "XSD4", "XWU3",
                "XSU3", "XWU2", "XSU2", "XWU1", "XSU1", "XW0", "XSD0", "XWV1", "XSV1"],
     "up": ["sp", "vdda", "cmc1", "cmc2", "cmc3", "cmc4", "vbf", "vbcp", "vbp"],
     "down": ["pdb"]},
    {"pieces": ["XV0", "XU0", "XV2", "XD1", "XD2", "XD3", "XDB/2",
                "XDB/2", "XD4", "XU3", "XU2", "XU1", "XD0", "XV1"],
     "dummy": "XD2",
     "up": ["d0", "d1", "d2", "d3", "d4", "u0", "u1", "u2", "u3", "v0", "v1", "v2", "vssa"],
     "down": ["iref"]},
    {"pieces": ["XC3", "XP1", "XP0"],
     "up": ["vbp"],
     "down": ["vbcp"]},
    {"pieces": ["XP4", "XP2", "XC2", "XC1", "XN3", "XN0", "XN4", "XNB", "XR1P", "XR2P"],
     "up": ["vbf", "vdda", "vbc", "lev", "vbcp", "iref", "vbn", "vbp", "rhigh", "rlow"],
     "down": ["rsel", "rhigh"]},
    {"pieces": ["XRU1^XPU1", "XRU2^XPU2", "XRU3^XPU3", "XRU4^XPU4", "XRU5^XPU5",
                "XRP", "XI1P", "XI2P",
                "XSXP", "XSXN", "XSYP", "XSYN", "XSI", "XSN", "XSC", "XSL", "XEN", "XCD",
                "XI1N", "XI2N", "XRE", "XRR", "XRC", "XRK", "XR1N", "XR2N"],
     "up": []},
]

# rules and pitches, in nm
TRACK, TRACK_PITCH = 400, 700
TRUNK_PITCH = 600
TRACK_END, TRACK_SPACE = 300, 400
CLEARANCE = 300
ROW_GAP = 1000
SPACE = 200             # between ringless devices, and between the two of a stack
RING_MARGIN = 400       # device outline to the centre line of its shared ring
RING_REACH = 820        # device outline to the outer edge of its ring's well or hvi
TIE = 1000              # length of the metal1 tie on a shared ring's left side
GAP = {("n", "p"): 1500, ("p", "n"): 1500, ("r", "n"): 800, ("n", "r"): 800, ("r", "p"): 1500,
       ("p", "r"): 1500}
BODY = {"n": "vssa", "p": "vdda"}
# implant and marker layers and their spacing, whose gaps between ringless devices are filled
HVI = (75, 20)
FILLS = [(HVI, 700), ((125, 20), 700), ((93, 44), 380), ((94, 20), 380), ((95, 20), 270)]
VIA2_SPACE = 200
RING_METAL = 230


def row_items(row):
    """The row's slots from left to right, with its end dummies as (slot, dummy net)."""
    items = [(slot, None) for slot in row["pieces"]]
    if "dummy" in row:
        net = "vssa" if DEVICES[row["dummy"]][0] == "n" else "vdda"
        items = [(row["dummy"], net)] + items + [(row["dummy"], net)]
    return items


def check_floorplan():
    slots = []
    for row in ROWS:
        for slot in row["pieces"]:
            slots += list(RESISTORS) if slot == RESISTOR_SLOT else slot.split("^")
    check_placed(list(DEVICES) + list(RESISTORS), slots)

    # take the dummies from a listed device, and stack only like devices
    for row in ROWS:
        if "dummy" in row and row["dummy"] not in DEVICES:
            fail("floorplan takes its dummies from %s, which is not in the device table" % row["dummy"])
        for slot in row["pieces"]:
            if slot == RESISTOR_SLOT:
                continue
            kinds = {DEVICES[split(piece)[0]][0] for piece in slot.split("^")}
            if len(kinds) > 1:
                fail("%s stacks an nfet and a pfet" % slot)


class Resistor:
    """The vbcp resistors with a dummy strip at each side, in one ring, laid on their side."""

    def __init__(self, layout, cell):
        self.cell = layout.create_cell("ortaf_bias_resistors")
        self.cell.insert(db.CellInstArray(cell.cell_index(), db.Trans()))
        metal1 = boxes(cell, MET1)
        ring = db.Region(cell.shapes(layout.layer(*MET1))).bbox()
        pads = [b for b in metal1 if b.width() < 1000 and b.height() < 5000]
        middle = ring.center().y
        bottom = sorted((b for b in pads if b.center().y < middle), key=lambda b: b.left)
        top = sorted((b for b in pads if b.center().y > middle), key=lambda b: b.left)
        if len(bottom) != 4 or len(top) != 4:
            fail("cannot find the strip ends of the resistors")

        # square off the ring's metal1, whose corners the generator leaves notched when
        # every side has vias, then join the bottom ends of XR1 and XR2 and tie the
        # dummy strips to the ring
        shapes = self.cell.shapes(layout.layer(*MET1))
        frame = db.Region(ring) - db.Region(ring.enlarged(-RING_METAL, -RING_METAL))
        shapes.insert(frame)
        shapes.insert(db.Box(bottom[1].left, bottom[1].bottom, bottom[2].right, bottom[2].top))
        for end in (bottom, top):
            shapes.insert(db.Box(ring.left, end[0].bottom, end[0].right, end[0].top))
            shapes.insert(db.Box(end[3].left, end[3].bottom, ring.right, end[3].top))

        # turn the cell a quarter, so the strips run along the row
        self.turn = db.Trans(db.Trans.R90)
        self.bbox = self.cell.bbox().transformed(self.turn)
        self.ends = [self.turn * top[1].center(), self.turn * top[2].center()]
        self.ring = self.turn * db.Point(ring.left + RING_METAL // 2, middle)

    def terminals(self, x, up_nets):
        found = []
        half = VIA1_PAD // 2
        # the two outer ends are tapped 1 um apart along the strip, so their stubs can
        # run the same way past each other
        for (net, _), point, shift in zip(RESISTORS.values(), self.ends, (-500, 500)):
            px, py = snap(x + point.x + shift), snap(point.y)
            found.append(Terminal(net, px, py, square(px, py, VIA1_PAD), net in up_nets))
        bx, by = snap(x + self.ring.x), snap(self.ring.y + half - RING_METAL // 2)
        found.append(Terminal("vssa", bx, by, square(bx, by, VIA1_PAD), False))
        return found


class Stack:
    """Two like devices, one on top of the other, whose stubs leave downwards and upwards."""

    def __init__(self, lower, upper):
        self.lower, self.upper = lower, upper
        self.lift = lower.bbox.top + SPACE - upper.bbox.bottom
        self.bbox = lower.bbox + upper.bbox.moved(0, self.lift)


def kind_of(slot):
    return "r" if slot == RESISTOR_SLOT else DEVICES[split(slot.split("^")[0])[0]][0]


def lay_out_row(row, devices, resistor):
    """Place a row's pieces about x = 0 and y = 0, and list their terminals.

    Each run of like devices shares one ring, tied on its left side.
    """
    placed, runs, x, previous = [], [], 0, None
    for slot, dummy in row_items(row) + [(None, None)]:
        kind = kind_of(slot) if slot else None
        if kind == previous:
            x += SPACE
        else:
            if previous not in (None, "r"):
                x += RING_REACH
            if previous and kind:
                x += GAP[(previous, kind)]
            if kind not in (None, "r"):
                x += RING_REACH
                runs.append((kind, []))
        if not slot:
            break
        if slot == RESISTOR_SLOT:
            part = resistor
        else:
            parts = [devices[variant_name(variant_of(DEVICES, name))] for name in slot.split("^")]
            part = Stack(*parts) if len(parts) == 2 else parts[0]
            runs[-1][1].append(len(placed))
        x = snap(x - part.bbox.left)
        placed.append((slot, dummy, part, x))
        x += part.bbox.right
        previous = kind
    shift = -snap(x / 2)
    pieces = [(slot, dummy, part, offset + shift) for slot, dummy, part, offset in placed]

    # draw each run's ring about its pieces, on the 10 nm grid so its middle is on grid
    rings = []
    for kind, members in runs:
        outline = db.Box()
        for index in members:
            _, _, part, x = pieces[index]
            outline += part.bbox.moved(x, 0)
        outline = outline.enlarged(RING_MARGIN, RING_MARGIN)
        rings.append((kind, db.Box(*(2 * snap(value / 2) for value in
                                     (outline.left, outline.bottom, outline.right, outline.top)))))

    # list the terminals; pieces right of the axis take mirrored drain and source strips
    up, down = set(row["up"]), set(row.get("down", []))

    def usual(role, net):
        return net not in down if role == "gate" else net in up

    found = []
    for slot, dummy, part, x in pieces:
        if slot == RESISTOR_SLOT:
            found += part.terminals(x, up)
        elif dummy:
            found += terminals(part, x, 0, (dummy,) * 4, x > 0, lambda role, net: False)
        elif isinstance(part, Stack):
            lower, upper = (split(name)[0] for name in slot.split("^"))
            found += terminals(part.lower, x, 0, DEVICES[lower][4:], x > 0, lambda role, net: False)
            found += terminals(part.upper, x, part.lift, DEVICES[upper][4:], x > 0, None)
        else:
            found += terminals(part, x, 0, DEVICES[split(slot)[0]][4:], x > 0, usual)

    # tie each ring on its left side
    for kind, ring in rings:
        tx, ty = ring.left, ring.center().y
        found.append(Terminal(BODY[kind], tx, ty, square(tx, ty, VIA1_PAD), usual("body", BODY[kind])))

    # take the row's extent over its pieces and the wells of its rings
    extent = db.Box()
    for _, _, part, x in pieces:
        extent += part.bbox.moved(x, 0)
    for _, ring in rings:
        extent += ring.enlarged(RING_REACH - RING_MARGIN, RING_REACH - RING_MARGIN)
    return {"pieces": pieces, "rings": rings, "terminals": found, "low": extent.bottom,
            "high": extent.top, "left": extent.left, "right": extent.right}


def ring_gencell(name, kind, width, height):
    """Tcl lines for a shared tap ring of WIDTH by HEIGHT nm between centre lines, with its tie."""
    draw = "sky130::mvsubconn_guard_draw" if kind == "n" else "sky130::mvnwell_draw"
    return ("load %s\nbox values 0um 0um %.3fum %.3fum\n%s\n"
            "box values -0.17um %.3fum 0.17um %.3fum\npaint mcon\ngds write %s.gds\n"
            % (name, width / 1000, height / 1000, draw, (height - TIE) / 2000, (height + TIE) / 2000, name))


def track_of(channel, t, from_below):
    """The track that a terminal's stub lands on: its net's, or one side's of a split net."""
    if t.net in channel["split"]:
        return t.net + ("/below" if from_below else "/above")
    return t.net


def order_tracks(channel):
    """Stack a channel's tracks so that no stub from below passes one from above.

    Gives None when the stubs cross whatever the order.
    """
    tracks = {}
    for t in channel["below"]:
        tracks.setdefault(track_of(channel, t, True), [0, 0])[0] += 1
    for t in channel["above"]:
        tracks.setdefault(track_of(channel, t, False), [0, 0])[1] += 1

    # a stub from below must end under any nearby stub from above
    under = {track: set() for track in tracks}
    for low in channel["below"]:
        for high in channel["above"]:
            if low.net != high.net and abs(low.x - high.x) < STUB + METAL2_SPACE:
                under[track_of(channel, high, False)].add(track_of(channel, low, True))

    # tracks reached from below go lower where the stubs allow it
    order = []
    while len(order) < len(tracks):
        ready = [track for track in tracks if track not in order and under[track] <= set(order)]
        if not ready:
            return None
        order.append(min(ready, key=lambda track: (tracks[track][1] / sum(tracks[track]), track)))
    return order, under


def place_tracks(channel, entry, over):
    """Give each net of a channel the lowest track that its stubs and its neighbours allow.

    Above a row (over is true) a track may sink between the row's taller devices, down
    to the top of whatever it passes over; below the last row the tracks stack downwards.
    """
    outline = [(x + part.bbox.left, x + part.bbox.right, entry["y"] + part.bbox.top)
               for _, _, part, x in entry["pieces"]]
    if over:
        base = min(top for _, _, top in outline) + CLEARANCE + TRACK // 2
    else:
        base = entry["y"] + entry["low"] - CLEARANCE - TRACK // 2
    slots = {}
    for net in channel["nets"]:
        left, right = channel["reach"][net]
        slot = 0
        if over:
            tops = [top for low, high, top in outline if low < right + CLEARANCE and high > left - CLEARANCE]
            floor = max(tops) + CLEARANCE + TRACK // 2 if tops else base
            slot = max(0, -(-(floor - base) // TRACK_PITCH))
            slot = max([slot] + [slots[other] + 1 for other in channel["under"][net]])
        while any(slots[other] == slot and left < channel["reach"][other][1] + TRACK_SPACE
                  and channel["reach"][other][0] < right + TRACK_SPACE for other in slots):
            slot += 1
        slots[net] = slot
    step = TRACK_PITCH if over else -TRACK_PITCH
    return {net: base + step * slot for net, slot in slots.items()}


def main():
    parser = argparse.ArgumentParser(description="Draw the ORTAF bias block.")
    parser.add_argument("--out", default="build/layout", help="output folder")
    args = parser.parse_args()

    # check the tools and the floorplan
    check_tools()
    check_floorplan()
    folder = fresh_folder(Path(args.out) / "magic" / "ortaf_bias")

    # generate the devices, with a dummy strip on each side of the resistor pair
    print("ortaf_bias: generating devices")
    layout, top = new_layout("ortaf_bias")
    slots = [name for row in ROWS for slot, _ in row_items(row) if slot != RESISTOR_SLOT
             for name in slot.split("^")]
    resistors = gencell("resistors", "sky130_fd_pr__res_high_po_0p69", w="%g" % RESISTOR_WIDTH,
                        l="%g" % RESISTOR_LENGTH, nx=2 + len(RESISTORS), m=1, guard=1, full_metal=1,
                        viagb=100, viagt=100, viagl=100, viagr=100)
    devices = generate_devices(layout, folder, "ortaf_bias", DEVICES, slots, resistors, guard=0)
    resistor = Resistor(layout, read_cell(layout, folder / "resistors.gds", "ortaf_bias_res_high_po"))

    # lay out the rows and draw their shared rings
    print("ortaf_bias: placing rows")
    rows = [lay_out_row(row, devices, resistor) for row in ROWS]
    shapes = {(kind, ring.width(), ring.height()) for entry in rows for kind, ring in entry["rings"]}
    names = {shape: "ring_%s_%d_%d" % shape for shape in shapes}
    run_magic(folder, "rings.tcl", "".join(ring_gencell(names[shape], *shape) for shape in sorted(shapes)))
    ring_cells = {shape: read_cell(layout, folder / (name + ".gds"), "ortaf_bias_" + name)
                  for shape, name in names.items()}

    # cover every ring with hvi, which the generator leaves as a narrow strip on a side far
    # from the devices
    reach = RING_REACH - RING_MARGIN
    for (_, width, height), cell in ring_cells.items():
        cell.shapes(layout.layer(*HVI)).insert(db.Box(-reach, -reach, width + reach, height + reach))

    # gather the channels' terminals, and join a net's tracks in several channels by a
    # trunk at the side
    channels = gather_channels(rows)
    sides = [abs(entry[side]) for entry in rows for side in ("left", "right")]
    trunks = side_trunks(channels, max(sides) + CLEARANCE, TRUNK_PITCH)

    # order each channel's tracks and find how far along the channel each runs
    # Where stubs from both sides would cross whatever the order, a net with a trunk
    # takes one track for each side, and the trunk joins them.
    for index, channel in enumerate(channels):
        channel["split"] = set()
        order = order_tracks(channel)
        if order is None:
            below = {t.net for t in channel["below"]}
            channel["split"] = {t.net for t in channel["above"] if t.net in below and t.net in trunks}
            order = order_tracks(channel)
        if order is None:
            fail("stubs cross in channel %d whatever the order of its tracks" % index)
        channel["nets"], channel["under"] = order
        reach = {}
        for t, from_below in ([(t, True) for t in channel["below"]] + [(t, False) for t in channel["above"]]):
            reach.setdefault(track_of(channel, t, from_below), [trunks[t.net]] if t.net in trunks else []).append(t.x)
        channel["reach"] = {track: (min(xs) - TRACK_END, max(xs) + TRACK_END) for track, xs in reach.items()}

    # stack rows and channels from the bottom up
    rows[-1]["y"] = 0
    channels[-1]["tracks"] = place_tracks(channels[-1], rows[-1], False)
    for index in range(len(rows) - 1, -1, -1):
        entry, channel = rows[index], channels[index]
        channel["tracks"] = place_tracks(channel, entry, True)
        if index:
            floor = entry["y"] + entry["high"] + ROW_GAP
            if channel["tracks"]:
                floor = max(floor, max(channel["tracks"].values()) + TRACK // 2 + CLEARANCE)
            rows[index - 1]["y"] = floor - rows[index - 1]["low"]
    for entry in rows:
        for t in entry["terminals"]:
            t.lift(entry["y"])

    # place the devices
    print("ortaf_bias: wiring")
    metal2 = {}
    for entry in rows:
        for slot, _, part, x in entry["pieces"]:
            if slot == RESISTOR_SLOT:
                placements = [(part.cell, db.Trans(x, entry["y"]) * part.turn)]
            elif isinstance(part, Stack):
                placements = [(part.lower.cell, db.Trans(x, entry["y"])),
                              (part.upper.cell, db.Trans(x, entry["y"] + part.lift))]
            else:
                placements = [(part.cell, db.Trans(x, entry["y"]))]
            for cell, trans in placements:
                top.insert(db.CellInstArray(cell.cell_index(), trans))
        for kind, ring in entry["rings"]:
            cell = ring_cells[(kind, ring.width(), ring.height())]
            top.insert(db.CellInstArray(cell.cell_index(), db.Trans(ring.left, entry["y"] + ring.bottom)))

    # fill the implant and hvi gaps between devices that share a ring
    # Ringless devices stand closer than these layers' spacing, so the gaps are filled
    # rather than the devices moved apart.
    for layer, space in FILLS:
        region = db.Region(top.begin_shapes_rec(layout.layer(*layer)))
        closed = region.sized(space // 2).sized(-(space // 2))
        top.shapes(layout.layer(*layer)).insert(closed - region)

    # run a stub from each terminal to its track
    extent = {}
    for index, channel in enumerate(channels):
        for t, from_below in ([(t, True) for t in channel["below"]] + [(t, False) for t in channel["above"]]):
            name = track_of(channel, t, from_below)
            # one via where stubs of a net land on a track side by side
            xs = extent.setdefault((index, name), [])
            via2 = all(abs(t.x - other) >= VIA2_CUT + VIA2_SPACE for other in xs)
            run_stub(top, t, channel["tracks"][name], metal2, via2)
            xs.append(t.x)

    # draw the tracks and the trunks
    labels = draw_tracks(top, channels, extent, trunks, metal2, TRACK, TRACK_END)

    # draw the stubs and keep nets apart
    draw_nets(top, MET2, "metal2", metal2, METAL2_SPACE, close=True)

    # label the ports on metal3
    label_ports(top, MET3_LABEL, PORTS, labels)
    for index, channel in enumerate(channels):
        levels = len(set(channel["tracks"].values()))
        print("ortaf_bias: channel %d holds %d tracks on %d levels" % (index, len(channel["nets"]), levels))
    write(layout, top, args.out)


if __name__ == "__main__":
    main()
