"""kodal_nand2_1 placement and wiring"""

import functools

from .. import netlist, template
from ..canvas import Canvas
from ..pcells import LayoutError
from ..pcells import Shapes, cut_row, fet_chain, fingers, poly_contact, via_pad, via_stack
from ..rules import value
from ..template import GATE_CONTACT_Y, LI1_FLOOR, NDIFF_BOTTOM, NDIFF_TOP, PDIFF_BOTTOM, PDIFF_TOP, TRACKS
from .common import (COLUMN, LATCH_BOTTOM, LATCH_CONTACT_Y, MARGIN, PAD_LOW, PIN_HIGH, PITCH, Foot, column, gap_pad,
                     gate_poly, separation, track_clearance)

NAME = "kodal_nand2_1"


def widths(cell, names):
    return [cell.device(name).width for name in names]


def single_band(cell, names, most):
    """Device widths that must each fit the band as one finger."""
    sizes = widths(cell, names)
    for name, size in zip(names, sizes):
        if size > most + 1e-9:
            raise LayoutError(f"{NAME}: {name} is {size:g} um wide, over the {most:g} um band it is drawn in as one finger")
    return sizes


def two_fingers(cell, name, most):
    count, finger = fingers(cell.device(name).width, most)
    if count != 2:
        raise LayoutError(f"{NAME}: {name} needs {count} fingers of {finger:g} um, and the cell is drawn for two")
    if finger < value(f"{cell.device(name).kind}_width") - 1e-9:
        raise LayoutError(f"{NAME}: {name} would need fingers of {finger:g} um, under the rule table")
    return finger


def draw(sizes=None):
    """The cell drawn at the netlist's sizes, or at sizes changed from them."""
    cell = netlist.cell(NAME, sizes)
    canvas = Canvas(NAME)
    n_most = NDIFF_TOP - NDIFF_BOTTOM
    p_most = PDIFF_TOP - PDIFF_BOTTOM

    # Row 0: decision tree, then the output inverters
    tree = draw_tree(canvas, cell, n_most)
    outputs = draw_outputs(canvas, cell, tree(18) + COLUMN, n_most, p_most)
    route_tree(canvas, tree, outputs)

    # Row 1: clock buffer, current source and foot, with the latch above the source
    clock = draw_clock(canvas, cell, n_most, p_most)
    source = draw_source(canvas, cell, clock(4) + separation(), n_most)
    latch = draw_latch(canvas, cell, source.contacts[1])
    tie_source(canvas, source, latch)
    foot = draw_foot(canvas, cell, source.contacts[-1])
    canvas.track(1, 3, clock(0), foot.pad)

    draw_crossings(canvas, tree, clock, latch, outputs, foot)
    canvas.fit()
    canvas.supply("VGND", 0.23, 0.0)
    canvas.supply("VGND", 0.23, template.HEIGHT)
    canvas.supply("VPWR", 0.23, template.ROW)
    return canvas


