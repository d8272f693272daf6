"""kodal_nand2_1 placement and wiring"""

from .. import netlist, template
from ..layout import Canvas, LayoutError
from ..pcells import cut_row, fet_chain, fingers, poly_contact, via_stack
from ..rules import value
from ..template import GATE_CONTACT_Y, LI1_FLOOR, NDIFF_BOTTOM, NDIFF_TOP, PDIFF_BOTTOM, PDIFF_TOP, TRACKS

NAME = "kodal_nand2_1"
WIDTH = 24 * template.SITE_WIDTH

# Contacted gate pitch that leaves room for li1 between every pad and contact column
PITCH = 0.69
COLUMN = PITCH / 2

# Column origins
TREE = 0.28
CLOCK = 0.28
LATCH = 3.09

# Latch pads sit above the current source's poly, so the latch diffusion starts higher
LATCH_CONTACT_Y = 1.69
LATCH_BOTTOM = 2.01

# met2 columns between the rows, and N1's gate pad
TM_CROSSING = 2.8
TA_CROSSING = 4.95
TB_CROSSING = 5.55
TD_CROSSING = 6.05
TS_CROSSING = 6.445
FOOT_PAD = 7.43

# TA and TB pads of the output inverters
OUTPUTS_TA = 7.87
OUTPUTS_TB = 9.34

PAD_LOW = GATE_CONTACT_Y - 0.165
PAD_HIGH = TRACKS[2] + 0.085
PIN_HIGH = 1.53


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


def gate_poly(canvas, row, x, length, bottom, top):
    canvas.poly(row, x - length / 2, bottom, x + length / 2, top)


def gap_pad(canvas, row, x, down=None, up=None):
    """Poly contact in the gap between the n and p bands, with li1 reaching down or up to a track."""
    canvas.add(row, poly_contact(x, GATE_CONTACT_Y))
    canvas.strip(row, x, down if down is not None else PAD_LOW, up if up is not None else PAD_HIGH)


def draw():
    cell = netlist.cell(NAME)
    canvas = Canvas(NAME, WIDTH)
    n_most = NDIFF_TOP - NDIFF_BOTTOM
    p_most = PDIFF_TOP - PDIFF_BOTTOM
    draw_tree(canvas, cell, n_most)
    draw_outputs(canvas, cell, n_most, p_most)
    draw_clock(canvas, cell, n_most, p_most)
    source_end = draw_source(canvas, cell, n_most)
    draw_latch(canvas, cell)
    draw_foot(canvas, cell, source_end)
    draw_crossings(canvas)
    canvas.supply("VGND", 0.23, 0.0)
    canvas.supply("VGND", 0.23, template.HEIGHT)
    canvas.supply("VPWR", 0.23, template.ROW)
    return canvas


def column(origin, index):
    return origin + index * COLUMN


def draw_tree(canvas, cell, most):
    """Decision tree in row 0: chains TB A TM B TS VGND TD A TA and TM A_N TA B_N TS VGND TB A_N TD."""
    row = 0
    left = ["MA", "MB", "MDB", "MDA"]
    right = ["MAN", "MBN", "MDBN", "MDAN"]
    x = lambda index: column(TREE, index)
    for start, names in ((0, left), (10, right)):
        sizes = single_band(cell, names, most)
        chain = fet_chain(x(start), [cell.device(name).length for name in names], sizes, NDIFF_BOTTOM, PITCH, LI1_FLOOR)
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

    # Diffusion nets on tracks: TM 0, TB 1, TD 3, TA 4
    for index, track in ((0, 1), (2, 0), (6, 3), (8, 4), (10, 0), (12, 4), (16, 1), (18, 3)):
        canvas.strip(row, x(index), 0.28, TRACKS[track] + 0.085)
        canvas.mcon(row, x(index), track)
    canvas.track(row, 0, x(2), x(10))
    canvas.track(row, 1, x(0), OUTPUTS_TB)
    canvas.track(row, 3, x(6), x(18))
    canvas.track(row, 4, x(8), OUTPUTS_TA)

    # TS leaves on met2 from both chains
    canvas.strip(row, x(4), 0.28, TRACKS[3] + 0.085)
    canvas.mcon(row, x(4), 3)
    canvas.via(row, x(4), 3)
    canvas.mcon(row, x(14), 0)
    canvas.via(row, x(14), 0)
    canvas.met2(row, x(4), 0.03, TRACKS[3])
    canvas.met2(row, x(14), 0.03, TRACKS[0])
    canvas.met2_cell(x(4) - 0.07, 0.03, TS_CROSSING + 0.07, 0.17)


