"""Gate family placement and wiring"""

import dataclasses
import functools

import klayout.db as db

from .. import gates, netlist, template
from ..canvas import Canvas
from ..pcells import LayoutError, Shapes, fet_chain, poly_contact, series_chain, via_pad, via_stack
from ..rules import value
from ..template import GATE_CONTACT_Y, LI1_FLOOR, NDIFF_BOTTOM, NDIFF_TOP, PDIFF_BOTTOM, PDIFF_TOP, TRACKS
from .common import (ACCESS_HALF, ACCESS_ROW, COLUMN, FOOT_RUN, LATCH_BOTTOM, MARGIN, PAD_LOW, PITCH, clock_buffer,
                     column, foot_device, gap_pad, gate_poly, one_finger, raised_pads, reachable, reserve_access,
                     separation, source_chain, tie_source, track_clearance, two_fingers)

HALF_LI1 = value("li_width") / 2
PAD_TOP = GATE_CONTACT_Y + 0.165

# Rows of the kit's pin grid at which an input pin may sit, tried in turn
PIN_ROWS = (1.53, 1.87, 1.19, 2.21)

# Farthest that an input's li1 reaches along the top row of the pin grid from its gate to the router's via
ACCESS_REACH = 0.7

# Track order that each kind of row 0 net tries first, TS's via stacks among them. The top track is broken by the
# input pins' vias, so TA and TB take tracks 2 and 0, which of the free pairs left them closest in extraction.
PREFERRED = {"input": (2, 3, 1, 4, 0), "rail": (0, 3, 2, 1, 4), "node": (0, 3, 1, 4, 2), "foot": (0, 1, 3, 4, 2)}

# Most placements that the track search may try
SEARCH_LIMIT = 200000

# Farthest that a foot's met2 may step aside from its via
FOOT_STEP = 0.3

# Least distance between vias of two nets on neighbouring row 0 tracks: two via pads and the met1 spacing
VIA_PAD = value("via_size") / 2 + value("met1_via_enclosure_end")
VIA_APART = 2 * VIA_PAD + value("met1_space")

# Placement grid of the crossings, and how many steps of it a crossing may lie outside its row 1 wiring
GRID = 0.005
CROSSING_REACH = 600

# Row 1 tracks that a node may take to its precharge pfet. Track 3 carries CLKD along the whole row.
NODE_TRACKS = (2, 4)


def draw(name, sizes=None):
    """The gate drawn from its description at the netlist's sizes, or at sizes changed from them.

    The tree's two chains, the output inverters at either end and the latch above are drawn about one centre
    line, so that a described mirror tree comes out as the mirror image of the real one.
    """
    gate = gates.GATES[name]
    cell = netlist.cell(name, sizes)
    canvas = Canvas(name)
    n_most = NDIFF_TOP - NDIFF_BOTTOM
    p_most = PDIFF_TOP - PDIFF_BOTTOM

    # Centre line: the later of the tree's and the latch's own least centres
    columns = tree_columns(cell.name, gate.tree)
    left_nodes, right_nodes = sides(gate, columns)
    _, core, _ = latch_segments(left_nodes, right_nodes)
    room = latch_room(cell, left_nodes, right_nodes)
    tree_half = columns.width * COLUMN / 2
    core_half = strip_chain(cell, core, 0.0).contacts[-1] / 2
    least_start = column(MARGIN, 4) + separation() + max(0.0, room - PITCH)
    centre = max(stage_reach(cell) + tree_half, least_start + PITCH + core_half)
    centre = round(centre / GRID) * GRID

    # Row 0: tree chains, with an output inverter at each end
    tree = draw_tree(canvas, cell, gate, columns, centre - tree_half, n_most)
    outputs = {rail: draw_stage(canvas, cell, gate, rail, side, anchor, n_most, p_most)
               for rail, side, anchor in (("TB", -1, tree.left), ("TA", 1, tree.right))}

    # Row 1: clock buffer, current source and foot, with the latch and node pfets above the source
    clock = draw_clock(canvas, cell, n_most, p_most)
    source = draw_source(canvas, cell, centre - core_half - PITCH, n_most)
    latch = draw_latch(canvas, cell, source.contacts[1], left_nodes, right_nodes)
    tie_source(canvas, 1, source, latch.supply, "C1")
    foot = draw_foot(canvas, cell, source.contacts[-1])
    canvas.track(1, 3, clock(0), foot.pad)

    # Crossings between the rows, then the row 0 wiring that reaches them
    crossings = draw_crossings(canvas, tree, latch, foot, centre)
    tree.access = plan_access(canvas, tree, centre)
    route_tree(canvas, gate, tree, outputs, crossings, centre)
    draw_pins(canvas, tree)
    draw_feet(canvas, clock, source, outputs)
    canvas.fit()
    canvas.supply("VGND", 0.23, 0.0)
    canvas.supply("VGND", 0.23, template.HEIGHT)
    canvas.supply("VPWR", 0.23, template.ROW)
    return canvas


# Tree

@dataclasses.dataclass
class Point:
    x: float
    kind: str


@dataclasses.dataclass
class Tree:
    nets: dict
    gates: dict
    left: float
    right: float
    foot: list
    dummies: list
    access: dict = dataclasses.field(default_factory=dict)


@dataclasses.dataclass
class Columns:
    """Column numbers of a tree's contacts and gates, from 0 at the first contact, two to a branch."""

    contacts: list
    gates: list
    width: int


def tree_columns(name, tree):
    contacts, places, at = [], [], 0
    gap = round(separation() / COLUMN)
    for chain in tree.chains:
        check_chain(name, chain)
        contacts += [(at + 2 * index, net) for index, net in enumerate(contact_nets(chain))]
        places += [(at + 2 * index + 1, item) for index, item in enumerate(chain)]
        at += 2 * len(chain) + gap
    return Columns(contacts, places, at - gap)


