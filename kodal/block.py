"""Block of every row cell"""

import argparse
import dataclasses
import json
import re
import sys
from pathlib import Path

from . import gates, liberty, netlist

TOP = "kodal_block"

# Kit cell that buffers SET_B, so that a kit logic cell shares the rows with kodal cells
SET_BUFFER = ("sky130_fd_sc_hd__buf_2", "A", "X")
SUPPLY_USES = {"POWER", "GROUND"}

# Share of a flip-flop output's max_capacitance that a gate pin may take; the wire takes the rest. Where each
# launch flip-flop fed two or three pins across the block, the wires passed the limit.
LOAD_SHARE = 0.5


class BlockError(Exception):
    """A block netlist that cannot be written."""


def lef_pins(path):
    """{pin: (direction, use)} of the one macro in a kodal LEF file."""
    text = Path(path).read_text()
    pins = {}
    for name, body in re.findall(r"^\s*PIN (\S+)\s*\n(.*?)^\s*END \1\b", text, re.M | re.S):
        direction = re.search(r"DIRECTION (\w+)", body)
        use = re.search(r"USE (\w+)", body)
        if not direction or not use:
            raise BlockError(f"{path}: pin {name} has no DIRECTION or USE")
        pins[name] = (direction[1], use[1])
    if not pins:
        raise BlockError(f"{path} holds no pin")
    return pins


def signal_pins(path):
    return {name: direction for name, (direction, use) in lef_pins(path).items() if use not in SUPPLY_USES}


def role(name):
    if name in gates.GATES:
        return "gate"
    if name in gates.FLIP_FLOPS:
        return "flip_flop"
    raise BlockError(f"kodal has no row cell {name}; it has {', '.join(netlist.CELLS)}")


def plan(cells, loads, limit):
    """Instances of the pipeline: launch flip-flops, one instance of each gate, and a capture flip-flop for each gate.

    Each entry is (instance, cell, {pin: net}). loads gives each gate input's capacitance and limit the least
    max_capacitance of a flip-flop output, both in pF. Each launch flip-flop feeds one input pair, which keeps
    its wire short, and that pair may take at most LOAD_SHARE of the limit, which leaves the rest to the wire.
    Every gate thus sees independent inputs. Kinds of flip-flop take turns in both ranks.
    """
    kinds = {name: role(name) for name in cells}
    logic = [name for name in cells if kinds[name] == "gate"]
    registers = [name for name in cells if kinds[name] == "flip_flop"]
    if not logic or not registers:
        raise BlockError("the block needs at least one gate and one flip-flop")

    def register(cell, data, output):
        pins = {"D": data, "D_N": f"{data}_n"}
        if "SET_B" in re.findall(r"\w+", gates.FLIP_FLOPS[cell]):
            pins["SET_B"] = "set_b_buffered"
        return pins | {"CLK": "clk", "Q": output, "Q_N": f"{output}_n"}

    # Give each gate input pair a launch flip-flop of its own, within the load budget
    budget = LOAD_SHARE * limit
    feeds = {}
    for number, cell in enumerate(logic):
        for true in gates.GATES[cell].inputs:
            pins = (true, f"{true}_N")
            if any(pin not in loads.get(cell, {}) for pin in pins):
                raise BlockError(f"the Liberty file gives no capacitance of {cell} {' or '.join(pins)}")
            load = max(loads[cell][pin] for pin in pins)
            if load > budget:
                raise BlockError(f"{cell} {true} loads {load * 1000:g} fF, over the {budget * 1000:g} fF that a launch flip-flop may drive")
            feeds[number, true] = len(feeds)
    launches = len(feeds)
    if launches + len(logic) < 2 * len(registers):
        raise BlockError(f"{launches} launch and {len(logic)} capture flip-flops cannot use all {len(registers)} kinds")

    # Place the launch rank
    instances = []
    for index in range(launches):
        cell = registers[index % len(registers)]
        instances.append((f"launch{index}", cell, register(cell, f"in{index}", f"l{index}")))

    # Place one instance of each gate on its launch flip-flops
    for number, cell in enumerate(logic):
        pins = {"CLK": "clk"}
        for true in gates.GATES[cell].inputs:
            source = feeds[number, true]
            pins |= {true: f"l{source}", f"{true}_N": f"l{source}_n"}
        pins |= {"Y": f"y{number}", "Y_N": f"y{number}_n"}
        instances.append((f"gate{number}_{cell.removeprefix('kodal_')}", cell, pins))

    # Place the capture rank, starting with the other kind so that both ranks mix
    for number, cell in enumerate(logic):
        kind = registers[(number + launches) % len(registers)]
        instances.append((f"capture{number}", kind, register(kind, f"y{number}", f"out{number}")))
    return instances


