"""Signoff configuration against the gate family"""

import re
import tomllib
from pathlib import Path

import pytest

from kodal import balance, gates, netlist

ROOT = Path(__file__).resolve().parent.parent


def config():
    with open(ROOT / "signoff" / "kodal.toml", "rb") as stream:
        return tomllib.load(stream)


@pytest.mark.parametrize("name", list(gates.GATES))
def test_gate_entry_follows_the_family(name):
    entries = {entry["name"]: entry for entry in config()["cell"]}
    assert name in entries, f"signoff/kodal.toml has no [[cell]] entry for {name}"
    assert entries[name]["legal"] == gates.legal(name)
    assert entries[name]["precharge"] == gates.PRECHARGE


def test_library_lists_every_cell_in_order():
    assert config()["library"]["cells"] == list(netlist.CELLS)


def test_balance_bench_runs_every_bench_cell():
    benches = {bench["name"]: bench for bench in config()["bench"]}
    assert benches["balance"]["cell"] == list(balance.BENCH_CELLS)


def test_makefile_builds_every_cell_in_order():
    cells = re.search(r"^CELLS := (.*)$", (ROOT / "Makefile").read_text(), re.M)
    assert cells is not None, "the Makefile sets no CELLS"
    assert cells[1].split() == list(netlist.CELLS)


@pytest.mark.parametrize("entry", config()["fault"], ids=lambda entry: entry["patch"])
def test_fault_patch_applies_without_fuzz(tmp_path, entry):
    import shutil
    import subprocess

    if shutil.which("patch") is None:
        pytest.fail("patch is not on PATH")
    patch = ROOT / entry["patch"]
    done = subprocess.run(["patch", "-p1", "--dry-run", "--fuzz=0", "--force", "-d", str(ROOT), "-i", str(patch)],
                          capture_output=True, text=True)
    print(done.stdout.strip())
    assert done.returncode == 0 and "offset" not in done.stdout and "fuzz" not in done.stdout, done.stdout + done.stderr
    assert patch.read_text().splitlines()[0].startswith("Deliberate test bug")
