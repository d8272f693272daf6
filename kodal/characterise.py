"""Cell characterisation in ngspice"""

import argparse
import concurrent.futures
import dataclasses
import itertools
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

from . import gates, liberty, models, netlist, runs
CELL_HEIGHT = 5.44


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temperature: float

    @property
    def conditions(self):
        return f"{self.process}_{self.vdd:.2f}v_{self.temperature:g}c".replace(".", "p").replace("-", "n")


CORNERS = {corner.name: corner for corner in (
    Corner("tt", "tt", 1.80, 25),
    Corner("ss", "ss", 1.60, 100),
    Corner("ff", "ff", 1.95, -40),
)}

# Table indices, ns and pF
SLEWS = (0.02, 0.05, 0.12, 0.28, 0.65)
LOADS = (0.0005, 0.0015, 0.003, 0.005, 0.008)
CONSTRAINT_SLEWS = (0.05, 0.28)

# Run settings, ns. The truncation tolerance sets the step at the edges, and the maximum step only bounds it
# between them. Delay, slew and energy runs take trtol = 0.15, as signoff's own runs do. Constraint searches only
# ask whether the cell worked, so they take trtol = 1.
OPTIONS = "method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15"
SEARCH_OPTIONS = "method=gear reltol=1e-3 chgtol=1e-16 trtol=1"
QUICK_SLEW = 0.05
MAX_STEP = 0.25
CLOCK_WAIT = 2.0

# Hold CLK low this long in a flip-flop's runs, longer than a 200 MHz low phase, so that a slow stage 1 at ss has
# settled when the CLK rise shows its value.
LOW_PHASE = 4.0

# A gate's delay, energy and hold runs start after one clock cycle, high for half a 200 MHz period and low for
# LOW_PHASE, in which the inputs hold a valid vector until the run's own levels come SWITCH_LEAD ns before its first
# CLK edge. TS has no precharge, so it keeps what the tree gave it in the low phase, and that charge slows the next
# evaluation. A DC operating point leaves TS empty, a state that a running gate never reaches.
PREVIOUS_HIGH = 2.5
SWITCH_LEAD = 0.3
BISECTION_STEPS = 6
BRACKET = 0.5
WIDER_BRACKET = 1.5

# A flip-flop's last bracket, since at ss its stage 1 can still lose the sample to a switch past the wider bracket
WIDEST_BRACKET = 3.0

# Step of a search, and the half widths of the narrow brackets that start from a limit found at a neighbouring
# table point: a guess from the other edge or from three other points, and a move of one slew alone
RESOLUTION = 2 * BRACKET / 2 ** BISECTION_STEPS
CLOSE = 2 * RESOLUTION
NEAR = 8 * RESOLUTION
STRETCHES = 3

# Table points at which every side state is run: the four corners of a table and its middle. Elsewhere only the
# states that were slowest on some edge at one of them are run. A state within TIE of the slowest already kept
# adds nothing, ns.
PROBES = ((0, 0), (0, -1), (-1, 0), (-1, -1), (2, 2))
TIE = 0.001

# An evaluated gate loses its value to any swap before it precharges, so its hold is taken to CLK falling. A swap
# passes that moves the output's edge by no more than this much, or this share of its undisturbed delay.
PUSH_OUT = 0.005
PUSH_OUT_SHARE = 0.05

# Constraint types of a gate and of a flip-flop, whose data is sampled at the CLK fall. A gate has no setup: in a
# domino chain its inputs rise after the edge that starts its evaluation, so a check against CLK rising is wrong on
# either edge, and its paths close at the capturing flip-flop's sampling fall instead.
CONSTRAINT_TYPES = {
    False: {"hold": "hold_falling"},
    True: {"setup": "setup_falling", "hold": "hold_falling"},
}

# How far a CLK edge may lie from where it was due, ns
CLOCK_TOLERANCE = 0.002

# Thresholds, share of the swing
DELAY_THRESHOLD = 0.5
SLEW_LOWER = 0.2
SLEW_UPPER = 0.8

# Flip-flops: what stage 1 samples at the CLK fall, which stage 2 shows while CLK is high
STATE_NODES = gates.STATE_NODES
SAMPLING_CLOCK = "!CLK"

SUPPLY_NODES = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "vgnd", "VNB": "vgnd"}
EDGES = ("fall", "rise")


class CharacteriseError(Exception):
    """A characterisation that cannot give a trustworthy figure."""


# Logic of the cell

def evaluate(expression, levels):
    python = expression.replace("!", " not ").replace("&", " and ").replace("|", " or ")
    return int(bool(eval(python, {"__builtins__": {}}, dict(levels))))


@dataclasses.dataclass
class Logic:
    name: str
    inputs: list
    outputs: list
    functions: dict
    next_state: str = None

    @property
    def sequential(self):
        return self.next_state is not None

    @property
    def pairs(self):
        return [(pin, f"{pin}_N") for pin in self.inputs if f"{pin}_N" in self.inputs]

    @property
    def singles(self):
        """Inputs with no complement, such as SET_B."""
        paired = {pin for pair in self.pairs for pin in pair}
        return [pin for pin in self.inputs if pin not in paired]

    def complement(self, pin):
        return pin.removesuffix("_N") if pin.endswith("_N") else f"{pin}_N"

    def moving(self, pin):
        """The pins that switch together with this one: its pair, or the pin alone."""
        return next((list(pair) for pair in self.pairs if pin in pair), [pin])

    def vectors(self, null=False):
        """Input levels in which every pair is valid, or also null where asked."""
        choices = [(1, 0), (0, 1), (0, 0)] if null else [(1, 0), (0, 1)]
        for levels in itertools.product(choices, repeat=len(self.pairs)):
            for single_levels in itertools.product((1, 0), repeat=len(self.singles)):
                found = {pin: level for pair, pair_levels in zip(self.pairs, levels) for pin, level in zip(pair, pair_levels)}
                found |= dict(zip(self.singles, single_levels))
                yield {pin: found[pin] for pin in self.inputs}

    def stored(self, levels):
        """The value that a flip-flop samples from these inputs."""
        return evaluate(self.next_state, levels)

    def value(self, output, levels, clock=1):
        """The output while CLK is at clock; a flip-flop's shows what it sampled from the levels."""
        if self.sequential:
            stored = self.stored(levels)
            return evaluate(self.functions[output], {"CLK": clock, STATE_NODES[0]: stored, STATE_NODES[1]: 1 - stored})
        return evaluate(self.functions[output], levels | {"CLK": clock})

    def clock_states(self, output):
        """Inputs under which the clock's rise makes the output rise: null pairs among them for a gate, and for a
        flip-flop the inputs that it sampled at the CLK fall before."""
        return [levels for levels in self.vectors(null=not self.sequential) if self.value(output, levels)]

    def input_states(self, pin, output):
        """Inputs, during evaluation, under which the pin's rise makes the output rise."""
        found = []
        if self.sequential:
            return found
        for levels in self.vectors(null=True):
            if levels[pin] or levels[self.complement(pin)]:
                continue
            if not self.value(output, levels) and self.value(output, levels | {pin: 1}):
                found.append(levels)
        return found

    def race_states(self, pin):
        """Valid inputs with the pin low under which switching it, with its pair, changes the evaluated outputs or
        the sampled value."""
        found = []
        for levels in self.vectors():
            if levels[pin]:
                continue
            switched = levels | {name: 1 - levels[name] for name in self.moving(pin)}
            if any(self.value(output, levels) != self.value(output, switched) for output in self.outputs):
                found.append(levels)
        return found

    def leakage_states(self):
        return list(self.vectors())