def liberty_loads(lib, cells):
    """({cell: {input: capacitance}}, least max_capacitance of a flip-flop output), in pF, from the Liberty file."""
    loads, limits = {}, []
    for group in liberty.read(lib).all("cell"):
        if group.name not in cells:
            continue
        for pin in group.all("pin"):
            if pin.get("direction") == "input" and pin.get("capacitance") is not None:
                loads.setdefault(group.name, {})[pin.name] = float(pin.get("capacitance"))
            if group.name in gates.FLIP_FLOPS and pin.get("direction") == "output" and pin.get("max_capacitance"):
                limits.append(float(pin.get("max_capacitance")))
    if not limits:
        raise BlockError(f"{lib} gives no max_capacitance of a flip-flop output")
    return loads, min(limits)


def check_views(cells, lef, gds, lib):
    """Every view that the flow reads, for every cell used; the Liberty file must describe each cell."""
    missing = []
    for cell in cells:
        missing += [str(path) for path in (Path(lef) / f"{cell}.lef", Path(gds) / f"{cell}.gds") if not path.is_file()]
    if not Path(lib).is_file():
        missing.append(str(lib))
    if missing:
        raise BlockError(f"missing views: {', '.join(missing)}")
    described = {group.name for group in liberty.read(lib).all("cell")}
    if absent := [cell for cell in cells if cell not in described]:
        raise BlockError(f"{lib} describes no {', '.join(absent)}")


def check_connected(instances, lef):
    """Every signal pin of every instance has a net, and no net names a pin that the cell lacks."""
    for instance, cell, pins in instances:
        wanted = signal_pins(Path(lef) / f"{cell}.lef")
        if open_pins := sorted(set(wanted) - set(pins)):
            raise BlockError(f"{instance} ({cell}) leaves {', '.join(open_pins)} unconnected")
        if strange := sorted(set(pins) - set(wanted)):
            raise BlockError(f"{instance} ({cell}) has no pin {', '.join(strange)}")


def verilog(instances):
    """The block as structural Verilog."""
    logic = [pins for _, cell, pins in instances if cell in gates.GATES]
    width = sum(1 for name, _, _ in instances if name.startswith("launch"))
    inputs = [f"in{index}{suffix}" for index in range(width) for suffix in ("", "_n")] + ["set_b", "clk"]
    outputs = [f"out{number}{suffix}" for number in range(len(logic)) for suffix in ("", "_n")]
    nets = sorted({net for _, _, pins in instances for net in pins.values()} - set(inputs) - set(outputs),
                  key=lambda net: (re.sub(r"\d+", "", net), [int(part) for part in re.findall(r"\d+", net)], net))
    buffer, buffer_in, buffer_out = SET_BUFFER
    lines = [f"// Generated by kodal.block from the library's cell list; do not edit.",
             f"module {TOP} (", *[f"    {port}," for port in inputs + outputs[:-1]], f"    {outputs[-1]}", ");", ""]
    lines += [f"    input {port};" for port in inputs] + [f"    output {port};" for port in outputs] + [""]
    lines += [f"    wire {net};" for net in nets] + [""]
    lines += [f"    {buffer} set_buffer (.{buffer_in}(set_b), .{buffer_out}(set_b_buffered));", ""]
    for instance, cell, pins in instances:
        connections = ", ".join(f".{pin}({net})" for pin, net in pins.items())
        lines.append(f"    {cell} {instance} ({connections});")
    lines += ["", "endmodule", ""]
    return "\n".join(lines)


