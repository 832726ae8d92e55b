# Shared parts of the ORTAF layout scripts

import os
import shutil
import subprocess
import sys
from pathlib import Path

try:
    import klayout.db as db
except ImportError:
    sys.exit("error: klayout.db is missing; run this script with $PYTHON_EXE")

# layers
DIFF, POLY, LI, MET1, MET2, MET3, MET4 = (65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20)
VIA1, VIA2, VIA3 = (68, 44), (69, 44), (70, 44)
MET1_LABEL, MET2_LABEL, MET3_LABEL, MET4_LABEL = (68, 5), (69, 5), (70, 5), (71, 5)

# rules, in nm
GRID = 5
VIA1_CUT, VIA1_PAD = 150, 320
VIA2_CUT = 200
STUB = 370
METAL2_SPACE, METAL3_SPACE = 140, 300

MAGICRC = "sky130A/libs.tech/magic/sky130A.magicrc"


def fail(message):
    sys.exit("error: " + message)


def snap(value):
    return int(round(value / GRID)) * GRID


def square(x, y, size):
    return db.Box(x - size // 2, y - size // 2, x + size // 2, y + size // 2)


def stub(x, y_from, y_to):
    """A vertical metal2 stub from Y_FROM to Y_TO, with square ends."""
    return db.Box(x - STUB // 2, min(y_from, y_to) - STUB // 2, x + STUB // 2, max(y_from, y_to) + STUB // 2)


def check_tools():
    """Stop unless Magic and the kit's Magic set-up are there."""
    if shutil.which("magic") is None:
        fail("magic is not on PATH")
    if "PDK_ROOT" not in os.environ or not (Path(os.environ["PDK_ROOT"]) / MAGICRC).is_file():
        fail("PDK_ROOT does not hold %s" % MAGICRC)


def fresh_folder(path):
    folder = Path(path)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    return folder


def run_magic(folder, script_name, script):
    """Run a Tcl script in Magic with the kit's set-up, and stop if it did not finish."""
    (folder / script_name).write_text(script + 'puts "layout: magic done"\nquit -noprompt\n')
    rcfile = Path(os.environ["PDK_ROOT"]) / MAGICRC
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), script_name]
    result = subprocess.run(command, cwd=folder, stdin=subprocess.DEVNULL,
                            capture_output=True, text=True, timeout=600)
    log = folder / (script_name + ".log")
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "layout: magic done" not in result.stdout:
        fail("magic stopped in %s, see %s" % (script_name, log))


def gencell(name, device, **parameters):
    """Tcl lines that draw one kit device into NAME.gds."""
    words = " ".join("%s %s" % (key, value) for key, value in parameters.items())
    return ("load %s\nbox 0 0 0 0\nmagic::gencell sky130::%s %s_0 %s\ngds write %s.gds\n"
            % (name, device, name, words, name))


def mos_gencell(name, kind, width, length, fingers, guard=1):
    """Tcl lines for a g5v0d10v5 device with its body ring and the ring's metal1 below.

    With GUARD 0 the device has no ring, and the caller draws a shared one.
    """
    # the generator takes the width of one finger
    return gencell(name, "sky130_fd_pr__%sfet_g5v0d10v5" % kind, w="%g" % (width / fingers),
                   l="%g" % length, nf=fingers, m=1, guard=guard, full_metal=1, viagb=100)


def well_gencell(name, width, height, tie_x):
    """Tcl lines for an isolated p-well over deep n-well, with an mcon for the ring's tie."""
    return ("load %s\nbox values 0um 0um %gum %gum\nsky130::mvdeep_nwell_draw\n"
            "box values %gum %gum %gum %gum\npaint mcon\ngds write %s.gds\n"
            % (name, width, height, tie_x - 0.7, height - 0.1, tie_x + 0.7, height + 0.16, name))


def read_cell(layout, path, name):
    """Copy the device that Magic wrote into LAYOUT as cell NAME."""
    if not path.is_file():
        fail("magic wrote no %s" % path)
    source = db.Layout()
    source.read(str(path))
    if source.dbu != layout.dbu:
        fail("%s has a database unit of %g um" % (path, source.dbu))
    top = source.top_cell()
    children = [source.cell(index) for index in top.each_child_cell()]
    cell = layout.create_cell(name)
    cell.copy_tree(children[0] if len(children) == 1 else top)
    return cell


def new_layout(name):
    """An empty layout in nm with its top cell NAME."""
    layout = db.Layout()
    layout.dbu = 0.001
    return layout, layout.create_cell(name)


def boxes(cell, layer):
    index = cell.layout().layer(*layer)
    return [shape.bbox() for shape in cell.shapes(index).each()]


