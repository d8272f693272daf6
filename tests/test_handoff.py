"""Handoff bench"""

import math
import re
import tomllib
from pathlib import Path

import numpy as np
import pytest

from kodal import handoff

ROOT = Path(__file__).resolve().parent.parent
VDD = 1.8
NS = 1e-9
PS = 1e-12

# Synthetic waves: every edge is 20 ps long and crosses half VDD at its centre
EDGE = 10 * PS
LATCH_AFTER_FALL = 60 * PS
SHOW_AFTER_RISE = 300 * PS
RELEASE_AFTER_FALL = 200 * PS
STAGE_RESET_AFTER_RISE = 100 * PS
MARGIN_PS = 100.0


def rise(cycle):
    return (handoff.cycle_start(cycle) + handoff.CLOCK_EDGE / 2) * NS


def fall(cycle):
    return (handoff.clock_fall(cycle) + handoff.CLOCK_EDGE / 2) * NS


def pulse(start, stop, high=VDD):
    return [(start - EDGE, 0.0), (start + EDGE, high), (stop - EDGE, high), (stop + EDGE, 0.0)]


def clock(cycles):
    points = [(0.0, 0.0)]
    for cycle in range(cycles):
        points += pulse(rise(cycle), fall(cycle))
    return points


def run_waves(margins=None, missing=(), wrong=(), levels=None, floors=None, cycles=handoff.CYCLES):
    """{node: PWL points} of a run in which every capture is right, with a margin of 100 ps unless margins
    {(path, cycle): ps} says otherwise. missing lists captures whose stage 1 output never rises, wrong those whose
    flip-flop shows the other value, levels {(node, cycle): V} sets the rail that shows the value and floors the
    other rail."""
    margins, levels, floors = margins or {}, levels or {}, floors or {}
    stop = handoff.cycle_start(cycles) * NS
    waves = {node: [(0.0, 0.0)] for node in handoff.NODES}
    waves["vpwr"] = [(0.0, VDD)]
    waves["clk"] = clock(cycles)

    # Time each capture and the driving output's fall
    values = handoff.gate_values()
    shown = {"y": {cycle: values[cycle - 1] for cycle in range(1, cycles)}}
    releases = {}
    for path, (driver, _), flop, (output, _), _ in handoff.PATHS:
        found = {cycle: value for cycle, value in handoff.expected(path).items() if cycle < cycles}
        shown[output] = {cycle: value ^ ((path, cycle) in wrong) for cycle, value in found.items()}
        for cycle, value in found.items():
            latch = fall(cycle - 1) + LATCH_AFTER_FALL
            releases[driver, cycle - 1] = latch + margins.get((path, cycle), MARGIN_PS) * PS
            if (path, cycle) not in missing:
                stage = f"{flop}.qc" if value else f"{flop}.qd"
                waves[stage] += pulse(latch, rise(cycle) + STAGE_RESET_AFTER_RISE)

    # Draw the outputs of the gate and both flip-flops
    for node, cycles_shown in shown.items():
        for cycle, value in cycles_shown.items():
            start = rise(cycle) + SHOW_AFTER_RISE
            end = releases.get((node, cycle), fall(cycle) + RELEASE_AFTER_FALL)
            rail, other = (node, f"{node}_n") if value else (f"{node}_n", node)
            waves[rail] += pulse(start, end, levels.get((node, cycle), VDD))
            if (node, cycle) in floors:
                waves[other] += pulse(start, end, floors[node, cycle])

    for points in waves.values():
        points.append((stop, points[-1][1] if points[-1][0] < stop else 0.0))
    return waves


def raw_text(waves, omit=()):
    names = [node for node in waves if node not in omit]
    times = sorted({time for points in waves.values() for time, _ in points})
    columns = [np.interp(times, *zip(*waves[name])) for name in names]
    lines = ["Title: synthetic handoff run", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names) + 1}", f"No. Points: {len(times)}", "Variables:", "\t0\ttime\ttime"]
    lines += [f"\t{index}\tv({name})\tvoltage" for index, name in enumerate(names, 1)]
    lines.append("Values:")
    for index, time in enumerate(times):
        lines.append(f" {index}\t{time:.15e}")
        lines += [f"\t{column[index]:.15e}" for column in columns]
        lines.append("")
    return "\n".join(lines)


def write_run(folder, text=None, **change):
    path = Path(folder) / handoff.RAW_FILE
    path.write_text(text if text is not None else raw_text(run_waves(**change)))
    return path


def figures(tmp_path, **change):
    found = handoff.figures(handoff.load(write_run(tmp_path, **change)), VDD)
    print(f"figures: errors {found['errors']}, margin {found['margin_ps']:.3f} ps")
    return found


def post(folder, *extra):
    return handoff.main(["post", "--run", str(folder), "--vdd", str(VDD), *extra])


# Deck

def test_committed_deck_is_the_generated_one():
    assert (ROOT / "benches/handoff.sp").read_text() == handoff.deck()


