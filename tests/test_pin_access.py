"""Router access to every signal pin"""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from kodal import netlist

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "pin_access"
PLATFORM = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms" / "sky130hd"

# Instances of each cell in each orientation, each a site further from the last, so that the router meets the
# cell at more than one offset to its tracks
OFFSETS = 3
ORIENTS = ("R0", "MX", "MY", "R180")

SCRIPT = """
read_lef {tech}
read_lef {kit}
read_lef {site}
foreach lef {{{lefs}}} {{ read_lef $lef }}
set db [ord::get_db]
set block [odb::dbBlock_create [odb::dbChip_create $db [$db getTech]] probe]
$block setDefUnits 1000
set site NULL
foreach lib [$db getLibs] {{ if {{[set site [$lib findSite kodal_dbl]] ne "NULL"}} {{ break }} }}

# Place each cell in every orientation at several offsets, each signal pin on a net of its own
set y 5440
set widest 0
set count 0
foreach cell {{{cells}}} {{
  set master [$db findMaster $cell]
  foreach orient {{{orients}}} {{
    set x 5520
    for {{set step 0}} {{$step < {offsets}}} {{incr step}} {{
      set inst [odb::dbInst_create $block $master "${{cell}}_${{orient}}_$step"]
      $inst setOrient $orient
      $inst setLocation $x $y
      $inst setPlacementStatus PLACED
      foreach iterm [$inst getITerms] {{
        if {{[[$iterm getMTerm] getSigType] ne "SIGNAL"}} {{ continue }}
        $iterm connect [odb::dbNet_create $block "net[incr count]"]
      }}
      set x [expr {{$x + [$master getWidth] + 460 * ($step + 1)}}]
    }}
    set widest [expr {{max($widest, $x)}}]
    set y [expr {{$y + 10880}}]
  }}
}}
$block setDieArea [odb::new_Rect 0 0 [expr {{$widest + 5520}}] [expr {{$y + 5440}}]]
for {{set row 5440}} {{$row < $y}} {{incr row 5440}} {{
  odb::dbRow_create $block "row$row" $site 5520 $row R0 HORIZONTAL [expr {{($widest - 5520) / 460}}] 460
}}
source {tracks}
set_routing_layers -signal met1-met5
puts "pin access: $count pins"
pin_access
puts "pin access: done"
"""


def run_pin_access(folder, cells, lef=ROOT / "lef"):
    """OpenROAD's detailed router's pin access on the cells, as the flow runs it; returns the unreachable pins."""
    if shutil.which("openroad") is None:
        pytest.fail("openroad is not on PATH")
    script = folder / "pin_access.tcl"
    script.write_text(SCRIPT.format(tech=PLATFORM / "lef" / "sky130_fd_sc_hd.tlef",
                                    kit=PLATFORM / "lef" / "sky130_fd_sc_hd_merged.lef", site=ROOT / "lef" / "kodal_dbl.lef",
                                    lefs=" ".join(str(lef / f"{cell}.lef") for cell in cells), cells=" ".join(cells), orients=" ".join(ORIENTS), offsets=OFFSETS,
                                    tracks=PLATFORM / "make_tracks.tcl"))
    print("pin access:", len(cells), "cells in", len(ORIENTS), "orientations at", OFFSETS, "offsets")
    result = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(script)], cwd=folder,
                            capture_output=True, text=True, timeout=600)
    output = result.stdout + result.stderr
    unreachable = sorted(set(re.findall(r"No access point for \S+?_(?:R0|MX|MY|R180)_\d+/(\S+) \((\S+)\)", output)))
    if not unreachable and (result.returncode != 0 or "pin access: done" not in output):
        pytest.fail(f"pin access did not finish:\n{output[-3000:]}")
    return [f"{cell}/{pin}" for pin, cell in unreachable]


def test_router_reaches_every_signal_pin(tmp_path):
    unreachable = run_pin_access(tmp_path, list(netlist.CELLS))
    assert unreachable == [], f"no access point for {', '.join(unreachable)}"


def test_pin_under_an_obstruction_is_named(tmp_path):
    assert run_pin_access(tmp_path, ["kodal_probe_1"], lef=CASES) == ["kodal_probe_1/A"]
