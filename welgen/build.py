"""Write the views of the named cells: python -m welgen.build CELL FOLDER"""

import argparse
import sys

from .blocks import classe_base, classe_bypass
from .blocks.classe_base import by_name

CELLS = by_name([*classe_base.CELLS.values(), *classe_bypass.CELLS.values()])
BLOCKS = {block.name: block for block in (classe_base.BLOCK, classe_bypass.BLOCK)}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m welgen.build")
    parser.add_argument("cell", choices=sorted(CELLS) + sorted(BLOCKS))
    parser.add_argument("folder")
    args = parser.parse_args(argv)
    if args.cell in BLOCKS:
        # a block is not laid out yet, so it has its netlist alone
        stem = BLOCKS[args.cell].write(args.folder)
        print(f"wrote {stem}.spice")
        return 0
    stem = CELLS[args.cell].write(args.folder)
    print(f"wrote {stem}.spice, .gds, .lef")
    return 0


if __name__ == "__main__":
    sys.exit(main())
