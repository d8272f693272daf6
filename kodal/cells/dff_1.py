"""kodal_dff_1 placement and wiring"""

import functools
import math

from .. import netlist, template
from ..canvas import Canvas
from ..pcells import LayoutError, diffusion_contacts, fet_chain, poly_contact, via_stack
from ..rules import value
from ..template import GATE_CONTACT_Y, LI1_FLOOR, NDIFF_BOTTOM, NDIFF_TOP, PDIFF_BOTTOM, PDIFF_TOP, TRACKS
from .common import (ACCESS_ROW, COLUMN, FOOT_RUN, LATCH_BOTTOM, MARGIN, PAD_HIGH, PAD_LOW, PITCH, clock_buffer,
                     clock_pin, column, foot_device, gap_pad, gate_poly, one_finger, raised_pads, reserve_access,
                     separation, source_chain, tie_source, track_clearance, two_fingers)

NAME = "kodal_dff_1"

# Input pin centre beside its gate pad, inside the pad's stub
PIN_SHIFT = 0.115
HALF_LI1 = value("li_width") / 2


N_MOST = NDIFF_TOP - NDIFF_BOTTOM
P_MOST = PDIFF_TOP - PDIFF_BOTTOM


class Stage:
    """Device names and nets of one DyCML stage, so that both stages share one drawing."""

    def __init__(self, cell, row, **names):
        self.cell = cell
        self.row = row
        self.names = names

    def device(self, role):
        """The device of a role, or the device of that name where the stage gives the role no name."""
        return self.cell.device(self.names.get(role, role))

    def single(self, roles, most):
        return one_finger(self.cell, [self.device(role).name for role in roles], most)

    def two_fingers(self, role, most):
        return two_fingers(self.cell, self.device(role), most)

    def on_pitch(self, chain, origin, gates, what):
        if abs(chain.contacts[-1] - column(origin, 2 * gates)) > 1e-6:
            raise LayoutError(f"{self.cell.name}: the {what} is drawn for gates on the contacted pitch, and one of its devices is longer")


def down_to(track):
    return TRACKS[track] - 0.085


def up_to(track):
    return TRACKS[track] + 0.085


def draw(sizes=None):
    """The cell drawn at the netlist's sizes, or at sizes changed from them."""
    cell = netlist.cell(NAME, sizes)
    return draw_flip_flop(cell, draw_data_tree)