def write_block(cells, lef, gds, lib, out):
    """Check the cells and their views, then write the netlist in one piece."""
    for name in cells:
        role(name)
    check_views(cells, lef, gds, lib)
    instances = plan(cells, *liberty_loads(lib, cells))
    check_connected(instances, lef)
    if unused := sorted(set(cells) - {cell for _, cell, _ in instances}):
        raise BlockError(f"the block leaves {', '.join(unused)} unused")
    text = verilog(instances)
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    partial = out.with_name(out.name + ".partial")
    partial.write_text(text)
    partial.replace(out)
    return instances


# Checks of the flow's database

ROW_HEIGHT = 2720
TAP_PATTERN = re.compile(r"sky130_fd_sc_hd__tapvpwrvgnd_\d+")
CLOCK_PIN = "CLK"
STATIC_PINS = {"CLK", "SET_B"}

# Kit cells that the flow may add to a kodal net, where the net's complement gets the same
DIODE_CELLS = {"sky130_fd_sc_hd__diode_2"}
SUPPLY_PINS = {"VGND", "VNB", "VPB", "VPWR"}

# Greatest distance from any point of a kodal cell to a tap in each of its rows, in nm: LU.2 and LU.3 allow 15 um
# from a diffusion to its tap, and the cell's edge and the tap's centre bound that distance from outside
TAP_REACH = 15000


class ReportError(Exception):
    """A flow report that cannot be read."""


@dataclasses.dataclass
class Instance:
    name: str
    master: str
    box: tuple
    orient: str


@dataclasses.dataclass
class Report:
    rows: list = dataclasses.field(default_factory=list)
    instances: dict = dataclasses.field(default_factory=dict)
    pins: dict = dataclasses.field(default_factory=dict)
    ports: dict = dataclasses.field(default_factory=dict)
    rails: list = dataclasses.field(default_factory=list)

    def nets(self):
        """{net: [(instance, pin)]}, ports as (None, port)."""
        found = {}
        for (instance, pin), net in self.pins.items():
            found.setdefault(net, []).append((instance, pin))
        for port, net in self.ports.items():
            found.setdefault(net, []).append((None, port))
        return found


def read_report(path):
    """The rows, instances, pin nets, ports and met1 rails that flow/block/report.tcl printed."""
    report = Report()
    lines = Path(path).read_text().splitlines()
    if not lines or lines[-1] != "end":
        raise ReportError(f"{path} is cut off: its last line is not 'end'")
    shapes = {"row": 5, "inst": 7, "pin": 3, "port": 2, "rail": 6}
    for number, line in enumerate(lines[:-1], 1):
        kind, *fields = line.split()
        if kind not in shapes or len(fields) != shapes[kind]:
            raise ReportError(f"{path}:{number}: cannot read {line!r}")
        try:
            if kind == "row":
                report.rows.append((fields[0], fields[1], int(fields[2]), int(fields[3]), fields[4]))
            elif kind == "inst":
                report.instances[fields[0]] = Instance(fields[0], fields[1], tuple(map(int, fields[2:6])), fields[6])
            elif kind == "pin":
                report.pins[(fields[0], fields[1])] = fields[2]
            elif kind == "port":
                report.ports[fields[0]] = fields[1]
            else:
                report.rails.append((fields[0], fields[1], *map(int, fields[2:])))
        except ValueError:
            raise ReportError(f"{path}:{number}: cannot read {line!r}") from None
    if not report.instances or not report.rails:
        raise ReportError(f"{path} lists no instance or no rail")
    return report


def is_kodal(instance):
    return instance.master in netlist.CELLS


def expected_rails(instance):
    """{y: POWER or GROUND} of the rails that the instance's edges and middle need."""
    bottom, top = instance.box[1], instance.box[3]
    if top - bottom == 2 * ROW_HEIGHT:
        return {bottom: "GROUND", bottom + ROW_HEIGHT: "POWER", top: "GROUND"}
    if top - bottom != ROW_HEIGHT:
        raise ReportError(f"{instance.name} is {top - bottom} nm high, neither one row nor two")
    low, high = ("POWER", "GROUND") if instance.orient in ("MX", "R180") else ("GROUND", "POWER")
    return {bottom: low, top: high}


