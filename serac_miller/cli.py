"""The serac-miller command."""

import argparse
import sys

from . import netlist, sizing
from .layout import write

SIZING = "designs/ota3/sizing.json"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="serac-miller")
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("netlist", help="write the cell schematics from the sizing record")
    command.add_argument("--sizing", default=SIZING)
    command.add_argument("--out", default="cells")

    command = commands.add_parser("layout", help="draw every cell and write its GDS")
    command.add_argument("--sizing", default=SIZING)
    command.add_argument("--out", default="build/gds")

    command = commands.add_parser("check-layout", help="guard rings and implant layers of drawn cells")
    command.add_argument("gds", nargs="+")

    args = parser.parse_args(argv)
    try:
        if args.command == "netlist":
            for path in netlist.write_all(args.sizing, args.out):
                print(f"wrote {path}")
        elif args.command == "layout":
            for path in write.write_all(args.sizing, args.out):
                print(f"wrote {path}")
        else:
            from .layout import check

            return check.main(args.gds)
    except sizing.SizingError as error:
        print(f"serac-miller: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
