"""Characteriser tests"""

import os
import re
import subprocess
from pathlib import Path

import pytest

from kodal import characterise, gates, liberty, models, netlist, runs

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
# Views under test: the committed ones, or those of another folder that holds lib/ and verilog/
VIEWS = Path(os.environ.get("KODAL_VIEWS", ROOT))
LIBRARY = VIEWS / "lib" / "kodal_tt.lib"


def netlist_of(name):
    extracted = ROOT / "build" / "extracted" / f"{name}.spice"
    return extracted if extracted.is_file() else ROOT / "cdl" / f"{name}.cdl"


NETLIST = netlist_of("kodal_nand2_1")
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


TROUBLE_LINES = (CASES / "ngspice_trouble_lines.txt").read_text().splitlines()


@pytest.mark.parametrize("line", TROUBLE_LINES)
def test_each_ngspice_failure_is_refused(line):
    """The characteriser and the bench runs refuse the same ngspice messages."""
    text = (CASES / "ngspice_clean.txt").read_text() + line + "\n"
    print(f"log ending in {line!r}")
    assert runs.trouble(text) == line.strip()
    with pytest.raises(characterise.CharacteriseError, match="ngspice"):
        characterise.measured(text, ["rise_delay", "rise_slew"])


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
    assert not passes(found + RESOLUTION)
    assert limit - found < RESOLUTION


@pytest.mark.parametrize("limit", [0.3071, -0.0903, -1.2])
def test_hold_bisection_ends_just_inside_the_limit(limit):
    def passes(offset):
        return offset >= limit

    found = characterise.bisect(passes, passing_early=False)
    assert passes(found)
    assert not passes(found - RESOLUTION)
    assert found - limit < RESOLUTION


def test_bisection_takes_six_steps_after_its_bracket():
    offsets = []

    def passes(offset):
        offsets.append(offset)
        return offset <= 0.1

    characterise.bisect(passes, passing_early=True)
    assert len(offsets) == 2 + characterise.BISECTION_STEPS


@pytest.mark.parametrize("limit, brackets, more", [(0.93, 2, 2), (-2.2, 3, 3)])
def test_wider_bracket_is_halved_to_the_first_brackets_step(limit, brackets, more):
    offsets = []

    def passes(offset):
        offsets.append(offset)
        return offset >= limit

    found = characterise.bisect(passes, passing_early=False, widest=characterise.WIDEST_BRACKET)
    print(f"limit {limit}: {found:.4f} after {len(offsets)} runs")
    assert len(offsets) == 2 * brackets + characterise.BISECTION_STEPS + more
    assert 0 <= found - limit < RESOLUTION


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


# Searches that start from a neighbouring limit

class CountingLimit:
    """passes(offset) of a setup or hold whose limit lies at the given offset, counting its runs."""

    def __init__(self, limit, passing_early):
        self.limit, self.passing_early, self.offsets = limit, passing_early, []

    def __call__(self, offset):
        self.offsets.append(offset)
        return offset <= self.limit if self.passing_early else offset >= self.limit


@pytest.mark.parametrize("passing_early", [True, False])
@pytest.mark.parametrize("shift", [0.0, 0.02, -0.02])
def test_guess_near_the_limit_takes_four_runs(passing_early, shift):
    limit = 0.2137
    passes = CountingLimit(limit, passing_early)
    found = characterise.bisect(passes, passing_early, guess=(limit + shift, characterise.CLOSE))
    print(f"limit {limit} ns, guess {shift:+} ns off: {found:.4f} ns after {len(passes.offsets)} runs")
    assert passes(found)
    assert abs(found - limit) <= RESOLUTION
    assert len(passes.offsets) == 2 + 2 + 1


