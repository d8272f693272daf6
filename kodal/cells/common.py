"""Drawing shared by the cells"""

import functools
import math

import klayout.db as db

from .. import template
from ..pcells import LayoutError, Shapes, cut_row, fet_chain, fingers, poly_contact
from ..rules import value
from ..template import GATE_CONTACT_Y, LI1_FLOOR, NDIFF_BOTTOM, PDIFF_BOTTOM, TRACKS

# Contacted gate pitch that leaves room for li1 between every pad and contact column
PITCH = 0.69
COLUMN = PITCH / 2

# First contact column of each row, clear of the cell's left side
MARGIN = 0.28

# Latch pads sit above the current source's poly, so the latch diffusion starts higher
LATCH_CONTACT_Y = 1.69
LATCH_BOTTOM = 2.01

# Horizontal met2 from a tree to its foot, clear of the cell's top and bottom sides by half the met2 spacing, so
# that two cells may meet there in any orientation
FOOT_RUN = (0.07, 0.21)

PAD_LOW = GATE_CONTACT_Y - 0.165
PAD_HIGH = TRACKS[2] + 0.085
PIN_HIGH = 1.53

# Row of the kit's pin grid above the top track, where the router's via to an input finds room, and the half
# size of the met1 and met2 pads that it needs there, either way round
ACCESS_ROW = 2.21
ACCESS_HALF = value("via_size") / 2 + value("met1_via_enclosure_end")
ACCESS_NARROW = value("via_size") / 2 + value("met1_via_enclosure")
RAIL_HALF = 0.24


def reachable(canvas, row, x, y, reserved=True):
    """Whether the router's via at row-local (x, y) has met1 and met2 pads, one way round or the other, clear of
    the cell's other metal, the rails and, unless told otherwise, the places reserved so far."""
    at_x, at_y = round(x * 1000), round(template.local_y(row, y) * 1000)
    drawn = canvas.drawn().add(canvas.reserved) if reserved else canvas.drawn()
    rails = Shapes()
    for rail in (0.0, template.ROW, template.HEIGHT):
        rails.box("met1", -1.0, rail - RAIL_HALF, (canvas.width or 100.0) + 1.0, rail + RAIL_HALF)
    for layer, others in (("met1", drawn.region("met1") + rails.region("met1")), ("met2", drawn.region("met2"))):
        near = round(value(f"{layer}_space") * 1000) - 1
        pads = [db.Region(db.Box(at_x - round(wide * 1000), at_y - round(high * 1000), at_x + round(wide * 1000), at_y + round(high * 1000)))
                for wide, high in ((ACCESS_HALF, ACCESS_NARROW), (ACCESS_NARROW, ACCESS_HALF))]
        if all(not (pad.sized(near) & others).is_empty() for pad in pads):
            return False
    return True


def reserve_access(canvas, row, x, y):
    """Keep the met1 and met2 pads of the router's via at row-local (x, y) free of later crossings."""
    box = Shapes()
    for layer in ("met1", "met2"):
        box.box(layer, x - ACCESS_HALF, y - ACCESS_HALF, x + ACCESS_HALF, y + ACCESS_HALF)
    canvas.reserved.add(box.transformed(template.mirror(row)))


def gate_poly(canvas, row, x, length, bottom, top):
    canvas.poly(row, x - length / 2, bottom, x + length / 2, top)


def gap_pad(canvas, row, x, down=None, up=None):
    """Poly contact in the gap between the n and p bands, with li1 reaching down or up to a track."""
    canvas.add(row, poly_contact(x, GATE_CONTACT_Y))
    canvas.strip(row, x, down if down is not None else PAD_LOW, up if up is not None else PAD_HIGH)


def column(origin, index):
    return origin + index * COLUMN


def separation():
    """Least distance between the end contacts of two chains in one band, on the column grid."""
    least = value("licon_size") + 2 * value("licon_diff_enclosure_end") + value("diff_space")
    return math.ceil(least / COLUMN - 1e-9) * COLUMN


def track_clearance():
    """Least distance from the last mcon of a met1 track to a via on the same track of another net."""
    reach = value("mcon_size") / 2 + value("met1_mcon_enclosure_end")
    return reach + value("met1_space") + value("via_size") / 2 + value("met1_via_enclosure_end")


class Foot:
    def __init__(self, pad, left, right, drain_y):
        self.pad = pad
        self.left = left
        self.right = right
        self.drain_y = drain_y


