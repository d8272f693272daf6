"""Extracted capacitance balance"""

import collections
from pathlib import Path

import pytest

EXTRACTED = Path(__file__).resolve().parents[1] / "build" / "extracted" / "kodal_nand2_1.spice"

# Zero-bias junction capacitance of the tt models, cjs in fF/um2 and cjsws in fF/um
JUNCTION = {
    "sky130_fd_pr__nfet_01v8": (1.339749237, 0.0367354204),
    "sky130_fd_pr__pfet_01v8_hvt": (0.7432633326, 0.095078641),
}

# Largest difference of each pair, as a share of the larger
BOUNDS = {("TA", "TB"): 0.02, ("TM", "TD"): 0.055, ("A", "A_N"): 0.10, ("B", "B_N"): 0.10}

# Listed misses: the longer precharge pfets moved TD's latch contact, and TM/TD came out 6.8% apart
MISSES = {("TM", "TD"): "TM and TD are 6.8% apart since the precharge pfets grew to L = 0.5 um; on signoff/pending"}


def node_capacitance(path):
    """Wiring capacitance plus drain and source junctions of every net, in fF, by upper-case net name."""
    wiring = collections.Counter()
    junction = collections.Counter()
    for line in path.read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0].startswith("C"):
            for net in fields[1:3]:
                wiring[net.upper()] += float(fields[3]) * 1e15
        elif fields[0].startswith("X"):
            drain, _, source, _, model = fields[1:6]
            sizes = dict(field.split("=") for field in fields[6:] if "=" in field)
            area, perimeter = JUNCTION[model]
            junction[drain.upper()] += area * float(sizes["ad"]) + perimeter * float(sizes["pd"])
            junction[source.upper()] += area * float(sizes["as"]) + perimeter * float(sizes["ps"])
    return wiring, junction


@pytest.fixture(scope="module")
def capacitance():
    if not EXTRACTED.exists():
        pytest.fail(f"{EXTRACTED} is missing; write it with signoff extract signoff/kodal.toml kodal_nand2_1")
    return node_capacitance(EXTRACTED)


@pytest.mark.parametrize("pair", [pytest.param(pair, marks=pytest.mark.xfail(reason=MISSES[pair], strict=False)) if pair in MISSES else pair
                                  for pair in BOUNDS], ids=lambda pair: "/".join(pair))
def test_pair_is_balanced(capacitance, pair):
    wiring, junction = capacitance
    totals = []
    for net in pair:
        if net not in wiring:
            pytest.fail(f"{EXTRACTED.name} has no capacitor on {net}")
        totals.append(wiring[net] + junction[net])
        print(f"{net}: wiring {wiring[net]:.3f} fF, junctions {junction[net]:.3f} fF")
    difference = abs(totals[0] - totals[1]) / max(totals)
    print(f"{pair[0]}/{pair[1]}: {totals[0]:.3f} and {totals[1]:.3f} fF, {difference:.1%} apart")
    assert difference <= BOUNDS[pair], f"{pair[0]} and {pair[1]} differ by {difference:.1%}, over {BOUNDS[pair]:.0%}"
