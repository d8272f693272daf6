"""Drawing canvas"""

import math
import os
import tempfile
from pathlib import Path

import klayout.db as db

from . import template
from .pcells import LAYERS, LayoutError, Shapes, mcon_pad, units, via_pad
from .rules import value

LABEL_LAYERS = {"li1": (67, 5), "met1": (68, 5)}
PIN_LAYERS = {"li1": (67, 16), "met1": (68, 16)}
TRACK_HEIGHT = value("mcon_size") + 2 * value("met1_mcon_enclosure")

# Half the spacing rule of each layer, kept between a drawn shape and the cell's sides
SIDE_CLEARANCE = {
    "diff": value("diff_space") / 2,
    "poly": value("poly_space") / 2,
    "npc": value("npc_space") / 2,
    "li1": value("li_space") / 2,
    "met1": value("met1_space") / 2,
    "met2": value("met2_space") / 2,
}


class Canvas:
    """A double-height cell drawn row by row in row-local coordinates."""

    def __init__(self, name, width=None):
        self.name = name
        self.width = width
        self.rows = (Shapes(), Shapes())
        self.cell = Shapes()
        self.labels = []
        self.holes = []
        self.reserved = Shapes()

    def add(self, row, shapes):
        self.rows[row].add(shapes)
        return shapes

    # Local interconnect
    def strip(self, row, x, bottom, top):
        """Vertical li1 strip of minimum width."""
        half = value("li_width") / 2
        self.rows[row].box("li1", x - half, bottom, x + half, top)

    def li1(self, row, left, bottom, right, top):
        self.rows[row].box("li1", left, bottom, right, top)

    def poly(self, row, left, bottom, right, top):
        self.rows[row].box("poly", left, bottom, right, top)

    # Metal tracks
    def track(self, row, index, left, right):
        """met1 on a track from the mcon at left to the mcon at right."""
        y = template.TRACKS[index]
        reach = value("mcon_size") / 2 + value("met1_mcon_enclosure_end")
        self.rows[row].box("met1", left - reach, y - TRACK_HEIGHT / 2, right + reach, y + TRACK_HEIGHT / 2)

    def mcon(self, row, x, index):
        self.rows[row].add(mcon_pad(x, template.TRACKS[index]))

    def via(self, row, x, index):
        self.rows[row].add(via_pad(x, template.TRACKS[index], vertical=True))

    def jumper(self, row, x, start, stop):
        """met2 between two tracks of one row."""
        self.via(row, x, start)
        self.via(row, x, stop)
        self.met2(row, x, template.TRACKS[start], template.TRACKS[stop])

    def bridge(self, row, x, start, stop):
        """met1 across two neighbouring tracks of one net."""
        reach = value("mcon_size") / 2 + value("met1_mcon_enclosure_end")
        low, high = sorted((template.TRACKS[start], template.TRACKS[stop]))
        self.rows[row].box("met1", x - reach, low - TRACK_HEIGHT / 2, x + reach, high + TRACK_HEIGHT / 2)

    def met2(self, row, x, start, stop):
        half = value("met2_width") / 2
        low, high = sorted((start, stop))
        self.rows[row].box("met2", x - half, low, x + half, high)

    def cross(self, x, lower_track, upper_track):
        """met2 from a track of row 0 to a track of row 1 at one x."""
        self.cell.add(self.crossing_shapes(x, lower_track, upper_track))

    def crossing_shapes(self, x, lower_track, upper_track):
        shapes = via_pad(x, template.TRACKS[lower_track], vertical=True)
        shapes.add(via_pad(x, template.TRACKS[upper_track], vertical=True).transformed(template.mirror(1)))
        half = value("met2_width") / 2
        shapes.box("met2", x - half, template.TRACKS[lower_track], x + half, template.local_y(1, template.TRACKS[upper_track]))
        return shapes

    def clear_of_met2(self, shapes):
        """Whether new met2 keeps the spacing rule to all met2 drawn so far."""
        grown = shapes.region("met2").sized(units(value("met2_space")) - 1)
        taken = self.drawn().region("met2") + self.reserved.region("met2")
        return (grown & taken).is_empty()

    def free_place(self, name, build, low, high, start=None):
        """The x nearest start in [low, high] where the met2 of build(x) clears the met2 drawn so far."""
        start = low if start is None else start
        steps = int(round((high - low) / 0.005))
        places = sorted((low + step * 0.005 for step in range(steps + 1)), key=lambda x: abs(x - start))
        for x in places:
            if self.clear_of_met2(build(x)):
                return x
        raise LayoutError(f"{self.name}: no room for {name} between x = {low:g} and {high:g}")

    def free_crossing(self, name, lower_track, upper_track, low, high, start=None):
        """Place a crossing at the free x nearest start and return that x."""
        x = self.free_place(f"the {name} crossing", lambda x: self.crossing_shapes(x, lower_track, upper_track), low, high, start)
        self.cross(x, lower_track, upper_track)
        return x

    def met2_cell(self, left, bottom, right, top):
        self.cell.box("met2", left, bottom, right, top)

    # Pins
    def pin(self, text, row, x, y, layer="li1"):
        """Pin label at row-local (x, y), on the kit's pin grid in cell coordinates or half way between its points."""
        self.labels.append((text, layer, x, template.local_y(row, y)))

    def supply(self, text, x, y):
        self.labels.append((text, "met1", x, y))

    # Output
    def drawn(self):
        """Everything drawn so far, without the frame, in cell coordinates."""
        shapes = Shapes()
        for row, local in enumerate(self.rows):
            shapes.add(local.transformed(template.mirror(row)))
        return shapes.add(self.cell)

    def fit(self):
        """Make the cell the fewest sites wide that keep every drawn shape clear of both sides."""
        drawn = self.drawn()
        right = 0.0
        for layer, clearance in SIDE_CLEARANCE.items():
            region = drawn.regions.get(layer)
            if region is None or region.is_empty():
                continue
            box = region.bbox()
            if box.left / 1000 < clearance - 1e-9:
                raise LayoutError(f"{self.name}: {layer} reaches {box.left / 1000:g} um, closer than {clearance:g} um to the left side")
            right = max(right, box.right / 1000 + clearance)
        self.width = math.ceil(right / template.SITE_WIDTH - 1e-6) * template.SITE_WIDTH
        return self.width

    def hole(self, layer, row, left, bottom, right, top):
        """Cut a box out of the frame's band of an implant layer."""
        self.holes.append((layer, row, left, bottom, right, top))

    def shapes(self):
        if self.width is None:
            self.fit()
        shapes = template.frame(self.width)
        shapes.add(self.drawn())
        cut = Shapes()
        for layer, row, left, bottom, right, top in self.holes:
            if layer == "hvtp" and (left < value("hvtp_width") - 1e-9 or right > self.width - value("hvtp_width") + 1e-9):
                raise LayoutError(f"{self.name}: an hvtp hole from x = {left:g} to {right:g} leaves less than "
                                  f"{value('hvtp_width'):g} um of hvtp at a side, where the kit's cells abut")
            cut.add(Shapes().box(layer, left, bottom, right, top).transformed(template.mirror(row)))

        # Join hvtp holes closer than its width, which would leave a sliver between them
        if "hvtp" in cut.regions:
            half = units(value("hvtp_width") / 2)
            cut.regions["hvtp"] = cut.regions["hvtp"].merged().sized(half).sized(-half)
        for layer, region in cut.regions.items():
            shapes.regions[layer] -= region
        return shapes.merged()

    def layout(self):
        layout = db.Layout()
        layout.dbu = 0.001
        top = layout.create_cell(self.name)
        shapes = self.shapes()
        for name, region in shapes.regions.items():
            top.shapes(layout.layer(*LAYERS[name])).insert(region)
        li1 = shapes.region("li1")
        met1 = shapes.region("met1")
        for text, layer, x, y in self.labels:
            point = db.Point(units(x), units(y))
            metal = li1 if layer == "li1" else met1
            half = units(value("licon_size") / 2)
            box = db.Box(point.x - half, point.y - half, point.x + half, point.y + half)
            if not (db.Region(box) - metal).is_empty():
                raise LayoutError(f"{self.name}: the pin box of {text} at ({x:g}, {y:g}) is not inside {layer}")
            size = 0.1 if layer == "met1" else 0.125
            label = db.Text(text, db.Trans(point))
            label.size = units(size)
            top.shapes(layout.layer(*LABEL_LAYERS[layer])).insert(label)
            top.shapes(layout.layer(*PIN_LAYERS[layer])).insert(box)
        return layout


def write_gds(layout, path):
    """Write through a temporary file, so that a failure leaves no half-written GDS."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.", suffix=".gds")
    os.close(handle)
    try:
        layout.write(temporary)
        os.replace(temporary, path)
    except BaseException:
        os.unlink(temporary)
        raise
