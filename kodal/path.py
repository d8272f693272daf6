"""Stand-in path under static timing and in ngspice"""

import argparse
import dataclasses
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

from . import balance, characterise, netlist, runs

# Four flip-flops launch A1, A2 and B1 of kodal_aoi21_1 and A of kodal_nand2_1, whose pair Y_N, Y a flip-flop captures
LAUNCHES = ("a1", "a2", "b1", "a")

# Clock and loads of the path, ns and pF
CLOCK_SLEW = 0.12
DATA_SLEW = 0.05
DATA_LEAD = 0.3
LOAD = 0.003
REFERENCE_PERIOD = 5.0

# A period is written to 10 ps, rounded up, so that static timing still meets it
PERIOD_STEP = 0.01

# Judge a capture this long before the CLK fall that ends the high phase in which the flip-flop shows it, ns
SAMPLE_LEAD = 0.15

STA_TIMEOUT = 120


class PathError(Exception):
    """A path run that cannot give a trustworthy figure."""


def bits(vector):
    """{launch: level} of a vector, A1 in its top bit."""
    return {name: (vector >> (len(LAUNCHES) - 1 - at)) & 1 for at, name in enumerate(LAUNCHES)}


def expected(vector):
    """The value that the capturing flip-flop stores: A & !(A1 & A2 | B1)."""
    level = bits(vector)
    return int(bool(level["a"] and not ((level["a1"] and level["a2"]) or level["b1"])))


def sequence():
    """Launch vectors, each after its complement, behind a warm-up vector that is not judged."""
    full = 2 ** len(LAUNCHES) - 1
    return [0] + [vector for value in range(full + 1) for vector in (full - value, value)]


def instances():
    """(instance, cell, {pin: net}) of every cell of the path."""
    found = [(f"launch_{name}", "kodal_dff_1", {"D": f"d_{name}", "D_N": f"d_{name}_n", "CLK": "clk", "Q": name, "Q_N": f"{name}_n"})
             for name in LAUNCHES]
    found.append(("first", "kodal_aoi21_1", {"A1": "a1", "A1_N": "a1_n", "A2": "a2", "A2_N": "a2_n", "B1": "b1", "B1_N": "b1_n",
                                             "CLK": "clk", "Y": "y1", "Y_N": "y1_n"}))
    found.append(("second", "kodal_nand2_1", {"A": "a", "A_N": "a_n", "B": "y1", "B_N": "y1_n", "CLK": "clk", "Y": "y2", "Y_N": "y2_n"}))
    found.append(("capture", "kodal_dff_1", {"D": "y2_n", "D_N": "y2", "CLK": "clk", "Q": "q", "Q_N": "q_n"}))
    return found


def verilog():
    inputs = [net for name in LAUNCHES for net in (f"d_{name}", f"d_{name}_n")] + ["clk"]
    wires = [net for name in LAUNCHES for net in (name, f"{name}_n")] + ["y1", "y1_n", "y2", "y2_n"]
    lines = [f"module path ({', '.join(inputs + ['q', 'q_n'])});", f"input {', '.join(inputs)};", "output q, q_n;",
             f"wire {', '.join(wires)};"]
    for instance, cell, nets in instances():
        lines.append(f"{cell} {instance} (" + ", ".join(f".{pin}({net})" for pin, net in nets.items()) + ");")
    return "\n".join(lines + ["endmodule", ""])


def spice_instances():
    """One line for each cell, in the port order of its subcircuit."""
    lines = []
    for instance, cell, nets in instances():
        ports = netlist.cell(cell).ports
        lines.append(f"x{instance} {' '.join(characterise.SUPPLY_NODES.get(port) or nets[port] for port in ports)} {cell}")
    return lines


# Static timing

def sta_script(library, design, period):
    return "\n".join([
        f"read_liberty {library}",
        f"read_verilog {design}",
        "link_design path",
        f"create_clock -name clk -period {period:.4f} [get_ports clk]",
        f"set_clock_transition {CLOCK_SLEW} [get_clocks clk]",
        f"set_input_transition {DATA_SLEW} [get_ports d_*]",
        f"set_load {LOAD} [get_ports {{q q_n}}]",
        *(f"report_checks -to [get_pins capture/{pin}] -path_delay max -format full -digits 4" for pin in ("D", "D_N")),
        "exit", ""])


@dataclasses.dataclass(frozen=True)
class Check:
    """One setup check of static timing at a capturing pin, in ns."""

    pin: str
    arrival: float
    slack: float