def draw_outputs(canvas, cell, n_most, p_most):
    """Output inverters in row 0: NY and NYN under two-finger PY and PYN."""
    row = 0
    origin = column(TREE, 18) + COLUMN
    finger = two_fingers(cell, "PY", p_most)
    if abs(two_fingers(cell, "PYN", p_most) - finger) > 1e-9:
        raise LayoutError(f"{NAME}: PY and PYN differ in size, and the cell draws them alike")
    sizes = single_band(cell, ["NY", "NYN"], n_most)
    lengths = [cell.device("NY").length, cell.device("NYN").length]
    pfets = [fet_chain(origin + shift, [cell.device(name).length] * 2, finger, PDIFF_BOTTOM, PITCH)
             for shift, name in ((0.0, "PY"), (2.16, "PYN"))]
    nfets = fet_chain(origin + PITCH, lengths, sizes, NDIFF_BOTTOM, PITCH, LI1_FLOOR)
    canvas.add(row, nfets.shapes)
    for chain in pfets:
        canvas.add(row, chain.shapes)

    # Shared gate poly and pads, TA on the left and TB on the right
    pad_bottom = GATE_CONTACT_Y - 0.165
    pad_top = GATE_CONTACT_Y + 0.165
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

    # TA and TB jump to their tracks
    ta_x = pfets[0].gates[1][0]
    tb_x = pfets[1].gates[0][0]
    if abs(ta_x - OUTPUTS_TA) > 1e-6 or abs(tb_x - OUTPUTS_TB) > 1e-6:
        raise LayoutError(f"{NAME}: the output pads moved to {ta_x:g} and {tb_x:g}; the tracks expect {OUTPUTS_TA:g} and {OUTPUTS_TB:g}")
    canvas.jumper(row, ta_x, 2, 4)
    canvas.bridge(row, tb_x, 1, 2)

    # Outputs join n and p drains; supplies go to the rails
    y_x, vgnd_x, yn_x = nfets.contacts
    for x in (y_x, yn_x):
        canvas.strip(row, x, 0.28, pfets[0].top - 0.05)
    canvas.strip(row, vgnd_x, 0.0, 0.5)
    for chain in pfets:
        for x in (chain.contacts[0], chain.contacts[2]):
            canvas.strip(row, x, 1.5, template.ROW)

    # Output pins on the kit grid
    half = value("li_width") / 2
    for x, text, toward in ((y_x, "Y", 1), (yn_x, "Y_N", 1)):
        pin_x, pin_y = template.on_pin_grid(x + toward * 0.15, 0.51)
        canvas.li1(row, x - half, pin_y - half, pin_x + half, pin_y + half)
        canvas.pin(text, row, pin_x, pin_y)


def draw_clock(canvas, cell, n_most, p_most):
    """Clock buffer in row 1: CLKD NCD VGND NCB CLKB, with PCD and PCB on the same poly."""
    row = 1
    x = lambda index: column(CLOCK, index)
    n_names, p_names = ["NCD", "NCB"], ["PCD", "PCB"]
    n_chain = fet_chain(x(0), [cell.device(name).length for name in n_names],
                        single_band(cell, n_names, n_most), NDIFF_BOTTOM, PITCH, LI1_FLOOR)
    p_chain = fet_chain(x(0), [cell.device(name).length for name in p_names],
                        single_band(cell, p_names, p_most), PDIFF_BOTTOM, PITCH)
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
    canvas.track(row, 3, x(0), FOOT_PAD)
    canvas.mcon(row, x(0), 3)

    # Clock pin
    half = value("li_width") / 2
    canvas.li1(row, x(3) - 0.25, GATE_CONTACT_Y - 0.085, x(3) + half, GATE_CONTACT_Y + 0.115)
    pin_x, pin_y = template.on_pin_grid(x(3) - 0.1, template.local_y(1, 1.19))
    canvas.pin("CLK", row, pin_x, template.local_y(1, pin_y))


def draw_source(canvas, cell, most):
    """N2 and the two fingers of C1 in row 1: VGND N2 TX C1 TX C1 TX."""
    row = 1
    start = column(CLOCK, 6)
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
    canvas.track(row, 0, column(CLOCK, 4), n2_x)
    canvas.strip(row, vgnd_x, 0.0, 0.5)

    # TX on track 1
    for x in tx:
        canvas.strip(row, x, 0.28, TRACKS[1] + 0.085)
        canvas.mcon(row, x, 1)
    canvas.track(row, 1, tx[0], tx[-1])

    # Gate bar over the middle contact, tied up to VPWR through the latch's VPWR columns
    top = chain.bottom + finger + value("poly_endcap")
    bar_bottom = chain.bottom + finger + value("poly_diff_space")
    left = fingers_at[0][0] - source.length / 2
    right = fingers_at[1][0] + source.length / 2
    canvas.poly(row, left, bar_bottom, right, max(top, bar_bottom + value("poly_width")))
    for index in (2, 6):
        x = column(LATCH, index)
        canvas.add(row, poly_contact(x, GATE_CONTACT_Y))
        canvas.poly(row, x - 0.135, bar_bottom, x + 0.135, GATE_CONTACT_Y)
        canvas.strip(row, x, PAD_LOW, template.ROW)
    return tx[-1]


