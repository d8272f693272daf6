"""Device models of every cell"""

from pathlib import Path

import pytest

from kodal import netlist

ROOT = Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "build" / "extracted"
ALLOWED = {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"}
CELLS = list(netlist.CELLS)


def devices(path):
    """(drain, gate, source, model) of each device line of a CDL or extracted netlist."""
    found = []
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if fields and fields[0][0] in "Xx" and len(fields) > 5:
            found.append((fields[1], fields[2], fields[3], fields[5]))
    if not found:
        pytest.fail(f"{path} holds no device")
    return found


def sources(name):
    extracted = EXTRACTED / f"{name}.spice"
    if not extracted.exists():
        pytest.fail(f"{extracted} is missing; write it with signoff extract signoff/kodal.toml {name}")
    return [ROOT / "cdl" / f"{name}.cdl", extracted]


@pytest.mark.parametrize("name", CELLS)
def test_every_device_is_a_kit_device_of_the_plan(name):
    for path in sources(name):
        models = sorted({model for *_, model in devices(path)})
        print(f"{path.name}: {', '.join(models)}")
        strangers = sorted(set(models) - ALLOWED)
        assert not strangers, f"{path.name} uses {', '.join(strangers)}; the cells take only {', '.join(sorted(ALLOWED))}"


@pytest.mark.parametrize("name", CELLS)
def test_current_source_is_an_nfet_gate_capacitor(name):
    for path in sources(name):
        capacitors = [model for drain, gate, source, model in devices(path)
                      if drain.upper() == source.upper() and gate.upper() == "VPWR"]
        assert capacitors and set(capacitors) == {"sky130_fd_pr__nfet_01v8"}, f"{path.name}: C1 is {capacitors}"


def test_a_standard_threshold_pfet_is_refused(tmp_path):
    print("devices: a netlist with a standard-threshold pfet fails")
    path = tmp_path / "cell.cdl"
    path.write_text(".subckt cell A Y VPWR VGND\nXP Y A VPWR VPWR sky130_fd_pr__pfet_01v8 w=1 l=0.15\n.ends\n")
    models = {model for *_, model in devices(path)}
    assert models - ALLOWED == {"sky130_fd_pr__pfet_01v8"}


def test_a_netlist_without_devices_fails(tmp_path):
    path = tmp_path / "empty.cdl"
    path.write_text(".subckt empty A Y\n.ends\n")
    with pytest.raises(pytest.fail.Exception):
        devices(path)
