"""LEF views of cells and the site"""

import argparse
import sys
from pathlib import Path

import klayout.db as db

from . import netlist, template
from .netlist import write_text
from .pcells import LAYERS, LayoutError

HEADER = ["VERSION 5.7 ;", "NOWIREEXTENSIONATPIN ON ;", 'DIVIDERCHAR "/" ;', 'BUSBITCHARS "[]" ;']
METALS = {"li1": "li1", "met1": "met1", "met2": "met2"}
LABELS = {(67, 5): "li1", (68, 5): "met1"}
CUTS = {"mcon": ("li1", "met1"), "via": ("met1", "met2")}
SUPPLY_USE = {"VGND": "GROUND", "VNB": "GROUND", "VPB": "POWER", "VPWR": "POWER"}


class LefError(Exception):
    """A layout that gives no sound abstract."""


def number(value):
    return f"{value:.3f}"


def rectangles(region):
    """Rectangles that cover a Manhattan region exactly."""
    pieces = region.decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids)
    boxes = []
    for polygon in pieces.each():
        if not polygon.is_box():
            raise LefError(f"a shape at {polygon.bbox()} is not Manhattan")
        boxes.append(polygon.bbox())
    return sorted(boxes, key=lambda box: (box.bottom, box.left))


def rect_lines(boxes, dbu, indent):
    return [f"{indent}RECT {number(box.left * dbu)} {number(box.bottom * dbu)} {number(box.right * dbu)} {number(box.top * dbu)} ;"
            for box in boxes]


def read_cell(gds, name):
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell(name)
    if cell is None:
        raise LefError(f"{gds} holds no cell {name}")
    regions = {}
    for layer in (*METALS, *CUTS):
        index = layout.find_layer(*LAYERS[layer])
        regions[layer] = db.Region(cell.begin_shapes_rec(index)).merged() if index is not None else db.Region()
    labels = []
    for (layer, datatype), metal in LABELS.items():
        index = layout.find_layer(layer, datatype)
        if index is None:
            continue
        for shape in cell.shapes(index).each():
            if shape.is_text():
                labels.append((shape.text_string, metal, shape.text_pos))
    return layout, cell, regions, labels


def connected(regions, metal, start):
    """{metal: region} of every li1, met1 and met2 shape joined to start through mcon and via."""
    found = {layer: db.Region() for layer in METALS}
    found[metal] = regions[metal].interacting(start)
    while True:
        grown = {layer: region.dup() for layer, region in found.items()}
        for cut, (lower, upper) in CUTS.items():
            cuts = regions[cut].interacting(found[lower]) + regions[cut].interacting(found[upper])
            grown[lower] = (grown[lower] + regions[lower].interacting(cuts)).merged()
            grown[upper] = (grown[upper] + regions[upper].interacting(cuts)).merged()
        if all((grown[layer] ^ found[layer]).is_empty() for layer in METALS):
            return found
        found = grown