def draw_tree(canvas, cell, gate, columns, origin, most):
    """The tree's chains in row 0 from origin, a diffusion gap apart, each branch on the contacted pitch."""
    row = 0
    x = functools.partial(column, origin)
    nets, pads, foot, dummies = {}, {}, [], []
    at = 0
    for chain in gate.tree.chains:
        names = [item.name for item in chain]
        sizes = [cell.device(name).width for name in names]
        for name, size in zip(names, sizes):
            if size > most + 1e-9:
                raise LayoutError(f"{cell.name}: {name} is {size:g} um wide, over the {most:g} um band it is drawn in as one finger")
        drawn = fet_chain(x(at), [cell.device(name).length for name in names], sizes, NDIFF_BOTTOM, PITCH, LI1_FLOOR)
        if abs(drawn.contacts[-1] - x(at + 2 * len(chain))) > 1e-6:
            raise LayoutError(f"{cell.name}: the tree is drawn for gates on the contacted pitch, and a tree device is longer")
        canvas.add(row, drawn.shapes)
        for centre, length in drawn.gates:
            gate_poly(canvas, row, centre, length, drawn.top, PAD_LOW + 0.05)
        at += 2 * len(chain) + round(separation() / COLUMN)

    # Contacts and gates by net
    for place, net in columns.contacts:
        if net == gates.FOOT:
            foot.append(x(place))
        else:
            nets.setdefault(net, []).append(Point(x(place), "diff"))
    for place, item in columns.gates:
        pin = cell.device(item.name).gate
        if pin in gates.LEVELS:
            dummies.append(x(place))
        else:
            pads.setdefault(pin, []).append(x(place))

    # Dummy gates tied down to VGND
    for centre in dummies:
        gap_pad(canvas, row, centre, down=0.0)

    # Inputs with several gates on poly over the empty p band, or on met1 where their spans cross
    on_poly = route_poly(canvas, pads, dummies)
    for pin, places in pads.items():
        if pin in on_poly:
            for place in places:
                gap_pad(canvas, row, place)
        else:
            nets[pin] = [Point(place, "gate") for place in places]
    return Tree(nets, pads, x(0), x(columns.width), foot, dummies)


def poly_levels():
    """Heights of the poly lines above the tree's gate pads, one poly spacing apart, within the p band."""
    half = value("poly_width") / 2
    step = value("poly_width") + value("poly_space")
    first = PAD_TOP + value("poly_space") + half
    count = int((PDIFF_TOP - half - first) / step + 1e-9) + 1
    return [first + step * index for index in range(count)]


def route_poly(canvas, pads, dummies):
    """Join the gates of each input by poly: a bar at pad height where no other gate lies between them, else a
    line at one of the levels above the pads.

    A gate's poly rises from its pad to its own line, so a line may pass over another input's gates only where
    that input's line is lower and lies wholly inside it. Returns the inputs so joined.
    """
    row = 0
    half = value("poly_width") / 2
    space = value("poly_space")
    levels = poly_levels()
    gates_at = [place for places in pads.values() for place in places] + list(dummies)
    bars = set()
    for pin, places in pads.items():
        low, high = min(places), max(places)
        if len(places) == 2 and not any(low + 1e-9 < other < high - 1e-9 for other in gates_at):
            canvas.poly(row, low, PAD_LOW, high, PAD_TOP)
            bars.add(pin)
    spans = {pin: (min(places), max(places)) for pin, places in pads.items() if len(places) > 1 and pin not in bars}
    placed = {}
    for pin in sorted(spans, key=lambda pin: spans[pin][1] - spans[pin][0]):
        low, high = spans[pin]

        def fits(level):
            for other, other_level in placed.items():
                other_low, other_high = spans[other]
                if other_level == level and not (high + half + space <= other_low - half or other_high + half + space <= low - half):
                    return False
                if any(other_low - half - space < place < other_high + half + space for place in pads[pin]):
                    return False
                inside = other_low > low and other_high < high
                if inside and other_level >= level:
                    return False
                if not inside and not (other_high < low or other_low > high):
                    return False
            return True

        level = next((level for level in range(len(levels)) if fits(level)), None)
        if level is not None:
            placed[pin] = level
    for pin, level in placed.items():
        y = levels[level]
        low, high = spans[pin]
        for place in pads[pin]:
            canvas.poly(row, place - half, PAD_TOP - 0.05, place + half, y + half)
        canvas.poly(row, low - half, y - half, high + half, y + half)
    return set(placed) | bars


def check_chain(name, chain):
    nets = contact_nets(chain)
    if len(nets) != len(chain) + 1:
        raise LayoutError(f"{name}: the branches {', '.join(item.name for item in chain)} share no diffusion in the order given")


def contact_nets(chain):
    """Nets of a chain's contacts, left to right, or [] where neighbours share no net."""
    if not chain:
        return []
    first, second = chain[0].ends, chain[1].ends if len(chain) > 1 else None
    if second is None:
        return [chain[0].drain, chain[0].source]
    shared = set(first) & set(second)
    if not shared:
        return []
    left = next(net for net in first if net not in shared) if first[0] != first[1] else first[0]
    nets = [left]
    for item in chain:
        if nets[-1] not in item.ends:
            return []
        nets.append(item.source if item.drain == nets[-1] else item.drain)
    return nets


def sides(gate, columns):
    """Inner nodes split between the latch's two ends by where they lie in the tree, the outermost first."""
    centres = {}
    for node in gate.tree.inner:
        places = [place for place, net in columns.contacts if net == node]
        if not places:
            raise LayoutError(f"{gate.name}: the inner node {node} reaches no contact of the tree")
        centres[node] = sum(places) / len(places)
    order = sorted(gate.tree.nodes, key=lambda item: centres[item[1]])
    half = len(order) // 2
    return order[:half], order[half:][::-1]


# Sense stages

# Output pin height on the drain strip, in the p band between the VPWR strips
OUTPUT_PIN_Y = 1.87