def cell_logic(cell):
    return Logic(cell.name, list(cell.inputs), list(cell.outputs), gates.functions(cell.name), gates.next_state(cell.name))


def state_text(levels):
    return " ".join(f"{pin}={level}" for pin, level in levels.items())


def when(levels, clock=None):
    parts = ([] if clock is None else ["CLK" if clock else "!CLK"]) + [pin if level else f"!{pin}" for pin, level in levels.items()]
    return " & ".join(parts)


# Netlist checks

def subcircuit_ports(path, name):
    """The ports of the cell's subcircuit, after checking that every device is of a known model."""
    path = Path(path)
    if not path.is_file():
        raise CharacteriseError(f"the netlist {path} does not exist; run signoff extract, or give the schematic with --netlist")
    lines = re.sub(r"\n\+", " ", path.read_text()).splitlines()
    ports, unknown = None, []
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
            ports = [word for word in words[2:] if "=" not in word]
        elif words[0][0] in "XxMm":
            model = [word for word in words[1:] if "=" not in word][-1]
            if model not in netlist.MODELS:
                unknown.append(f"{words[0]} ({model})")
    if ports is None:
        raise CharacteriseError(f"{path} has no subcircuit {name}")
    if unknown:
        raise CharacteriseError(f"{path}: devices of unknown model: {', '.join(unknown)}")
    return ports


def subcircuit_nets(path, name):
    """The inner nets of the cell's subcircuit, which are no ports."""
    lines = re.sub(r"\n\+", " ", Path(path).read_text()).splitlines()
    inside, ports, nets = False, [], {}
    for line in lines:
        words = [word for word in line.split() if "=" not in word]
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1].lower() == name.lower()
            ports = words[2:]
        elif words[0].lower().startswith(".ends"):
            inside = False
        elif inside and words[0][0] in "XxMm":
            nets |= dict.fromkeys(words[1:-1])
        elif inside and words[0][0] in "CcRr":
            nets |= dict.fromkeys(words[1:3])
    return [net for net in nets if net not in ports and net != "0"]


# ngspice output

VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")
FAILED = re.compile(r"^\s*(?:Error: measure\s+(\w+)|meas(?:ure)?\s+\w+\s+(\w+)\s.*failed!)", re.I)


def failed_measures(text):
    """Names of the measures that ngspice reports as failed, in lower case."""
    return {(match[1] or match[2]).lower() for match in map(FAILED.match, text.splitlines()) if match}


def measured(text, names):
    """{name: value} of the named figures in ngspice's output, all of which must be there and finite."""
    failed = failed_measures(text)
    found = {}
    for line in text.splitlines():
        if FAILED.match(line):
            continue
        if runs.trouble(line):
            raise CharacteriseError(f"ngspice: {line.strip()}")
        if match := VALUE.match(line):
            found[match[1].lower()] = match[2]
    values = {}
    for name in names:
        if name.lower() in failed:
            raise CharacteriseError(f"the measure {name} failed")
        if name.lower() not in found:
            raise CharacteriseError(f"ngspice printed no value for {name}")
        try:
            value = float(found[name.lower()])
        except ValueError:
            raise CharacteriseError(f"ngspice printed {found[name.lower()]!r} for {name}") from None
        if not math.isfinite(value):
            raise CharacteriseError(f"ngspice printed {value} for {name}")
        values[name] = value
    return values


# Picking among side states

def slowest(states):
    """(delay, slew) of the side state with the longest delay."""
    return max(states, key=lambda state: state[0])


def worst(limits):
    """The most demanding of several setup or hold limits."""
    return max(limits)


def mean(values):
    values = list(values)
    return sum(values) / len(values)


def narrowed(passes, passing_early, low, high, steps):
    """The passing end of a bracket whose low end passes for a setup, halved steps times."""
    for _ in range(steps):
        middle = (low + high) / 2
        if passes(middle) == passing_early:
            low = middle
        else:
            high = middle
    return low if passing_early else high


def bisect(passes, passing_early, steps=BISECTION_STEPS, half_width=BRACKET, wider=WIDER_BRACKET, beyond=True, widest=None, guess=None):
    """The passing end of a bracket about the clock edge, halved steps times.

    passes(offset) tells whether the cell works when the event comes offset ns after the clock edge. A setup
    passes early and fails late; a hold the reverse. Where the cell works at both ends of the wider bracket and
    beyond is true, the limit lies beyond it, and the demanding end, at which the cell was seen to work, is
    returned. A flip-flop cannot work at both ends, so for it that is an error. A widest bracket, where given, is
    tried last.

    guess, where given, is (offset, half width): a narrow bracket about an offset found nearby, which is halved
    down to the same step as the full search. Where the cell works or fails at both its ends, the bracket moves by
    its own width towards the limit, up to STRETCHES times, and then the full search follows.
    """
    if guess is not None:
        centre, near = guess
        low, high = centre - near, centre + near
        ends = passes(low), passes(high)
        for stretch in range(STRETCHES + 1):
            if ends == (passing_early, not passing_early):
                return narrowed(passes, passing_early, low, high, max(0, round(math.log2(2 * near / (2 * half_width / 2 ** steps)))))
            if ends[0] != ends[1] or stretch == STRETCHES:
                break

            # Move later where the cell still works late in a setup or fails late in a hold, else earlier
            if ends[0] == passing_early:
                low, high = high, high + 2 * near
                ends = ends[1], passes(high)
            else:
                low, high = low - 2 * near, low
                ends = passes(low), ends[0]
    for width in (half_width, wider, *([widest] if widest else [])):
        low, high = -width, width
        ends = passes(low), passes(high)
        if ends == (passing_early, not passing_early):
            break
    else:
        if ends == (True, True) and beyond:
            return high if passing_early else low
        seen = " and ".join(f"{'works' if works else 'fails'} at {offset:+g} ns" for works, offset in zip(ends, (low, high)))
        raise CharacteriseError(f"no bracket within {width:g} ns of the clock edge holds the limit: the cell {seen}")

    # Halve a wider bracket further, so that every search ends on a step no coarser than the first bracket's
    extra = max(0, math.ceil(math.log2(width / half_width) - 1e-9))
    return narrowed(passes, passing_early, low, high, steps + extra)


# Stimuli

def ramp(slew):
    """How long a straight edge lasts whose 20 to 80% time is slew."""
    return slew / (SLEW_UPPER - SLEW_LOWER)


@dataclasses.dataclass
class Wave:
    """A piecewise linear input: a starting level and edges (time of the 50% crossing, slew), in ns."""

    level: int
    edges: list = dataclasses.field(default_factory=list)

    def points(self, vdd):
        level, points = self.level, [(0.0, self.level * vdd)]
        for middle, slew in sorted(self.edges):
            half = ramp(slew) / 2
            points += [(middle - half, level * vdd), (middle + half, (1 - level) * vdd)]
            level = 1 - level
        return points


@dataclasses.dataclass
class Trial:
    waves: dict
    load: float
    stop: float
    measures: list
    label: str = ""
    clocked: bool = False


def clock_checks(wave, vdd):
    """[(name, due time in ns, measure)] that find each CLK edge of a wave at its 50% crossing."""
    found, level, counts = [], wave.level, {0: 0, 1: 0}
    for at, (middle, _) in enumerate(sorted(wave.edges)):
        level = 1 - level
        counts[level] += 1
        name = f"clock_edge_{at}"
        found.append((name, middle, f"{name} when v(clk)={DELAY_THRESHOLD * vdd:.6g} {EDGES[level]}={counts[level]}"))
    return found


