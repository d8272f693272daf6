"""Balance bench"""

import concurrent.futures
import dataclasses
import functools
import itertools
import math
import os
import re
import subprocess
from pathlib import Path

import pytest

from kodal import balance, characterise, gates, models, netlist, runs

ROOT = Path(__file__).resolve().parent.parent


def plan():
    return balance.schedule("kodal_nand2_1")


# Schedule and deck

def test_every_transition_has_one_cycle():
    found = plan()
    assert len(found.vectors) == 4
    assert sorted(found.transitions) == sorted((first, second) for first in found.vectors for second in found.vectors)


@pytest.mark.parametrize("name, count", [("kodal_nand2_1", 4), ("kodal_nor2_1", 4), ("kodal_aoi21_1", 8), ("kodal_oai21_1", 8)])
def test_every_transition_of_each_gate_has_one_cycle(name, count):
    found = balance.schedule(name)
    assert len(found.vectors) == count
    assert len(found.transitions) == count ** 2 and len(set(found.transitions)) == count ** 2
    assert len(found.sequence) == balance.WARM_UP + count ** 2


GATE_CELLS = [name for name in balance.BENCH_CELLS if name in gates.GATES]


@pytest.mark.parametrize("name", GATE_CELLS)
def test_discharged_rail_drives_the_rising_output(name):
    found, cell = balance.schedule(name), netlist.cell(name)
    logic = characterise.cell_logic(cell)
    stages = {device.drain: device.gate for device in cell.devices if device.name in ("NY", "NYN")}
    for number, at in found.cycles:
        levels = balance.levels_of(found, found.sequence[at])
        rising = [output for output in cell.outputs if logic.value(output, levels)]
        assert len(rising) == 1, (name, levels)
        assert balance.discharged_rails(cell, found, at) == [(stages[rising[0]].lower(), pytest.approx(
            found.cycle_start(at) + balance.PERIOD / 2 - balance.SETTLED))], (name, levels)


@pytest.mark.parametrize("name", ["kodal_nor2_1", "kodal_oai21_1"])
def test_y_of_an_exchanged_gate_is_driven_from_tb(name):
    found, cell = balance.schedule(name), netlist.cell(name)
    logic = characterise.cell_logic(cell)
    rails = {logic.value("Y", balance.levels_of(found, found.sequence[at])): balance.discharged_rails(cell, found, at)[0][0]
             for _, at in found.cycles}
    assert rails == {1: "tb", 0: "ta"}


def test_gate_outside_the_family_has_no_discharged_rail():
    found, cell = plan(), netlist.cell("kodal_nand2_1")
    cell.name = "kodal_nokit_1"
    with pytest.raises(balance.BalanceError, match="neither a flip-flop nor a gate"):
        balance.discharged_rails(cell, found, balance.WARM_UP)


@pytest.mark.parametrize("name, flip_flop", [("kodal_dff_1", True), ("kodal_dffs_1", True), ("kodal_nand2_1", False)])
def test_flip_flops_come_from_the_family_lists(name, flip_flop):
    assert balance.is_flip_flop(netlist.cell(name)) is flip_flop


def test_gate_with_a_qc_net_is_still_a_gate():
    """A net name does not make a cell a flip-flop."""
    cell = netlist.cell("kodal_nand2_1")
    cell.devices[0] = dataclasses.replace(cell.devices[0], drain="QC")
    assert "QC" in cell.nets()
    assert balance.bench_stages(cell) == [cell.outputs[0]]


@pytest.mark.parametrize("name", balance.BENCH_CELLS)
def test_committed_deck_is_the_generated_one(name):
    assert balance.deck_path(name, ROOT).read_text() == balance.deck(name)


def test_inputs_return_to_zero_while_clk_is_low():
    found = plan()
    for pin, points in balance.input_waves(found).items():
        times = [float(point.split()[0].rstrip("n")) for point in points[1:]]
        for rise, high, fall, low in zip(times[::4], times[1::4], times[2::4], times[3::4]):
            cycle = math.floor((rise - balance.FIRST_EDGE) / balance.PERIOD)
            start = found.cycle_start(cycle)
            assert start < rise and low < start + balance.PERIOD, pin
            assert fall > start + balance.PERIOD / 2, pin


def test_inputs_of_a_long_schedule_keep_increasing():
    # Four pairs give 258 cycles, which run past 1 us, where four significant digits no longer place an edge
    vectors = tuple(itertools.product((0, 1), repeat=4))
    cyclic = [vectors[at] for at in balance.de_bruijn(len(vectors))]
    pairs = tuple((pin, f"{pin}_N") for pin in ("A1", "A2", "B1", "B2"))
    long = balance.Schedule("kodal_aoi22_1", pairs, vectors, tuple(cyclic[-balance.WARM_UP:] + cyclic))
    assert long.stop > 1000
    for pin, points in balance.input_waves(long).items():
        times = [float(point.split()[0].rstrip("n")) for point in points]
        assert all(later > earlier for earlier, later in zip(times, times[1:])), pin


# NED and NSD against energies worked out on paper

@pytest.mark.parametrize("energies", [[10.0, 12.0, 11.0, 9.0], [9.0, 11.0, 12.0, 10.0], [12.0, 9.0, 10.0, 11.0]])
def test_ned_and_nsd_of_known_energies(energies):
    # Emax 12, Emin 9: NED = 3 / 12. Mean 10.5, deviations 0.5 and 1.5 twice each: sigma = sqrt(1.25).
    assert balance.ned(energies) == pytest.approx(0.25)
    assert balance.nsd(energies) == pytest.approx(math.sqrt(1.25) / 10.5)


# Synthetic runs