def draw_tree(canvas, cell, most):
    """Decision tree in row 0: chains TB A TM B TS VGND TD A TA and TM A_N TA B_N TS VGND TB A_N TD."""
    row = 0
    left = ["MA", "MB", "MDB", "MDA"]
    right = ["MAN", "MBN", "MDBN", "MDAN"]
    x = functools.partial(column, MARGIN)
    for start, names in ((0, left), (10, right)):
        sizes = single_band(cell, names, most)
        chain = fet_chain(x(start), [cell.device(name).length for name in names], sizes, NDIFF_BOTTOM, PITCH, LI1_FLOOR)
        if abs(chain.contacts[-1] - x(start + 8)) > 1e-6:
            raise LayoutError(f"{NAME}: the tree is drawn for gates on the contacted pitch, and a tree device is longer")
        canvas.add(row, chain.shapes)
        for centre, length in chain.gates:
            gate_poly(canvas, row, centre, length, chain.top, PAD_LOW + 0.05)

    # Gate pads: inputs on track 2, dummies tied down to VGND
    for index in (1, 3, 7, 11, 13, 17):
        gap_pad(canvas, row, x(index))
    for index in (5, 15):
        gap_pad(canvas, row, x(index), down=0.0)
    canvas.track(row, 2, x(1), x(7))
    canvas.track(row, 2, x(11), x(17))
    for index in (1, 7, 11, 17):
        canvas.mcon(row, x(index), 2)

    # Input pins, A and B stubs mirrored by A_N and B_N
    half = value("li_width") / 2
    reach = 0.25
    for index, text, toward in ((1, "A", 1), (11, "A_N", -1), (3, "B", -1), (13, "B_N", 1)):
        centre = x(index)
        low, high = (centre - half, centre + reach) if toward > 0 else (centre - reach, centre + half)
        canvas.li1(row, low, PAD_LOW, high, PIN_HIGH + half)
        canvas.li1(row, centre - half, PAD_LOW, centre + half, PIN_HIGH + half)
        pin_x, pin_y = template.on_pin_grid(centre + toward * 0.1, PIN_HIGH)
        canvas.pin(text, row, pin_x, pin_y)

    # Diffusion nets up to their tracks: TM 0, TB 1, TD 3, TA 4
    for index, track in ((0, 1), (2, 0), (6, 3), (8, 4), (10, 0), (12, 4), (16, 1), (18, 3)):
        canvas.strip(row, x(index), 0.28, TRACKS[track] + 0.085)
        canvas.mcon(row, x(index), track)

    # TS leaves on met2 from both chains
    canvas.strip(row, x(4), 0.28, TRACKS[3] + 0.085)
    canvas.mcon(row, x(4), 3)
    canvas.via(row, x(4), 3)
    canvas.mcon(row, x(14), 0)
    canvas.via(row, x(14), 0)
    canvas.met2(row, x(4), 0.03, TRACKS[3])
    canvas.met2(row, x(14), 0.03, TRACKS[0])
    return x


def route_tree(canvas, tree, outputs):
    """Tree nets along row 0: TM on track 0, TB on 1 and TD on 3 within the tree, TA on 4 to its output pad."""
    row = 0
    canvas.track(row, 0, tree(2), tree(10))
    canvas.track(row, 1, tree(0), outputs.tb)
    canvas.track(row, 3, tree(6), tree(18))
    canvas.track(row, 4, tree(8), outputs.ta)


class Outputs:
    def __init__(self, ta, tb):
        self.ta = ta
        self.tb = tb


def draw_outputs(canvas, cell, origin, n_most, p_most):
    """Output inverters in row 0: NYN under PYN on the left, NY under PY on the right, each p two fingers."""
    row = 0
    finger = two_fingers(cell, "PYN", p_most)
    if abs(two_fingers(cell, "PY", p_most) - finger) > 1e-9:
        raise LayoutError(f"{NAME}: PY and PYN differ in size, and the cell draws them alike")
    sizes = single_band(cell, ["NYN", "NY"], n_most)
    lengths = [cell.device("NYN").length, cell.device("NY").length]

    # PY's drain sits over NY's drain and PYN's over NYN's, as far apart as the longer gate needs
    pyn = fet_chain(origin, [cell.device("PYN").length] * 2, finger, PDIFF_BOTTOM, PITCH)
    gap = value("licon_size") + 2 * value("licon_diff_enclosure_end") + value("diff_space")
    contact_gate = value("licon_gate_space") + value("licon_size") / 2
    shift = max(pyn.contacts[-1] - origin + gap, 2 * (max(lengths) + 2 * contact_gate), PITCH * 2)
    py = fet_chain(origin + shift, [cell.device("PY").length] * 2, finger, PDIFF_BOTTOM, PITCH)
    nfets = fet_chain(pyn.contacts[1], lengths, sizes, NDIFF_BOTTOM, shift / 2, LI1_FLOOR)
    if abs(nfets.contacts[2] - py.contacts[1]) > 1e-6:
        raise LayoutError(f"{NAME}: NY's drain at {nfets.contacts[2]:g} misses PY's at {py.contacts[1]:g}")
    pfets = (pyn, py)
    canvas.add(row, nfets.shapes)
    for chain in pfets:
        canvas.add(row, chain.shapes)

    # Shared gate poly and pads, TB on the left and TA on the right
    pad_bottom = GATE_CONTACT_Y - 0.165
    pad_top = GATE_CONTACT_Y + 0.165
    pads = []
    for (centre, length), chain, pad in zip(nfets.gates, pfets, (1, 0)):
        gate_poly(canvas, row, centre, length, nfets.top, pad_top)
        for finger_x, finger_length in chain.gates:
            gate_poly(canvas, row, finger_x, finger_length, pad_bottom, PDIFF_BOTTOM)
        left = min(centre - length / 2, chain.gates[0][0] - chain.gates[0][1] / 2)
        right = max(centre + length / 2, chain.gates[1][0] + chain.gates[1][1] / 2)
        canvas.poly(row, left, pad_bottom, right, pad_top)
        pad_x = chain.gates[pad][0]
        gap_pad(canvas, row, pad_x)
        canvas.mcon(row, pad_x, 2)
        pads.append(pad_x)

    # TB and TA reach their tracks
    tb_x, ta_x = pads
    canvas.bridge(row, tb_x, 1, 2)
    canvas.jumper(row, ta_x, 2, 4)

    # Outputs join n and p drains; supplies go to the rails
    yn_x, vgnd_x, y_x = nfets.contacts
    for x in (yn_x, y_x):
        canvas.strip(row, x, 0.28, py.top - 0.05)
    canvas.strip(row, vgnd_x, 0.0, 0.5)
    for chain in pfets:
        for x in (chain.contacts[0], chain.contacts[2]):
            canvas.strip(row, x, 1.5, template.ROW)

    # Output pins on the nearest point of the kit grid
    half = value("li_width") / 2
    for x, text in ((yn_x, "Y_N"), (y_x, "Y")):
        pin_x, pin_y = template.on_pin_grid(x, 0.51)
        canvas.li1(row, min(x, pin_x) - half, pin_y - half, max(x, pin_x) + half, pin_y + half)
        canvas.pin(text, row, pin_x, pin_y)
    return Outputs(ta_x, tb_x)


