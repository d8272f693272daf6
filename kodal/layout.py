"""Layout command"""

import argparse
import sys
from pathlib import Path

from . import template
from .canvas import write_gds
from .cells import CELLS
from .netlist import NetlistError
from .pcells import LayoutError


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw kodal cells as GDS.")
    parser.add_argument("--out", default="build/gds", help="folder for CELL.gds")
    parser.add_argument("cells", nargs="*", default=list(CELLS))
    args = parser.parse_args(argv)

    # Draw every cell before writing any, so that a bad cell leaves no GDS behind
    try:
        drawn = {}
        for name in args.cells:
            if name not in CELLS:
                raise LayoutError(f"kodal draws no cell {name}; it draws {', '.join(CELLS)}")
            canvas = CELLS[name]()
            drawn[name] = (canvas, canvas.layout())
        for name, (canvas, layout) in drawn.items():
            path = Path(args.out) / f"{name}.gds"
            write_gds(layout, path)
            print(f"layout: wrote {path} ({canvas.width:g} x {template.HEIGHT:g} um)")
    except (LayoutError, NetlistError, ValueError) as error:
        print(f"layout: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
