"""Characteriser tests"""

import os
import re
import subprocess
from pathlib import Path

import pytest

from kodal import characterise, liberty, netlist

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
LIBRARY = ROOT / "lib" / "kodal_tt.lib"
EXTRACTED = ROOT / "build" / "extracted" / "kodal_nand2_1.spice"
NETLIST = EXTRACTED if EXTRACTED.is_file() else ROOT / "cdl" / "kodal_nand2_1.cdl"
RESOLUTION = 2 * characterise.BRACKET / 2 ** characterise.BISECTION_STEPS


# Reading ngspice output

def test_clean_output_gives_each_value():
    values = characterise.measured((CASES / "ngspice_clean.txt").read_text(), ["rise_delay", "rise_slew"])
    assert values == {"rise_delay": pytest.approx(4.812345e-10), "rise_slew": pytest.approx(1.0234e-10)}


@pytest.mark.parametrize("case, words", [
    ("ngspice_failed.txt", "failed"),
    ("ngspice_nan.txt", "nan"),
    ("ngspice_garbled.txt", "printed"),
    ("ngspice_aborted.txt", "Timestep too small"),
])
def test_bad_output_fails(case, words):
    with pytest.raises(characterise.CharacteriseError, match=words):
        characterise.measured((CASES / case).read_text(), ["rise_delay", "rise_slew"])


def test_missing_measure_fails():
    with pytest.raises(characterise.CharacteriseError, match="no value for fall_delay"):
        characterise.measured((CASES / "ngspice_clean.txt").read_text(), ["rise_delay", "fall_delay"])


# Picking among side states

@pytest.mark.parametrize("states", [[(0.31, 0.12), (0.47, 0.09)], [(0.47, 0.09), (0.31, 0.12)]])
def test_slowest_side_state_sets_the_delay(states):
    assert characterise.slowest(states) == (0.47, 0.09)


@pytest.mark.parametrize("limits", [[-0.25, -0.17], [-0.17, -0.25]])
def test_worst_limit_is_the_greatest(limits):
    assert characterise.worst(limits) == -0.17


# Setup and hold bisection

@pytest.mark.parametrize("limit", [-0.2137, 0.0412, 0.93])
def test_setup_bisection_ends_just_inside_the_limit(limit):
    def passes(offset):
        return offset <= limit

    found = characterise.bisect(passes, passing_early=True)
    assert passes(found)
    assert not passes(found + RESOLUTION * 3)
    assert limit - found < RESOLUTION * 3


@pytest.mark.parametrize("limit", [0.3071, -0.0903, -1.2])
def test_hold_bisection_ends_just_inside_the_limit(limit):
    def passes(offset):
        return offset >= limit

    found = characterise.bisect(passes, passing_early=False)
    assert passes(found)
    assert not passes(found - RESOLUTION * 3)
    assert found - limit < RESOLUTION * 3


def test_bisection_takes_six_steps_after_its_bracket():
    offsets = []

    def passes(offset):
        offsets.append(offset)
        return offset <= 0.1

    characterise.bisect(passes, passing_early=True)
    assert len(offsets) == 2 + characterise.BISECTION_STEPS


@pytest.mark.parametrize("passing_early", [True, False])
def test_bracket_that_never_passes_fails(passing_early):
    with pytest.raises(characterise.CharacteriseError, match="no bracket"):
        characterise.bisect(lambda offset: False, passing_early=passing_early)


@pytest.mark.parametrize("passing_early", [True, False])
def test_limit_in_the_wrong_sense_fails(passing_early):
    def passes(offset):
        return (offset > 0.2) == passing_early

    with pytest.raises(characterise.CharacteriseError, match="works at"):
        characterise.bisect(passes, passing_early=passing_early)


@pytest.mark.parametrize("passing_early, end", [(True, characterise.WIDER_BRACKET), (False, -characterise.WIDER_BRACKET)])
def test_limit_beyond_the_bracket_gives_its_demanding_end(passing_early, end):
    assert characterise.bisect(lambda offset: True, passing_early=passing_early) == end