# Farthest that the output pin's stub reaches from the drain strip, which keeps the router's via clear of the
# foot's met2
OUTPUT_REACH = 0.3


def stage_devices(cell, rail):
    """The pfet, rail nfet and foot of the sense stage on a rail."""
    found = {device.kind: device for device in cell.devices
             if device.gate == rail and device.drain in cell.outputs and device.source != gates.FOOT}
    foot = [device for device in cell.devices if "nfet" in found and device.drain == found["nfet"].source]
    if set(found) != {"nfet", "pfet"} or len(foot) != 1:
        raise LayoutError(f"{cell.name}: no sense stage has its gates on {rail}")
    return found["nfet"], found["pfet"], foot[0]


@dataclasses.dataclass
class StagePlan:
    """A sense stage's places from its inner end: pfet contacts VPWR Y VPWR and fingers, the nfets' Y and VGND
    contacts and gates, and the foot's pad."""

    pfet_contacts: list
    fingers: list
    finger: float
    nfet_contacts: list
    nfet_gates: list
    pad: float


def stage_plan(cell):
    """Where a sense stage's devices lie, from its inner end.

    The pfet has two fingers, VPWR Y VPWR. The rail nfet and the foot stand in series without a contact between
    them, from a drain under the pfet's Y outward to VGND. The foot's pad sits over the VGND contact, clear of the
    outer finger's poly, and the rail poly joins the inner finger in the gap.
    """
    stages = [stage_devices(cell, rail) for rail in ("TB", "TA")]
    most = PDIFF_TOP - PDIFF_BOTTOM
    (left_n, left_p, left_f), (right_n, right_p, right_f) = stages
    finger = two_fingers(cell, left_p, most)
    if abs(two_fingers(cell, right_p, most) - finger) > 1e-9 or any(
            abs(getattr(one, size) - getattr(other, size)) > 1e-9 for one, other in ((left_n, right_n), (left_f, right_f), (left_p, right_p))
            for size in ("width", "length")):
        raise LayoutError(f"{cell.name}: the two sense stages differ in size, and the cell draws them as mirror images")
    if abs(right_n.width - right_f.width) > 1e-9:
        raise LayoutError(f"{cell.name}: {right_n.name} and {right_f.name} differ in width, and the cell draws them on one strip")
    pfets = fet_chain(0.0, [right_p.length] * 2, finger, PDIFF_BOTTOM, PITCH)
    nfets = series_chain(pfets.contacts[1], [right_n.length, right_f.length], right_n.width, NDIFF_BOTTOM, LI1_FLOOR)
    fingers_at = [centre for centre, _ in pfets.gates]
    return StagePlan(pfets.contacts, fingers_at, finger, nfets.contacts, [centre for centre, _ in nfets.gates], nfets.contacts[1])


def stage_reach(cell):
    """Room that a sense stage takes beside the tree's outer contact, up to the cell's side.

    The diffusion keeps half its spacing from the side, and the foot's pad half the npc spacing.
    """
    plan = stage_plan(cell)
    end = value("licon_size") / 2 + value("licon_diff_enclosure_end")
    diffusion = max(plan.pfet_contacts[-1], plan.nfet_contacts[-1]) + end + value("diff_space") / 2
    npc = plan.pad + value("licon_size") / 2 + value("npc_enclosure") + value("npc_space") / 2
    return COLUMN + max(diffusion, npc)


@dataclasses.dataclass
class Stage:
    pad: float
    foot: float


def draw_stage(canvas, cell, gate, rail, side, anchor, n_most, p_most):
    """The sense stage on a rail in row 0, beside the tree's outer contact at anchor, on the side given.

    Returns the x of its rail pad and of its foot's pad, which reaches track 1.
    """
    row = 0
    nfet, pfet, foot = stage_devices(cell, rail)
    for device in (nfet, foot):
        if device.width > n_most + 1e-9:
            raise LayoutError(f"{cell.name}: {device.name} is {device.width:g} um wide, over the {n_most:g} um band")
    plan = stage_plan(cell)

    def x(local):
        return anchor + side * (COLUMN + local)

    # Devices, drawn left to right
    pfets = fet_chain(min(x(plan.pfet_contacts[0]), x(plan.pfet_contacts[-1])), [pfet.length] * 2, plan.finger, PDIFF_BOTTOM, PITCH)
    order = [nfet, foot] if side > 0 else [foot, nfet]
    nfets = series_chain(min(x(plan.nfet_contacts[0]), x(plan.nfet_contacts[-1])), [device.length for device in order],
                         nfet.width, NDIFF_BOTTOM, LI1_FLOOR)
    canvas.add(row, pfets.shapes)
    canvas.add(row, nfets.shapes)

    # Rail poly: the inner finger down to its pad in the gap, a low bar to the rail nfet, the outer finger joined
    # over the p diffusion
    inner_x, outer_x = x(plan.fingers[0]), x(plan.fingers[-1])
    rail_x, foot_x = x(plan.nfet_gates[0]), x(plan.nfet_gates[1])
    gate_poly(canvas, row, inner_x, pfet.length, PAD_LOW, PDIFF_BOTTOM)
    gate_poly(canvas, row, rail_x, nfet.length, nfets.top, PAD_LOW + value("poly_width"))
    low = min(inner_x - pfet.length / 2, rail_x - nfet.length / 2)
    high = max(inner_x + pfet.length / 2, rail_x + nfet.length / 2)
    canvas.poly(row, low, PAD_LOW, high, PAD_LOW + value("poly_width"))
    bar = pfets.top + value("poly_diff_space")
    canvas.poly(row, min(inner_x, outer_x) - pfet.length / 2, bar, max(inner_x, outer_x) + pfet.length / 2, bar + value("poly_width"))
    for finger_x in (inner_x, outer_x):
        gate_poly(canvas, row, finger_x, pfet.length, pfets.top, bar + value("poly_width"))

    # Foot poly up past the n diffusion to its pad over the VGND contact, and the pad down to track 1. The pad's
    # li1 reaches sideways, which keeps it clear of the VPWR contacts above.
    pad_x = x(plan.pad)
    above = nfets.top + value("poly_diff_space")
    canvas.poly(row, min(foot_x, pad_x) - foot.length / 2, above, max(foot_x, pad_x) + foot.length / 2, GATE_CONTACT_Y)
    canvas.poly(row, foot_x - foot.length / 2, nfets.top, foot_x + foot.length / 2, above + value("poly_width"))
    canvas.add(row, poly_contact(pad_x, GATE_CONTACT_Y, sideways=True))
    canvas.strip(row, pad_x, TRACKS[1] - 0.085, GATE_CONTACT_Y)
    canvas.mcon(row, pad_x, 1)

    # Output drain from n to p, VPWR from both outer pfet contacts, VGND from the nfets' outer end
    drain = x(plan.pfet_contacts[1])
    canvas.strip(row, drain, 0.28, pfets.top - 0.05)
    for place in (plan.pfet_contacts[0], plan.pfet_contacts[-1]):
        canvas.strip(row, x(place), 1.5, template.ROW)
    canvas.strip(row, pad_x, 0.0, 0.5)

    # Output pin on a stub from the drain strip, on the kit's grid or half way between its points
    pin_x = output_pin_x(drain)
    canvas.li1(row, min(drain, pin_x) - HALF_LI1, OUTPUT_PIN_Y - HALF_LI1, max(drain, pin_x) + HALF_LI1, OUTPUT_PIN_Y + HALF_LI1)
    canvas.pin(gate.stages[rail], row, pin_x, OUTPUT_PIN_Y)
    reserve_access(canvas, row, pin_x, OUTPUT_PIN_Y)
    return Stage(inner_x, pad_x)