def draw_latch(canvas, cell):
    """Precharge and latch pfets in row 1 above C1: TM PM VPWR P1 TA P3 VPWR P4 TB P2 VPWR PD TD."""
    row = 1
    names = ["PM", "P1", "P3", "P4", "P2", "PD"]
    sizes = single_band(cell, names, PDIFF_TOP - LATCH_BOTTOM)
    chain = fet_chain(LATCH, [cell.device(name).length for name in names], sizes, LATCH_BOTTOM, PITCH)
    canvas.add(row, chain.shapes)
    x = lambda index: column(LATCH, index)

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

    # TA: contact 4 and P4 gate 7 on track 4
    canvas.strip(row, x(4), TRACKS[4] - 0.085, LATCH_BOTTOM + 0.1)
    canvas.strip(row, x(7), pad_low, TRACKS[4] + 0.085)
    canvas.mcon(row, x(4), 4)
    canvas.mcon(row, x(7), 4)
    canvas.track(row, 4, x(4), x(7))

    # TB: P3 gate 5 and contact 8 on track 2
    canvas.strip(row, x(5), TRACKS[2] - 0.085, pad_high)
    canvas.strip(row, x(8), TRACKS[2] - 0.085, LATCH_BOTTOM + 0.1)
    canvas.mcon(row, x(5), 2)
    canvas.mcon(row, x(8), 2)
    canvas.track(row, 2, x(5), x(8))

    # TM on track 2 to its crossing, TD on track 4
    canvas.strip(row, x(0), TRACKS[2] - 0.085, LATCH_BOTTOM + 0.1)
    canvas.mcon(row, x(0), 2)
    canvas.track(row, 2, TM_CROSSING, x(0))
    canvas.strip(row, x(12), TRACKS[4] - 0.085, LATCH_BOTTOM + 0.1)
    canvas.mcon(row, x(12), 4)
    canvas.track(row, 4, TD_CROSSING, x(12))

    # VPWR columns to the rail
    for index in (2, 6, 10):
        canvas.strip(row, x(index), LATCH_BOTTOM + 0.04, template.ROW)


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

    # Contact rows: TX below the gate joins C1's last contact, TS above reaches its via
    reach = value("li_licon_enclosure")
    for y in (source_y, drain_y):
        places = cut_row(shapes, "licon", y, left, right, size, value("licon_space"), value("licon_diff_enclosure_end"), vertical=False)
        low = source_end - value("li_width") / 2 if y == source_y else TS_CROSSING - size / 2
        high = places[-1] + size / 2 + reach
        shapes.box("li1", low, y - size / 2, high, y + size / 2)

    # Gate along x to a pad on the right, then CLKD through met2
    pad_x = right + value("poly_licon_diff_space") + size / 2
    if abs(pad_x - FOOT_PAD) > 1e-6:
        raise LayoutError(f"{NAME}: N1's gate pad moved to {pad_x:g}; CLKD's track ends at {FOOT_PAD:g}")
    canvas.poly(row, left - value("poly_endcap"), gate_bottom, pad_x, gate_top)
    gate_y = (gate_bottom + gate_top) / 2
    canvas.add(row, poly_contact(pad_x, gate_y))
    npc_left = pad_x - size / 2 - value("npc_enclosure")
    shapes.box("npc", npc_left, gate_y, pad_x + size / 2 + value("npc_enclosure"), template.NPC_BAND[0])
    canvas.strip(row, pad_x, TRACKS[0] - 0.085, gate_y + size / 2 + reach)
    canvas.mcon(row, pad_x, 0)
    canvas.jumper(row, pad_x, 0, 3)

    # TS rises on met2
    shapes.add(via_stack(TS_CROSSING, drain_y))


def draw_crossings(canvas):
    """met2 between the rows for TM, TA, TB, TD and TS."""
    canvas.cross(TM_CROSSING, 0, 2)
    canvas.cross(TA_CROSSING, 4, 4)
    canvas.cross(TB_CROSSING, 1, 2)
    canvas.cross(TD_CROSSING, 3, 4)
    half = value("met2_width") / 2
    canvas.met2_cell(TS_CROSSING - half, 0.03, TS_CROSSING + half, template.HEIGHT - 0.77)