def run_text(found, charges, inputs=1e-15, evaluation=-4e-7, margin=120.0):
    """ngspice's output for a run in which each cycle draws the given supply charge, in C."""
    lines, total = [], 0.0
    for number, at in found.cycles:
        lines.append(f"nand2_1_charge_at{at}              = {total / runs.CHARGE_FARAD:.9e}")
        start = total + evaluation * (balance.PERIOD / 4 - balance.SETTLED) * 1e-9
        lines.append(f"nand2_1_evaluation{number}_from    = {0.0:.9e}")
        lines.append(f"nand2_1_evaluation{number}_to      = {start / runs.CHARGE_FARAD - total / runs.CHARGE_FARAD:.9e}")
        vector = found.sequence[at]
        for index, (true, false) in enumerate(found.pairs):
            pin = (true if vector[index] else false).lower()
            lines.append(f"nand2_1_input{number}_{pin}_from     = {0.0:.9e}")
            lines.append(f"nand2_1_input{number}_{pin}_to       = {-inputs / runs.CHARGE_FARAD:.9e}")
        lines.append(f"nand2_1_rail{number}_0              = 6.000000e-01")
        total -= charges[number]
    lines.append(f"nand2_1_charge_at{len(found.sequence)}              = {total / runs.CHARGE_FARAD:.9e}")
    lines += ["nand2_1_highest_rail = 6.000000e-01", f"nand2_1_swing_margin_mv = {margin:.6e}"]
    return "\n".join(lines) + "\n"


def test_cycle_energy_adds_the_input_charge():
    found = plan()
    values = balance.measures(run_text(found, [50e-15] * 16, inputs=2e-15), found)
    energies = balance.cycle_energies(values, found, 1.8)

    # Each cycle raises one pin of each of the two pairs
    assert energies == pytest.approx([1.8 * (50.0 + 2 * 2.0)] * 16)


def test_evaluation_current_is_the_charge_over_its_window():
    found = plan()
    values = balance.measures(run_text(found, [50e-15] * 16, evaluation=-3e-6), found)
    assert values["evaluation5"] == pytest.approx(-3e-6)


@pytest.mark.parametrize("change, words", [
    (lambda text: re.sub(r"(?m)^(nand2_1_charge_at5 +=).*", r"\1 nan", text), "nand2_1_charge_at5 printed nan"),
    (lambda text: text + "meas tran nand2_1_charge_at5 find v(q_vnand2_1) at=26n failed!\n", "nand2_1_charge_at5 failed"),
    (lambda text: re.sub(r"(?m)^nand2_1_charge_at18 .*\n", "", text), "edge of cycle 18"),
    (lambda text: re.sub(r"(?m)^nand2_1_input7_\w+_to .*\n", "", text), "input .* in cycle 7"),
    (lambda text: re.sub(r"(?m)^nand2_1_evaluation3_from .*\n", "", text), "evaluation charge of cycle 3"),
])
def test_bad_run_fails(change, words):
    found = plan()
    text = change(run_text(found, [50e-15] * 16))
    with pytest.raises(balance.BalanceError, match=words):
        balance.cycle_energies(balance.measures(text, found), found, 1.8)


def test_drawn_charge_of_the_wrong_sign_fails():
    found = plan()
    charges = [50e-15] * 16
    charges[9] = -50e-15
    values = balance.measures(run_text(found, charges), found)
    with pytest.raises(balance.BalanceError, match="cycle 9 .* energy of"):
        balance.cycle_energies(values, found, 1.8)


def write_raw(path, time, current):
    lines = ["Title: synthetic", "Plotname: Transient Analysis", "Flags: real", "No. Variables: 2", f"No. Points: {len(time)}",
             "Variables:", "\t0\ttime\ttime", "\t1\ti(vnand2_1)\tcurrent", "Values:"]
    for index, (when, amperes) in enumerate(zip(time, current)):
        lines += [f" {index}\t{when:.15e}", f"\t{amperes:.15e}", ""]
    path.write_text("\n".join(lines))


def steady_raw(path, found):
    """A raw file of a steady 10 uA, which matches cycles of 50 fC each."""
    write_raw(path, [0.0, found.stop * 1e-9], [-1e-5, -1e-5])
    return [1e-5 * balance.PERIOD * 1e-9] * 16


def test_figures_of_a_steady_run(tmp_path):
    found = plan()
    charges = steady_raw(tmp_path / "balance.raw", found)
    figures = balance.figures(run_text(found, charges), balance.read_raw(tmp_path / "balance.raw"), "kodal_nand2_1", 1.8)
    assert figures["nand2_1_ned"] == pytest.approx(0, abs=1e-9)
    assert figures["nand2_1_swing_margin_mv"] == 120.0
    assert figures["integration_error_pct"] == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("change, words", [
    (lambda text: text.replace("nand2_1_swing_margin_mv = 1.200000e+02", "nand2_1_swing_margin_mv = nan"), "printed nan for nand2_1_swing_margin_mv"),
    (lambda text: re.sub(r"(?m)^nand2_1_swing_margin_mv.*\n", "", text), "swing_margin_mv 0 times"),
    (lambda text: text + "nand2_1_highest_rail = 7.000000e-01\n", "highest_rail 2 times"),
])
def test_missing_or_garbled_swing_margin_fails(tmp_path, change, words):
    found = plan()
    charges = steady_raw(tmp_path / "balance.raw", found)
    with pytest.raises(balance.BalanceError, match=words):
        balance.figures(change(run_text(found, charges)), balance.read_raw(tmp_path / "balance.raw"), "kodal_nand2_1", 1.8)


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(balance.BalanceError, match="balance.raw does not exist"):
        balance.read_raw(tmp_path / "balance.raw")


def test_garbled_raw_file_fails(tmp_path):
    (tmp_path / "balance.raw").write_text("Title: synthetic\nNo. Variables: 2\nValues:\n 0 0.0\n")
    with pytest.raises(balance.BalanceError, match="not an ASCII ngspice raw file"):
        balance.read_raw(tmp_path / "balance.raw")


def test_second_integration_finds_a_wrong_window(tmp_path):
    found = plan()
    charges = steady_raw(tmp_path / "balance.raw", found)
    values = balance.measures(run_text(found, charges), found)
    raw = balance.read_raw(tmp_path / "balance.raw")
    assert balance.integration_error(raw, values, found) == pytest.approx(0, abs=1e-6)
    values["supply7"] *= 1.01
    assert balance.integration_error(raw, values, found) == pytest.approx(100 / 101, rel=1e-4)