@pytest.mark.parametrize("passing_early", [True, False])
@pytest.mark.parametrize("side", [1, -1])
def test_guess_just_off_the_limit_moves_its_bracket(passing_early, side):
    limit = -0.3071
    near = characterise.CLOSE
    passes = CountingLimit(limit, passing_early)

    # The limit lies just past the bracket's end, on either side
    found = characterise.bisect(passes, passing_early, guess=(limit - side * (near + 0.001), near))
    print(f"limit {limit} ns, just past the {'upper' if side > 0 else 'lower'} end: {found:.4f} ns after {len(passes.offsets)} runs")
    assert passes(found)
    assert abs(found - limit) <= RESOLUTION
    assert len(passes.offsets) == 3 + 2 + 1


@pytest.mark.parametrize("passing_early", [True, False])
def test_guess_far_from_the_limit_ends_in_the_full_search(passing_early):
    limit = 0.41
    guided, plain = CountingLimit(limit, passing_early), CountingLimit(limit, passing_early)
    found = characterise.bisect(guided, passing_early, guess=(-0.4, characterise.CLOSE))
    print(f"limit {limit} ns from a guess at -0.4 ns: {found:.4f} ns after {len(guided.offsets)} runs")
    assert found == characterise.bisect(plain, passing_early)
    assert len(guided.offsets) == 2 + characterise.STRETCHES + len(plain.offsets)


@pytest.mark.parametrize("passing_early", [True, False])
def test_guess_of_a_limit_in_the_wrong_sense_fails(passing_early):
    def passes(offset):
        return (offset > 0.2) == passing_early

    with pytest.raises(characterise.CharacteriseError, match="works at"):
        characterise.bisect(passes, passing_early, guess=(0.2, characterise.CLOSE))


def test_guesses_follow_the_table_order():
    first = {1: [[-0.30, -0.40], [-0.35, None]]}
    assert characterise.constraint_guesses({1: [[None, None], [None, None]]}, 1, 0, 0) is None
    assert characterise.constraint_guesses(first, 1, 0, 1) == (-0.30, characterise.NEAR)
    assert characterise.constraint_guesses(first, 1, 1, 1) == (pytest.approx(-0.45), characterise.CLOSE)
    both = {1: [[-0.30, -0.40], [-0.35, -0.45]], 0: [[-0.25, None], [None, None]]}
    assert characterise.constraint_guesses(both, 0, 0, 0) == (-0.30, characterise.NEAR)
    assert characterise.constraint_guesses(both, 0, 1, 1) == (pytest.approx(-0.40), characterise.CLOSE)


def test_run_with_nothing_switching_is_made_once():
    class Holder:
        settled = {}

    calls = []
    for _ in range(3):
        assert characterise.settled(Holder, ("sampling", "Q", 0.05), lambda: calls.append(1) or 0.3) == 0.3
    assert len(calls) == 1


# Side states pruned at the probe points

def delays_run(table):
    """run(case, row, column) that gives each case's rise and fall delay from a table of {case: (rise, fall)} by point,
    and counts the runs at each point."""
    counted = {}

    def run(case, row, column):
        counted[row, column] = counted.get((row, column), 0) + 1
        rise, fall = table(case, row, column)
        return {"rise": (rise, 0.1), "fall": (fall, 0.1), "rise_power": case * 1.0, "fall_power": 0.0}

    return run, counted


@pytest.mark.parametrize("cases", [[0, 1], [1, 0]])
def test_states_slowest_on_either_edge_are_both_kept(cases):
    def table(case, row, column):
        return (0.5, 0.4) if case == 0 else (0.4, 0.5)

    run, counted = delays_run(table)
    found, kept = characterise.side_state_runs(cases, ("rise", "fall"), run)
    tables = characterise.clock_tables(found, kept)
    assert sorted(cases[index] for index in kept) == [0, 1]
    assert tables["rise"][1][3] == (0.5, 0.1) and tables["fall"][3][1] == (0.5, 0.1)
    assert all(count == 2 for count in counted.values())


@pytest.mark.parametrize("gap, kept_count", [(characterise.TIE * 0.9, 1), (characterise.TIE * 1.1, 2)])
def test_state_within_the_tie_adds_nothing(gap, kept_count):
    # Case 1 is slowest at the middle probe only, by a hair under or just over the tie
    def table(case, row, column):
        return (0.5 + (gap if case == 1 and (row, column) == (2, 2) else 0.0), 0.3)

    run, counted = delays_run(table)
    found, kept = characterise.side_state_runs([0, 1], ("rise", "fall"), run)
    assert len(kept) == kept_count
    assert counted[1, 1] == kept_count