def crossing(output, volts, edge, after):
    return f"v({output}) val={volts:.6g} td={after:.6g}n {EDGES[edge]}=1"


def delay_measures(name, trigger, output, edge, after, vdd):
    lower, upper = (SLEW_LOWER, SLEW_UPPER) if edge else (SLEW_UPPER, SLEW_LOWER)
    return [
        f"{name}_delay trig at={trigger:.6g}n targ {crossing(output, DELAY_THRESHOLD * vdd, edge, after)}",
        f"{name}_slew trig {crossing(output, lower * vdd, edge, after)} targ {crossing(output, upper * vdd, edge, after)}",
    ]


def charge_measures(name, source, start, end):
    node = runs.charge_node(source)
    return [f"{name}_from find v({node}) at={start:.6g}n", f"{name}_to find v({node}) at={end:.6g}n",
            f"{name}_standing find i({source}) at={end:.6g}n"]


def drawn_charge(values, name, start, end):
    """Charge from a source over a window, less its standing current, in coulombs."""
    charge = (values[f"{name}_to"] - values[f"{name}_from"]) * runs.CHARGE_FARAD
    return -(charge - values[f"{name}_standing"] * (end - start) * 1e-9)


def settle(slew, load):
    """Time for an output to come to rest after an edge, in ns, enough for ss at the last load."""
    return 3.0 + 2 * ramp(slew) + 300 * load


# ngspice session

class Session:
    """One ngspice process in pipe mode, with the models and the cell loaded once."""

    MARKER = "kodal-step-done"

    def __init__(self, folder, corner, netlist_path, logic, ports, options=OPTIONS):
        self.folder, self.corner, self.logic = Path(folder), corner, logic
        self.settled = {}
        self.netlist, self.ports = Path(netlist_path).resolve(), ports
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
        self.sources = [*logic.inputs, "CLK"]
        self.models = models.section_lines(corner.process)
        nodes = [SUPPLY_NODES.get(port, port.lower()) for port in ports]
        strangers = [port for port in ports if port not in SUPPLY_NODES and port not in self.sources + logic.outputs]
        if strangers:
            raise CharacteriseError(f"{logic.name}: the netlist has ports {', '.join(strangers)} that the cell does not list")
        lines = [
            f"* {logic.name} at {corner.name}",
            *self.models,
            f'.include "{Path(netlist_path).resolve()}"',
            f".temp {corner.temperature}",
            f".option {options}",
            f"vvpwr vpwr 0 {corner.vdd}",
            "vvgnd vgnd 0 0",
            *(f"v{pin.lower()} {pin.lower()} 0 pwl(0 0 1 0)" for pin in self.sources),
            *(f"c{pin.lower()} {pin.lower()} 0 1f" for pin in logic.outputs),
            f"xcell {' '.join(nodes)} {logic.name}",
            *(line for source in ["vvpwr", *(f"v{pin.lower()}" for pin in self.sources)] for line in runs.charge_lines(source)),
            ".end",
        ]
        (self.folder / "cell.sp").write_text("\n".join(lines) + "\n")
        self.log = open(self.folder / "session.log", "w")
        self.process = subprocess.Popen(["ngspice", "-p", "cell.sp"], cwd=self.folder, stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.command([])

    def command(self, lines):
        self.process.stdin.write("\n".join([*lines, f"echo {self.MARKER}", ""]))
        self.process.stdin.flush()
        output = []
        for line in self.process.stdout:
            if line.strip() == self.MARKER:
                break
            output.append(line)
        else:
            raise CharacteriseError(f"ngspice stopped; see {self.folder / 'session.log'}")
        text = "".join(output)
        self.log.write(text)
        return text

    def run(self, trial):
        """{measure: value} of one transient."""
        vdd = self.corner.vdd
        lines = []
        for pin in self.sources:
            points = trial.waves[pin].points(vdd) + [(trial.stop + 1, None)]
            points[-1] = (points[-1][0], points[-2][1])
            lines.append(f"alter @v{pin.lower()}[pwl] = [ " + " ".join(f"{moment * 1e-9:.9g} {volts:.6g}" for moment, volts in points) + " ]")
        lines += [f"alter c{pin.lower()} = {trial.load * 1e-12:.6g}" for pin in self.logic.outputs]
        # Run a little past the stop, where the last measures end
        lines.append(f"tran {MAX_STEP / 10:g}n {trial.stop + 0.1:.6g}n 0 {MAX_STEP:g}n")
        checks = clock_checks(trial.waves["CLK"], vdd) if trial.clocked else []
        lines += [f"meas tran {text}" for text in trial.measures + [check for _, _, check in checks]]
        lines.append("destroy all")
        text = self.command(lines)
        names = [text.split()[0] for text in trial.measures]
        where = f"{self.logic.name} at {self.corner.name}, {trial.label}"
        try:
            values = measured(text, names)
        except CharacteriseError as error:
            raise CharacteriseError(f"{where}: {error}; see {self.folder / 'session.log'}") from None

        # Check that every CLK edge of a clocked run came where it was due
        for name, middle, _ in checks:
            try:
                seen = measured(text, [name])[name] * 1e9
            except CharacteriseError:
                raise CharacteriseError(f"{where}: the CLK edge due at {middle:.4g} ns is missing from the run; see {self.folder / 'session.log'}") from None
            if abs(seen - middle) > CLOCK_TOLERANCE:
                raise CharacteriseError(f"{where}: the CLK edge due at {middle:.4g} ns came at {seen:.4g} ns; see {self.folder / 'session.log'}")
        return values

    def operating_power(self, levels):
        """Power drawn from every source at the DC operating point of these levels, in watts."""
        vdd = self.corner.vdd
        lines = [f"alter @v{pin.lower()}[pwl] = [ 0 {levels[pin] * vdd:.6g} 1 {levels[pin] * vdd:.6g} ]" for pin in self.sources]
        high = [pin for pin in self.sources if levels[pin]]
        total = " + ".join([f"i(vvpwr) * {vdd}"] + [f"i(v{pin.lower()}) * {vdd}" for pin in high])
        lines += ["op", f"let standing_power = -({total})", "print standing_power", "destroy all"]
        return measured(self.command(lines), ["standing_power"])["standing_power"]

    def held_power(self, states):
        """Power drawn from every source at the DC operating point nearest each state, in watts.

        states holds (levels, {inner net: volts}). Each state is a copy of the cell with its own sources, and its
        nets start from the given volts, so that the operating point keeps what a running cell held.
        """
        vdd = self.corner.vdd
        nodes = " ".join(SUPPLY_NODES.get(port, port.lower()) for port in self.ports)
        lines = [f"* leakage of {self.logic.name} at {self.corner.name}", *self.models, f'.include "{self.netlist}"',
                 f".temp {self.corner.temperature}"]
        prints = []
        for at, (levels, volts) in enumerate(states):
            high = [pin for pin in self.sources if levels[pin]]
            lines += [f".subckt state{at}", f"vvpwr vpwr 0 {vdd}", "vvgnd vgnd 0 0",
                      *(f"v{pin.lower()} {pin.lower()} 0 {levels[pin] * vdd:.6g}" for pin in self.sources),
                      f"xcell {nodes} {self.logic.name}", ".ends", f"x{at} state{at}"]
            lines += [f".nodeset v(x{at}.xcell.{net})={value:.6g}" for net, value in volts.items()]
            total = " + ".join(f"i(v.x{at}.v{source}) * {vdd}" for source in ["vpwr", *(pin.lower() for pin in high)])
            prints += [f"let held_{at} = -({total})", f"print held_{at}"]
        deck = self.folder / "leakage.sp"
        deck.write_text("\n".join([*lines, ".control", "op", *prints, "quit", ".endc", ".end", ""]))
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, capture_output=True, text=True)
        (self.folder / "leakage.log").write_text(done.stdout + done.stderr)
        try:
            found = measured(done.stdout, [f"held_{at}" for at in range(len(states))])
        except CharacteriseError as error:
            raise CharacteriseError(f"{self.logic.name} at {self.corner.name}, leakage: {error}; see {self.folder / 'leakage.log'}") from None
        return [found[f"held_{at}"] for at in range(len(states))]

    def close(self):
        if self.process.poll() is None:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
            self.process.wait()
        self.log.close()


