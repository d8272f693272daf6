"""Balance bench: energy per transition"""

import argparse
import dataclasses
import itertools
import math
import re
import sys
from pathlib import Path

import numpy as np

from . import netlist, runs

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
WARM_UP = 2
STEP_PS = 2

RAW_FILE = "balance.raw"

# Cells in the bench deck, each on a supply of its own
BENCH_CELLS = ("kodal_nand2_1", "kodal_dff_1", "kodal_dffs_1")


class BalanceError(Exception):
    """A bench run that cannot give a trustworthy figure."""


@dataclasses.dataclass(frozen=True)
class Schedule:
    """The cycles of one cell: warm-up vectors, then one cycle for every transition between two vectors."""

    cell: str
    pairs: tuple
    vectors: tuple
    sequence: tuple

    @property
    def figure(self):
        return self.cell.removeprefix("kodal_")

    @property
    def supply(self):
        return f"vpwr_{self.figure}"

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
    return "QC" in cell.nets()


def levels_of(plan, vector):
    return {pin: level for (true, false), bit in zip(plan.pairs, vector) for pin, level in ((true, bit), (false, 1 - bit))}


def discharged_rails(cell, plan, at):
    """[(rail, time in ns)] of the internal rails that are discharged late in a cycle, for the swing margin.

    A gate discharges one rail while CLK is high. A flip-flop's stage 2 does so while CLK is high, from the value
    sampled at the previous fall, and its stage 1 while CLK is low, from the vector of this cycle.
    """
    start, vector = plan.cycle_start(at), plan.sequence[at]
    high_end = start + PERIOD / 2 - SETTLED
    if is_flip_flop(cell):
        previous = plan.sequence[at - 1][0]
        return [("ta" if previous else "tb", high_end), ("ra" if vector[0] else "rb", start + PERIOD - SETTLED)]
    from .characterise import cell_logic

    logic = cell_logic(cell)
    rising = [output for output in cell.outputs if logic.value(output, levels_of(plan, vector))]
    if len(rising) != 1:
        raise BalanceError(f"{cell.name}: the vector {vector} raises {len(rising)} outputs")
    stage = [device for device in cell.devices if device.kind == "nfet" and rising[0] in (device.drain, device.source)]
    return [(stage[0].gate.lower(), high_end)]


def schedule(name):
    cell = netlist.cell(name)
    pairs = tuple((pin, f"{pin}_N") for pin in cell.inputs if f"{pin}_N" in cell.inputs)
    vectors = tuple(itertools.product((0, 1), repeat=len(pairs)))
    cyclic = [vectors[at] for at in de_bruijn(len(vectors))]
    # Warm up on the last vectors of the order, so that the first measured transition has its true predecessor
    sequence = tuple(cyclic[-WARM_UP:] + cyclic)
    found = Schedule(name, pairs, vectors, sequence)
    if len(found.transitions) != len(vectors) ** 2 or len(set(found.transitions)) != len(vectors) ** 2:
        raise BalanceError(f"{name}: the schedule has {len(set(found.transitions))} distinct transitions, not {len(vectors) ** 2}")
    return found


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
                points += [f"{rise:.4g}n 0", f"{rise + INPUT_EDGE:.4g}n {{vdd}}", f"{fall:.4g}n {{vdd}}", f"{fall + INPUT_EDGE:.4g}n 0"]
            waves[pin] = points
    return waves


def output_stage(names):
    """The output stage that every cell of the bench draws, for its transfer curve."""
    stages = {(cell.device("NY").width, cell.device("NY").length, cell.device("PY").width, cell.device("PY").length)
              for cell in map(netlist.cell, names)}
    if len(stages) != 1:
        raise BalanceError(f"the cells {', '.join(names)} draw output stages of {len(stages)} sizes")
    return stages.pop()


