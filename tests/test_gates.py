"""Gate family descriptions"""

import dataclasses
from pathlib import Path

import pytest

from kodal import characterise, gates, layout, lef, netlist, verilog

# Truth tables written out: input bits in the order of the gate's inputs, then (Y, Y_N)
TRUTH = {
    "kodal_nand2_1": {(0, 0): (1, 0), (0, 1): (1, 0), (1, 0): (1, 0), (1, 1): (0, 1)},
    "kodal_nor2_1": {(0, 0): (1, 0), (0, 1): (0, 1), (1, 0): (0, 1), (1, 1): (0, 1)},
    "kodal_aoi21_1": {
        (0, 0, 0): (1, 0), (0, 0, 1): (0, 1), (0, 1, 0): (1, 0), (0, 1, 1): (0, 1),
        (1, 0, 0): (1, 0), (1, 0, 1): (0, 1), (1, 1, 0): (0, 1), (1, 1, 1): (0, 1),
    },
    "kodal_oai21_1": {
        (0, 0, 0): (1, 0), (0, 0, 1): (1, 0), (0, 1, 0): (1, 0), (0, 1, 1): (0, 1),
        (1, 0, 0): (1, 0), (1, 0, 1): (0, 1), (1, 1, 0): (1, 0), (1, 1, 1): (0, 1),
    },
}


def pin_levels(gate, bits):
    levels = {}
    for true, bit in zip(gate.inputs, bits):
        levels |= {true: bit, f"{true}_N": 1 - bit}
    return levels


def replaced(gate, name, change):
    """The gate with the named branch changed, or cut where change gives None."""
    chains = []
    for chain in gate.tree.chains:
        kept = [change(branch) if branch.name == name else branch for branch in chain]
        chains.append(tuple(branch for branch in kept if branch is not None))
    return dataclasses.replace(gate, tree=dataclasses.replace(gate.tree, chains=tuple(chains)))


# Logic of each gate

@pytest.mark.parametrize("name", list(TRUTH))
def test_truth_table(name):
    gate, table = gates.GATES[name], TRUTH[name]
    functions = gates.functions(name)
    assert len(table) == 2 ** len(gate.inputs)
    for bits, (y, y_n) in table.items():
        levels = pin_levels(gate, bits)
        assert characterise.evaluate(functions["Y"], levels | {"CLK": 1}) == y, (name, bits)
        assert characterise.evaluate(functions["Y_N"], levels | {"CLK": 1}) == y_n, (name, bits)
        assert characterise.evaluate(functions["Y"], levels | {"CLK": 0}) == 0
        assert characterise.evaluate(functions["Y_N"], levels | {"CLK": 0}) == 0
        assert gate.stages[gates.discharged(gate, levels)] == ("Y" if y else "Y_N"), (name, bits)


def test_nand2_functions_match_the_committed_liberty():
    assert gates.functions("kodal_nand2_1") == {"Y": "CLK & (B_N | (A_N & B))", "Y_N": "CLK & A & B"}


def test_flip_flops_show_their_state_while_clk_is_high():
    assert gates.functions("kodal_dff_1") == {"Q": "CLK & IQ", "Q_N": "CLK & IQN"}
    assert gates.next_state("kodal_dff_1") == "D" and gates.next_state("kodal_dffs_1") == "D | !SET_B"
    assert gates.next_state("kodal_nand2_1") is None


def test_legal_levels_forbid_both_pins_of_a_pair_high():
    assert gates.legal("kodal_aoi21_1") == "!(A1 & A1_N) & !(A2 & A2_N) & !(B1 & B1_N)"


def test_unknown_cell_has_no_function():
    with pytest.raises(gates.GateError, match="no cell kodal_nokit_1"):
        gates.functions("kodal_nokit_1")
    with pytest.raises(gates.GateError, match="no gate kodal_nokit_1"):
        gates.legal("kodal_nokit_1")


# Broken trees

@pytest.mark.parametrize("name, branch", [("kodal_nand2_1", "MBN"), ("kodal_nor2_1", "MA"), ("kodal_aoi21_1", "MB1"),
                                          ("kodal_oai21_1", "MA1N")])
def test_cut_branch_fails(name, branch):
    with pytest.raises(gates.GateError, match="no path joins TS to either rail"):
        gates.check(replaced(gates.GATES[name], branch, lambda _: None))


@pytest.mark.parametrize("name, branch", [("kodal_nand2_1", "MDB"), ("kodal_nand2_1", "MDBN"), ("kodal_aoi21_1", "MDB1N"),
                                          ("kodal_oai21_1", "MDA2")])
def test_cut_dummy_unbalances_the_tree(name, branch):
    # The gate still works, but some vectors now discharge a node or terminal fewer
    with pytest.raises(gates.GateError, match="the tree is not balanced"):
        gates.check(replaced(gates.GATES[name], branch, lambda _: None))


