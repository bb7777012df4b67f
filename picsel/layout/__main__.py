import argparse
import sys

from . import cells
from .draw import LayoutError


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m picsel.layout")
    commands = parser.add_subparsers(dest="command", required=True)
    gds = commands.add_parser("gds", help="draw a cell")
    gds.add_argument("cell")
    gds.add_argument("output")
    lef = commands.add_parser("lef", help="write a LEF abstract from a drawn cell")
    lef.add_argument("gds")
    lef.add_argument("output")
    args = parser.parse_args(argv)

    try:
        if args.command == "gds":
            cells.draw(args.cell).write(args.output)
        else:
            from . import lef as lef_writer
            lef_writer.write_file(args.gds, args.output)
    except LayoutError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


sys.exit(main())
