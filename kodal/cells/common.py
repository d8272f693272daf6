"""Drawing shared by the cells"""

import math

from ..pcells import poly_contact
from ..rules import value
from ..template import GATE_CONTACT_Y, TRACKS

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
