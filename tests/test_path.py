"""Stand-in path bench"""

import shutil
from pathlib import Path

import pytest

from kodal import path

FIXTURES = Path(__file__).parent / "fixtures" / "path"
ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def report():
    return (FIXTURES / "sta_ss_5ns.txt").read_text()


def test_expected_value_follows_the_path():
    print("path: the capture holds A & !(A1 & A2 | B1)")
    assert path.bits(0b1001) == {"a1": 1, "a2": 0, "b1": 0, "a": 1}
    assert path.expected(0b1001) == 1
    assert path.expected(0b1101) == 0
    assert path.expected(0b0011) == 0
    assert path.expected(0b0000) == 0
    assert sum(path.expected(vector) for vector in range(16)) == 3


def test_sequence_runs_every_vector_after_its_complement():
    vectors = path.sequence()
    print(f"path: {len(vectors) - 1} judged vectors behind a warm-up")
    assert len(vectors) == 33
    assert {vectors[at] for at in range(1, len(vectors)) if vectors[at - 1] == 15 - vectors[at]} == set(range(16))


def test_read_checks_takes_both_pins(report):
    checks = path.read_checks(report)
    print(f"path: {checks}")
    assert [check.pin for check in checks] == ["D", "D_N"]
    assert checks[0].arrival == pytest.approx(2.2572) and checks[0].slack == pytest.approx(0.8753)
    assert checks[1].arrival == pytest.approx(2.2680) and checks[1].slack == pytest.approx(0.8594)


def test_read_checks_reads_a_violated_slack(report):
    text = report.replace("0.8594   slack (MET)", "-0.0150   slack (VIOLATED)")
    assert path.read_checks(text)[1].slack == pytest.approx(-0.015)


def test_read_checks_refuses_a_slack_whose_sign_disagrees(report):
    with pytest.raises(path.PathError, match="calls it VIOLATED"):
        path.read_checks(report.replace("0.8594   slack (MET)", "0.8594   slack (VIOLATED)"))


def test_read_checks_refuses_a_missing_pin(report):
    first = report[: report.index("Startpoint:", 10)]
    with pytest.raises(path.PathError, match="capture/D_N"):
        path.read_checks(first)


def test_read_checks_refuses_a_path_to_another_endpoint(report):
    with pytest.raises(path.PathError, match="no setup check"):
        path.read_checks(report.replace("capture/D (kodal_dff_1)", "first/B1 (kodal_aoi21_1)"))


@pytest.mark.parametrize("text", ["", "Startpoint: clk\ngarbled\n"])
def test_read_checks_refuses_a_garbled_report(text):
    with pytest.raises(path.PathError):
        path.read_checks(text)


@pytest.mark.parametrize("slacks", [(0.8753, 0.8594), (0.8594, 0.8753)])
def test_least_period_takes_the_tightest_pin(slacks):
    checks = [path.Check("D", 2.0, slacks[0]), path.Check("D_N", 2.0, slacks[1])]
    print(f"path: slacks {slacks} at 5 ns give {path.least_period(checks, 5.0):.2f} ns")
    assert path.least_period(checks, 5.0) == pytest.approx(3.29)


def test_least_period_keeps_a_period_on_the_step():
    print("path: a slack of 0.86 ns at 5 ns gives 3.28 ns, one of 0.8599 ns 3.29 ns")
    assert path.least_period([path.Check("D", 2.0, 0.86)], 5.0) == pytest.approx(3.28)
    assert path.least_period([path.Check("D", 2.0, 0.8599)], 5.0) == pytest.approx(3.29)


def values_for(vectors, levels):
    found = {}
    for at in range(1, len(vectors)):
        right, other = ("q", "q_n") if path.expected(vectors[at]) else ("q_n", "q")
        found[f"{right}_{at}"], found[f"{other}_{at}"] = levels[at]
    return found


def test_judged_counts_a_null_and_an_inverted_capture():
    vectors = [0, 9, 6, 9]
    levels = {1: (1.6, 0.0), 2: (0.1, 0.0), 3: (0.0, 1.6)}
    wrong, latest = path.judged(values_for(vectors, levels), {1: 2.0, 2: 2.1, 3: 2.2}, vectors, 1.6, 4.0)
    print(f"path: {wrong} wrong captures, latest arrival {latest} ns")
    assert wrong == 2 and latest == pytest.approx(2.2)


def test_judged_needs_more_than_half_the_supply():
    vectors = [0, 9]
    assert path.judged(values_for(vectors, {1: (0.8, 0.0)}), {1: 2.0}, vectors, 1.6, 4.0)[0] == 1
    assert path.judged(values_for(vectors, {1: (0.81, 0.0)}), {1: 2.0}, vectors, 1.6, 4.0)[0] == 0
    assert path.judged(values_for(vectors, {1: (1.6, 0.8)}), {1: 2.0}, vectors, 1.6, 4.0)[0] == 1