def cell_lines(name):
    """Sources, instance, loads and measures of one cell."""
    plan, cell = schedule(name), netlist.cell(name)
    prefix = plan.figure
    nodes = {"VGND": "vgnd", "VNB": "vgnd", "VPB": plan.supply, "VPWR": plan.supply, "CLK": "clk"}
    nodes |= {pin: f"{prefix}_{pin.lower()}" for pin in [*cell.inputs, *cell.outputs]}
    nodes |= {pin: plan.supply for pin in cell.inputs if not any(pin in pair for pair in plan.pairs)}
    lines = [f"* {name}", f"V{prefix.upper()} {plan.supply} 0 {{vdd}}"]
    for pin, points in input_waves(plan).items():
        lines.append(f"V{prefix.upper()}_{pin} {nodes[pin]} 0 PWL({' '.join(points)})")
    lines.append(f"x{prefix} {' '.join(nodes[port] for port in cell.ports)} {name}")
    lines += [f"C{prefix.upper()}_{pin} {nodes[pin]} 0 {LOAD_FF:g}f" for pin in cell.outputs]
    measures = [f"* {name}: supply and input charge of each measured cycle, from its rising edge"]
    rails = []
    for number, at in plan.cycles:
        start, vector = plan.cycle_start(at), plan.sequence[at]
        measures.append(f"meas tran {prefix}_supply{number} integ i(v{prefix}) from={start:.4g}n to={start + PERIOD:.4g}n")
        for index, (true, false) in enumerate(plan.pairs):
            pin = true if vector[index] else false
            source = f"v{prefix}_{pin.lower()}"
            measures.append(f"meas tran {prefix}_input{number}_{pin.lower()} integ i({source}) "
                            f"from={start + INPUT_RISE:.4g}n to={start + PERIOD / 2:.4g}n")
        measures.append(f"meas tran {prefix}_evaluation{number} avg i(v{prefix}) from={start + PERIOD / 4:.4g}n "
                        f"to={start + PERIOD / 2 - SETTLED:.4g}n")
        for place, (rail, time) in enumerate(discharged_rails(cell, plan, at)):
            measures.append(f"meas tran {prefix}_rail{number}_{place} find v(x{prefix}.{rail}) at={time:.4g}n")
            rails.append(f"{prefix}_rail{number}_{place}")
    measures += [f"let {prefix}_highest_rail = {rails[0]}"]
    for rail in rails[1:]:
        measures += [f"if {rail} > {prefix}_highest_rail", f"  let {prefix}_highest_rail = {rail}", "end"]
    measures += [f"let {prefix}_swing_margin_mv = 1000 * ($stage_switch - {prefix}_highest_rail)",
                 f"print {prefix}_highest_rail", f"print {prefix}_swing_margin_mv", ""]
    return lines, measures, plan.stop


def deck(names=BENCH_CELLS):
    """The ngspice deck of the bench."""
    stage_n_width, stage_n_length, stage_p_width, stage_p_length = output_stage(names)
    lines = [f"* kodal balance bench of {', '.join(names)}, generated by kodal.balance", ""]
    lines += ["* Ground, and a 5 ns clock shared by the cells", "VGND vgnd 0 0", "VSTAGE_SUPPLY vpwr 0 {vdd}",
              f"VCLK clk 0 PULSE(0 {{vdd}} {FIRST_EDGE:g}n {CLOCK_EDGE:g}n {CLOCK_EDGE:g}n {PERIOD / 2 - CLOCK_EDGE:g}n {PERIOD:g}n)", ""]
    lines += ["* Each cell has its own supply, return-to-zero inputs through every transition between two vectors,",
              f"* and {LOAD_FF:g} fF on each output rail"]
    measures, stop = [], 0.0
    for name in names:
        own, checks, end = cell_lines(name)
        lines += own + [""]
        measures += checks
        stop = max(stop, end)
    supplies = " ".join(f"i(v{schedule(name).figure})" for name in names)
    lines += ["* Output stage as drawn, for its transfer curve",
              f"XSTAGE_N stage_out stage_in vgnd vgnd {netlist.NFET} w={stage_n_width:g} l={stage_n_length:g}",
              f"XSTAGE_P stage_out stage_in vpwr vpwr {netlist.PFET} w={stage_p_width:g} l={stage_p_length:g}",
              "VSTAGE stage_in 0 0", "",
              "* Hold the step to 2 ps. At 10 ps the .meas integral of the current spikes at the clock edges came out",
              "* 0.45% short of a converged run, which the trapezoid sum of the raw current showed.",
              f".tran {STEP_PS:g}p {stop:g}n 0 {STEP_PS:g}p", ".control", ""]
    lines += ["* Highest input at which the output stage still gives 0.9 VDD", "dc VSTAGE 0 2 1m",
              "let stage_high = 0.9 * v(vpwr)[0]", "meas dc stage_switch when v(stage_out)=$&stage_high fall=1",
              'set stage_switch = "$&stage_switch"', ""]
    lines += ["* Keep the supply currents for the second integration", "set filetype=ascii", "run", f"write {RAW_FILE} {supplies}", ""]
    lines += measures + [".endc", ".end", ""]
    return "\n".join(lines)