def draw_clock(canvas, cell, n_most, p_most):
    """Clock buffer in row 1: CLKD NCD VGND NCB CLKB, with PCD and PCB on the same poly."""
    row = 1
    x = functools.partial(column, MARGIN)
    n_names, p_names = ["NCD", "NCB"], ["PCD", "PCB"]
    n_chain = fet_chain(x(0), [cell.device(name).length for name in n_names],
                        single_band(cell, n_names, n_most), NDIFF_BOTTOM, PITCH, LI1_FLOOR)
    p_chain = fet_chain(x(0), [cell.device(name).length for name in p_names],
                        single_band(cell, p_names, p_most), PDIFF_BOTTOM, PITCH)
    if abs(n_chain.contacts[-1] - x(4)) > 1e-6 or abs(p_chain.contacts[-1] - x(4)) > 1e-6:
        raise LayoutError(f"{NAME}: the clock buffer is drawn for gates on the contacted pitch, and a clock device is longer")
    canvas.add(row, n_chain.shapes)
    canvas.add(row, p_chain.shapes)
    for centre, length in n_chain.gates:
        gate_poly(canvas, row, centre, length, NDIFF_BOTTOM, PDIFF_BOTTOM)

    # Gate pads: CLKB 1, CLK 3
    gap_pad(canvas, row, x(1))
    gap_pad(canvas, row, x(3))

    # Drains: CLKD 0 and CLKB 4 join n to p; sources to the rails
    for index in (0, 4):
        canvas.strip(row, x(index), 0.28, 1.6)
    canvas.strip(row, x(2), 0.0, 0.5)
    canvas.strip(row, x(2), 1.5, template.ROW)

    # CLKB on tracks 2 and 0, CLKD on track 3
    canvas.track(row, 2, x(1), x(4))
    canvas.mcon(row, x(1), 2)
    canvas.mcon(row, x(4), 2)
    canvas.mcon(row, x(4), 0)
    canvas.mcon(row, x(0), 3)

    # Clock pin
    half = value("li_width") / 2
    canvas.li1(row, x(3) - 0.25, GATE_CONTACT_Y - 0.085, x(3) + half, GATE_CONTACT_Y + 0.115)
    pin_x, pin_y = template.on_pin_grid(x(3) - 0.1, template.local_y(1, 1.19))
    canvas.pin("CLK", row, pin_x, template.local_y(1, pin_y))
    return x


class Source:
    def __init__(self, contacts, left, right, bottom):
        self.contacts = contacts
        self.left = left
        self.right = right
        self.bottom = bottom


