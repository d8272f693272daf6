"""Arcs of running gates"""

import argparse
import concurrent.futures
import dataclasses
import os
import sys
from pathlib import Path

from . import balance, characterise, gates, liberty, netlist, runs

# Clock of the bench, ns: 200 MHz with 50% duty, edges at the middle slew of the tables
PERIOD = 5.0
FIRST_RISE = 1.0
SLEW = 0.12
LOAD = 0.003
SWITCH_SLEW = 0.05

# A previous vector stays valid this long after the CLK fall, as a static driver may hold it, and the run's own
# levels come 0.5 ns before the measured CLK rise.
HELD = 2.0

# A late input rises this long after the measured CLK rise
ARRIVAL = 1.0

# Tolerance of a table entry: 5% or 2 ps, whichever is larger
SHARE = 0.05
ALLOWANCE = 0.002

GATE_CELLS = list(gates.GATES)


class RunningError(Exception):
    """A running-gate bench that cannot give a trustworthy figure."""


@dataclasses.dataclass(frozen=True)
class Run:
    """One instance of the bench: an arc, the inputs that it starts from and the cycle before it. The pins in
    together stay low through the CLK rise and rise with the measured pin, as the pairs of a gate that one clock's
    flip-flops drive do."""

    arc: tuple
    levels: dict
    previous: dict
    together: tuple = ()

    @property
    def pin(self):
        return self.arc[0]

    @property
    def output(self):
        return self.arc[1]


def short(name):
    return name.removeprefix("kodal_")


def arc_name(name, arc):
    pin, output = arc
    return f"{short(name)}_{pin.lower()}_{output.lower()}"


def plan(logic):
    """Every arc that raises an output, with each input state under which it does. An input arc runs once with the
    other pairs valid before the CLK rise, and again with them rising together with the measured pin."""
    found = []
    for output in logic.outputs:
        found += [Run(("CLK", output), levels, characterise.previous_levels(logic, levels)) for levels in logic.clock_states(output)]
    for pin in logic.inputs:
        for output in logic.outputs:
            found += [Run((pin, output), levels, characterise.previous_levels(logic, levels | {pin: 1}), together)
                      for levels, together in characterise.input_cases(logic, pin, output)]
    if not found:
        raise RunningError(f"{logic.name} has no arc that raises an output")
    return found


def times():
    """(previous rise, previous fall, switch, measured rise, arrival, stop) in ns. The run stops where CLK falls
    through half the supply, so that an output that has not risen by then fails its measure."""
    fall = FIRST_RISE + PERIOD / 2
    rise = FIRST_RISE + PERIOD
    return FIRST_RISE, fall, fall + HELD, rise, rise + ARRIVAL, rise + PERIOD / 2


def pwl(points, vdd):
    return "pwl(" + " ".join(f"{moment:.4f}n {level * vdd:.4f}" for moment, level in points) + ")"


def steps(start, edges):
    """Points of a wave that starts at a level and switches at each (middle, slew, level)."""
    points, level = [(0.0, start)], start
    for middle, slew, new in edges:
        if new == level:
            continue
        half = characterise.ramp(slew) / 2
        points += [(middle - half, level), (middle + half, new)]
        level = new
    return points


def deck(name, vdd, runs_of):
    """The bench deck of one gate: an instance for each run on one clock, each with its own inputs and loads."""
    cell = netlist.cell(name)
    logic = characterise.cell_logic(cell)
    first, fall, switch, rise, arrival, stop = times()
    ports = cell.ports
    lines = [f"* {name} running arcs", f"vvpwr vpwr 0 {vdd}", "vvgnd vgnd 0 0",
             f"vclk clk 0 {pwl(steps(0, [(first, SLEW, 1), (fall, SLEW, 0), (rise, SLEW, 1)]), vdd)}"]
    measures = []
    for at, run in enumerate(runs_of):
        for pin in logic.inputs:
            late = pin == run.pin or pin in run.together
            edges = [(switch, SWITCH_SLEW, 0 if late else run.levels[pin])] + ([(arrival, SLEW, 1)] if late else [])
            lines.append(f"v{at}_{pin.lower()} i{at}_{pin.lower()} 0 {pwl(steps(run.previous[pin], edges), vdd)}")
        nodes = []
        for port in ports:
            if port in characterise.SUPPLY_NODES:
                nodes.append(characterise.SUPPLY_NODES[port])
            elif port == "CLK":
                nodes.append("clk")
            else:
                nodes.append(f"i{at}_{port.lower()}")
        lines.append(f"x{at} {' '.join(nodes)} {name}")
        lines += [f"c{at}_{output.lower()} i{at}_{output.lower()} 0 {LOAD}p" for output in logic.outputs]
        trigger = rise if run.pin == "CLK" else arrival
        target = f"i{at}_{run.output.lower()}"
        measures.append(f".meas tran delay_{at} trig at={trigger:.6g}n targ v({target}) val={vdd / 2:.6g} td={rise:.6g}n rise=1")
    lines += [".option method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15", f".tran 0.01n {stop:.6g}n 0 0.025n", *measures, ".end", ""]
    return "\n".join(lines)