def test_energy_is_the_mean_of_the_kept_states():
    def table(case, row, column):
        return (0.5 if case == 2 else 0.4, 0.3)

    run, _ = delays_run(table)
    found, kept = characterise.side_state_runs([0, 1, 2], ("rise", "fall"), run)
    tables = characterise.clock_tables(found, kept)
    assert [0, 1, 2][kept[0]] == 2 and len(kept) == 1
    assert tables["rise_power"][0][0] == 2.0 and tables["rise_power"][1][1] == 2.0


@pytest.mark.xfail(reason="listed miss: a side state that is slowest only between the probe points is not run there, "
                          "so the table gives the kept state's delay at that point", strict=True)
def test_state_slowest_only_between_probes_sets_the_delay():
    def table(case, row, column):
        return (0.6 if case == 1 and (row, column) == (1, 3) else 0.5, 0.3)

    run, _ = delays_run(table)
    found, kept = characterise.side_state_runs([0, 1], ("rise", "fall"), run)
    assert characterise.clock_tables(found, kept)["rise"][1][3][0] == 0.6


# Flip-flop setup and hold search

class StubFlipFlop:
    """Stands in for ngspice. The flip-flop stores the new value when its input switches no later than setup_offset
    ns after the CLK fall, keeps the old one when the switch comes at hold_offset or later, and stores nothing in
    between."""

    def __init__(self, logic, setup_offset, hold_offset):
        self.logic, self.setup_offset, self.hold_offset = logic, setup_offset, hold_offset
        self.offsets = []

    def run(self, trial):
        vdd = characterise.CORNERS["tt"].vdd
        clock_fall = trial.waves["CLK"].edges[0][0]
        levels = {pin: wave.level for pin, wave in trial.waves.items() if pin != "CLK"}
        switches = [wave.edges[0][0] - clock_fall for pin, wave in trial.waves.items() if pin != "CLK" and wave.edges]
        shown = levels
        if switches:
            self.offsets.append(switches[0])
            changed = {pin: 1 - level if trial.waves[pin].edges else level for pin, level in levels.items()}
            shown = changed if switches[0] <= self.setup_offset else levels if switches[0] >= self.hold_offset else None
        values = {}
        for measure in trial.measures:
            name = measure.split()[0]
            output, figure = name.rsplit("_", 1)
            high = shown is not None and self.logic.value(output, shown)
            values[name] = 0.1e-9 if figure == "delay" else vdd * high
        return values


def flip_flop_limit(name, pin, kind, setup_offset, hold_offset):
    logic = characterise.cell_logic(netlist.cell(name))
    stub = StubFlipFlop(logic, setup_offset, hold_offset)
    levels = logic.race_states(pin)[0]
    slew = characterise.CONSTRAINT_SLEWS[0]
    found = characterise.flip_flop_limit(stub, logic, characterise.CORNERS["tt"], pin, levels, 1, slew, slew, kind)
    return found, stub


# Offsets inside the first, the wider and the widest bracket, each found to the first bracket's step
@pytest.mark.parametrize("offset", [0.2137, -0.0412, 0.91, 2.2])
def test_flip_flop_setup_lies_just_inside_the_limit(offset):
    setup, stub = flip_flop_limit("kodal_dff_1", "D", "setup", offset, offset + 0.05)
    print(f"setup with the limit {offset} ns after the CLK fall: {setup:.4f} ns, after {len(stub.offsets)} runs")
    assert -setup <= offset
    assert offset + setup <= RESOLUTION


@pytest.mark.parametrize("offset", [0.3071, -0.0903, 1.2, -2.6])
def test_flip_flop_hold_lies_just_inside_the_limit(offset):
    hold, stub = flip_flop_limit("kodal_dffs_1", "SET_B", "hold", offset - 0.05, offset)
    print(f"hold with the limit {offset} ns after the CLK fall: {hold:.4f} ns, after {len(stub.offsets)} runs")
    assert hold >= offset
    assert hold - offset <= RESOLUTION


