"""Flip-flop layouts"""

import re

import klayout.db as db
import pytest

from kodal import layout, lef, netlist, template
from kodal.cells import CELLS, dff_1
from kodal.pcells import fingers, units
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
def test_sense_pfets_lie_outside_hvtp(name):
    shapes = CELLS[name]().shapes()
    gates = (shapes.region("poly") & shapes.region("diff") & shapes.region("nwell")).merged()
    hvtp = shapes.region("hvtp").merged()
    margin = units(value("hvtp_pfet_enclosure"))
    standard = [gate for gate in gates.each() if (db.Region(gate) & hvtp).is_empty()]
    high = [gate for gate in gates.each() if not (db.Region(gate) & hvtp).is_empty()]
    cell = netlist.cell(name)
    expected = sum(fingers(device.width, dff_1.P_MOST)[0] for device in cell.devices if device.model == netlist.PFET_SENSE)
    print(f"{name}: {len(standard)} standard-threshold and {len(high)} high-threshold pfet gates")
    assert len(standard) == expected
    for gate in standard:
        assert (db.Region(gate).sized(units(value("hvtp_pfet_space")) - 1) & hvtp).is_empty(), f"hvtp near {gate}"
    for gate in high:
        assert (db.Region(gate).sized(margin) - hvtp).is_empty(), f"{gate} is less than {value('hvtp_pfet_enclosure'):g} um inside hvtp"