def check_rails(report):
    """Instances whose rail at an edge or in the middle is missing or of the other supply."""
    faults = []
    for instance in report.instances.values():
        for y, use in expected_rails(instance).items():
            found = {kind for net, kind, left, low, right, high in report.rails
                     if low < y < high and left <= instance.box[0] and instance.box[2] <= right}
            if found != {use}:
                faults.append(f"{instance.name} ({instance.master}) has {', '.join(sorted(found)) or 'no rail'} "
                              f"at y = {y / 1000:g} um, where {use} belongs")
    return faults


def tap_distance(left, right, taps):
    """Greatest distance from a point of [left, right] to the nearest tap centre."""
    if not taps:
        return float("inf")
    centres = sorted(taps)
    points = {left, right} | {(one + other) / 2 for one, other in zip(centres, centres[1:])}
    return max(min(abs(point - centre) for centre in centres) for point in points if left <= point <= right)


def check_taps(report, reach=TAP_REACH):
    """kodal instances with a point further than reach from every tap in one of their rows."""
    taps = {}
    for instance in report.instances.values():
        if TAP_PATTERN.fullmatch(instance.master):
            taps.setdefault(instance.box[1], []).append((instance.box[0] + instance.box[2]) / 2)
    faults = []
    for instance in report.instances.values():
        if not is_kodal(instance):
            continue
        for bottom in (instance.box[1], instance.box[1] + ROW_HEIGHT):
            distance = tap_distance(instance.box[0], instance.box[2], taps.get(bottom, []))
            if distance > reach:
                faults.append(f"{instance.name} ({instance.master}) lies {distance / 1000:g} um from the nearest tap "
                              f"in its row at y = {bottom / 1000:g} um, over {reach / 1000:g} um")
    return faults


def complement(pin):
    return pin[:-2] if pin.endswith("_N") else f"{pin}_N"


def check_data_nets(report):
    """Nets of kodal data pins that also reach a cell that is not kodal's, other than the antenna diodes that the
    flow gives both rails of a pair, and pairs whose two rails carry unequal numbers of such diodes."""
    faults, compared = [], set()
    nets = report.nets()

    def diodes(net):
        return sum(1 for name, _ in nets.get(net, []) if name is not None and report.instances[name].master in DIODE_CELLS)

    for net, ends in sorted(nets.items()):
        kodal_data = [(name, pin) for name, pin in ends if name is not None and is_kodal(report.instances[name])
                      and pin not in STATIC_PINS | SUPPLY_PINS]
        if not kodal_data:
            continue
        strangers = sorted(f"{name}/{pin} ({report.instances[name].master})" for name, pin in ends
                           if name is not None and not is_kodal(report.instances[name])
                           and report.instances[name].master not in DIODE_CELLS)
        if strangers:
            faults.append(f"net {net} of {kodal_data[0][0]}/{kodal_data[0][1]} also reaches {', '.join(strangers)}")

        # Compare the diodes on each rail with those on its complement, from the true rail's side
        for name, pin in kodal_data:
            other = report.pins.get((name, complement(pin)))
            if other is None or pin.endswith("_N") or (net, other) in compared:
                continue
            compared.add((net, other))
            if diodes(net) != diodes(other):
                faults.append(f"net {net} of {name}/{pin} carries {diodes(net)} antenna diodes and {other} of its "
                              f"complement {diodes(other)}")
    return faults


def clock_nets(report, port="clk"):
    """Nets reached from the clock port through the kit cells that the clock tree inserted."""
    nets = report.nets()
    if port not in report.ports:
        raise ReportError(f"the block has no port {port}")
    reached, queue = set(), [report.ports[port]]
    while queue:
        net = queue.pop()
        if net in reached:
            continue
        reached.add(net)
        for name, pin in nets.get(net, []):
            if name is None or is_kodal(report.instances[name]) or pin in SUPPLY_PINS:
                continue
            queue += [other for (owner, other_pin), other in report.pins.items()
                      if owner == name and other != net and other_pin not in SUPPLY_PINS]
    return reached


