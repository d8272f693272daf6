"""Balance bench: energy per transition"""

import argparse
import concurrent.futures
import dataclasses
import itertools
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import gates, netlist, runs

# Bench timing, ns
PERIOD = 5.0
FIRST_EDGE = 1.0
CLOCK_EDGE = 0.05
INPUT_EDGE = 0.05
INPUT_RISE = 0.1
# Release each input 0.5 ns after CLK falls, about when a driving gate precharges at tt.
INPUT_RELEASE = 0.5
SETTLED = 0.1
LOAD_FF = 3.0

# Sense stage trials: when the rail drops, how many halvings of the supply, and the step
STAGE_START = 0.1
STAGE_STEPS = 12
STAGE_STEP_PS = 10
WARM_UP = 2
MAX_STEP_PS = 10

RAW_FILE = "balance.raw"
DECKS = Path("benches/balance")

# Cells of the bench, each in a deck of its own
BENCH_CELLS = ("kodal_nand2_1", "kodal_nor2_1", "kodal_aoi21_1", "kodal_oai21_1", "kodal_dff_1", "kodal_dffs_1")

# A flip-flop's D pair comes from a cell of the family, as in a block, and each driver gives one copy of the bench
DRIVERS = {"dff": "kodal_dff_1", "gate": "kodal_nand2_1"}


class BalanceError(Exception):
    """A bench run that cannot give a trustworthy figure."""


@dataclasses.dataclass(frozen=True)
class Schedule:
    """The cycles of one cell: warm-up vectors, then one cycle for every transition between two vectors."""

    cell: str
    pairs: tuple
    vectors: tuple
    sequence: tuple
    driver: str = ""

    @property
    def figure(self):
        name = self.cell.removeprefix("kodal_")
        return f"{name}_from_{self.driver}" if self.driver else name

    @property
    def supply(self):
        """The source that feeds the cell."""
        return f"V{self.figure.upper()}"

    @property
    def instance(self):
        return f"x{self.figure}"

    def node(self, net):
        """A net of this copy of the bench, kept apart from the other copy's."""
        return f"{net}_from_{self.driver}" if self.driver else net

    @property
    def transitions(self):
        return [(self.sequence[at - 1], self.sequence[at]) for at in range(WARM_UP, len(self.sequence))]

    @property
    def cycles(self):
        """(measure number, cycle index) of each measured transition."""
        return list(enumerate(range(WARM_UP, len(self.sequence))))

    def cycle_start(self, at):
        return FIRST_EDGE + at * PERIOD

    @property
    def stop(self):
        return self.cycle_start(len(self.sequence)) + 0.5


def de_bruijn(count):
    """A cyclic order of count symbols in which every ordered pair, a symbol with itself included, follows once."""
    unused = {symbol: list(range(count)) for symbol in range(count)}
    stack, circuit = [0], []

    # Walk the complete digraph with loops, Hierholzer's way
    while stack:
        here = stack[-1]
        if unused[here]:
            stack.append(unused[here].pop())
        else:
            circuit.append(stack.pop())
    return circuit[::-1][:-1]


def is_flip_flop(cell):
    """Whether the cell is one of the flip-flops, from the family's lists of flip-flops and gates."""
    if cell.name in gates.FLIP_FLOPS:
        return True
    if cell.name in gates.GATES:
        return False
    raise BalanceError(f"{cell.name} is neither a flip-flop nor a gate of the family")


def levels_of(plan, vector):
    return {pin: level for (true, false), bit in zip(plan.pairs, vector) for pin, level in ((true, bit), (false, 1 - bit))}


def discharged_rails(cell, plan, at):
    """[(rail, time in ns)] of the internal rails that are discharged late in a cycle, for the swing margin.

    A gate discharges one rail while CLK is high, the one that its tree joins to TS. A flip-flop's stage 2 does so
    while CLK is high, from the value sampled at the previous fall, and its stage 1 while CLK is low, from the vector
    of this cycle.
    """
    start, vector = plan.cycle_start(at), plan.sequence[at]
    high_end = start + PERIOD / 2 - SETTLED
    if is_flip_flop(cell):
        previous = plan.sequence[at - 1][0]
        return [("ta" if previous else "tb", high_end), ("ra" if vector[0] else "rb", start + PERIOD - SETTLED)]
    rail = gates.discharged(gates.GATES[cell.name], levels_of(plan, vector))
    if rail is None:
        raise BalanceError(f"{cell.name}: the vector {vector} discharges neither rail")
    return [(rail.lower(), high_end)]