def output_pin_x(drain):
    """The point of the kit's grid nearest the drain strip within OUTPUT_REACH, or failing that the nearest point
    half way between two."""
    half = template.PIN_PITCH[0] / 2
    points = [index * half for index in range(round((drain - OUTPUT_REACH) / half) - 1, round((drain + OUTPUT_REACH) / half) + 2)]
    inside = [point for point in points if abs(point - drain) <= OUTPUT_REACH + 1e-9]
    whole = [point for point in inside if round((point - template.PIN_OFFSET[0]) / half) % 2 == 0]
    return min(whole or inside, key=lambda point: abs(point - drain))


def draw_feet(canvas, clock, source, outputs):
    """CLKB to both sense stages' feet: met2 up from each foot's via to a run along the top of row 1, which CLKB
    joins from its track 0 between the clock buffer and N2.

    The run lies as far from the cell's top as FOOT_RUN from its bottom, so that cells meet there in any
    orientation. Each rise from a foot may step aside from its via, along track 1, to clear row 1's met2.
    """
    half = value("met2_width") / 2
    low, high = (template.HEIGHT - edge for edge in FOOT_RUN[::-1])

    def rise(pad):
        def build(x):
            shapes = via_pad(pad, TRACKS[1], vertical=True)
            shapes.box("met2", min(pad, x) - half, TRACKS[1] - half, max(pad, x) + half, TRACKS[1] + half)
            return shapes.box("met2", x - half, TRACKS[1] - half, x + half, high)
        return build

    wires, places = Shapes(), []
    for stage in outputs.values():
        build = rise(stage.foot)
        x = canvas.free_place("the rise to a foot", build, stage.foot - FOOT_STEP, stage.foot + FOOT_STEP, stage.foot)
        wires.add(build(x))
        places.append(x)
    wires.box("met2", min(places) - half, low, max(places) + half, high)
    if not canvas.clear_of_met2(wires):
        raise LayoutError(f"{canvas.name}: the CLKB run from x = {min(places):g} to {max(places):g} meets other met2")

    # Join CLKB on row 1 track 0
    def join(x):
        shapes = via_pad(x, TRACKS[0], vertical=True).transformed(template.mirror(1))
        return shapes.box("met2", x - half, template.local_y(1, TRACKS[0]), x + half, low + value("met2_width"))
    x = canvas.free_place("the CLKB join", join, clock(4), source.gate, clock(4))
    canvas.cell.add(wires.add(join(x)))


# Row 1

def draw_clock(canvas, cell, n_most, p_most):
    """Clock buffer in row 1, with CLKB on tracks 2 and 0 and CLKD on track 3."""
    row = 1
    x = clock_buffer(canvas, row, cell, one_finger(cell, ["NCD", "NCB"], n_most), one_finger(cell, ["PCD", "PCB"], p_most), 1.6)

    # Gate pads: CLKB 1, CLK 3
    gap_pad(canvas, row, x(1))
    gap_pad(canvas, row, x(3))

    # CLKB on tracks 2 and 0, CLKD on track 3
    canvas.track(row, 2, x(1), x(4))
    canvas.mcon(row, x(1), 2)
    canvas.mcon(row, x(4), 2)
    canvas.mcon(row, x(4), 0)
    canvas.mcon(row, x(0), 3)
    clock_access(canvas, row, x)
    return x


def clock_access(canvas, row, x):
    """The CLK pin on li1 that rises from NCB's pad above the top track and runs along to the kit's grid, where the
    router finds room for a via beside the clock buffer's strips."""
    canvas.li1(row, x(3) - 0.25, GATE_CONTACT_Y - 0.085, x(3) + HALF_LI1, GATE_CONTACT_Y + 0.115)
    pin_x = template.on_pin_grid(x(3) + template.PIN_PITCH[0] / 2, template.local_y(row, ACCESS_ROW))[0]
    canvas.li1(row, x(3) - HALF_LI1, GATE_CONTACT_Y - 0.085, x(3) + HALF_LI1, ACCESS_ROW + HALF_LI1)
    canvas.li1(row, x(3) - HALF_LI1, ACCESS_ROW - HALF_LI1, pin_x + HALF_LI1, ACCESS_ROW + HALF_LI1)
    canvas.pin("CLK", row, pin_x, ACCESS_ROW)


