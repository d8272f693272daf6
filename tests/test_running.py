"""Running-gate bench"""

from pathlib import Path

import pytest

from kodal import characterise, liberty, netlist, running

CASES = Path(__file__).parent / "cases" / "running"
CLOCK_ARC = ("CLK", "Y")
LATE_ARC = ("B", "Y_N")


@pytest.fixture(scope="module")
def library():
    return liberty.read(CASES / "gate.lib")


def nand2_logic():
    return characterise.cell_logic(netlist.cell("kodal_nand2_1"))


def test_error_within_five_percent_passes():
    print("running: an arc 5% slow is within the tolerance")
    assert running.error(0.4 * 1.05 + 0.002, 0.4) == pytest.approx(0.05)


def test_error_just_past_five_percent_fails():
    print("running: an arc 5.1% slow or fast is outside it")
    assert running.error(0.4 * 1.051 + 0.002, 0.4) > 0.05
    assert running.error(0.4 * 0.949 - 0.002, 0.4) > 0.05


def test_error_allows_two_picoseconds():
    print("running: 2 ps off a short arc is no error, 2.1 ps is")
    assert running.error(0.012, 0.010) == 0.0
    assert running.error(0.0121, 0.010) > 0.0


def test_error_refuses_an_entry_that_is_no_delay():
    with pytest.raises(running.RunningError, match="no delay"):
        running.error(0.3, 0.0)


@pytest.mark.parametrize("delays", [(0.30, 0.41), (0.41, 0.30)])
def test_slowest_takes_the_longest_run_of_an_arc(delays):
    print(f"running: the slowest of {delays} is kept")
    runs = [running.Run(LATE_ARC, {}, {}), running.Run(LATE_ARC, {}, {})]
    assert running.slowest(runs, delays) == {LATE_ARC: 0.41}


@pytest.mark.parametrize("delays", [(0.60, 0.40), (0.60, 0.32)])
def test_figures_report_the_worst_arc(library, delays):
    print(f"running: the cell's error is its worst arc's, from {delays}")
    runs = [running.Run(CLOCK_ARC, {}, {}), running.Run(LATE_ARC, {}, {})]
    found = running.figures("kodal_nand2_1", runs, delays, library)
    assert found["nand2_1_clk_y_error"] == 0.0
    assert found["nand2_1_arcs_error"] == found["nand2_1_b_y_n_error"]
    assert found["nand2_1_b_y_n_ps"] == pytest.approx(delays[1] * 1e3)


def test_figures_report_the_worst_arc_in_either_order(library):
    print("running: the worst arc wins in either order")
    runs = [running.Run(LATE_ARC, {}, {}), running.Run(CLOCK_ARC, {}, {})]
    found = running.figures("kodal_nand2_1", runs, (0.40, 0.70), library)
    assert found["nand2_1_arcs_error"] == found["nand2_1_clk_y_error"] > found["nand2_1_b_y_n_error"]


def test_table_entry_reads_the_middle_point(library):
    assert running.table_entry(library, "kodal_nand2_1", LATE_ARC) == 0.4


@pytest.mark.parametrize("arc, message", [(("A", "Y_N"), "no single cell_rise"), (("B", "Y"), "no single cell_rise")])
def test_table_entry_refuses_a_missing_table(library, arc, message):
    with pytest.raises(running.RunningError, match=message):
        running.table_entry(library, "kodal_nand2_1", arc)


def test_table_entry_refuses_a_missing_cell(library):
    with pytest.raises(running.RunningError, match="no cell"):
        running.table_entry(library, "kodal_nor2_1", CLOCK_ARC)


def test_table_entry_refuses_a_table_without_the_point(library):
    text = (CASES / "gate.lib").read_text().replace('"0.05, 0.12"', '"0.05, 0.28"')
    with pytest.raises(running.RunningError, match="no entry"):
        running.table_entry(liberty.parse(text), "kodal_nand2_1", LATE_ARC)