def schedule(name, driver=""):
    cell = netlist.cell(name)
    if driver and driver not in DRIVERS:
        raise BalanceError(f"{driver} is no driver of the bench; it has {', '.join(DRIVERS)}")
    pairs = tuple((pin, f"{pin}_N") for pin in cell.inputs if f"{pin}_N" in cell.inputs)
    vectors = tuple(itertools.product((0, 1), repeat=len(pairs)))
    cyclic = [vectors[at] for at in de_bruijn(len(vectors))]
    # Warm up on the last vectors of the order, so that the first measured transition has its true predecessor
    sequence = tuple(cyclic[-WARM_UP:] + cyclic)
    found = Schedule(name, pairs, vectors, sequence, driver)
    if len(found.transitions) != len(vectors) ** 2 or len(set(found.transitions)) != len(vectors) ** 2:
        raise BalanceError(f"{name}: the schedule has {len(set(found.transitions))} distinct transitions, not {len(vectors) ** 2}")
    return found


def plans(name):
    """The copies of a cell's bench: a gate's one, driven by ideal sources, and a flip-flop's one for each driver."""
    if is_flip_flop(netlist.cell(name)):
        return [schedule(name, driver) for driver in DRIVERS]
    return [schedule(name)]


def input_waves(plan):
    """{pin: PWL points} of the return-to-zero inputs."""
    waves = {}
    for index, (true, false) in enumerate(plan.pairs):
        for pin, wanted in ((true, 1), (false, 0)):
            points = ["0 0"]
            for at, vector in enumerate(plan.sequence):
                if vector[index] != wanted:
                    continue
                rise = plan.cycle_start(at) + INPUT_RISE
                fall = plan.cycle_start(at) + PERIOD / 2 + INPUT_RELEASE
                points += [f"{rise:.6g}n 0", f"{rise + INPUT_EDGE:.6g}n {{vdd}}", f"{fall:.6g}n {{vdd}}", f"{fall + INPUT_EDGE:.6g}n 0"]
            waves[pin] = points
    return waves


def output_stage(name, output=None):
    """(pfet, nfet, foot) of the stage that drives an output of the cell, the first unless told otherwise, as the
    cell draws it. foot is None where the nfet pulls the output straight to VGND, as an inverter's does."""
    cell = netlist.cell(name)
    output = output or cell.outputs[0]
    found = {device.kind: device for device in cell.devices if device.drain == output}
    if set(found) != {"nfet", "pfet"}:
        raise BalanceError(f"{name}: {output} is not driven by one pfet and one nfet")
    if found["nfet"].source == "VGND":
        return found["pfet"], found["nfet"], None
    foot = [device for device in cell.devices if device.drain == found["nfet"].source]
    if len(foot) != 1:
        raise BalanceError(f"{name}: the nfet that drives {output} reaches VGND through no single foot")
    return found["pfet"], found["nfet"], foot[0]


def bench_stages(cell):
    """The output whose stage each discharged rail of a cycle drives, in the order of discharged_rails: a gate's
    first output, and a flip-flop's Q for stage 2 and QC for stage 1."""
    return [cell.outputs[0], "QC"] if is_flip_flop(cell) else [cell.outputs[0]]


def find(name, node, time):
    return f"meas tran {name} find v({node}) at={time:.6g}n"


