"""kodal_dffs_1 placement and wiring"""

import functools
import math

from .. import netlist, template
from ..pcells import cut_row, fet_chain
from ..rules import value
from ..template import GATE_CONTACT_Y, LI1_FLOOR, NDIFF_BOTTOM, PDIFF_BOTTOM
from .common import ACCESS_ROW, PIN_HIGH, reserve_access
from .dff_1 import (COLUMN, HALF_LI1, N_MOST, P_MOST, PAD_LOW, PIN_SHIFT, PITCH, Stage, Tree, column,
                    down_to, draw_flip_flop, gap_pad, gate_poly, separation, up_to)

NAME = "kodal_dffs_1"


def draw(sizes=None):
    """The cell drawn at the netlist's sizes, or at sizes changed from them."""
    cell = netlist.cell(NAME, sizes)
    return draw_flip_flop(cell, draw_set_tree)


def shifted_pins(canvas, row, left_gate, right_gate):
    """D and D_N pins above the top track, where the router finds room for a via, on li1 that reaches left from
    their gates.

    D's via lies two points of the kit's grid left of its gate, on li1 that leaves the pad at the pad's own
    level, and D_N's half a point left of the grid point next to its gate, on a stub above D's pad. That leaves
    room between the vias for the CLKB crossing and keeps D_N's via clear of RB's jumper. The router takes D_N's
    via on a half track.
    """
    pitch, offset = template.PIN_PITCH[0], template.PIN_OFFSET[0]
    grid = offset + math.floor((left_gate - offset) / pitch + 1e-9) * pitch
    via_x = grid - pitch
    canvas.li1(row, via_x - HALF_LI1, PAD_LOW, left_gate + HALF_LI1, PIN_HIGH + HALF_LI1)
    canvas.li1(row, via_x - HALF_LI1, PAD_LOW, via_x + HALF_LI1, ACCESS_ROW + HALF_LI1)
    canvas.pin("D", row, via_x, ACCESS_ROW)
    reserve_access(canvas, row, via_x, ACCESS_ROW)

    grid = offset + math.floor((right_gate - offset) / pitch + 1e-9) * pitch
    via_x = grid - pitch / 2
    canvas.li1(row, right_gate - HALF_LI1, PAD_LOW, right_gate + HALF_LI1, ACCESS_ROW + HALF_LI1)
    canvas.li1(row, via_x - HALF_LI1, ACCESS_ROW - HALF_LI1, right_gate + HALF_LI1, ACCESS_ROW + HALF_LI1)
    canvas.pin("D_N", row, grid, ACCESS_ROW)
    reserve_access(canvas, row, via_x, ACCESS_ROW)


def rail_jumper(canvas, row, x, track):
    """Contact column up to track 0, then met2 to the rail's track."""
    canvas.strip(row, x, 0.28, up_to(0))
    canvas.mcon(row, x, 0)
    canvas.jumper(row, x, 0, track)


def chain(canvas, stage, origin, names):
    row = stage.row
    sizes = stage.single(names, N_MOST)
    drawn = fet_chain(origin, [stage.cell.device(name).length for name in names], sizes, NDIFF_BOTTOM, PITCH, LI1_FLOOR)
    stage.on_pitch(drawn, origin, len(names), "set tree")
    canvas.add(row, drawn.shapes)
    for centre, length in drawn.gates:
        gate_poly(canvas, row, centre, length, drawn.top, PAD_LOW + 0.05)
    return drawn


