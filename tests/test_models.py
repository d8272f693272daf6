"""Model section tests"""

import re
import subprocess

import pytest

from kodal import models, netlist

CORNERS = ("tt", "ss", "ff")


@pytest.mark.parametrize("corner", CORNERS)
def test_section_includes_the_fet_models_and_its_parameters(corner):
    lines = models.section_lines(corner)
    print(f"section {corner}: {len(lines)} cards")
    assert any(line.endswith('continuous/models_fet.spice"') for line in lines)
    assert any(line.endswith(f'continuous/parameters_fet_{corner}.spice"') for line in lines)
    assert ".param MC_MM_SWITCH=0" in lines


def test_missing_section_fails():
    with pytest.raises(models.ModelError, match="no section nokit"):
        models.section_lines("nokit")


def test_missing_library_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(models.ModelError, match="does not exist"):
        models.section_lines("tt")


def test_missing_included_file_fails(tmp_path):
    (tmp_path / "sky130.lib.spice").write_text(".lib tt\n.include continuous/nokit.spice\n.endl tt\n")
    with pytest.raises(models.ModelError, match="nokit.spice, which does not exist"):
        models.section_lines("tt", tmp_path / "sky130.lib.spice")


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
def test_written_out_section_simulates_as_the_library_call(tmp_path, corner):
    called = inverter_values(tmp_path / "called", [f'.lib "{models.library_path()}" {corner}'])
    written = inverter_values(tmp_path / "written", models.section_lines(corner))
    print(f"{corner}: through .lib {called}, written out {written}")
    assert len(called) == 3
    assert written == called
