"""Verilog model tests"""

import os
import re
from pathlib import Path

import pytest

from kodal import characterise, gates, liberty, netlist, verilog

ROOT = Path(__file__).resolve().parent.parent

# Views under test: the committed ones, or those of another folder that holds lib/ and verilog/
VIEWS = Path(os.environ.get("KODAL_VIEWS", ROOT))
LIBRARY = VIEWS / "lib" / "kodal_tt.lib"
CELLS = ["kodal_nand2_1", "kodal_dff_1", "kodal_dffs_1"]
CLOCK_EDGES = {"posedge": "rising", "negedge": "falling"}


def cell(name):
    assert LIBRARY.is_file(), f"{LIBRARY} is missing; run make views"
    group = liberty.read(LIBRARY).first("cell", name)
    assert group is not None, f"{LIBRARY} has no {name}; run make views"
    return group


def model(name):
    path = VIEWS / "verilog" / f"{name}.v"
    assert path.is_file(), f"{path} is missing; run make views"
    return path.read_text()


def timing(name, pin, related, timing_type):
    for group in cell(name).first("pin", pin).all("timing"):
        if group.get("related_pin") == related and group.get("timing_type") == timing_type:
            return group
    raise AssertionError(f"the tt Liberty has no {timing_type} arc from {related} to {pin} of {name}")


def specify(name):
    return re.search(r"specify(.*?)endspecify", model(name), re.S)[1]


@pytest.mark.parametrize("name", CELLS)
def test_each_path_delay_is_the_middle_entry(name):
    paths = re.findall(r"\((\w+) => (\w+)\) = \(?([-\d.]+)(?:, ([-\d.]+))?\)?;", specify(name))
    assert paths
    for related, output, first, second in paths:
        group = timing(name, output, related, "combinational")
        stated = [float(first), float(second)] if second else [float(first)]
        for value, kind in zip(stated, ("cell_rise", "cell_fall")):
            rows = liberty.read_table(group.first(kind))[2]
            print(f"{name} ({related} => {output}) {kind}: Verilog {value}, Liberty {rows[2][2]}")
            assert value == pytest.approx(rows[2][2], abs=0.00006)


@pytest.mark.parametrize("name", CELLS)
def test_each_limit_is_the_greatest_entry(name):
    text = specify(name)
    setups = re.findall(r"\$setup\((posedge|negedge) (\w+), (posedge|negedge) (\w+), ([-\d.]+)\);", text)
    holds = re.findall(r"\$hold\((posedge|negedge) (\w+), (posedge|negedge) (\w+), ([-\d.]+)\);", text)
    limits = [(edge, pin, clock, value, f"setup_{CLOCK_EDGES[clock_edge]}") for edge, pin, clock_edge, clock, value in setups]
    limits += [(edge, pin, clock, value, f"hold_{CLOCK_EDGES[clock_edge]}") for clock_edge, clock, edge, pin, value in holds]
    pins = netlist.cell(name).inputs

    # A gate has no setup, since its paths close at the capturing flip-flop's sampling fall
    assert sorted({pin for _, pin, *_ in setups}) == (sorted(pins) if name in gates.FLIP_FLOPS else [])
    assert sorted({pin for *_, pin, _ in holds}) == sorted(pins)
    for edge, pin, clock, value, timing_type in limits:
        kind = "rise_constraint" if edge == "posedge" else "fall_constraint"
        rows = liberty.read_table(timing(name, pin, clock, timing_type).first(kind))[2]
        greatest = max(max(row) for row in rows)
        print(f"{name} {timing_type} of {pin} {edge}: Verilog {value}, Liberty {greatest}")
        assert float(value) == pytest.approx(greatest, abs=0.00006)


@pytest.mark.parametrize("name", ["kodal_dff_1", "kodal_dffs_1"])
def test_flip_flop_samples_at_the_clock_fall(name):
    text = model(name)
    stored = cell(name).first("ff")
    assert stored.get("clocked_on") == "!CLK"
    assert "always @(negedge CLK)" in text
    assert f"IQ <= {verilog.expression(stored.get('next_state'))};" in text
    assert "assign Q = CLK & IQ;" in text and "assign Q_N = CLK & ~IQ;" in text


@pytest.mark.parametrize("name", CELLS)
def test_model_is_rebuilt_from_the_library(name):
    text = verilog.model(cell(name), netlist.cell(name).ports, LIBRARY.name)
    assert text == model(name)


@pytest.mark.parametrize("name", CELLS)
def test_ports_follow_the_view_order(name):
    declared = re.findall(r"^\s+(?:input|output|inout)\s+(\w+)", model(name), re.M)
    assert declared == netlist.cell(name).ports


@pytest.mark.parametrize("name", ["kodal_nor2_1", "kodal_dff_1"])
def test_model_of_a_fresh_library_holds_its_constraint_arcs(name):
    # Write the cell with synthetic tables, read it back and model it
    logic = characterise.cell_logic(netlist.cell(name))
    rows = [[0.25, 0.5], [0.125, 0.375]]
    results = {
        "leakage": {characterise.when(levels, clock=0): 1.0 for levels in logic.leakage_states()},
        "capacitance": {pin: (0.001, 0.001) for pin in [*logic.inputs, "CLK"]},
        "constraint": {(pin, kind, edge): rows for pin in logic.inputs for kind in characterise.CONSTRAINT_TYPES[logic.sequential]
                       for edge in characterise.EDGES},
        "timing": {},
        "energy": {(output, edge): [[0.01] * 5] * 5 for output in logic.outputs for edge in characterise.EDGES},
    }
    library = characterise.library_group(characterise.CORNERS["tt"], [], {}, {})
    characterise.cell_group(library, characterise.CORNERS["tt"], logic, results, 4.6)
    parsed = liberty.parse(liberty.text(library, "synthetic"))
    text = verilog.model(parsed.first("cell", name), netlist.cell(name).ports, "synthetic.lib")
    holds = re.findall(r"\$hold\(negedge CLK, (posedge|negedge) (\w+), 0\.5000\);", text)
    setups = re.findall(r"\$setup\((posedge|negedge) (\w+), negedge CLK, 0\.5000\);", text)
    assert sorted(holds) == sorted((edge, pin) for pin in logic.inputs for edge in ("posedge", "negedge"))
    assert sorted(setups) == (sorted(holds) if logic.sequential else [])
    assert "posedge CLK" not in text
