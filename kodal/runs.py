"""Bench runs under signoff"""

import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np

# Charge integrators: 1 pF, so that a node at 1 mV holds 1 fC. The resistor gives the node the DC path that an
# operating point needs, and loses under 1e-7 of a run's charge.
CHARGE_FARAD = 1e-12
CHARGE_LEAK_OHM = 1e12

# Lines of an ngspice log that make a run worthless
TROUBLE = re.compile(r"timestep too small|singular matrix|simulation\(s\) aborted|no such command|^\s*error|"
                     r"unable to open|undefined parameter|could not find a valid modelname|non-increasing PWL", re.I | re.M)


def charge_node(source):
    return f"q_{source.lower()}"


def charge_lines(source):
    """A CCCS and a capacitor that integrate the source's current, so that v(q_SOURCE) x CHARGE_FARAD is the charge
    that it has carried since the run began. The simulator integrates it by its own method, so the charge stays
    right however far the step grows between edges."""
    source, node = source.lower(), charge_node(source)
    return [f"f{source}_charge 0 {node} {source} 1", f"c{source}_charge {node} 0 {CHARGE_FARAD:g}",
            f"r{source}_charge {node} 0 {CHARGE_LEAK_OHM:g}", f".ic v({node})=0"]


def trouble(text):
    """The first line of an ngspice log that makes the run worthless, or None."""
    found = TROUBLE.search(text)
    return text[text.rfind("\n", 0, found.start()) + 1:text.find("\n", found.start())].strip() if found else None


def run_deck(folder, title, includes, body, name, error, temperature=None):
    """ngspice's log of a deck run in batch mode in its folder, behind the given includes, refusing a run that
    exits with an error, prints a line that makes it worthless or runs at another temperature than the one given.
    Returns (log, where), where names the log for a message."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text("\n".join([title, *(f'.include "{Path(path).resolve()}"' for path in includes), body]))

    # Hold ngspice to one thread, whatever start-up file it reads
    environment = os.environ | {"OMP_NUM_THREADS": "1"}
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, env=environment)
    text = done.stdout + done.stderr
    (folder / "run.log").write_text(text)
    where = f"{name}: see {folder / 'run.log'}"
    if done.returncode != 0:
        raise error(f"ngspice exited with {done.returncode}; {where}")
    if found := trouble(text):
        raise error(f"ngspice: {found}; {where}")
    if temperature is not None:
        temperatures = {float(value) for value in re.findall(r"Doing analysis at TEMP = (\S+)", text)}
        if temperatures != {temperature}:
            raise error(f"the run was at {sorted(temperatures) or 'no'} C, not {temperature:g} C; {where}")
    return text, where


def run_conditions(folder, vdd, error):
    """(run folder, supply in V) of a bench run, from arguments or signoff's environment.

    error is the exception class that the calling bench raises.
    """
    folder = Path(folder or os.environ.get("SIGNOFF_DIR", ""))
    vdd = vdd if vdd is not None else float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not math.isfinite(vdd):
        raise error("the supply is unknown; give --vdd or run under signoff")
    return folder, vdd


def signoff_corner(error):
    """The corner that signoff runs a bench command at.

    error is the exception class that the calling bench raises.
    """
    corner = os.environ.get("SIGNOFF_CORNER")
    if not corner:
        raise error("SIGNOFF_CORNER not set; run the bench with signoff run or signoff sim")
    return corner


def print_figures(found):
    """Print each figure as signoff reads it, and give the command's exit status."""
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


def read_raw(path, error):
    """(time, {vector name: values}) of an ASCII ngspice raw file.

    error is the exception class that the calling bench raises.
    """
    path = Path(path)
    if not path.is_file():
        raise error(f"{path} does not exist; the deck writes it with 'write {path.name}'")
    text = path.read_text(errors="replace")
    head, _, body = text.partition("Values:")
    count = re.search(r"No\. Variables:\s*(\d+)", head)
    points = re.search(r"No\. Points:\s*(\d+)", head)
    listed = re.search(r"^Variables:\s*$(.*)", head, re.M | re.S)
    names = re.findall(r"^\s+\d+\s+(\S+)\s+\S+", listed[1], re.M) if listed else []
    if not (count and points and body) or len(names) != int(count[1]):
        raise error(f"{path} is not an ASCII ngspice raw file")
    words = body.split()
    width = int(count[1]) + 1
    if len(words) != int(points[1]) * width:
        raise error(f"{path} holds {len(words)} values, not {int(points[1])} points of {int(count[1])} vectors")
    try:
        table = np.array(words, dtype=float).reshape(-1, width)[:, 1:]
    except ValueError:
        raise error(f"{path} holds a value that is not a number") from None
    if not np.isfinite(table).all():
        raise error(f"{path} holds a value that is not finite")
    columns = dict(zip((name.lower() for name in names), table.T))
    return columns.pop("time"), columns