def test_side_states_follow_the_function():
    cell = characterise.cell_logic(netlist.cell("kodal_nand2_1"))
    assert len(cell.clock_states("Y")) == 4 and len(cell.clock_states("Y_N")) == 1
    assert len(cell.input_states("B_N", "Y")) == 3
    assert cell.input_states("A", "Y") == []
    assert cell.race_states("A") == [{"A": 0, "A_N": 1, "B": 1, "B_N": 0}]


# Bad input

def test_unknown_model_fails():
    with pytest.raises(characterise.CharacteriseError, match="sky130_fd_pr__nfet_01v8_lvt"):
        characterise.subcircuit_ports(CASES / "unknown_model.spice", "kodal_nand2_1")


def test_missing_netlist_leaves_no_library(tmp_path, capsys):
    code = characterise.main(["--corner", "tt", "--netlist", str(tmp_path / "none.spice"), "--out", str(tmp_path / "lib"),
                              "--width", "kodal_nand2_1=4.6", "kodal_nand2_1"])
    assert code == 1
    assert "does not exist" in capsys.readouterr().err
    assert not (tmp_path / "lib").exists() or not any((tmp_path / "lib").iterdir())


# Against a second ngspice run

def table_entry(pin, related, timing_type, kind, row, column):
    cell = liberty.read(LIBRARY).first("cell", "kodal_nand2_1")
    for timing in cell.first("pin", pin).all("timing"):
        if timing.get("related_pin") == related and timing.get("timing_type") == timing_type:
            return liberty.read_table(timing.first(kind))[2][row][column]
    raise AssertionError(f"no {kind} from {related} to {pin}")


