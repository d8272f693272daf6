"""Device lists and the CDL writer"""

import dataclasses
import re
from pathlib import Path

import pytest

from kodal import netlist

ROOT = Path(__file__).resolve().parent.parent


def nand2():
    return netlist.cell("kodal_nand2_1")


def test_port_order_of_every_view():
    cell = nand2()
    assert cell.ports == ["A", "A_N", "B", "B_N", "CLK", "VGND", "VNB", "VPB", "VPWR", "Y", "Y_N"]
    head = netlist.cdl(cell).split("\n")[1]
    assert head == ".subckt kodal_nand2_1 " + " ".join(cell.ports)


def test_cdl_lines_carry_kit_models_and_sizes():
    text = netlist.cdl(nand2())
    assert text.startswith("* kodal_nand2_1: written by kodal.netlist")
    line = next(line for line in text.split("\n") if line.startswith("XC1 "))
    source = nand2().device("C1")
    assert line == f"XC1 TX VPWR TX VNB sky130_fd_pr__nfet_01v8 w={source.width:.3f} l={source.length:.3f}"
    assert len(re.findall(r"(?m)^X", text)) == len(nand2().devices)


def test_committed_schematic_is_current():
    assert (ROOT / "cdl/kodal_nand2_1.cdl").read_text() == netlist.cdl(nand2())


def test_unknown_model_fails():
    cell = nand2()
    cell.devices[0] = dataclasses.replace(cell.devices[0], model="nokit__pfet_01v8")
    with pytest.raises(netlist.NetlistError, match="nokit__pfet_01v8"):
        netlist.check(cell)


@pytest.mark.parametrize("width, fails", [(0.41, True), (0.42, False)])
def test_width_at_the_rule_table_minimum(width, fails):
    cell = nand2()
    cell.devices[-1] = dataclasses.replace(cell.devices[-1], width=width)
    if fails:
        with pytest.raises(netlist.NetlistError, match="under the rule table"):
            netlist.check(cell)
    else:
        netlist.check(cell)


def test_unknown_cell_fails():
    with pytest.raises(netlist.NetlistError, match="no cell"):
        netlist.cell("kodal_nokit_1")


def test_failed_write_leaves_nothing(tmp_path, monkeypatch):
    def broken(sizes=None):
        cell = netlist.nand2_1(sizes)
        cell.devices[0] = dataclasses.replace(cell.devices[0], model="nokit__nfet")
        return cell

    monkeypatch.setitem(netlist.CELLS, "kodal_nand2_1", broken)
    assert netlist.main(["--out", str(tmp_path), "kodal_nand2_1"]) == 1
    assert list(tmp_path.iterdir()) == []


def test_bench_output_stage_matches_the_cell():
    deck = (ROOT / "benches/balance/kodal_nand2_1.sp").read_text()
    drawn = {name: nand2().device(name) for name in ("NY", "PY")}
    found = re.findall(r"(?m)^XSTAGE_(\w) .* w=([\d.]+) l=([\d.]+)", deck)
    stage = {kind: (float(width), float(length)) for kind, width, length in found}
    assert stage["N"] == (drawn["NY"].width, drawn["NY"].length)
    assert stage["P"] == (drawn["PY"].width, drawn["PY"].length)