def test_unbalanced_tree_names_the_lighter_vector_first():
    # Cutting MDB lightens TD and cutting MDBN lightens TB; either way the message gives the least load first
    for branch in ("MDB", "MDBN"):
        with pytest.raises(gates.GateError) as caught:
            gates.check(replaced(gates.GATES["kodal_nand2_1"], branch, lambda _: None))
        counts = [int(word) for word in str(caught.value).replace(",", " ").split() if word.isdigit()]
        print(f"{branch} cut: {caught.value}")
        assert counts[1] < counts[3]


def test_every_vector_of_each_gate_discharges_the_same_load():
    for name, gate in gates.GATES.items():
        loads = {gates.discharged_load(gate, levels) for levels in gates.valid_vectors(gate)}
        print(f"{name}: {sorted(loads)}")
        assert len(loads) == 1


def test_gate_that_never_discharges_a_rail_fails():
    # TS joins TA through A or A_N, and TB only through a dummy held off
    branch = gates.branch
    tree = gates.Tree("constant", ("A",), ((branch("MA", "TA", "A", "TS"), branch("MAN", "TS", "A_N", "TA"),
                                             branch("MD", "TS", "VGND", "TB")),), ())
    with pytest.raises(gates.GateError, match="no valid vector joins TS to TB, so Y_N never rises"):
        gates.check(gates.Gate("kodal_nokit_1", tree, ("A",)))


def unknown_pin():
    return replaced(gates.GATES["kodal_oai21_1"], "MB1", lambda branch: dataclasses.replace(branch, gate="C1"))


def cut_branch():
    return replaced(gates.GATES["kodal_oai21_1"], "MA2", lambda _: None)


def both_rails():
    return replaced(gates.GATES["kodal_oai21_1"], "MDB1N", lambda branch: dataclasses.replace(branch, gate="VPWR"))


def narrow_tree():
    return dataclasses.replace(gates.GATES["kodal_oai21_1"], drive={"tree": 0.41})


BROKEN = [
    (unknown_pin, "MB1 has its gate on C1, which is no pin of the aoi21 tree"),
    (cut_branch, "no path joins TS to either rail"),
    (both_rails, "joins TS to both rails"),
    (narrow_tree, "0.41 um wide, under the rule table's 0.42 um"),
]


@pytest.mark.parametrize("broken, words", BROKEN)
def test_bad_gate_fails_and_writes_nothing(tmp_path, monkeypatch, capsys, broken, words):
    monkeypatch.setitem(gates.GATES, "kodal_oai21_1", broken())
    with pytest.raises(netlist.NetlistError, match=words):
        netlist.cell("kodal_oai21_1")
    assert netlist.main(["--out", str(tmp_path / "cdl")]) == 1
    assert capsys.readouterr().err.startswith("netlist: kodal_oai21_1: ")
    assert not (tmp_path / "cdl").exists() or list((tmp_path / "cdl").iterdir()) == []


@pytest.mark.parametrize("broken, words", BROKEN[:2])
def test_bad_gate_stops_every_view_writer(tmp_path, monkeypatch, capsys, broken, words):
    # Each writer is asked for a good cell first, so a file written before the check would show
    monkeypatch.setitem(gates.GATES, "kodal_oai21_1", broken())
    good = "kodal_nand2_1"
    library = Path(__file__).resolve().parents[1] / "lib" / "kodal_tt.lib"
    runs = {
        "layout": lambda out: layout.main(["--out", str(out), good, "kodal_oai21_1"]),
        "lef": lambda out: lef.main(["--gds", str(tmp_path / "gds"), "--out", str(out), good, "kodal_oai21_1"]),
        "verilog": lambda out: verilog.main(["--lib", str(library), "--out", str(out), good, "kodal_oai21_1"]),
        "characterise": lambda out: characterise.main(["--corner", "tt", "--out", str(out), "--width", "kodal_oai21_1=13.34",
                                                       good, "kodal_oai21_1"]),
    }
    layout.main(["--out", str(tmp_path / "gds"), good])
    capsys.readouterr()
    for writer, run in runs.items():
        out = tmp_path / writer
        print(f"{writer}: asked for {good} and the broken kodal_oai21_1")
        assert run(out) == 1, writer
        error = capsys.readouterr().err
        assert words in error, (writer, error)
        assert not out.exists() or list(out.iterdir()) == [], writer


def test_tree_at_the_rule_table_width_passes(monkeypatch):
    monkeypatch.setitem(gates.GATES, "kodal_oai21_1", dataclasses.replace(gates.GATES["kodal_oai21_1"], drive={"tree": 0.42}))
    netlist.cell("kodal_oai21_1")


def test_model_outside_the_kit_fails_and_writes_nothing(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(netlist, "NFET", "nokit_nfet")
    with pytest.raises(netlist.NetlistError, match="uses nokit_nfet, which is no device of the sky130 kit"):
        netlist.cell("kodal_nor2_1")
    assert netlist.main(["--out", str(tmp_path / "cdl"), "kodal_nor2_1"]) == 1
    assert capsys.readouterr().err.startswith("netlist: kodal_nor2_1: N1 uses nokit_nfet")
    assert not (tmp_path / "cdl").exists()
