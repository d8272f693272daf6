"""Extracted capacitance balance"""

from pathlib import Path

import pytest

from kodal import tables

ROOT = Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "build" / "extracted"

# Largest difference of each kind of pair, as a share of the larger
BOUNDS = {"rails": 0.02, "nodes": 0.055, "inputs": 0.10}

# Listed misses, whose figures doc/generated/pairs.rst gives. In the mirrored tree an input's two gates lie either side of the centre line, so the pair's poly
# lines differ in length, and the input joined by a bar between the chains carries the least. The input pins'
# vias keep the top track free, and the sense stages' rail pads and feet sit beside the rails' ends, so TA and TB
# do not share one environment.
MISSES = {
    ("kodal_nand2_1", "TA", "TB"): "TA and TB: the input pins' vias keep TB off the top track, and the rails' ends meet the sense stages unlike",
    ("kodal_nor2_1", "TA", "TB"): "TA and TB, as kodal_nand2_1's",
    ("kodal_aoi21_1", "TA", "TB"): "TA and TB: the input pins' vias keep TB off the top track",
    ("kodal_aoi21_1", "TM1", "TD1"): "TM1 and TD1 since the rails left the top track",
    ("kodal_oai21_1", "TA", "TB"): "TA and TB, as kodal_aoi21_1's",
    ("kodal_oai21_1", "TM1", "TD1"): "TM1 and TD1, as kodal_aoi21_1's",
    ("kodal_nand2_1", "A", "A_N"): "A and A_N in wiring: A takes the bar between the chains and A_N a poly line",
    ("kodal_nor2_1", "A_N", "A"): "A_N and A in wiring, as kodal_nand2_1's A and A_N",
    ("kodal_aoi21_1", "A1", "A1_N"): "A1 and A1_N in wiring: A1 takes the bar between the chains",
    ("kodal_aoi21_1", "A2", "A2_N"): "A2 and A2_N in wiring: their poly lines differ in length",
    ("kodal_oai21_1", "A1_N", "A1"): "A1_N and A1 in wiring, as kodal_aoi21_1's A1 and A1_N",
    ("kodal_oai21_1", "A2_N", "A2"): "A2_N and A2 in wiring, as kodal_aoi21_1's A2 and A2_N",
}


def pairs():
    return tables.balanced_pairs()


# Pending row that names each kind of listed miss
PENDING_ROWS = {"rails": "plan:layout:rail_pairs", "nodes": "plan:layout:rail_pairs", "inputs": "plan:layout:input_pairs"}


def test_listed_misses_are_pairs_of_the_family():
    known = {pair[:3] for pair in pairs()}
    assert set(MISSES) <= known, f"listed misses that are no pair: {sorted(set(MISSES) - known)}"


def test_listed_misses_and_pending_rows_go_together():
    """A miss stays listed exactly while signoff/pending keeps the row of its kind, so that the two go together."""
    kinds = {pair[:3]: pair[3] for pair in pairs()}
    wanted = {PENDING_ROWS[kinds[key]] for key in MISSES}
    rows = {line.split()[0] for line in (ROOT / "signoff" / "pending").read_text().splitlines()
            if line.startswith("plan:layout:")}
    print(f"rows wanted by the listed misses {sorted(wanted)}, rows in signoff/pending {sorted(rows)}")
    assert wanted == rows


@pytest.fixture(scope="module")
def capacitance():
    found = {}

    def of(name):
        if name not in found:
            path = EXTRACTED / f"{name}.spice"
            if not path.exists():
                pytest.fail(f"{path} is missing; write it with signoff extract signoff/kodal.toml {name}")
            found[name] = tables.node_capacitance(path)
        return found[name]
    return of


@pytest.mark.parametrize("pair", [pytest.param(pair, marks=pytest.mark.xfail(reason=MISSES[pair[:3]], strict=True))
                                  if pair[:3] in MISSES else pair for pair in pairs()], ids=lambda pair: "/".join(pair[:3]))
def test_pair_is_balanced(capacitance, pair):
    name, one, other, kind = pair
    wiring, junction = capacitance(name)
    totals = []
    for net in (one, other):
        if net not in wiring:
            pytest.fail(f"{name}.spice has no capacitor on {net}")
        totals.append(wiring[net] + junction[net])
        print(f"{name} {net}: wiring {wiring[net]:.3f} fF, junctions {junction[net]:.3f} fF")
    difference = abs(totals[0] - totals[1]) / max(totals)
    print(f"{one}/{other}: {totals[0]:.3f} and {totals[1]:.3f} fF, {difference:.1%} apart")
    assert difference <= BOUNDS[kind], f"{one} and {other} differ by {difference:.1%}, over {BOUNDS[kind]:.0%}"