def draw_source(canvas, cell, start, most):
    """N2 and the two fingers of C1 in row 1: VGND N2 TX C1 TX C1 TX."""
    row = 1
    source = source_chain(canvas, row, cell.device("N2"), cell.device("C1"), two_fingers(cell, cell.device("C1"), most), start)

    # N2 gate on CLKB, track 0
    gap_pad(canvas, row, source.gate, down=TRACKS[0] - 0.085)
    canvas.mcon(row, source.gate, 0)
    canvas.track(row, 0, column(MARGIN, 4), source.gate)

    # TX on track 1
    tx = source.contacts[1:]
    for x in tx:
        canvas.strip(row, x, 0.28, TRACKS[1] + 0.085)
        canvas.mcon(row, x, 1)
    canvas.track(row, 1, tx[0], tx[-1])
    return source


@dataclasses.dataclass
class Latch:
    """Contacts of the latch row by net: TA and TB, the inner nodes, and VPWR."""

    contacts: dict
    ta: tuple
    tb: tuple
    supply: list
    gates: list


def latch_segments(left_nodes, right_nodes):
    """Device lists of the latch row, left to right, each one strip of diffusion.

    The core holds P1 P3 P4 P2 with the innermost node pfet at each end on a shared VPWR contact. Further node
    pfets sit in strips of their own outside it.
    """
    core = []
    if left_nodes:
        core.append(left_nodes[-1][0])
    core += ["P1", "P3", "P4", "P2"]
    if right_nodes:
        core.append(right_nodes[-1][0])
    left = [[pfet] for pfet, _ in left_nodes[:-1]]
    right = [[pfet] for pfet, _ in right_nodes[:-1]][::-1]
    return left, core, right


def latch_room(cell, left_nodes, right_nodes):
    """Width that the node strips left of the core take, with their diffusion gaps."""
    left, _, _ = latch_segments(left_nodes, right_nodes)
    return sum(strip_chain(cell, segment, 0.0).contacts[-1] + separation() for segment in left)


def draw_latch(canvas, cell, origin, left_nodes, right_nodes):
    """Precharge, latch and node pfets in row 1 above C1, on raised gate pads.

    TA takes track 2 and TB track 4 within the core. Each node pfet puts its node at the strip's outer end.
    """
    row = 1
    left, core, right = latch_segments(left_nodes, right_nodes)
    strips = [(names, "left") for names in left] + [(core, "core")] + [(names, "right") for names in right]

    # Core nets: node, VPWR, TA, VPWR, TB, VPWR, node
    core_nets = ([left_nodes[-1][1]] if left_nodes else []) + ["VPWR", "TA", "VPWR", "TB", "VPWR"] + \
        ([right_nodes[-1][1]] if right_nodes else [])

    # Place the core at origin and the side strips outward, each as long as its gates make it
    def span(names):
        return strip_chain(cell, names, 0.0).contacts[-1]

    places = {}
    at = origin
    for names in left[::-1]:
        at -= separation() + span(names)
        places[id(names)] = at
    places[id(core)] = origin
    at = origin + span(core)
    for names in right:
        places[id(names)] = at + separation()
        at += separation() + span(names)

    contacts, supply, gate_places = {}, [], []
    ta = tb = None
    for names, place in strips:
        chain = strip_chain(cell, names, places[id(names)])
        canvas.add(row, chain.shapes)
        if place == "core":
            nets = core_nets
        elif place == "left":
            nets = [cell.device(names[0]).drain, "VPWR"]
        else:
            nets = ["VPWR", cell.device(names[0]).drain]
        if len(nets) != len(chain.contacts):
            raise LayoutError(f"{cell.name}: the latch strip {' '.join(names)} has {len(chain.contacts)} contacts for {len(nets)} nets")

        # Raised gate pads
        pad_low, pad_high = raised_pads(canvas, row, chain)

        # Gates on CLKD join track 3; the cross-coupled ones are wired below
        for (centre, _), name in zip(chain.gates, names):
            gate_places.append((name, centre))
            if cell.device(name).gate == "CLKD":
                canvas.mcon(row, centre, 3)

        # Contacts: VPWR to the rail, others remembered by net
        for x, net in zip(chain.contacts, nets):
            if net == "VPWR":
                canvas.strip(row, x, LATCH_BOTTOM + 0.04, template.ROW)
                supply.append(x)
            else:
                contacts.setdefault(net, []).append(x)
        if place == "core":
            gate_at = dict((name, centre) for name, centre in gate_places)
            ta = (contacts["TA"][0], gate_at["P4"])
            tb = (gate_at["P3"], contacts["TB"][0])

            # TA: contact and P4 gate on track 2
            canvas.strip(row, ta[0], TRACKS[2] - 0.085, LATCH_BOTTOM + 0.1)
            canvas.strip(row, ta[1], TRACKS[2] - 0.085, pad_high)
            canvas.mcon(row, ta[0], 2)
            canvas.mcon(row, ta[1], 2)
            canvas.track(row, 2, *ta)

            # TB: P3 gate and contact on track 4
            canvas.strip(row, tb[0], pad_low, TRACKS[4] + 0.085)
            canvas.strip(row, tb[1], TRACKS[4] - 0.085, LATCH_BOTTOM + 0.1)
            canvas.mcon(row, tb[0], 4)
            canvas.mcon(row, tb[1], 4)
            canvas.track(row, 4, *tb)
    return Latch(contacts, ta, tb, supply, gate_places)


def strip_chain(cell, names, origin):
    """One strip of the latch row's pfets, first contact at origin."""
    widths = one_finger(cell, names, PDIFF_TOP - LATCH_BOTTOM)
    return fet_chain(origin, [cell.device(name).length for name in names], widths, LATCH_BOTTOM, PITCH)