def draw_flip_flop(cell, data_tree, shift=0.0):
    """Stage 1 with the clock buffer in row 0, stage 2 in row 1; data_tree draws stage 1's tree.

    Row 0's track 1 belongs to the tree, so CLK reaches the clock buffer and the reset nfet of stage 1 from row 1.
    shift moves both rows right by whole sites and leaves that room at the left of both rows to data_tree.
    """
    canvas = Canvas(cell.name)
    one = Stage(cell, 0, n2="N2A", c1="C1A", n1="N1A", left_n="NQC", left_p="PQC", right_n="NQD", right_p="PQD",
                precharge_a="P1A", precharge_b="P2A", latch_a="P3A", latch_b="P4A")
    two = Stage(cell, 1, n2="N2", c1="C1", n1="N1", left_n="NY", left_p="PY", left_foot="FY",
                right_n="NYN", right_p="PYN", right_foot="FYN", latch_a="P3", latch_b="P4")

    # Row 0: clock buffer, data tree, current source with the latch above, foot, inverters on QC and QD
    clock = draw_clock(canvas, cell, MARGIN + shift)
    tree = data_tree(canvas, cell, clock(4) + separation())
    source = draw_source(canvas, one, tree.right + separation(), gate_track=1, rail_track=0)
    clock_gates = draw_first_latch(canvas, one, source)
    foot = draw_foot(canvas, one, source.contacts[-1], gate_track=3)
    outputs = draw_inverters(canvas, one, foot.right + separation(), tracks=(2, 4), outer=False)
    canvas.track(0, 3, clock(4), foot.pad)
    canvas.track(0, 2, tree.rail_a, outputs.left_pad)
    canvas.track(0, 4, tree.rail_b, outputs.right_pad)
    for x in clock_gates:
        canvas.mcon(0, x, 3)
    run_to_foot(canvas, 0, tree.foot_node, foot)

    # Row 1: delayed precharge, current source with the latch above, foot, tree on QC and QD, sense stages
    precharge = draw_precharge(canvas, cell, MARGIN + shift)
    source_two = draw_source(canvas, two, precharge.right + separation(), gate_track=0, rail_track=1)
    draw_second_latch(canvas, two, source_two)
    foot_two = draw_foot(canvas, two, source_two.contacts[-1], gate_track=2)
    second = draw_second_tree(canvas, cell, foot_two.pad + separation())
    outputs_two = draw_outputs(canvas, two, second.right + separation(), tracks=(4, 3), outer=True)
    draw_second_wiring(canvas, precharge, outputs_two)
    link_foot(canvas, 1, second.foot_node, foot_two)

    # Clocks and stage 1's outputs between the rows
    clearance = track_clearance()
    canvas.cross(clock(0), 3, 1)
    canvas.track(1, 1, clock(0), precharge.clock_delayed[-1])
    clk_x = canvas.free_crossing("CLK", 1, 2, precharge.clock[0], min(tree.rail_a, foot_two.pad) - clearance, precharge.clock[0])
    canvas.track(0, 1, clock(3), clk_x)
    low, high = source.gate - 0.5, min(source.gate + 1.0, second.gate_a - clearance)
    if low <= foot_two.pad <= high:
        # Land on stage 2's foot pad; a via just beside its mcon leaves a notch in the track's met1
        reset_x = foot_two.pad
        canvas.cross(reset_x, 1, 2)
    else:
        reset_x = canvas.free_crossing("reset CLK", 1, 2, low, high, source.gate)
    canvas.track(0, 1, source.gate, reset_x)
    canvas.track(1, 2, min(clk_x, precharge.clock[0]), max(foot_two.pad, reset_x))
    clkb_x = canvas.free_crossing("CLKB", 3, 0, precharge.right, source_two.gate - clearance, source_two.gate - clearance)
    canvas.track(1, 0, clkb_x, source_two.gate)
    feet_clock(canvas, foot, second, outputs_two, clearance)
    cross_outputs(canvas, outputs, second, max(second.gate_a, source.contacts[-1] + clearance))

    canvas.fit()
    canvas.supply("VGND", 0.23, 0.0)
    canvas.supply("VGND", 0.23, template.HEIGHT)
    canvas.supply("VPWR", 0.23, template.ROW)
    return canvas


def feet_clock(canvas, foot, tree, outputs_two, clearance):
    """CLKB to stage 2's sense feet in row 1, on a crossing from track 3 of row 0 to track 1 of row 1, which is free
    beyond the second tree's tail."""
    pad = outputs_two.foot_pad
    x = canvas.free_crossing("feet CLKB", 3, 1, tree.foot_node + clearance, outputs_two.right_drain, pad)
    canvas.track(1, 1, min(x, pad), max(x, pad))
    if x > foot.pad:
        canvas.track(0, 3, foot.pad, x)


def cross_outputs(canvas, outputs, tree, low):
    """QC and QD from their drain columns in row 0 to the tree gate pads in row 1, wired to equal lengths.

    QC crosses where its two tracks together are as long as QD's with QD crossing at its drain. Where something
    keeps QC from that place, QD crosses as far right of its drain as makes up the difference.
    """
    high = outputs.right_drain + 2.0
    for drain, track in ((outputs.left_drain, 0), (outputs.right_drain, 1)):
        canvas.mcon(0, drain, track)
    canvas.mcon(1, tree.gate_a, 2)
    canvas.mcon(1, tree.gate_b, 0)
    length = outputs.right_drain - tree.gate_b
    target = max((length + outputs.left_drain + tree.gate_a) / 2, outputs.left_drain)
    qc_x = canvas.free_crossing("QC", 0, 2, low, high, target)
    length = abs(qc_x - outputs.left_drain) + qc_x - tree.gate_a
    target = max((length + outputs.right_drain + tree.gate_b) / 2, outputs.right_drain)
    qd_x = canvas.free_crossing("QD", 1, 0, low, high, target)
    canvas.track(0, 0, outputs.left_drain, qc_x)
    canvas.track(1, 2, tree.gate_a, qc_x)
    canvas.track(0, 1, outputs.right_drain, qd_x)
    canvas.track(1, 0, tree.gate_b, qd_x)


