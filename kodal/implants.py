"""Implant enclosure check"""

import argparse
import dataclasses
import sys
from pathlib import Path

import klayout.db as db

from .pcells import LAYERS
from .rules import value

# Rule names of the kit, by implant and by the layer that it encloses
RULES = {
    ("nsdm", "diff"): "nsd.5a",
    ("nsdm", "tap"): "nsd.5b",
    ("psdm", "diff"): "psd.5a",
    ("psdm", "tap"): "psd.5b",
}
NAMES = {"diff": "diffusion", "tap": "tap"}


class CheckError(Exception):
    """An input that the check cannot judge."""


@dataclasses.dataclass
class Miss:
    rule: str
    message: str
    places: list

    def line(self, name):
        shown = ", ".join(f"({x:g}, {y:g})" for x, y in self.places[:3])
        more = f" and {len(self.places) - 3} more" if len(self.places) > 3 else ""
        return f"{name}/{self.rule}: {len(self.places)} of '{self.message}' at {shown}{more}"


def read_top(path, top=None):
    """The layout of a GDS file and its top cell, or the named one."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"{path}: not a readable layout ({str(error).splitlines()[0]})") from None
    if top is not None:
        cell = layout.cell(top)
        if cell is None:
            raise CheckError(f"{path}: no cell {top}")
        return layout, cell
    tops = layout.top_cells()
    if len(tops) != 1:
        raise CheckError(f"{path}: {len(tops)} top cells, so name one with --top")
    return layout, tops[0]


def flat(layout, cell, name):
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def place(box):
    """Centre of a box in um."""
    centre = box.center()
    return round(centre.x / 1000, 4), round(centre.y / 1000, 4)


def misses(layout, cell):
    """Every n/psd.5a, 5b and 9 marker of a cell, flattened, with butting edges let off as n/psd.6 allows."""
    regions = {name: flat(layout, cell, name) for name in ("diff", "tap", "nsdm", "psdm")}
    both = regions["diff"] + regions["tap"]
    if both.is_empty():
        raise CheckError(f"{cell.name}: no diffusion or tap to check")
    least = round(value("implant_diff_enclosure") * 1000)

    # Find the butting edges between the two dopings
    doped = {implant: (both & regions[implant]).merged() for implant in ("nsdm", "psdm")}
    butting = doped["nsdm"].edges() & doped["psdm"].edges()

    # Find diffusion or tap outside both implants
    found = []
    outside = (both - regions["nsdm"] - regions["psdm"]).merged()
    if not outside.is_empty():
        places = sorted(place(piece.bbox()) for piece in outside.each())
        found.append(Miss("n/psd.9", "diffusion or tap outside nsdm and psdm", places))

    for (implant, layer), rule in RULES.items():
        enclosed = regions[layer] & regions[implant]
        if enclosed.is_empty():
            continue

        # Measure the implant around each doped piece, then drop edges that butt the other doping
        places = []
        for pair in regions[implant].enclosing_check(enclosed, least).each():
            if not (db.Edges([pair.second]) - butting).is_empty():
                places.append(place(pair.bbox()))
        if places:
            message = f"min. enclosure of {NAMES[layer]} by {implant}: {least / 1000:g} um"
            found.append(Miss(rule, message, sorted(places)))
    return found


def check(path, top=None):
    layout, cell = read_top(path, top)
    return cell.name, misses(layout, cell)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="+", type=Path)
    parser.add_argument("--top", help="cell to check in every file, instead of each file's one top cell")
    arguments = parser.parse_args(argv)

    failed = 0
    for path in arguments.gds:
        try:
            name, found = check(path, arguments.top)
        except CheckError as error:
            print(f"implants: {error}", file=sys.stderr)
            return 2
        for miss in found:
            print(f"implants: {miss.line(name)}")
        count = sum(len(miss.places) for miss in found)
        print(f"implants: {name} in {path}: {count} markers")
        failed += count
    print(f"implants: {'FAIL' if failed else 'PASS'}, {failed} markers in {len(arguments.gds)} layouts")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
