"""Gate family placement and wiring"""

import dataclasses
import functools

from .. import gates, netlist, template
from ..canvas import Canvas
from ..pcells import LayoutError, Shapes, cut_row, fet_chain, fingers, poly_contact, via_pad, via_stack
from ..rules import value
from ..template import GATE_CONTACT_Y, LI1_FLOOR, NDIFF_BOTTOM, NDIFF_TOP, PDIFF_BOTTOM, PDIFF_TOP, TRACKS
from .common import (COLUMN, LATCH_BOTTOM, LATCH_CONTACT_Y, MARGIN, PAD_LOW, PITCH, Foot, column, gap_pad, gate_poly,
                     separation, track_clearance)

HALF_LI1 = value("li_width") / 2
PAD_TOP = GATE_CONTACT_Y + 0.165

# Rows of the kit's pin grid at which an input pin may sit, tried in turn
PIN_ROWS = (1.53, 1.87, 1.19, 2.21)

# Track order that each kind of row 0 net tries first
PREFERRED = {"input": (2, 3, 1, 4, 0), "rail": (4, 1, 3, 0, 2), "node": (0, 3, 1, 4, 2)}

# Track order of TS's via stacks, and the most placements that the track search may try
PREFERRED["foot"] = (0, 1, 3, 4, 2)
SEARCH_LIMIT = 200000

# Least distance between vias of two nets on neighbouring row 0 tracks: two via pads and the met1 spacing
VIA_PAD = value("via_size") / 2 + value("met1_via_enclosure_end")
VIA_APART = 2 * VIA_PAD + value("met1_space")

# Placement grid of the crossings, and how many steps of it a crossing may lie outside its row 1 wiring
GRID = 0.005
CROSSING_REACH = 600

# Row 1 tracks that a node may take to its precharge pfet; track 3 carries CLKD along the whole row
NODE_TRACKS = (2, 4)


def draw(name, sizes=None):
    """The gate drawn from its description at the netlist's sizes, or at sizes changed from them."""
    gate = gates.GATES[name]
    cell = netlist.cell(name, sizes)
    canvas = Canvas(name)
    n_most = NDIFF_TOP - NDIFF_BOTTOM
    p_most = PDIFF_TOP - PDIFF_BOTTOM

    # Row 0: tree chains, then the output inverters
    tree = draw_tree(canvas, cell, gate, n_most)
    outputs = draw_outputs(canvas, cell, gate, tree.right + COLUMN, n_most, p_most)

    # Row 1: clock buffer, current source and foot, with the latch and node pfets above the source
    clock = draw_clock(canvas, cell, n_most, p_most)
    left_nodes, right_nodes = sides(gate, tree)
    room = latch_room(cell, left_nodes, right_nodes)
    source = draw_source(canvas, cell, clock(4) + separation() + max(0.0, room - PITCH), n_most)
    latch = draw_latch(canvas, cell, source.contacts[1], left_nodes, right_nodes)
    tie_source(canvas, cell, source, latch)
    foot = draw_foot(canvas, cell, source.contacts[-1])
    canvas.track(1, 3, clock(0), foot.pad)

    # Crossings between the rows, then the row 0 wiring that reaches them
    crossings = draw_crossings(canvas, tree, latch, foot)
    route_tree(canvas, tree, outputs, crossings)
    draw_pins(canvas, tree)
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
    right: float
    foot: list
    dummies: list


