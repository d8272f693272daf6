"""Test block gate-level simulation"""

import os
import random
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from kodal import block, gates, netlist

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
KIT_FILES = [KIT / "primitives.v", KIT / "sky130_fd_sc_hd.v"]

# Input sequence
SEED = 1
CYCLES = 40
SET_LOW_CHANCE = 0.15

# Bench timing in ns after each CLK rise
PERIOD = 5.0
CHANGE = 1.0
HIGH_SAMPLE = 2.0
LOW_SAMPLE = 4.0

# Skip the first two high phases: the capture rank holds unknown values until the second CLK fall
FILLED = 2

SAMPLE = re.compile(r"sample (\d+) (high|low)((?: \w+=[01xz])+)")
FUNCTION = re.compile(r"[\w\s&|!()]+")


class PrintoutError(Exception):
    """A simulator printout that lacks a sample or holds a garbled one."""


def ranks(instances, prefix):
    return [(instance, cell, pins) for instance, cell, pins in instances if instance.startswith(prefix)]


def input_pairs(instances):
    return [(pins["D"], pins["D_N"]) for _, _, pins in ranks(instances, "launch")]


def output_pairs(instances):
    return [tuple(pins[pin] for pin in gates.functions(cell)) for _, cell, pins in ranks(instances, "capture")]


def set_buffer(text):
    """(input net, output net) of the kit buffer in the netlist, which is no entry of the instance list."""
    cell, source, drain = block.SET_BUFFER
    found = re.search(rf"{cell} \w+ \(\.{source}\((\w+)\), \.{drain}\((\w+)\)\);", text)
    assert found, f"the block netlist has no {cell}"
    return found[1], found[2]


def evaluate(function, levels):
    """A kodal Liberty function at the given levels, or None while a level that it reads is unknown."""
    assert FUNCTION.fullmatch(function), f"the model reads only &, |, ! and names, not {function!r}"
    names = [name for name in re.findall(r"\w+", function) if not name.isdigit()]
    if any(levels.get(name) is None for name in names):
        return None
    text = function.replace("&", " and ").replace("|", " or ").replace("!", " not ")
    return int(eval(text, {"__builtins__": {}}, {name: levels[name] for name in names}))


def sequence(instances, set_net):
    """Levels of the block inputs in each cycle, each pair complementary."""
    draw = random.Random(SEED)
    cycles = []
    for _ in range(CYCLES):
        levels = {}
        for true, complement in input_pairs(instances):
            bit = draw.randint(0, 1)
            levels |= {true: bit, complement: 1 - bit}
        levels[set_net] = int(draw.random() >= SET_LOW_CHANCE)
        cycles.append(levels)
    return cycles


def reference(instances, buffer, cycles):
    """Expected block outputs in each high phase; None marks a value that the pipeline does not know yet."""
    source, buffered = buffer
    flip_flops = [entry for entry in instances if entry[1] in gates.FLIP_FLOPS]
    logic = [entry for entry in instances if entry[1] in gates.GATES]
    outputs = [net for pair in output_pairs(instances) for net in pair]
    stored = {}
    expected = []
    for levels in cycles:
        nets = dict(levels)
        nets[buffered] = nets[source]

        # Show the stored values while CLK is high
        for instance, cell, pins in flip_flops:
            state = stored.get(instance)
            held = dict(zip(gates.STATE_NODES, (state, None if state is None else 1 - state))) | {"CLK": 1}
            for pin, function in gates.functions(cell).items():
                nets[pins[pin]] = evaluate(function, held)

        # Evaluate the gates on the launched values
        for instance, cell, pins in logic:
            at_pins = {pin: nets.get(net) for pin, net in pins.items()} | {"CLK": 1}
            for pin, function in gates.functions(cell).items():
                nets[pins[pin]] = evaluate(function, at_pins)
        expected.append({net: nets[net] for net in outputs})

        # Sample at the CLK fall
        stored = {instance: evaluate(gates.next_state(cell), {pin: nets.get(net) for pin, net in pins.items()})
                  for instance, cell, pins in flip_flops}
    return expected


def bench_source(instances, buffer, cycles):
    """Verilog bench that drives the sequence and prints every output in the high and the low phase."""
    clock = instances[0][2]["CLK"]
    inputs = [net for pair in input_pairs(instances) for net in pair] + [buffer[0]]
    outputs = [net for pair in output_pairs(instances) for net in pair]
    fields = " ".join(f"{net}=%b" for net in outputs)
    connections = ", ".join(f".{net}({net})" for net in [*inputs, clock, *outputs])
    lines = ["`timescale 1ns/1ps", "", "module bench;", f"    reg {clock} = 1;"]
    lines += [f"    reg {net};" for net in inputs] + [f"    wire {net};" for net in outputs] + [""]
    lines += [f"    {block.TOP} dut ({connections});", "", f"    always #{PERIOD / 2} {clock} = ~{clock};", ""]
    lines += ["    initial begin"]
    for cycle, levels in enumerate(cycles):
        changes = " ".join(f"{net} = {level};" for net, level in levels.items())
        lines += [f"        #{CHANGE} {changes}",
                  f'        #{HIGH_SAMPLE - CHANGE} $display("sample {cycle} high {fields}", {", ".join(outputs)});',
                  f'        #{LOW_SAMPLE - HIGH_SAMPLE} $display("sample {cycle} low {fields}", {", ".join(outputs)});',
                  f"        #{PERIOD - LOW_SAMPLE};"]
    lines += ["        $finish(0);", "    end", "", "endmodule", ""]
    return "\n".join(lines)


