"""Implant enclosure check"""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from kodal import implants
from kodal.pcells import LAYERS

ROOT = Path(__file__).resolve().parent.parent


def write(path, boxes, cells=("probe",)):
    """A GDS file of boxes in um by layer name, in the first of the given top cells."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = [layout.create_cell(name) for name in cells][0]
    for layer, (left, bottom, right, top_y) in boxes:
        box = db.Box(round(left * 1000), round(bottom * 1000), round(right * 1000), round(top_y * 1000))
        top.shapes(layout.layer(*LAYERS[layer])).insert(box)
    layout.write(str(path))
    return path


def markers(path):
    name, found = implants.check(path)
    print(f"{name}: " + "; ".join(miss.line(name) for miss in found))
    return {miss.rule: miss.places for miss in found}


# Enclosure at and past the limit
@pytest.mark.parametrize("implant, layer, rule", [
    ("nsdm", "diff", "nsd.5a"), ("nsdm", "tap", "nsd.5b"), ("psdm", "diff", "psd.5a"), ("psdm", "tap", "psd.5b"),
])
def test_enclosure_at_the_limit_passes_and_just_under_it_fails(tmp_path, implant, layer, rule):
    assert markers(write(tmp_path / "at.gds", [(layer, (1, 1, 2, 2)), (implant, (0.875, 0.875, 2.125, 2.125))])) == {}
    found = markers(write(tmp_path / "under.gds", [(layer, (1, 1, 2, 2)), (implant, (0.875, 0.875, 2.125, 2.12))]))
    assert found == {rule: [(1.5, 2.06)]}


def test_each_short_side_is_a_marker_of_its_own(tmp_path):
    found = markers(write(tmp_path / "two.gds", [("diff", (1, 1, 2, 2)), ("nsdm", (0.88, 0.875, 2.125, 2.12))]))
    assert found == {"nsd.5a": [(0.94, 1.5), (1.5, 2.06)]}


def test_diffusion_past_its_implant_fails(tmp_path):
    found = markers(write(tmp_path / "past.gds", [("diff", (1, 1, 2, 2)), ("nsdm", (0.875, 0.875, 2.125, 1.5))]))
    assert "nsd.5a" in found and "n/psd.9" in found


def test_diffusion_without_implant_fails(tmp_path):
    assert markers(write(tmp_path / "bare.gds", [("diff", (1, 1, 2, 2))])) == {"n/psd.9": [(1.5, 1.5)]}


# Butting edges
def test_butting_edge_of_a_tap_is_let_off(tmp_path):
    boxes = [
        ("diff", (1, 1, 2, 2)), ("nsdm", (0.875, 0.875, 2, 2.125)),
        ("tap", (2, 1, 2.5, 2)), ("psdm", (2, 0.875, 2.625, 2.125)),
    ]
    assert markers(write(tmp_path / "butted.gds", boxes)) == {}


def test_implant_edge_on_a_diffusion_edge_with_nothing_beyond_fails(tmp_path):
    boxes = [("diff", (1, 1, 2, 2)), ("nsdm", (0.875, 0.875, 2, 2.125)), ("psdm", (2, 0.875, 2.625, 2.125))]
    assert markers(write(tmp_path / "open.gds", boxes)) == {"nsd.5a": [(2.0, 1.5)]}


# Inputs that cannot be judged
def test_missing_file_fails(tmp_path):
    with pytest.raises(implants.CheckError, match="no such file"):
        implants.check(tmp_path / "absent.gds")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02garbled" * 8)
    with pytest.raises(implants.CheckError, match="not a readable layout"):
        implants.check(path)


def test_layout_without_diffusion_fails(tmp_path):
    with pytest.raises(implants.CheckError, match="no diffusion or tap"):
        implants.check(write(tmp_path / "empty.gds", [("nsdm", (0, 0, 1, 1))]))


def test_two_top_cells_need_a_name(tmp_path):
    path = write(tmp_path / "two_tops.gds", [("diff", (1, 1, 2, 2)), ("nsdm", (0.875, 0.875, 2.125, 2.125))], ("first", "second"))
    with pytest.raises(implants.CheckError, match="2 top cells"):
        implants.check(path)
    assert implants.check(path, "first") == ("first", [])
    with pytest.raises(implants.CheckError, match="no cell third"):
        implants.check(path, "third")


# Command line
def test_command_exit_codes(tmp_path, capsys):
    clean = write(tmp_path / "clean.gds", [("diff", (1, 1, 2, 2)), ("nsdm", (0.875, 0.875, 2.125, 2.125))])
    short = write(tmp_path / "short.gds", [("diff", (1, 1, 2, 2)), ("nsdm", (0.875, 0.875, 2.125, 2.12))])
    assert implants.main([str(clean)]) == 0
    assert implants.main([str(clean), str(short)]) == 1
    assert "FAIL, 1 markers in 2 layouts" in capsys.readouterr().out
    assert implants.main([str(short), str(tmp_path / "absent.gds")]) == 2


# Planted bug on the cells
def test_foot_without_its_nsdm_is_caught(tmp_path):
    """Draw kodal_nand2_1 from a copy with the foot's nsdm box taken out, and find the drain row's marker."""
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "kodal", copy / "kodal")
    patch = ROOT / "tests" / "faults" / "foot_nsdm_cut.patch"
    print(f"git apply {patch.relative_to(ROOT)} in a copy")
    subprocess.run(["git", "apply", str(patch)], cwd=copy, check=True)

    environment = dict(os.environ)
    for source, out in ((copy, tmp_path / "planted"), (ROOT, tmp_path / "drawn")):
        environment["PYTHONPATH"] = str(source)
        subprocess.run([sys.executable, "-m", "kodal.layout", "--out", str(out), "kodal_nand2_1"],
                       cwd=source, env=environment, check=True)
    assert markers(tmp_path / "drawn" / "kodal_nand2_1.gds") == {}
    assert markers(tmp_path / "planted" / "kodal_nand2_1.gds") == {"nsd.5a": [(9.325, 4.485)]}
