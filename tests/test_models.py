"""Trimmed model library tests"""

import re
import subprocess

import pytest

from kodal import models, netlist

CORNERS = ("tt", "ss", "ff")


@pytest.mark.parametrize("corner", CORNERS)
def test_trimmed_section_defines_each_cell_model_once(corner):
    text = models.trimmed(corner)
    defined = re.findall(r"^\.subckt\s+(\S+)", text, re.M | re.I)
    print(f"section {corner}: {len(text) // 1000} kB, subcircuits {defined}")
    assert sorted(defined) == sorted(netlist.MODELS)
    assert ".param MC_MM_SWITCH=0" in text


def test_missing_section_fails():
    with pytest.raises(models.ModelError, match="no section nokit"):
        models.trimmed("nokit")


def test_missing_library_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(models.ModelError, match="does not exist"):
        models.trimmed("tt")


def test_missing_model_fails():
    with pytest.raises(models.ModelError, match="sky130_fd_pr__nfet_nokit 0 times"):
        models.trimmed("tt", ("sky130_fd_pr__nfet_nokit",))


def test_twice_defined_model_fails():
    block = ".subckt sky130_fd_pr__nfet_01v8 d g s b\n.ends sky130_fd_pr__nfet_01v8\n"
    with pytest.raises(models.ModelError, match="2 times"):
        models.subcircuits(block + block, [netlist.NFET])


def test_cached_file_is_rewritten_when_changed(tmp_path):
    path = models.cached("tt", folder=tmp_path)
    path.write_text("* damaged\n")
    assert models.cached("tt", folder=tmp_path) == path
    assert path.read_text() == models.trimmed("tt")


def inverter_values(folder, load_lines):
    """Printed values of an inverter's operating point and edge under the given model lines."""
    folder.mkdir()
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    deck = [
        "* inverter", *load_lines, "vdd vdd 0 1.8", "vin in 0 pwl(0 0 1n 0 1.05n 1.8)",
        f"xp out in vdd vdd {netlist.PFET} w=0.84 l=0.15", f"xn out in 0 0 {netlist.NFET} w=0.42 l=0.15", "c1 out 0 2f",
        ".control", "op", "print i(vdd)", "tran 1p 3n 0 10p",
        "meas tran fall when v(out)=0.9 fall=1", "meas tran charge integ i(vdd) from=0 to=3n", ".endc", ".end",
    ]
    (folder / "deck.sp").write_text("\n".join(deck) + "\n")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    return dict(re.findall(r"^(i\(vdd\)|fall|charge)\s*=\s*(\S+)", done.stdout, re.M))


@pytest.mark.slow
@pytest.mark.parametrize("corner", CORNERS)
def test_trimmed_section_simulates_as_the_whole_library(tmp_path, corner):
    whole = inverter_values(tmp_path / "whole", [f'.lib "{models.library_path()}" {corner}'])
    trimmed = inverter_values(tmp_path / "trimmed", [f'.include "{models.cached(corner, folder=tmp_path)}"'])
    print(f"{corner}: whole library {whole}, trimmed {trimmed}")
    assert len(whole) == 3
    assert trimmed == whole
