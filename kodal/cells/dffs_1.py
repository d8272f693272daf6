"""kodal_dffs_1 placement and wiring"""

import dataclasses
import functools
import math

from .. import netlist, template
from ..pcells import fet_chain, poly_contact
from ..rules import value
from ..template import GATE_CONTACT_Y, LI1_FLOOR, NDIFF_BOTTOM, NPC_BAND, PDIFF_BOTTOM, PSDM_BOTTOM
from .common import ACCESS_HALF, ACCESS_ROW, LATCH_BOTTOM, LATCH_CONTACT_Y, MARGIN, reserve_access
from .dff_1 import (HALF_LI1, N_MOST, P_MOST, PITCH, Stage, Tree, column, data_chain, down_to, draw_flip_flop,
                    gap_pad, gate_poly, pin_origin, separation, up_to)

NAME = "kodal_dffs_1"

# Room at the left of both rows for the SET inverter and the gating of D and D_N. A whole number of the pin grid's
# pitch keeps the rest of the cell where kodal_dff_1 draws it, one shift along.
SHIFT = 12 * template.PIN_PITCH[0]

# Raised pfets of the gating, under the latch's pad height
RAISED_MOST = template.PDIFF_TOP - LATCH_BOTTOM

# Reach of a track's met1 past its last mcon
TRACK_REACH = value("mcon_size") / 2 + value("met1_mcon_enclosure_end")


def draw(sizes=None):
    """The cell drawn at the netlist's sizes, or at sizes changed from them."""
    cell = netlist.cell(NAME, sizes)
    return draw_flip_flop(cell, draw_gated_tree, SHIFT)


@dataclasses.dataclass
class Gating:
    """Where DG leaves the gating on track 4 and DNG on track 0."""

    gate_jump: float
    complement: float


def on_grid(x):
    """The first point of the kit's pin grid at or right of x."""
    pitch, offset = template.PIN_PITCH[0], template.PIN_OFFSET[0]
    return offset + math.ceil((x - offset) / pitch - 1e-9) * pitch


def draw_gated_tree(canvas, cell, least):
    """The gating left of the clock buffer, and MD and MDN at kodal_dff_1's place with DG and DNG on their pads.

    DG reaches MD's pad on track 4. DNG reaches MDN's pad on track 1, which holds CLK's pad at the clock buffer, so
    DNG crosses the clock buffer on track 0 and steps up to track 1 past CLK's crossing.
    """
    gating = draw_gating(canvas, cell)
    x = data_chain(canvas, cell, pin_origin(least))

    # DG to MD's pad
    gap_pad(canvas, 0, x(1), up=up_to(4))
    canvas.mcon(0, x(1), 4)
    canvas.track(0, 4, gating.gate_jump, x(1))

    # DNG to MDN's pad, clear of the via of CLK's crossing at its pad
    gap_pad(canvas, 0, x(3), down=down_to(1))
    canvas.mcon(0, x(3), 1)
    clock_pad = column(MARGIN + SHIFT, 3)
    lowest = clock_pad + ACCESS_HALF + value("met1_space") + TRACK_REACH
    jump = round((lowest + x(0)) / 2 / 0.005) * 0.005
    canvas.track(0, 0, gating.complement, jump)
    canvas.bridge(0, jump, 0, 1)
    canvas.track(0, 1, jump, x(3))
    return Tree(x(0), x(4), x(2), x(1), x(3), x(4))


def raised_pad(canvas, row, x, length):
    """Gate pad of a raised pfet below its diffusion, at the latch's pad height, with npc joined to the band below
    and psdm cleared around it."""
    size = value("licon_size")
    canvas.add(row, poly_contact(x, LATCH_CONTACT_Y))
    gate_poly(canvas, row, x, length, LATCH_CONTACT_Y, LATCH_BOTTOM)
    reach = size / 2 + value("npc_enclosure")
    canvas.rows[row].box("npc", x - reach, NPC_BAND[1], x + reach, LATCH_CONTACT_Y + reach)
    clear = size / 2 + value("poly_licon_psdm_space")
    canvas.holes.append((row, x - clear, PSDM_BOTTOM, x + clear, LATCH_CONTACT_Y + clear))


def low_pad(canvas, row, x, length, top):
    """Gate pad of an nfet just above its diffusion, on track 1, so that a raised pfet's pad fits above it."""
    size = value("licon_size")
    y = top + max(value("poly_licon_diff_space"), value("npc_gate_space") + value("npc_enclosure")) + size / 2
    canvas.add(row, poly_contact(x, y))
    gate_poly(canvas, row, x, length, top, y)
    canvas.mcon(row, x, 1)


