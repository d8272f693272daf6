"""kodal_dffs_1 placement and wiring"""

import dataclasses
import functools

from .. import netlist, template
from ..pcells import fet_chain
from ..rules import value
from ..template import LI1_FLOOR, NDIFF_BOTTOM, PDIFF_BOTTOM
from .common import ACCESS_ROW, MARGIN, reserve_access
from .dff_1 import (HALF_LI1, N_MOST, P_MOST, PITCH, Stage, Tree, column, data_chain, down_to, draw_flip_flop,
                    gap_pad, gate_poly, pin_origin, separation, up_to)

NAME = "kodal_dffs_1"

# Room at the left of both rows for the gating of D and D_N. A whole number of the pin grid's pitch keeps the rest
# of the cell where kodal_dff_1 draws it, one shift along.
SHIFT = 12 * template.PIN_PITCH[0]

# Reach of a track's met1 past its last mcon, and of a via's met1 pad along the track
TRACK_REACH = value("mcon_size") / 2 + value("met1_mcon_enclosure_end")
VIA_REACH = value("via_size") / 2 + value("met1_via_enclosure_end")


def draw(sizes=None):
    """The cell drawn at the netlist's sizes, or at sizes changed from them."""
    cell = netlist.cell(NAME, sizes)
    return draw_flip_flop(cell, draw_gated_tree, SHIFT)


@dataclasses.dataclass
class Gating:
    """Where DG comes down to track 4 of row 0 and DNG to track 0."""

    gate: float
    complement: float


def draw_gated_tree(canvas, cell, least):
    """The gating in row 1 left of the delayed precharge, and MD and MDN at kodal_dff_1's place with DG and DNG on
    their pads.

    DG reaches MD's pad on track 4. DNG reaches MDN's pad on track 1, which holds CLK's pad at the clock buffer, so
    DNG crosses the clock buffer on track 0 and steps up to track 1 past CLK's crossing.
    """
    gating = draw_gating(canvas, cell)
    x = data_chain(canvas, cell, pin_origin(least))

    # DG to MD's pad
    gap_pad(canvas, 0, x(1), up=up_to(4))
    canvas.mcon(0, x(1), 4)
    canvas.track(0, 4, gating.gate, x(1))

    # DNG to MDN's pad, clear of the via of CLK's crossing at its pad
    gap_pad(canvas, 0, x(3), down=down_to(1))
    canvas.mcon(0, x(3), 1)
    clock_pad = column(MARGIN + SHIFT, 3)
    lowest = clock_pad + VIA_REACH + value("met1_space") + TRACK_REACH
    step = round((lowest + x(0)) / 2 / 0.005) * 0.005
    canvas.track(0, 0, gating.complement, step)
    canvas.bridge(0, step, 0, 1)
    canvas.track(0, 1, step, x(3))
    return Tree(x(0), x(4), x(2), x(1), x(3), x(4))


def gate_chain(canvas, stage, origin, names):
    """An inverter and a NAND gate on one n strip and one p strip from origin, each gate on shared poly with its
    pad in the gap. names lists the n devices, then the p devices, by gate column. Returns the column function."""
    row = stage.row
    x = functools.partial(column, origin)
    for devices, bottom, most, floor in ((names[:3], NDIFF_BOTTOM, N_MOST, LI1_FLOOR), (names[3:], PDIFF_BOTTOM, P_MOST, None)):
        chain = fet_chain(origin, [stage.cell.device(name).length for name in devices], stage.single(devices, most), bottom, PITCH, floor)
        stage.on_pitch(chain, origin, 3, "gating")
        canvas.add(row, chain.shapes)
    for index, name in zip((1, 3, 5), names[:3]):
        gate_poly(canvas, row, x(index), stage.cell.device(name).length, NDIFF_BOTTOM, PDIFF_BOTTOM)

    # Supplies of both gates in the shared column, VPWR of the NAND gate at the far end
    canvas.strip(row, x(2), 0.0, 0.5)
    canvas.strip(row, x(2), 1.5, template.ROW)
    canvas.strip(row, x(6), 1.5, template.ROW)
    return x


def input_pin(canvas, row, x, text):
    """A pin on a gate pad, above the top track."""
    gap_pad(canvas, row, x, up=ACCESS_ROW + HALF_LI1)
    canvas.pin(text, row, x, ACCESS_ROW)
    reserve_access(canvas, row, x, ACCESS_ROW)


def draw_gating(canvas, cell):
    """The gating of D and D_N in row 1, two chains of an inverter and a NAND gate, left to right.

    D side: DI NID VGND NSD DS NGD DG over DI PID VPWR PSD DG PGD VPWR, which gives DG = NAND(!D, SET_B).
    D_N side: DNG NIN VGND NSN DNS NGN DNI over DNG PIN VPWR PSN DNI PGN VPWR, which gives DNG = !NAND(D_N, SET_B).
    D and D_N sit on the second pad of their chains and SET_B on the middle pads. DI and DNI run on track 3. DG
    and DNG come down to row 0 at equal lengths, DG from track 0 at its n drain and DNG from track 4 at the inverter.
    """
    row = 1
    stage = Stage(cell, row)

    # D side, D on the kit's grid
    a = gate_chain(canvas, stage, template.PIN_OFFSET[0] + template.PIN_PITCH[0] - column(0, 1), ["NID", "NSD", "NGD", "PID", "PSD", "PGD"])
    input_pin(canvas, row, a(1), "D")
    canvas.strip(row, a(0), 0.28, 1.6)
    canvas.mcon(row, a(0), 3)
    gap_pad(canvas, row, a(5), up=up_to(3))
    canvas.mcon(row, a(5), 3)
    canvas.track(row, 3, a(0), a(5))

    # DG: the NAND gate's p drain on track 4, its n drain on track 0, joined by the crossing to row 0
    canvas.strip(row, a(4), 1.5, up_to(4))
    canvas.mcon(row, a(4), 4)
    canvas.track(row, 4, a(4), a(6))
    canvas.via(row, a(6), 4)
    canvas.mcon(row, a(6), 0)
    canvas.cross(a(6), 4, 0)

    # D_N side, mirrored in its roles: the NAND gate on D_N drives the inverter
    b = gate_chain(canvas, stage, a(6) + separation(), ["NIN", "NSN", "NGN", "PIN", "PSN", "PGN"])
    input_pin(canvas, row, b(5), "D_N")
    gap_pad(canvas, row, b(1), up=up_to(3))
    canvas.mcon(row, b(1), 3)
    canvas.mcon(row, b(4), 3)
    canvas.strip(row, b(6), 0.28, up_to(1))
    canvas.mcon(row, b(6), 1)
    canvas.track(row, 3, b(1), b(6))
    canvas.bridge(row, b(6), 1, 3)

    # DNG: the inverter's drains on track 4, down to row 0
    canvas.strip(row, b(0), 0.28, up_to(4))
    canvas.mcon(row, b(0), 4)
    canvas.cross(b(0), 0, 4)

    # SET_B on both middle pads, with its pin on the D_N side
    gap_pad(canvas, row, a(3))
    canvas.mcon(row, a(3), 2)
    input_pin(canvas, row, b(3), "SET_B")
    canvas.mcon(row, b(3), 2)
    canvas.track(row, 2, a(3), b(3))
    return Gating(a(6), b(0))
