"""Bench runs under signoff"""

import math
import os
from pathlib import Path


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