def draw_tree(canvas, cell, gate, most):
    """The tree's chains in row 0, a diffusion gap apart, each branch on the contacted pitch."""
    row = 0
    x = functools.partial(column, MARGIN)
    start = 0
    nets, pads, foot, dummies = {}, {}, [], []
    for chain in gate.tree.chains:
        names = [item.name for item in chain]
        check_chain(cell.name, chain)
        sizes = [cell.device(name).width for name in names]
        for name, size in zip(names, sizes):
            if size > most + 1e-9:
                raise LayoutError(f"{cell.name}: {name} is {size:g} um wide, over the {most:g} um band it is drawn in as one finger")
        drawn = fet_chain(x(start), [cell.device(name).length for name in names], sizes, NDIFF_BOTTOM, PITCH, LI1_FLOOR)
        if abs(drawn.contacts[-1] - x(start + 2 * len(chain))) > 1e-6:
            raise LayoutError(f"{cell.name}: the tree is drawn for gates on the contacted pitch, and a tree device is longer")
        canvas.add(row, drawn.shapes)
        for centre, length in drawn.gates:
            gate_poly(canvas, row, centre, length, drawn.top, PAD_LOW + 0.05)

        # Contacts and gates by net
        for place, net in zip(drawn.contacts, contact_nets(chain)):
            if net == gates.FOOT:
                foot.append(place)
            else:
                nets.setdefault(net, []).append(Point(place, "diff"))
        for (centre, _), name in zip(drawn.gates, names):
            pin = cell.device(name).gate
            if pin in gates.LEVELS:
                dummies.append(centre)
            else:
                pads.setdefault(pin, []).append(centre)
        start += 2 * len(chain) + round(separation() / COLUMN)

    # Dummy gates tied down to VGND
    for centre in dummies:
        gap_pad(canvas, row, centre, down=0.0)

    # Inputs with several gates on poly over the empty p band, or on met1 where their spans cross
    on_poly = route_poly(canvas, pads)
    for pin, places in pads.items():
        if pin in on_poly:
            for place in places:
                gap_pad(canvas, row, place)
        else:
            nets[pin] = [Point(place, "gate") for place in places]
    right = x(start - round(separation() / COLUMN))
    return Tree(nets, pads, right, foot, dummies)


def poly_levels():
    """Heights of the poly lines above the tree's gate pads, one poly spacing apart, within the p band."""
    half = value("poly_width") / 2
    step = value("poly_width") + value("poly_space")
    first = PAD_TOP + value("poly_space") + half
    count = int((PDIFF_TOP - half - first) / step + 1e-9) + 1
    return [first + step * index for index in range(count)]


def route_poly(canvas, pads):
    """Join the gates of each input by a poly line at one of the levels above the pads.

    A gate's poly rises from its pad to its own line, so a line may pass over another input's gates only where
    that input's line is lower and lies wholly inside it. Returns the inputs so joined.
    """
    row = 0
    half = value("poly_width") / 2
    space = value("poly_space")
    levels = poly_levels()
    spans = {pin: (min(places), max(places)) for pin, places in pads.items() if len(places) > 1}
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
    return set(placed)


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


def sides(gate, tree):
    """Inner nodes split between the latch's two ends by where they lie in the tree, the outermost first."""
    centres = {}
    for node in gate.tree.inner:
        places = [point.x for point in tree.nets.get(node, [])]
        if not places:
            raise LayoutError(f"{gate.name}: the inner node {node} reaches no contact of the tree")
        centres[node] = sum(places) / len(places)
    order = sorted(gate.tree.nodes, key=lambda item: centres[item[1]])
    half = len(order) // 2
    return order[:half], order[half:][::-1]


# Output inverters

@dataclasses.dataclass
class Outputs:
    pads: dict


def stage_devices(cell, rail):
    """The nfet and pfet of the inverter on a rail."""
    found = {device.kind: device for device in cell.devices
             if device.gate == rail and device.name in ("NY", "PY", "NYN", "PYN")}
    if set(found) != {"nfet", "pfet"}:
        raise LayoutError(f"{cell.name}: no output inverter has its gate on {rail}")
    return found["nfet"], found["pfet"]


def two_fingers(cell, device, most):
    count, finger = fingers(device.width, most)
    if count != 2:
        raise LayoutError(f"{cell.name}: {device.name} needs {count} fingers of {finger:g} um, and the cell is drawn for two")
    if finger < value(f"{device.kind}_width") - 1e-9:
        raise LayoutError(f"{cell.name}: {device.name} would need fingers of {finger:g} um, under the rule table")
    return finger


