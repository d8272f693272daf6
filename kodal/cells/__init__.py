"""kodal cell layouts"""

import functools

from .. import gates
from . import dff_1, dffs_1, gate

CELLS = {name: functools.partial(gate.draw, name) for name in gates.GATES}
CELLS |= {dff_1.NAME: dff_1.draw, dffs_1.NAME: dffs_1.draw}