def draw_foot(canvas, cell, source_end):
    """N1 in row 1, its gate along x, with the pad's CLKD brought to track 3 through met2."""
    row = 1
    foot, gate_y = foot_device(canvas, row, cell.device("N1"), source_end)
    reach = value("li_licon_enclosure")
    canvas.strip(row, foot.pad, TRACKS[0] - 0.085, gate_y + value("licon_size") / 2 + reach)
    canvas.mcon(row, foot.pad, 0)
    canvas.jumper(row, foot.pad, 0, 3)
    return foot


# Crossings between the rows

@dataclasses.dataclass
class Crossing:
    x: float
    row_track: int


def draw_crossings(canvas, tree, latch, foot, centre):
    """met2 from row 0 to row 1 for TS, TA, TB and every inner node, each at the free x nearest its devices.

    Each crossing is only reserved here, over the whole height of row 0, and route_tree draws its met2 and vias once
    the row 0 tracks are known.
    """
    half = value("met2_width") / 2
    clearance = track_clearance()
    crossings = {}

    # TS from every tree contact along the bottom to N1's drain; route_tree adds each contact's via stack
    pad = value("via_size") / 2 + value("met2_via_enclosure")
    for x in tree.foot:
        canvas.reserved.box("met2", x - pad, FOOT_RUN[0], x + pad, TRACKS[-1] + VIA_PAD)

    def ts_shapes(x):
        shapes = Shapes().box("met2", x - half, FOOT_RUN[0], x + half, template.local_y(1, foot.drain_y))
        return shapes.add(via_pad(x, foot.drain_y, vertical=True).transformed(template.mirror(1)))
    reach = value("mcon_size") / 2
    ts_x = canvas.free_place("the TS crossing", ts_shapes, foot.left + reach, foot.right - reach, (foot.left + foot.right) / 2)
    canvas.cell.add(ts_shapes(ts_x))
    places = tree.foot + [ts_x]
    canvas.met2_cell(min(places) - half, FOOT_RUN[0], max(places) + half, FOOT_RUN[1])
    canvas.add(1, via_stack(ts_x, foot.drain_y))

    # TA and TB on their cross-coupling tracks as mirror images, then every inner node beside its pfet's contact
    reach = value("mcon_size") / 2 + value("met1_mcon_enclosure_end")
    taken = {2: [("TA", latch.ta[0] - reach, latch.ta[1] + reach)], 4: [("TB", latch.tb[0] - reach, latch.tb[1] + reach)]}
    taken = {track: spans + drawn_spans(canvas, track, spans) for track, spans in taken.items()}
    crossings |= rail_crossings(canvas, latch, centre)
    for rail, track, target in (("TA", 2, latch.ta), ("TB", 4, latch.tb)):
        if rail not in crossings:
            crossings[rail] = cross(canvas, rail, target, (track,), taken, clearance)
    for node, places in latch.contacts.items():
        if node in ("TA", "TB"):
            continue
        crossing = cross(canvas, node, (places[0], places[0]), NODE_TRACKS, taken, clearance)
        canvas.strip(1, places[0], TRACKS[crossing.row_track] - 0.085, LATCH_BOTTOM + 0.1)
        canvas.mcon(1, places[0], crossing.row_track)
        crossings[node] = crossing
    return crossings


def drawn_spans(canvas, track, spans):
    """Stretches of a row 1 track that met1 drawn so far covers, other than the given spans, such as CLKB's."""
    band = db.Region(db.Box(-10**6, round((TRACKS[track] - 0.05) * 1000), 10**6, round((TRACKS[track] + 0.05) * 1000)))
    found = []
    for polygon in canvas.rows[1].region("met1").interacting(band).each():
        left, right = polygon.bbox().left / 1000, polygon.bbox().right / 1000
        if not any(left < high and low < right for _, low, high in spans):
            found.append(("drawn", left, right))
    return found


def rail_crossings(canvas, latch, centre):
    """TA's and TB's crossings the same distance either side of the centre line, within their latch tracks, or
    none where no such pair is free."""
    space = round(value("met2_space") * 1000) - 1
    for step in range(CROSSING_REACH):
        for sign in (1, -1):
            ta_x, tb_x = centre - sign * step * GRID, centre + sign * step * GRID
            if not (latch.ta[0] - 1e-9 <= ta_x <= latch.ta[1] + 1e-9 and latch.tb[0] - 1e-9 <= tb_x <= latch.tb[1] + 1e-9):
                continue
            ta, tb = crossing_shapes(ta_x, 2), crossing_shapes(tb_x, 4)
            if not (canvas.clear_of_met2(ta) and canvas.clear_of_met2(tb)):
                continue
            if not (ta.region("met2").sized(space) & tb.region("met2")).is_empty():
                continue
            canvas.reserved.add(ta).add(tb)
            return {"TA": Crossing(ta_x, 2), "TB": Crossing(tb_x, 4)}
    return {}


def cross(canvas, net, target, tracks, taken, clearance):
    """The crossing of a net nearest its row 1 wiring from low to high, on the first of the tracks with room.

    A crossing outside that span takes met1 along its row 1 track to it, clear of other nets on that track.
    """
    low, high = target
    reach = value("mcon_size") / 2 + value("met1_mcon_enclosure_end")
    middle = (low + high) / 2
    inside = sorted((low + step * GRID for step in range(round((high - low) / GRID) + 1)), key=lambda x: abs(x - middle))
    outside = [x for step in range(1, CROSSING_REACH + 1) for x in (low - step * GRID, high + step * GRID)]
    for track in tracks:
        for x in inside + outside:
            start, stop = min(x, low) - reach, max(x, high) + reach
            if any(start - clearance < other_high and other_low < stop + clearance
                   for other, other_low, other_high in taken[track] if other != net):
                continue
            if not canvas.clear_of_met2(crossing_shapes(x, track)):
                continue
            canvas.reserved.add(crossing_shapes(x, track))
            taken[track].append((net, start, stop))
            if x < low - 1e-9 or x > high + 1e-9:
                canvas.track(1, track, min(x, low), max(x, high))
            return Crossing(x, track)
    raise LayoutError(f"{canvas.name}: no room for the {net} crossing near x = {low:g} to {high:g}")


