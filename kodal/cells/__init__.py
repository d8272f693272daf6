"""kodal cell layouts"""

from . import dff_1, dffs_1, nand2_1

CELLS = {nand2_1.NAME: nand2_1.draw, dff_1.NAME: dff_1.draw, dffs_1.NAME: dffs_1.draw}
