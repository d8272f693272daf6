"""kodal cell layouts"""

from . import nand2_1

CELLS = {nand2_1.NAME: nand2_1.draw}