ENDPOINT = re.compile(r"^Endpoint: capture(?:/\w+)? \(falling edge-triggered flip-flop clocked by clk\)$", re.M)
PIN = re.compile(r"^\s*(-?[\d.]+) [\^v] capture/(D|D_N) \(kodal_dff_1\)$", re.M)
ARRIVAL = re.compile(r"^\s*(-?[\d.]+)\s+data arrival time$", re.M)
SLACK = re.compile(r"^\s*(-?[\d.]+)\s+slack \((MET|VIOLATED)\)$", re.M)


def read_checks(text):
    """The setup checks at D and D_N in OpenSTA's report, both of which must be there. OpenSTA carries the clock
    through every kodal cell, since each output is a function of CLK, so it reports the path as clock network delay
    and names the capturing pin on the arrival's line."""
    found = {}
    for block in text.split("Startpoint:")[1:]:
        pin, arrival, slack = PIN.search(block), ARRIVAL.search(block), SLACK.search(block)
        if not ENDPOINT.search(block) or not (pin and arrival and slack):
            raise PathError("OpenSTA's report holds a path that is no setup check of capture/D or capture/D_N against the CLK fall")
        value = float(slack[1])
        if (value < 0 and slack[2] == "MET") or (value > 0 and slack[2] == "VIOLATED"):
            raise PathError(f"OpenSTA's check at capture/{pin[2]} gives a slack of {value:g} ns and calls it {slack[2]}")
        found[pin[2]] = Check(pin[2], float(arrival[1]), value)
    missing = [pin for pin in ("D", "D_N") if pin not in found]
    if missing:
        raise PathError(f"OpenSTA's report holds no setup check against the CLK fall at capture/{', capture/'.join(missing)}")
    return [found["D"], found["D_N"]]


def tightest(checks):
    return min(checks, key=lambda check: check.slack)


def least_period(checks, period):
    """The shortest period that the checks meet, to the period step above it. The path starts at a CLK rise and
    closes at the next CLK fall, so only half a period's change reaches its slack."""
    shortest = period - 2 * tightest(checks).slack
    return math.ceil(round(shortest / PERIOD_STEP, 6)) * PERIOD_STEP


def static_timing(library, folder, period):
    """The setup checks at the capturing pair at one period."""
    if shutil.which("sta") is None:
        raise PathError("OpenSTA (sta) is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    design, script = folder / "path.v", folder / f"sta_{period:.2f}.tcl"
    design.write_text(verilog())
    script.write_text(sta_script(Path(library).resolve(), design.resolve(), period))
    try:
        done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True, timeout=STA_TIMEOUT)
    except subprocess.TimeoutExpired:
        raise PathError(f"OpenSTA did not finish in {STA_TIMEOUT} s") from None
    text = done.stdout + done.stderr
    (folder / f"sta_{period:.2f}.log").write_text(text)
    if done.returncode != 0 or re.search(r"^(Error|Warning)", text, re.M):
        raise PathError(f"OpenSTA failed on {library}; see {folder / f'sta_{period:.2f}.log'}")
    return read_checks(text)


# Simulation

def times(period, count):
    """(first CLK rise, stop) of a run of count launch vectors, in ns. Vector k is sampled at the fall after rise k,
    launched at rise k + 1 and shown by the capturing flip-flop after rise k + 2."""
    first = 1.0
    return first, first + (count + 2) * period


def checked(period, count):
    """(vector index, moment of its launch, moment at which its capture is judged) of each judged vector, in ns."""
    first, _ = times(period, count)
    return [(at, first + (at + 1) * period, first + (at + 2) * period + period / 2 - SAMPLE_LEAD) for at in range(1, count)]


def deck(period, vdd, vectors):
    first, stop = times(period, len(vectors))
    edge = characterise.ramp(CLOCK_SLEW)
    lines = ["* stand-in path", f"vvpwr vpwr 0 {vdd}", "vvgnd vgnd 0 0",
             f"vclk clk 0 pulse(0 {vdd} {first - edge / 2:.6g}n {edge:.6g}n {edge:.6g}n {period / 2 - edge:.6g}n {period:.6g}n)"]

    # Switch each launching pair early in the high phase before the fall that samples it
    for name in LAUNCHES:
        levels = [bits(vector)[name] for vector in vectors]
        for rail, flip in ((f"d_{name}", 0), (f"d_{name}_n", 1)):
            points, level = [(0.0, levels[0] ^ flip)], levels[0] ^ flip
            for at, value in enumerate(levels[1:], start=1):
                if value ^ flip != level:
                    middle = first + at * period + DATA_LEAD
                    half = characterise.ramp(DATA_SLEW) / 2
                    points += [(middle - half, level), (middle + half, value ^ flip)]
                    level = value ^ flip
            lines.append(f"v{rail} {rail} 0 pwl(" + " ".join(f"{moment:.4f}n {value * vdd:.4f}" for moment, value in points) + ")")
    lines += spice_instances()
    lines += [f"cq q 0 {LOAD}p", f"cq_n q_n 0 {LOAD}p"]
    for at, launch, judged in checked(period, len(vectors)):
        rising = "y2_n" if expected(vectors[at]) else "y2"
        lines.append(f".meas tran arrival_{at} trig at={launch:.6g}n targ v({rising}) val={vdd / 2:.6g} td={launch:.6g}n rise=1")
        lines.append(f".meas tran q_{at} find v(q) at={judged:.6g}n")
        lines.append(f".meas tran q_n_{at} find v(q_n) at={judged:.6g}n")
    lines += [".option method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15", f".tran 0.01n {stop:.6g}n 0 0.025n", ".end", ""]
    return "\n".join(lines)