def draw_gating(canvas, cell):
    """SET inverter, then the transmission gates and holding devices of D and D_N in row 0, left to right.

    Inverter: VGND and VPWR, the SET_B pad, SET. Gating, n band: D NTD DG, VGND NLDN DNG NTDN D_N; raised p band:
    D PTD DG PHD VPWR, DNG PTDN D_N. SET_B runs on track 1 and SET on track 3. DG leaves on track 2 and steps up
    to track 4 right of D_N's pin, DNG leaves on track 0.
    """
    row = 0
    stage = Stage(cell, row)
    inverter = functools.partial(column, MARGIN)

    # SET inverter, its gate pad from track 1 up to the SET_B pin
    for names, bottom, most, floor in ((["NSET"], NDIFF_BOTTOM, N_MOST, LI1_FLOOR), (["PSET"], PDIFF_BOTTOM, P_MOST, None)):
        drawn = fet_chain(inverter(0), [cell.device(names[0]).length], stage.single(names, most), bottom, PITCH, floor)
        stage.on_pitch(drawn, inverter(0), 1, "SET inverter")
        canvas.add(row, drawn.shapes)
    gate_poly(canvas, row, inverter(1), cell.device("NSET").length, NDIFF_BOTTOM, PDIFF_BOTTOM)
    gap_pad(canvas, row, inverter(1), down=down_to(1), up=ACCESS_ROW + HALF_LI1)
    canvas.mcon(row, inverter(1), 1)
    canvas.strip(row, inverter(0), 0.0, 0.5)
    canvas.strip(row, inverter(0), 1.5, template.ROW)
    canvas.strip(row, inverter(2), 0.28, 1.6)
    canvas.mcon(row, inverter(2), 3)
    pin_x = on_grid(inverter(1))
    canvas.li1(row, inverter(1) - HALF_LI1, ACCESS_ROW - HALF_LI1, pin_x + HALF_LI1, ACCESS_ROW + HALF_LI1)
    canvas.pin("SET_B", row, pin_x, ACCESS_ROW)
    reserve_access(canvas, row, pin_x, ACCESS_ROW)

    # Gating chains, D and D_N on the kit's grid
    x = functools.partial(column, on_grid(inverter(2) + separation()))
    chains = [(["NTD"], 0, NDIFF_BOTTOM, N_MOST, LI1_FLOOR), (["NLDN", "NTDN"], 4, NDIFF_BOTTOM, N_MOST, LI1_FLOOR),
              (["PTD", "PHD"], 0, LATCH_BOTTOM, RAISED_MOST, None), (["PTDN"], 6, LATCH_BOTTOM, RAISED_MOST, None)]
    drawn = {}
    for names, start, bottom, most, floor in chains:
        chain = fet_chain(x(start), [cell.device(name).length for name in names], stage.single(names, most), bottom, PITCH, floor)
        stage.on_pitch(chain, x(start), len(names), "gating")
        canvas.add(row, chain.shapes)
        drawn |= {name: (centre, length, chain.top) for name, (centre, length) in zip(names, chain.gates)}

    # SET_B on NTD and NTDN just above the n band, and on PHD in the gap
    for name in ("NTD", "NTDN"):
        centre, length, top = drawn[name]
        low_pad(canvas, row, centre, length, top)
    centre, length, _ = drawn["PHD"]
    gate_poly(canvas, row, centre, length, GATE_CONTACT_Y, LATCH_BOTTOM)
    gap_pad(canvas, row, centre, down=down_to(1))
    canvas.mcon(row, centre, 1)
    canvas.track(row, 1, inverter(1), x(7))

    # SET on PTD and PTDN below the raised band, and on NLDN in the gap
    for name in ("PTD", "PTDN"):
        centre, length, _ = drawn[name]
        raised_pad(canvas, row, centre, length)
        canvas.mcon(row, centre, 3)
    centre, length, top = drawn["NLDN"]
    gate_poly(canvas, row, centre, length, top, GATE_CONTACT_Y)
    gap_pad(canvas, row, centre, up=up_to(3))
    canvas.mcon(row, centre, 3)
    canvas.track(row, 3, inverter(2), x(7))

    # D, DG, DNG and D_N join n to p; the middle column holds VGND below and VPWR above
    for index in (0, 2, 6, 8):
        canvas.strip(row, x(index), 0.28, LATCH_BOTTOM + 0.1)
    canvas.strip(row, x(4), 0.0, 0.5)
    canvas.strip(row, x(4), LATCH_BOTTOM, template.ROW)
    for text, index in (("D", 0), ("D_N", 8)):
        canvas.pin(text, row, x(index), ACCESS_ROW)
        reserve_access(canvas, row, x(index), ACCESS_ROW)

    # DG on track 2, up to track 4 clear of D_N's pin; DNG on track 0
    gate_jump = x(8) + ACCESS_HALF + value("met1_space") + TRACK_REACH + 0.01
    canvas.mcon(row, x(2), 2)
    canvas.track(row, 2, x(2), gate_jump)
    canvas.bridge(row, gate_jump, 2, 4)
    canvas.mcon(row, x(6), 0)
    return Gating(gate_jump, x(6))
