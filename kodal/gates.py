"""Gate family descriptions"""

import dataclasses
import itertools

# Rails, foot node and the fixed gate levels of dummy devices
RAILS = ("TA", "TB")
FOOT = "TS"
LEVELS = {"VGND": 0, "VPWR": 1}

# The inverter on TA drives the first output and the one on TB the second
STAGES = {"TA": 0, "TB": 1}


class GateError(Exception):
    """A gate description that does not give a working dual-rail gate."""


@dataclasses.dataclass(frozen=True)
class Branch:
    """One nfet of a tree."""

    name: str
    drain: str
    gate: str
    source: str

    @property
    def ends(self):
        return (self.drain, self.source)


@dataclasses.dataclass(frozen=True)
class Tree:
    """A balanced tree between the rails TA, TB and the foot node TS.

    Each chain is one strip of diffusion, drawn left to right in the order given, so that neighbouring branches
    share a source or drain. Every inner node has a precharge pfet on CLKD, listed as (pfet, node). The real tree
    is the first chain and its mirror the second, drawn reversed, and mirrors pairs each inner node with its
    image, which must match it in capacitance.
    """

    name: str
    inputs: tuple
    chains: tuple
    nodes: tuple
    mirrors: tuple = ()

    @property
    def branches(self):
        return [branch for chain in self.chains for branch in chain]

    @property
    def pins(self):
        return [pin for true in self.inputs for pin in (true, f"{true}_N")]

    @property
    def inner(self):
        return [node for _, node in self.nodes]


@dataclasses.dataclass(frozen=True)
class Gate:
    """One cell of the family: a tree, the names that its pins take in the cell, and its output drive.

    names maps a tree's pin to the cell's pin. A NOR2 is a NAND2 tree with every input exchanged for its complement
    and the outputs exchanged, so it shares the drawing and only its pin names differ.
    """

    name: str
    tree: Tree
    inputs: tuple
    names: dict = dataclasses.field(default_factory=dict)
    outputs: tuple = ("Y", "Y_N")
    drive: dict = dataclasses.field(default_factory=dict)
    about: str = ""

    def net(self, net):
        """The cell's name of a tree net."""
        return self.names.get(net, net)

    @property
    def pins(self):
        return [pin for true in self.inputs for pin in (true, f"{true}_N")]

    @property
    def stages(self):
        """{rail: the cell output that its inverter drives}."""
        order = [self.net(output) for output in ("Y", "Y_N")]
        return {rail: order[index] for rail, index in STAGES.items()}

    def branches(self):
        """The tree's branches with the cell's pin names on their gates."""
        return [dataclasses.replace(branch, gate=self.net(branch.gate)) for branch in self.tree.branches]


def branch(name, drain, gate, source):
    return Branch(name, drain, gate, source)


# Trees

NAND2 = Tree(
    name="nand2",
    inputs=("A", "B"),
    chains=(
        (branch("MB", "TM", "B", "TS"), branch("MBN", "TA", "B_N", "TS"), branch("MAN", "TM", "A_N", "TA"),
         branch("MA", "TB", "A", "TM")),
        (branch("MDA", "TD", "A", "TA"), branch("MDAN", "TB", "A_N", "TD"), branch("MDBN", "TS", "VGND", "TB"),
         branch("MDB", "TD", "VGND", "TS")),
    ),
    nodes=(("PM", "TM"), ("PD", "TD")),
    mirrors=(("TM", "TD"),),
)

AOI21 = Tree(
    name="aoi21",
    inputs=("A1", "A2", "B1"),
    chains=(
        (branch("MB1N", "TM1", "B1_N", "TS"), branch("MB1", "TS", "B1", "TB"), branch("MA2", "TB", "A2", "TM2"),
         branch("MA2N", "TM2", "A2_N", "TA"), branch("MA1N", "TA", "A1_N", "TM1"), branch("MA1", "TM2", "A1", "TM1")),
        (branch("MDA1", "TD1", "A1", "TD2"), branch("MDA1N", "TB", "A1_N", "TD1"), branch("MDA2N", "TD2", "A2_N", "TB"),
         branch("MDA2", "TA", "A2", "TD2"), branch("MDB1", "TS", "VGND", "TA"), branch("MDB1N", "TD1", "VGND", "TS")),
    ),
    nodes=(("PM1", "TM1"), ("PM2", "TM2"), ("PD1", "TD1"), ("PD2", "TD2")),
    mirrors=(("TM1", "TD1"), ("TM2", "TD2")),
)

# Cells: a NOR is the NAND of the complements with the outputs exchanged, and an OAI the same of an AOI
COMPLEMENTS = {"Y": "Y_N", "Y_N": "Y"}


