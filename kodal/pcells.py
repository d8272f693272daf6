"""Parameterised shapes"""

import dataclasses
import math

import klayout.db as db

from .rules import value

# GDS layer and datatype of every drawn layer
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li1": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "hvtp": (78, 44),
    "areaid": (81, 4),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
    "boundary": (236, 0),
}

GRID = 0.005


class LayoutError(Exception):
    """A cell that cannot be drawn as asked."""


def units(length):
    """Database units (1 nm) of a length in um, on the 5 nm manufacturing grid."""
    return int(round(length / GRID)) * 5


class Shapes:
    """Drawn regions by layer name, in um at the call sites and nm inside."""

    def __init__(self):
        self.regions = {}

    def region(self, layer):
        return self.regions.setdefault(layer, db.Region())

    def box(self, layer, left, bottom, right, top):
        if right - left <= 0 or top - bottom <= 0:
            raise ValueError(f"empty {layer} box {left:g} {bottom:g} {right:g} {top:g}")
        self.region(layer).insert(db.Box(units(left), units(bottom), units(right), units(top)))
        return self

    def square(self, layer, x, y, size):
        return self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def add(self, other):
        for layer, region in other.regions.items():
            self.region(layer).insert(region)
        return self

    def transformed(self, transform):
        result = Shapes()
        for layer, region in self.regions.items():
            result.regions[layer] = region.transformed(transform)
        return result

    def merged(self):
        for region in self.regions.values():
            region.merge()
        return self


def cut_count(length, size, space, enclosure):
    """How many cuts of one size fit in a row of the given length."""
    room = length - 2 * enclosure + space
    return max(0, math.floor(room / (size + space) + 1e-9))


def cut_row(shapes, layer, centre, start, stop, size, space, enclosure, vertical=True):
    """Cuts spread evenly along one axis between start and stop, centred on the other axis."""
    count = cut_count(stop - start, size, space, enclosure)
    if count == 0:
        raise ValueError(f"no {layer} fits between {start:g} and {stop:g}")
    span = count * size + (count - 1) * space
    first = (start + stop - span) / 2
    places = []
    for index in range(count):
        low = first + index * (size + space)
        low = units(low) / 1000
        places.append(low + size / 2)
        if vertical:
            shapes.box(layer, centre - size / 2, low, centre + size / 2, low + size)
        else:
            shapes.box(layer, low, centre - size / 2, low + size, centre + size / 2)
    return places


def diffusion_contacts(x, bottom, top, li1_floor=None):
    """A column of licons over diffusion from bottom to top, with li1 over them.

    li1_floor is the lowest y that the li1 may reach, for a column next to a rail.
    """
    shapes = Shapes()
    size = value("licon_size")
    reach = value("li_licon_enclosure")
    enclosure = value("licon_diff_enclosure")
    if li1_floor is not None:
        bottom = max(bottom, li1_floor + reach - enclosure)
    places = cut_row(shapes, "licon", x, bottom, top, size, value("licon_space"), enclosure)
    half = value("li_width") / 2
    shapes.box("li1", x - half, places[0] - size / 2 - reach, x + half, places[-1] + size / 2 + reach)
    return shapes, len(places)


@dataclasses.dataclass
class Chain:
    """Gates in a row on one strip of diffusion, with a contact column on every source and drain."""
    shapes: Shapes
    contacts: list
    gates: list
    bottom: float
    top: float


def fet_chain(first_contact, lengths, widths, bottom, pitch=0.0, li1_floor=None):
    """Gates of the given lengths on one strip of diffusion, bottom edge at bottom.

    widths is one width for every gate or a list with one per gate. Contacts sit at
    first_contact and then pitch apart, or further where a gate is too long for the pitch.
    Poly ends poly_endcap past both diffusion edges; the cell extends it to its poly contact.
    """
    if not isinstance(widths, (list, tuple)):
        widths = [widths] * len(lengths)
    shapes = Shapes()
    contact_gate = value("licon_gate_space") + value("licon_size") / 2
    end = value("licon_size") / 2 + value("licon_diff_enclosure_end")
    contacts = [first_contact]
    gates = []
    for length in lengths:
        step = max(pitch, length + 2 * contact_gate)
        gates.append((contacts[-1] + step / 2, length))
        contacts.append(contacts[-1] + step)
    # Each gate keeps diff_past_poly of its own width on both sides, also where a wider gate meets a narrower one
    past = value("diff_past_poly")
    for index, ((centre, length), width) in enumerate(zip(gates, widths)):
        left = min(contacts[index] - (end if index == 0 else 0), centre - length / 2 - past)
        right = max(contacts[index + 1] + (end if index == len(widths) - 1 else 0), centre + length / 2 + past)
        shapes.box("diff", left, bottom, right, bottom + width)
    for (centre, length), width in zip(gates, widths):
        shapes.box("poly", centre - length / 2, bottom - value("poly_endcap"), centre + length / 2, bottom + width + value("poly_endcap"))
    for index, x in enumerate(contacts):
        near = [widths[i] for i in (index - 1, index) if 0 <= i < len(widths)]
        column, _ = diffusion_contacts(x, bottom, bottom + min(near), li1_floor)
        shapes.add(column)
    return Chain(shapes, contacts, gates, bottom, bottom + max(widths))