# Arc groups

def waves_at(logic, levels, clock=0):
    return {pin: Wave(level) for pin, level in levels.items()} | {"CLK": Wave(clock)}


def previous_levels(logic, levels):
    """A valid vector for the cycle before a gate's run: the run's levels with the true pin of each null pair high."""
    found = dict(levels)
    for true, complement in logic.pairs:
        if not found[true] and not found[complement]:
            found[true] = 1
    return found


def arriving(logic, pin, levels):
    """The other pins that are high in the levels, which may rise in the same evaluation as the pin."""
    return tuple(name for name in logic.inputs if levels[name] and name not in logic.moving(pin))


def running_start():
    """When a gate's run may place its first CLK rise, after the cycle before it, in ns."""
    return 0.2 + ramp(QUICK_SLEW) + PREVIOUS_HIGH + LOW_PHASE


def running_waves(logic, levels, previous, first_rise, first_slew):
    """A gate's waves from the levels, after a cycle that holds the previous vector and ends at the first CLK rise."""
    fall = first_rise - LOW_PHASE
    switch = first_rise - ramp(first_slew) - SWITCH_LEAD
    waves = {pin: Wave(previous[pin], [(switch, QUICK_SLEW)] if previous[pin] != level else []) for pin, level in levels.items()}
    return waves | {"CLK": Wave(0, [(fall - PREVIOUS_HIGH, QUICK_SLEW), (fall, QUICK_SLEW)])}


def clock_measures(output, edge_time, fall_time, rise_window, fall_window, vdd):
    """Delay, slew and supply charge of an output's rise at one CLK edge and its fall at the next."""
    measures = delay_measures("rise", edge_time, output, 1, rise_window[0], vdd)
    measures += delay_measures("fall", fall_time, output, 0, fall_window[0], vdd)
    return measures + charge_measures("rise", "vvpwr", *rise_window) + charge_measures("fall", "vvpwr", *fall_window)


def clock_edges(values, rise_window, fall_window, vdd, load):
    """{edge: (delay, slew)} and {edge_power: energy} of one run, the energy less half the load's C V^2, in ns and pJ."""
    found = {}
    for edge, window in (("rise", rise_window), ("fall", fall_window)):
        found[edge] = (values[f"{edge}_delay"] * 1e9, values[f"{edge}_slew"] * 1e9)
        found[f"{edge}_power"] = (vdd * drawn_charge(values, edge, *window) - load * 1e-12 * vdd ** 2 / 2) * 1e12
    return found


def table_points():
    return list(itertools.product(range(len(SLEWS)), range(len(LOADS))))


def probe_points():
    return [(row % len(SLEWS), column % len(LOADS)) for row, column in PROBES]


def slowest_cases(results, edges, kept=()):
    """The kept case indices, with the slowest case of each edge added where no kept case comes within TIE of it."""
    kept = set(kept)
    for edge in edges:
        longest = max(results, key=lambda index: results[index][edge][0])
        if not any(results[index][edge][0] >= results[longest][edge][0] - TIE for index in kept):
            kept.add(longest)
    return kept


def side_state_runs(cases, edges, run):
    """({point: {case index: run(case, row, column)}}, kept case indices).

    Every case runs at the probe points. Elsewhere only the cases that were slowest on some edge at some probe
    point run, since a delay is the slowest case's.
    """
    found, kept = {}, set()
    for point in probe_points():
        found[point] = {index: run(case, *point) for index, case in enumerate(cases)}
        kept = slowest_cases(found[point], edges, kept)
    kept = sorted(kept)
    for point in table_points():
        if point not in found:
            found[point] = {index: run(cases[index], *point) for index in kept}
    return found, kept


def clock_tables(found, kept):
    """Tables of the slowest run case's delay and slew at each point, and of the kept cases' mean energy."""
    tables = {key: [[None] * len(LOADS) for _ in SLEWS] for key in ("rise", "fall", "rise_power", "fall_power")}
    for (row, column), results in found.items():
        for edge in ("rise", "fall"):
            tables[edge][row][column] = slowest(result[edge] for result in results.values())
            tables[f"{edge}_power"][row][column] = mean(results[index][f"{edge}_power"] for index in kept)
    return tables


def store_clock_tables(results, output, tables):
    for edge in ("rise", "fall"):
        results["timing"][output, "CLK", edge] = split(tables[edge])
        results["energy"][output, edge] = tables[f"{edge}_power"]


def clock_group(session, logic, corner):
    """Evaluation and precharge delays, slews and energy from CLK."""
    vdd, results = corner.vdd, {"timing": {}, "energy": {}}
    for output in logic.outputs:
        def run(levels, row, column):
            slew, load = SLEWS[row], LOADS[column]
            edge_time, wait = running_start() + ramp(slew), settle(slew, load)
            fall_time = edge_time + wait + ramp(slew)
            rise_window = (edge_time - ramp(slew), fall_time - ramp(slew))
            fall_window = (fall_time - ramp(slew), fall_time + wait)
            waves = running_waves(logic, levels, previous_levels(logic, levels), edge_time, slew)
            waves["CLK"].edges += [(edge_time, slew), (fall_time, slew)]
            label = f"CLK to {output} from {state_text(levels)} at slew {slew:g} ns, load {load:g} pF"
            measures = clock_measures(output, edge_time, fall_time, rise_window, fall_window, vdd)
            values = session.run(Trial(waves, load, fall_window[1], measures, label, clocked=True))
            return clock_edges(values, rise_window, fall_window, vdd, load)

        store_clock_tables(results, output, clock_tables(*side_state_runs(logic.clock_states(output), ("rise", "fall"), run)))
    return results