@pytest.mark.parametrize("kind", ["setup", "hold"])
def test_flip_flop_that_never_stores_fails(kind):
    with pytest.raises(characterise.CharacteriseError, match="no bracket"):
        flip_flop_limit("kodal_dff_1", "D", kind, -9.0, 9.0)


@pytest.mark.parametrize("kind, setup_offset, hold_offset", [("setup", 9.0, 9.5), ("hold", -9.5, -9.0)])
def test_flip_flop_limit_beyond_the_bracket_fails(kind, setup_offset, hold_offset):
    with pytest.raises(characterise.CharacteriseError, match="works at"):
        flip_flop_limit("kodal_dff_1", "D", kind, setup_offset, hold_offset)


def test_missing_clock_edge_fails(tmp_path):
    logic = characterise.cell_logic(netlist.cell("kodal_dff_1"))
    session = object.__new__(characterise.Session)
    session.folder, session.corner, session.logic, session.sources = tmp_path, characterise.CORNERS["tt"], logic, [*logic.inputs, "CLK"]

    # Answer as ngspice does when the second CLK edge lies past the end of the run
    session.command = lambda lines: ("Q_end = 1.79e+00\nclock_edge_0 = 5.00e-10\n"
                                     " meas tran clock_edge_1 when v(clk)=0.9 rise=1 failed!\n")
    waves = characterise.waves_at(logic, {"D": 1, "D_N": 0}, clock=1)
    waves["CLK"].edges = [(0.5, 0.05), (9.0, 0.05)]
    trial = characterise.Trial(waves, 0.001, 4.0, ["Q_end find v(Q) at=3.9n"], "a run too short for its clock", clocked=True)
    with pytest.raises(characterise.CharacteriseError, match="CLK edge due at 9 ns is missing"):
        session.run(trial)


def test_flip_flop_states_follow_the_next_state():
    plain = characterise.cell_logic(netlist.cell("kodal_dff_1"))
    assert plain.pairs == [("D", "D_N")] and plain.singles == []
    assert plain.clock_states("Q") == [{"D": 1, "D_N": 0}]
    assert plain.race_states("D") == [{"D": 0, "D_N": 1}]
    assert plain.value("Q", {"D": 1, "D_N": 0}, clock=0) == 0
    settable = characterise.cell_logic(netlist.cell("kodal_dffs_1"))
    assert settable.singles == ["SET_B"]
    assert len(settable.clock_states("Q")) == 3 and settable.clock_states("Q_N") == [{"D": 0, "D_N": 1, "SET_B": 1}]
    assert settable.race_states("SET_B") == [{"D": 0, "D_N": 1, "SET_B": 0}]
    assert settable.race_states("D") == [{"D": 0, "D_N": 1, "SET_B": 1}]


@pytest.mark.parametrize("name", [*gates.GATES, *gates.FLIP_FLOPS])
def test_cell_logic_comes_from_the_gate_family(name):
    logic = characterise.cell_logic(netlist.cell(name))
    assert logic.functions == gates.functions(name)
    assert logic.next_state == gates.next_state(name)


def test_side_states_follow_the_function():
    cell = characterise.cell_logic(netlist.cell("kodal_nand2_1"))
    assert len(cell.clock_states("Y")) == 4 and len(cell.clock_states("Y_N")) == 1
    assert len(cell.input_states("B_N", "Y")) == 3
    assert cell.input_states("A", "Y") == []
    assert cell.race_states("A") == [{"A": 0, "A_N": 1, "B": 1, "B_N": 0}]


# Constraint arcs