class Tree:
    def __init__(self, rail_a, rail_b, foot_node, gate_a, gate_b, right):
        self.rail_a = rail_a
        self.rail_b = rail_b
        self.foot_node = foot_node
        self.gate_a = gate_a
        self.gate_b = gate_b
        self.right = right


def pin_origin(least):
    """First tree contact at or right of least that puts both input pins on the kit's grid."""
    pitch, offset = template.PIN_PITCH[0], template.PIN_OFFSET[0]
    grid = offset + math.ceil((least + COLUMN + PIN_SHIFT - offset) / pitch - 1e-9) * pitch
    return grid - PIN_SHIFT - COLUMN


def input_pins(canvas, row, left_gate, right_gate, left_text, right_text):
    """Input pins above the top track, where the router finds room for a via, on li1 from the two gate pads.

    The right pin's stub reaches in toward the left gate, and the left pin's stub reaches out one pitch of the
    pin grid, which leaves room between the two vias for the CLKB crossing.
    """
    reach = 0.25
    pitch = template.PIN_PITCH[0]
    left_pin, right_pin = left_gate + PIN_SHIFT - pitch, right_gate - PIN_SHIFT
    canvas.li1(row, left_gate - HALF_LI1, PAD_LOW, left_gate + HALF_LI1, ACCESS_ROW + HALF_LI1)
    canvas.li1(row, left_pin - HALF_LI1, ACCESS_ROW - HALF_LI1, left_gate + HALF_LI1, ACCESS_ROW + HALF_LI1)
    canvas.li1(row, right_gate - reach, PAD_LOW, right_gate + HALF_LI1, ACCESS_ROW + HALF_LI1)
    for x, text in ((left_pin, left_text), (right_pin, right_text)):
        canvas.pin(text, row, x, ACCESS_ROW)
        reserve_access(canvas, row, x, ACCESS_ROW)


def draw_data_tree(canvas, cell, least):
    """MD and MDN in row 0: RA MD RS MDN RB, with the D and D_N pins on their gates."""
    x = data_chain(canvas, cell, pin_origin(least))
    for index in (1, 3):
        gap_pad(canvas, 0, x(index))
    input_pins(canvas, 0, x(1), x(3), "D", "D_N")
    return Tree(x(0), x(4), x(2), x(1), x(3), x(4))


def data_chain(canvas, cell, origin):
    """MD and MDN in row 0 from origin, RA MD RS MDN RB, with their gate poly up to the pad height and the rail and
    foot node columns; the caller draws the gate pads. Returns the column function of the chain."""
    row = 0
    names = ["MD", "MDN"]
    x = functools.partial(column, origin)
    sizes = Stage(cell, row).single(names, N_MOST)
    chain = fet_chain(origin, [cell.device(name).length for name in names], sizes, NDIFF_BOTTOM, PITCH, LI1_FLOOR)
    Stage(cell, row).on_pitch(chain, origin, 2, "data tree")
    canvas.add(row, chain.shapes)
    for centre, length in chain.gates:
        gate_poly(canvas, row, centre, length, chain.top, PAD_LOW + 0.05)

    # RA on track 2, RB on track 4, RS down to its met2 run
    canvas.strip(row, x(0), 0.28, up_to(2))
    canvas.mcon(row, x(0), 2)
    canvas.strip(row, x(4), 0.28, up_to(4))
    canvas.mcon(row, x(4), 4)
    canvas.strip(row, x(2), 0.28, up_to(0))
    return x