def foot_device(canvas, row, device, source_end):
    """A foot nfet drawn with its gate along x so that its full width fits the band, beside the source's last
    contact: its diffusion, a contact row below the gate joined to that contact, one above it, and the gate run out
    to a poly pad on the right. Returns the foot and the height of the gate's centre."""
    size = value("licon_size")
    left = source_end + value("licon_size") / 2 + value("licon_diff_enclosure_end") + value("diff_space")
    right = left + device.width
    source_y = 0.34
    gate_bottom = source_y + size / 2 + value("licon_gate_space")
    gate_top = gate_bottom + device.length
    drain_y = gate_top + value("licon_gate_space") + size / 2
    bottom = source_y - size / 2 - value("licon_diff_enclosure")
    top = drain_y + size / 2 + value("licon_diff_enclosure")
    shapes = canvas.rows[row]
    shapes.box("diff", left, bottom, right, top)

    # Raise the n band over the foot, whose drain row ends nearer the band's edge than the implant's enclosure
    enclosure = value("implant_diff_enclosure")
    shapes.box("nsdm", left - enclosure, template.NSDM_BOTTOM, right + enclosure, top + enclosure)

    # Contact rows: the tail below the gate joins the source's last contact, the drain above
    reach = value("li_licon_enclosure")
    for y in (source_y, drain_y):
        places = cut_row(shapes, "licon", y, left, right, size, value("licon_space"), value("licon_diff_enclosure_end"), vertical=False)
        low = source_end - value("li_width") / 2 if y == source_y else places[0] - size / 2 - reach
        high = places[-1] + size / 2 + reach
        shapes.box("li1", low, y - size / 2, high, y + size / 2)

    # Gate along x to a pad on the right
    pad_x = right + value("poly_licon_diff_space") + size / 2
    canvas.poly(row, left - value("poly_endcap"), gate_bottom, pad_x, gate_top)
    gate_y = (gate_bottom + gate_top) / 2
    canvas.add(row, poly_contact(pad_x, gate_y))
    npc_left = pad_x - size / 2 - value("npc_enclosure")
    shapes.box("npc", npc_left, gate_y, pad_x + size / 2 + value("npc_enclosure"), template.NPC_BAND[0])
    return Foot(pad_x, left, right, drain_y), gate_y


class Source:
    """The reset nfet and the two fingers of the current source: VGND N2 TX C1 TX C1 TX, with C1's gate bar."""

    def __init__(self, contacts, gate, left, right, bottom):
        self.contacts = contacts
        self.gate = gate
        self.left = left
        self.right = right
        self.bottom = bottom


def source_chain(canvas, row, reset, source, finger, start):
    """Draw the reset nfet and the current source's two fingers from start, with the reset gate's poly up to its
    pad height, VGND to the rail and one gate bar over both fingers."""
    chain = fet_chain(start, [reset.length, source.length, source.length],
                      [reset.width, finger, finger], NDIFF_BOTTOM, PITCH, LI1_FLOOR)
    canvas.add(row, chain.shapes)
    ground_x = chain.contacts[0]
    (reset_x, reset_length), *fingers_at = chain.gates
    gate_poly(canvas, row, reset_x, reset_length, NDIFF_BOTTOM, PAD_LOW + 0.05)
    canvas.strip(row, ground_x, 0.0, 0.5)

    # Gate bar over the middle contact
    top = chain.bottom + finger + value("poly_endcap")
    bottom = chain.bottom + finger + value("poly_diff_space")
    left = fingers_at[0][0] - source.length / 2
    right = fingers_at[1][0] + source.length / 2
    canvas.poly(row, left, bottom, right, max(top, bottom + value("poly_width")))
    return Source(chain.contacts, reset_x, left, right, bottom)


def tie_source(canvas, row, source, columns, what):
    """Tie the current source's gate bar up to VPWR through every given VPWR column that lands on the bar clear of
    its tail contacts."""
    half_pad = value("licon_size") / 2 + value("licon_poly_enclosure_side")
    clearance = value("li_width") + value("li_space")
    ties = [x for x in columns
            if source.left + half_pad <= x <= source.right - half_pad
            and all(abs(x - contact) >= clearance - 1e-9 for contact in source.contacts[1:])]
    if not ties:
        raise LayoutError(f"{canvas.name}: no VPWR column of the latch lands on {what}'s gate between {source.left:g} and {source.right:g}")
    for x in ties:
        canvas.add(row, poly_contact(x, GATE_CONTACT_Y))
        canvas.poly(row, x - half_pad, source.bottom, x + half_pad, GATE_CONTACT_Y)
        canvas.strip(row, x, PAD_LOW, template.ROW)