def draw_outputs(canvas, cell, gate, origin, n_most, p_most):
    """Output inverters in row 0: the one on TB on the left and the one on TA on the right, each p two fingers."""
    row = 0
    (left_n, left_p), (right_n, right_p) = stage_devices(cell, "TB"), stage_devices(cell, "TA")
    finger = two_fingers(cell, left_p, p_most)
    if abs(two_fingers(cell, right_p, p_most) - finger) > 1e-9:
        raise LayoutError(f"{cell.name}: the output pfets differ in size, and the cell draws them alike")
    for device in (left_n, right_n):
        if device.width > n_most + 1e-9:
            raise LayoutError(f"{cell.name}: {device.name} is {device.width:g} um wide, over the {n_most:g} um band")
    lengths = [left_n.length, right_n.length]

    # The right pfet's drain sits over the right nfet's drain and the left's over the left's
    left = fet_chain(origin, [left_p.length] * 2, finger, PDIFF_BOTTOM, PITCH)
    gap = value("licon_size") + 2 * value("licon_diff_enclosure_end") + value("diff_space")
    contact_gate = value("licon_gate_space") + value("licon_size") / 2
    shift = max(left.contacts[-1] - origin + gap, 2 * (max(lengths) + 2 * contact_gate), PITCH * 2)
    right = fet_chain(origin + shift, [right_p.length] * 2, finger, PDIFF_BOTTOM, PITCH)
    nfets = fet_chain(left.contacts[1], lengths, [left_n.width, right_n.width], NDIFF_BOTTOM, shift / 2, LI1_FLOOR)
    if abs(nfets.contacts[2] - right.contacts[1]) > 1e-6:
        raise LayoutError(f"{cell.name}: the right nfet's drain at {nfets.contacts[2]:g} misses its pfet's at {right.contacts[1]:g}")
    pfets = (left, right)
    canvas.add(row, nfets.shapes)
    for chain in pfets:
        canvas.add(row, chain.shapes)

    # Shared gate poly and pads, TB on the left and TA on the right
    pads = {}
    for (centre, length), chain, pad, rail in zip(nfets.gates, pfets, (1, 0), ("TB", "TA")):
        gate_poly(canvas, row, centre, length, nfets.top, PAD_TOP)
        for finger_x, finger_length in chain.gates:
            gate_poly(canvas, row, finger_x, finger_length, PAD_LOW, PDIFF_BOTTOM)
        low = min(centre - length / 2, chain.gates[0][0] - chain.gates[0][1] / 2)
        high = max(centre + length / 2, chain.gates[1][0] + chain.gates[1][1] / 2)
        canvas.poly(row, low, PAD_LOW, high, PAD_TOP)
        pads[rail] = chain.gates[pad][0]

    # Outputs join n and p drains; supplies go to the rails
    left_x, ground_x, right_x = nfets.contacts
    for x in (left_x, right_x):
        canvas.strip(row, x, 0.28, right.top - 0.05)
    canvas.strip(row, ground_x, 0.0, 0.5)
    for chain in pfets:
        for x in (chain.contacts[0], chain.contacts[2]):
            canvas.strip(row, x, 1.5, template.ROW)

    # Output pins on the nearest point of the kit grid
    for x, rail in ((left_x, "TB"), (right_x, "TA")):
        pin_x, pin_y = template.on_pin_grid(x, 0.51)
        canvas.li1(row, min(x, pin_x) - HALF_LI1, pin_y - HALF_LI1, max(x, pin_x) + HALF_LI1, pin_y + HALF_LI1)
        canvas.pin(gate.stages[rail], row, pin_x, pin_y)
    return Outputs(pads)


# Row 1

def draw_clock(canvas, cell, n_most, p_most):
    """Clock buffer in row 1: CLKD NCD VGND NCB CLKB, with PCD and PCB on the same poly."""
    row = 1
    x = functools.partial(column, MARGIN)
    n_names, p_names = ["NCD", "NCB"], ["PCD", "PCB"]
    n_chain = fet_chain(x(0), [cell.device(name).length for name in n_names],
                        one_finger(cell, n_names, n_most), NDIFF_BOTTOM, PITCH, LI1_FLOOR)
    p_chain = fet_chain(x(0), [cell.device(name).length for name in p_names],
                        one_finger(cell, p_names, p_most), PDIFF_BOTTOM, PITCH)
    if abs(n_chain.contacts[-1] - x(4)) > 1e-6 or abs(p_chain.contacts[-1] - x(4)) > 1e-6:
        raise LayoutError(f"{cell.name}: the clock buffer is drawn for gates on the contacted pitch, and a clock device is longer")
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
    canvas.li1(row, x(3) - 0.25, GATE_CONTACT_Y - 0.085, x(3) + HALF_LI1, GATE_CONTACT_Y + 0.115)
    pin_x, pin_y = template.on_pin_grid(x(3) - 0.1, template.local_y(1, 1.19))
    canvas.pin("CLK", row, pin_x, template.local_y(1, pin_y))
    return x


def one_finger(cell, names, most):
    sizes = [cell.device(name).width for name in names]
    for name, size in zip(names, sizes):
        if size > most + 1e-9:
            raise LayoutError(f"{cell.name}: {name} is {size:g} um wide, over the {most:g} um band it is drawn in as one finger")
    return sizes


