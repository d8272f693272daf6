"""Signoff configuration against the gate family"""

import re
import shutil
import subprocess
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


PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


def test_every_fault_entry_names_a_committed_patch():
    named = {ROOT / entry["patch"] for entry in config()["fault"]}
    assert named <= set(PATCHES), f"[[fault]] patches outside tests/faults: {sorted(map(str, named - set(PATCHES)))}"


def apply_check(patch):
    """git apply --check takes no fuzz, so a patch whose context has moved fails here and not later in signoff."""
    if shutil.which("git") is None:
        pytest.fail("git is not on PATH")
    print(f"git apply --check {patch.relative_to(ROOT)}")
    return subprocess.run(["git", "apply", "--check", str(patch)], cwd=ROOT, capture_output=True, text=True)


@pytest.mark.parametrize("patch", PATCHES, ids=lambda patch: patch.name)
def test_fault_patch_applies_exactly(patch):
    done = apply_check(patch)
    assert done.returncode == 0, done.stderr
    assert patch.read_text().splitlines()[0].startswith("Deliberate test bug")


def test_stale_fault_patch_is_refused():
    done = apply_check(ROOT / "tests" / "cases" / "stale_fault.patch")
    assert done.returncode != 0 and "patch does not apply" in done.stderr