def synthetic_results(logic):
    """Results of a cell with every table filled, in the shape that the arc groups give."""
    table = [[0.1] * len(characterise.CONSTRAINT_SLEWS) for _ in characterise.CONSTRAINT_SLEWS]
    energy = [[0.01] * len(characterise.LOADS) for _ in characterise.SLEWS]
    return {
        "leakage": {characterise.when(levels, clock=0): 1.0 for levels in logic.leakage_states()},
        "capacitance": {pin: (0.001, 0.001) for pin in [*logic.inputs, "CLK"]},
        "constraint": {(pin, kind, edge): table for pin in logic.inputs for kind in characterise.CONSTRAINT_TYPES[logic.sequential]
                       for edge in characterise.EDGES},
        "timing": {},
        "energy": {(output, edge): energy for output in logic.outputs for edge in characterise.EDGES},
    }


def constraint_types(name):
    logic = characterise.cell_logic(netlist.cell(name))
    library = liberty.Group("library", ["kodal_tt"])
    cell = characterise.cell_group(library, characterise.CORNERS["tt"], logic, synthetic_results(logic), 4.6)
    return {pin.name: sorted(timing.get("timing_type") for timing in pin.all("timing")) for pin in cell.all("pin")
            if pin.get("direction") == "input" and pin.name != "CLK"}


@pytest.mark.parametrize("name", list(gates.GATES))
def test_gate_has_only_a_hold_to_the_clock_fall(name):
    found = constraint_types(name)
    assert found == {pin: ["hold_falling"] for pin in gates.GATES[name].pins}


@pytest.mark.parametrize("name", list(gates.FLIP_FLOPS))
def test_flip_flop_keeps_its_setup_and_hold_to_the_clock_fall(name):
    assert set(map(tuple, constraint_types(name).values())) == {("hold_falling", "setup_falling")}


class StubSession:
    def __init__(self, *arguments):
        pass

    def close(self):
        pass


@pytest.mark.parametrize("name, pin, kinds", [("kodal_nand2_1", "A", ["hold"]), ("kodal_oai21_1", "B1", ["hold"]),
                                              ("kodal_dff_1", "D", ["setup", "hold"])])
def test_constraint_task_searches_only_the_arcs_of_its_cell(tmp_path, monkeypatch, name, pin, kinds):
    searched = []

    def search(session, logic, corner, pin, kind):
        searched.append(kind)
        return {"constraint": {}}

    monkeypatch.setattr(characterise, "Session", StubSession)
    monkeypatch.setattr(characterise, "constraint_group", search)
    (tmp_path / "cell.cdl").write_text(netlist.cdl(netlist.cell(name)))
    characterise.run_task(characterise.Task(name, "tt", "constraints", pin, str(tmp_path / "cell.cdl"), str(tmp_path / "run")))
    assert searched == kinds


def test_gate_setup_search_is_refused():
    logic = characterise.cell_logic(netlist.cell("kodal_nand2_1"))
    slew = characterise.CONSTRAINT_SLEWS[0]
    with pytest.raises(characterise.CharacteriseError, match="kodal_nand2_1 has no setup arc"):
        characterise.limit(None, logic, characterise.CORNERS["tt"], "A", logic.race_states("A")[0], 1, slew, slew, "setup")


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

def table_entry(pin, related, timing_type, kind, row, column, name="kodal_nand2_1"):
    cell = liberty.read(LIBRARY).first("cell", name)
    assert cell is not None, f"{LIBRARY} has no {name}; run make views"
    for timing in cell.first("pin", pin).all("timing"):
        if timing.get("related_pin") == related and timing.get("timing_type") == timing_type:
            return liberty.read_table(timing.first(kind))[2][row][column]
    raise AssertionError(f"no {kind} from {related} to {pin}")


