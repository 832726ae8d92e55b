#!/usr/bin/env python3
# Draw the ORTAF integrating capacitor arrays

import argparse
import re
from pathlib import Path

from common import (LI, MET1, MET2, MET3, MET4, VIA1, VIA2, MET1_LABEL, MET2_LABEL, MET4_LABEL, VIA1_CUT,
                    VIA1_PAD, VIA2_CUT, Device, check_tools, db, fail, fresh_folder, gencell, label,
                    mos_gencell, read_cell, run_magic, square, write)

NETLIST = Path(__file__).resolve().parent.parent / "spice" / "ortaf_cint.spice"
PORTS = "xp xn yp yn rlow vssa".split()
GROUND = "vssa"
MIM = "sky130_fd_pr__cap_mim_m3_1"
SWITCH = "sky130_fd_pr__nfet_g5v0d10v5"
UNIT_NAME = re.compile(r"^X(c[12])_r(\d+)c(\d+)$", re.IGNORECASE)

# layers that common does not list
TAP, PSDM, LICON, MCON = (65, 44), (94, 20), (66, 44), (67, 44)
CAPM, VIA4, MET5 = (89, 44), (71, 44), (72, 20)

# rules and sizes, in nm
CAPM_METAL3_SPACE = 1340     # Magic capm.11, to metal3 of a unit on another bottom-plate net
MET5_WIDTH = 1600
MET5_SPACE = 1600
VIA4_CUT = 800
VIA4_REACH = 710             # metal5 past the cut centre, for 0.31 um around it
BRIDGE = 1000
WIRE_SHIFT = 2300            # moves a gap wire over the plate on its right, off the lines in the gap
BUS = 1300
BUS_CLEARANCE = 450          # keeps the 0.4 um spacing of wide metal4 from the dummies
METAL4_SPACE = 300
VIA2_INSET = 600             # via2 centre right of the MIM, in the bottom plate's via strip
STUB = 400
STUB_OFFSET = 2000           # stubs to the right gap run above a row's centre, to the left gap below
B_LINE, B_LINE_OFFSET = 170, 400
GROUND_LINE = 200
RING_TRACK = 2500            # ground track of a ring row, outwards from its centre
COLLECTOR, COLLECTOR_PITCH = 300, 600
TAP_WIDTH, TAP_INSET = 410, 500
CONTACT, CONTACT_PITCH = 170, 500
SWITCH_GAP = 800             # metal3 edge to the switches' high-voltage marker
SWITCH_SPACE = 800
LINE = 400
STRIP_MARGIN = 600
RLOW_GAP = 600


def read_netlist(path):
    """Return the units by array and the range switches of the netlist."""
    if not path.is_file():
        fail("no netlist at %s" % path)
    lines, inside, ports = [], False, None
    for raw in path.read_text().splitlines():
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] == "ortaf_cint":
            inside, ports = True, words[2:]
        elif words[0].lower() == ".ends":
            inside = False
        elif inside:
            lines.append(words)
    if ports != PORTS:
        fail("%s has no .subckt ortaf_cint %s" % (path, " ".join(PORTS)))

    units, switches = {}, []
    for words in lines:
        name = words[0]
        parameters = dict(word.split("=", 1) for word in words if "=" in word)
        nodes = [word for word in words[1:] if "=" not in word]
        if nodes and nodes[-1] == MIM:
            match = UNIT_NAME.match(name)
            if not match:
                fail("cannot read the array, row and column of %s" % name)
            if (float(parameters.get("w", 0)), float(parameters.get("l", 0))) != (10.0, 10.0):
                fail("%s is not a 10 x 10 um unit" % name)
            array, row, column = match.group(1).lower(), int(match.group(2)), int(match.group(3))
            spot = (row, column)
            if spot in units.setdefault(array, {}):
                fail("%s takes a place already taken" % name)
            units[array][spot] = (name, nodes[0], nodes[1])
        elif nodes and nodes[-1] == SWITCH:
            drain, gate, source, body = nodes[:4]
            if (source, body) != (GROUND, GROUND):
                fail("%s does not have its source and body on %s" % (name, GROUND))
            switches.append({"name": name, "drain": drain, "gate": gate, "width": float(parameters["w"]),
                             "length": float(parameters["l"]), "fingers": int(parameters.get("nf", 1))})
        else:
            fail("cannot read the line of %s" % name)
    if sorted(units) != ["c1", "c2"]:
        fail("%s does not hold the arrays c1 and c2" % path)
    return units, switches


