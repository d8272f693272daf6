"""Flip-flop layouts"""

import re

import klayout.db as db
import pytest

from kodal import layout, lef, netlist, template
from kodal.cells import CELLS
from kodal.pcells import units
from kodal.rules import value

FLIP_FLOPS = ["kodal_dff_1", "kodal_dffs_1"]


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    folder = tmp_path_factory.mktemp("views")
    widths = {}
    for name in FLIP_FLOPS:
        canvas = CELLS[name]()
        layout.write_gds(canvas.layout(), folder / "gds" / f"{name}.gds")
        widths[name] = canvas.width
    assert lef.main(["--gds", str(folder / "gds"), "--out", str(folder / "lef"), *FLIP_FLOPS]) == 0
    return folder / "lef", widths


@pytest.mark.parametrize("name", FLIP_FLOPS)
def test_pins_follow_the_port_order(written, name):
    folder, _ = written
    text = (folder / f"{name}.lef").read_text()
    pins = re.findall(r"(?m)^  PIN (\S+)$", text)
    print(f"{name} pins:", " ".join(pins))
    assert pins == netlist.cell(name).ports
    assert "SITE kodal_dbl ;" in text


@pytest.mark.parametrize("name", FLIP_FLOPS)
def test_width_is_whole_sites(written, name):
    folder, widths = written
    sites = template.width_in_sites(widths[name])
    print(f"{name}: {widths[name]:g} um, {sites} sites")
    size = re.search(r"SIZE (\S+) BY (\S+) ;", (folder / f"{name}.lef").read_text())
    assert float(size.group(1)) == pytest.approx(sites * template.SITE_WIDTH)
    assert float(size.group(2)) == pytest.approx(template.HEIGHT)


@pytest.mark.parametrize("name", FLIP_FLOPS)
def test_every_pfet_lies_inside_hvtp(name):
    shapes = CELLS[name]().shapes()
    gates = (shapes.region("poly") & shapes.region("diff") & shapes.region("nwell")).merged()
    hvtp = shapes.region("hvtp").merged()
    margin = units(value("hvtp_pfet_enclosure"))
    print(f"{name}: {gates.count()} pfet gates")
    assert gates.count() > 0
    for gate in gates.each():
        assert (db.Region(gate).sized(margin) - hvtp).is_empty(), f"{gate} is less than {value('hvtp_pfet_enclosure'):g} um inside hvtp"