def simulate(tmp_path, body, netlist_path=NETLIST):
    """The printed values of a plain deck at tt, run with one thread."""
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    deck = tmp_path / "check.sp"
    lines = "\n".join(models.section_lines("tt"))
    deck.write_text(f"* second run\n{lines}\n.include \"{netlist_path}\"\n.temp 25\n{body}\n.end\n")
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
@pytest.mark.parametrize("name, pin, kind", [("kodal_nand2_1", "A", "hold"), ("kodal_dff_1", "D", "setup")])
def test_guided_search_matches_a_plain_bisection(tmp_path, name, pin, kind):
    logic = characterise.cell_logic(netlist.cell(name))
    path = netlist_of(name)
    corner, slew = characterise.CORNERS["tt"], characterise.CONSTRAINT_SLEWS[1]
    session = characterise.Session(tmp_path, corner, path, logic, characterise.subcircuit_ports(path, name), characterise.SEARCH_OPTIONS)
    try:
        levels = logic.race_states(pin)[0]
        plain = characterise.limit(session, logic, corner, pin, levels, 1, slew, slew, kind)

        # Start two steps away, as a guess from another table point would
        guided = characterise.limit(session, logic, corner, pin, levels, 1, slew, slew, kind, (plain + 2 * RESOLUTION, characterise.CLOSE))
    finally:
        session.close()
    print(f"{name} {kind} of {pin}: plain bisection {plain:.4f} ns, guided search {guided:.4f} ns")
    assert abs(guided - plain) <= RESOLUTION


@pytest.mark.slow
def test_clock_to_y_delay_matches_a_second_run(tmp_path):
    stated = table_entry("Y", "CLK", "combinational", "cell_rise", 2, 2)
    slew, load = characterise.SLEWS[2], characterise.LOADS[2]
    full = slew / 0.6

    # Run one 5 ns cycle first, so that TS holds what a running gate's does
    clock = ramp_wave(0, [1.0, 3.5, 6.0], full)

    # Raise Y from each state, the one with A null among them, which holds A high in the cycle before
    states = {"p": (1, 0, 0, 1), "q": (0, 1, 1, 0), "r": (0, 1, 0, 1), "s": (0, 0, 0, 1)}
    lines = ["vvdd vdd 0 1.8"]
    for name, bits in states.items():
        levels = {pin: 1.8 * bit for pin, bit in zip(("A", "A_N", "B", "B_N"), bits)}
        if name == "s":
            levels["A"] = ramp_wave(1, [5.5], 0.05 / 0.6)
        lines += instance(name, levels, f"{clock[4:-1]}", f"{load}p")
    lines += [".control", "tran 1p 8n 0 5p"]
    lines += [f"meas tran delay_{name} trig v(clk_{name}) val=0.9 td=5.5n rise=1 targ v(y_{name}) val=0.9 td=5.5n rise=1" for name in states]
    lines += ["quit", ".endc"]
    values = simulate(tmp_path, "\n".join(lines))
    slowest = max(values[f"delay_{name}"] for name in states) * 1e9
    print(f"CLK to Y at slew {slew} ns and load {load} pF after a clock cycle: Liberty {stated:.4f} ns, second run {slowest:.4f} ns")
    assert stated == pytest.approx(slowest, rel=0.05)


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


def ramp_wave(start, times, full):
    """PWL points of a 0 to 1.8 V wave that starts at start and switches at each time, with full ns edges."""
    points, level = [(0, start * 1.8)], start
    for moment in times:
        points += [(moment - full / 2, level * 1.8), (moment + full / 2, (1 - level) * 1.8)]
        level = 1 - level
    points.append((30, level * 1.8))
    return "pwl(" + " ".join(f"{moment:.6g}n {volts:.6g}" for moment, volts in points) + ")"


def flip_flop_instance(name, waves, load):
    """A kodal_dff_1 between its own sources: a PWL wave for D, D_N and CLK."""
    nodes = {pin: f"{pin.lower()}_{name}" for pin in ("D", "D_N", "CLK", "Q", "Q_N")}
    lines = [f"v{pin.lower()}_{name} {nodes[pin]} 0 {wave}" for pin, wave in waves.items()]
    lines += [f"c{pin.lower()}_{name} {nodes[pin]} 0 {load}p" for pin in ("Q", "Q_N")]
    ports = " ".join(nodes.get(port, {"VGND": "0", "VNB": "0", "VPB": "vdd", "VPWR": "vdd"}.get(port)) for port in netlist.cell("kodal_dff_1").ports)
    lines.append(f"x{name} {ports} kodal_dff_1")
    return lines