def crossing_shapes(x, track, bottom=None):
    """met2 from a via on a row 0 track at height bottom up to a via on a row 1 track.

    Without a bottom, the shape reserves room for a via pad on any row 0 track.
    """
    built = via_pad(x, template.local_y(1, TRACKS[track]), vertical=True)
    if bottom is None:
        pad = value("via_size") / 2 + value("met2_via_enclosure")
        return built.box("met2", x - pad, TRACKS[0] - VIA_PAD, x + pad, template.local_y(1, TRACKS[track]))
    half = value("met2_width") / 2
    return built.box("met2", x - half, bottom, x + half, template.local_y(1, TRACKS[track]))


# Row 0 wiring

def route_tree(canvas, gate, tree, outputs, crossings, centre):
    """Give every row 0 net with more than one end a track, then draw its strips, mcons, met1 and crossing via."""
    row = 0
    reach = value("via_size") / 2 + value("met1_via_enclosure_end")
    space = value("met1_space")
    nets = {name: list(points) for name, points in tree.nets.items()}
    for rail, stage in outputs.items():
        nets.setdefault(rail, []).append(Point(stage.pad, "pad"))

    # Spans: every point, and the crossing's x
    spans = {}
    for name, points in nets.items():
        places = [point.x for point in points] + ([crossings[name].x] if name in crossings else [])
        if len(places) > 1 or name in crossings:
            spans[name] = (min(places), max(places))

    # TS contacts each take a via stack on any free track, down to the met2 along the bottom
    for at, x in enumerate(tree.foot):
        spans[f"{gates.FOOT}:{at}"] = (x, x)

    def kind(name):
        if name in ("TA", "TB"):
            return "rail"
        if name in tree.gates:
            return "input"
        if name.startswith(gates.FOOT):
            return "foot"
        return "node"

    vias = {name: crossing.x for name, crossing in crossings.items() if name in spans}
    vias |= {name: spans[name][0] for name in spans if kind(name) == "foot"}
    partners = mirror_partners(gate, spans, centre)
    taken = {1: [(stage.foot - reach, stage.foot + reach) for stage in outputs.values()]}
    taken[len(TRACKS) - 1] = [(one - ACCESS_HALF, one + ACCESS_HALF) for _, x in tree.access.values()
                              for one in {x, 2 * centre - x}]
    tracks = assign_tracks(canvas.name, spans, vias, kind, reach, space, partners, taken)

    # Strips, mcons and met1 of every routed net
    for name, track in tracks.items():
        y = TRACKS[track]
        if kind(name) == "foot":
            x = spans[name][0]
            canvas.strip(row, x, 0.28, y + 0.085)
            canvas.add(row, via_stack(x, y))
            canvas.met2(row, x, FOOT_RUN[0], y)
            continue
        for point in nets[name]:
            if point.kind == "diff":
                canvas.strip(row, point.x, 0.28, y + 0.085)
            else:
                gap_pad(canvas, row, point.x, down=min(PAD_LOW, y - 0.085), up=max(PAD_TOP, y + 0.085))
            canvas.mcon(row, point.x, track)
        canvas.track(row, track, *spans[name])
        if name in crossings:
            crossing = crossings[name]
            canvas.via(row, crossing.x, track)
            canvas.cell.add(crossing_shapes(crossing.x, crossing.row_track, y))

    # Single gates: a pad alone, for the pin
    for name, points in nets.items():
        if name not in tracks:
            for point in points:
                gap_pad(canvas, row, point.x)
    return tracks


def plan_access(canvas, tree, centre):
    """{input: (gate place, via x)}: for each input, the point above the top track nearest one of its gates where
    the router's via clears the crossings' met2 and the vias already planned.

    Points lie on the kit's grid or half way between its points, which the router takes as half tracks. Each via
    keeps the top track free at its mirror image about the centre line as well, so that the mirrored tree's
    tracks stay mirror images of the real tree's.
    """
    row = 0
    step = template.PIN_PITCH[0] / 2
    planned, kept = {}, []
    for pin, places in tree.gates.items():
        options = sorted(((place, template.PIN_OFFSET[0] + index * step) for place in places
                          for index in range(round((place - ACCESS_REACH) / step), round((place + ACCESS_REACH) / step) + 1)),
                         key=lambda option: abs(option[1] - option[0]))
        for place, x in options:
            pair = {x, round(2 * centre - x, 6)}
            apart = all(abs(one - other) >= 2 * ACCESS_HALF + value("met2_space") for one in pair for other in kept)
            if abs(x - place) <= ACCESS_REACH and apart and reachable(canvas, row, x, ACCESS_ROW):
                planned[pin] = (place, x)
                reserve_access(canvas, row, x, ACCESS_ROW)
                kept += sorted(pair)
                break
    return planned


def mirror_partners(gate, spans, centre):
    """{net: its mirror image} among the routed nets whose spans are mirror images about the centre line."""
    pairs = [("TA", "TB"), *gate.tree.mirrors]
    foot = [name for name in spans if name.startswith(gates.FOOT)]
    pairs += [(one, other) for one in foot for other in foot
              if one < other and abs(spans[one][0] + spans[other][0] - 2 * centre) < 1e-6]
    found = {}
    for one, other in pairs:
        if one in spans and other in spans:
            low, high = spans[one]
            if abs(low + spans[other][1] - 2 * centre) < 1e-6 and abs(high + spans[other][0] - 2 * centre) < 1e-6:
                found |= {one: other, other: one}
    return found