def run_to_foot(canvas, row, node, foot):
    """met2 from the tree's middle contact along the outer side to the foot's drain row."""
    half = value("met2_width") / 2
    canvas.mcon(row, node, 0)
    canvas.via(row, node, 0)
    canvas.met2(row, node, FOOT_RUN[0], TRACKS[0])
    x = (foot.left + foot.right) / 2
    canvas.rows[row].box("met2", min(node, x) - half, FOOT_RUN[0], max(node, x) + half, FOOT_RUN[1])
    canvas.met2(row, x, FOOT_RUN[0], foot.drain_y)
    canvas.add(row, via_stack(x, foot.drain_y))
    return x


def draw_clock(canvas, cell, origin=MARGIN):
    """Clock buffer in row 0 from origin, with CLKB on track 2, CLK's pad on track 1 and CLKD on track 3."""
    row = 0
    stage = Stage(cell, row)
    x = clock_buffer(canvas, row, cell, stage.single(["NCD", "NCB"], N_MOST), stage.single(["PCD", "PCB"], P_MOST), up_to(3), origin)

    # Gate pads: CLKB 1 on track 2, CLK 3 on track 1
    gap_pad(canvas, row, x(1))
    gap_pad(canvas, row, x(3), down=down_to(1))
    canvas.mcon(row, x(1), 2)
    canvas.mcon(row, x(3), 1)

    # CLKB and CLKD at the drains
    canvas.track(row, 2, x(1), x(4))
    canvas.mcon(row, x(4), 2)
    canvas.mcon(row, x(4), 3)
    canvas.mcon(row, x(0), 3)
    clock_pin(canvas, row, x)
    return x


def draw_source(canvas, stage, start, gate_track, rail_track):
    """Reset nfet and the two fingers of the current source: VGND N2 TX C1 TX C1 TX."""
    row = stage.row
    source = source_chain(canvas, row, stage.device("n2"), stage.device("c1"), stage.two_fingers("c1", N_MOST), start)

    # Reset gate down to its clock track
    gap_pad(canvas, row, source.gate, down=down_to(gate_track))
    canvas.mcon(row, source.gate, gate_track)

    # Tail node on its own track
    tail = source.contacts[1:]
    for x in tail:
        canvas.strip(row, x, 0.28, up_to(rail_track))
        canvas.mcon(row, x, rail_track)
    canvas.track(row, rail_track, tail[0], tail[-1])
    return source


def raised_chain(canvas, stage, origin, roles, what):
    """pfets on raised diffusion above the current source, each with its pad below the diffusion."""
    row = stage.row
    names = [stage.device(role).name for role in roles]
    sizes = stage.single(roles, PDIFF_TOP - LATCH_BOTTOM)
    chain = fet_chain(origin, [stage.cell.device(name).length for name in names], sizes, LATCH_BOTTOM, PITCH)
    stage.on_pitch(chain, origin, len(names), what)
    canvas.add(row, chain.shapes)

    pad_low, pad_high = raised_pads(canvas, row, chain)
    return functools.partial(column, origin), pad_low, pad_high


def draw_first_latch(canvas, stage, source):
    """Stage 1 precharge and latch in row 0: VPWR P1A RA P3A VPWR P4A RB P2A VPWR.

    RA takes track 2 and RB track 4. The x of the precharge gates is returned, for CLKB on track 3.
    """
    row = stage.row
    x, pad_low, pad_high = raised_chain(canvas, stage, source.contacts[1],
                                        ["precharge_a", "latch_a", "latch_b", "precharge_b"], "stage 1 latch")

    # RA: contact 2 and P4A gate 5 on track 2
    canvas.strip(row, x(2), down_to(2), LATCH_BOTTOM + 0.1)
    canvas.strip(row, x(5), down_to(2), pad_high)
    canvas.mcon(row, x(2), 2)
    canvas.mcon(row, x(5), 2)

    # RB: P3A gate 3 and contact 6 on track 4
    canvas.strip(row, x(3), pad_low, up_to(4))
    canvas.strip(row, x(6), down_to(4), LATCH_BOTTOM + 0.1)
    canvas.mcon(row, x(3), 4)
    canvas.mcon(row, x(6), 4)

    # VPWR columns to the rail, and the current source tied through them
    for index in (0, 4, 8):
        canvas.strip(row, x(index), LATCH_BOTTOM + 0.04, template.ROW)
    tie_source(canvas, stage.row, source, [x(index) for index in (0, 4, 8)], stage.device("c1").name)
    return [x(1), x(7)]


