"""Double-height cell template"""

import klayout.db as db

from .pcells import Shapes, rail, units

SITE_NAME = "kodal_dbl"
SITE_WIDTH = 0.46
HEIGHT = 5.44
ROW = HEIGHT / 2

# Row 0 heights; row 1 is the mirror about y = ROW
NWELL_BOTTOM = 1.305
NWELL_OVERHANG = 0.19
HVTP_BOTTOM = 1.25
PSDM_BOTTOM = 1.355
NSDM_TOP = 1.015
NSDM_BOTTOM = -0.19
NPC_BAND = (0.975, 1.345)

# Device bands in row-local y
NDIFF_BOTTOM = 0.235
NDIFF_TOP = 0.885
PDIFF_BOTTOM = 1.485
PDIFF_TOP = 2.465
GATE_CONTACT_Y = 1.16
LI1_FLOOR = 0.255

# met1 tracks in row-local y, clear of both rails
TRACKS = (0.51, 0.895, 1.28, 1.665, 2.05)

# Signal pin grid of the kit's cells
PIN_PITCH = (0.46, 0.34)
PIN_OFFSET = (0.23, 0.17)


def mirror(row):
    """Transformation from row-local coordinates to cell coordinates."""
    if row == 0:
        return db.Trans.R0
    return db.Trans(db.Trans.M0, 0, units(HEIGHT))


def local_y(row, y):
    return y if row == 0 else HEIGHT - y


def width_in_sites(width):
    sites = round(width / SITE_WIDTH)
    if abs(sites * SITE_WIDTH - width) > 1e-6 or sites < 1:
        raise ValueError(f"width {width:g} um is not a whole number of {SITE_WIDTH} um sites")
    return sites


def frame(width):
    """Rails, wells, implants and outlines of a double-height cell of the given width."""
    width_in_sites(width)
    shapes = Shapes()

    # Supply rails
    for y in (0.0, ROW, HEIGHT):
        shapes.add(rail(0.0, width, y))

    # One nwell around the VPWR rail
    shapes.box("nwell", -NWELL_OVERHANG, NWELL_BOTTOM, width + NWELL_OVERHANG, HEIGHT - NWELL_BOTTOM)
    shapes.box("hvtp", 0.0, HVTP_BOTTOM, width, HEIGHT - HVTP_BOTTOM)
    shapes.box("psdm", 0.0, PSDM_BOTTOM, width, HEIGHT - PSDM_BOTTOM)

    # Outer n bands
    shapes.box("nsdm", 0.0, NSDM_BOTTOM, width, NSDM_TOP)
    shapes.box("nsdm", 0.0, HEIGHT - NSDM_TOP, width, HEIGHT - NSDM_BOTTOM)
    shapes.box("npc", 0.0, NPC_BAND[0], width, NPC_BAND[1])
    shapes.box("npc", 0.0, HEIGHT - NPC_BAND[1], width, HEIGHT - NPC_BAND[0])

    # Outlines
    shapes.box("areaid", 0.0, 0.0, width, HEIGHT)
    shapes.box("boundary", 0.0, 0.0, width, HEIGHT)
    return shapes


def on_pin_grid(x, y):
    """The nearest point of the kit's signal pin grid."""
    column = round((x - PIN_OFFSET[0]) / PIN_PITCH[0])
    line = round((y - PIN_OFFSET[1]) / PIN_PITCH[1])
    return PIN_OFFSET[0] + column * PIN_PITCH[0], PIN_OFFSET[1] + line * PIN_PITCH[1]
