"""Device models of a corner"""

import os
import re
from pathlib import Path

LIBRARY = "sky130A/libs.tech/combined/sky130.lib.spice"


class ModelError(Exception):
    """A model library that cannot be read as expected."""


def library_path():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / LIBRARY


def section_lines(name, path=None):
    """The cards of a section of the kit's model library, with its .lib calls written out and whole include paths.

    ngspice takes 7 to 9 s to load a section through .lib, which reads every section of the library, and a few
    tenths of a second to read the same files through .include. signoff loads its models the same way.
    """
    path = Path(path or library_path())
    if not path.is_file():
        raise ModelError(f"{path} does not exist; set PDK_ROOT")
    found = re.search(rf"^\.lib {re.escape(name)}[ \t]*$(.*?)^\.endl", path.read_text(), re.S | re.M)
    if not found:
        raise ModelError(f"{path} has no section {name}")
    lines = []
    for line in found[1].split("\n"):
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".lib "):
            lines += section_lines(words[2], path.parent / words[1])
        elif line.startswith(".include "):
            included = path.parent / words[1]
            if not included.is_file():
                raise ModelError(f"section {name} of {path} includes {included}, which does not exist")
            lines.append(f'.include "{included}"')
        elif line.startswith("."):
            lines.append(line)
    return lines