def flip_flop_clock_group(session, logic, corner, output):
    """Clock-to-output delays, slews and energy of one flip-flop output. The output rises at the CLK rise after the
    fall that sampled the data, and falls at the next CLK fall, when stage 1 samples the data again."""
    vdd, results = corner.vdd, {"timing": {}, "energy": {}}
    sampled, following = logic.clock_states(output), list(logic.vectors())

    # Pair each sampled state with a state at the next fall, so that every one of each is run once
    cases = [(sampled[at % len(sampled)], following[at % len(following)]) for at in range(max(len(sampled), len(following)))]

    def run(case, row, column):
        (levels, later), slew, load = case, SLEWS[row], LOADS[column]
        sample_time = 0.2 + ramp(QUICK_SLEW)
        edge_time = sample_time + LOW_PHASE + ramp(slew)
        wait = settle(slew, load)
        change_time = edge_time + wait
        fall_time = change_time + ramp(QUICK_SLEW) + WIDER_BRACKET + ramp(slew)
        rise_window = (edge_time - ramp(slew), change_time - ramp(QUICK_SLEW))
        fall_window = (fall_time - ramp(slew), fall_time + wait)
        waves = waves_at(logic, levels, clock=1)
        waves["CLK"].edges = [(sample_time, QUICK_SLEW), (edge_time, slew), (fall_time, slew)]
        for pin in logic.inputs:
            if later[pin] != levels[pin]:
                waves[pin].edges = [(change_time, QUICK_SLEW)]
        label = f"CLK to {output} from {state_text(levels)}, then {state_text(later)}, at slew {slew:g} ns, load {load:g} pF"
        measures = clock_measures(output, edge_time, fall_time, rise_window, fall_window, vdd)
        values = session.run(Trial(waves, load, fall_window[1], measures, label, clocked=True))
        return clock_edges(values, rise_window, fall_window, vdd, load)

    store_clock_tables(results, output, clock_tables(*side_state_runs(cases, ("rise", "fall"), run)))
    return results


def input_cases(logic, pin, output):
    """(levels, pins that rise together with the pin) of each run of an input arc. Every state runs with the other
    pairs valid before the CLK rise, and, where another pair is valid, again with those pairs rising together with
    the pin, as the pairs of a gate that one clock's flip-flops drive do. The slower of the two is the arc's."""
    found = []
    for levels in logic.input_states(pin, output):
        found.append((levels, ()))
        if together := arriving(logic, pin, levels):
            found.append((levels, together))
    return found


def input_group(session, logic, corner, pin):
    """Delays and slews from one data input, which can only make an output rise."""
    vdd, results = corner.vdd, {"timing": {}}
    for output in logic.outputs:
        cases = input_cases(logic, pin, output)
        if not cases:
            continue

        def run(case, row, column):
            (levels, together), slew, load = case, SLEWS[row], LOADS[column]
            clock_time = running_start() + ramp(QUICK_SLEW)
            edge_time = clock_time + CLOCK_WAIT + ramp(slew)
            waves = running_waves(logic, levels | dict.fromkeys(together, 0), previous_levels(logic, levels | {pin: 1}), clock_time, QUICK_SLEW)
            waves["CLK"].edges.append((clock_time, QUICK_SLEW))
            for name in (pin, *together):
                waves[name].edges.append((edge_time, slew))
            start = edge_time - ramp(slew)
            rising = f" with {', '.join(together)} rising together" if together else ""
            label = f"{pin} to {output} from {state_text(levels)}{rising} CLK=1 at slew {slew:g} ns, load {load:g} pF"
            measures = delay_measures("rise", edge_time, output, 1, start, vdd)
            values = session.run(Trial(waves, load, edge_time + settle(slew, load), measures, label, clocked=True))
            return {"rise": (values["rise_delay"] * 1e9, values["rise_slew"] * 1e9)}

        found, _ = side_state_runs(cases, ("rise",), run)
        table = [[None] * len(LOADS) for _ in SLEWS]
        for (row, column), results_at in found.items():
            table[row][column] = slowest(result["rise"] for result in results_at.values())
        results["timing"][output, pin, "rise"] = split(table)
    return results


def split(table):
    return {"delay": [[cell[0] for cell in row] for row in table], "slew": [[cell[1] for cell in row] for row in table]}


def swapped(logic, pin, levels, rising):
    """(old, new) levels of a swap in which the pin rises or falls, with its pair if it has one."""
    old = levels | {name: int((name == pin) != rising) for name in logic.moving(pin)}
    return old, old | {name: 1 - old[name] for name in logic.moving(pin)}


def precharge_race(session, logic, corner, pin, levels, rising, clock_slew, pin_slew, offset):
    """When the high output falls through half the supply, and whether the low one stayed under it, for a swap
    offset ns after the clock's fall; offset None swaps nothing."""
    vdd, load = corner.vdd, LOADS[0]
    old, _ = swapped(logic, pin, levels, rising)
    rise_time = running_start() + ramp(QUICK_SLEW)
    clock_time = rise_time + settle(QUICK_SLEW, load) + WIDER_BRACKET + ramp(max(clock_slew, pin_slew))
    stop = clock_time + WIDER_BRACKET + ramp(max(clock_slew, pin_slew)) + settle(clock_slew, load)
    waves = running_waves(logic, old, old, rise_time, QUICK_SLEW)
    waves["CLK"].edges += [(rise_time, QUICK_SLEW), (clock_time, clock_slew)]
    if offset is not None:
        for name in logic.moving(pin):
            waves[name].edges.append((clock_time + offset, pin_slew))
    high = [output for output in logic.outputs if logic.value(output, old)]
    low = [output for output in logic.outputs if not logic.value(output, old)]
    after = rise_time + settle(QUICK_SLEW, load)
    measures = [f"{output}_fall when v({output})={DELAY_THRESHOLD * vdd:.6g} td={after:.6g}n fall=1" for output in high]
    measures += [f"{output}_most max v({output}) from={after:.6g}n to={stop:.6g}n" for output in low]
    label = f"{pin} swapping {offset} ns after CLK falls from {state_text(old)}"
    values = session.run(Trial(waves, load, stop, measures, label, clocked=True))
    falls = [values[f"{output}_fall"] * 1e9 - clock_time for output in high]
    return min(falls), all(values[f"{output}_most"] < 0.5 * vdd for output in low)


def sampling(session, logic, corner, levels, pin, clock_slew, pin_slew, offset, right, deadline=None):
    """A flip-flop's outputs in the high phase after the CLK fall that samples its data, with the pin switching
    offset ns after that fall, or nothing switching for offset None.

    Without a deadline, right_delay is the time from the CLK rise to the right output's rise. With one, right_due is
    its level that long after the CLK rise.
    """
    vdd, load = corner.vdd, LOADS[0]
    longest = ramp(max(clock_slew, pin_slew))
    fall_time = 0.3 + WIDEST_BRACKET + longest
    rise_time = fall_time + max(LOW_PHASE, WIDEST_BRACKET + longest + ramp(QUICK_SLEW))
    stop = rise_time + settle(QUICK_SLEW, load)
    waves = waves_at(logic, levels, clock=1)
    waves["CLK"].edges = [(fall_time, clock_slew), (rise_time, QUICK_SLEW)]
    if offset is not None:
        for name in logic.moving(pin):
            waves[name].edges = [(fall_time + offset, pin_slew)]
    after = rise_time - ramp(QUICK_SLEW)
    measures = [f"{output}_most max v({output}) from={after:.6g}n to={stop:.6g}n" for output in logic.outputs if output != right]
    measures.append(f"{right}_end find v({right}) at={stop - 0.05:.6g}n")
    if deadline is None:
        measures.append(f"{right}_delay trig at={rise_time:.6g}n targ {crossing(right, DELAY_THRESHOLD * vdd, 1, after)}")
    else:
        measures.append(f"{right}_due find v({right}) at={rise_time + deadline:.6g}n")
    label = f"{pin} switching {offset} ns after CLK falls from {state_text(levels)}"
    return session.run(Trial(waves, load, stop, measures, label, clocked=True))


