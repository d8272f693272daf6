"""Balance bench"""

import math
import os
import re
import subprocess
from pathlib import Path

import pytest

from kodal import balance

ROOT = Path(__file__).resolve().parent.parent
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"


def plan():
    return balance.schedule("kodal_nand2_1")


# Schedule and deck

def test_every_transition_has_one_cycle():
    found = plan()
    assert len(found.vectors) == 4
    assert sorted(found.transitions) == sorted((first, second) for first in found.vectors for second in found.vectors)


def test_committed_deck_is_the_generated_one():
    assert (ROOT / "benches/balance.sp").read_text() == balance.deck()


def test_inputs_return_to_zero_while_clk_is_low():
    found = plan()
    for pin, points in balance.input_waves(found).items():
        times = [float(point.split()[0].rstrip("n")) for point in points[1:]]
        for rise, high, fall, low in zip(times[::4], times[1::4], times[2::4], times[3::4]):
            cycle = math.floor((rise - balance.FIRST_EDGE) / balance.PERIOD)
            start = found.cycle_start(cycle)
            assert start < rise and low < start + balance.PERIOD, pin
            assert fall > start + balance.PERIOD / 2, pin


# NED and NSD against energies worked out on paper

@pytest.mark.parametrize("energies", [[10.0, 12.0, 11.0, 9.0], [9.0, 11.0, 12.0, 10.0], [12.0, 9.0, 10.0, 11.0]])
def test_ned_and_nsd_of_known_energies(energies):
    # Emax 12, Emin 9: NED = 3 / 12. Mean 10.5, deviations 0.5 and 1.5 twice each: sigma = sqrt(1.25).
    assert balance.ned(energies) == pytest.approx(0.25)
    assert balance.nsd(energies) == pytest.approx(math.sqrt(1.25) / 10.5)


# Synthetic runs

def run_text(found, charges, inputs=1e-15, evaluation=-4e-7):
    lines = []
    for number in range(len(found.transitions)):
        lines.append(f"nand2_1_supply{number}              = {-charges[number]:.6e} from= 1e-09 to= 6e-09")
        lines.append(f"nand2_1_input{number}_a             = {-inputs:.6e} from= 1e-09 to= 3e-09")
        lines.append(f"nand2_1_evaluation{number}          = {evaluation:.6e} from= 1e-09 to= 3e-09")
        lines.append(f"nand2_1_rail{number}_0              = 6.000000e-01")
    return "\n".join(lines) + "\n"


def test_cycle_energy_adds_the_input_charge():
    found = plan()
    values = balance.measures(run_text(found, [50e-15] * 16, inputs=2e-15), found)
    energies = balance.cycle_energies(values, found, 1.8)
    assert energies == pytest.approx([1.8 * 52.0] * 16)


@pytest.mark.parametrize("change, words", [
    (lambda text: text.replace("nand2_1_supply3              = -5.000000e-14", "nand2_1_supply3              = nan"), "nand2_1_supply3 printed nan"),
    (lambda text: text + "meas tran nand2_1_supply3 integ i(vnand2_1) from=16n to=21n failed!\n", "nand2_1_supply3 failed"),
    (lambda text: re.sub(r"(?m)^nand2_1_supply15 .*\n", "", text), "15 cycle energies"),
    (lambda text: text.replace("nand2_1_supply3              = -5.000000e-14", "nand2_1_supply3              = 5.000000e-14"), "energy of"),
])
def test_bad_run_fails(change, words):
    found = plan()
    text = change(run_text(found, [50e-15] * 16))
    with pytest.raises(balance.BalanceError, match=words):
        balance.cycle_energies(balance.measures(text, found), found, 1.8)


def write_raw(path, time, current):
    lines = ["Title: synthetic", "Plotname: Transient Analysis", "Flags: real", "No. Variables: 2", f"No. Points: {len(time)}",
             "Variables:", "\t0\ttime\ttime", "\t1\ti(vnand2_1)\tcurrent", "Values:"]
    for index, (when, amperes) in enumerate(zip(time, current)):
        lines += [f" {index}\t{when:.15e}", f"\t{amperes:.15e}", ""]
    path.write_text("\n".join(lines))