def draw_second_latch(canvas, stage, source):
    """Stage 2 latch in row 1: TA P3 VPWR P4 TB, TA on track 4 and TB on track 3."""
    row = stage.row
    x, pad_low, pad_high = raised_chain(canvas, stage, source.contacts[1], ["latch_a", "latch_b"], "stage 2 latch")

    # TA: contact 0 and P4 gate 3 on track 4
    canvas.strip(row, x(0), down_to(4), LATCH_BOTTOM + 0.1)
    canvas.strip(row, x(3), pad_low, up_to(4))
    canvas.mcon(row, x(0), 4)
    canvas.mcon(row, x(3), 4)

    # TB: P3 gate 1 and contact 4 on track 3
    canvas.strip(row, x(4), down_to(3), LATCH_BOTTOM + 0.1)
    canvas.mcon(row, x(1), 3)
    canvas.mcon(row, x(4), 3)

    # VPWR column to the rail, and the current source tied through it
    canvas.strip(row, x(2), LATCH_BOTTOM + 0.04, template.ROW)
    tie_source(canvas, stage.row, source, [x(2)], stage.device("c1").name)


def draw_foot(canvas, stage, source_end, gate_track):
    """Foot nfet drawn with its gate along x so that its full width fits the band, its pad in li1 up to the clock track."""
    row = stage.row
    foot, gate_y = foot_device(canvas, row, stage.device("n1"), source_end)
    reach = value("li_licon_enclosure")
    canvas.strip(row, foot.pad, gate_y - value("licon_size") / 2 - reach, up_to(gate_track))
    canvas.mcon(row, foot.pad, gate_track)
    return foot


# Height of the feet's pad, whose li1 keeps the li1 spacing below the pfet contact columns either side of it
FEET_PAD_Y = (PDIFF_BOTTOM + value("licon_diff_enclosure") - 2 * value("li_licon_enclosure") - value("li_space")
              - value("licon_size") / 2)


class Outputs:
    def __init__(self, left_pad, right_pad, left_drain, right_drain, foot_pad):
        self.left_pad = left_pad
        self.right_pad = right_pad
        self.left_drain = left_drain
        self.right_drain = right_drain
        self.foot_pad = foot_pad


def rail_pads(canvas, row, gates, top, pfets, tracks, outer):
    """Each output's nfet gate, from the n diffusion's top, joined in the gap to its pfet fingers, with a pad on the
    outer or the inner finger up to its rail's track. gates holds (centre, length) of the two nfets; returns the
    pads' x."""
    pad_bottom = GATE_CONTACT_Y - 0.165
    pad_top = GATE_CONTACT_Y + 0.165
    pads = []
    for (centre, length), chain, pad, track in zip(gates, pfets, (0, 1) if outer else (1, 0), tracks):
        gate_poly(canvas, row, centre, length, top, pad_top)
        for finger_x, finger_length in chain.gates:
            gate_poly(canvas, row, finger_x, finger_length, pad_bottom, PDIFF_BOTTOM)
        left = min(centre - length / 2, chain.gates[0][0] - chain.gates[0][1] / 2)
        right = max(centre + length / 2, chain.gates[1][0] + chain.gates[1][1] / 2)
        canvas.poly(row, left, pad_bottom, right, pad_top)
        pad_x = chain.gates[pad][0]
        gap_pad(canvas, row, pad_x, up=max(PAD_HIGH, up_to(track)))
        canvas.mcon(row, pad_x, track)
        pads.append(pad_x)
    return pads


def supply_strips(canvas, row, left_drain, right_drain, ground, pfets):
    """li1 joining each output's n drain to its p drains, VGND down to its rail and the pfets' outer contacts up to
    VPWR."""
    for x in (left_drain, right_drain):
        canvas.strip(row, x, 0.28, pfets[1].top - 0.05)
    canvas.strip(row, ground, 0.0, 0.5)
    for chain in pfets:
        for x in (chain.contacts[0], chain.contacts[2]):
            canvas.strip(row, x, 1.5, template.ROW)