def parse(text, outputs, cycles):
    """{(cycle, phase): {net: level}} of the sample lines; refuse a garbled, repeated or missing one."""
    samples = {}
    for line in text.splitlines():
        if not line.startswith("sample"):
            continue
        match = SAMPLE.fullmatch(line.rstrip())
        if not match:
            raise PrintoutError(f"garbled sample line {line!r}")
        levels = dict(field.split("=") for field in match[3].split())
        if list(levels) != outputs:
            raise PrintoutError(f"sample line {line!r} does not name {' '.join(outputs)} in turn")
        key = (int(match[1]), match[2])
        if key in samples:
            raise PrintoutError(f"cycle {key[0]} {key[1]} is printed twice")
        samples[key] = levels
    wanted = {(cycle, phase) for cycle in range(cycles) for phase in ("high", "low")}
    if missing := sorted(wanted - set(samples)):
        raise PrintoutError(f"the printout lacks {len(missing)} samples, first cycle {missing[0][0]} {missing[0][1]}")
    if extra := sorted(set(samples) - wanted):
        raise PrintoutError(f"the printout holds samples past the sequence, first cycle {extra[0][0]}")
    return samples


def run(command, what):
    result = subprocess.run(command, capture_output=True, text=True, timeout=120)
    if result.returncode:
        pytest.fail(f"{what} failed ({result.returncode}):\n{result.stdout}{result.stderr}")
    return result.stdout


def test_block_matches_the_reference_model(tmp_path):
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            pytest.fail(f"{tool} is not on PATH; install Icarus Verilog 13")
    if missing := [str(path) for path in KIT_FILES if not path.is_file()]:
        pytest.fail(f"the kit Verilog is missing: {', '.join(missing)}; set PDK_ROOT")

    # Give the presence check empty GDS files, since the real ones are build outputs
    cells = list(netlist.CELLS)
    gds = tmp_path / "gds"
    gds.mkdir()
    for cell in cells:
        (gds / f"{cell}.gds").touch()

    # Write the block
    print(f"block simulation: writing {block.TOP} with {', '.join(cells)}")
    netlist_path = tmp_path / f"{block.TOP}.v"
    instances = block.write_block(cells, ROOT / "lef", gds, ROOT / "lib" / "kodal_tt.lib", netlist_path)
    buffer = set_buffer(netlist_path.read_text())
    outputs = [net for pair in output_pairs(instances) for net in pair]

    # Build the sequence and the expected outputs
    cycles = sequence(instances, buffer[0])
    expected = reference(instances, buffer, cycles)
    set_low = sum(not levels[buffer[0]] for levels in cycles)
    assert 0 < set_low < CYCLES, f"seed {SEED} drives {buffer[0]} low in {set_low} of {CYCLES} cycles"
    print(f"block simulation: {len(instances)} instances, {CYCLES} cycles, {buffer[0]} low in {set_low}")

    # Compile with specify delays, so that the outputs fall after the CLK fall and the capture rank samples the
    # previous values; at zero delay the sampling at the fall is a race. Read the kit files as libraries, so that
    # only the buffer is elaborated: elaborating the whole kit file fails on a bleeder cell's specify block.
    bench = tmp_path / "bench.v"
    bench.write_text(bench_source(instances, buffer, cycles))
    models = sorted((ROOT / "verilog").glob("kodal_*.v"))
    program = tmp_path / "bench.vvp"
    libraries = [argument for path in KIT_FILES for argument in ("-l", str(path))]
    print(f"block simulation: compiling {bench.name} with {len(models)} cell models and the kit buffer")
    run(["iverilog", "-gspecify", "-o", str(program), *libraries, *map(str, models), str(netlist_path), str(bench)],
        "iverilog")

    # Simulate and read the printout
    print("block simulation: running vvp")
    samples = parse(run(["vvp", "-n", str(program)], "vvp"), outputs, CYCLES)

    # Compare each phase with the model
    problems = []
    for cycle in range(CYCLES):
        high, low = samples[cycle, "high"], samples[cycle, "low"]
        if cycle >= FILLED:
            model = expected[cycle]
            assert None not in model.values(), f"the model knows no output in cycle {cycle}"
            problems += [f"cycle {cycle} high: {net}={high[net]}, model {model[net]}"
                         for net in outputs if high[net] != str(model[net])]
            problems += [f"cycle {cycle} high: {true}={high[true]} and {complement}={high[complement]}"
                         for true, complement in output_pairs(instances) if {high[true], high[complement]} != {"0", "1"}]
        problems += [f"cycle {cycle} low: {net}={low[net]}" for net in outputs if low[net] != "0"]
    print(f"block simulation: {CYCLES - FILLED} high phases and {CYCLES} low phases checked, {len(problems)} problems")
    assert not problems, "\n".join(problems[:20])


GOOD_PRINTOUT = "sample 0 high out0=1 out0_n=0\nsample 0 low out0=0 out0_n=0\n"


@pytest.mark.parametrize("printout", [
    GOOD_PRINTOUT.replace("out0=1", "out0=2"),
    GOOD_PRINTOUT.replace(" out0_n=0\nsample 0 low", "\nsample 0 low"),
    GOOD_PRINTOUT.replace("sample 0 low", "sample 0 lwo"),
    GOOD_PRINTOUT.replace("sample 0 low", "smaple 0 low"),
    GOOD_PRINTOUT.splitlines()[0],
    GOOD_PRINTOUT + GOOD_PRINTOUT.splitlines()[0],
], ids=["value", "field", "phase", "marker", "missing", "repeated"])
def test_garbled_printout_is_refused(printout):
    assert parse(GOOD_PRINTOUT, ["out0", "out0_n"], 1)[0, "high"] == {"out0": "1", "out0_n": "0"}
    with pytest.raises(PrintoutError) as caught:
        parse(printout, ["out0", "out0_n"], 1)
    print(f"printout refused: {caught.value}")