def driver_lines(plan, cell):
    """The driver of a flip-flop's D pair on its own supply, with a zero-volt source into each pin of the pair.

    A kodal_dff_1 driver shows in each cycle what its D held at the CLK fall before, so its D takes the next vector
    while CLK is high. A kodal_nand2_1 driver holds A high and takes the return-to-zero waves on its B pair, so Y_N
    follows B onto D and Y onto D_N.
    """
    true, false = plan.pairs[0]
    supply, drive = f"driver_supply_from_{plan.driver}", {true: plan.node("driven"), false: plan.node("driven_n")}
    lines = [f"VDRIVER_FROM_{plan.driver.upper()} {supply} 0 {{vdd}}"]
    if plan.driver == "dff":
        level = plan.sequence[0][0]
        points = [(0.0, level)]
        for at in range(1, len(plan.sequence)):
            if plan.sequence[at][0] != level:
                moment = plan.cycle_start(at - 1) + INPUT_RISE
                points += [(moment, level), (moment + INPUT_EDGE, 1 - level)]
                level = 1 - level
        for pin, flip in ((true, False), (false, True)):
            wave = " ".join(f"{moment:.6g}n {'{vdd}' if bit != flip else '0'}" for moment, bit in points)
            lines.append(f"VDRIVER_{pin}_FROM_DFF {plan.node('driver_' + pin.lower())} 0 PWL({wave})")
        ports = {"D": plan.node("driver_d"), "D_N": plan.node("driver_d_n"), "Q": drive[true], "Q_N": drive[false]}
    else:
        waves = input_waves(plan)
        for pin, source in (("B", true), ("B_N", false)):
            lines.append(f"VDRIVER_{pin}_FROM_GATE {plan.node('driver_' + pin.lower())} 0 PWL({' '.join(waves[source])})")
        ports = {"A": supply, "A_N": "vgnd", "B": plan.node("driver_b"), "B_N": plan.node("driver_b_n"), "Y_N": drive[true], "Y": drive[false]}
    ports |= {"CLK": "clk", "VGND": "vgnd", "VNB": "vgnd", "VPB": supply, "VPWR": supply}
    model = DRIVERS[plan.driver]
    lines.append(f"xdriver_from_{plan.driver} {' '.join(ports[port] for port in netlist.cell(model).ports)} {model}")
    return lines, {true: f"V{true}_FROM_{plan.driver.upper()}", false: f"V{false}_FROM_{plan.driver.upper()}"}, drive


def cell_lines(plan):
    """Sources, instance, loads and charge integrators of one copy of a cell's bench, and its measures."""
    name, cell = plan.cell, netlist.cell(plan.cell)
    prefix = plan.figure
    nodes = {"VGND": "vgnd", "VNB": "vgnd", "VPB": plan.node("vpwr"), "VPWR": plan.node("vpwr"), "CLK": "clk"}
    nodes |= {pin: plan.node(pin.lower()) for pin in [*cell.inputs, *cell.outputs]}
    nodes |= {pin: plan.node("vpwr") for pin in cell.inputs if not any(pin in pair for pair in plan.pairs)}
    supply = plan.supply
    lines = [f"{supply} {plan.node('vpwr')} 0 {{vdd}}"]
    sources = {}
    if plan.driver:
        driving, sources, drive = driver_lines(plan, cell)
        lines += driving
        lines += [f"{sources[pin]} {nodes[pin]} {drive[pin]} 0" for pin in sources]
    else:
        for pin, points in input_waves(plan).items():
            sources[pin] = f"V{pin}"
            lines.append(f"V{pin} {nodes[pin]} 0 PWL({' '.join(points)})")
    lines.append(f"{plan.instance} {' '.join(nodes[port] for port in cell.ports)} {name}")
    lines += [f"C{pin}{'_FROM_' + plan.driver.upper() if plan.driver else ''} {nodes[pin]} 0 {LOAD_FF:g}f" for pin in cell.outputs]
    lines += ["", "* Charge drawn from the supply and delivered into each input pin, integrated by the simulator"]
    lines += [line for source in [supply, *sources.values()] for line in runs.charge_lines(source)]

    measures = [f"* Supply charge of {prefix} at each cycle's rising edge"]
    for at in range(WARM_UP, len(plan.sequence) + 1):
        measures.append(find(f"{prefix}_charge_at{at}", runs.charge_node(supply), plan.cycle_start(at)))
    measures.append("* Input charge, evaluation current and discharged rails of each measured cycle")
    rails = []
    for number, at in plan.cycles:
        start, vector = plan.cycle_start(at), plan.sequence[at]
        for index, (true, false) in enumerate(plan.pairs):
            pin = true if vector[index] else false
            for end, time in (("from", start + INPUT_RISE), ("to", start + PERIOD / 2)):
                measures.append(find(f"{prefix}_input{number}_{pin.lower()}_{end}", runs.charge_node(sources[pin]), time))
        for end, time in (("from", start + PERIOD / 4), ("to", start + PERIOD / 2 - SETTLED)):
            measures.append(find(f"{prefix}_evaluation{number}_{end}", runs.charge_node(supply), time))
        for place, (rail, time) in enumerate(discharged_rails(cell, plan, at)):
            measures.append(f"meas tran {prefix}_rail{number}_{place} find v({plan.instance}.{rail}) at={time:.6g}n")
            rails.append((f"{prefix}_rail{number}_{place}", place))
    return lines, measures + margin_lines(prefix, rails), plan.stop