def sense_sizes(stage):
    """Finger width of the pfets and width of the n chain, which every device of the two stages shares."""
    finger = stage.two_fingers("left_p", P_MOST)
    if abs(stage.two_fingers("right_p", P_MOST) - finger) > 1e-9:
        raise LayoutError(f"{stage.cell.name}: {stage.device('left_p').name} and {stage.device('right_p').name} differ in size, and the cell draws them alike")
    widths = stage.single(["left_n", "left_foot", "right_foot", "right_n"], N_MOST)
    if max(widths) - min(widths) > 1e-9:
        raise LayoutError(f"{stage.cell.name}: the sense nfets and feet differ in width, and the cell draws them on one strip")
    return finger, widths[0]


def draw_outputs(canvas, stage, origin, tracks, outer):
    """Sense stages of stage 2: each output's pfet fingers over its nfet and foot in series, the two stages mirror images
    about one VGND contact, so that the n chain reads OUT N S F VGND F S N OUT.

    Each rail pad reaches up to its rail's track, on the inner fingers or on the outer ones. The feet share one
    pad over the VGND contact, down on track 1, which the caller wires to the clock. S takes no contact.
    """
    row = stage.row
    finger, width = sense_sizes(stage)
    n_length = stage.device("left_n").length
    foot_length = stage.device("left_foot").length
    p_length = stage.device("left_p").length
    size = value("licon_size")
    contact_gate = value("licon_gate_space") + size / 2
    end = size / 2 + value("licon_diff_enclosure_end")
    space = value("poly_space")

    # Left p chain, with its drain over the left n drain
    left_chain = fet_chain(origin, [p_length] * 2, finger, PDIFF_BOTTOM, PITCH)
    left_drain = left_chain.contacts[1]
    n_gate = left_drain + contact_gate + n_length / 2

    # The foot clears the nfet and the left rail's poly in the gap, its pad included on an inner finger
    rail_reach = max(n_gate + n_length / 2, left_chain.gates[1][0] + left_chain.gates[1][1] / 2)
    if not outer:
        rail_reach = max(rail_reach, left_chain.gates[1][0] + size / 2 + value("licon_poly_enclosure_side"))
    foot_gate = max(n_gate + n_length / 2 + space + foot_length / 2, rail_reach + space + foot_length / 2)
    half = foot_gate + foot_length / 2 + contact_gate - left_drain

    # The right p drain sits over the right n drain, as far from the left as the p chains and the n chain need
    gap = size + 2 * value("licon_diff_enclosure_end") + value("diff_space")
    shift = max(left_chain.contacts[-1] - origin + gap, 2 * half, 2 * PITCH)

    # Round the shift up to 10 nm, so that VGND half way between the drains stays on the 5 nm grid
    shift = math.ceil(shift / 0.01 - 1e-6) * 0.01
    right_chain = fet_chain(origin + shift, [stage.device("right_p").length] * 2, finger, PDIFF_BOTTOM, PITCH)
    pfets = (left_chain, right_chain)
    for chain in pfets:
        canvas.add(row, chain.shapes)
    right_drain = right_chain.contacts[1]
    ground = (left_drain + right_drain) / 2
    n_gates = (n_gate, 2 * ground - n_gate)
    foot_gates = (foot_gate, 2 * ground - foot_gate)

    # n chain: one strip with contacts on the drains and VGND, gates with their end caps
    top = NDIFF_BOTTOM + width
    shapes = canvas.rows[row]
    shapes.box("diff", left_drain - end, NDIFF_BOTTOM, right_drain + end, top)
    for x in (left_drain, ground, right_drain):
        column, _ = diffusion_contacts(x, NDIFF_BOTTOM, top, LI1_FLOOR)
        canvas.add(row, column)
    for x, length in zip(n_gates + foot_gates, (n_length, n_length, foot_length, foot_length)):
        gate_poly(canvas, row, x, length, NDIFF_BOTTOM - value("poly_endcap"), top + value("poly_endcap"))

    # Rail poly: each nfet and its pfet fingers joined in the gap, with the pad on one finger
    pads = rail_pads(canvas, row, [(centre, n_length) for centre in n_gates], top, pfets, tracks, outer)

    # Foot poly: both feet up to one bar, with the pad over VGND down to track 1
    reach = size / 2 + value("licon_poly_enclosure")
    for centre in foot_gates:
        gate_poly(canvas, row, centre, foot_length, top, FEET_PAD_Y)
    canvas.poly(row, foot_gates[0] - foot_length / 2, FEET_PAD_Y - reach, foot_gates[1] + foot_length / 2, FEET_PAD_Y + reach)
    canvas.add(row, poly_contact(ground, FEET_PAD_Y))
    canvas.strip(row, ground, down_to(1), FEET_PAD_Y)
    canvas.mcon(row, ground, 1)

    # Drains join n to p; supplies go to the rails
    supply_strips(canvas, row, left_drain, right_drain, ground, pfets)
    return Outputs(pads[0], pads[1], left_drain, right_drain, ground)