def flip_flop_limit(session, logic, corner, pin, levels, rising, clock_slew, pin_slew, kind, guess=None):
    """The setup or hold of one switch of a flip-flop's input to the CLK fall, from one side state, in ns.

    The flip-flop works when the output of the value that it should store rises at the next CLK rise no later than
    with nothing switching, give or take the push-out, and the other output stays under half the supply.
    """
    vdd = corner.vdd
    old, new = swapped(logic, pin, levels, rising)
    target = new if kind == "setup" else old
    right = next(output for output in logic.outputs if logic.value(output, target))
    undisturbed = settled(session, ("sampling", right, tuple(target.items()), clock_slew),
                          lambda: sampling(session, logic, corner, target, pin, clock_slew, pin_slew, None, right)[f"{right}_delay"] * 1e9)
    deadline = undisturbed + max(PUSH_OUT, PUSH_OUT_SHARE * undisturbed)

    def passes(offset):
        values = sampling(session, logic, corner, old, pin, clock_slew, pin_slew, offset, right, deadline)
        quiet = all(value < 0.5 * vdd for name, value in values.items() if name.endswith("_most"))
        return quiet and values[f"{right}_end"] > 0.9 * vdd and values[f"{right}_due"] > DELAY_THRESHOLD * vdd

    try:
        offset = bisect(passes, passing_early=kind == "setup", beyond=False, widest=WIDEST_BRACKET, guess=offset_guess(guess, kind))
    except CharacteriseError as error:
        raise CharacteriseError(f"{logic.name} {kind} of {pin} at {corner.name}: {error}") from None
    return -offset if kind == "setup" else offset


def settled(session, key, run):
    """A run with nothing switching, made once for each key in a session. It does not depend on the input's slew,
    and the setup and hold searches from the same state share it."""
    store = getattr(session, "settled", None)
    if store is None:
        return run()
    if key not in store:
        store[key] = run()
    return store[key]


def offset_guess(guess, kind):
    """(offset of the switch from the clock edge, half width) of a guess given as (limit, half width)."""
    if guess is None:
        return None
    value, near = guess
    return (-value if kind == "setup" else value), near


def limit(session, logic, corner, pin, levels, rising, clock_slew, pin_slew, kind, guess=None):
    """The hold of one swap of a gate's pair to the clock's fall, or a flip-flop's setup or hold, from one side
    state, in ns.

    guess, where given, is (limit, half width): a limit found at a neighbouring table point, about which the
    search starts with a narrow bracket.
    """
    if kind not in CONSTRAINT_TYPES[logic.sequential]:
        raise CharacteriseError(f"{logic.name} has no {kind} arc; a gate's paths close at the capturing flip-flop's sampling fall")
    if logic.sequential:
        return flip_flop_limit(session, logic, corner, pin, levels, rising, clock_slew, pin_slew, kind, guess)
    undisturbed, _ = settled(session, ("precharge", tuple(swapped(logic, pin, levels, rising)[0].items()), clock_slew),
                             lambda: precharge_race(session, logic, corner, pin, levels, rising, clock_slew, pin_slew, None))
    slack = max(PUSH_OUT, PUSH_OUT_SHARE * undisturbed)

    # Pass a swap when the high output falls no earlier than its precharge would take it down
    def passes(offset):
        falls, quiet = precharge_race(session, logic, corner, pin, levels, rising, clock_slew, pin_slew, offset)
        return quiet and falls >= undisturbed - slack

    try:
        offset = bisect(passes, passing_early=False, guess=offset_guess(guess, kind))
    except CharacteriseError as error:
        raise CharacteriseError(f"{logic.name} {kind} of {pin} at {corner.name}: {error}") from None
    return offset


def constraint_guesses(tables, rising, row, column):
    """(limit, half width) from which a search at a table point starts, or None for a full search.

    The first edge's table starts with a full search at its first point and moves one slew at a time from there,
    and its last point is guessed from the other three. The second edge's first point starts from the first
    edge's, and each of its other points from the first edge's, moved as far as the first points lie apart.
    """
    own, other = tables[rising], tables.get(1 - rising)
    if other is not None and (row, column) == (0, 0):
        return other[0][0], NEAR
    if other is not None:
        return other[row][column] + own[0][0] - other[0][0], CLOSE
    if (row, column) == (0, 0):
        return None
    if row and column:
        return own[0][1] + own[1][0] - own[0][0], CLOSE
    return own[0][0], NEAR


def constraint_group(session, logic, corner, pin, kind):
    """Setup or hold of a pair to the clock's fall, for each swap: {(pin, kind, edge): 2 by 2 table}.

    Where several side states change the outputs, each is searched from its own limits and the most demanding is
    written.
    """
    results, states = {"constraint": {}}, logic.race_states(pin)
    found = [{} for _ in states]
    for rising in (1, 0):
        table = [[None] * len(CONSTRAINT_SLEWS) for _ in CONSTRAINT_SLEWS]
        for at, levels in enumerate(states):
            found[at][rising] = [[None] * len(CONSTRAINT_SLEWS) for _ in CONSTRAINT_SLEWS]
        for (row, clock_slew), (column, pin_slew) in itertools.product(enumerate(CONSTRAINT_SLEWS), repeat=2):
            limits = []
            for at, levels in enumerate(states):
                guess = constraint_guesses(found[at], rising, row, column)
                found[at][rising][row][column] = limit(session, logic, corner, pin, levels, rising, clock_slew, pin_slew, kind, guess)
                limits.append(found[at][rising][row][column])
            table[row][column] = worst(limits)
        results["constraint"][pin, kind, EDGES[rising]] = table
        if pin not in logic.singles:
            results["constraint"][logic.complement(pin), kind, EDGES[1 - rising]] = table
    return results


def pin_group(session, logic, corner):
    """Pin capacitances and leakage."""
    vdd, load = corner.vdd, LOADS[0]
    results = {"capacitance": {}, "leakage": {}}
    rest = next(iter(logic.vectors()))
    for pin in logic.inputs:
        complement = logic.complement(pin)
        evaluation = [levels for output in logic.outputs for levels in logic.input_states(pin, output)]
        cases = [("rise", rest | {pin: 0, complement: 0}, False), ("fall", rest | {pin: 1, complement: 0}, False)]
        cases += [("rise", levels, True) for levels in evaluation[:1]]
        found = {"rise": [], "fall": []}
        for edge, levels, evaluating in cases:
            clock_time = 0.2 + ramp(QUICK_SLEW)
            edge_time = clock_time + (CLOCK_WAIT if evaluating else 0.5)
            waves = waves_at(logic, levels)
            if evaluating:
                waves["CLK"].edges = [(clock_time, QUICK_SLEW)]
            waves[pin].edges = [(edge_time, QUICK_SLEW)]
            window = (edge_time - ramp(QUICK_SLEW), edge_time + settle(QUICK_SLEW, load))
            label = f"capacitance of {pin} from {state_text(levels)}"
            values = session.run(Trial(waves, load, window[1], charge_measures("pin", f"v{pin.lower()}", *window), label))
            found[edge].append(abs(drawn_charge(values, "pin", *window)) / vdd * 1e12)
        results["capacitance"][pin] = (mean(found["rise"]), mean(found["fall"]))
    levels = next(iter(logic.clock_states(logic.outputs[0])))
    edge_time, wait = 0.2 + ramp(QUICK_SLEW), settle(QUICK_SLEW, load)
    fall_time = edge_time + wait
    waves = waves_at(logic, levels)
    waves["CLK"].edges = [(edge_time, QUICK_SLEW), (fall_time, QUICK_SLEW)]
    windows = {"rise": (edge_time - ramp(QUICK_SLEW), fall_time - ramp(QUICK_SLEW)), "fall": (fall_time - ramp(QUICK_SLEW), fall_time + wait)}
    measures = [line for edge, window in windows.items() for line in charge_measures(edge, "vclk", *window)]
    values = session.run(Trial(waves, load, fall_time + wait, measures, "capacitance of CLK"))
    results["capacitance"]["CLK"] = tuple(abs(drawn_charge(values, edge, *windows[edge])) / vdd * 1e12 for edge in ("rise", "fall"))
    for levels in logic.leakage_states():
        results["leakage"][when(levels, clock=0)] = session.operating_power(levels | {"CLK": 0}) * 1e9
    return results