def raised_pads(canvas, row, chain):
    """Gate pads of a pfet strip raised above the current source's poly, with psdm and npc reshaped around them.

    Returns the bottom and top of the pads' li1.
    """
    size = value("licon_size")
    pad_low = LATCH_CONTACT_Y - size / 2 - value("li_licon_enclosure")
    pad_high = LATCH_CONTACT_Y + size / 2 + value("li_licon_enclosure")
    for centre, length in chain.gates:
        canvas.add(row, poly_contact(centre, LATCH_CONTACT_Y))
        gate_poly(canvas, row, centre, length, LATCH_CONTACT_Y, LATCH_BOTTOM)
        canvas.strip(row, centre, pad_low, pad_high)
    first, last = chain.gates[0][0], chain.gates[-1][0]
    clear = size / 2 + value("poly_licon_psdm_space")
    canvas.rows[row].box("npc", first - size / 2 - value("npc_enclosure"), template.NPC_BAND[1],
                         last + size / 2 + value("npc_enclosure"), LATCH_CONTACT_Y + size / 2 + value("npc_enclosure"))
    canvas.hole("psdm", row, first - clear, template.PSDM_BOTTOM, last + clear, LATCH_CONTACT_Y + clear)
    return pad_low, pad_high


def clock_buffer(canvas, row, cell, n_widths, p_widths, drain_top, origin=MARGIN):
    """The clock buffer's devices from origin, at the row's left side unless told otherwise: CLKD NCD VGND NCB CLKB,
    with PCD and PCB on the same poly, the sources on the rails and each drain column joined n to p up to drain_top.
    The caller wires the gate pads and tracks. Returns the column function of its contacts and gates."""
    x = functools.partial(column, origin)
    n_names, p_names = ["NCD", "NCB"], ["PCD", "PCB"]
    n_chain = fet_chain(x(0), [cell.device(name).length for name in n_names], n_widths, NDIFF_BOTTOM, PITCH, LI1_FLOOR)
    p_chain = fet_chain(x(0), [cell.device(name).length for name in p_names], p_widths, PDIFF_BOTTOM, PITCH)
    if abs(n_chain.contacts[-1] - x(4)) > 1e-6 or abs(p_chain.contacts[-1] - x(4)) > 1e-6:
        raise LayoutError(f"{cell.name}: the clock buffer is drawn for gates on the contacted pitch, and a clock device is longer")
    canvas.add(row, n_chain.shapes)
    canvas.add(row, p_chain.shapes)
    for centre, length in n_chain.gates:
        gate_poly(canvas, row, centre, length, NDIFF_BOTTOM, PDIFF_BOTTOM)

    # Drains: CLKD 0 and CLKB 4 join n to p; sources to the rails
    for index in (0, 4):
        canvas.strip(row, x(index), 0.28, drain_top)
    canvas.strip(row, x(2), 0.0, 0.5)
    canvas.strip(row, x(2), 1.5, template.ROW)
    return x


def clock_pin(canvas, row, x):
    """The CLK pin on the pad of NCB's gate, at the nearest point of the kit's grid in cell coordinates."""
    half = value("li_width") / 2
    canvas.li1(row, x(3) - 0.25, GATE_CONTACT_Y - 0.085, x(3) + half, GATE_CONTACT_Y + 0.115)
    pin_x, pin_y = template.on_pin_grid(x(3) - 0.1, template.local_y(row, 1.19))
    canvas.pin("CLK", row, pin_x, template.local_y(row, pin_y))


def one_finger(cell, names, most):
    """Widths of devices that must each fit a band of the given height as one finger."""
    sizes = []
    for name in names:
        device = cell.device(name)
        if device.width > most + 1e-9:
            raise LayoutError(f"{cell.name}: {device.name} is {device.width:g} um wide, over the {most:g} um band it is drawn in as one finger")
        sizes.append(device.width)
    return sizes


def two_fingers(cell, device, most):
    """The finger width of a device drawn as two fingers in a band of the given height."""
    count, finger = fingers(device.width, most)
    if count != 2:
        raise LayoutError(f"{cell.name}: {device.name} needs {count} fingers of {finger:g} um, and the cell is drawn for two")
    if finger < value(f"{device.kind}_width") - 1e-9:
        raise LayoutError(f"{cell.name}: {device.name} would need fingers of {finger:g} um, under the rule table")
    return finger