def margin_lines(prefix, rails):
    """Control lines that print the highest of the rails and the swing margin, the least over the rails of the
    level at which each rail's own stage switches less the rail. rails holds (measure, place in discharged_rails)."""
    first, place = rails[0]
    lines = ["* Highest discharged rail, and the swing margin", f"let {prefix}_highest_rail = {first}",
             f"let {prefix}_least_margin = $stage{stage_tag(place)}_switch - {first}"]
    for rail, place in rails[1:]:
        lines += [f"if {rail} > {prefix}_highest_rail", f"  let {prefix}_highest_rail = {rail}", "end",
                  f"if $stage{stage_tag(place)}_switch - {rail} < {prefix}_least_margin",
                  f"  let {prefix}_least_margin = $stage{stage_tag(place)}_switch - {rail}", "end"]
    return lines + [f"let {prefix}_swing_margin_mv = 1000 * {prefix}_least_margin", f"print {prefix}_highest_rail",
                    f"print {prefix}_swing_margin_mv"]


def stage_tag(place):
    """The tag of the stage copy for the rail at a place of discharged_rails: none for the first, then 1."""
    return "" if place == 0 else str(place)


def stage_lines(name, output=None, tag=""):
    """A copy of a stage as drawn, with its input rail and foot clock from sources that the trials set. An
    inverter's nfet goes straight to VGND."""
    pfet, nfet, foot = output_stage(name, output)
    stage = f"stage{tag}"
    lines = [f"X{stage.upper()}_P {stage}_out {stage}_in {stage}_supply {stage}_supply {pfet.model} w={pfet.width:g} l={pfet.length:g}"]
    if foot is None:
        lines.append(f"X{stage.upper()}_N {stage}_out {stage}_in vgnd vgnd {nfet.model} w={nfet.width:g} l={nfet.length:g}")
    else:
        lines += [f"X{stage.upper()}_N {stage}_out {stage}_in {stage}_node vgnd {nfet.model} w={nfet.width:g} l={nfet.length:g}",
                  f"X{stage.upper()}_F {stage}_node {stage}_clock vgnd vgnd {foot.model} w={foot.width:g} l={foot.length:g}"]
    pulse = f"{STAGE_START:g}n {CLOCK_EDGE:g}n {CLOCK_EDGE:g}n {PERIOD:g}n {2 * PERIOD:g}n"
    lines += [f"C{stage.upper()} {stage}_out 0 {LOAD_FF:g}f", f"V{stage.upper()}_SUPPLY {stage}_supply 0 {{vdd}}",
              f"V{stage.upper()} {stage}_in 0 PULSE({{vdd}} {{vdd}} {pulse})"]
    if foot is not None:
        lines.append(f"V{stage.upper()}_CLOCK {stage}_clock 0 PULSE({{vdd}} 0 {pulse})")
    return lines


def stage_search(tag=""):
    """Control lines that bisect for the highest held rail level at which a stage copy's output reaches 0.9 VDD by
    the time the bench reads the discharged rail, and set stage_switch, or stageTAG_switch, to it."""
    sample = STAGE_START + PERIOD / 2 - SETTLED
    pulse = f"{STAGE_START:g}n {CLOCK_EDGE:g}n {CLOCK_EDGE:g}n {PERIOD:g}n {2 * PERIOD:g}n"
    stage = f"stage{tag}"
    return ["op", f"let {stage}_top = v({stage}_supply)", f'set {stage}_vdd = "$&{stage}_top"', "destroy all",
            f"let {stage}_low = 0", f"let {stage}_high = ${stage}_vdd", f"let {stage}_step = 0",
            f"while {stage}_step < {STAGE_STEPS}",
            f"  let {stage}_try = ({stage}_low + {stage}_high) / 2",
            f"  alter @v{stage}[pulse] = [ ${stage}_vdd $&{stage}_try {pulse} ]",
            f"  tran {STAGE_STEP_PS:g}p {sample + 0.05:.6g}n",
            f"  meas tran {stage}_level find v({stage}_out) at={sample:.6g}n",
            f"  if {stage}_level >= 0.9 * ${stage}_vdd", f"    let {stage}_low = {stage}_try", "  else",
            f"    let {stage}_high = {stage}_try", "  end",
            "  destroy all", f"  let {stage}_step = {stage}_step + 1", "end",
            f'set {stage}_switch = "$&{stage}_low"']