class Device:
    """A generated MOS device and where its terminals can be reached."""

    def __init__(self, cell, fingers, ring=True):
        self.cell = cell
        self.bbox = cell.bbox()
        diff = db.Region(cell.shapes(cell.layout().layer(*DIFF))).bbox()
        metal1 = boxes(cell, MET1)
        self.ring = min(metal1, key=lambda b: b.bottom) if ring else None
        self.strips = sorted((b for b in metal1 if b.bottom >= diff.bottom and b.top <= diff.top),
                             key=lambda b: b.left)
        self.tops = sorted((b for b in metal1 if b.bottom > diff.top), key=lambda b: b.left)
        self.bottoms = sorted((b for b in metal1 if b.top < diff.bottom and (self.ring is None or b != self.ring)),
                              key=lambda b: b.left)
        self.middle = diff.center().y
        if not (len(self.strips) == fingers + 1 and len(self.tops) == fingers
                and len(self.bottoms) == fingers):
            fail("cannot find the terminals of %s" % cell.name)
        self.fingers = fingers


class Terminal:
    """A metal1 via pad on one net, and whether its stub leaves upwards."""

    def __init__(self, net, x, y, pad, up):
        self.net, self.x, self.y, self.pad, self.up = net, x, y, pad, up

    def lift(self, dy):
        self.y += dy
        self.pad = self.pad.moved(0, dy)


def split(slot):
    """Name and count of a slot, where NAME/k is one of k equal parallel pieces."""
    name, _, count = slot.partition("/")
    return name, int(count or 1)


def variant_of(table, slot):
    """Type, width, length and fingers of one piece of a slot in the device table."""
    name, count = split(slot)
    kind, width, length, fingers = table[name][:4]
    fingers_piece = fingers // count if fingers % count == 0 else 1
    return kind, width / count, length, max(1, fingers_piece)


def variant_name(variant):
    kind, width, length, fingers = variant
    text = "%sfet_w%g_l%g_nf%d" % (kind, width, length, fingers)
    return text.replace(".", "p")


def check_placed(names, slots):
    """Stop unless the slots place every name exactly once, whole or in equal pieces."""
    share = {name: 0.0 for name in names}
    for slot in slots:
        name, count = split(slot)
        if name not in share:
            fail("floorplan names %s, which is not in the device table" % name)
        share[name] += 1.0 / count
    for name, total in share.items():
        if abs(total - 1.0) > 1e-9:
            fail("%s is placed %.2f times, not once" % (name, total))


def generate_devices(layout, folder, prefix, table, slots, extra="", guard=1):
    """Generate every distinct piece of the slots once and read it back as cell PREFIX_NAME.

    EXTRA holds Tcl lines for further cells in the same Magic run, which the caller reads.
    With GUARD 0 the pieces have no body ring of their own.
    """
    variants = {}
    for slot in slots:
        variant = variant_of(table, slot)
        variants[variant_name(variant)] = variant

    script = "".join(mos_gencell(name, *variant, guard=guard) for name, variant in sorted(variants.items()))
    run_magic(folder, "devices.tcl", script + extra)
    devices = {}
    for name, variant in variants.items():
        cell = read_cell(layout, folder / (name + ".gds"), "%s_%s" % (prefix, name))
        devices[name] = Device(cell, variant[3], guard == 1)
    return devices