def draw_source(canvas, cell, start, most):
    """N2 and the two fingers of C1 in row 1: VGND N2 TX C1 TX C1 TX."""
    row = 1
    finger = two_fingers(cell, "C1", most)
    n2 = cell.device("N2")
    source = cell.device("C1")
    chain = fet_chain(start, [n2.length, source.length, source.length],
                      [n2.width, finger, finger], NDIFF_BOTTOM, PITCH, LI1_FLOOR)
    canvas.add(row, chain.shapes)
    vgnd_x, *tx = chain.contacts
    (n2_x, n2_length), *fingers_at = chain.gates

    # N2 gate on CLKB, track 0
    gate_poly(canvas, row, n2_x, n2_length, NDIFF_BOTTOM, PAD_LOW + 0.05)
    gap_pad(canvas, row, n2_x, down=TRACKS[0] - 0.085)
    canvas.mcon(row, n2_x, 0)
    canvas.track(row, 0, start - separation(), n2_x)
    canvas.strip(row, vgnd_x, 0.0, 0.5)

    # TX on track 1
    for x in tx:
        canvas.strip(row, x, 0.28, TRACKS[1] + 0.085)
        canvas.mcon(row, x, 1)
    canvas.track(row, 1, tx[0], tx[-1])

    # Gate bar over the middle contact
    top = chain.bottom + finger + value("poly_endcap")
    bottom = chain.bottom + finger + value("poly_diff_space")
    left = fingers_at[0][0] - source.length / 2
    right = fingers_at[1][0] + source.length / 2
    canvas.poly(row, left, bottom, right, max(top, bottom + value("poly_width")))
    return Source(chain.contacts, left, right, bottom)


def tie_source(canvas, source, latch):
    """Tie C1's gate bar up to VPWR through every latch VPWR column that lands on the bar clear of TX."""
    row = 1
    half_pad = value("licon_size") / 2 + value("licon_poly_enclosure_side")
    clearance = value("li_width") + value("li_space")
    ties = [latch(index) for index in (2, 6, 10)
            if source.left + half_pad <= latch(index) <= source.right - half_pad
            and all(abs(latch(index) - x) >= clearance - 1e-9 for x in source.contacts[1:])]
    if not ties:
        raise LayoutError(f"{NAME}: no VPWR column of the latch lands on C1's gate between {source.left:g} and {source.right:g}")
    for x in ties:
        canvas.add(row, poly_contact(x, GATE_CONTACT_Y))
        canvas.poly(row, x - half_pad, source.bottom, x + half_pad, GATE_CONTACT_Y)
        canvas.strip(row, x, PAD_LOW, template.ROW)


def draw_latch(canvas, cell, origin):
    """Precharge and latch pfets in row 1 above C1: TM PM VPWR P1 TA P3 VPWR P4 TB P2 VPWR PD TD.

    TA takes track 2 and TB track 4, so that TB's crossing from row 0 is no longer than TA's.
    """
    row = 1
    names = ["PM", "P1", "P3", "P4", "P2", "PD"]
    sizes = single_band(cell, names, PDIFF_TOP - LATCH_BOTTOM)
    chain = fet_chain(origin, [cell.device(name).length for name in names], sizes, LATCH_BOTTOM, PITCH)

    # Number contacts and gates in turn, so that a longer precharge pfet moves the columns after it
    places = [chain.contacts[0]]
    for (centre, _), contact in zip(chain.gates, chain.contacts[1:]):
        places += [centre, contact]
    x = places.__getitem__
    canvas.add(row, chain.shapes)

    # Raised gate pads; psdm and npc reshaped around them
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

    # CLKD gates on track 3
    for index in (1, 3, 9, 11):
        canvas.mcon(row, x(index), 3)

    # TA: contact 4 and P4 gate 7 on track 2
    canvas.strip(row, x(4), TRACKS[2] - 0.085, LATCH_BOTTOM + 0.1)
    canvas.strip(row, x(7), TRACKS[2] - 0.085, pad_high)
    canvas.mcon(row, x(4), 2)
    canvas.mcon(row, x(7), 2)
    canvas.track(row, 2, x(4), x(7))

    # TB: P3 gate 5 and contact 8 on track 4
    canvas.strip(row, x(5), pad_low, TRACKS[4] + 0.085)
    canvas.strip(row, x(8), TRACKS[4] - 0.085, LATCH_BOTTOM + 0.1)
    canvas.mcon(row, x(5), 4)
    canvas.mcon(row, x(8), 4)
    canvas.track(row, 4, x(5), x(8))

    # TM on track 2 and TD on track 4, joined at their crossings
    canvas.strip(row, x(0), TRACKS[2] - 0.085, LATCH_BOTTOM + 0.1)
    canvas.mcon(row, x(0), 2)
    canvas.strip(row, x(12), TRACKS[4] - 0.085, LATCH_BOTTOM + 0.1)
    canvas.mcon(row, x(12), 4)

    # VPWR columns to the rail
    for index in (2, 6, 10):
        canvas.strip(row, x(index), LATCH_BOTTOM + 0.04, template.ROW)
    return x