def draw_inverters(canvas, stage, origin, tracks, outer):
    """Output inverters: left n under left p, right n under right p, each p two fingers.

    Each pad reaches up to its rail's track, on the inner fingers or on the outer ones.
    """
    row = stage.row
    finger = stage.two_fingers("left_p", P_MOST)
    if abs(stage.two_fingers("right_p", P_MOST) - finger) > 1e-9:
        raise LayoutError(f"{stage.cell.name}: {stage.device('left_p').name} and {stage.device('right_p').name} differ in size, and the cell draws them alike")
    sizes = stage.single(["left_n", "right_n"], N_MOST)
    lengths = [stage.device("left_n").length, stage.device("right_n").length]

    # The right p drain sits over the right n drain and the left over the left, as far apart as the longer gate needs
    left_chain = fet_chain(origin, [stage.device("left_p").length] * 2, finger, PDIFF_BOTTOM, PITCH)
    gap = value("licon_size") + 2 * value("licon_diff_enclosure_end") + value("diff_space")
    contact_gate = value("licon_gate_space") + value("licon_size") / 2
    shift = max(left_chain.contacts[-1] - origin + gap, 2 * (max(lengths) + 2 * contact_gate), PITCH * 2)
    right_chain = fet_chain(origin + shift, [stage.device("right_p").length] * 2, finger, PDIFF_BOTTOM, PITCH)
    nfets = fet_chain(left_chain.contacts[1], lengths, sizes, NDIFF_BOTTOM, shift / 2, LI1_FLOOR)
    if abs(nfets.contacts[2] - right_chain.contacts[1]) > 1e-6:
        raise LayoutError(f"{stage.cell.name}: the right output drain at {nfets.contacts[2]:g} misses the p drain at {right_chain.contacts[1]:g}")
    pfets = (left_chain, right_chain)
    canvas.add(row, nfets.shapes)
    for chain in pfets:
        canvas.add(row, chain.shapes)

    # Shared gate poly and pads
    pads = rail_pads(canvas, row, nfets.gates, nfets.top, pfets, tracks, outer)

    # Drains join n to p; supplies go to the rails
    left_drain, vgnd_x, right_drain = nfets.contacts
    supply_strips(canvas, row, left_drain, right_drain, vgnd_x, pfets)
    return Outputs(pads[0], pads[1], left_drain, right_drain, None)


# Reach of the li1 tab at the top of each output drain, toward the other output, that gives the router's via room
# beside the end of the track on the output's pad
OUTPUT_TAB = 0.225


def output_pins(canvas, row, outputs, left_text, right_text):
    """Output pins on the nearest point of the kit grid, with mirror-image li1 tabs above the top track."""
    for x, text, toward in ((outputs.left_drain, left_text, 1), (outputs.right_drain, right_text, -1)):
        pin_x, _ = template.on_pin_grid(x, 0.51)
        canvas.li1(row, min(x, pin_x) - HALF_LI1, 0.51 - HALF_LI1, max(x, pin_x) + HALF_LI1, 0.51 + HALF_LI1)
        canvas.li1(row, min(x - HALF_LI1, x + toward * OUTPUT_TAB), ACCESS_ROW - HALF_LI1,
                   max(x + HALF_LI1, x + toward * OUTPUT_TAB), ACCESS_ROW + HALF_LI1)
        canvas.pin(text, row, pin_x, 0.51)