def test_a_garbled_library_fails():
    text = (CASES / "gate.lib").read_text()
    with pytest.raises(liberty.LibertyError):
        liberty.parse(text[: len(text) // 2])


def test_every_previous_vector_is_valid():
    print("running: the cycle before each run holds a valid vector")
    logic = nand2_logic()
    for run in running.plan(logic):
        for true, complement in logic.pairs:
            assert run.previous[true] + run.previous[complement] == 1
        if run.pin != "CLK":
            assert run.previous[run.pin] == 1 and run.levels[run.pin] == 0


def test_plan_covers_the_clock_and_every_input():
    arcs = {run.arc for run in running.plan(nand2_logic())}
    assert {("CLK", "Y"), ("CLK", "Y_N"), ("B", "Y_N"), ("A", "Y_N"), ("B_N", "Y")} <= arcs


def test_deck_holds_the_previous_vector_into_the_low_phase():
    print("running: a late pin holds its previous level until 5.5 ns and rises at 7.0 ns")
    logic = nand2_logic()
    runs = [run for run in running.plan(logic) if run.arc == LATE_ARC][:1]
    text = running.deck("kodal_nand2_1", 1.8, runs)
    line = next(line for line in text.splitlines() if line.startswith("v0_b "))
    assert line.split("pwl(")[1].startswith("0.0000n 1.8000 5.4583n 1.8000 5.5417n 0.0000 6.9000n 0.0000 7.1000n 1.8000")
    assert "trig at=7n targ v(i0_y_n)" in text


def test_main_refuses_a_cell_that_is_no_gate(capsys):
    assert running.main(["kodal_dff_1"]) == 1
    assert "no gate" in capsys.readouterr().err


def test_main_needs_the_corner(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    assert running.main([]) == 1
    assert "SIGNOFF_CORNER" in capsys.readouterr().err


def test_run_refuses_a_missing_library(tmp_path):
    with pytest.raises(running.RunningError, match="does not exist"):
        running.run(["kodal_nand2_1"], None, "nokit", 1, tmp_path)


def test_plan_runs_each_input_arc_again_with_the_other_pairs_rising_together():
    runs = [run for run in running.plan(nand2_logic()) if run.arc == LATE_ARC]
    print(f"running: B to Y_N runs {[run.together for run in runs]}")
    assert [run.together for run in runs] == [(), ("A",)]
    assert all(run.levels == {"A": 1, "A_N": 0, "B": 0, "B_N": 0} for run in runs)


def test_deck_raises_a_together_pin_with_the_measured_pin():
    print("running: A falls to null with the previous vector and rises with B at 7.0 ns")
    run = next(run for run in running.plan(nand2_logic()) if run.arc == LATE_ARC and run.together)
    text = running.deck("kodal_nand2_1", 1.8, [run])
    line = next(line for line in text.splitlines() if line.startswith("v0_a "))
    assert line.split("pwl(")[1].startswith("0.0000n 1.8000 5.4583n 1.8000 5.5417n 0.0000 6.9000n 0.0000 7.1000n 1.8000")
    assert next(line for line in text.splitlines() if line.startswith("v0_a_n ")).endswith("pwl(0.0000n 0.0000)")


@pytest.mark.parametrize("delays", [(0.40, 0.45), (0.45, 0.40)])
def test_figures_report_the_together_runs_apart(library, delays):
    print(f"running: B to Y_N from {delays}, the second run with A rising together")
    runs = [running.Run(LATE_ARC, {}, {}), running.Run(LATE_ARC, {}, {}, ("A",)), running.Run(CLOCK_ARC, {}, {})]
    found = running.figures("kodal_nand2_1", runs, (*delays, 0.60), library)
    assert found["nand2_1_b_y_n_ps"] == pytest.approx(max(delays) * 1e3)
    assert found["nand2_1_b_y_n_together_ps"] == pytest.approx(delays[1] * 1e3)
    assert found["nand2_1_b_y_n_together_error"] == running.error(delays[1], 0.4)
    assert "nand2_1_clk_y_together_error" not in found