def macro(gds, cell_name):
    """The MACRO text of one cell, from its GDS and its device list."""
    circuit = netlist.cell(cell_name)
    layout, cell, regions, labels = read_cell(gds, cell_name)
    dbu = layout.dbu
    outline = cell.bbox_per_layer(layout.find_layer(*LAYERS["areaid"]))
    width, height = outline.width() * dbu, outline.height() * dbu
    if abs(height - template.HEIGHT) > 1e-6:
        raise LefError(f"{cell_name} is {height:g} um high, not {template.HEIGHT:g}")
    template.width_in_sites(width)

    # Pin shapes: the metal polygon under each label, and for a signal all metal wired to it, so that the router
    # can reach an input whose li1 lies under the cell's own met1
    pins = {}
    for text, metal, point in labels:
        probe = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
        shape = regions[metal].interacting(probe)
        if shape.is_empty():
            raise LefError(f"the label {text} of {cell_name} lies on no {metal}")
        if text in SUPPLY_USE:
            pins.setdefault(text, []).append((metal, shape))
            continue
        wired = pins.setdefault(text, {layer: db.Region() for layer in METALS})
        for layer, joined in connected(regions, metal, probe).items():
            wired[layer] = (wired[layer] + joined).merged()
    missing = [port for port in circuit.ports if port not in pins and port not in ("VNB", "VPB")]
    if missing:
        raise LefError(f"{cell_name} has no labelled metal for {', '.join(missing)}")

    # Gate area behind each input
    gate_area = {}
    for device in circuit.devices:
        gate_area[device.gate] = gate_area.get(device.gate, 0.0) + device.width * device.length

    lines = [f"MACRO {cell_name}", "  CLASS CORE ;", f"  FOREIGN {cell_name} ;", "  ORIGIN 0.000 0.000 ;",
             f"  SIZE {number(width)} BY {number(height)} ;", "  SYMMETRY X Y ;", f"  SITE {template.SITE_NAME} ;"]
    nwell = db.Region(db.Box(round(-template.NWELL_OVERHANG / dbu), round(template.NWELL_BOTTOM / dbu),
                             round((width + template.NWELL_OVERHANG) / dbu), round((height - template.NWELL_BOTTOM) / dbu)))
    pwell = db.Region(db.Box(0, 0, round(width / dbu), round(template.NWELL_BOTTOM / dbu)))
    pwell.insert(db.Box(0, round((height - template.NWELL_BOTTOM) / dbu), round(width / dbu), round(height / dbu)))
    used = {metal: db.Region() for metal in METALS}
    for port in circuit.ports:
        lines.append(f"  PIN {port}")
        if port in SUPPLY_USE:
            lines += ["    DIRECTION INOUT ;", f"    USE {SUPPLY_USE[port]} ;"]
        elif port in circuit.outputs:
            lines += ["    DIRECTION OUTPUT ;", "    USE SIGNAL ;"]
        else:
            lines += ["    DIRECTION INPUT ;", "    USE SIGNAL ;", f"    ANTENNAGATEAREA {gate_area.get(port, 0.0):.6f} ;"]
        if port in ("VGND", "VPWR"):
            lines.append("    SHAPE ABUTMENT ;")
        if port == "VPB":
            lines += ["    PORT", "      LAYER nwell ;", *rect_lines(rectangles(nwell), dbu, "        "), "    END"]
        elif port == "VNB":
            lines += ["    PORT", "      LAYER pwell ;", *rect_lines(rectangles(pwell), dbu, "        "), "    END"]
        elif port in ("VGND", "VPWR"):
            for metal, shape in pins[port]:
                rail = shape & db.Region(db.Box(0, shape.bbox().bottom, round(width / dbu), shape.bbox().top))
                shape = db.Region(rail.bbox())
                used[metal] += shape
                lines += ["    PORT", f"      LAYER {METALS[metal]} ;", *rect_lines(rectangles(shape), dbu, "        "), "    END"]
        else:
            lines.append("    PORT")
            for metal, shape in pins[port].items():
                if not shape.is_empty():
                    used[metal] += shape
                    lines += [f"      LAYER {METALS[metal]} ;", *rect_lines(rectangles(shape), dbu, "        ")]
            lines.append("    END")
        lines.append(f"  END {port}")

    # Everything else is an obstruction
    lines.append("  OBS")
    for metal in METALS:
        rest = (regions[metal] - used[metal]).merged()
        if not rest.is_empty():
            lines += [f"    LAYER {METALS[metal]} ;", *rect_lines(rectangles(rest), dbu, "      ")]
    lines += ["  END", f"END {cell_name}"]
    return lines


def site():
    return [f"SITE {template.SITE_NAME}", "  CLASS CORE ;", "  SYMMETRY X Y ;",
            f"  SIZE {number(template.SITE_WIDTH)} BY {number(template.HEIGHT)} ;", f"END {template.SITE_NAME}"]


def document(body):
    return "\n".join(["# Generated by kodal.lef from the drawn layout; do not edit", *HEADER, "", *body, "", "END LIBRARY", ""])


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write LEF views of kodal cells and of the kodal_dbl site.")
    parser.add_argument("--gds", default="build/gds", help="folder that holds CELL.gds")
    parser.add_argument("--out", default="build/lef", help="folder for CELL.lef and the site LEF")
    parser.add_argument("cells", nargs="*", default=list(netlist.CELLS))
    args = parser.parse_args(argv)
    try:
        for name in args.cells:
            netlist.cell(name)
        texts = {}
        for name in args.cells:
            gds = Path(args.gds) / f"{name}.gds"
            if not gds.exists():
                raise LefError(f"{gds} does not exist; draw it with python3 -m kodal.layout first")
            texts[name] = document(macro(gds, name))

        # Write only once every macro is read, so that a bad cell leaves no LEF behind
        for name, text in texts.items():
            path = Path(args.out) / f"{name}.lef"
            write_text(path, text)
            print(f"lef: wrote {path}")
        path = Path(args.out) / f"{template.SITE_NAME}.lef"
        write_text(path, document(site()))
        print(f"lef: wrote {path}")
    except (LefError, LayoutError, netlist.NetlistError, ValueError) as error:
        print(f"lef: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
