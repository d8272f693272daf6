"""Verilog model tests"""

import re
from pathlib import Path

import pytest

from kodal import liberty, netlist, verilog

ROOT = Path(__file__).resolve().parent.parent
LIBRARY = ROOT / "lib" / "kodal_tt.lib"
MODEL = ROOT / "verilog" / "kodal_nand2_1.v"

def cell():
    assert LIBRARY.is_file(), f"{LIBRARY} is missing; run make views"
    return liberty.read(LIBRARY).first("cell", "kodal_nand2_1")


def timing(pin, related, timing_type):
    for group in cell().first("pin", pin).all("timing"):
        if group.get("related_pin") == related and group.get("timing_type") == timing_type:
            return group
    raise AssertionError(f"the tt Liberty has no {timing_type} arc from {related} to {pin}")


def specify():
    assert MODEL.is_file(), f"{MODEL} is missing; run make views"
    return re.search(r"specify(.*?)endspecify", MODEL.read_text(), re.S)[1]


def test_each_path_delay_is_the_middle_entry():
    paths = re.findall(r"\((\w+) => (\w+)\) = \(?([-\d.]+)(?:, ([-\d.]+))?\)?;", specify())
    assert paths
    for related, output, first, second in paths:
        group = timing(output, related, "combinational")
        stated = [float(first), float(second)] if second else [float(first)]
        for value, kind in zip(stated, ("cell_rise", "cell_fall")):
            rows = liberty.read_table(group.first(kind))[2]
            print(f"({related} => {output}) {kind}: Verilog {value}, Liberty {rows[2][2]}")
            assert value == pytest.approx(rows[2][2], abs=0.00006)


def test_each_limit_is_the_greatest_entry():
    setups = re.findall(r"\$setup\((posedge|negedge) (\w+), posedge (\w+), ([-\d.]+)\);", specify())
    holds = re.findall(r"\$hold\(negedge (\w+), (posedge|negedge) (\w+), ([-\d.]+)\);", specify())
    limits = [(edge, pin, clock, value, "setup_rising") for edge, pin, clock, value in setups]
    limits += [(edge, pin, clock, value, "hold_falling") for clock, edge, pin, value in holds]
    pins = netlist.cell("kodal_nand2_1").inputs
    assert sorted({pin for _, pin, *_ in setups}) == sorted(pins)
    assert sorted({pin for _, _, pin, _ in holds}) == sorted(pins)
    for edge, pin, clock, value, timing_type in limits:
        kind = "rise_constraint" if edge == "posedge" else "fall_constraint"
        rows = liberty.read_table(timing(pin, clock, timing_type).first(kind))[2]
        greatest = max(max(row) for row in rows)
        print(f"{timing_type} of {pin} {edge}: Verilog {value}, Liberty {greatest}")
        assert float(value) == pytest.approx(greatest, abs=0.00006)


def test_model_is_rebuilt_from_the_library():
    text = verilog.model(cell(), netlist.cell("kodal_nand2_1").ports, LIBRARY.name)
    assert text == MODEL.read_text()


def test_ports_follow_the_view_order():
    declared = re.findall(r"^\s+(?:input|output|inout)\s+(\w+)", MODEL.read_text(), re.M)
    assert declared == netlist.cell("kodal_nand2_1").ports