@pytest.mark.slow
def test_flip_flop_clock_to_q_matches_a_second_run(tmp_path):
    rise = table_entry("Q", "CLK", "combinational", "cell_rise", 2, 2, "kodal_dff_1")
    fall = table_entry("Q", "CLK", "combinational", "cell_fall", 2, 2, "kodal_dff_1")
    slew, load = characterise.SLEWS[2], characterise.LOADS[2]
    full = slew / 0.6

    # Sample D = 1 at 1 ns, show it from 4 ns, then sample D held or swapped at 9 ns
    clock = ramp_wave(1, [1.0, 4.0, 9.0], full)
    lines = ["vvdd vdd 0 1.8"]
    for name, swaps in (("held", []), ("swapped", [7.0])):
        lines += flip_flop_instance(name, {"D": ramp_wave(1, swaps, 0.05 / 0.6), "D_N": ramp_wave(0, swaps, 0.05 / 0.6), "CLK": clock}, load)
    lines += [".control", "tran 1p 11n 0 5p"]
    for name in ("held", "swapped"):
        lines += [f"meas tran rise_{name} trig v(clk_{name}) val=0.9 td=3n rise=1 targ v(q_{name}) val=0.9 td=3n rise=1",
                  f"meas tran fall_{name} trig v(clk_{name}) val=0.9 td=8n fall=1 targ v(q_{name}) val=0.9 td=8n fall=1"]
    lines += ["quit", ".endc"]
    values = simulate(tmp_path, "\n".join(lines), netlist_of("kodal_dff_1"))
    measured = {edge: max(values[f"{edge}_{name}"] for name in ("held", "swapped")) * 1e9 for edge in ("rise", "fall")}
    print(f"CLK to Q at slew {slew} ns and load {load} pF: Liberty {rise:.4f} and {fall:.4f} ns, second run {measured}")
    assert rise == pytest.approx(measured["rise"], rel=0.1)
    assert fall == pytest.approx(measured["fall"], rel=0.1)


@pytest.mark.slow
def test_flip_flop_setup_matches_a_second_run(tmp_path):
    setup = table_entry("D", "CLK", "setup_falling", "rise_constraint", 0, 0, "kodal_dff_1")
    full = characterise.CONSTRAINT_SLEWS[0] / 0.6
    fall, rise = 3.0, 6.0
    clock = ramp_wave(1, [fall, rise], full)

    # D rises with D_N falling, just before the stated setup, just after it, or long before as the reference
    offsets = {"reference": -2.0, "early": -setup - 0.01, "late": -setup + 3 * RESOLUTION}
    lines = ["vvdd vdd 0 1.8"]
    for name, offset in offsets.items():
        waves = {"D": ramp_wave(0, [fall + offset], full), "D_N": ramp_wave(1, [fall + offset], full), "CLK": clock}
        lines += flip_flop_instance(name, waves, characterise.LOADS[0])
    lines += [".control", "tran 1p 9n 0 5p"]
    for name in offsets:
        lines += [f"meas tran right_{name} find v(q_{name}) at=8.9n", f"meas tran wrong_{name} max v(q_n_{name}) from={rise - 0.1}n to=9n",
                  f"meas tran delay_{name} trig v(clk_{name}) val=0.9 rise=1 targ v(q_{name}) val=0.9 td={rise - 0.1}n rise=1"]
    lines += ["quit", ".endc"]
    values = simulate(tmp_path, "\n".join(lines), netlist_of("kodal_dff_1"))
    print(f"setup of D rising to CLK falling: Liberty {setup:.4f} ns; second run {values}")
    reference = values["delay_reference"]
    deadline = reference + max(characterise.PUSH_OUT * 1e-9, characterise.PUSH_OUT_SHARE * reference)

    def stores(name):
        return values[f"right_{name}"] > 0.9 * 1.8 and values[f"wrong_{name}"] < 0.5 * 1.8 and values.get(f"delay_{name}", 1.0) <= deadline

    assert stores("reference")
    assert stores("early")
    assert not stores("late")


