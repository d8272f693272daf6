"""Cell device lists"""

import dataclasses
import functools
import os
import tempfile
from pathlib import Path

from . import gates, rules

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8_hvt"
MODELS = {NFET: "nfet", PFET: "pfet"}
SUPPLIES = ("VGND", "VNB", "VPB", "VPWR")


class NetlistError(Exception):
    """A device list that the kit or the rule table refuses."""


@dataclasses.dataclass(frozen=True)
class Device:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    width: float
    length: float = 0.15

    @property
    def kind(self):
        return MODELS.get(self.model)

    @property
    def body(self):
        return "VNB" if self.kind == "nfet" else "VPB"

    @property
    def nets(self):
        return (self.drain, self.gate, self.source)


@dataclasses.dataclass
class Cell:
    name: str
    inputs: list
    outputs: list
    devices: list
    about: str = ""

    @property
    def ports(self):
        return [*self.inputs, "CLK", *SUPPLIES, *self.outputs]

    def device(self, name):
        for device in self.devices:
            if device.name == name:
                return device
        raise NetlistError(f"{self.name} has no device {name}")

    def nets(self):
        found = dict.fromkeys(self.ports)
        for device in self.devices:
            found |= dict.fromkeys(device.nets)
        return list(found)


def check(cell):
    """Refuse unknown models, sizes under the rule table and floating nets."""
    problems = []
    for device in cell.devices:
        if device.kind is None:
            problems.append(f"{device.name} uses {device.model}, which is no device of the sky130 kit that kodal draws")
            continue
        least = rules.value(f"{device.kind}_width")
        if device.width < least - 1e-9:
            problems.append(f"{device.name} is {device.width:g} um wide, under the rule table's {least:g} um ({rules.RULES[device.kind + '_width'].kit_rule})")
        if device.length < rules.value("gate_length") - 1e-9:
            problems.append(f"{device.name} is {device.length:g} um long, under the rule table's {rules.value('gate_length'):g} um")
    names = [device.name for device in cell.devices]
    problems += [f"the device name {name} is used twice" for name in sorted({name for name in names if names.count(name) > 1})]
    touched = {net for device in cell.devices for net in device.nets}
    problems += [f"the port {port} reaches no device" for port in cell.ports if port not in touched and port not in ("VNB", "VPB")]
    if problems:
        raise NetlistError(f"{cell.name}: " + "; ".join(problems))
    return cell


def cdl(cell):
    """The schematic as a CDL subcircuit, in the port order of every view."""
    check(cell)
    lines = [f"* {cell.name}: written by kodal.netlist from its device list", f".subckt {cell.name} {' '.join(cell.ports)}"]
    for device in cell.devices:
        lines.append(f"X{device.name} {device.drain} {device.gate} {device.source} {device.body} {device.model} "
                     f"w={device.width:.3f} l={device.length:.3f}")
    lines += [f".ends {cell.name}", ""]
    return "\n".join(lines)