def test_post_prints_nothing_without_its_raw_file(tmp_path, capsys):
    (tmp_path / "run.log").write_text(run_text(plan(), [50e-15] * 16))
    assert balance.main(["post", "--run", str(tmp_path), "--vdd", "1.8"]) == 1
    captured = capsys.readouterr()
    assert "balance.raw does not exist" in captured.err
    assert captured.out == ""


def test_post_prints_nothing_on_a_garbled_raw_file(tmp_path, capsys):
    (tmp_path / "run.log").write_text(run_text(plan(), [50e-15] * 16))
    (tmp_path / "balance.raw").write_text("Title: synthetic\nNo. Variables: 2\nValues:\n 0 0.0\n")
    assert balance.main(["post", "--run", str(tmp_path), "--vdd", "1.8"]) == 1
    captured = capsys.readouterr()
    assert "not an ASCII ngspice raw file" in captured.err
    assert captured.out == ""


def test_post_prints_nothing_when_a_measure_is_nan(tmp_path, capsys):
    found = plan()
    text = run_text(found, [50e-15] * 16).replace("nand2_1_supply3              = -5.000000e-14", "nand2_1_supply3              = nan")
    (tmp_path / "run.log").write_text(text)
    write_raw(tmp_path / "balance.raw", [0.0, 1e-7], [-1e-5, -1e-5])
    assert balance.main(["post", "--run", str(tmp_path), "--vdd", "1.8"]) == 1
    assert capsys.readouterr().out == ""


def test_second_integration_finds_a_wrong_window(tmp_path):
    found = plan()
    time = [0.0, found.stop * 1e-9]
    write_raw(tmp_path / "balance.raw", time, [-1e-5, -1e-5])
    charges = [1e-5 * balance.PERIOD * 1e-9] * 16
    values = balance.measures(run_text(found, charges), found)
    raw = balance.read_raw(tmp_path / "balance.raw")
    assert balance.integration_error(raw, values, found) == pytest.approx(0, abs=1e-9)
    values["supply7"] *= 1.01
    assert balance.integration_error(raw, values, found) == pytest.approx(100 / 101, rel=1e-6)


# Against ngspice

def simulate(folder, deck):
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    (folder / "bench.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    return done.stdout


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
    deck = balance.deck(["kodal_nand2_1"]).replace(".control", f".lib \"{MODELS}\" tt\n.param vdd={vdd}\n{standin}\n.control", 1)
    log = simulate(tmp_path, deck)
    found = plan()
    values = balance.measures(log, found)
    energies = balance.cycle_energies(values, found, vdd)
    print(f"plain capacitor: C V^2 = {capacitance * vdd ** 2 * 1e15:.3f} fJ, bench cycles {min(energies):.3f} to {max(energies):.3f} fJ")
    assert energies == pytest.approx([capacitance * vdd ** 2 * 1e15] * 16, rel=0.01)


@pytest.mark.slow
def test_trapezoid_and_meas_agree_on_a_known_pulse(tmp_path):
    # A triangle of 1 mA peak and 1 ns base holds 0.5 pC
    deck = "\n".join([
        "* known pulse", "ipulse 0 node pwl(0 0 1n 0 1.5n 1m 2n 0 5n 0)", "vsense node sense 0", "rload sense 0 1k",
        ".tran 10p 5n", ".control", "set filetype=ascii", "run", "write pulse.raw i(vsense)",
        "meas tran charge integ i(vsense) from=0.5n to=3n", ".endc", ".end", ""])
    log = simulate(tmp_path, deck)
    measured = float(re.search(r"^charge\s*=\s*(\S+)", log, re.M)[1])
    time, columns = balance.read_raw(tmp_path / "pulse.raw")
    summed = balance.trapezoid(time, columns["i(vsense)"], 0.5e-9, 3e-9)
    print(f"known pulse 0.5 pC: .meas {measured:.6e} C, trapezoid {summed:.6e} C")
    assert measured == pytest.approx(0.5e-12, rel=0.005)
    assert summed == pytest.approx(0.5e-12, rel=0.005)