def plan_array(array):
    """Name the plus and minus nets and the plates of one array."""
    first = array[min(array)]
    plus = first[1]
    tops = {top for _, top, _ in array.values()}
    if len(tops) != 2:
        fail("%s has top plates on %s, not on one pair" % (first[0], ", ".join(sorted(tops))))
    minus = (tops - {plus}).pop()
    plates = {}
    for name, top, bottom in array.values():
        if bottom != GROUND:
            if plates.setdefault(top, bottom) != bottom:
                fail("%s switches %s through two nets" % (top, name))
    if sorted(plates) != sorted([plus, minus]):
        fail("the array of %s switches only one side" % first[0])
    return plus, minus, plates


def gap_nets(columns, plus, minus):
    """Nets of the top-plate wires in the gaps left of each column and right of the last.

    The left half alternates from the plus net at its edge and the right half mirrors it with
    the nets swapped, so both sides of the array get equal wiring. The centre gap holds one
    wire for each of its neighbours.
    """
    half = columns // 2
    nets = {}
    for gap in range(-1, columns):
        if gap < half - 1:
            nets[gap] = [plus if gap % 2 else minus]
        elif gap > half - 1:
            mirror = columns - 2 - gap
            nets[gap] = [minus if mirror % 2 else plus]
    left = minus if nets[half - 2][0] == plus else plus
    right = minus if nets[half][0] == plus else plus
    nets[half - 1] = [left, right]
    return nets