class Precharge:
    def __init__(self, clock, clock_delayed, rail_a, rail_b, right):
        self.clock = clock
        self.clock_delayed = clock_delayed
        self.rail_a = rail_a
        self.rail_b = rail_b
        self.right = right


def draw_precharge(canvas, cell, origin=MARGIN):
    """Stage 2 precharge in row 1 from origin: TA P5 HA P1 VPWR P2 HB P6 TB, CLKD on track 1 and CLK on track 2."""
    row = 1
    stage = Stage(cell, row)
    names = ["P5", "P1", "P2", "P6"]
    x = functools.partial(column, origin)
    chain = fet_chain(x(0), [cell.device(name).length for name in names], stage.single(names, P_MOST), PDIFF_BOTTOM, PITCH)
    stage.on_pitch(chain, x(0), 4, "delayed precharge")
    canvas.add(row, chain.shapes)
    for centre, length in chain.gates:
        gate_poly(canvas, row, centre, length, PAD_LOW, PDIFF_BOTTOM)

    # CLKD pads down to track 1, CLK pads on track 2
    for index in (1, 7):
        gap_pad(canvas, row, x(index), down=down_to(1))
        canvas.mcon(row, x(index), 1)
    for index in (3, 5):
        gap_pad(canvas, row, x(index))
        canvas.mcon(row, x(index), 2)

    # TA on track 4, TB on track 3, VPWR to the rail
    canvas.strip(row, x(0), 1.5, up_to(4))
    canvas.mcon(row, x(0), 4)
    canvas.strip(row, x(8), 1.5, up_to(3))
    canvas.mcon(row, x(8), 3)
    canvas.strip(row, x(4), 1.5, template.ROW)
    return Precharge([x(3), x(5)], [x(1), x(7)], x(0), x(8), x(8))


def draw_second_tree(canvas, cell, least):
    """MQD and MQC in row 1: TB MQD TS MQC TA; QD arrives on track 0, QC on track 2 and TS leaves on track 1."""
    row = 1
    names = ["MQD", "MQC"]
    stage = Stage(cell, row)
    x = functools.partial(column, least)
    chain = fet_chain(least, [cell.device(name).length for name in names], stage.single(names, N_MOST), NDIFF_BOTTOM, PITCH, LI1_FLOOR)
    stage.on_pitch(chain, least, 2, "stage 2 tree")
    canvas.add(row, chain.shapes)
    for centre, length in chain.gates:
        gate_poly(canvas, row, centre, length, chain.top, PAD_LOW + 0.05)
    gap_pad(canvas, row, x(1), down=down_to(0))
    gap_pad(canvas, row, x(3))

    # TB on track 3, TA on track 4, TS on track 1
    canvas.strip(row, x(0), 0.28, up_to(3))
    canvas.mcon(row, x(0), 3)
    canvas.strip(row, x(4), 0.28, up_to(4))
    canvas.mcon(row, x(4), 4)
    canvas.strip(row, x(2), 0.28, up_to(1))
    canvas.mcon(row, x(2), 1)
    return Tree(x(4), x(0), x(2), x(3), x(1), x(4))


def link_foot(canvas, row, node, foot):
    """Tree node to the foot's drain row on track 1, for a tree right next to its foot."""
    tab = foot.right - value("licon_size") / 2 - value("licon_diff_enclosure_end")
    canvas.strip(row, tab, foot.drain_y, up_to(1))
    canvas.mcon(row, tab, 1)
    canvas.track(row, 1, tab, node)


def draw_second_wiring(canvas, precharge, outputs):
    """TA on track 4 and TB on track 3 along row 1, then the output pins."""
    row = 1
    canvas.track(row, 4, precharge.rail_a, outputs.left_pad)
    canvas.track(row, 3, precharge.rail_b, outputs.right_pad)
    output_pins(canvas, row, outputs, "Q", "Q_N")