def assign_tracks(name, spans, vias, kind, reach, space, partners=None, taken=None):
    """{net: track} with no two nets closer than the met1 spacing on one track, by a depth-first search that takes
    each net's preferred tracks first.

    Via pads on neighbouring tracks come closer than the met1 spacing, so two vias of different nets on
    neighbouring tracks must lie VIA_APART apart.
    """
    order = sorted(spans, key=lambda net: spans[net])
    used = {track: list((taken or {}).get(track, [])) for track in range(len(TRACKS))}
    placed = {track: [] for track in range(len(TRACKS))}
    found = {}
    tries = 0

    def free(track, low, high, via):
        if not all(high + space <= other_low or other_high + space <= low for other_low, other_high in used[track]):
            return False
        neighbours = [x for near in (track - 1, track + 1) for x in placed.get(near, [])]
        return via is None or all(abs(via - x) >= VIA_APART - 1e-9 for x in neighbours)

    def place(at):
        nonlocal tries
        if at == len(order):
            return True
        net = order[at]
        low, high = spans[net][0] - reach, spans[net][1] + reach
        choices = PREFERRED[kind(net)]
        partner = (partners or {}).get(net)
        if partner in found and (spans[partner][1] + 2 * reach + space <= spans[net][0] or spans[net][1] + 2 * reach + space <= spans[partner][0]):
            choices = [found[partner]]
        for track in choices:
            tries += 1
            if tries > SEARCH_LIMIT:
                raise LayoutError(f"{name}: the row 0 track search gave up after {SEARCH_LIMIT} placements")
            via = vias.get(net)
            if free(track, low, high, via):
                used[track].append((low, high))
                placed[track] += [] if via is None else [via]
                found[net] = track
                if place(at + 1):
                    return True
                used[track].pop()
                if via is not None:
                    placed[track].pop()
                del found[net]
        return False

    if not place(0):
        raise LayoutError(f"{name}: the row 0 nets {', '.join(order)} do not fit on {len(TRACKS)} tracks")
    return found


def draw_pins(canvas, tree):
    """One pin on a gate pad of each input, its li1 clear of the neighbouring strips.

    An input with a planned via reaches up from its gate to the top row of the pin grid and along to the via,
    where the top track was kept free. Where that li1 does not fit, or no via was planned, the pin takes the
    first place on the kit's grid beside its gates that clears the strips, one open to a via first.
    """
    row = 0
    for pin, places in tree.gates.items():
        if pin in tree.access:
            place, x = tree.access[pin]
            access = access_li1(canvas, row, place, x)
            if access is not None and reachable(canvas, row, x, ACCESS_ROW, reserved=False):
                canvas.add(row, access)
                canvas.pin(pin, row, label_x(place, x), ACCESS_ROW)
                continue
        found = pin_places(canvas, row, places)
        if not found:
            raise LayoutError(f"{canvas.name}: no pin place on the kit's grid clears the strips beside {pin}'s gates")
        pin_x, y, own, stub = next((place for place in found if reachable(canvas, row, place[0], place[1], reserved=False)), found[0])
        canvas.add(row, own)
        canvas.add(row, stub)
        canvas.pin(pin, row, pin_x, y)


def label_x(place, x):
    """The point of the kit's grid on the stub from place to x nearest the via, or x where the stub holds none."""
    low, high = min(place, x), max(place, x)
    pitch, offset = template.PIN_PITCH[0], template.PIN_OFFSET[0]
    points = [offset + index * pitch for index in range(round((low - offset) / pitch) - 1, round((high - offset) / pitch) + 2)]
    inside = [point for point in points if low - 1e-6 <= point <= high + 1e-6]
    return min(inside, key=lambda point: abs(point - x)) if inside else x


def access_li1(canvas, row, place, x):
    """li1 from a gate pad up to the top row of the pin grid and along to x, or None where it meets other li1."""
    own = Shapes().box("li1", place - HALF_LI1, PAD_LOW, place + HALF_LI1, ACCESS_ROW + HALF_LI1)
    stub = Shapes().box("li1", min(x, place) - HALF_LI1, ACCESS_ROW - HALF_LI1, max(x, place) + HALF_LI1, ACCESS_ROW + HALF_LI1)
    column_strip = Shapes().box("li1", place - HALF_LI1, 0.0, place + HALF_LI1, template.ROW)
    others = canvas.rows[row].region("li1") - column_strip.region("li1")
    near = (own.region("li1") + stub.region("li1")).sized(round(value("li_space") * 1000) - 1)
    return own.add(stub) if (near & others).is_empty() else None


def pin_places(canvas, row, places):
    """(x, y, pad strip, stub) of every pin place on the kit's grid whose li1 clears the neighbouring strips."""
    space = value("li_space")
    drawn = canvas.rows[row].region("li1")
    found = []
    for y, centre in ((y, centre) for y in PIN_ROWS for centre in places):
        options = sorted({template.on_pin_grid(centre + step, y)[0] for step in (-0.23, 0.0, 0.23)}, key=lambda x: abs(x - centre))
        for pin_x in options:
            if abs(pin_x - centre) > 0.24:
                continue
            stub = Shapes().box("li1", min(pin_x, centre) - HALF_LI1, y - HALF_LI1, max(pin_x, centre) + HALF_LI1, y + HALF_LI1)
            own = Shapes().box("li1", centre - HALF_LI1, min(PAD_LOW, y - HALF_LI1), centre + HALF_LI1, max(PAD_TOP, y + HALF_LI1))
            column_strip = Shapes().box("li1", centre - HALF_LI1, 0.0, centre + HALF_LI1, template.ROW)
            others = drawn - column_strip.region("li1")
            near = stub.region("li1").sized(round(space * 1000) - 1)
            if (near & others).is_empty():
                found.append((pin_x, y, own, stub))
    return found