def deck(name):
    """The ngspice deck of one cell's bench, without models or the cells' netlists, which the run includes."""
    copies = plans(name)
    plan = copies[0]
    lines = [f"* kodal balance bench of {name}, generated by kodal.balance", ""]
    lines += ["* Ground, and a 5 ns clock", "VGND vgnd 0 0",
              f"VCLK clk 0 PULSE(0 {{vdd}} {FIRST_EDGE:g}n {CLOCK_EDGE:g}n {CLOCK_EDGE:g}n {PERIOD / 2 - CLOCK_EDGE:g}n {PERIOD:g}n)", ""]
    measures = []
    for copy in copies:
        own, copy_measures, stop = cell_lines(copy)
        if copy.driver:
            lines += [f"* The cell on its supply, its D pair driven by {DRIVERS[copy.driver]} on another supply through all",
                      f"* {len(copy.transitions)} transitions between two vectors, and {LOAD_FF:g} fF on each output rail"]
        else:
            lines += [f"* The cell on its supply, with return-to-zero inputs through all {len(copy.transitions)} transitions between two",
                      f"* vectors, and {LOAD_FF:g} fF on each output rail"]
        lines += own + [""]
        measures += copy_measures
    cell = netlist.cell(name)
    outputs = bench_stages(cell)
    lines += ["* Output stages as drawn, for the level at which each switches"]
    lines += [line for place, output in enumerate(outputs) for line in stage_lines(name, output, stage_tag(place))] + [""]
    lines += [f"* Hold the step to {MAX_STEP_PS:g} ps. tests/test_balance.py compares the cycle energies with a run at 2 ps.",
              f".tran 1p {plan.stop:g}n 0 {MAX_STEP_PS:g}p", ".control", ""]
    lines += ["* Highest rail level at which each output stage still gives 0.9 VDD. A sense stage's pull-down is open while",
              "* it evaluates, so a DC sweep would only compare leakage: each trial holds the rail at VDD with the foot",
              "* closed, drops it to the level as the foot opens, and reads the output as late as the bench reads the rail."]
    lines += [line for place in range(len(outputs)) for line in stage_search(stage_tag(place))] + [""]
    currents = " ".join(f"i({copy.supply.lower()})" for copy in copies)
    lines += ["* Keep the supply currents for the second integration", "set filetype=ascii", "run",
              f"write {RAW_FILE} {currents}", ""]
    lines += measures + [".endc", ".end", ""]
    return "\n".join(lines)


def deck_path(name, root=Path(".")):
    return Path(root) / DECKS / f"{name}.sp"


# Reading a run

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def measures(text, plan):
    """{name: value} of one cell's cycle figures: supply and input charges in C, evaluation current in A and rail
    levels in V, refusing any measure that failed or is not a number."""
    prefix = plan.figure
    found = {}
    for name, value in re.findall(r"^(\w+)\s*=\s*(\S+)", text, re.M):
        key = name.lower()
        if re.fullmatch(rf"{prefix}_(charge_at\d+|evaluation\d+_(from|to)|rail\d+_\d+|input\d+_\w+_(from|to))", key):
            if not re.fullmatch(NUMBER, value) or not math.isfinite(float(value)):
                raise BalanceError(f"the measure {key} printed {value}")
            found[key.removeprefix(f"{prefix}_")] = float(value)
    failed = re.findall(rf"meas\w*\s+tran\s+({prefix}_\w+).*failed", text, re.I)
    if failed:
        raise BalanceError(f"the measure {failed[0].lower()} failed")
    count = len(plan.vectors) ** 2
    boundaries = [at for at in range(WARM_UP, len(plan.sequence) + 1) if f"charge_at{at}" not in found]
    if boundaries:
        raise BalanceError(f"{plan.cell}: the run gave no supply charge at the edge of cycle {boundaries[0]}, and {len(plan.vectors)} "
                           f"vectors need {count} transitions")
    values = {}
    for number, at in plan.cycles:
        values[f"supply{number}"] = (found[f"charge_at{at + 1}"] - found[f"charge_at{at}"]) * runs.CHARGE_FARAD
        ends = [found.get(f"evaluation{number}_{end}") for end in ("from", "to")]
        if None in ends:
            raise BalanceError(f"{plan.cell}: the run gave no evaluation charge of cycle {number}")
        values[f"evaluation{number}"] = (ends[1] - ends[0]) * runs.CHARGE_FARAD / ((PERIOD / 4 - SETTLED) * 1e-9)
        vector = plan.sequence[at]
        for index, (true, false) in enumerate(plan.pairs):
            pin = (true if vector[index] else false).lower()
            ends = [found.get(f"input{number}_{pin}_{end}") for end in ("from", "to")]
            if None in ends:
                raise BalanceError(f"{plan.cell}: the run gave no charge of input {pin} in cycle {number}")
            values[f"input{number}_{pin}"] = (ends[1] - ends[0]) * runs.CHARGE_FARAD
    values |= {key: value for key, value in found.items() if key.startswith("rail")}
    return values


