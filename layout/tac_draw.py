# Layout drawing helpers

import argparse
import os
from pathlib import Path

import klayout.db as db

# sky130A GDS layers
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
NPC = (95, 20)
NSDM = (93, 44)
PSDM = (94, 20)
LVTN = (125, 44)
HVTP = (78, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
CAPM = (89, 44)
TEXT = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}

# Every coordinate is an integer in nm, the database unit.
GRID = 5
SD = 290
TRACK_PITCH = 500
RISER_PITCH = 800
ROW_GAP = 700


def nm(um):
    return int(round(um * 1000 / GRID)) * GRID


def snap(value):
    return value // GRID * GRID


def fit(low, high, size, pitch, margin):
    span = high - low - 2 * margin
    if span < size:
        return []
    count = (span - size) // pitch + 1
    used = (count - 1) * pitch + size
    start = low + margin + snap((span - used) // 2)
    return [start + i * pitch for i in range(count)]


def centre(rect):
    return (snap((rect[0] + rect[2]) // 2), snap((rect[1] + rect[3]) // 2))


def stretch(low, high, least):
    if high - low >= least:
        return low, high
    low = snap((low + high) // 2 - least // 2)
    return low, low + least


class Canvas:
    def __init__(self, cell):
        self.cell = cell
        self.layout = cell.layout()
        self.index = {}

    def layer(self, spec):
        if spec not in self.index:
            self.index[spec] = self.layout.layer(*spec)
        return self.index[spec]

    def box(self, spec, x1, y1, x2, y2):
        shape = db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.cell.shapes(self.layer(spec)).insert(shape)
        return (shape.left, shape.bottom, shape.right, shape.top)

    def text(self, spec, name, x, y):
        self.cell.shapes(self.layer(TEXT[spec])).insert(db.Text(name, db.Trans(x, y)))


class Device:
    def __init__(self, name=""):
        self.name = name
        self.sd = []
        self.gates = []
        self.extent = None
        self.nets = []
        self.gate = ""
        self.origin = (0, 0)


# contacts and vias
def mcon(cv, x, y):
    cv.box(MCON, x - 85, y - 85, x + 85, y + 85)
    cv.box(MET1, x - 145, y - 145, x + 145, y + 145)


def via_stack(cv, x, y, layers):
    for spec, half in layers:
        cv.box(spec, x - half, y - half, x + half, y + half)


def via1(cv, x, y):
    via_stack(cv, x, y, ((VIA1, 75), (MET1, 160), (MET2, 160)))


def via2(cv, x, y):
    via_stack(cv, x, y, ((VIA2, 100), (MET2, 185), (MET3, 250)))


def via3(cv, x, y):
    via_stack(cv, x, y, ((VIA3, 100), (MET3, 250), (MET4, 250)))


def wire(cv, spec, x1, y1, x2, y2, width):
    half = width // 2
    if y1 == y2:
        return cv.box(spec, min(x1, x2) - half, y1 - half, max(x1, x2) + half, y1 + half)
    if x1 == x2:
        return cv.box(spec, x1 - half, min(y1, y2) - half, x1 + half, max(y1, y2) + half)
    raise ValueError("wire must be straight")


# MOS device, fingers along x, contacted poly bar below (or above) the diffusion
def mos(cv, x, y, w, l, nf=1, kind="n", vt="", side="bottom", bars=None):
    device = Device()
    device.origin = (x, y)
    pitch = SD + l
    length = nf * pitch + SD

    def box(spec, x1, y1, x2, y2):
        return cv.box(spec, x + x1, y + y1, x + x2, y + y2)

    # draw diffusion and implants
    box(DIFF, 0, 0, length, w)
    box(NSDM if kind == "n" else PSDM, -125, -125, length + 125, w + 125)
    if vt:
        box({"lvt": LVTN, "hvt": HVTP}[vt], -180, -180, length + 180, w + 180)

    # contact the source and drain strips
    rows = fit(0, w, 170, 340, 60)
    for index in range(nf + 1):
        left = index * pitch
        for row in rows:
            box(LICON, left + 60, row, left + 230, row + 170)
        low, high = stretch(rows[0] - 80, rows[-1] + 250, 350)
        box(LI, left + 60, low, left + 230, high)
        cuts = fit(low, high, 170, 360, 60)
        for cut in cuts:
            box(MCON, left + 60, cut, left + 230, cut + 170)
        low, high = stretch(cuts[0] - 60, cuts[-1] + 230, 370)
        device.sd.append(box(MET1, left + 30, low, left + 260, high))

    # draw the gate fingers
    if side == "bottom":
        reach, bar_y, cut_y = (-170, w + 130), (-500, -170), (-420, -250)
    elif side == "top":
        reach, bar_y, cut_y = (-130, w + 170), (w + 170, w + 500), (w + 250, w + 420)
    else:
        reach, bar_y = (-130, w + 130), (0, w)
    for finger in range(nf):
        gate = finger * pitch + SD
        box(POLY, gate, reach[0], gate + l, reach[1])
    device.extent = (x - 125, y + min(bar_y[0], -125), x + length + 125, y + max(bar_y[1], w + 125))
    if side is None:
        return device

    # contact the gates through poly bars
    npc = None
    for first, last in bars or [(0, nf - 1)]:
        x1, x2 = stretch(first * pitch + SD, last * pitch + SD + l, 270)
        box(POLY, x1, bar_y[0], x2, bar_y[1])
        cuts = fit(x1, x2, 170, 340, 50)
        for cut in cuts:
            box(LICON, cut, cut_y[0], cut + 170, cut_y[1])
        low, high = stretch(cuts[0] - 80, cuts[-1] + 250, 350)
        device.gates.append(box(LI, low, cut_y[0], high, cut_y[1]))
        span = (cuts[0] - 100, cuts[-1] + 270)
        npc = span if npc is None else (min(npc[0], span[0]), max(npc[1], span[1]))
    box(NPC, npc[0], cut_y[0] - 100, npc[1], cut_y[1] + 100)
    return device


# substrate and well taps
def tap(cv, x1, y1, x2, y2, kind, metal=True, trim=0):
    cv.box(TAP, x1, y1, x2, y2)
    cv.box(PSDM if kind == "p" else NSDM, x1 - 125, y1 - 125, x2 + 125, y2 + 125)
    horizontal = x2 - x1 >= y2 - y1
    low, high = (x1, x2) if horizontal else (y1, y2)
    cross = (y1 if horizontal else x1) + 60

    def box(spec, along1, along2, across1, across2):
        if horizontal:
            return cv.box(spec, along1, across1, along2, across2)
        return cv.box(spec, across1, along1, across2, along2)

    cuts = fit(low + trim, high - trim, 170, 340, 120)
    for cut in cuts:
        box(LICON, cut, cut + 170, cross, cross + 170)
    ends = (low + 60, high - 60) if trim else (cuts[0] - 80, cuts[-1] + 250)
    box(LI, *ends, cross, cross + 170)
    if not metal:
        return None
    cuts = fit(low + trim, high - trim, 170, 360, 120)
    for cut in cuts:
        box(MCON, cut, cut + 170, cross, cross + 170)
    ends = (low + 30, high - 30) if trim else (cuts[0] - 60, cuts[-1] + 230)
    return box(MET1, *ends, cross - 30, cross + 200)


def ring(cv, x1, y1, x2, y2, kind, metal="nsew", width=290):
    # surround the inner box with four tap strips
    outer = (x1 - width, y1 - width, x2 + width, y2 + width)
    sides = {
        "s": tap(cv, outer[0], outer[1], outer[2], y1, kind, "s" in metal),
        "n": tap(cv, outer[0], y2, outer[2], outer[3], kind, "n" in metal),
        "w": tap(cv, outer[0], outer[1], x1, outer[3], kind, "w" in metal, trim=width + 200),
        "e": tap(cv, x2, outer[1], outer[2], outer[3], kind, "e" in metal, trim=width + 200),
    }
    if kind == "n":
        cv.box(NWELL, outer[0] - 200, outer[1] - 200, outer[2] + 200, outer[3] + 200)
    return outer, sides


# Straight met2 tracks in named channels, joined across channels by met3 risers, most on the left.
class Wiring:
    def __init__(self, cv, risers, right):
        self.cv = cv
        self.channels = {}
        self.reached = {}
        self.riser_x = {net: right - i * RISER_PITCH for i, net in enumerate(risers)}
        self.riser_y = {net: [] for net in risers}

    def drop(self, net, x):
        self.riser_x[net] = x
        self.riser_y[net] = []

    def channel(self, name, levels):
        self.channels[name] = dict(levels)

    def reach(self, name, net, x):
        if net not in self.channels[name]:
            raise ValueError(f"{net} has no track in channel {name}")
        y = self.channels[name][net]
        via1(self.cv, x, y)
        self.reached.setdefault((name, net), []).append(x)
        return y

    def up(self, name, net, strip):
        y = self.reach(name, net, centre(strip)[0])
        self.cv.box(MET1, strip[0], strip[3] - 10, strip[2], y)

    def down(self, name, net, x, top):
        y = self.reach(name, net, x)
        self.cv.box(MET1, x - 115, y, x + 115, top)

    def finish(self):
        channels = {}
        for name, net in self.reached:
            channels.setdefault(net, []).append(name)
        for net, names in channels.items():
            if len(names) > 1 and net not in self.riser_x:
                raise ValueError(f"{net} is in channels {', '.join(names)} and needs a riser")
        for (name, net), xs in self.reached.items():
            y = self.channels[name][net]
            if net in self.riser_x:
                xs = xs + [self.riser_x[net]]
                via2(self.cv, self.riser_x[net], y)
                self.riser_y[net].append(y)
            wire(self.cv, MET2, min(xs), y, max(xs), y, 320)
        for net, ys in self.riser_y.items():
            if ys:
                wire(self.cv, MET3, self.riser_x[net], min(ys), self.riser_x[net], max(ys), 300)


def write_png(layout_path, png_path, width=1000):
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(str(layout_path), True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    view.zoom_fit()
    box = view.cellview(0).cell.dbbox()
    height = int(width * box.height() / box.width())
    png_path.parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(png_path), width, height, 0, 1, 0, box, False)


def draw(name, build):
    # write the block's GDS, and a picture on request
    root = Path(__file__).resolve().parents[1]
    parser = argparse.ArgumentParser(description=f"Draw {name} into a GDS file.")
    parser.add_argument("--out", default=str(root / "build" / "gds" / f"{name}.gds"))
    parser.add_argument("--png", help="also write a picture of the layout")
    args = parser.parse_args()

    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    build(Canvas(cell))

    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    box = cell.bbox()
    print(f"{name}: {box.width() / 1000:.2f} x {box.height() / 1000:.2f} um written to {out}")
    if args.png:
        write_png(out, Path(args.png))
        print(f"{name}: picture written to {args.png}")
