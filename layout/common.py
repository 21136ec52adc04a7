# ---------------------------------------------------------------------------
# common.py   Placement, straps and ties for the drawn blocks
# ---------------------------------------------------------------------------
# Each block script places the kit's PCells from SG13_dev one at a time and
# draws its own straps, vias, ties and labels with the helpers below. All
# figures are in um.

import atexit
import math
import os
import shutil
import sys
import tempfile

KLAYOUT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")
sys.path += [os.path.join(KLAYOUT, "python"),
             os.path.join(KLAYOUT, "python", "pycell4klayout-api", "source", "python")]

# The kit's PCell library writes its preprocessed modules into the temporary
# folder under fixed names and deletes them, so two scripts at once collide.
# Each run takes a folder of its own.
tempfile.tempdir = tempfile.mkdtemp(prefix="ib_layout_")
atexit.register(shutil.rmtree, tempfile.tempdir, True)

import klayout.db as db   # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

# ---------------------------------------------------------------------------
# Layers
# ---------------------------------------------------------------------------

LAYERS = {
    "Activ":     (1, 0),
    "GatPoly":   (5, 0),
    "Cont":      (6, 0),
    "Metal1":    (8, 0),
    "Metal2":    (10, 0),
    "pSD":       (14, 0),
    "SalBlock":  (28, 0),
    "EXTBlock":  (111, 0),
    "Via1":      (19, 0),
    "Via2":      (29, 0),
    "Metal3":    (30, 0),
    "NWell":     (31, 0),
    "Substrate": (40, 0),
    "Via3":      (49, 0),
    "Metal4":    (50, 0),
    "Via4":      (66, 0),
    "Metal5":    (67, 0),
    "TopVia1":   (125, 0),
    "TopMetal1": (126, 0),
}

# pin purpose of each routing layer
PIN = {"Metal1": (8, 2), "Metal2": (10, 2), "Metal3": (30, 2), "Metal4": (50, 2), "Metal5": (67, 2)}

# ---------------------------------------------------------------------------
# Cut rules
# ---------------------------------------------------------------------------
# cut: (size, space, lower layer, lower enclosure, upper layer, upper enclosure)
# Enclosures are taken all round at the larger end-cap value. Large arrays
# need the wider space of ARRAY_SPACE (V1.b1 and its kin, Cnt.b1).

CUTS = {
    "Cont":    (0.16, 0.18, None,      0.07, "Metal1",    0.05),
    "Via1":    (0.19, 0.22, "Metal1",  0.05, "Metal2",    0.05),
    "Via2":    (0.19, 0.22, "Metal2",  0.05, "Metal3",    0.05),
    "Via3":    (0.19, 0.22, "Metal3",  0.05, "Metal4",    0.05),
    "Via4":    (0.19, 0.22, "Metal4",  0.05, "Metal5",    0.05),
    "TopVia1": (0.42, 0.42, "Metal5",  0.10, "TopMetal1", 0.42),
}

ARRAY_SPACE = {"Cont": (4, 0.20), "Via1": (3, 0.29), "Via2": (3, 0.29), "Via3": (3, 0.29), "Via4": (3, 0.29)}

STACK = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
CUT_ABOVE = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4", "Metal5": "TopVia1"}

GRID = 0.005


def snap(value):
    return round(value / GRID) * GRID


# ---------------------------------------------------------------------------
# Block
# ---------------------------------------------------------------------------