@dataclasses.dataclass
class Source:
    contacts: list
    left: float
    right: float
    bottom: float


def draw_source(canvas, cell, start, most):
    """N2 and the two fingers of C1 in row 1: VGND N2 TX C1 TX C1 TX."""
    row = 1
    finger = two_fingers(cell, cell.device("C1"), most)
    n2 = cell.device("N2")
    source = cell.device("C1")
    chain = fet_chain(start, [n2.length, source.length, source.length],
                      [n2.width, finger, finger], NDIFF_BOTTOM, PITCH, LI1_FLOOR)
    canvas.add(row, chain.shapes)
    ground_x, *tx = chain.contacts
    (n2_x, n2_length), *fingers_at = chain.gates

    # N2 gate on CLKB, track 0
    gate_poly(canvas, row, n2_x, n2_length, NDIFF_BOTTOM, PAD_LOW + 0.05)
    gap_pad(canvas, row, n2_x, down=TRACKS[0] - 0.085)
    canvas.mcon(row, n2_x, 0)
    canvas.track(row, 0, column(MARGIN, 4), n2_x)
    canvas.strip(row, ground_x, 0.0, 0.5)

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
    size = value("licon_size")
    pad_low = LATCH_CONTACT_Y - size / 2 - value("li_licon_enclosure")
    pad_high = LATCH_CONTACT_Y + size / 2 + value("li_licon_enclosure")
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

        # Raised gate pads; psdm and npc reshaped around them
        for centre, length in chain.gates:
            canvas.add(row, poly_contact(centre, LATCH_CONTACT_Y))
            gate_poly(canvas, row, centre, length, LATCH_CONTACT_Y, LATCH_BOTTOM)
            canvas.strip(row, centre, pad_low, pad_high)
        first, last = chain.gates[0][0], chain.gates[-1][0]
        clear = size / 2 + value("poly_licon_psdm_space")
        canvas.rows[row].box("npc", first - size / 2 - value("npc_enclosure"), template.NPC_BAND[1],
                             last + size / 2 + value("npc_enclosure"), LATCH_CONTACT_Y + size / 2 + value("npc_enclosure"))
        canvas.holes.append((row, first - clear, template.PSDM_BOTTOM, last + clear, LATCH_CONTACT_Y + clear))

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


def tie_source(canvas, cell, source, latch):
    """Tie C1's gate bar up to VPWR through every latch VPWR column that lands on the bar clear of TX."""
    row = 1
    half_pad = value("licon_size") / 2 + value("licon_poly_enclosure_side")
    clearance = value("li_width") + value("li_space")
    ties = [x for x in latch.supply
            if source.left + half_pad <= x <= source.right - half_pad
            and all(abs(x - contact) >= clearance - 1e-9 for contact in source.contacts[1:])]
    if not ties:
        raise LayoutError(f"{cell.name}: no VPWR column of the latch lands on C1's gate between {source.left:g} and {source.right:g}")
    for x in ties:
        canvas.add(row, poly_contact(x, GATE_CONTACT_Y))
        canvas.poly(row, x - half_pad, source.bottom, x + half_pad, GATE_CONTACT_Y)
        canvas.strip(row, x, PAD_LOW, template.ROW)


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
        low = source_end - HALF_LI1 if y == source_y else places[0] - size / 2 - reach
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


# Crossings between the rows

@dataclasses.dataclass
class Crossing:
    x: float
    row_track: int