def pwl(points, time):
    """Level of a PWL source's points at time, in ns, with {vdd} read as 1."""
    pairs = [point.split() for point in points]
    times = [float(when.rstrip("n")) for when, _ in pairs]
    levels = [1.0 if level == "{vdd}" else float(level) for _, level in pairs]
    return float(np.interp(time, times, levels))


def test_launch_sources_hold_each_vector_one_cycle_ahead():
    waves = handoff.waves()
    for cycle, vector in enumerate(handoff.VECTORS):
        for index, pin in enumerate(("a", "b")):
            at = handoff.clock_fall(cycle)
            assert pwl(waves[f"d_{pin}"], at) == vector[index]
            assert pwl(waves[f"d_{pin}_n"], at) == 1 - vector[index]


def test_launch_sources_move_only_while_clock_is_high():
    for name, points in handoff.waves().items():
        for point in points[1:]:
            at = float(point.split()[0].rstrip("n"))
            cycle = math.floor((at - handoff.FIRST_EDGE) / handoff.PERIOD)
            assert handoff.cycle_start(cycle) + handoff.CLOCK_EDGE < at < handoff.clock_fall(cycle), f"{name} moves at {at} ns"


def test_deck_writes_every_node_that_the_post_script_reads():
    written = re.search(rf"^write {handoff.RAW_FILE} (.*)$", handoff.deck(), re.M)
    assert written is not None
    assert written[1].split() == [f"v({node})" for node in handoff.NODES]


def test_every_capture_sees_both_values_after_both_values():
    for path, *_ in handoff.PATHS:
        found = handoff.expected(path)
        pairs = {(found[cycle - 1], found[cycle]) for cycle in found if cycle - 1 in found}
        assert pairs == {(0, 0), (0, 1), (1, 0), (1, 1)}, path


# Crossings

def test_crossings_interpolate_between_points():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    wave = np.array([0.0, 1.0, 1.0, 0.0])
    assert handoff.crossings(time, wave, 0.25, rising=True) == pytest.approx([0.25])
    assert handoff.crossings(time, wave, 0.25, rising=False) == pytest.approx([2.75])


# Figures

def test_clean_run_has_no_errors_and_the_known_margin(tmp_path):
    found = figures(tmp_path)
    assert found == {"errors": 0, "margin_ps": pytest.approx(MARGIN_PS, abs=1e-3)}


def test_every_capture_of_a_clean_run_is_found(tmp_path):
    found = handoff.captures(handoff.load(write_run(tmp_path)), VDD)
    assert [(capture.path, capture.cycle) for capture in found] == [
        (path, cycle) for path, *_ in handoff.PATHS for cycle in handoff.expected(path)]
    assert all(capture.shown and not capture.wrong for capture in found)


def test_stage_one_output_that_never_rises_is_an_error(tmp_path):
    found = figures(tmp_path, missing=[("gate", 4)])
    assert found["errors"] == 1 and found["margin_ps"] == -math.inf


def test_capture_1_ps_after_the_driver_falls_is_late(tmp_path):
    found = figures(tmp_path, margins={("gate", 5): -1.0})
    assert found == {"errors": 1, "margin_ps": pytest.approx(-1.0, abs=1e-3)}


def test_capture_1_ps_before_the_driver_falls_is_in_time(tmp_path):
    found = figures(tmp_path, margins={("flip_flop", 6): 1.0})
    assert found == {"errors": 0, "margin_ps": pytest.approx(1.0, abs=1e-3)}


@pytest.mark.parametrize("margins", [
    {("gate", 3): 42.0, ("flip_flop", 5): 77.0},
    {("gate", 3): 77.0, ("flip_flop", 5): 42.0},
    {("gate", 3): 42.0, ("gate", 7): 77.0},
    {("gate", 3): 77.0, ("gate", 7): 42.0},
    {("flip_flop", 4): 42.0, ("flip_flop", 9): 77.0},
    {("flip_flop", 4): 77.0, ("flip_flop", 9): 42.0},
])
def test_margin_is_the_least_over_both_paths_and_every_cycle(tmp_path, margins):
    assert figures(tmp_path, margins=margins)["margin_ps"] == pytest.approx(42.0, abs=1e-3)


def test_wrong_captures_are_counted(tmp_path):
    assert figures(tmp_path, wrong=[("flip_flop", 5), ("gate", 10)])["errors"] == 2


@pytest.mark.parametrize("change, errors", [
    ({"levels": {("q1", 3): 0.9 * VDD - 0.001}}, 1),
    ({"levels": {("q1", 3): 0.9 * VDD + 0.001}}, 0),
    ({"floors": {("q2", 6): 0.1 * VDD + 0.001}}, 1),
    ({"floors": {("q2", 6): 0.1 * VDD - 0.001}}, 0),
])
def test_level_1_mv_past_the_bar_is_an_error(tmp_path, change, errors):
    assert figures(tmp_path, **change)["errors"] == errors


# Post-script

def test_post_prints_the_figures(tmp_path, capsys):
    write_run(tmp_path, margins={("gate", 8): 63.0})
    assert post(tmp_path) == 0
    captured = capsys.readouterr()
    assert captured.out == "errors = 0\nmargin_ps = 63\n"


