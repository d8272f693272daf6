"""Device models for the characteriser"""

import hashlib
import os
import re
import tempfile
from pathlib import Path

from . import netlist

LIBRARY = "sky130A/libs.tech/combined/sky130.lib.spice"

# Files of a corner section that hold only parameters, which every device model may read
PARAMETER_FILES = re.compile(r"continuous/(parameters_\w+|models_global)\.spice$")
FET_FILE = re.compile(r"continuous/models_fet\.spice$")


class ModelError(Exception):
    """A model library that cannot be read as expected."""


def library_path():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / LIBRARY


def section_lines(path, name):
    """(kind, text) of the cards of a library section in order: ('param', line) or ('include', path)."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path} does not exist; set PDK_ROOT")
    found = re.search(rf"^\.lib {re.escape(name)}[ \t]*$(.*?)^\.endl", path.read_text(), re.S | re.M)
    if not found:
        raise ModelError(f"{path} has no section {name}")
    for line in found[1].split("\n"):
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".lib "):
            yield from section_lines(path.parent / words[1], words[2])
        elif line.startswith(".include "):
            yield "include", path.parent / words[1]
        elif line.startswith("."):
            yield "param", line


def subcircuits(text, names):
    """{name: text} of the named subcircuits, each found exactly once."""
    found = {}
    for name in names:
        blocks = re.findall(rf"^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b[^\n]*$", text, re.S | re.M | re.I)
        if len(blocks) != 1:
            raise ModelError(f"the FET models define {name} {len(blocks)} times, not once")
        found[name] = blocks[0]
    return found


def trimmed(corner, names=tuple(netlist.MODELS)):
    """The text of a corner section that defines only the named FETs, with every parameter card of the section.

    The kit's section also loads its BJTs, diodes, resistors, capacitors and legacy discrete devices, which the
    cells do not use, and reading them takes most of ngspice's 7 to 9 s start. Each kept card is copied as the kit
    writes it, so the named devices simulate exactly as under the whole section.
    """
    path = library_path()
    lines = [f"* {', '.join(names)} of section {corner} of {path}, trimmed by kodal.models"]
    fets = 0
    for kind, value in section_lines(path, corner):
        if kind == "param":
            lines.append(value)
        elif PARAMETER_FILES.search(str(value)):
            lines += [f"* {value}", value.read_text()]
        elif FET_FILE.search(str(value)):
            fets += 1
            lines += [f"* {name} of {value}\n{text}" for name, text in subcircuits(value.read_text(), names).items()]
    if fets != 1:
        raise ModelError(f"section {corner} of {path} includes the FET models {fets} times, not once")
    return "\n".join(lines) + "\n"


def cached(corner, names=tuple(netlist.MODELS), folder=None):
    """The path of the trimmed section, written once into a temporary folder outside the project."""
    text = trimmed(corner, names)
    digest = hashlib.sha256(text.encode()).hexdigest()[:16]
    folder = Path(folder or Path(tempfile.gettempdir()) / f"kodal-models-{os.getuid()}")
    path = folder / f"sky130_{corner}_{digest}.spice"
    if not path.is_file() or path.read_text() != text:
        netlist.write_text(path, text)
    return path