def test_judged_counts_a_rail_that_rose_a_period_late_or_never():
    print("path: a rail that rises at the period or never is a wrong capture, and its arrival is left out")
    vectors = [0, 9, 6, 9]
    levels = {1: (1.6, 0.0), 2: (1.6, 0.0), 3: (1.6, 0.0)}
    wrong, latest = path.judged(values_for(vectors, levels), {1: 2.0, 2: 4.0, 3: None}, vectors, 1.6, 4.0)
    assert wrong == 2 and latest == pytest.approx(2.0)
    assert path.judged(values_for(vectors, levels), {1: 2.0, 2: 3.99, 3: 2.5}, vectors, 1.6, 4.0) == (0, pytest.approx(3.99))


@pytest.mark.parametrize("arrivals", [{1: 2.4, 2: 2.1}, {1: 2.1, 2: 2.4}])
def test_judged_keeps_the_latest_arrival(arrivals):
    vectors = [0, 9, 6]
    levels = {1: (1.6, 0.0), 2: (1.6, 0.0)}
    assert path.judged(values_for(vectors, levels), arrivals, vectors, 1.6, 4.0)[1] == pytest.approx(2.4)


def test_judged_refuses_a_run_in_which_no_rail_rose():
    with pytest.raises(path.PathError, match="no judged vector"):
        path.judged(values_for([0, 9], {1: (0.0, 0.0)}), {1: None}, [0, 9], 1.6, 4.0)


def test_arrival_times_keep_a_failed_measure_apart():
    text = ("arrival_1           =  2.000000e-09 targ=  1.000000e-08 trig=  8.000000e-09\n"
            "Error: measure  arrival_2  trig(TARG) : out of interval\n"
            " .meas tran arrival_2 trig at=4.7n targ v(y2_n) val=0.975 td=4.7n rise=1 failed!\n")
    assert path.arrival_times(text, 3) == {1: pytest.approx(2.0), 2: None}


def test_arrival_times_refuse_a_missing_or_garbled_value():
    with pytest.raises(path.characterise.CharacteriseError, match="no value"):
        path.arrival_times("arrival_1 = 2e-09\n", 3)
    with pytest.raises(path.characterise.CharacteriseError):
        path.arrival_times("arrival_1 = 2e-09\narrival_2 = nan\n", 3)


def test_deck_switches_data_in_the_high_phase_before_its_sampling_fall():
    print("path: vector 1 switches 0.3 ns after the second CLK rise and is judged two periods on")
    text = path.deck(4.0, 1.6, [0, 15])
    line = next(line for line in text.splitlines() if line.startswith("vd_a1 "))
    assert "5.2583n 0.0000 5.3417n 1.6000" in line
    assert "pulse(0 1.6 0.9n 0.2n 0.2n 1.8n 4n)" in text
    assert ".meas tran q_1 find v(q) at=14.85n" in text
    assert ".meas tran arrival_1 trig at=9n targ v(y2) val=0.8 td=9n rise=1" in text


def test_deck_instances_follow_the_subcircuit_ports():
    lines = path.spice_instances()
    assert "xsecond a a_n y1 y1_n clk vgnd vgnd vpwr vpwr y2 y2_n kodal_nand2_1" in lines
    assert "xcapture y2_n y2 clk vgnd vgnd vpwr vpwr q q_n kodal_dff_1" in lines


def test_static_timing_needs_opensta(tmp_path, monkeypatch):
    monkeypatch.setattr(shutil, "which", lambda name: None)
    with pytest.raises(path.PathError, match="not on PATH"):
        path.static_timing(ROOT / "lib" / "kodal_tt.lib", tmp_path, 5.0)


def test_static_timing_reads_the_committed_library(tmp_path):
    print("path: OpenSTA times the path on lib/kodal_tt.lib")
    checks = path.static_timing(ROOT / "lib" / "kodal_tt.lib", tmp_path, 5.0)
    assert [check.pin for check in checks] == ["D", "D_N"]
    assert all(0.5 < check.arrival < 2.5 and check.slack > 0 for check in checks)


def test_static_timing_refuses_a_garbled_library(tmp_path):
    library = tmp_path / "garbled.lib"
    library.write_text((ROOT / "lib" / "kodal_tt.lib").read_text()[:5000])
    with pytest.raises(path.PathError, match="OpenSTA failed"):
        path.static_timing(library, tmp_path / "run", 5.0)


def test_run_refuses_a_missing_library(tmp_path):
    with pytest.raises(path.PathError, match="does not exist"):
        path.run(None, "nokit", tmp_path)


def test_main_needs_the_corner(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    assert path.main([]) == 1
    assert "SIGNOFF_CORNER" in capsys.readouterr().err


def test_least_period_is_where_opensta_stops_meeting_the_path(tmp_path):
    library = ROOT / "lib" / "kodal_ss.lib"
    period = path.least_period(path.static_timing(library, tmp_path, path.REFERENCE_PERIOD), path.REFERENCE_PERIOD)
    met = path.tightest(path.static_timing(library, tmp_path, period)).slack
    short = path.tightest(path.static_timing(library, tmp_path, period - path.PERIOD_STEP)).slack
    print(f"path: OpenSTA's slack on kodal_ss.lib is {met:+.4f} ns at {period:.2f} ns and {short:+.4f} ns 10 ps shorter")
    assert 0 <= met < path.PERIOD_STEP / 2
    assert short < 0