def main():
    parser = argparse.ArgumentParser(description="Draw the ORTAF integrating capacitor arrays.")
    parser.add_argument("--out", default="build/layout", help="output folder")
    parser.add_argument("--netlist", type=Path, default=NETLIST, help="schematic that places the units")
    args = parser.parse_args()

    # check the tools and read the netlist
    check_tools()
    units, switches = read_netlist(args.netlist)
    arrays = ["c1", "c2"]
    plans = {name: plan_array(units[name]) for name in arrays}
    columns = max(column for name in arrays for _, column in units[name]) + 1
    heights = {name: max(row for row, _ in units[name]) + 1 for name in arrays}
    print("ortaf_cint: %d units in %d + %d rows of %d, %d switches"
          % (sum(len(units[name]) for name in arrays), heights["c1"], heights["c2"], columns, len(switches)))
    if len(switches) != 4:
        fail("the netlist has %d range switches, not 4" % len(switches))
    for switch in switches:
        if not any(switch["drain"] in plan[2].values() for plan in plans.values()):
            fail("%s drains %s, which no unit uses" % (switch["name"], switch["drain"]))
    gates = {switch["gate"] for switch in switches}
    if gates != {"rlow"}:
        fail("the range switches have gates on %s" % ", ".join(sorted(gates)))

    # generate the units and the switch variants
    folder = fresh_folder(Path(args.out) / "magic" / "ortaf_cint")
    print("ortaf_cint: generating devices")
    variants = {}
    for switch in switches:
        key = (switch["width"], switch["length"], switch["fingers"])
        switch["variant"] = ("nfet_w%g_l%g_nf%d" % key).replace(".", "p")
        variants[switch["variant"]] = key

    # The top plate's contacts cover 15 % of the MIM, at the side of the unit's gap wire. A full
    # top plate of metal4 adds about 9.5 fF of extracted metal4 to metal3 overlap to every unit.
    script = gencell("mim_left", MIM, w=10, l=10, nx=1, ny=1, ccov="+15")
    script += gencell("mim_right", MIM, w=10, l=10, nx=1, ny=1, ccov="-15")
    script += "".join(mos_gencell(name, "n", *key) for name, key in sorted(variants.items()))
    run_magic(folder, "devices.tcl", script)
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("ortaf_cint")
    mims = {side: read_cell(layout, folder / ("mim_%s.gds" % word), "ortaf_cint_mim_" + word)
            for side, word in ((-1, "left"), (1, "right"))}
    devices = {name: Device(read_cell(layout, folder / (name + ".gds"), "ortaf_cint_" + name), key[2])
               for name, key in variants.items()}

    # measure the units: bottom plate, MIM, top plate and the via strip of the bottom plate
    layer = {key: layout.layer(*key) for key in (TAP, PSDM, LICON, LI, MCON, MET1, VIA1, MET2, VIA2,
                                                  MET3, CAPM, MET4, VIA4, MET5, MET1_LABEL, MET2_LABEL,
                                                  MET4_LABEL)}
    plate_tops = {}
    for side, unit in mims.items():
        plate = db.Region(unit.begin_shapes_rec(layer[MET3])).bbox()
        mim = db.Region(unit.begin_shapes_rec(layer[CAPM])).bbox()
        metal4 = [shape for shape in db.Region(unit.begin_shapes_rec(layer[MET4])).merged().each()]
        tops = [shape.bbox() for shape in metal4 if shape.bbox().overlaps(mim)]
        strips = [shape.bbox() for shape in metal4 if shape.bbox().left >= mim.right]
        if len(tops) != 1 or len(strips) != 1:
            fail("cannot find the plates of the generated MIM unit")
        plate_tops[side], strip = tops[0], strips[0]
        if tops[0].width() < VIA4_CUT + 2 * 190:
            fail("the top plate of the MIM unit is too narrow for via4")
    outer = db.Box(plate_tops[-1].left, plate_tops[-1].bottom, plate_tops[1].right, plate_tops[1].top)
    pitch_x = plate.right - mim.left + CAPM_METAL3_SPACE
    pitch_y = plate.top - mim.bottom + CAPM_METAL3_SPACE

    # place the grid: one ring of dummies around both arrays, X above Y
    rows = heights["c1"] + heights["c2"] + 2
    grid_columns = columns + 2
    xs = [pitch_x * j for j in range(grid_columns)]
    ys = [-pitch_y * i for i in range(rows)]
    first_row = {"c1": 1, "c2": 1 + heights["c1"]}
    cells = {}
    for i in range(rows):
        for j in range(grid_columns):
            cells[(i, j)] = None
    for name in arrays:
        for (row, column), entry in units[name].items():
            cells[(first_row[name] + row, column + 1)] = (name,) + entry
    dummies = [spot for spot, entry in cells.items() if entry is None]
    print("ortaf_cint: %d x %d positions, %d dummies" % (rows, grid_columns, len(dummies)))
    def box(key, left, bottom, right, top_edge):
        top.shapes(layer[key]).insert(db.Box(left, bottom, right, top_edge))

    def via4(x, y):
        top.shapes(layer[VIA4]).insert(square(x, y, VIA4_CUT))

    # short every dummy's top plate to its via strip
    for (i, j) in dummies:
        top.insert(db.CellInstArray(mims[1].cell_index(), db.Trans(xs[j], ys[i])))
        box(MET4, xs[j] + plate_tops[1].right - 100, ys[i] - BRIDGE // 2,
            xs[j] + strip.left + 100, ys[i] + BRIDGE // 2)

    # gap wires: gap g lies between array columns g and g + 1, and a wire of the centre gap
    # serves only the column on its own side
    wires = {}
    for name in arrays:
        plus, minus, _ = plans[name]
        for gap, nets in gap_nets(columns, plus, minus).items():
            middle = (xs[gap + 1] + outer.right + xs[gap + 2] + outer.left) // 2
            if len(nets) == 1:
                wires[(name, gap, nets[0])] = (middle + WIRE_SHIFT, {gap, gap + 1})
            else:
                step = (MET5_WIDTH + MET5_SPACE) // 2
                wires[(name, gap, nets[0])] = (middle - step, {gap})
                wires[(name, gap, nets[1])] = (middle + step, {gap + 1})

    # tie each unit's top plate to the wire on its side that carries its net
    for (i, j), entry in cells.items():
        if entry is None:
            continue
        name, instance, net, _ = entry
        column = j - 1
        choices = [(gap, side) for gap, side in ((column - 1, -1), (column, 1))
                   if (name, gap, net) in wires and column in wires[(name, gap, net)][1]]
        if len(choices) != 1:
            fail("%s has %d gap wires on %s beside it; the arrays must be checkerboards"
                 % (instance, len(choices), net))
        gap, side = choices[0]
        wire = wires[(name, gap, net)][0]
        top.insert(db.CellInstArray(mims[side].cell_index(), db.Trans(xs[j], ys[i])))
        x, y = xs[j] + plate_tops[side].center().x, ys[i]
        box(MET5, min(x - VIA4_REACH, wire), y - MET5_WIDTH // 2, max(x + VIA4_REACH, wire), y + MET5_WIDTH // 2)
        via4(x, y)

    # run the wires to two buses above the grid for X and below it for Y
    print("ortaf_cint: wiring the top plates")
    ring_top = ys[0] + max(strip.top, outer.top) + BUS_CLEARANCE
    ring_bottom = ys[-1] + min(strip.bottom, outer.bottom) - BUS_CLEARANCE
    buses = {}
    for name, direction in (("c1", 1), ("c2", -1)):
        plus, minus, _ = plans[name]
        start = ring_top if direction > 0 else ring_bottom
        inner = start + direction * BUS // 2
        outer = inner + direction * (BUS + METAL4_SPACE)
        rows_of = [first_row[name], first_row[name] + heights[name] - 1]
        end = ys[rows_of[1]] - MET5_WIDTH // 2 if direction > 0 else ys[rows_of[0]] + MET5_WIDTH // 2
        for net, level in ((minus, inner), (plus, outer)):
            xs_net = sorted(x for (array, _, wire_net), (x, _) in wires.items()
                            if array == name and wire_net == net)
            for x in xs_net:
                far = level + direction * VIA4_REACH
                box(MET5, x - MET5_WIDTH // 2, min(end, far), x + MET5_WIDTH // 2, max(end, far))
                via4(x, level)
            box(MET4, xs_net[0] - VIA4_CUT, level - BUS // 2, xs_net[-1] + VIA4_CUT, level + BUS // 2)
            buses[net] = (xs_net[0], level)

    # tap ring under the outer edge of the dummy ring, with metal1 only on its left and right
    # sides, where the bottom-plate lines of the switched nets do not cross it
    print("ortaf_cint: drawing the tap ring and the bottom plates")
    ring = db.Box(xs[0] + plate.left + TAP_INSET, ys[-1] + plate.bottom + TAP_INSET,
                  xs[-1] + plate.right - TAP_INSET, ys[0] + plate.top - TAP_INSET)
    half_tap = TAP_WIDTH // 2
    sides = [(db.Box(ring.left - half_tap, ring.bottom - half_tap, ring.right + half_tap, ring.bottom + half_tap), False),
             (db.Box(ring.left - half_tap, ring.top - half_tap, ring.right + half_tap, ring.top + half_tap), False),
             (db.Box(ring.left - half_tap, ring.bottom - half_tap, ring.left + half_tap, ring.top + half_tap), True),
             (db.Box(ring.right - half_tap, ring.bottom - half_tap, ring.right + half_tap, ring.top + half_tap), True)]
    for side, metal in sides:
        for key in (TAP, LI) + ((MET1,) if metal else ()):
            top.shapes(layer[key]).insert(side)
        top.shapes(layer[PSDM]).insert(side.enlarged(125, 125))

        # contacts along the side, clear of the corners
        horizontal = side.width() > side.height()
        length = side.width() if horizontal else side.height()
        for step in range(2, length // CONTACT_PITCH - 1):
            offset = step * CONTACT_PITCH
            cx = side.left + offset if horizontal else side.center().x
            cy = side.center().y if horizontal else side.bottom + offset
            top.shapes(layer[LICON]).insert(square(cx, cy, CONTACT))
            if metal:
                top.shapes(layer[MCON]).insert(square(cx, cy, CONTACT))

    # Bottom plates reach lines in the gaps between columns, where no metal3 lies above: a ground
    # line on metal2 in every even gap, and the plus and minus switched nets on metal1 in every
    # odd gap. A stub runs under the unit's own plate only, so a switched net sees little besides
    # its own plates, which keeps the floating plates of the 1 MHz range light.
    nets_of = {}
    for name in arrays:
        plus, minus, plates = plans[name]
        nets_of[plates[plus]] = (name, -1)
        nets_of[plates[minus]] = (name, 1)
    gap_x = {gap: (xs[gap + 1] + plate.right + xs[gap + 2] + plate.left) // 2 for gap in range(-1, columns)}
    via2_x = mim.right + VIA2_INSET
    track_y = {0: ys[0] + RING_TRACK, rows - 1: ys[-1] - RING_TRACK}

    def drop(x, y):
        top.shapes(layer[MET1]).insert(square(x, y, VIA1_PAD))
        top.shapes(layer[VIA1]).insert(square(x, y, VIA1_CUT))

    reach = {}
    for (i, j), entry in cells.items():
        column = j - 1
        net = entry[3] if entry else GROUND
        if i in track_y:
            top.shapes(layer[VIA2]).insert(square(xs[j] + via2_x, track_y[i], VIA2_CUT))
            continue
        if j in (0, grid_columns - 1):
            # ring columns reach the tap ring's metal1 side under their own plate
            y = ys[i]
            side_x = ring.left if j == 0 else ring.right
            top.shapes(layer[VIA2]).insert(square(xs[j] + via2_x, y, VIA2_CUT))
            box(MET2, min(side_x, xs[j] + via2_x) - STUB // 2, y - STUB // 2,
                max(side_x, xs[j] + via2_x) + STUB // 2, y + STUB // 2)
            drop(side_x, y)
            continue
        if net == GROUND:
            gap = column if column % 2 == 0 else column - 1
            x_line = gap_x[gap]
        else:
            gap = column if column % 2 else column - 1
            array, sign = nets_of[net]
            if array != (entry[0] if entry else None):
                fail("%s uses the switched net of the other array" % entry[1])
            x_line = gap_x[gap] + sign * B_LINE_OFFSET
            reach.setdefault(net, []).append(gap)
        side = 1 if gap == column else -1
        y = ys[i] + side * STUB_OFFSET
        x_via = xs[j] + via2_x
        top.shapes(layer[VIA2]).insert(square(x_via, y, VIA2_CUT))
        box(MET2, min(x_via, x_line) - STUB // 2, y - STUB // 2, max(x_via, x_line) + STUB // 2, y + STUB // 2)
        if net != GROUND:
            drop(x_line, y)

    # ground lines and the ring rows' ground tracks, which run on to the switches' sources
    sources_end = {}
    for gap in range(-1, columns):
        if gap % 2 == 0:
            box(MET2, gap_x[gap] - GROUND_LINE // 2, track_y[rows - 1], gap_x[gap] + GROUND_LINE // 2, track_y[0])

    # switched lines, from the array's rows out to two collectors beyond the dummy ring
    print("ortaf_cint: placing the range switches")
    by_drain = {switch["drain"]: switch for switch in switches}
    collectors = {}
    for name, direction in (("c1", 1), ("c2", -1)):
        plus, minus, plates = plans[name]
        low, high = first_row[name], first_row[name] + heights[name] - 1
        inner_end = ys[high] - STUB_OFFSET - VIA1_PAD if direction > 0 else ys[low] + STUB_OFFSET + VIA1_PAD
        edge = ys[0] + plate.top if direction > 0 else ys[-1] + plate.bottom
        levels = {plates[plus]: edge + direction * COLLECTOR, plates[minus]: edge + direction * (COLLECTOR + COLLECTOR_PITCH)}
        for net, level in levels.items():
            _, sign = nets_of[net]
            gaps = sorted(set(reach.get(net, [])))
            if not gaps:
                fail("no unit reaches %s" % net)
            for gap in range(-1, columns, 2):
                x = gap_x[gap] + sign * B_LINE_OFFSET
                far = level + direction * (VIA1_PAD // 2)
                box(MET1, x - B_LINE // 2, min(inner_end, far), x + B_LINE // 2, max(inner_end, far))
                if net == plates[plus]:
                    drop(x, level)
            collectors[net] = (gap_x[-1] + sign * B_LINE_OFFSET, level, direction)

    # range switches beside the right edge, X at the top and Y at the bottom, the Y pair mirrored
    switch_left = xs[-1] + plate.right + SWITCH_GAP
    rlow_x = None
    gate_points = []
    for name, direction in (("c1", 1), ("c2", -1)):
        plus, minus, plates = plans[name]
        source_y = track_y[0] if direction > 0 else track_y[rows - 1]
        x_next = switch_left
        for net in (plates[minus], plates[plus]):
            switch = by_drain.get(net)
            if switch is None:
                fail("no range switch drains %s" % net)
            device = devices[switch["variant"]]
            line_start, level, _ = collectors[net]
            orientation = db.Trans.R0 if direction > 0 else db.Trans.M0
            shape = db.Trans(orientation, 0, 0)
            strips_here = [strip_box.transformed(shape) for strip_box in device.strips]
            outline = device.bbox.transformed(shape)
            x0 = x_next - outline.left
            far = max(level, source_y) if direction > 0 else min(level, source_y)
            if direction > 0:
                y0 = far + STRIP_MARGIN - strips_here[0].top
            else:
                y0 = far - STRIP_MARGIN - strips_here[0].bottom
            place = db.Trans(orientation, x0, y0)
            top.insert(db.CellInstArray(device.cell.cell_index(), place))
            strips = [strip_box.transformed(place) for strip_box in device.strips]
            span = (min(strip_box.bottom for strip_box in strips), max(strip_box.top for strip_box in strips))
            for y in (level, source_y):
                if not span[0] + STRIP_MARGIN <= y <= span[1] - STRIP_MARGIN:
                    fail("the strips of %s do not reach its lines" % switch["name"])
            xs_strips = [strip_box.center().x for strip_box in strips]
            x_next = x0 + outline.right + SWITCH_SPACE

            # drain strip to its collector, on metal2 past the array's lines
            drains = xs_strips[1::2]
            for x in drains:
                drop(x, level)
            if net == plates[minus]:
                turn = switch_left - VIA1_PAD
                box(MET1, line_start - STUB // 2, level - STUB // 2, turn, level + STUB // 2)
                drop(turn, level)
                box(MET2, turn - STUB // 2, level - STUB // 2, max(drains) + STUB // 2, level + STUB // 2)
            else:
                box(MET2, line_start - STUB // 2, level - STUB // 2, max(drains) + STUB // 2, level + STUB // 2)

            # source strips and body ring to the ring row's ground track
            ring_y = device.ring.transformed(place).center().y
            for x in xs_strips[0::2]:
                drop(x, source_y)
                drop(x, ring_y)
                box(MET2, x - STUB // 2, min(ring_y, source_y) - STUB // 2, x + STUB // 2, max(ring_y, source_y) + STUB // 2)
            sources_end[source_y] = max(sources_end.get(source_y, ring.right), max(xs_strips[0::2]))

            # gate pads joined on metal1, then out to the right
            pads = [pad.transformed(place) for pad in device.tops]
            box(MET1, min(pad.left for pad in pads), pads[0].bottom, max(pad.right for pad in pads), pads[0].top)
            gate_x, gate_y = pads[-1].center().x, pads[0].center().y
            drop(gate_x, gate_y)
            edge = x0 + outline.right + RLOW_GAP + LINE // 2
            rlow_x = edge if rlow_x is None else max(rlow_x, edge)
            gate_points.append((gate_x, gate_y))

    # ring rows' ground tracks, from the left side of the tap ring to the switches' sources
    for i, y in track_y.items():
        box(MET2, ring.left - STUB, y - STUB // 2, sources_end.get(y, ring.right) + STUB // 2, y + STUB // 2)
        drop(ring.left, y)
        drop(ring.right, y)

    # rlow line beside the switches
    for x, y in gate_points:
        box(MET2, x - STUB // 2, y - LINE // 2, rlow_x + LINE // 2, y + LINE // 2)
    low_y = min(y for _, y in gate_points)
    high_y = max(y for _, y in gate_points)
    box(MET2, rlow_x - LINE // 2, low_y - LINE // 2, rlow_x + LINE // 2, high_y + LINE // 2)

    # label the ports
    for net in ("xp", "xn", "yp", "yn"):
        if net not in buses:
            fail("port %s has no bus" % net)
        label(top, MET4_LABEL, net, *buses[net])
    label(top, MET2_LABEL, "rlow", rlow_x, (low_y + high_y) // 2)
    label(top, MET1_LABEL, GROUND, ring.left, ring.center().y)
    write(layout, top, args.out)


if __name__ == "__main__":
    main()