def check_clock(report, port="clk"):
    """kodal CLK pins that the clock tree does not reach, and kodal data pins on the clock tree."""
    reached = clock_nets(report, port)
    faults = []
    for (name, pin), net in sorted(report.pins.items()):
        if not is_kodal(report.instances[name]) or pin in SUPPLY_PINS:
            continue
        if pin == CLOCK_PIN and net not in reached:
            faults.append(f"{name}/{pin} is on {net}, which the clock tree does not reach")
        if pin != CLOCK_PIN and net in reached:
            faults.append(f"{name}/{pin} is on the clock net {net}")
    return faults


def read_timing(path):
    """The setup checks of OpenSTA's JSON report."""
    text = Path(path).read_text()
    try:
        checks = json.loads(text[text.index("{"):])["checks"]
    except (ValueError, KeyError) as error:
        raise ReportError(f"{path} is not OpenSTA's JSON report: {error}") from None
    if not checks:
        raise ReportError(f"{path} holds no timing check")
    return checks


def check_timing(report, checks, clock="clk"):
    """Paths into kodal flip-flops that do not start at a kodal cell's CLK rise or a data port, or do not close at
    the capturing flip-flop's CLK fall, checks on gate inputs, and flip-flops that no check reaches.

    A path that starts at the clock port is the clock carried through a kodal cell as data, and one that starts at
    a kit cell was launched by something other than a kodal clock. A gate launches a path of its own through its
    evaluation arc from the CLK rise, which is longer than the path through its inputs where they arrive early.
    """
    faults, closed = [], set()
    for check in checks:
        if check.get("type") != "check":
            continue
        start, end = check["startpoint"].split("/")[0], check["endpoint"].split("/")[0]
        ending = report.instances.get(end)
        if ending is None or not is_kodal(ending):
            continue
        if ending.master not in gates.FLIP_FLOPS:
            faults.append(f"{check['endpoint']} ({ending.master}) ends a setup check, which a gate input does not")
            continue
        closed.add(end)
        starting = report.instances.get(start)
        if start == clock:
            faults.append(f"the path to {check['endpoint']} starts at the clock port {clock}")
        elif starting is None and start not in report.ports:
            faults.append(f"the path to {check['endpoint']} starts at {check['startpoint']}, which is neither an instance nor a port")
        elif starting is not None and not is_kodal(starting):
            faults.append(f"the path to {check['endpoint']} starts at {check['startpoint']} ({starting.master}), not at a kodal cell")
        if check.get("source_clock_edge") != "rise" or check.get("target_clock_edge") != "fall":
            faults.append(f"the path {check['startpoint']} to {check['endpoint']} runs from the CLK "
                          f"{check.get('source_clock_edge')} to the CLK {check.get('target_clock_edge')}, not rise to fall")
    for name, instance in sorted(report.instances.items()):
        if instance.master in gates.FLIP_FLOPS and name not in closed:
            faults.append(f"no setup check closes at {name} ({instance.master})")
    return faults


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kodal.block", description=__doc__)
    parser.add_argument("--lef", default="lef", help="folder of the cells' LEF files")
    parser.add_argument("--gds", default="build/gds", help="folder of the cells' GDS files")
    parser.add_argument("--lib", default="lib/kodal_tt.lib", help="Liberty file that describes every cell")
    parser.add_argument("--out", default="build/block/kodal_block.v")
    parser.add_argument("cells", nargs="*", default=list(netlist.CELLS))
    args = parser.parse_args(argv)
    try:
        instances = write_block(args.cells, args.lef, args.gds, args.lib, args.out)
    except (BlockError, liberty.LibertyError, OSError) as error:
        print(f"block: {error}", file=sys.stderr)
        return 1
    print(f"block: wrote {args.out} with {len(instances)} kodal instances of {len(set(args.cells))} cells")
    return 0


if __name__ == "__main__":
    sys.exit(main())
