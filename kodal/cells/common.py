"""Drawing shared by the cells"""

import math

from .. import template
from ..pcells import LayoutError, cut_row, fet_chain, poly_contact
from ..rules import value
from ..template import GATE_CONTACT_Y, LI1_FLOOR, NDIFF_BOTTOM, TRACKS

# Contacted gate pitch that leaves room for li1 between every pad and contact column
PITCH = 0.69
COLUMN = PITCH / 2

# First contact column of each row, clear of the cell's left side
MARGIN = 0.28

# Latch pads sit above the current source's poly, so the latch diffusion starts higher
LATCH_CONTACT_Y = 1.69
LATCH_BOTTOM = 2.01

PAD_LOW = GATE_CONTACT_Y - 0.165
PAD_HIGH = TRACKS[2] + 0.085
PIN_HIGH = 1.53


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
    canvas.holes.append((row, first - clear, template.PSDM_BOTTOM, last + clear, LATCH_CONTACT_Y + clear))
    return pad_low, pad_high