def flip_flop_pin_group(session, logic, corner):
    """Pin capacitances and leakage of a flip-flop.

    A pair switches together while CLK is high, as it does in use. A single input such as SET_B switches alone,
    while CLK is high and after the CLK fall. Leakage is taken with CLK low, where the outputs are low, at the DC
    operating point nearest the state that a running cell holds after the fall. With CLK high nothing holds the low
    rail of stage 2, and the DC operating point loses it.
    """
    vdd, load = corner.vdd, LOADS[0]
    results = {"capacitance": {}, "leakage": {}}
    rest = next(iter(logic.vectors()))
    start = 0.2 + ramp(QUICK_SLEW)
    for pin in logic.inputs:
        found = {"rise": [], "fall": []}
        for edge, clock in itertools.product(EDGES, (1, 0) if pin in logic.singles else (1,)):
            old, _ = swapped(logic, pin, rest, edge == "rise")
            waves = waves_at(logic, old, clock=1)
            edge_time = start + CLOCK_WAIT
            if not clock:
                waves["CLK"].edges = [(start, QUICK_SLEW)]
            for name in logic.moving(pin):
                waves[name].edges = [(edge_time, QUICK_SLEW)]
            window = (edge_time - ramp(QUICK_SLEW), edge_time + settle(QUICK_SLEW, load))
            label = f"capacitance of {pin} from {state_text(old)} CLK={clock}"
            values = session.run(Trial(waves, load, window[1], charge_measures("pin", f"v{pin.lower()}", *window), label))
            found[edge].append(abs(drawn_charge(values, "pin", *window)) / vdd * 1e12)
        results["capacitance"][pin] = (mean(found["rise"]), mean(found["fall"]))

    # Charge the clock with a sample held, through a rise and the next fall
    rise_time = start + CLOCK_WAIT
    wait = settle(QUICK_SLEW, load)
    fall_time = rise_time + wait
    waves = waves_at(logic, rest, clock=1)
    waves["CLK"].edges = [(start, QUICK_SLEW), (rise_time, QUICK_SLEW), (fall_time, QUICK_SLEW)]
    windows = {"rise": (rise_time - ramp(QUICK_SLEW), fall_time - ramp(QUICK_SLEW)), "fall": (fall_time - ramp(QUICK_SLEW), fall_time + wait)}
    measures = [line for edge, window in windows.items() for line in charge_measures(edge, "vclk", *window)]
    values = session.run(Trial(waves, load, fall_time + wait, measures, "capacitance of CLK", clocked=True))
    results["capacitance"]["CLK"] = tuple(abs(drawn_charge(values, edge, *windows[edge])) / vdd * 1e12 for edge in ("rise", "fall"))

    # Record each running state after the sampling fall
    nets, states = subcircuit_nets(session.netlist, logic.name), []
    for levels in logic.leakage_states():
        waves = waves_at(logic, levels, clock=1)
        waves["CLK"].edges = [(start, QUICK_SLEW)]
        stop = start + LOW_PHASE
        measures = [f"net_{at} find v(xcell.{net}) at={stop:.6g}n" for at, net in enumerate(nets)]
        values = session.run(Trial(waves, load, stop, measures, f"running state of {state_text(levels)} CLK=0", clocked=True))
        states.append((levels | {"CLK": 0}, {net: values[f"net_{at}"] for at, net in enumerate(nets)}))
    for (levels, _), watts in zip(states, session.held_power(states)):
        results["leakage"][when({pin: levels[pin] for pin in logic.inputs}, clock=0)] = watts * 1e9
    return results


# Work plan and pool

@dataclasses.dataclass(frozen=True)
class Task:
    cell: str
    corner: str
    group: str
    pin: str
    netlist: str
    folder: str

    @property
    def title(self):
        return f"{self.cell} {self.group}{' ' + self.pin if self.pin else ''} at {self.corner}"


def tasks(cells, corner, netlists, build):
    found = []
    for name in cells:
        cell = cell_logic(netlist.cell(name))
        folder = Path(build) / corner / name

        def task(group, pin=""):
            return Task(name, corner, group, pin, str(netlists[name]), str(folder / f"{group}{'_' + pin if pin else ''}"))

        found += [task("clock", output) for output in cell.outputs] if cell.sequential else [task("clock")]
        found += [task("input", pin) for pin in cell.inputs if any(input_cases(cell, pin, output) for output in cell.outputs)]
        found += [task("constraints", pin) for pin in [pin for pin, _ in cell.pairs] + cell.singles]
        found.append(task("pins"))
    return found


def run_task(task):
    started = time.monotonic()
    corner, cell = CORNERS[task.corner], cell_logic(netlist.cell(task.cell))
    ports = subcircuit_ports(task.netlist, task.cell)
    session = Session(task.folder, corner, task.netlist, cell, ports, SEARCH_OPTIONS if task.group == "constraints" else OPTIONS)
    try:
        if task.group == "clock" and cell.sequential:
            results = flip_flop_clock_group(session, cell, corner, task.pin)
        elif task.group == "clock":
            results = clock_group(session, cell, corner)
        elif task.group == "input":
            results = input_group(session, cell, corner, task.pin)
        elif task.group == "constraints":
            results = {"constraint": {}}
            for kind in CONSTRAINT_TYPES[cell.sequential]:
                results["constraint"] |= constraint_group(session, cell, corner, task.pin, kind)["constraint"]
        elif cell.sequential:
            results = flip_flop_pin_group(session, cell, corner)
        else:
            results = pin_group(session, cell, corner)
    finally:
        session.close()
    return task, results, time.monotonic() - started


def characterise(cells, corner, netlists, build, jobs):
    """{cell: results} from a pool of ngspice sessions, one for each group of arcs."""
    for name in cells:
        subcircuit_ports(netlists[name], name)
    work = tasks(cells, corner, netlists, build)
    gathered = {name: {} for name in cells}
    print(f"characterise: {len(work)} groups of {', '.join(cells)} at {corner} on {jobs} workers", flush=True)
    with concurrent.futures.ProcessPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(run_task, task) for task in work]
        try:
            for future in concurrent.futures.as_completed(futures):
                task, results, seconds = future.result()
                for key, values in results.items():
                    gathered[task.cell].setdefault(key, {}).update(values)
                print(f"characterise: {task.title} done in {seconds:.0f} s", flush=True)
        except BaseException:
            for future in futures:
                future.cancel()
            raise
    return gathered


# Liberty

def cell_width(name, lef_pattern, widths):
    path = Path(lef_pattern.format(cell=name))
    if path.is_file():
        size = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", path.read_text(), re.M)
        if not size:
            raise CharacteriseError(f"{path} has no SIZE")
        return float(size[1])
    if name in widths:
        return widths[name]
    raise CharacteriseError(f"{path} does not exist; give the width of {name} with --width {name}=UM")