def test_post_reads_the_run_and_supply_from_signoff(tmp_path, capsys, monkeypatch):
    write_run(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert handoff.main(["post"]) == 0
    assert capsys.readouterr().out == "errors = 0\nmargin_ps = 100\n"


def test_post_prints_a_large_negative_margin_for_a_capture_that_never_rises(tmp_path, capsys):
    write_run(tmp_path, missing=[("flip_flop", 7)])
    assert post(tmp_path) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert lines["errors"] == "1"
    assert float(lines["margin_ps"]) == handoff.NO_CAPTURE_MARGIN_PS


def garble(text, kind):
    lines = text.split("\n")
    if kind == "header":
        return "\n".join(line for line in lines if not line.startswith("No. Variables"))
    if kind == "count":
        return "\n".join(lines[:-3] + lines[-2:])
    if kind == "word":
        return "\n".join(lines[:-3] + ["\t1.0e-3V"] + lines[-2:])
    if kind == "infinite":
        return "\n".join(lines[:-3] + ["\tnan"] + lines[-2:])
    raise ValueError(kind)


def failure(tmp_path, capsys, *extra):
    assert post(tmp_path, *extra) == 1
    captured = capsys.readouterr()
    print(f"post-script: {captured.err.strip()}")
    assert captured.out == ""
    return captured.err


def test_missing_raw_file_fails(tmp_path, capsys):
    assert "handoff.raw does not exist" in failure(tmp_path, capsys)


@pytest.mark.parametrize("kind, words", [
    ("header", "is not an ASCII ngspice raw file"),
    ("count", "values, not"),
    ("word", "holds a value that is not a number"),
    ("infinite", "holds a value that is not finite"),
])
def test_garbled_raw_file_fails(tmp_path, capsys, kind, words):
    write_run(tmp_path, garble(raw_text(run_waves()), kind))
    assert words in failure(tmp_path, capsys)


def test_missing_vector_fails(tmp_path, capsys):
    write_run(tmp_path, raw_text(run_waves(), omit=["xsecond.qd"]))
    assert "has no v(xsecond.qd)" in failure(tmp_path, capsys)


def test_driver_that_never_reaches_half_the_supply_is_a_late_capture(tmp_path):
    found = figures(tmp_path, levels={("y", 1): 0.3 * VDD})
    assert found["errors"] == 1
    assert found["margin_ps"] == pytest.approx(-LATCH_AFTER_FALL / PS, abs=0.5)


def test_driver_that_never_returns_to_zero_is_an_error(tmp_path):
    waves = run_waves()
    cycle = 2
    rail = "y" if handoff.gate_values()[cycle - 1] else "y_n"
    held = [(time, level) for time, level in waves[rail] if time < fall(cycle)]
    waves[rail] = held + [(fall(cycle), VDD), (rise(cycle + 1) + 2 * EDGE, VDD), (rise(cycle + 1) + 3 * EDGE, 0.0)]
    waves[rail] += [point for point in run_waves()[rail] if point[0] > rise(cycle + 1) + 3 * EDGE]
    write_run(tmp_path, raw_text(waves))
    found = handoff.captures(handoff.load(tmp_path / handoff.RAW_FILE), VDD)
    held = next(capture for capture in found if capture.path == "gate" and capture.cycle == cycle + 1)
    print(f"capture: shown {held.shown}, margin {held.margin_ps:.3f} ps")
    assert held.wrong and not held.shown
    assert [capture for capture in found if capture.wrong] == [held]


def test_run_without_a_capture_fails(tmp_path, capsys):
    waves = run_waves()
    waves["clk"] = [(0.0, 0.0), (waves["clk"][-1][0], 0.0)]
    write_run(tmp_path, raw_text(waves))
    assert "CLK never falls in the run, so it holds no capture" in failure(tmp_path, capsys)


def test_run_that_ends_early_fails(tmp_path, capsys):
    write_run(tmp_path, cycles=6)
    assert f"CLK falls 6 times in the run, not {handoff.CYCLES}" in failure(tmp_path, capsys)


def test_run_at_another_supply_fails(tmp_path, capsys):
    write_run(tmp_path)
    assert "not at the supply of 1.6 V" in failure(tmp_path, capsys, "--vdd", "1.6")


def test_unknown_supply_fails(tmp_path, capsys, monkeypatch):
    write_run(tmp_path)
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert handoff.main(["post", "--run", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert "the supply is unknown" in captured.err and captured.out == ""


# Configuration

def config():
    return tomllib.loads((ROOT / "signoff/kodal.toml").read_text())


def test_configuration_lets_no_measure_fail():
    bench = next(entry for entry in config()["bench"] if entry["name"] == "handoff")
    assert bench.get("may_fail", []) == []


def test_mismatch_row_counts_errors_in_every_sample():
    row = next(entry for entry in config()["spec"] if entry["name"] == "handoff_errors_mismatch")
    assert row["figure"] == "handoff.errors" and row["max"] == 0
    assert row["samples"] == 30 and row["corners"] == ["tt", "ss", "ff"]
    assert row["reason"] and row["about"]