def draw_set_tree(canvas, cell, least):
    """Stage 1 tree of kodal_dffs_1 in row 0, left to right.

    RA MD NS MDN RB, then RB MSETD RS, MS with its gate along x, RS MSET RA, and the SET inverter.
    """
    row = 0
    stage = Stage(cell, row)

    # Data devices, first gate pad so that both pins land on the kit's grid
    pitch, offset = template.PIN_PITCH[0], template.PIN_OFFSET[0]
    grid = offset + math.ceil((least + COLUMN - PIN_SHIFT - offset) / pitch - 1e-9) * pitch
    x = functools.partial(column, grid + PIN_SHIFT - COLUMN)
    chain(canvas, stage, x(0), ["MD", "MDN"])
    for index in (1, 3):
        gap_pad(canvas, row, x(index))
    shifted_pins(canvas, row, x(1), x(3))
    rail_jumper(canvas, row, x(0), 2)
    rail_jumper(canvas, row, x(4), 4)
    canvas.strip(row, x(2), 0.28, up_to(1))
    canvas.mcon(row, x(2), 1)

    # RB MSETD RS, its gate tied down to VGND
    left = x(4) + separation()
    chain(canvas, stage, left, ["MSETD"])
    gap_pad(canvas, row, left + COLUMN, down=0.0)
    rail_jumper(canvas, row, left, 4)
    first_rs = left + PITCH

    # MS between the two RS contacts, NS on its upper contact row and SET_B on its pad
    device = cell.device("MS")
    size = value("licon_size")
    ms_left = first_rs + size / 2 + value("licon_diff_enclosure_end") + value("diff_space")
    ms_right = ms_left + device.width
    lower_y = 0.34
    gate_bottom = lower_y + size / 2 + value("licon_gate_space")
    gate_top = gate_bottom + device.length
    upper_y = gate_top + value("licon_gate_space") + size / 2
    shapes = canvas.rows[row]
    shapes.box("diff", ms_left, lower_y - size / 2 - value("licon_diff_enclosure"), ms_right,
               upper_y + size / 2 + value("licon_diff_enclosure"))
    reach = value("li_licon_enclosure")
    rows = {}
    for y in (lower_y, upper_y):
        places = cut_row(shapes, "licon", y, ms_left, ms_right, size, value("licon_space"), value("licon_diff_enclosure_end"), vertical=False)
        rows[y] = places
        shapes.box("li1", places[0] - size / 2 - reach, y - size / 2, places[-1] + size / 2 + reach, y + size / 2)
    ns_tab = rows[upper_y][0]
    canvas.strip(row, ns_tab, upper_y, up_to(1))
    canvas.mcon(row, ns_tab, 1)
    canvas.track(row, 1, x(2), ns_tab)

    # MS gate runs right past its diffusion and up to a pad in the gap, clear of MS's upper li1
    ms_pad = rows[upper_y][-1] + size / 2 + reach + value("li_space") + HALF_LI1
    half = value("poly_width") / 2
    canvas.poly(row, ms_left - value("poly_endcap"), gate_bottom, ms_pad + half, gate_top)
    canvas.poly(row, ms_pad - half, gate_bottom, ms_pad + half, GATE_CONTACT_Y)
    gap_pad(canvas, row, ms_pad, down=down_to(1))
    canvas.mcon(row, ms_pad, 1)

    # RS MSET RA, RS joined under MS and carried to the foot
    second_rs = ms_pad + HALF_LI1 + value("li_space") + HALF_LI1
    chain(canvas, stage, second_rs, ["MSET"])
    shapes.box("li1", first_rs - HALF_LI1, lower_y - size / 2, second_rs + HALF_LI1, lower_y + size / 2)
    canvas.strip(row, second_rs, 0.28, up_to(0))
    set_pad = second_rs + COLUMN
    gap_pad(canvas, row, set_pad)
    rail_jumper(canvas, row, second_rs + PITCH, 2)

    # SET inverter: SET NSET VGND under SET PSET VPWR, SET_B pad down to track 1
    start = second_rs + PITCH + separation()
    y = functools.partial(column, start)
    n_chain = fet_chain(y(0), [cell.device("NSET").length], stage.single(["NSET"], N_MOST), NDIFF_BOTTOM, PITCH, LI1_FLOOR)
    p_chain = fet_chain(y(0), [cell.device("PSET").length], stage.single(["PSET"], P_MOST), PDIFF_BOTTOM, PITCH)
    stage.on_pitch(n_chain, y(0), 1, "SET inverter")
    stage.on_pitch(p_chain, y(0), 1, "SET inverter")
    canvas.add(row, n_chain.shapes)
    canvas.add(row, p_chain.shapes)
    gate_poly(canvas, row, y(1), n_chain.gates[0][1], NDIFF_BOTTOM, PDIFF_BOTTOM)
    gap_pad(canvas, row, y(1), down=down_to(1))
    canvas.mcon(row, y(1), 1)
    canvas.track(row, 1, ms_pad, y(1))
    canvas.strip(row, y(0), 0.28, 1.6)
    canvas.strip(row, y(2), 0.0, 0.5)
    canvas.strip(row, y(2), 1.5, template.ROW)

    # SET along the pad level to MSET's pad
    canvas.li1(row, set_pad, GATE_CONTACT_Y - size / 2, y(0), GATE_CONTACT_Y + size / 2)

    # SET_B pin on the kit's grid right of its pad
    pin_x = offset + math.ceil((y(1) - offset) / pitch - 1e-9) * pitch
    canvas.li1(row, y(1) - HALF_LI1, 1.19 - HALF_LI1, pin_x + HALF_LI1, 1.19 + HALF_LI1)
    canvas.pin("SET_B", row, pin_x, 1.19)
    return Tree(x(0), x(4), second_rs, None, None, y(2))