def library_group(corner, cells, results, widths):
    library = liberty.Group("library", [f"kodal_{corner.name}"])
    for key, value in (("delay_model", "table_lookup"), ("time_unit", '"1ns"'), ("voltage_unit", '"1V"'), ("current_unit", '"1mA"'),
                       ("leakage_power_unit", '"1nW"'), ("pulling_resistance_unit", '"1kohm"')):
        library.add(key, value)
    library.add_complex("capacitive_load_unit", 1, "pf")
    for edge in EDGES:
        library.add(f"input_threshold_pct_{edge}", f"{DELAY_THRESHOLD * 100:g}")
        library.add(f"output_threshold_pct_{edge}", f"{DELAY_THRESHOLD * 100:g}")
        library.add(f"slew_lower_threshold_pct_{edge}", f"{SLEW_LOWER * 100:g}")
        library.add(f"slew_upper_threshold_pct_{edge}", f"{SLEW_UPPER * 100:g}")
    library.add("slew_derate_from_library", "1")
    library.add("nom_process", "1").add("nom_voltage", f"{corner.vdd:g}").add("nom_temperature", f"{corner.temperature:g}")
    conditions = library.group("operating_conditions", corner.conditions)
    conditions.add("process", "1").add("voltage", f"{corner.vdd:g}").add("temperature", f"{corner.temperature:g}")
    library.add("default_operating_conditions", corner.conditions)
    for supply, volts in (("VPWR", corner.vdd), ("VGND", 0), ("VPB", corner.vdd), ("VNB", 0)):
        library.add_complex("voltage_map", supply, f"{volts:g}")
    for kind, name, variables, first, second in (
            ("lu_table_template", "delay_5x5", ("input_net_transition", "total_output_net_capacitance"), SLEWS, LOADS),
            ("power_lut_template", "energy_5x5", ("input_transition_time", "total_output_net_capacitance"), SLEWS, LOADS),
            ("lu_table_template", "constraint_2x2", ("related_pin_transition", "constrained_pin_transition"), CONSTRAINT_SLEWS, CONSTRAINT_SLEWS)):
        template = library.group(kind, name)
        template.add("variable_1", variables[0]).add("variable_2", variables[1])
        template.add_complex("index_1", liberty.quote(", ".join(liberty.number(value) for value in first)))
        template.add_complex("index_2", liberty.quote(", ".join(liberty.number(value) for value in second)))
    for name in cells:
        cell_group(library, corner, cell_logic(netlist.cell(name)), results[name], widths[name])
    return library


def cell_group(library, corner, logic, results, width):
    cell = library.group("cell", logic.name)
    cell.add("area", liberty.number(width * CELL_HEIGHT))
    leakage = results["leakage"]
    cell.add("cell_leakage_power", liberty.number(mean(leakage.values())))

    # State no leakage of a flip-flop's states, since none of them has a DC operating point that holds its value
    for condition, watts in {} if logic.sequential else leakage.items():
        group = cell.group("leakage_power")
        group.add("when", liberty.quote(condition)).add("value", liberty.number(watts))
    if logic.sequential:
        storage = cell.group("ff", *STATE_NODES)
        storage.add("clocked_on", liberty.quote(SAMPLING_CLOCK)).add("next_state", liberty.quote(logic.next_state))
    for supply, kind in (("VGND", "primary_ground"), ("VNB", "pwell"), ("VPB", "nwell"), ("VPWR", "primary_power")):
        supply_pin = cell.group("pg_pin", supply)
        supply_pin.add("pg_type", kind).add("voltage_name", supply)
        if kind.endswith("well"):
            supply_pin.add("physical_connection", "device_layer")
    for pin in [*logic.inputs, "CLK"]:
        group = cell.group("pin", pin)
        group.add("direction", "input")
        if pin == "CLK":
            group.add("clock", "true")
        rise, fall = results["capacitance"][pin]
        group.add("capacitance", liberty.number((rise + fall) / 2))
        group.add("rise_capacitance", liberty.number(rise)).add("fall_capacitance", liberty.number(fall))
        group.add("related_power_pin", "VPWR").add("related_ground_pin", "VGND")
        for kind, timing_type in CONSTRAINT_TYPES[logic.sequential].items() if pin != "CLK" else ():
            timing = group.group("timing")
            timing.add("related_pin", "CLK").add("timing_type", timing_type)
            for edge in ("rise", "fall"):
                liberty.table(timing, f"{edge}_constraint", "constraint_2x2", CONSTRAINT_SLEWS, CONSTRAINT_SLEWS, results["constraint"][pin, kind, edge])
    for output in logic.outputs:
        group = cell.group("pin", output)
        group.add("direction", "output").add("function", liberty.quote(logic.functions[output]))
        group.add("max_capacitance", liberty.number(LOADS[-1]))
        group.add("related_power_pin", "VPWR").add("related_ground_pin", "VGND")
        for related in ["CLK", *logic.inputs]:
            edges = [edge for edge in ("rise", "fall") if (output, related, edge) in results["timing"]]
            if not edges:
                continue
            timing = group.group("timing")
            timing.add("related_pin", related).add("timing_sense", "positive_unate").add("timing_type", "combinational")
            for edge in edges:
                tables = results["timing"][output, related, edge]
                liberty.table(timing, f"cell_{edge}", "delay_5x5", SLEWS, LOADS, tables["delay"])
                liberty.table(timing, f"{edge}_transition", "delay_5x5", SLEWS, LOADS, tables["slew"])
        power = group.group("internal_power")
        power.add("related_pin", "CLK")
        for edge in ("rise", "fall"):
            liberty.table(power, f"{edge}_power", "energy_5x5", SLEWS, LOADS, results["energy"][output, edge])
    return cell


# Command line

def main(argv=None):
    parser = argparse.ArgumentParser(description="Characterise kodal cells in ngspice and write one Liberty file for a corner.")
    parser.add_argument("--corner", required=True, choices=list(CORNERS))
    parser.add_argument("--netlist", default="build/extracted/{cell}.spice", help="netlist of each cell; {cell} stands for its name")
    parser.add_argument("--out", default="build/lib", help="folder for kodal_CORNER.lib")
    parser.add_argument("--build", default="build/characterise", help="folder for the run folders")
    parser.add_argument("--lef", default="lef/{cell}.lef", help="LEF from which the width is read")
    parser.add_argument("--width", action="append", default=[], metavar="CELL=UM", help="width of a cell that has no LEF yet")
    parser.add_argument("--jobs", type=int, default=os.cpu_count(), help="ngspice sessions at a time")
    parser.add_argument("cells", nargs="+")
    args = parser.parse_args(argv)
    started = time.monotonic()
    try:
        given = {}
        for text in args.width:
            name, _, value = text.partition("=")
            given[name] = float(value)
        for name in args.cells:
            cell_logic(netlist.cell(name))
        widths = {name: cell_width(name, args.lef, given) for name in args.cells}
        netlists = {name: Path(args.netlist.format(cell=name)) for name in args.cells}
        corner = CORNERS[args.corner]
        results = characterise(args.cells, args.corner, netlists, Path(args.build), max(1, args.jobs))
        path = Path(args.out) / f"kodal_{corner.name}.lib"
        text = liberty.text(library_group(corner, args.cells, results, widths), "Generated by kodal.characterise; do not edit.")
        netlist.write_text(path, text)
    except (CharacteriseError, models.ModelError, netlist.NetlistError, gates.GateError, ValueError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    print(f"characterise: wrote {path} in {time.monotonic() - started:.0f} s", flush=True)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