def simulate(tmp_path, body):
    """The printed values of a plain deck at tt, run with one thread."""
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    deck = tmp_path / "check.sp"
    deck.write_text(f"* second run\n.lib \"{models}\" tt\n.include \"{NETLIST}\"\n.temp 25\n{body}\n.end\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    return {name.lower(): float(value) for name, value in re.findall(r"^(\w+)\s*=\s*([-+\d.e]+)", done.stdout, re.M)}


def instance(name, levels, clock, loads):
    """A cell between its own sources: levels for each input, clock as PWL points."""
    nodes = {pin: f"{pin.lower()}_{name}" for pin in ("A", "A_N", "B", "B_N", "CLK", "Y", "Y_N")}
    lines = [f"v{pin.lower()}_{name} {nodes[pin]} 0 {value}" for pin, value in levels.items()]
    lines.append(f"vclk_{name} {nodes['CLK']} 0 pwl({clock})")
    lines += [f"c{pin.lower()}_{name} {nodes[pin]} 0 {loads}" for pin in ("Y", "Y_N")]
    ports = " ".join(nodes.get(port, {"VGND": "0", "VNB": "0", "VPB": "vdd", "VPWR": "vdd"}.get(port)) for port in netlist.cell("kodal_nand2_1").ports)
    lines.append(f"x{name} {ports} kodal_nand2_1")
    return lines


@pytest.mark.slow
def test_clock_to_y_delay_matches_a_second_run(tmp_path):
    stated = table_entry("Y", "CLK", "combinational", "cell_rise", 2, 2)
    slew, load = characterise.SLEWS[2], characterise.LOADS[2]
    full = slew / 0.6
    clock = f"0 0 1n 0 {1 + full:.6g}n 1.8 20n 1.8"
    # Raise Y from each state, the one with A null among them
    states = {"p": (1, 0, 0, 1), "q": (0, 1, 1, 0), "r": (0, 1, 0, 1), "s": (0, 0, 0, 1)}
    lines = ["vvdd vdd 0 1.8"]
    for name, bits in states.items():
        levels = {pin: 1.8 * bit for pin, bit in zip(("A", "A_N", "B", "B_N"), bits)}
        lines += instance(name, levels, clock, f"{load}p")
    lines += [".control", "tran 1p 6n 0 5p"]
    lines += [f"meas tran delay_{name} trig v(clk_{name}) val=0.9 rise=1 targ v(y_{name}) val=0.9 rise=1" for name in states]
    lines += ["quit", ".endc"]
    values = simulate(tmp_path, "\n".join(lines))
    slowest = max(values[f"delay_{name}"] for name in states) * 1e9
    print(f"CLK to Y at slew {slew} ns and load {load} pF: Liberty {stated:.4f} ns, second run {slowest:.4f} ns")
    assert stated == pytest.approx(slowest, rel=0.1)


@pytest.mark.slow
def test_setup_of_a_matches_a_second_run(tmp_path):
    setup = table_entry("A", "CLK", "setup_rising", "rise_constraint", 0, 0)
    slew = characterise.CONSTRAINT_SLEWS[0]
    full = slew / 0.6
    edge = 3.0
    clock = f"0 0 {edge - full / 2:.6g}n 0 {edge + full / 2:.6g}n 1.8 20n 1.8"
    offsets = {"early": -setup - 0.01, "late": -setup + 3 * RESOLUTION}
    lines = ["vvdd vdd 0 1.8"]
    for name, offset in offsets.items():
        swap = edge + offset
        rising = f"pwl(0 0 {swap - full / 2:.6g}n 0 {swap + full / 2:.6g}n 1.8 20n 1.8)"
        falling = f"pwl(0 1.8 {swap - full / 2:.6g}n 1.8 {swap + full / 2:.6g}n 0 20n 0)"
        lines += instance(name, {"A": rising, "A_N": falling, "B": 1.8, "B_N": 0}, clock, f"{characterise.LOADS[0]}p")
    lines += [".control", "tran 1p 8n 0 5p"]
    for name in offsets:
        lines += [f"meas tran right_{name} find v(y_n_{name}) at=7.9n", f"meas tran wrong_{name} max v(y_{name}) from=0 to=8n"]
    lines += ["quit", ".endc"]
    values = simulate(tmp_path, "\n".join(lines))
    print(f"setup of A rising: Liberty {setup:.4f} ns; second run {values}")
    assert values["right_early"] > 0.9 * 1.8 and values["wrong_early"] < 0.5 * 1.8
    assert not (values["right_late"] > 0.9 * 1.8 and values["wrong_late"] < 0.5 * 1.8)


@pytest.mark.slow
def test_hold_of_a_matches_a_second_run(tmp_path):
    hold = table_entry("A", "CLK", "hold_falling", "rise_constraint", 0, 0)
    slew = characterise.CONSTRAINT_SLEWS[0]
    full = slew / 0.6
    fall = 4.0
    clock = f"0 0 {0.5 - full / 2:.6g}n 0 {0.5 + full / 2:.6g}n 1.8 {fall - full / 2:.6g}n 1.8 {fall + full / 2:.6g}n 0 20n 0"
    # Evaluate Y from A_N and B, then swap A in after the CLK fall, or not at all
    offsets = {"none": 15.0, "late": hold + 0.03, "early": hold / 2 if hold > 0.06 else hold - 0.1}
    lines = ["vvdd vdd 0 1.8"]
    for name, offset in offsets.items():
        swap = fall + offset
        rising = f"pwl(0 0 {swap - full / 2:.6g}n 0 {swap + full / 2:.6g}n 1.8 20n 1.8)"
        falling = f"pwl(0 1.8 {swap - full / 2:.6g}n 1.8 {swap + full / 2:.6g}n 0 20n 0)"
        lines += instance(name, {"A": rising, "A_N": falling, "B": 1.8, "B_N": 0}, clock, f"{characterise.LOADS[0]}p")
    lines += [".control", "tran 1p 7n 0 5p"]
    for name in offsets:
        lines += [f"meas tran fall_{name} when v(y_{name})=0.9 td=3n fall=1", f"meas tran other_{name} max v(y_n_{name}) from=0 to=7n"]
    lines += ["quit", ".endc"]
    values = simulate(tmp_path, "\n".join(lines))
    undisturbed = values["fall_none"]
    slack = max(5e-12, 0.05 * (undisturbed - fall * 1e-9))
    print(f"hold of A rising to CLK falling: Liberty {hold:.4f} ns; second run {values}")

    def keeps(name):
        return values[f"fall_{name}"] >= undisturbed - slack and values[f"other_{name}"] < 0.9

    assert keeps("late")
    assert not keeps("early")