def table_entry(library, name, arc):
    """The cell_rise entry of an arc at the bench's slew and load, in ns."""
    pin, output = arc
    cell = library.first("cell", name)
    if cell is None:
        raise RunningError(f"the Liberty file has no cell {name}")
    group = cell.first("pin", output)
    timings = [timing for timing in (group.all("timing") if group else []) if timing.get("related_pin") == pin]
    tables = [timing.first("cell_rise") for timing in timings if timing.first("cell_rise") is not None]
    if len(tables) != 1:
        raise RunningError(f"{name} has no single cell_rise table from {pin} to {output}")
    slews, loads, rows = liberty.read_table(tables[0])
    try:
        return rows[slews.index(SLEW)][loads.index(LOAD)]
    except (ValueError, IndexError):
        raise RunningError(f"the table from {pin} to {output} of {name} has no entry at {SLEW:g} ns and {LOAD:g} pF") from None


def error(measured, table):
    """How far a measured delay lies from its table entry beyond the 2 ps allowance, as a share of the entry."""
    if table <= 0:
        raise RunningError(f"a table entry of {table:g} ns is no delay")
    return max(abs(measured - table) - ALLOWANCE, 0.0) / table


def slowest(runs_of, delays):
    """{arc: the longest delay over its runs}, in ns."""
    found = {}
    for run, delay in zip(runs_of, delays):
        found[run.arc] = max(found.get(run.arc, delay), delay)
    return found


def figures(name, runs_of, delays, library):
    """Each arc's delay and error, over all its runs and over those in which the other pairs rise together with
    the measured pin, and the cell's greatest error."""
    found, worst = {}, None
    together = [(run, delay) for run, delay in zip(runs_of, delays) if run.together]
    for arc, delay in slowest(runs_of, delays).items():
        share = error(delay, table_entry(library, name, arc))
        key = arc_name(name, arc)
        found[f"{key}_ps"] = delay * 1e3
        found[f"{key}_error"] = share
        worst = share if worst is None else max(worst, share)
    for arc, delay in slowest(*zip(*together)).items() if together else ():
        key = arc_name(name, arc)
        found[f"{key}_together_ps"] = delay * 1e3
        found[f"{key}_together_error"] = error(delay, table_entry(library, name, arc))
    found[f"{short(name)}_arcs_error"] = worst
    return found


def run_cell(name, conditions, library):
    """Figures of one gate, run with the corner's models in a folder of its own."""
    logic = characterise.cell_logic(netlist.cell(name))
    runs_of = plan(logic)
    title, _, body = deck(name, conditions.vdd, runs_of).partition("\n")
    text, where = runs.run_deck(conditions.folder / name, title, [conditions.header, conditions.cells],
                                f".temp {conditions.temperature:g}\n{body}", name, RunningError, conditions.temperature)
    try:
        values = characterise.measured(text, [f"delay_{at}" for at in range(len(runs_of))])
    except characterise.CharacteriseError as problem:
        raise RunningError(f"{problem}; {where}") from None
    delays = [values[f"delay_{at}"] * 1e9 for at in range(len(runs_of))]
    return figures(name, runs_of, delays, library)


def library_path(corner, root=Path(".")):
    return Path(root) / "lib" / f"kodal_{corner}.lib"


def run(names, conditions, corner, jobs, root=Path(".")):
    path = library_path(corner, root)
    if not path.is_file():
        raise RunningError(f"{path} does not exist")
    library = liberty.read(path)
    found = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(run_cell, name, conditions, library): name for name in names}
        for future in concurrent.futures.as_completed(futures):
            found[futures[future]] = future.result()
            print(f"running: {futures[future]} done", file=sys.stderr, flush=True)
    return {key: value for name in names for key, value in found[name].items()}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure the gates' arcs after a clock cycle and compare them with the Liberty tables, under signoff.")
    parser.add_argument("cells", nargs="*", default=GATE_CELLS)
    parser.add_argument("--root", default=".", help="project folder that holds lib/")
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)), help="decks at a time")
    args = parser.parse_args(argv)
    strangers = [name for name in args.cells if name not in GATE_CELLS]
    try:
        if strangers:
            raise RunningError(f"{', '.join(strangers)} is no gate of kodal")
        corner = runs.signoff_corner(RunningError)
        found = run(args.cells, balance.Conditions.from_environment(), corner, max(1, args.jobs), Path(args.root))
    except (RunningError, balance.BalanceError, liberty.LibertyError, netlist.NetlistError, gates.GateError, OSError) as problem:
        print(f"running: {problem}", file=sys.stderr)
        return 1
    return runs.print_figures(found)


if __name__ == "__main__":
    raise SystemExit(main())