def write_text(path, text):
    """Write through a temporary file, so that a failure leaves no half-written view."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.")
    try:
        with os.fdopen(handle, "w") as stream:
            stream.write(text)
        os.chmod(temporary, 0o644)
        os.replace(temporary, path)
    except BaseException:
        os.unlink(temporary)
        raise


def write_cdl(cell, path):
    write_text(path, cdl(cell))


# Sizes in um

SIZES = {
    "precharge": 0.42,
    "precharge_length": 0.55,
    "latch": 0.42,
    "node_precharge": 0.42,
    "tree": 0.42,
    "foot": 0.74,
    "reset": 0.42,
    "current_source_width": 1.24,
    "current_source_length": 1.9,
    "clock_n": 0.42,
    "clock_p": 0.42,
    "delay_n": 0.42,
    "delay_p": 0.84,
    "sense_n": 0.42,
    "sense_foot": 0.42,
    "sense_p": 1.26,
    "inverter_n": 0.42,
    "inverter_n_length": 0.55,
    "inverter_p": 1.26,
    "delayed_precharge": 0.42,
    "delayed_precharge_length": 0.3,
    "sampling_clock_n": 0.65,
    "sampling_clock_p": 0.84,
    "sampling_tree": 0.65,
    "sampling_foot": 1.2,
    "sampling_source_length": 2.6,
    "gating": 0.42,
    "gating_drive": 0.84,
}


def sense_stage(sizes, output, rail, clock, prefix=None):
    """The clocked sense stage that drives one output from one rail.

    A pfet on the rail pulls the output up as soon as the rail has fallen by about a threshold, with nothing to
    fight it, because the pull-down runs through a foot that the clock opens only in precharge.
    The output is then low through the rail's nfet and the foot until the rail is high again. While the stage
    evaluates, the output that stays low is held only by its own charge.
    """
    prefix = prefix or output.replace("_", "")
    node = f"S{prefix}"
    return [
        Device(f"P{prefix}", PFET, output, rail, "VPWR", sizes["sense_p"]),
        Device(f"N{prefix}", NFET, output, rail, node, sizes["sense_n"]),
        Device(f"F{prefix}", NFET, node, clock, "VGND", sizes["sense_foot"]),
    ]


def dycml_core(sizes, stages=None):
    """Precharge, latch, foot, current source, clock buffer and sense stages shared by every gate.

    The precharge pfets are long, so that a gate's outputs fall late enough after CLK for a flip-flop's stage 1
    to latch them. stages maps each rail to the output that its sense stage drives.
    """
    n, p = NFET, PFET
    rail = {output: name for name, output in (stages or {"TA": "Y", "TB": "Y_N"}).items()}
    return [
        Device("P1", p, "TA", "CLKD", "VPWR", sizes["precharge"], sizes["precharge_length"]),
        Device("P2", p, "TB", "CLKD", "VPWR", sizes["precharge"], sizes["precharge_length"]),
        Device("P3", p, "TA", "TB", "VPWR", sizes["latch"]),
        Device("P4", p, "TB", "TA", "VPWR", sizes["latch"]),
        Device("N1", n, "TS", "CLKD", "TX", sizes["foot"]),
        Device("C1", n, "TX", "VPWR", "TX", sizes["current_source_width"], sizes["current_source_length"]),
        Device("N2", n, "TX", "CLKB", "VGND", sizes["reset"]),
        Device("NCB", n, "CLKB", "CLK", "VGND", sizes["clock_n"]),
        Device("PCB", p, "CLKB", "CLK", "VPWR", sizes["clock_p"]),
        Device("NCD", n, "CLKD", "CLKB", "VGND", sizes["delay_n"]),
        Device("PCD", p, "CLKD", "CLKB", "VPWR", sizes["delay_p"]),
        *sense_stage(sizes, "Y", rail["Y"], "CLKB"),
        *sense_stage(sizes, "Y_N", rail["Y_N"], "CLKB"),
    ]


def oriented(branch, inner):
    """The branch with its drain towards the rails and its source towards TS.

    The layout flips branches to share diffusion along a chain, so the schematic takes its own orientation and
    stays the same whatever the drawing does. Between two inner nodes the one listed first is the drain.
    """
    rank = {net: (0, 0) for net in gates.RAILS} | {net: (1, at) for at, net in enumerate(inner)} | {gates.FOOT: (2, 0)}
    if rank[branch.drain] > rank[branch.source]:
        return dataclasses.replace(branch, drain=branch.source, source=branch.drain)
    return branch


def gate_cell(name, sizes=None):
    """A gate of the family from its description in gates.GATES.

    The branches come in name order and the node precharge pfets in the order of the tree's nodes, so that the
    schematic does not change when the layout reorders a chain.
    """
    if name not in gates.GATES:
        raise NetlistError(f"kodal has no gate {name}")
    gate = gates.check(gates.GATES[name])
    sizes = SIZES | gate.drive | (sizes or {})

    # Tree branches on the cell's pin names
    branches = sorted((oriented(branch, gate.tree.inner) for branch in gate.branches()), key=lambda branch: branch.name)
    tree = [Device(branch.name, NFET, branch.drain, branch.gate, branch.source, sizes["tree"]) for branch in branches]

    # Precharge of each inner node
    tree += [Device(pfet, PFET, node, "CLKD", "VPWR", sizes["node_precharge"]) for pfet, node in gate.tree.nodes]
    return Cell(name, list(gate.pins), list(gate.outputs), dycml_core(sizes, gate.stages) + tree, gate.about)


def flip_flop_stages(sizes, tree_one, tree_two_inputs):
    """Clock buffer and the two DyCML stages of the flip-flops.

    Stage 1 (rails RA, RB) evaluates while CLK is low and drives QC and QD, which are low while CLK is high. It must
    latch before the gate that drives D precharges, so its clock inverter, data devices, foot and current source are
    larger than a gate's. QC and QD come through skewed inverters, not sense stages: once stage 1 has latched, a
    late swap of D pulls the held rail down by some hundreds of mV, which a sense stage would take for a fall.
    Stage 2 (rails TA, TB) evaluates from the CLK rise on QC and QD and drives Q and Q_N through sense stages. Its
    precharge goes through two series pfets on CLK and CLKD, so that Q and Q_N fall two inverter delays after CLK,
    as a gate's outputs do, and a flip-flop that drives another one directly keeps its data until the second one's
    stage 1 has latched.
    """
    n, p = NFET, PFET
    clock = [
        Device("NCB", n, "CLKB", "CLK", "VGND", sizes["sampling_clock_n"]),
        Device("PCB", p, "CLKB", "CLK", "VPWR", sizes["sampling_clock_p"]),
        Device("NCD", n, "CLKD", "CLKB", "VGND", sizes["delay_n"]),
        Device("PCD", p, "CLKD", "CLKB", "VPWR", sizes["delay_p"]),
    ]
    one = [
        Device("P1A", p, "RA", "CLKB", "VPWR", sizes["precharge"]),
        Device("P2A", p, "RB", "CLKB", "VPWR", sizes["precharge"]),
        Device("P3A", p, "RA", "RB", "VPWR", sizes["latch"]),
        Device("P4A", p, "RB", "RA", "VPWR", sizes["latch"]),
        *tree_one,
        Device("N1A", n, "RS", "CLKB", "RX", sizes["sampling_foot"]),
        Device("C1A", n, "RX", "VPWR", "RX", sizes["current_source_width"], sizes["sampling_source_length"]),
        Device("N2A", n, "RX", "CLK", "VGND", sizes["reset"]),
        Device("NQC", n, "QC", "RA", "VGND", sizes["inverter_n"], sizes["inverter_n_length"]),
        Device("PQC", p, "QC", "RA", "VPWR", sizes["inverter_p"]),
        Device("NQD", n, "QD", "RB", "VGND", sizes["inverter_n"], sizes["inverter_n_length"]),
        Device("PQD", p, "QD", "RB", "VPWR", sizes["inverter_p"]),
    ]
    two = [
        Device("P1", p, "HA", "CLK", "VPWR", sizes["delayed_precharge"], sizes["delayed_precharge_length"]),
        Device("P5", p, "TA", "CLKD", "HA", sizes["delayed_precharge"], sizes["delayed_precharge_length"]),
        Device("P2", p, "HB", "CLK", "VPWR", sizes["delayed_precharge"], sizes["delayed_precharge_length"]),
        Device("P6", p, "TB", "CLKD", "HB", sizes["delayed_precharge"], sizes["delayed_precharge_length"]),
        Device("P3", p, "TA", "TB", "VPWR", sizes["latch"]),
        Device("P4", p, "TB", "TA", "VPWR", sizes["latch"]),
        Device("MQC", n, "TA", "QC", "TS", tree_two_inputs),
        Device("MQD", n, "TB", "QD", "TS", tree_two_inputs),
        Device("N1", n, "TS", "CLK", "TX", sizes["foot"]),
        Device("C1", n, "TX", "VPWR", "TX", sizes["current_source_width"], sizes["current_source_length"]),
        Device("N2", n, "TX", "CLKB", "VGND", sizes["reset"]),
        *sense_stage(sizes, "Q", "TA", "CLKB", "Y"),
        *sense_stage(sizes, "Q_N", "TB", "CLKB", "YN"),
    ]
    return clock + one + two


def dff_1(sizes=None):
    """kodal_dff_1: Q = D sampled at the CLK fall, shown while CLK is high."""
    sizes = SIZES | (sizes or {})
    tree = [
        Device("MD", NFET, "RA", "D", "RS", sizes["sampling_tree"]),
        Device("MDN", NFET, "RB", "D_N", "RS", sizes["sampling_tree"]),
    ]
    about = "dual-rail flip-flop in dynamic current mode logic"
    return Cell("kodal_dff_1", ["D", "D_N"], ["Q", "Q_N"], flip_flop_stages(sizes, tree, sizes["tree"]), about)


def dffs_1(sizes=None):
    """kodal_dffs_1: kodal_dff_1 with an active-low synchronous set.

    Stage 1 keeps kodal_dff_1's tree, and the set acts on the gates of its data devices. MD's gate DG is
    NAND(!D, SET_B), an inverter and a NAND gate, and MDN's gate DNG is !NAND(D_N, SET_B), a NAND gate and an
    inverter. While SET_B is low DG is high and DNG low, so stage 1 evaluates to 1 whatever D is. Both paths hold one
    inverter and one NAND gate, and the stage that drives DG or DNG has the wider pfet, so the two gate nodes draw
    alike and the rails carry nothing that kodal_dff_1's do not.
    """
    sizes = SIZES | (sizes or {})
    n, p, w, drive = NFET, PFET, sizes["gating"], sizes["gating_drive"]
    tree = [
        Device("MD", n, "RA", "DG", "RS", sizes["sampling_tree"]),
        Device("MDN", n, "RB", "DNG", "RS", sizes["sampling_tree"]),
    ]
    gating = [
        Device("NID", n, "DI", "D", "VGND", w),
        Device("PID", p, "DI", "D", "VPWR", w),
        Device("NGD", n, "DG", "DI", "DS", w),
        Device("NSD", n, "DS", "SET_B", "VGND", w),
        Device("PGD", p, "DG", "DI", "VPWR", drive),
        Device("PSD", p, "DG", "SET_B", "VPWR", w),
        Device("NGN", n, "DNI", "D_N", "DNS", w),
        Device("NSN", n, "DNS", "SET_B", "VGND", w),
        Device("PGN", p, "DNI", "D_N", "VPWR", w),
        Device("PSN", p, "DNI", "SET_B", "VPWR", w),
        Device("NIN", n, "DNG", "DNI", "VGND", w),
        Device("PIN", p, "DNG", "DNI", "VPWR", drive),
    ]
    about = "dual-rail flip-flop with synchronous set in dynamic current mode logic"
    cell = Cell("kodal_dffs_1", ["D", "D_N", "SET_B"], ["Q", "Q_N"], flip_flop_stages(sizes, tree, sizes["tree"]), about)
    cell.devices += gating
    return cell


CELLS = {name: functools.partial(gate_cell, name) for name in gates.GATES} | {"kodal_dff_1": dff_1, "kodal_dffs_1": dffs_1}


def cell(name, sizes=None):
    """The checked device list of a cell; a gate description that gates refuses comes out as a NetlistError."""
    if name not in CELLS:
        raise NetlistError(f"kodal has no cell {name}; it has {', '.join(CELLS)}")
    try:
        return check(CELLS[name](sizes))
    except gates.GateError as error:
        raise NetlistError(str(error)) from None


def main(argv=None):
    import argparse
    import sys

    parser = argparse.ArgumentParser(description="Write the CDL schematic of kodal cells.")
    parser.add_argument("--out", default="build/cdl", help="folder for CELL.cdl")
    parser.add_argument("cells", nargs="*", default=list(CELLS))
    args = parser.parse_args(argv)

    # Build every schematic before writing any, so that a bad cell leaves no view behind
    try:
        texts = {name: cdl(cell(name)) for name in args.cells}
    except NetlistError as error:
        print(f"netlist: {error}", file=sys.stderr)
        return 1
    for name, text in texts.items():
        path = Path(args.out) / f"{name}.cdl"
        try:
            write_text(path, text)
        except OSError as error:
            print(f"netlist: cannot write {path}: {error.strerror}", file=sys.stderr)
            return 1
        print(f"netlist: wrote {path}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
