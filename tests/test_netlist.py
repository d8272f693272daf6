"""Device lists and the CDL writer"""

import dataclasses
import re
from pathlib import Path

import pytest

from kodal import gates, netlist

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


@pytest.mark.parametrize("name", list(netlist.CELLS))
def test_committed_schematic_is_current(name):
    assert (ROOT / "cdl" / f"{name}.cdl").read_text() == netlist.cdl(netlist.cell(name))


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
        cell = netlist.gate_cell("kodal_nand2_1", sizes)
        cell.devices[0] = dataclasses.replace(cell.devices[0], model="nokit__nfet")
        return cell

    monkeypatch.setitem(netlist.CELLS, "kodal_nand2_1", broken)
    assert netlist.main(["--out", str(tmp_path), "kodal_nand2_1"]) == 1
    assert list(tmp_path.iterdir()) == []


# The device list of kodal_nand2_1 before the gate family described it, (model, drain, gate, source, width,
# length), with P1 and P2 since lengthened from 0.5 to 0.55 um for the handoff race at ss, and the output
# inverters since replaced by sense stages
NAND2_DEVICES = {
    "P1": ("pfet", "TA", "CLKD", "VPWR", 0.42, 0.55), "P2": ("pfet", "TB", "CLKD", "VPWR", 0.42, 0.55),
    "P3": ("pfet", "TA", "TB", "VPWR", 0.42, 0.15), "P4": ("pfet", "TB", "TA", "VPWR", 0.42, 0.15),
    "N1": ("nfet", "TS", "CLKD", "TX", 0.74, 0.15), "C1": ("nfet", "TX", "VPWR", "TX", 1.24, 2.47),
    "N2": ("nfet", "TX", "CLKB", "VGND", 0.42, 0.15), "NCB": ("nfet", "CLKB", "CLK", "VGND", 0.42, 0.15),
    "PCB": ("pfet", "CLKB", "CLK", "VPWR", 0.42, 0.15), "NCD": ("nfet", "CLKD", "CLKB", "VGND", 0.42, 0.15),
    "PCD": ("pfet", "CLKD", "CLKB", "VPWR", 0.84, 0.15),
    "PY": ("pfet", "Y", "TA", "VPWR", 1.26, 0.15), "NY": ("nfet", "Y", "TA", "SY", 0.42, 0.15),
    "FY": ("nfet", "SY", "CLKB", "VGND", 0.42, 0.15),
    "PYN": ("pfet", "Y_N", "TB", "VPWR", 1.26, 0.15), "NYN": ("nfet", "Y_N", "TB", "SYN", 0.42, 0.15),
    "FYN": ("nfet", "SYN", "CLKB", "VGND", 0.42, 0.15),
    "MA": ("nfet", "TB", "A", "TM", 0.42, 0.15), "MAN": ("nfet", "TA", "A_N", "TM", 0.42, 0.15),
    "MB": ("nfet", "TM", "B", "TS", 0.42, 0.15), "MBN": ("nfet", "TA", "B_N", "TS", 0.42, 0.15),
    "MDA": ("nfet", "TA", "A", "TD", 0.42, 0.15), "MDAN": ("nfet", "TB", "A_N", "TD", 0.42, 0.15),
    "MDB": ("nfet", "TD", "VGND", "TS", 0.42, 0.15), "MDBN": ("nfet", "TB", "VGND", "TS", 0.42, 0.15),
    "PM": ("pfet", "TM", "CLKD", "VPWR", 0.42, 0.15), "PD": ("pfet", "TD", "CLKD", "VPWR", 0.42, 0.15),
}


def test_nand2_devices_follow_from_its_tree():
    found = {device.name: (device.kind, device.drain, device.gate, device.source, device.width, device.length)
             for device in nand2().devices}
    assert found == NAND2_DEVICES


def test_reordered_chains_give_the_same_schematic(monkeypatch):
    gate = gates.GATES["kodal_aoi21_1"]
    before = netlist.cdl(netlist.cell("kodal_aoi21_1"))

    # Reverse every chain and flip every branch, as a layout that shares diffusion the other way would
    chains = tuple(tuple(dataclasses.replace(branch, drain=branch.source, source=branch.drain) for branch in chain[::-1])
                   for chain in gate.tree.chains[::-1])
    monkeypatch.setitem(gates.GATES, "kodal_aoi21_1", dataclasses.replace(gate, tree=dataclasses.replace(gate.tree, chains=chains)))
    assert netlist.cdl(netlist.cell("kodal_aoi21_1")) == before


@pytest.mark.parametrize("name, rails", [("kodal_nand2_1", ("TA", "TB")), ("kodal_nor2_1", ("TB", "TA")),
                                         ("kodal_aoi21_1", ("TA", "TB")), ("kodal_oai21_1", ("TB", "TA"))])
def test_output_stages_follow_the_gate(name, rails):
    cell = netlist.cell(name)
    assert [cell.device(device).gate for device in ("NY", "PY", "NYN", "PYN")] == [rails[0], rails[0], rails[1], rails[1]]
    assert [cell.device(device).drain for device in ("NY", "PY", "NYN", "PYN")] == ["Y", "Y", "Y_N", "Y_N"]
    assert [(cell.device(device).drain, cell.device(device).gate) for device in ("FY", "FYN")] == [("SY", "CLKB"), ("SYN", "CLKB")]
    assert {cell.device(device).model for device in ("PY", "PYN")} == {netlist.PFET}