def draw_foot(canvas, cell, source_end):
    """N1 in row 1, drawn with its gate along x so that its full width fits the band."""
    row = 1
    device = cell.device("N1")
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

    # Contact rows: TX below the gate joins C1's last contact, TS above carries its via
    reach = value("li_licon_enclosure")
    for y in (source_y, drain_y):
        places = cut_row(shapes, "licon", y, left, right, size, value("licon_space"), value("licon_diff_enclosure_end"), vertical=False)
        low = source_end - value("li_width") / 2 if y == source_y else places[0] - size / 2 - reach
        high = places[-1] + size / 2 + reach
        shapes.box("li1", low, y - size / 2, high, y + size / 2)

    # Gate along x to a pad on the right, then CLKD through met2
    pad_x = right + value("poly_licon_diff_space") + size / 2
    canvas.poly(row, left - value("poly_endcap"), gate_bottom, pad_x, gate_top)
    gate_y = (gate_bottom + gate_top) / 2
    canvas.add(row, poly_contact(pad_x, gate_y))
    npc_left = pad_x - size / 2 - value("npc_enclosure")
    shapes.box("npc", npc_left, gate_y, pad_x + size / 2 + value("npc_enclosure"), template.NPC_BAND[0])
    canvas.strip(row, pad_x, TRACKS[0] - 0.085, gate_y + size / 2 + reach)
    canvas.mcon(row, pad_x, 0)
    canvas.jumper(row, pad_x, 0, 3)
    return Foot(pad_x, left, right, drain_y)


def draw_crossings(canvas, tree, clock, latch, outputs, foot):
    """met2 between the rows for TS, TA, TB, TD and TM, each at the free x nearest its devices."""
    half = value("met2_width") / 2
    clearance = track_clearance()

    # TS from both tree chains along the bottom to N1's drain
    def ts_shapes(x):
        shapes = Shapes().box("met2", x - half, 0.03, x + half, template.local_y(1, foot.drain_y))
        return shapes.add(via_pad(x, foot.drain_y, vertical=True).transformed(template.mirror(1)))
    reach = value("mcon_size") / 2
    ts_x = canvas.free_place("the TS crossing", ts_shapes, foot.left + reach, foot.right - reach, (foot.left + foot.right) / 2)
    canvas.cell.add(ts_shapes(ts_x))
    canvas.met2_cell(tree(4) - half, 0.03, ts_x + half, 0.17)
    canvas.add(1, via_stack(ts_x, foot.drain_y))

    # TA and TB within the latch's cross-coupling tracks
    canvas.free_crossing("TA", 4, 2, latch(4), latch(7), (latch(4) + latch(7)) / 2)
    canvas.free_crossing("TB", 1, 4, latch(5), latch(8), (latch(5) + latch(8)) / 2)

    # TD right of the TB track; TM as far left as CLKB allows, which gives it the met1 that TD has on its longer tree track
    td_x = canvas.free_crossing("TD", 3, 4, latch(8) + clearance, latch(12), tree(18))
    canvas.track(1, 4, td_x, latch(12))
    if td_x > tree(18):
        canvas.track(0, 3, tree(18), td_x)
    tm_x = canvas.free_crossing("TM", 0, 2, max(tree(2), clock(4) + clearance), min(tree(10), latch(0)), max(tree(2), clock(4) + clearance))
    canvas.track(1, 2, tm_x, latch(0))
