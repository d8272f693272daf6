"""Bench runs under signoff"""

import math
import os
import re
from pathlib import Path

# Lines of an ngspice log that make a run worthless
TROUBLE = re.compile(r"timestep too small|singular matrix|simulation\(s\) aborted|no such command|^\s*error|"
                     r"unable to open|undefined parameter|could not find a valid modelname|non-increasing PWL", re.I | re.M)


def trouble(text):
    """The first line of an ngspice log that makes the run worthless, or None."""
    found = TROUBLE.search(text)
    return text[text.rfind("\n", 0, found.start()) + 1:text.find("\n", found.start())].strip() if found else None


def run_log(folder, vdd, error):
    """(run folder, supply in V, text of run.log) of a bench run, from arguments or signoff's environment.

    error is the exception class that the calling bench raises.
    """
    folder = Path(folder or os.environ.get("SIGNOFF_DIR", ""))
    vdd = vdd if vdd is not None else float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not math.isfinite(vdd):
        raise error("the supply is unknown; give --vdd or run under signoff")
    log = folder / "run.log"
    if not log.is_file():
        raise error(f"{log} does not exist")
    return folder, vdd, log.read_text(errors="replace")