def complemented(tree):
    names = dict(COMPLEMENTS)
    for true in tree.inputs:
        names |= {true: f"{true}_N", f"{true}_N": true}
    return names


# C1 is longer in a gate than in a flip-flop's stage 2, so that the rail falls far enough for the high-threshold
# pull-up of its sense stage early in the evaluation at ss. An AOI21 discharges two inner nodes with its rail, where a
# NAND2 discharges one, so its C1 is longer still. doc/balance.rst gives their NED and swing margin.
NAND2_DRIVE = {"current_source_length": 2.47}
AOI21_DRIVE = {"current_source_length": 4.03}

GATES = {
    "kodal_nand2_1": Gate("kodal_nand2_1", NAND2, ("A", "B"), drive=NAND2_DRIVE,
                          about="dual-rail NAND2 and AND2 in dynamic current mode logic"),
    "kodal_nor2_1": Gate("kodal_nor2_1", NAND2, ("A", "B"), complemented(NAND2), drive=NAND2_DRIVE,
                         about="dual-rail NOR2 and OR2 in dynamic current mode logic"),
    "kodal_aoi21_1": Gate("kodal_aoi21_1", AOI21, ("A1", "A2", "B1"), drive=AOI21_DRIVE,
                          about="dual-rail AOI21 and AO21 in dynamic current mode logic"),
    "kodal_oai21_1": Gate("kodal_oai21_1", AOI21, ("A1", "A2", "B1"), complemented(AOI21), drive=AOI21_DRIVE,
                          about="dual-rail OAI21 and OA21 in dynamic current mode logic"),
}

# Flip-flops: what stage 1 samples at the CLK fall, which stage 2 shows while CLK is high
STATE_NODES = ("IQ", "IQN")
FLIP_FLOPS = {
    "kodal_dff_1": "D",
    "kodal_dffs_1": "D | !SET_B",
}


# Switch-level walk

def conducting(branches, levels):
    """Groups of nets joined by the branches that conduct at the given pin levels."""
    parent = {}

    def root(net):
        parent.setdefault(net, net)
        while parent[net] != net:
            parent[net] = parent[parent[net]]
            net = parent[net]
        return net

    for item in branches:
        root(item.drain), root(item.source)
        level = LEVELS.get(item.gate, levels.get(item.gate))
        if level is None:
            raise GateError(f"{item.name} has its gate on {item.gate}, which is no pin of the gate")
        if level:
            parent[root(item.drain)] = root(item.source)
    return root


def discharged(gate, levels):
    """The rail that TS joins at these pin levels, or None where it joins neither."""
    root = conducting(gate.branches(), levels)
    joined = [rail for rail in RAILS if root(rail) == root(FOOT)]
    if len(joined) > 1:
        raise GateError(f"{gate.name}: {describe(levels)} joins TS to both rails")
    return joined[0] if joined else None


def describe(levels):
    return " ".join(f"{pin}={level}" for pin, level in levels.items())


def valid_vectors(gate):
    """Pin levels of every vector in which each pair holds one 1."""
    for bits in itertools.product((0, 1), repeat=len(gate.inputs)):
        levels = {}
        for true, bit in zip(gate.inputs, bits):
            levels |= {true: bit, f"{true}_N": 1 - bit}
        yield levels


def all_levels(gate):
    """Pin levels of every vector, null and illegal pairs included."""
    for bits in itertools.product((0, 1), repeat=len(gate.pins)):
        yield dict(zip(gate.pins, bits))


def paths(gate, rail):
    """Sets of gate pins along each simple path from TS to the rail that avoids the other rail."""
    other = next(name for name in RAILS if name != rail)
    found = []

    def walk(net, used, pins):
        if net == rail:
            found.append(frozenset(pins))
            return
        for item in gate.branches():
            if item.name in used or net not in item.ends or LEVELS.get(item.gate) == 0:
                continue
            onward = item.source if item.drain == net else item.drain
            if onward == other or onward == FOOT:
                continue
            walk(onward, used | {item.name}, pins | ({item.gate} - set(LEVELS)))

    walk(FOOT, frozenset(), frozenset())
    return found


def products(gate, rail):
    """The smallest sum of products of pins that joins TS to the rail, each product free of a pin and its complement."""
    kept = {product for product in paths(gate, rail)
            if not any(pin in product and f"{pin}_N" in product for pin in gate.inputs)}
    least = [product for product in kept if not any(other < product for other in kept)]
    order = {pin: at for at, pin in enumerate(gate.pins)}
    return sorted((sorted(product, key=order.get) for product in least), key=lambda product: (len(product), [order[pin] for pin in product]))