# Cycle before a gate's run

def test_previous_vector_fills_each_null_pair_with_its_true_pin():
    logic = characterise.cell_logic(netlist.cell("kodal_nand2_1"))
    levels = {"A": 0, "A_N": 0, "B": 0, "B_N": 1}
    assert characterise.previous_levels(logic, levels) == {"A": 1, "A_N": 0, "B": 0, "B_N": 1}
    assert levels == {"A": 0, "A_N": 0, "B": 0, "B_N": 1}


def test_running_waves_put_a_clock_cycle_before_the_first_rise():
    print("characterise: a gate's run starts after CLK high for 2.5 ns and low for 4 ns, the inputs switching 0.3 ns before its edge")
    logic = characterise.cell_logic(netlist.cell("kodal_nand2_1"))
    levels = {"A": 1, "A_N": 0, "B": 0, "B_N": 0}
    first, slew = characterise.running_start() + characterise.ramp(0.12), 0.12
    waves = characterise.running_waves(logic, levels, characterise.previous_levels(logic, levels | {"B": 1}), first, slew)
    fall = first - characterise.LOW_PHASE
    assert waves["CLK"].level == 0
    assert [moment for moment, _ in waves["CLK"].edges] == pytest.approx([fall - characterise.PREVIOUS_HIGH, fall])
    assert waves["CLK"].edges[0][0] - characterise.ramp(characterise.QUICK_SLEW) / 2 >= 0.2
    assert waves["B"].level == 1 and waves["B"].edges == [(first - characterise.ramp(slew) - characterise.SWITCH_LEAD, characterise.QUICK_SLEW)]
    assert waves["A"].level == 1 and waves["A"].edges == []
    assert waves["B_N"].level == 0 and waves["B_N"].edges == []


# Input arcs with the other pairs arriving

def test_input_cases_add_a_run_with_the_valid_pairs_rising_together():
    logic = characterise.cell_logic(netlist.cell("kodal_nand2_1"))
    cases = characterise.input_cases(logic, "B_N", "Y")
    print(f"characterise: B_N to Y runs {cases}")
    assert [together for _, together in cases] == [(), ("A",), (), ("A_N",), ()]
    assert characterise.input_cases(logic, "A", "Y") == []


class RecordingSession:
    """Gives each input run a delay by whether its other pairs rise together with the pin."""

    def __init__(self, early, together):
        self.delays, self.trials = {False: early, True: together}, []

    def run(self, trial):
        self.trials.append(trial)
        return {"rise_delay": self.delays["rising together" in trial.label] * 1e-9, "rise_slew": 0.1e-9}


@pytest.mark.parametrize("early, together", [(0.40, 0.45), (0.45, 0.40)])
def test_input_group_keeps_the_slower_arrival(early, together):
    print(f"characterise: B to Y_N takes the slower of {early} ns with A valid early and {together} ns with A rising together")
    logic = characterise.cell_logic(netlist.cell("kodal_nand2_1"))
    session = RecordingSession(early, together)
    tables = characterise.input_group(session, logic, characterise.CORNERS["tt"], "B")["timing"]["Y_N", "B", "rise"]
    assert [value for row in tables["delay"] for value in row] == pytest.approx([max(early, together)] * 25)


def test_input_run_holds_the_other_pair_low_until_the_pin_rises():
    logic = characterise.cell_logic(netlist.cell("kodal_nand2_1"))
    session = RecordingSession(0.4, 0.45)
    characterise.input_group(session, logic, characterise.CORNERS["tt"], "B")
    trial = next(trial for trial in session.trials if "rising together" in trial.label and "Y_N" in trial.label)
    clock_rise = trial.waves["CLK"].edges[-1][0]
    (switch, _), (rise, slew) = trial.waves["A"].edges
    assert trial.waves["A"].level == 1 and switch < clock_rise < rise
    assert trial.waves["B"].edges[-1] == (rise, slew)
    assert trial.waves["A_N"].edges == [] and trial.waves["A_N"].level == 0