def terminals(device, x, y, nets, mirrored, leaves_up=None):
    """Via pads of one placed piece: every strip, every gate bar and the body ring.

    leaves_up(role, net) tells whether a strip, gate or body stub runs upwards, and
    without it every stub does. A gate led down is taken from the bottom bars. A piece
    without a ring of its own has no body pad.
    """
    drain, gate, source, body = nets
    if leaves_up is None:
        def leaves_up(role, net):
            return True
    found = []
    half = VIA1_PAD // 2

    # reach every drain and source strip
    for index, strip in enumerate(device.strips):
        order = device.fingers - index if mirrored else index
        net = source if order % 2 == 0 else drain
        sx, sy = snap(x + strip.center().x), snap(y + device.middle)
        found.append(Terminal(net, sx, sy, square(sx, sy, VIA1_PAD), leaves_up("strip", net)))

    # take the gates from the top bars, or from the bottom ones for a gate led down
    gate_up = leaves_up("gate", gate)
    for bar in (device.tops if gate_up else device.bottoms):
        gx = snap(x + bar.center().x)
        gy = snap(y + (bar.bottom + half if gate_up else bar.top - half))
        found.append(Terminal(gate, gx, gy, square(gx, gy, VIA1_PAD), gate_up))

    if device.ring is None:
        return found

    # tap the body ring under a source strip, or else under the middle gate
    # A body stub under a strip of another net would run into that strip's pad.
    if body == source:
        bx = next(t.x for t in found if t.net == source)
    else:
        bx = snap(x + device.tops[device.fingers // 2].center().x)
    by = snap(y + device.ring.top - half)
    found.append(Terminal(body, bx, by, square(bx, by, VIA1_PAD), leaves_up("body", body)))
    return found


def run_stub(top, terminal, track, metal2, via2=True):
    """Draw a terminal's pad and via1, and add its stub to TRACK to the net's metal2."""
    layout = top.layout()
    top.shapes(layout.layer(*MET1)).insert(terminal.pad)
    top.shapes(layout.layer(*VIA1)).insert(square(terminal.x, terminal.y, VIA1_CUT))
    metal2.setdefault(terminal.net, db.Region()).insert(stub(terminal.x, terminal.y, track))
    if via2:
        top.shapes(layout.layer(*VIA2)).insert(square(terminal.x, track, VIA2_CUT))


def gather_channels(rows):
    """Each channel's terminals, from below and from above.

    Channel k lies above row k and the last one below the last row. A terminal whose
    stub leaves upwards belongs to the channel above its row.
    """
    channels = []
    for index in range(len(rows) + 1):
        below = [t for t in rows[index]["terminals"] if t.up] if index < len(rows) else []
        above = [t for t in rows[index - 1]["terminals"] if not t.up] if index else []
        channels.append({"below": below, "above": above})
    return channels


def side_trunks(channels, start, pitch):
    """Give every net that reaches more than one channel a trunk at the side of the rows.

    A trunk goes to the side where its net's terminals lie on the whole, the first one
    START from the centre and each further one PITCH further out.
    """
    present, xs = {}, {}
    for index, channel in enumerate(channels):
        for t in channel["below"] + channel["above"]:
            present.setdefault(t.net, set()).add(index)
            xs.setdefault(t.net, []).append(t.x)
    trunks, count = {}, {-1: 0, 1: 0}
    for net in sorted(present):
        if len(present[net]) < 2:
            continue
        side = -1 if sum(xs[net]) < 0 else 1
        trunks[net] = side * (start + pitch * count[side])
        count[side] += 1
    return trunks


def track_box(xs, y, width, end):
    """A horizontal track at Y over every x in XS, reaching END past the outer ones."""
    return db.Box(min(xs) - end, y - width // 2, max(xs) + end, y + width // 2)


def draw_tracks(top, channels, extent, trunks, metal2, width, end):
    """Draw every channel track on metal3, on to its net's trunk, and the trunks on metal2.

    EXTENT maps (channel index, track name) to the x of the stubs on that track, where a
    track name is its net, or NET/below and NET/above for a net split in two. Returns a
    label place for every net.
    """
    layout = top.layout()
    labels, spans = {}, {}
    for (index, name), xs in sorted(extent.items()):
        track = channels[index]["tracks"][name]
        net = name.split("/")[0]
        if net in trunks:
            xs = xs + [trunks[net]]
            top.shapes(layout.layer(*VIA2)).insert(square(trunks[net], track, VIA2_CUT))
        top.shapes(layout.layer(*MET3)).insert(track_box(xs, track, width, end))
        labels.setdefault(net, (sum(xs) // len(xs), track))

    # run each trunk across its net's tracks
    for channel in channels:
        for name, track in channel["tracks"].items():
            spans.setdefault(name.split("/")[0], []).append(track)
    for net, x in trunks.items():
        metal2.setdefault(net, db.Region()).insert(stub(x, min(spans[net]), max(spans[net])))
    return labels


def draw_nets(top, layer, name, regions, space, close=False):
    """Draw each net's merged region on LAYER, and stop if two nets come closer than SPACE.

    With CLOSE, gaps under SPACE within one net are filled first, because stubs of one
    net a little less than the spacing apart count as a violation.
    """
    for net, region in regions.items():
        region.merge()
        if close:
            regions[net] = region.sized(space // 2).sized(-(space // 2))
        top.shapes(top.layout().layer(*layer)).insert(regions[net])

    # check every pair of nets
    names = sorted(regions)
    for index, first in enumerate(names):
        grown = regions[first].sized(space)
        for second in names[index + 1:]:
            clash = grown & regions[second]
            if not clash.is_empty():
                where = next(clash.each()).bbox().to_dtype(top.layout().dbu)
                fail("%s of %s and %s come too close at %s" % (name, first, second, where))


def label(top, layer, net, x, y):
    top.shapes(top.layout().layer(*layer)).insert(db.Text(net, db.Trans(x, y)))


def label_ports(top, layer, ports, places):
    """Label every port at its place, and stop if one has none."""
    for net in ports:
        if net not in places:
            fail("port %s has no wire" % net)
        label(top, layer, net, *places[net])


def write(layout, top, out):
    """Write TOP into OUT/NAME.gds and print its size."""
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    path = out / (top.name + ".gds")
    layout.write(str(path))
    size = top.dbbox()
    print("layout: wrote %s, %.1f x %.1f um, %.0f um2"
          % (path, size.width(), size.height(), size.width() * size.height()))
    return path