# Running the decks

def fake_ngspice(tmp_path, monkeypatch, log, code=0, raw=True):
    """Put a stand-in ngspice on PATH that prints the log, writes a steady raw file where asked, and exits with code."""
    found = plan()
    folder = tmp_path / "bin"
    folder.mkdir()
    (tmp_path / "log.txt").write_text(log)
    if raw:
        steady_raw(tmp_path / "steady.raw", found)
    copy = f"cp {tmp_path / 'steady.raw'} balance.raw\n" if raw else ""
    (folder / "ngspice").write_text(f"#!/bin/sh\ncat {tmp_path / 'log.txt'}\n{copy}exit {code}\n")
    (folder / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}:{os.environ['PATH']}")
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("* stand-in\n")
    return balance.Conditions(tmp_path / "run", tmp_path / "header.spice", tmp_path / "cells.spice", 1.8, 25.0)


def good_log():
    found = plan()
    return "Doing analysis at TEMP = 25.000000 and TNOM = 27.000000\n" + run_text(found, [1e-5 * balance.PERIOD * 1e-9] * 16)


def test_run_gives_the_figures_of_a_good_log(tmp_path, monkeypatch):
    conditions = fake_ngspice(tmp_path, monkeypatch, good_log())
    figures = balance.run(["kodal_nand2_1"], conditions, 1, ROOT)
    assert figures["nand2_1_ned"] == pytest.approx(0, abs=1e-9)
    assert (tmp_path / "run" / "kodal_nand2_1" / "run.sp").read_text().count(".include") == 2


@pytest.mark.parametrize("log, code, raw, words", [
    (good_log(), 1, True, "exited with 1"),
    (good_log() + "doAnalyses: TRAN:  Timestep too small; time = 2e-09\n", 0, True, "Timestep too small"),
    (good_log().replace("TEMP = 25.000000", "TEMP = 27.000000"), 0, True, "at \\[27.0\\] C, not 25 C"),
    (good_log(), 0, False, "balance.raw does not exist"),
])
def test_run_of_a_bad_log_fails(tmp_path, monkeypatch, log, code, raw, words):
    conditions = fake_ngspice(tmp_path, monkeypatch, log, code, raw)
    with pytest.raises(balance.BalanceError, match=words):
        balance.run(["kodal_nand2_1"], conditions, 1, ROOT)


def test_run_without_its_deck_fails(tmp_path, monkeypatch):
    conditions = fake_ngspice(tmp_path, monkeypatch, good_log())
    with pytest.raises(balance.BalanceError, match="kodal_nand2_1.sp does not exist"):
        balance.run(["kodal_nand2_1"], conditions, 1, tmp_path)