def expression(terms):
    """A Liberty function, CLK and the sum of products."""
    if not terms:
        return "0"
    texts = [" & ".join(term) for term in terms]
    if len(texts) == 1:
        return f"CLK & {texts[0]}"
    return "CLK & (" + " | ".join(text if len(term) == 1 else f"({text})" for term, text in zip(terms, texts)) + ")"


def truth(terms, levels):
    return int(any(all(levels[pin] for pin in term) for term in terms))


def check(gate):
    """Refuse unknown pins, trees that leave a vector undecided or decide it both ways, and trees in which two
    vectors discharge different numbers of nodes or device terminals."""
    known = set(gate.tree.pins) | set(LEVELS)
    for item in gate.tree.branches:
        if item.gate not in known:
            raise GateError(f"{gate.name}: {item.name} has its gate on {item.gate}, which is no pin of the {gate.tree.name} tree")
    nets = {net for item in gate.tree.branches for net in item.ends}
    for net in [*RAILS, FOOT]:
        if net not in nets:
            raise GateError(f"{gate.name}: no branch of the tree reaches {net}")
    floating = sorted(nets - set(RAILS) - {FOOT} - set(gate.tree.inner))
    if floating:
        raise GateError(f"{gate.name}: the inner nodes {', '.join(floating)} have no precharge pfet")
    for true in gate.inputs:
        for pin in (true, f"{true}_N"):
            if pin not in gate.pins or gate.pins.count(pin) != 1:
                raise GateError(f"{gate.name}: the pin {pin} is given twice")
    if sorted(gate.net(pin) for pin in gate.tree.pins) != sorted(gate.pins):
        raise GateError(f"{gate.name}: the pins {', '.join(gate.tree.pins)} of the tree do not map onto {', '.join(gate.pins)}")
    reached = set()
    for levels in valid_vectors(gate):
        rail = discharged(gate, levels)
        if rail is None:
            raise GateError(f"{gate.name}: at {describe(levels)} no path joins TS to either rail")
        reached.add(rail)

    # Refuse a gate that never discharges one rail, whose output would stay low
    for rail in RAILS:
        if rail not in reached:
            raise GateError(f"{gate.name}: no valid vector joins TS to {rail}, so {gate.stages[rail]} never rises")
    for rail in RAILS:
        terms = products(gate, rail)
        for levels in all_levels(gate):
            joined = conducting(gate.branches(), levels)
            if (joined(rail) == joined(FOOT)) != bool(truth(terms, levels)) and all(
                    not (levels[true] and levels[f"{true}_N"]) for true in gate.inputs):
                raise GateError(f"{gate.name}: at {describe(levels)} {rail} reaches TS through the other rail")

    # Refuse a tree whose vectors discharge unequal capacitance
    loads = {}
    for levels in valid_vectors(gate):
        loads.setdefault(discharged_load(gate, levels), levels)
    if len(loads) > 1:
        (least, low), (most, high) = min(loads.items()), max(loads.items())
        raise GateError(f"{gate.name}: the tree is not balanced; {describe(low)} discharges {least[0]} nodes and "
                        f"{least[1]} device terminals, {describe(high)} {most[0]} and {most[1]}")
    return gate


def discharged_load(gate, levels):
    """(nets, device terminals) that join TS at these levels, each inner node's precharge pfet counted."""
    root = conducting(gate.branches(), levels)
    joined = {net for item in gate.tree.branches for net in item.ends if root(net) == root(FOOT)}
    terminals = sum(net in joined for item in gate.tree.branches for net in item.ends)
    terminals += sum(node in joined for node in gate.tree.inner)
    return len(joined), terminals


def functions(name):
    """{output: Liberty function} of a cell, derived from its tree for a gate."""
    if name in FLIP_FLOPS:
        return {"Q": f"CLK & {STATE_NODES[0]}", "Q_N": f"CLK & {STATE_NODES[1]}"}
    if name not in GATES:
        raise GateError(f"kodal has no cell {name}")
    gate = check(GATES[name])
    rails = {output: rail for rail, output in gate.stages.items()}
    return {output: expression(products(gate, rails[output])) for output in gate.outputs}


def next_state(name):
    """The value that a flip-flop samples, or None for a gate."""
    return FLIP_FLOPS.get(name)


def legal(name):
    """Input levels that signoff may drive: no pair with both pins high."""
    if name not in GATES:
        raise GateError(f"kodal has no gate {name}")
    gate = GATES[name]
    return " & ".join(f"!({true} & {true}_N)" for true in gate.inputs)


PRECHARGE = "!CLK"
