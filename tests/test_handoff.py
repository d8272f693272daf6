"""Handoff bench"""

import math
from pathlib import Path

import pytest

from kodal import handoff

ROOT = Path(__file__).resolve().parent.parent
VDD = 1.8


def run_text(margins=None, wrong=(), missing_latch=(), levels=None):
    """A run in which every capture is right, with the given margins in ps for (path, cycle)."""
    lines = []
    shown = {}
    for path, _, _ in handoff.PATHS:
        node = "q1" if path == "gate" else "q2"
        for cycle, value in handoff.expected(path).items():
            if (path, cycle) in wrong:
                value = 1 - value
            shown[node, cycle] = value
            fall = handoff.clock_fall(cycle - 1) * 1e-9
            latch = fall + 60e-12
            release = latch + (margins or {}).get((path, cycle), 100.0) * 1e-12
            if (path, cycle) not in missing_latch:
                lines.append(f"{path}_latch_{cycle}       =  {latch:.6e}")
            lines.append(f"{path}_release_{cycle}     =  {release:.6e}")
    for cycle in range(1, len(handoff.VECTORS)):
        for node in ("q1", "q2"):
            value = shown.get((node, cycle), 0)
            high, low = (VDD, 0.0) if (node, cycle) in shown else (0.0, 0.0)
            true, false = (high, low) if value else (low, high)
            lines.append(f"{node}_{cycle}             =  {(levels or {}).get((node, cycle), true):.6e}")
            lines.append(f"{node}_n_{cycle}           =  {false:.6e}")
    return "\n".join(lines) + "\n"


def test_committed_deck_is_the_generated_one():
    assert (ROOT / "benches/handoff.sp").read_text() == handoff.deck()


def test_clean_run_has_no_errors():
    assert handoff.figures(run_text(), VDD) == {"errors": 0, "margin_ps": pytest.approx(100.0)}


@pytest.mark.parametrize("margins, least", [
    ({("gate", 3): 42.0, ("flip_flop", 5): 77.0}, 42.0),
    ({("gate", 3): 77.0, ("flip_flop", 5): 42.0}, 42.0),
    ({("flip_flop", 2): -15.0}, -15.0),
])
def test_margin_is_the_least_over_both_paths(margins, least):
    assert handoff.figures(run_text(margins), VDD)["margin_ps"] == pytest.approx(least)


def test_wrong_captures_are_counted():
    found = handoff.figures(run_text(wrong=[("gate", 2), ("flip_flop", 6)]), VDD)
    assert found["errors"] == 2


def test_level_just_short_of_a_rail_is_an_error():
    cycle = 2
    value = handoff.expected("gate")[cycle]
    level = 0.9 * VDD - 0.001 if value else 0.1 * VDD + 0.001
    assert handoff.figures(run_text(levels={("q1", cycle): level}), VDD)["errors"] == 1


def test_failed_capture_has_no_margin():
    found = handoff.figures(run_text(wrong=[("gate", 4)], missing_latch=[("gate", 4)]), VDD)
    assert found["errors"] == 1 and found["margin_ps"] == -math.inf


def test_missing_release_fails():
    text = run_text().replace("gate_release_3 ", "gate_other_3 ")
    with pytest.raises(handoff.HandoffError, match="never falls"):
        handoff.figures(text, VDD)


def test_nan_level_fails():
    text = run_text().replace("q1_3             =  ", "q1_3             =  nan\nignored = ")
    with pytest.raises(handoff.HandoffError, match="q1_3 printed nan"):
        handoff.figures(text, VDD)


def test_post_prints_nothing_without_a_run(tmp_path, capsys):
    assert handoff.main(["post", "--run", str(tmp_path), "--vdd", "1.8"]) == 1
    captured = capsys.readouterr()
    assert "run.log does not exist" in captured.err and captured.out == ""


def test_configuration_lets_exactly_the_latch_measures_fail():
    import tomllib

    config = tomllib.loads((ROOT / "signoff/kodal.toml").read_text())
    bench = next(entry for entry in config["bench"] if entry["name"] == "handoff")
    assert sorted(bench["may_fail"]) == sorted(name for name in handoff.failable() if "_latch_" in name)