@pytest.mark.parametrize("name", ["kodal_dff_1", "kodal_dffs_1"])
def test_flip_flop_senses_stage_2_and_inverts_stage_1(name):
    cell = netlist.cell(name)
    assert [cell.device(f"F{output}").gate for output in ("Y", "YN")] == ["CLKB", "CLKB"]
    assert [cell.device(f"N{output}").gate for output in ("Y", "YN")] == ["TA", "TB"]
    assert [(cell.device(f"N{output}").source, cell.device(f"P{output}").model) for output in ("QC", "QD")] == [("VGND", netlist.PFET)] * 2
    assert not any(device.name in ("FQC", "FQD") for device in cell.devices)


@pytest.mark.parametrize("name", list(gates.GATES))
def test_gate_pins_and_tree(name):
    gate, cell = gates.GATES[name], netlist.cell(name)
    assert cell.inputs == gate.pins and cell.outputs == ["Y", "Y_N"]
    branches = {branch.name: branch for branch in gate.branches()}
    for device in cell.devices:
        if device.name in branches:
            branch = branches[device.name]
            assert (device.model, device.gate, device.width) == (netlist.NFET, branch.gate, netlist.SIZES["tree"])
            assert {device.drain, device.source} == set(branch.ends)
    precharged = {device.drain: device for device in cell.devices if device.name in dict(gate.tree.nodes)}
    assert sorted(precharged) == sorted(gate.tree.inner)
    assert all((device.gate, device.source, device.width) == ("CLKD", "VPWR", netlist.SIZES["node_precharge"])
               for device in precharged.values())
    assert len(cell.devices) == 17 + len(branches) + len(gate.tree.nodes)


def test_cells_list_the_family_in_order():
    assert list(netlist.CELLS) == ["kodal_nand2_1", "kodal_nor2_1", "kodal_aoi21_1", "kodal_oai21_1", "kodal_dff_1", "kodal_dffs_1"]


def test_bench_output_stage_matches_the_cell():
    deck = (ROOT / "benches/balance/kodal_nand2_1.sp").read_text()
    drawn = {name: nand2().device(name) for name in ("NY", "PY", "FY")}
    found = re.findall(r"(?m)^XSTAGE_(\w) \S+ \S+ \S+ \S+ (\S+) w=([\d.]+) l=([\d.]+)", deck)
    stage = {kind: (model, float(width), float(length)) for kind, model, width, length in found}
    for kind, name in (("N", "NY"), ("P", "PY"), ("F", "FY")):
        assert stage[kind] == (drawn[name].model, drawn[name].width, drawn[name].length)


def test_set_leaves_the_sampling_tree_of_kodal_dff_1():
    def touching(cell):
        return sorted((device.name, device.drain, device.source, device.width, device.length)
                      for device in cell.devices if {device.drain, device.source} & {"RA", "RB", "RS"})

    plain, setting = netlist.cell("kodal_dff_1"), netlist.cell("kodal_dffs_1")
    print("devices on RA, RB and RS:", ", ".join(name for name, *_ in touching(setting)))
    assert touching(setting) == touching(plain)


def test_d_and_d_n_are_gated_alike():
    cell = netlist.cell("kodal_dffs_1")

    def gates_on(net):
        return sorted((device.kind, device.width) for device in cell.devices if device.gate == net)

    def drains_on(nets):
        return sorted((device.kind, device.width) for device in cell.devices for end in (device.drain, device.source) if end in nets)

    print("gates on D:", gates_on("D"), "and on D_N:", gates_on("D_N"))
    assert gates_on("D") == gates_on("D_N") == [("nfet", netlist.SIZES["gating"]), ("pfet", netlist.SIZES["gating"])]
    assert gates_on("DI") + gates_on("DG") == gates_on("DNI") + gates_on("DNG")
    assert drains_on({"DI", "DG"}) == drains_on({"DNI", "DNG"})


def resolve(cell, levels):
    """Static levels of the nets that the given levels drive through conducting devices, switch by switch."""
    levels = dict(levels)
    changed = True
    while changed:
        changed = False
        for device in cell.devices:
            gate = levels.get(device.gate)
            if gate is None or gate != (device.kind == "nfet"):
                continue
            for one, other in ((device.drain, device.source), (device.source, device.drain)):
                if one in levels and other not in levels:
                    levels[other] = levels[one]
                    changed = True
                elif one in levels and levels[other] != levels[one]:
                    raise AssertionError(f"{device.name} joins {one} and {other} at different levels")
    return levels


@pytest.mark.parametrize("set_b", [True, False])
@pytest.mark.parametrize("d, d_n", [(True, False), (False, True), (False, False)])
def test_stage_1_discharges_the_set_rail(d, d_n, set_b):
    cell = netlist.cell("kodal_dffs_1")
    levels = resolve(cell, {"VPWR": True, "VGND": False, "D": d, "D_N": d_n, "SET_B": set_b})
    open_a, open_b = levels[cell.device("MD").gate], levels[cell.device("MDN").gate]
    print(f"D={d:d} D_N={d_n:d} SET_B={set_b:d}: MD {'on' if open_a else 'off'}, MDN {'on' if open_b else 'off'}")
    assert (open_a, open_b) == ((d, d_n) if set_b else (True, False))