def test_command_outside_signoff_prints_nothing(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert balance.main(["run", "kodal_nand2_1"]) == 1
    captured = capsys.readouterr()
    assert "SIGNOFF_HEADER" in captured.err
    assert captured.out == ""


# Against ngspice

def ngspice(folder, deck):
    """The finished batch run of the deck in folder, on one thread, with the start-up file that signoff writes."""
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    (folder / "bench.sp").write_text(deck)
    environment = os.environ | {"OMP_NUM_THREADS": "1"}
    return subprocess.run(["ngspice", "-b", "bench.sp"], cwd=folder, capture_output=True, text=True, timeout=300, env=environment)


def simulate(folder, deck):
    return ngspice(folder, deck).stdout


def clean_run(folder, deck):
    """The log of a run that must end cleanly, kept in folder as run.log."""
    done = ngspice(folder, deck)
    text = done.stdout + done.stderr
    (folder / "run.log").write_text(text)
    if done.returncode != 0:
        pytest.fail(f"ngspice exited with {done.returncode}; see {folder / 'run.log'}")
    if trouble := runs.trouble(text):
        pytest.fail(f"ngspice: {trouble}; see {folder / 'run.log'}")
    return text


def with_models(deck, corner="tt", vdd=1.8, extra=""):
    """The deck with models, supply and more lines put in after its title, as a run under signoff has them."""
    title, _, body = deck.partition("\n")
    return "\n".join([title, *models.section_lines(corner), f".param vdd={vdd}", extra, body])


@pytest.mark.slow
def test_bench_energy_of_a_plain_capacitor_is_c_v_squared(tmp_path):
    # Stand in for the cell with a capacitor that CLK charges from VPWR and discharges, through ideal switches
    capacitance, vdd = 20e-15, 1.8
    standin = "\n".join([
        ".subckt kodal_nand2_1 a a_n b b_n clk vgnd vnb vpb vpwr y y_n",
        "scharge vpwr ta clk vgnd closed_high", "sdischarge ta vgnd vgnd clk closed_low", f"cstore ta vgnd {capacitance}",
        "rtb tb vgnd 1k", "ry y vgnd 1k", "ry_n y_n vgnd 1k",
        ".model closed_high sw vt=0.9 vh=0.01 ron=100 roff=1e12", ".model closed_low sw vt=-0.9 vh=0.01 ron=100 roff=1e12",
        ".ends kodal_nand2_1"])
    log = simulate(tmp_path, with_models(balance.deck("kodal_nand2_1"), extra=standin))
    found = plan()
    energies = balance.cycle_energies(balance.measures(log, found), found, vdd)
    print(f"plain capacitor: C V^2 = {capacitance * vdd ** 2 * 1e15:.3f} fJ, bench cycles {min(energies):.3f} to {max(energies):.3f} fJ")
    assert energies == pytest.approx([capacitance * vdd ** 2 * 1e15] * 16, rel=0.01)


@pytest.mark.slow
def test_charge_node_and_trapezoid_agree_on_a_known_pulse(tmp_path):
    # A triangle of 1 mA peak and 1 ns base holds 0.5 pC
    deck = "\n".join([
        "* known pulse", "ipulse 0 node pwl(0 0 1n 0 1.5n 1m 2n 0 5n 0)", "vsense node sense 0", "rload sense 0 1k",
        *runs.charge_lines("vsense"), ".tran 10p 5n 0 100p", ".control", "set filetype=ascii", "run", "write pulse.raw i(vsense)",
        "meas tran before find v(q_vsense) at=0.5n", "meas tran after find v(q_vsense) at=3n", ".endc", ".end", ""])
    log = simulate(tmp_path, deck)
    ends = [float(re.search(rf"^{name}\s*=\s*(\S+)", log, re.M)[1]) for name in ("before", "after")]
    integrated = (ends[1] - ends[0]) * runs.CHARGE_FARAD
    time, columns = balance.read_raw(tmp_path / "pulse.raw")
    summed = balance.trapezoid(time, columns["i(vsense)"], 0.5e-9, 3e-9)
    print(f"known pulse 0.5 pC: charge node {integrated:.6e} C, trapezoid {summed:.6e} C")
    assert integrated == pytest.approx(0.5e-12, rel=0.005)
    assert summed == pytest.approx(0.5e-12, rel=0.005)


@pytest.mark.slow
def test_bench_energies_match_a_run_at_a_fifth_of_the_step(tmp_path):
    # Run the extracted kodal_nand2_1 at the bench's step and at 2 ps, each in a folder of its own
    netlist_path = ROOT / "build" / "extracted" / "kodal_nand2_1.spice"
    if not netlist_path.is_file():
        pytest.fail(f"{netlist_path} is missing; write it with signoff extract signoff/kodal.toml kodal_nand2_1")
    found, energies = plan(), {}
    for step in (balance.MAX_STEP_PS, 2):
        folder = tmp_path / f"step_{step}"
        folder.mkdir()
        deck = balance.deck("kodal_nand2_1").replace(f" 0 {balance.MAX_STEP_PS:g}p\n", f" 0 {step:g}p\n")
        log = simulate(folder, with_models(deck, extra=f'.include "{netlist_path}"'))
        energies[step] = balance.cycle_energies(balance.measures(log, found), found, 1.8)
    worst = max(abs(coarse - fine) for coarse, fine in zip(energies[balance.MAX_STEP_PS], energies[2]))
    print(f"largest cycle difference {worst:.4f} fJ; NED {balance.ned(energies[balance.MAX_STEP_PS]):.5f} at "
          f"{balance.MAX_STEP_PS} ps and {balance.ned(energies[2]):.5f} at 2 ps")
    assert worst < 0.05
    assert balance.ned(energies[balance.MAX_STEP_PS]) == pytest.approx(balance.ned(energies[2]), abs=0.0005)


def four_input_gate():
    """A four-input gate on the shared core, Y_N = A1 & A2 | B1 & B2, for timing the bench.

    Its tree is the decision tree on B1, B2, A1 and A2 with inner nodes TX, TZ and TW, and their mirror images
    TXD, TZD and TWD on the other rails, so that it passes the balance check.
    """
    branch = gates.branch
    tree = gates.Tree(
        name="aoi22",
        inputs=("A1", "A2", "B1", "B2"),
        chains=(
            (branch("MB1", "TX", "B1", "TS"), branch("MB2", "TB", "B2", "TX"), branch("MB2N", "TZ", "B2_N", "TX"),
             branch("MB1N", "TZ", "B1_N", "TS"), branch("MA1", "TW", "A1", "TZ"), branch("MA1N", "TA", "A1_N", "TZ"),
             branch("MA2", "TB", "A2", "TW"), branch("MA2N", "TA", "A2_N", "TW")),
            (branch("MDB1", "TXD", "VGND", "TS"), branch("MDB2", "TA", "B2", "TXD"), branch("MDB2N", "TZD", "B2_N", "TXD"),
             branch("MDB1N", "TZD", "VGND", "TS"), branch("MDA1", "TWD", "A1", "TZD"), branch("MDA1N", "TB", "A1_N", "TZD"),
             branch("MDA2", "TA", "A2", "TWD"), branch("MDA2N", "TB", "A2_N", "TWD")),
        ),
        nodes=(("PX", "TX"), ("PZ", "TZ"), ("PW", "TW"), ("PXD", "TXD"), ("PZD", "TZD"), ("PWD", "TWD")),
        mirrors=(("TX", "TXD"), ("TZ", "TZD"), ("TW", "TWD")),
    )
    return gates.Gate("kodal_aoi22_1", tree, ("A1", "A2", "B1", "B2"), about="stand-in for timing the bench")


def test_four_input_stand_in_is_a_working_gate(monkeypatch):
    monkeypatch.setitem(gates.GATES, "kodal_aoi22_1", four_input_gate())
    monkeypatch.setitem(netlist.CELLS, "kodal_aoi22_1", functools.partial(netlist.gate_cell, "kodal_aoi22_1"))
    function = gates.functions("kodal_aoi22_1")["Y_N"]
    for levels in gates.valid_vectors(gates.GATES["kodal_aoi22_1"]):
        wanted = levels["A1"] & levels["A2"] | levels["B1"] & levels["B2"]
        assert characterise.evaluate(function, levels | {"CLK": 1}) == wanted, levels
    found = balance.schedule("kodal_aoi22_1")
    assert len(found.vectors) == 16 and len(found.transitions) == 256
    assert "xaoi22_1 a1 a1_n a2 a2_n b1 b1_n b2 b2_n clk vgnd vgnd vpwr vpwr y y_n kodal_aoi22_1" in balance.deck("kodal_aoi22_1")


@pytest.mark.slow
def test_four_input_tree_runs_through_all_256_transitions(tmp_path, monkeypatch):
    monkeypatch.setitem(gates.GATES, "kodal_aoi22_1", four_input_gate())
    monkeypatch.setitem(netlist.CELLS, "kodal_aoi22_1", functools.partial(netlist.gate_cell, "kodal_aoi22_1"))
    found = balance.schedule("kodal_aoi22_1")
    (tmp_path / "cell.cdl").write_text(netlist.cdl(netlist.cell("kodal_aoi22_1")))
    before = os.times()
    log = simulate(tmp_path, with_models(balance.deck("kodal_aoi22_1"), extra='.include "cell.cdl"'))
    after = os.times()
    seconds = after.children_user + after.children_system - before.children_user - before.children_system
    figures = balance.figures(log, balance.read_raw(tmp_path / balance.RAW_FILE), "kodal_aoi22_1", 1.8)
    print(f"four-input tree at tt: {len(found.transitions)} transitions over {found.stop:g} ns in {seconds:.1f} core-seconds, "
          f"{seconds / len(found.sequence):.3f} a cycle; NED {figures['aoi22_1_ned']:.4f}, "
          f"integration error {figures['integration_error_pct']:.4f}%")
    assert len(found.transitions) == 256
    assert figures["integration_error_pct"] < 0.5


# Energy per transition from a second, separate run

EXTRACTED_AOI21 = ROOT / "build" / "extracted" / "kodal_aoi21_1.spice"
AOI21_PINS = ("A1", "A2", "B1")

# Two transitions of unequal energy at tt, as levels of A1, A2 and B1
HIGH_TRANSITION = ((1, 1, 1), (0, 1, 0))
LOW_TRANSITION = ((0, 1, 0), (1, 1, 0))

# Largest energy difference of the two runs, well under the two transitions' difference
ENERGY_TOLERANCE_FJ = 0.02

# Run the short deck at 2 ps, finer than the bench's step, so that the step adds no error of its own
SECOND_RUN_STEP_PS = 2


def levels_text(vector):
    return "".join(str(level) for level in vector)


def transition_text(transition):
    return f"{'/'.join(AOI21_PINS)} {levels_text(transition[0])} -> {levels_text(transition[1])}"


def subckt_ports(path, name):
    found = re.search(rf"^\.subckt\s+{name}\s+(.*)$", path.read_text(), re.M | re.I)
    if not found:
        pytest.fail(f"{path} has no .subckt {name}")
    return found[1].split()


def integ_deck(sequence, measured, netlist_path):
    """A deck of the extracted cell through the given vectors, on the bench's clock and return-to-zero inputs, with
    a .meas integ of the supply current over each measured cycle and of each rising input's current."""
    def start(cycle):
        return balance.FIRST_EDGE + cycle * balance.PERIOD

    lines = ["* kodal_aoi21_1 energy per transition by .meas integ, a check of the balance bench", ""]
    lines += ["* Supply and clock", "vsupply vpwr 0 {vdd}",
              f"vclk clk 0 pulse(0 {{vdd}} {balance.FIRST_EDGE:g}n {balance.CLOCK_EDGE:g}n {balance.CLOCK_EDGE:g}n "
              f"{balance.PERIOD / 2 - balance.CLOCK_EDGE:g}n {balance.PERIOD:g}n)", ""]

    # Drive each pin high through the cycles whose vector asks for it
    lines.append("* Return-to-zero inputs")
    for index, pin in enumerate(AOI21_PINS):
        for name, wanted in ((pin, 1), (f"{pin}_N", 0)):
            points = ["0 0"]
            for cycle, vector in enumerate(sequence):
                if vector[index] == wanted:
                    rise, release = start(cycle) + balance.INPUT_RISE, start(cycle) + balance.PERIOD / 2 + balance.INPUT_RELEASE
                    points += [f"{rise:g}n 0", f"{rise + balance.INPUT_EDGE:g}n {{vdd}}", f"{release:g}n {{vdd}}",
                               f"{release + balance.INPUT_EDGE:g}n 0"]
            lines.append(f"v{name.lower()} {name.lower()} 0 pwl({' '.join(points)})")

    # Tie the wells to their rails and load both outputs
    nodes = {"VGND": "0", "VNB": "0", "VPWR": "vpwr", "VPB": "vpwr"}
    ports = [nodes.get(port.upper(), port.lower()) for port in subckt_ports(netlist_path, "kodal_aoi21_1")]
    lines += ["", "* The cell", f"xcell {' '.join(ports)} kodal_aoi21_1",
              f"cy y 0 {balance.LOAD_FF:g}f", f"cy_n y_n 0 {balance.LOAD_FF:g}f", ""]
    lines += [f".tran 1p {start(len(sequence)) + 0.5:g}n 0 {SECOND_RUN_STEP_PS:g}p", ""]

    # Count a rising input's charge from its rise to CLK's fall, as the bench does. CLK's fall pulls some charge
    # back through the input gates before the release, and the falling input takes back nearly all the rest.
    lines.append("* Supply charge over each measured cycle, and the charge each rising input delivers")
    for cycle in measured:
        lines.append(f".meas tran supply{cycle} integ i(vsupply) from={start(cycle):g}n to={start(cycle + 1):g}n")
        for index, pin in enumerate(AOI21_PINS):
            name = (pin if sequence[cycle][index] else f"{pin}_N").lower()
            lines.append(f".meas tran input{cycle}_{name} integ i(v{name}) from={start(cycle) + balance.INPUT_RISE:g}n "
                         f"to={start(cycle) + balance.PERIOD / 2:g}n")
    lines += [".end", ""]
    return "\n".join(lines)


def integrals(log, names):
    """{name: value} of the named .meas results, each printed once and a finite number."""
    found = {}
    for name in names:
        values = re.findall(rf"^{name}\s*=\s*(\S+)", log, re.M | re.I)
        if len(values) != 1:
            raise AssertionError(f"the second run printed {name} {len(values)} times, not once")
        if not re.fullmatch(balance.NUMBER, values[0]) or not math.isfinite(float(values[0])):
            raise AssertionError(f"the second run printed {values[0]} for {name}")
        found[name] = float(values[0])
    return found


def energy_mismatches(bench, second, tolerance):
    """[message] of each transition whose second-run energy is missing, not a number, or more than tolerance fJ
    from the bench's."""
    if not bench:
        return ["the bench gave no transitions to compare"]
    found = [f"{transition_text(transition)}: the bench has no such transition" for transition in second if transition not in bench]
    for transition, energy in bench.items():
        other = second.get(transition)
        if other is None or not math.isfinite(other):
            found.append(f"{transition_text(transition)}: the second run gave {other}")
        elif abs(other - energy) > tolerance:
            found.append(f"{transition_text(transition)}: bench {energy:.4f} fJ, second run {other:.4f} fJ, "
                         f"{abs(other - energy):.4f} fJ apart")
    return found


@pytest.mark.slow
def test_bench_energies_match_a_second_run_by_meas_integ(tmp_path):
    if not EXTRACTED_AOI21.is_file():
        pytest.fail(f"{EXTRACTED_AOI21} is missing; make extracts it with signoff extract signoff/kodal.toml kodal_aoi21_1")
    plan = balance.schedule("kodal_aoi21_1")
    chosen = (HIGH_TRANSITION, LOW_TRANSITION)

    # Give each transition the two cycles that lead up to it in the bench
    sequence, measured = [], {}
    for transition in chosen:
        number = plan.transitions.index(transition)
        at = plan.cycles[number][1]
        assert plan.sequence[at - 1:at + 1] == transition
        sequence += plan.sequence[at - 2:at + 1]
        measured[transition] = (number, len(sequence) - 1)
    print(f"second run measures cycles {', '.join(str(cycle) for _, cycle in measured.values())} of {len(sequence)}")

    # Run the whole bench deck and the short deck side by side
    folders = {name: tmp_path / name for name in ("bench", "integ")}
    for folder in folders.values():
        folder.mkdir()
    # Run the bench at the second run's step, so that the two differ in their bookkeeping and not in their steps,
    # which test_bench_energies_match_a_run_at_a_fifth_of_the_step compares on its own
    committed = balance.deck_path("kodal_aoi21_1", ROOT).read_text()
    stepped = committed.replace(f" 0 {balance.MAX_STEP_PS:g}p\n", f" 0 {SECOND_RUN_STEP_PS:g}p\n")
    assert stepped != committed, "the bench deck's transient line has no maximum step to replace"
    bench_deck = with_models(stepped, extra=f'.include "{EXTRACTED_AOI21}"')
    second_deck = with_models(integ_deck(sequence, [cycle for _, cycle in measured.values()], EXTRACTED_AOI21),
                              extra=f'.include "{EXTRACTED_AOI21}"')
    print(f"running {len(plan.transitions)} transitions of the bench and {len(sequence)} cycles of the second run")
    began = os.times()
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        runs_of = [pool.submit(clean_run, folders[name], deck) for name, deck in (("bench", bench_deck), ("integ", second_deck))]
        bench_log, second_log = (future.result() for future in runs_of)
    ended = os.times()
    print(f"runs took {ended.elapsed - began.elapsed:.1f} s, {ended.children_user - began.children_user:.1f} core-seconds")

    # Turn each run's charges into energies
    vdd = 1.8
    bench_energies = balance.cycle_energies(balance.measures(bench_log, plan), plan, vdd)
    bench, second = {}, {}
    for transition, (number, cycle) in measured.items():
        rising = [(pin if transition[1][index] else f"{pin}_N").lower() for index, pin in enumerate(AOI21_PINS)]
        names = [f"supply{cycle}", *(f"input{cycle}_{pin}" for pin in rising)]
        charges = integrals(second_log, names)
        bench[transition] = bench_energies[number]
        second[transition] = -vdd * sum(charges.values()) * 1e15

    # Report and compare
    for transition in chosen:
        print(f"{transition_text(transition)}: bench {bench[transition]:.4f} fJ, second run {second[transition]:.4f} fJ, "
              f"difference {second[transition] - bench[transition]:+.4f} fJ")
    apart = abs(bench[HIGH_TRANSITION] - bench[LOW_TRANSITION])
    print(f"the two transitions lie {apart:.3f} fJ apart; tolerance {ENERGY_TOLERANCE_FJ} fJ")
    assert apart > 20 * ENERGY_TOLERANCE_FJ, "the chosen transitions lie too close for a swap to show; choose others"
    assert energy_mismatches(bench, second, ENERGY_TOLERANCE_FJ) == []


AGREED = {HIGH_TRANSITION: 132.816, LOW_TRANSITION: 129.319}


@pytest.mark.parametrize("second", [
    AGREED,
    {HIGH_TRANSITION: 132.816 + 0.019, LOW_TRANSITION: 129.319 - 0.019},
])
def test_energy_comparison_passes_within_its_tolerance(second):
    assert energy_mismatches(AGREED, second, ENERGY_TOLERANCE_FJ) == []


@pytest.mark.parametrize("second, count", [
    ({HIGH_TRANSITION: 129.319, LOW_TRANSITION: 132.816}, 2),
    ({HIGH_TRANSITION: 2 * 132.816, LOW_TRANSITION: 129.319}, 1),
    ({HIGH_TRANSITION: 132.816, LOW_TRANSITION: 2 * 129.319}, 1),
    ({HIGH_TRANSITION: 132.816 + 0.021, LOW_TRANSITION: 129.319}, 1),
    ({HIGH_TRANSITION: 132.816, LOW_TRANSITION: 129.319 - 0.021}, 1),
    ({HIGH_TRANSITION: 132.816}, 1),
    ({HIGH_TRANSITION: 132.816, LOW_TRANSITION: math.nan}, 1),
    ({**AGREED, ((0, 0, 0), (0, 0, 0)): 129.905}, 1),
])
def test_energy_comparison_reports_each_mismatch(second, count):
    found = energy_mismatches(AGREED, second, ENERGY_TOLERANCE_FJ)
    print("\n".join(found))
    assert len(found) == count


def test_energy_comparison_without_bench_energies_fails():
    assert energy_mismatches({}, AGREED, ENERGY_TOLERANCE_FJ) != []


@pytest.mark.parametrize("log, words", [
    ("supply2 = -6.28e-14\n", "input2_a2 0 times"),
    ("supply2 = -6.28e-14\ninput2_a2 = failed\n", "printed failed for input2_a2"),
    ("supply2 = nan\ninput2_a2 = -5.3e-15\n", "printed nan for supply2"),
    ("supply2 = -6.28e-14\nsupply2 = -6.28e-14\ninput2_a2 = -5.3e-15\n", "supply2 2 times"),
])
def test_missing_or_garbled_integral_fails(log, words):
    with pytest.raises(AssertionError, match=words):
        integrals(log, ["supply2", "input2_a2"])


def test_integ_deck_measures_each_rising_input_of_a_measured_cycle(tmp_path):
    netlist_path = tmp_path / "cell.spice"
    netlist_path.write_text(".subckt kodal_aoi21_1 A1 A1_N A2 A2_N B1 B1_N CLK VGND VNB VPB VPWR Y Y_N\n.ends\n")
    deck = integ_deck([(0, 0, 1), (1, 1, 1), (0, 1, 0)], [2], netlist_path)
    assert "xcell a1 a1_n a2 a2_n b1 b1_n clk 0 0 vpwr vpwr y y_n kodal_aoi21_1" in deck
    assert ".meas tran supply2 integ i(vsupply) from=11n to=16n" in deck
    assert sorted(re.findall(r"input2_(\w+) integ", deck)) == ["a1_n", "a2", "b1_n"]
    assert ".meas tran input2_a2 integ i(va2) from=11.1n to=13.5n" in deck


# Sense stage trials against a DC sweep

def stage_deck(lines):
    """A deck that holds only a stage copy and runs the bench's trials on it, then sweeps its input at DC."""
    return "\n".join(["* stage trials", *lines, ".control", *balance.stage_search(), 'echo "stage_switch = $stage_switch"',
                      "dc VSTAGE_SWEEP 0 2 1m", "let stage_high = 0.9 * v(stage_supply)[0]",
                      "meas dc stage_dc when v(stage_dc_out)=$&stage_high fall=1", ".endc", ".end", ""])


@pytest.mark.slow
def test_trials_find_a_plain_inverter_where_its_dc_curve_crosses(tmp_path):
    # Swap the foot for a wire, so the copy is a static inverter, and sweep a second copy of it at DC
    lines = [line for line in balance.stage_lines("kodal_nand2_1") if not line.startswith("XSTAGE_F")]
    lines = [line.replace("stage_node", "vgnd") for line in lines]
    pfet, nfet, _ = balance.output_stage("kodal_nand2_1")
    lines += ["VGND vgnd 0 0", f"XDC_P stage_dc_out stage_dc_in stage_supply stage_supply {pfet.model} w={pfet.width:g} l={pfet.length:g}",
              f"XDC_N stage_dc_out stage_dc_in vgnd vgnd {nfet.model} w={nfet.width:g} l={nfet.length:g}",
              "VSTAGE_SWEEP stage_dc_in 0 0"]
    log = clean_run(tmp_path, with_models(stage_deck(lines)))
    trial = float(re.search(r"^stage_switch = (\S+)", log, re.M)[1])
    swept = float(re.search(r"^stage_dc\s*=\s*(\S+)", log, re.M)[1])
    print(f"plain inverter: trials {trial * 1000:.1f} mV, DC sweep {swept * 1000:.1f} mV")
    assert trial == pytest.approx(swept, abs=0.005)


@pytest.mark.slow
def test_trials_place_the_footed_stage_a_threshold_under_the_supply(tmp_path):
    # The foot stays open while the copy evaluates, so only a rail a threshold under VDD turns the pfet on
    lines = balance.stage_lines("kodal_nand2_1") + ["VGND vgnd 0 0", "VSTAGE_SWEEP stage_dc_in 0 0", "RDC stage_dc_in stage_dc_out 1"]
    deck = stage_deck(lines).replace('meas dc stage_dc when v(stage_dc_out)=$&stage_high fall=1', "")
    log = clean_run(tmp_path, with_models(deck))
    trial = float(re.search(r"^stage_switch = (\S+)", log, re.M)[1])
    print(f"footed stage at tt: switches below {trial * 1000:.1f} mV")
    assert 0.5 < 1.8 - trial < 1.0


# Swing margin of a flip-flop's two stages

def test_flip_flop_bench_copies_each_stage_that_its_rails_drive():
    deck = balance.deck("kodal_dff_1")
    cell = netlist.cell("kodal_dff_1")
    found = {name: (model, float(width), float(length)) for name, model, width, length in
             re.findall(r"(?m)^(XSTAGE1?_[PNF]) \S+ \S+ \S+ \S+ (\S+) w=([\d.]+) l=([\d.]+)", deck)}
    drawn = {"XSTAGE_P": "PY", "XSTAGE_N": "NY", "XSTAGE_F": "FY", "XSTAGE1_P": "PQC", "XSTAGE1_N": "NQC"}
    print("stage copies:", ", ".join(found))
    assert sorted(found) == sorted(drawn)
    for copy, name in drawn.items():
        device = cell.device(name)
        assert found[copy] == (device.model, device.width, device.length)


@pytest.mark.slow
@pytest.mark.parametrize("switches, rails, margin, highest", [
    ((1.0, 0.8), (0.5, 0.6), 200.0, 0.6),
    ((0.8, 1.0), (0.6, 0.5), 200.0, 0.6),
    ((1.0, 0.8), (0.75, 0.5), 250.0, 0.75),
    ((0.8, 1.0), (0.5, 0.75), 250.0, 0.75),
])
def test_margin_is_the_least_over_the_stages_in_either_order(tmp_path, switches, rails, margin, highest):
    # Give each rail its own stage, so that the least margin and the highest rail come from different rails
    lines = ["* margin", "rload node 0 1", ".op", ".control", f'set stage_switch = "{switches[0]}"', f'set stage1_switch = "{switches[1]}"']
    lines += [f"let cell_rail0_{place} = {level}" for place, level in enumerate(rails)]
    lines += balance.margin_lines("cell", [("cell_rail0_0", 0), ("cell_rail0_1", 1)]) + [".endc", ".end", ""]
    log = clean_run(tmp_path, "\n".join(lines))
    found = {name: float(value) for name, value in re.findall(r"^(cell_\w+)\s*=\s*(\S+)", log, re.M)}
    print(f"switches {switches}, rails {rails}: {found}")
    assert found["cell_swing_margin_mv"] == pytest.approx(margin)
    assert found["cell_highest_rail"] == pytest.approx(highest)


# Flip-flops driven by cells of the family

@pytest.mark.parametrize("name", ["kodal_dff_1", "kodal_dffs_1"])
def test_flip_flop_bench_has_a_copy_for_each_driver(name):
    print(f"balance: {name} runs once from each driver, each copy and driver on a supply of its own")
    copies = balance.plans(name)
    assert [plan.driver for plan in copies] == list(balance.DRIVERS)
    deck = balance.deck(name)
    for plan in copies:
        assert f"\n{plan.supply} vpwr_from_{plan.driver} 0 {{vdd}}" in deck
        assert f"\nVDRIVER_FROM_{plan.driver.upper()} driver_supply_from_{plan.driver} 0 {{vdd}}" in deck
        assert f"\nVD_FROM_{plan.driver.upper()} d_from_{plan.driver} driven_from_{plan.driver} 0\n" in deck
        assert f"\nVD_N_FROM_{plan.driver.upper()} d_n_from_{plan.driver} driven_n_from_{plan.driver} 0\n" in deck
        driver = next(line for line in deck.splitlines() if line.startswith(f"xdriver_from_{plan.driver} "))
        assert driver.split()[-1] == balance.DRIVERS[plan.driver]
        assert f"vpwr_from_{plan.driver}" not in driver


def test_gate_bench_has_one_copy_from_ideal_sources():
    copies = balance.plans("kodal_nand2_1")
    assert [plan.driver for plan in copies] == [""]
    assert "xdriver" not in balance.deck("kodal_nand2_1")


def test_unknown_driver_is_refused():
    with pytest.raises(balance.BalanceError, match="no driver"):
        balance.schedule("kodal_dff_1", "nokit")


def test_flip_flop_driver_takes_the_next_vector_while_clock_is_high():
    print("balance: the driving flip-flop's D changes 0.1 ns after the CLK rise of the cycle before the one it shows")
    plan = balance.schedule("kodal_dff_1", "dff")
    line = next(line for line in balance.deck("kodal_dff_1").splitlines() if line.startswith("VDRIVER_D_FROM_DFF "))
    points = line.split("PWL(")[1].rstrip(")").split()
    times = [float(points[at].rstrip("n")) for at in range(2, len(points), 2)]
    changes = [at for at in range(1, len(plan.sequence)) if plan.sequence[at] != plan.sequence[at - 1]]
    expected = []
    for at in changes:
        moment = plan.cycle_start(at - 1) + balance.INPUT_RISE
        expected += [moment, moment + balance.INPUT_EDGE]
    assert times == pytest.approx(expected)
    assert points[1] == ("{vdd}" if plan.sequence[0][0] else "0")


def test_gate_driver_holds_a_high_and_takes_the_pair_on_b():
    deck = balance.deck("kodal_dff_1")
    driver = next(line for line in deck.splitlines() if line.startswith("xdriver_from_gate ")).split()
    ports = dict(zip(netlist.cell("kodal_nand2_1").ports, driver[1:-1]))
    assert ports["A"] == ports["VPWR"] == "driver_supply_from_gate" and ports["A_N"] == "vgnd"
    assert (ports["Y_N"], ports["Y"]) == ("driven_from_gate", "driven_n_from_gate")


FIGURES = {"ned": 0.03, "nsd": 0.012, "energy_fj": 120.0, "evaluation_current_ua": 50.0, "highest_rail": 0.6, "swing_margin_mv": 300.0}


@pytest.mark.parametrize("order", [("from_dff", "from_gate"), ("from_gate", "from_dff")])
def test_combined_figures_take_the_worse_copy_in_either_order(order):
    print(f"balance: the cell's figures take the worse copy, copies in the order {order}")
    worse = {"ned": 0.04, "nsd": 0.0151, "energy_fj": 122.0, "evaluation_current_ua": 55.0, "highest_rail": 0.7, "swing_margin_mv": 99.0}
    found = {f"dff_1_{order[0]}_{key}": value for key, value in FIGURES.items()}
    found |= {f"dff_1_{order[1]}_{key}": value for key, value in worse.items()}
    result = balance.combined("kodal_dff_1", found, [f"dff_1_{prefix}" for prefix in order])
    assert result == {"dff_1_ned": 0.04, "dff_1_nsd": 0.0151, "dff_1_energy_fj": 121.0, "dff_1_evaluation_current_ua": 55.0,
                      "dff_1_highest_rail": 0.7, "dff_1_swing_margin_mv": 99.0}


def test_combined_figures_refuse_a_missing_copy_figure():
    found = {f"dff_1_from_dff_{key}": value for key, value in FIGURES.items()}
    with pytest.raises(balance.BalanceError, match="gave no dff_1_from_gate_ned"):
        balance.combined("kodal_dff_1", found, ["dff_1_from_dff", "dff_1_from_gate"])


def test_bench_commands_print_figures_as_signoff_reads_them(capsys):
    assert runs.print_figures({"nand2_1_ned": 0.0123456789, "wrong_captures": 0}) == 0
    assert capsys.readouterr().out == "nand2_1_ned = 0.0123457\nwrong_captures = 0\n"


def test_bench_commands_need_the_corner(monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "ss")
    assert runs.signoff_corner(balance.BalanceError) == "ss"
    monkeypatch.delenv("SIGNOFF_CORNER")
    with pytest.raises(balance.BalanceError, match="SIGNOFF_CORNER not set"):
        runs.signoff_corner(balance.BalanceError)