def judged(values, arrivals, vectors, vdd, period):
    """(wrong captures, latest arrival in ns) of a run's measures. A capture is right when the right rail of the
    capturing pair rose within a period of the launch, and the flip-flop's output of the launched value then stands
    above half the supply and its other output below it. arrivals holds None where the rail never rose."""
    wrong, latest = 0, None
    for at in range(1, len(vectors)):
        right, other = ("q", "q_n") if expected(vectors[at]) else ("q_n", "q")
        arrival = arrivals[at]
        in_time = arrival is not None and arrival < period
        if not (in_time and values[f"{right}_{at}"] > vdd / 2 > values[f"{other}_{at}"]):
            wrong += 1
        if in_time:
            latest = arrival if latest is None else max(latest, arrival)
    if latest is None:
        raise PathError("no judged vector reached the capturing pair within its period")
    return wrong, latest


def arrival_times(text, count):
    """{vector index: arrival in ns, or None where its measure failed because the rail never rose}."""
    failed = characterise.failed_measures(text)
    names = [f"arrival_{at}" for at in range(1, count) if f"arrival_{at}" not in failed]
    values = characterise.measured(text, names)
    return {at: values[f"arrival_{at}"] * 1e9 if f"arrival_{at}" in values else None for at in range(1, count)}


def simulate(conditions, period, vectors):
    """(wrong captures, latest arrival at the capturing pair in ns) of the path run at a period."""
    title, _, body = deck(period, conditions.vdd, vectors).partition("\n")
    text, where = runs.run_deck(conditions.folder / "path", title, [conditions.header, conditions.cells],
                                f".temp {conditions.temperature:g}\n{body}", "path", PathError, conditions.temperature)
    try:
        values = characterise.measured(text, [f"{kind}_{at}" for at in range(1, len(vectors)) for kind in ("q", "q_n")])
        arrivals = arrival_times(text, len(vectors))
    except characterise.CharacteriseError as problem:
        raise PathError(f"{problem}; {where}") from None
    return judged(values, arrivals, vectors, conditions.vdd, period)


def run(conditions, corner, root=Path(".")):
    """Figures of the path at the shortest period that static timing meets on the corner's shipped Liberty."""
    library = Path(root) / "lib" / f"kodal_{corner}.lib"
    if not library.is_file():
        raise PathError(f"{library} does not exist")
    folder = conditions.folder / "sta"
    print(f"path: OpenSTA on {library} at {REFERENCE_PERIOD:g} ns", file=sys.stderr, flush=True)
    period = least_period(static_timing(library, folder, REFERENCE_PERIOD), REFERENCE_PERIOD)
    checks = static_timing(library, folder, period)
    if tightest(checks).slack < 0:
        raise PathError(f"OpenSTA does not meet {period:.2f} ns, the period worked out from its slack at {REFERENCE_PERIOD:g} ns")
    print(f"path: ngspice at {period:.2f} ns", file=sys.stderr, flush=True)
    wrong, arrival = simulate(conditions, period, sequence())
    return {"period_ns": period, "sta_arrival_ns": max(check.arrival for check in checks), "arrival_ns": arrival, "wrong_captures": wrong}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the stand-in path at the shortest period that OpenSTA meets on the "
                                                 "corner's Liberty, and count wrong captures, under signoff.")
    parser.add_argument("--root", default=".", help="project folder that holds lib/")
    args = parser.parse_args(argv)
    try:
        corner = runs.signoff_corner(PathError)
        found = run(balance.Conditions.from_environment(), corner, Path(args.root))
    except (PathError, balance.BalanceError, netlist.NetlistError, OSError) as problem:
        print(f"path: {problem}", file=sys.stderr)
        return 1
    return runs.print_figures(found)


if __name__ == "__main__":
    raise SystemExit(main())
