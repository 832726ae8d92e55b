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

MAGICRC = "sky130A/libs.tech/magic/sky130A.magicrc"


def fail(message):
    sys.exit("error: " + message)


def snap(value):
    return int(round(value / GRID)) * GRID


def square(x, y, size):
    return db.Box(x - size // 2, y - size // 2, x + size // 2, y + size // 2)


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


def mos_gencell(name, kind, width, length, fingers):
    """Tcl lines for a g5v0d10v5 device with its body ring and the ring's metal1 below."""
    # the generator takes the width of one finger
    return gencell(name, "sky130_fd_pr__%sfet_g5v0d10v5" % kind, w="%g" % (width / fingers),
                   l="%g" % length, nf=fingers, m=1, guard=1, full_metal=1, viagb=100)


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


def boxes(cell, layer):
    index = cell.layout().layer(*layer)
    return [shape.bbox() for shape in cell.shapes(index).each()]


class Device:
    """A generated MOS device and where its terminals can be reached."""

    def __init__(self, cell, fingers):
        self.cell = cell
        self.bbox = cell.bbox()
        diff = db.Region(cell.shapes(cell.layout().layer(*DIFF))).bbox()
        metal1 = boxes(cell, MET1)
        self.ring = min(metal1, key=lambda b: b.bottom)
        self.strips = sorted((b for b in metal1 if b.bottom >= diff.bottom and b.top <= diff.top),
                             key=lambda b: b.left)
        self.tops = sorted((b for b in metal1 if b.bottom > diff.top), key=lambda b: b.left)
        self.bottoms = sorted((b for b in metal1 if b.top < diff.bottom and b != self.ring),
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


def well_gencell(name, width, height, tie_x):
    """Tcl lines for an isolated p-well over deep n-well, with an mcon for the ring's tie."""
    return ("load %s\nbox values 0um 0um %gum %gum\nsky130::mvdeep_nwell_draw\n"
            "box values %gum %gum %gum %gum\npaint mcon\ngds write %s.gds\n"
            % (name, width, height, tie_x - 0.7, height - 0.1, tie_x + 0.7, height + 0.16, name))


def label(top, layer, net, x, y):
    top.shapes(top.layout().layer(*layer)).insert(db.Text(net, db.Trans(x, y)))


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