def draw_crossings(canvas, tree, latch, foot):
    """met2 from row 0 to row 1 for TS, TA, TB and every inner node, each at the free x nearest its devices.

    Each crossing's met2 is drawn from the top of row 0's lowest track, and route_tree adds the vias in row 0 once
    the tracks are known.
    """
    half = value("met2_width") / 2
    clearance = track_clearance()
    crossings = {}

    # TS from every tree contact along the bottom to N1's drain; route_tree adds each contact's via stack
    pad = value("via_size") / 2 + value("met2_via_enclosure")
    for x in tree.foot:
        canvas.reserved.box("met2", x - pad, 0.03, x + pad, TRACKS[-1] + VIA_PAD)

    def ts_shapes(x):
        shapes = Shapes().box("met2", x - half, 0.03, x + half, template.local_y(1, foot.drain_y))
        return shapes.add(via_pad(x, foot.drain_y, vertical=True).transformed(template.mirror(1)))
    reach = value("mcon_size") / 2
    ts_x = canvas.free_place("the TS crossing", ts_shapes, foot.left + reach, foot.right - reach, (foot.left + foot.right) / 2)
    canvas.cell.add(ts_shapes(ts_x))
    places = tree.foot + [ts_x]
    canvas.met2_cell(min(places) - half, 0.03, max(places) + half, 0.17)
    canvas.add(1, via_stack(ts_x, foot.drain_y))

    # TA and TB on their cross-coupling tracks, then every inner node beside its pfet's contact
    reach = value("mcon_size") / 2 + value("met1_mcon_enclosure_end")
    taken = {2: [("TA", latch.ta[0] - reach, latch.ta[1] + reach)], 4: [("TB", latch.tb[0] - reach, latch.tb[1] + reach)]}
    crossings["TA"] = cross(canvas, "TA", latch.ta, (2,), taken, clearance)
    crossings["TB"] = cross(canvas, "TB", latch.tb, (4,), taken, clearance)
    for node, places in latch.contacts.items():
        if node in ("TA", "TB"):
            continue
        crossing = cross(canvas, node, (places[0], places[0]), NODE_TRACKS, taken, clearance)
        canvas.strip(1, places[0], TRACKS[crossing.row_track] - 0.085, LATCH_BOTTOM + 0.1)
        canvas.mcon(1, places[0], crossing.row_track)
        crossings[node] = crossing
    return crossings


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

def route_tree(canvas, tree, outputs, crossings):
    """Give every row 0 net with more than one end a track, then draw its strips, mcons, met1 and crossing via."""
    row = 0
    reach = value("via_size") / 2 + value("met1_via_enclosure_end")
    space = value("met1_space")
    nets = {name: list(points) for name, points in tree.nets.items()}
    for rail, x in outputs.pads.items():
        nets.setdefault(rail, []).append(Point(x, "pad"))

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
    tracks = assign_tracks(canvas.name, spans, vias, kind, reach, space)

    # Strips, mcons and met1 of every routed net
    for name, track in tracks.items():
        y = TRACKS[track]
        if kind(name) == "foot":
            x = spans[name][0]
            canvas.strip(row, x, 0.28, y + 0.085)
            canvas.add(row, via_stack(x, y))
            canvas.met2(row, x, 0.03, y)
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


def assign_tracks(name, spans, vias, kind, reach, space):
    """{net: track} with no two nets closer than the met1 spacing on one track, by a depth-first search that takes
    each net's preferred tracks first.

    Via pads on neighbouring tracks come closer than the met1 spacing, so two vias of different nets on
    neighbouring tracks must lie VIA_APART apart.
    """
    order = sorted(spans, key=lambda net: spans[net])
    used = {track: [] for track in range(len(TRACKS))}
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
        for track in PREFERRED[kind(net)]:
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
    """One pin on a gate pad of each input, on the kit's grid, its li1 clear of the neighbouring strips."""
    row = 0
    space = value("li_space")
    for pin, places in tree.gates.items():
        for y, centre in ((y, centre) for y in PIN_ROWS for centre in places):
            drawn = canvas.rows[row].region("li1")
            options = sorted({template.on_pin_grid(centre + step, y)[0] for step in (-0.23, 0.0, 0.23)}, key=lambda x: abs(x - centre))
            for pin_x in options:
                if abs(pin_x - centre) > 0.24:
                    continue
                stub = Shapes().box("li1", min(pin_x, centre) - HALF_LI1, y - HALF_LI1, max(pin_x, centre) + HALF_LI1, y + HALF_LI1)
                own = Shapes().box("li1", centre - HALF_LI1, min(PAD_LOW, y - HALF_LI1), centre + HALF_LI1, max(PAD_TOP, y + HALF_LI1))
                column_strip = Shapes().box("li1", centre - HALF_LI1, 0.0, centre + HALF_LI1, template.ROW)
                others = drawn - column_strip.region("li1")
                near = stub.region("li1").sized(round(space * 1000) - 1)
                if not (near & others).is_empty():
                    continue
                canvas.add(row, own)
                canvas.add(row, stub)
                canvas.pin(pin, row, pin_x, y)
                break
            else:
                continue
            break
        else:
            raise LayoutError(f"{canvas.name}: no pin place on the kit's grid clears the strips beside {pin}'s gates")