# Reading a run

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def measures(text, plan):
    """{name: value} of one cell's cycle measures, refusing any that failed or is not a number."""
    count, prefix = len(plan.vectors) ** 2, plan.figure
    found = {}
    for name, value in re.findall(r"^(\w+)\s*=\s*(\S+)", text, re.M):
        key = name.lower()
        if re.fullmatch(rf"{prefix}_((supply|evaluation)\d+|rail\d+_\d+|input\d+_\w+)", key):
            if not re.fullmatch(NUMBER, value) or not math.isfinite(float(value)):
                raise BalanceError(f"the measure {key} printed {value}")
            found[key.removeprefix(f"{prefix}_")] = float(value)
    failed = re.findall(rf"meas\w*\s+tran\s+({prefix}_\w+).*failed", text, re.I)
    if failed:
        raise BalanceError(f"the measure {failed[0].lower()} failed")
    cycles = sorted(int(key[6:]) for key in found if key.startswith("supply"))
    if len(cycles) != count or cycles != list(range(count)):
        raise BalanceError(f"{plan.cell}: the run gave {len(cycles)} cycle energies, and {len(plan.vectors)} vectors need {count} transitions")
    return found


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
    """(time, {vector name: values}) of an ASCII ngspice raw file."""
    path = Path(path)
    if not path.is_file():
        raise BalanceError(f"{path} does not exist; the deck writes it with 'write {RAW_FILE}'")
    text = path.read_text(errors="replace")
    head, _, body = text.partition("Values:")
    count = re.search(r"No\. Variables:\s*(\d+)", head)
    points = re.search(r"No\. Points:\s*(\d+)", head)
    listed = re.search(r"^Variables:\s*$(.*)", head, re.M | re.S)
    names = re.findall(r"^\s+\d+\s+(\S+)\s+\S+", listed[1], re.M) if listed else []
    if not (count and points and body) or len(names) != int(count[1]):
        raise BalanceError(f"{path} is not an ASCII ngspice raw file")
    words = body.split()
    width = int(count[1]) + 1
    if len(words) != int(points[1]) * width:
        raise BalanceError(f"{path} holds {len(words)} values, not {int(points[1])} points of {int(count[1])} vectors")
    try:
        table = np.array(words, dtype=float).reshape(-1, width)[:, 1:]
    except ValueError:
        raise BalanceError(f"{path} holds a value that is not a number") from None
    if not np.isfinite(table).all():
        raise BalanceError(f"{path} holds a value that is not finite")
    columns = dict(zip((name.lower() for name in names), table.T))
    return columns.pop("time"), columns


def trapezoid(time, values, start, stop):
    """Integral over [start, stop], with the ends interpolated."""
    inside = (time > start) & (time < stop)
    times = np.concatenate([[start], time[inside], [stop]])
    samples = np.concatenate([[np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]])
    return float(np.sum((samples[1:] + samples[:-1]) / 2 * np.diff(times)))


def integration_error(raw, values, plan):
    """Largest difference, in percent, between the .meas supply charge of a cycle and a trapezoid sum of the raw current."""
    time, columns = raw
    current = columns.get(f"i(v{plan.figure})")
    if current is None:
        raise BalanceError(f"the raw file has no i(v{plan.figure})")
    worst = 0.0
    for number, at in plan.cycles:
        start = plan.cycle_start(at) * 1e-9
        summed = trapezoid(time, current, start, start + PERIOD * 1e-9)
        measured = values[f"supply{number}"]
        worst = max(worst, abs(summed - measured) / abs(measured) * 100)
    return worst


def figures(text, raw, names, vdd):
    """{figure name: value} of one run."""
    found, worst = {}, 0.0
    for name in names:
        plan = schedule(name)
        values = measures(text, plan)
        energies = cycle_energies(values, plan, vdd)
        evaluation = max(-values[f"evaluation{number}"] for number in range(len(energies)))
        found |= {f"{plan.figure}_ned": ned(energies), f"{plan.figure}_nsd": nsd(energies),
                  f"{plan.figure}_energy_fj": sum(energies) / len(energies), f"{plan.figure}_evaluation_current_ua": evaluation * 1e6}
        worst = max(worst, integration_error(raw, values, plan))
    return found | {"integration_error_pct": worst}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the balance deck of kodal cells, or read a run of it.")
    parser.add_argument("action", choices=["deck", "post"])
    parser.add_argument("cells", nargs="*", default=list(BENCH_CELLS))
    parser.add_argument("--out", help="deck: file to write")
    parser.add_argument("--run", help="post: run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--vdd", type=float, help="post: supply in V (default $SIGNOFF_VDD)")
    args = parser.parse_args(argv)
    try:
        if args.action == "deck":
            path = Path(args.out or "benches/balance.sp")
            netlist.write_text(path, deck(args.cells))
            print(f"balance: wrote {path}")
            return 0
        folder, vdd, text = runs.run_log(args.run, args.vdd, BalanceError)
        found = figures(text, read_raw(folder / RAW_FILE), args.cells, vdd)
    except (BalanceError, netlist.NetlistError, OSError) as error:
        print(f"balance: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