def cycle_energies(values, plan, vdd):
    """Energy of each transition in fJ: supply charge, and the charge each rising input delivers, times VDD."""
    energies = []
    for number in range(len(plan.vectors) ** 2):
        drawn = -values[f"supply{number}"] - sum(values[key] for key in values if key.startswith(f"input{number}_"))
        energy = vdd * drawn * 1e15
        if not energy > 0:
            raise BalanceError(f"{plan.cell}: cycle {number} ({plan.transitions[number]}) has an energy of {energy:g} fJ")
        energies.append(energy)
    return energies


def ned(energies):
    """Normalised energy deviation, equation (1) of the DyCML flip-flop letter."""
    return (max(energies) - min(energies)) / max(energies)


def nsd(energies):
    """Normalised standard deviation, equations (2) and (3): the population deviation over the mean."""
    average = sum(energies) / len(energies)
    return math.sqrt(sum((energy - average) ** 2 for energy in energies) / len(energies)) / average


def read_raw(path):
    return runs.read_raw(path, BalanceError)


def trapezoid(time, values, start, stop):
    """Integral over [start, stop], with the ends interpolated."""
    inside = (time > start) & (time < stop)
    times = np.concatenate([[start], time[inside], [stop]])
    samples = np.concatenate([[np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]])
    return float(np.sum((samples[1:] + samples[:-1]) / 2 * np.diff(times)))


def integration_error(raw, values, plan):
    """Largest difference, in percent, between the .meas supply charge of a cycle and a trapezoid sum of the raw current."""
    time, columns = raw
    current = columns.get(f"i({plan.supply.lower()})")
    if current is None:
        raise BalanceError(f"the raw file has no i({plan.supply.lower()})")
    worst = 0.0
    for number, at in plan.cycles:
        start = plan.cycle_start(at) * 1e-9
        summed = trapezoid(time, current, start, start + PERIOD * 1e-9)
        measured = values[f"supply{number}"]
        worst = max(worst, abs(summed - measured) / abs(measured) * 100)
    return worst


def copy_figures(text, raw, plan, vdd):
    """{figure name: value} of one copy of a cell's bench, its integration error among them."""
    values = measures(text, plan)
    energies = cycle_energies(values, plan, vdd)
    evaluation = max(-values[f"evaluation{number}"] for number in range(len(energies)))
    return {f"{plan.figure}_ned": ned(energies), f"{plan.figure}_nsd": nsd(energies), f"{plan.figure}_energy_fj": sum(energies) / len(energies),
            f"{plan.figure}_evaluation_current_ua": evaluation * 1e6, **printed(text, plan, ("highest_rail", "swing_margin_mv")),
            "integration_error_pct": integration_error(raw, values, plan)}


# How the cell's own figure takes those of its copies: the worse spread, rail and margin, and the mean energy
COMBINED = {"ned": max, "nsd": max, "energy_fj": lambda values: sum(values) / len(values), "evaluation_current_ua": max,
            "highest_rail": max, "swing_margin_mv": min}


def figures(text, raw, name, vdd):
    """{figure name: value} of one cell's run. A flip-flop gives each copy's figures and, under its own name, the
    worse of them."""
    found, worst, copies = {}, 0.0, plans(name)
    for plan in copies:
        own = copy_figures(text, raw, plan, vdd)
        worst = max(worst, own.pop("integration_error_pct"))
        found |= own
    if copies[0].driver:
        found |= combined(name, found, [plan.figure for plan in copies])
    return found | {"integration_error_pct": worst}