def series_chain(first_contact, lengths, width, bottom, li1_floor=None):
    """Gates in series on one strip of diffusion of one width, with contacts at its two ends only.

    The gates stand a poly spacing apart, and each end contact the contact-to-gate space from its gate.
    """
    shapes = Shapes()
    contact_gate = value("licon_gate_space") + value("licon_size") / 2
    end = value("licon_size") / 2 + value("licon_diff_enclosure_end")
    gates, at = [], first_contact + contact_gate
    for index, length in enumerate(lengths):
        at += (value("poly_space") if index else 0.0) + length / 2
        gates.append((at, length))
        at += length / 2
    contacts = [first_contact, at + contact_gate]
    shapes.box("diff", contacts[0] - end, bottom, contacts[1] + end, bottom + width)
    for centre, length in gates:
        shapes.box("poly", centre - length / 2, bottom - value("poly_endcap"), centre + length / 2, bottom + width + value("poly_endcap"))
    for x in contacts:
        column, _ = diffusion_contacts(x, bottom, bottom + width, li1_floor)
        shapes.add(column)
    return Chain(shapes, contacts, gates, bottom, bottom + width)


def fingers(width, most):
    """Fewest equal fingers of at most the given width, as (count, finger width)."""
    count = max(1, math.ceil(width / most - 1e-9))
    return count, width / count


def poly_contact(x, y, across=None, along_x=True, sideways=False):
    """Poly pad with one or two licons centred at (x, y), npc around them and li1 over them.

    across is the pad length along x when more than one licon is wanted; the pad then holds
    as many licons as fit. The li1 extends li_licon_enclosure above and below the licons, or left
    and right of them where sideways is set.
    """
    shapes = Shapes()
    size = value("licon_size")
    side = value("licon_poly_enclosure_side")
    end = value("licon_poly_enclosure")
    length = across if across else size + 2 * side
    places = cut_row(shapes, "licon", y, x - length / 2, x + length / 2, size, value("licon_space"), side, vertical=False)
    left, right = places[0] - size / 2, places[-1] + size / 2
    shapes.box("poly", left - side, y - size / 2 - end, right + side, y + size / 2 + end)
    npc = value("npc_enclosure")
    shapes.box("npc", left - npc, y - size / 2 - npc, right + npc, y + size / 2 + npc)
    reach = value("li_licon_enclosure")
    if sideways:
        shapes.box("li1", left - reach, y - size / 2, right + reach, y + size / 2)
    else:
        shapes.box("li1", left, y - size / 2 - reach, right, y + size / 2 + reach)
    return shapes


def mcon_pad(x, y):
    """mcon at (x, y) with a met1 pad long in x, and li1 under the mcon, which the li1 that it lands on may leave
    short by a few nm where a device beside it moves."""
    shapes = Shapes()
    size = value("mcon_size")
    shapes.square("mcon", x, y, size)
    shapes.square("li1", x, y, size)
    side = value("met1_mcon_enclosure")
    end = value("met1_mcon_enclosure_end")
    shapes.box("met1", x - size / 2 - end, y - size / 2 - side, x + size / 2 + end, y + size / 2 + side)
    return shapes


def via_pad(x, y, vertical=False):
    """via at (x, y) with met1 and met2 pads; the met2 pad is long in y for a vertical met2 wire."""
    shapes = Shapes()
    size = value("via_size")
    shapes.square("via", x, y, size)
    side, end = value("met1_via_enclosure"), value("met1_via_enclosure_end")
    shapes.box("met1", x - size / 2 - end, y - size / 2 - side, x + size / 2 + end, y + size / 2 + side)
    side, end = value("met2_via_enclosure"), value("met2_via_enclosure_end")
    if vertical:
        shapes.box("met2", x - size / 2 - side, y - size / 2 - end, x + size / 2 + side, y + size / 2 + end)
    else:
        shapes.box("met2", x - size / 2 - end, y - size / 2 - side, x + size / 2 + end, y + size / 2 + side)
    return shapes


def via_stack(x, y, vertical=True):
    """li1 to met2 at one point: mcon, met1 pad and via."""
    return mcon_pad(x, y).add(via_pad(x, y, vertical))


def rail(left, right, y, metal_width=0.48, pitch=0.46, offset=0.145):
    """Supply rail centred on y: met1, li1 under it and mcons on the kit's 0.46 pitch."""
    shapes = Shapes()
    shapes.box("met1", left, y - metal_width / 2, right, y + metal_width / 2)
    half = value("li_width") / 2
    shapes.box("li1", left, y - half, right, y + half)
    size = value("mcon_size")
    x = left + offset
    while x + size <= right - offset + 1e-9:
        shapes.box("mcon", x, y - size / 2, x + size, y + size / 2)
        x += pitch
    return shapes


def well_tie(x, bottom, top, implant):
    """Tap column from bottom to top with licons, li1 over them and its implant ("nsdm" or "psdm")."""
    shapes = Shapes()
    half = value("licon_size") / 2 + value("licon_diff_enclosure")
    shapes.box("tap", x - half, bottom, x + half, top)
    column, _ = diffusion_contacts(x, bottom + value("tap_licon_enclosure") - value("licon_diff_enclosure"),
                                   top - value("tap_licon_enclosure") + value("licon_diff_enclosure"))
    shapes.add(column)
    grow = value("implant_diff_enclosure")
    shapes.box(implant, x - half - grow, bottom - grow, x + half + grow, top + grow)
    return shapes