class Block:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)
        self.name = name
        self.index = {key: self.layout.layer(*value) for key, value in LAYERS.items()}

    # Shapes

    def box(self, layer, x1, y1, x2, y2):
        left, right = sorted((snap(x1), snap(x2)))
        bottom, top = sorted((snap(y1), snap(y2)))
        self.top.shapes(self.index[layer]).insert(db.DBox(left, bottom, right, top))
        return (left, bottom, right, top)

    def cuts(self, cut, x1, y1, x2, y2, lower=None):
        """An array of cuts filling a rectangle, with both enclosing layers."""
        size, space, below, enclose_low, above, enclose_high = CUTS[cut]
        below = below or lower
        margin = max(enclose_low, enclose_high)
        left, right = sorted((x1, x2))
        bottom, top = sorted((y1, y2))
        columns = max(1, int((right - left - 2 * margin + space) // (size + space)))
        rows    = max(1, int((top - bottom - 2 * margin + space) // (size + space)))
        limit, wide = ARRAY_SPACE.get(cut, (None, space))
        if limit and columns > limit and rows > limit:
            space = wide
            columns = max(1, int((right - left - 2 * margin + space) // (size + space)))
            rows    = max(1, int((top - bottom - 2 * margin + space) // (size + space)))
        pitch = size + space
        x0 = snap((left + right) / 2 - (columns * pitch - space) / 2)
        y0 = snap((bottom + top) / 2 - (rows * pitch - space) / 2)
        for column in range(columns):
            for row in range(rows):
                x = x0 + column * pitch
                y = y0 + row * pitch
                self.box(cut, x, y, x + size, y + size)
        width  = columns * pitch - space
        height = rows * pitch - space
        if below:
            self.box(below, x0 - enclose_low, y0 - enclose_low, x0 + width + enclose_low, y0 + height + enclose_low)
        self.box(above, x0 - enclose_high, y0 - enclose_high, x0 + width + enclose_high, y0 + height + enclose_high)

    def via(self, lower, upper, x1, y1, x2, y2):
        """Cuts from metal `lower` up to metal `upper` over one rectangle."""
        for metal in STACK[STACK.index(lower):STACK.index(upper)]:
            self.cuts(CUT_ABOVE[metal], x1, y1, x2, y2)

    def label(self, layer, net, x1, y1, x2, y2):
        """A port: a pin shape and its text, on metal, in the top cell."""
        pin = self.layout.layer(*PIN[layer])
        self.top.shapes(pin).insert(db.DBox(snap(x1), snap(y1), snap(x2), snap(y2)))
        text = db.DText(net, db.DTrans(snap((x1 + x2) / 2), snap((y1 + y2) / 2)))
        self.top.shapes(pin).insert(text)

    # Devices

    def device(self, kind, parameters, x, y, rotation=0, mirror=False):
        """One PCell placed with its bounding box's lower left at (x, y)."""
        cell = self.layout.create_cell(kind, "SG13_dev", parameters)
        transform = db.DCplxTrans(1, rotation, mirror, 0, 0)
        box = cell.dbbox().transformed(transform)
        shift = db.DCplxTrans(1, 0, False, snap(x - box.left), snap(y - box.bottom))
        self.top.insert(db.DCellInstArray(cell.cell_index(), shift * transform))
        return Placed(cell, shift * transform, self.layout)

    # Ties

    def ptap(self, x1, y1, x2, y2):
        """A substrate tie row, drawn by the kit's ptap1 PCell."""
        width, length = abs(x2 - x1), abs(y2 - y1)
        if width >= length:
            return self.device("ptap1", {"w": f"{length:.3f}u", "l": f"{width:.3f}u"},
                               min(x1, x2), min(y1, y2), rotation=90)
        return self.device("ptap1", {"w": f"{width:.3f}u", "l": f"{length:.3f}u"}, min(x1, x2), min(y1, y2))

    def ring(self, x1, y1, x2, y2, width=0.78):
        """A closed substrate tie ring with Metal1 over it, outer edge given."""
        self.ptap(x1, y1, x2, y1 + width)
        self.ptap(x1, y2 - width, x2, y2)
        self.ptap(x1, y1 + width, x1 + width, y2 - width)
        self.ptap(x2 - width, y1 + width, x2, y2 - width)
        for box in ((x1, y1, x2, y1 + width), (x1, y2 - width, x2, y2),
                    (x1, y1, x1 + width, y2), (x2 - width, y1, x2, y2)):
            self.box("Metal1", *box)

    def write(self, path):
        os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
        self.layout.write(path)


class Placed:
    """A placed PCell, with its shapes' boxes in block coordinates."""

    def __init__(self, cell, transform, layout):
        self.cell = cell
        self.transform = transform
        self.layout = layout

    def boxes(self, layer):
        index = self.layout.find_layer(*LAYERS[layer])
        if index is None:
            return []
        found = [shape.dbbox().transformed(self.transform) for shape in self.cell.shapes(index).each()
                 if shape.is_box()]
        return sorted(found, key=lambda box: (box.left, box.bottom))

    def bbox(self, layer=None):
        if layer is None:
            return self.cell.dbbox().transformed(self.transform)
        index = self.layout.find_layer(*LAYERS[layer])
        return self.cell.dbbox_per_layer(index).transformed(self.transform)


# ---------------------------------------------------------------------------
# Transistor rows
# ---------------------------------------------------------------------------
# A row places MOS PCells left to right with their gates vertical. Sources
# and drains run down on Metal1 to one Metal2 track a net below the row,
# gates up through a poly pad to one track a net above it.

TRACK_WIDTH = 0.30
TRACK_PITCH = 0.80
DEVICE_GAP  = 0.60
POLY_PAD    = 1.00


class Tracks:
    """Horizontal Metal2 tracks, one a (side, net), spanning the points
    that reach them."""

    def __init__(self, block, heights):
        self.block = block
        self.tracks = dict(heights)
        self.span = {key: [math.inf, -math.inf] for key in self.tracks}

    def draw(self):
        for key, (left, right) in list(self.span.items()):
            if left <= right:
                self.track(key, left, right)

    def reach(self, key, x):
        span = self.span[key]
        span[0] = min(span[0], x)
        span[1] = max(span[1], x)

    def track(self, key, left, right):
        centre = self.tracks[key]
        self.block.box("Metal2", left - 0.15, centre - TRACK_WIDTH / 2, right + 0.15, centre + TRACK_WIDTH / 2)
        self.span[key] = [min(self.span[key][0], left), max(self.span[key][1], right)]

    def port(self, side, net, end="left", length=1.0):
        """Label a net's track at one end."""
        left, right = self.span[(side, net)]
        x = left - 0.15 if end == "left" else right + 0.15 - length
        centre = self.tracks[(side, net)]
        self.block.label("Metal2", net, x, centre - TRACK_WIDTH / 2, x + length, centre + TRACK_WIDTH / 2)

    def edge_port(self, side, net, x):
        """Lengthen a track to x and label it there."""
        self.extend(side, net, x)
        self.port(side, net, end="right")

    def y(self, side, net):
        return self.tracks[(side, net)]

    def extend(self, side, net, x):
        """Lengthen a track to reach x."""
        left, right = self.span[(side, net)]
        self.track((side, net), min(left, x), max(right, x))


class Row(Tracks):
    def __init__(self, block, devices, x, y, below, above, gap=DEVICE_GAP):
        """devices: (kind, parameters, drain, gate, source[, space before]);
        below and above: the order of the source and drain tracks and of the
        gate tracks, nearest first."""
        self.placed = []
        self.low = y
        top_margin = len(below) * TRACK_PITCH + 0.6
        cursor = x
        for kind, parameters, drain, gate, source, *space in devices:
            cursor += space[0] if space else 0
            placed = block.device(kind, parameters, cursor, y + top_margin)
            active = placed.bbox("Activ")
            cursor = active.right + gap
            self.placed.append((placed, drain, gate, source))
        self.left = x
        self.right = cursor - gap
        actives = [placed.bbox("Activ") for placed, *_ in self.placed]
        self.active_bottom = min(box.bottom for box in actives)
        self.active_top = max(box.top for box in actives)
        gates_top = self.active_top + 0.18 + POLY_PAD

        heights = {("below", net): self.active_bottom - 0.6 - order * TRACK_PITCH
                   for order, net in enumerate(below)}
        heights.update({("above", net): gates_top + 0.6 + order * TRACK_PITCH
                        for order, net in enumerate(above)})
        Tracks.__init__(self, block, heights)
        self.high = gates_top + 0.6 + len(above) * TRACK_PITCH

        for placed, drain, gate, source in self.placed:
            self._terminals(placed, drain, gate, source)
        self.draw()

    def _terminals(self, placed, drain, gate, source):
        block = self.block
        strips = [box for box in placed.boxes("Metal1") if box.height() > box.width()]
        strips.sort(key=lambda box: box.left)
        for strip, net in ((strips[0], source), (strips[-1], drain)):
            centre = self.tracks[("below", net)]
            block.box("Metal1", strip.left, centre, strip.right, strip.bottom)
            mid = (strip.left + strip.right) / 2
            block.cuts("Via1", mid - 0.145, centre - 0.145, mid + 0.145, centre + 0.145)
            self.reach(("below", net), mid)

        poly = max(placed.boxes("GatPoly"), key=lambda box: box.height())
        pad_bottom = poly.top - 0.18
        pad_top = pad_bottom + 0.18 + POLY_PAD
        block.box("GatPoly", poly.left, pad_bottom, poly.right, pad_top)
        block.cuts("Cont", poly.left, pad_top - 0.45, poly.right, pad_top, lower="GatPoly")
        centre = self.tracks[("above", gate)]
        mid = (poly.left + poly.right) / 2
        block.box("Metal1", mid - 0.145, pad_top - 0.4, mid + 0.145, centre + 0.145)
        block.cuts("Via1", mid - 0.145, centre - 0.145, mid + 0.145, centre + 0.145)
        self.reach(("above", gate), mid)


def join(block, x, points, layer="Metal3", top=None):
    """A vertical Metal3 strap at x through tracks (row, side, net), and up
    to `top` where given."""
    ends = [] if top is None else [top]
    for row, side, net in points:
        row.extend(side, net, x)
        centre = row.y(side, net)
        block.cuts("Via2", x - 0.145, centre - 0.145, x + 0.145, centre + 0.145)
        ends.append(centre)
    block.box(layer, x - 0.15, min(ends) - 0.15, x + 0.15, max(ends) + 0.15)


def to_metal1(block, row, side, net, x):
    """Drop a track onto Metal1 below it (a tie ring or an ntap) at x."""
    row.extend(side, net, x)
    centre = row.y(side, net)
    block.cuts("Via1", x - 0.145, centre - 0.145, x + 0.145, centre + 0.145)


def pmos_well(block, row, below, side):
    """NWell and pSD over a PMOS row, an ntap row above its gate tracks, and
    the row's upper vdd track joined to the ntap at its left end; returns
    the well's top edge. `below` is the well's reach under the active,
    `side` its reach past the row's ends."""
    well_top = row.high + 2.2
    block.box("NWell", row.left - side, row.active_bottom - 0.31 - below, row.right + side, well_top)
    block.box("pSD", row.left - 0.18, row.active_bottom - 0.3, row.right + 0.18, row.active_top + 0.3)
    ntap = block.device("ntap1", {"w": "1u", "l": f"{row.right - row.left:.3f}u"}, row.left,
                        row.high + 0.6, rotation=90)

    tap = ntap.bbox("Metal1").center().y
    x = row.left + 0.4
    row.extend("above", "vdd", x)
    block.box("Metal2", x - 0.15, row.y("above", "vdd"), x + 0.15, tap + 0.15)
    block.cuts("Via1", x - 0.145, tap - 0.145, x + 0.145, tap + 0.145)
    return well_top


# ---------------------------------------------------------------------------
# Placement checks
# ---------------------------------------------------------------------------
# make layout stops when matched units lose their common centroid, lack a
# dummy on either side, or lie under Metal3, none of which drc or lvs sees.

def is_dummy(drain, gate, source):
    return drain == gate == source


def gate_box(placed):
    poly = max(placed.boxes("GatPoly"), key=lambda box: box.height())
    return poly & placed.bbox("Activ")


def check_centroid(name, row, groups, tolerance=0.01):
    """Each group, a list of (drain, gate, source), has its units' centroid
    where every other group has, with a dummy beyond the outermost unit."""
    terminals = [(drain, gate, source) for _, drain, gate, source in row.placed]
    centres = []
    for group in groups:
        found = [index for index, key in enumerate(terminals) if key in group]
        if not found:
            raise SystemExit(f"{name}: no unit of {group} in its row")
        centres.append(sum(gate_box(row.placed[index][0]).center().x for index in found) / len(found))
    matched = [index for index, key in enumerate(terminals) if any(key in group for group in groups)]
    for index in (min(matched) - 1, max(matched) + 1):
        if index < 0 or index >= len(terminals) or not is_dummy(*terminals[index]):
            raise SystemExit(f"{name}: matched units {terminals[min(matched)]} to "
                             f"{terminals[max(matched)]} lack a dummy at position {index}")
    if max(centres) - min(centres) > tolerance:
        listing = ", ".join(f"{group[0]} at {centre:.3f}" for group, centre in zip(groups, centres))
        raise SystemExit(f"{name}: centroids differ: {listing}")


def check_metal3(name, block, rows):
    """No Metal3 over the gate of any unit that is not a dummy."""
    gates = db.Region()
    for row in rows:
        for placed, drain, gate, source in row.placed:
            if not is_dummy(drain, gate, source):
                gates.insert(gate_box(placed).to_itype(block.layout.dbu))
    metal3 = db.Region(block.top.begin_shapes_rec(block.index["Metal3"]))
    over = metal3 & gates
    if not over.is_empty():
        where = ", ".join(str(shape.bbox().to_dtype(block.layout.dbu).center()) for shape in over.each())
        raise SystemExit(f"{name}: Metal3 over matched gates at {where}")