def combined(name, found, prefixes):
    """The cell's own figures from those of its copies."""
    short = name.removeprefix("kodal_")
    missing = [f"{prefix}_{key}" for prefix in prefixes for key in COMBINED if f"{prefix}_{key}" not in found]
    if missing:
        raise BalanceError(f"{name}: the copies gave no {missing[0]}")
    return {f"{short}_{key}": combine([found[f"{prefix}_{key}"] for prefix in prefixes]) for key, combine in COMBINED.items()}


def printed(text, plan, names):
    """{figure: value} of figures that the deck prints itself, each exactly once and a finite number."""
    found = {}
    for name in (f"{plan.figure}_{name}" for name in names):
        values = re.findall(rf"^{name}\s*=\s*(\S+)", text, re.M | re.I)
        if len(values) != 1:
            raise BalanceError(f"the run printed {name} {len(values)} times, not once")
        if not re.fullmatch(NUMBER, values[0]) or not math.isfinite(float(values[0])):
            raise BalanceError(f"the run printed {values[0]} for {name}")
        found[name] = float(values[0])
    return found


# Running the decks

@dataclasses.dataclass(frozen=True)
class Conditions:
    """What signoff hands a bench command: its run folder, model header, cell netlists, supply and temperature."""

    folder: Path
    header: Path
    cells: Path
    vdd: float
    temperature: float

    @classmethod
    def from_environment(cls, environment=os.environ):
        missing = [key for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP") if not environment.get(key)]
        if missing:
            raise BalanceError(f"{', '.join(missing)} not set; run the bench with signoff run or signoff sim")
        try:
            vdd, temperature = float(environment["SIGNOFF_VDD"]), float(environment["SIGNOFF_TEMP"])
        except ValueError:
            raise BalanceError("SIGNOFF_VDD or SIGNOFF_TEMP is not a number") from None
        return cls(Path(environment["SIGNOFF_DIR"]), Path(environment["SIGNOFF_HEADER"]), Path(environment["SIGNOFF_NETLIST"]), vdd, temperature)


def run_cell(name, conditions, root=Path(".")):
    """Figures of one cell's deck, run with the corner's models in a folder of its own."""
    source = deck_path(name, root)
    if not source.is_file():
        raise BalanceError(f"{source} does not exist; write it with python3 -m kodal.balance deck")
    title, _, body = source.read_text().partition("\n")
    folder = conditions.folder / name
    (folder / RAW_FILE).unlink(missing_ok=True)
    text, where = runs.run_deck(folder, title, [conditions.header, conditions.cells], body, name, BalanceError, conditions.temperature)
    try:
        return figures(text, read_raw(folder / RAW_FILE), name, conditions.vdd)
    except BalanceError as error:
        raise BalanceError(f"{error}; {where}") from None


def run(names, conditions, jobs, root=Path(".")):
    """Figures of every cell, whose decks run side by side, with the largest integration error over them."""
    found, worst = {}, 0.0
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(run_cell, name, conditions, root): name for name in names}
        for future in concurrent.futures.as_completed(futures):
            figures_of = future.result()
            worst = max(worst, figures_of.pop("integration_error_pct"))
            found[futures[future]] = figures_of
            print(f"balance: {futures[future]} done", file=sys.stderr, flush=True)
    return {key: value for name in names for key, value in found[name].items()} | {"integration_error_pct": worst}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the balance decks of kodal cells, or run them under signoff.")
    parser.add_argument("action", choices=["deck", "run"])
    parser.add_argument("cells", nargs="*", default=list(BENCH_CELLS))
    parser.add_argument("--root", default=".", help="project folder that holds benches/balance")
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)), help="run: decks at a time")
    args = parser.parse_args(argv)
    try:
        if args.action == "deck":
            for name in args.cells:
                path = deck_path(name, args.root)
                netlist.write_text(path, deck(name))
                print(f"balance: wrote {path}")
            return 0
        found = run(args.cells, Conditions.from_environment(), max(1, args.jobs), Path(args.root))
    except (BalanceError, netlist.NetlistError, gates.GateError, OSError) as error:
        print(f"balance: {error}", file=sys.stderr)
        return 1
    return runs.print_figures(found)


if __name__ == "__main__":
    raise SystemExit(main())
