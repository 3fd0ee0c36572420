import argparse
import sys

from .errors import InputError


def main(argv=None):
    parser = argparse.ArgumentParser(prog="analogsizer")
    commands = parser.add_subparsers(dest="command", required=True)

    schematic = commands.add_parser("schematic", help="write the sizes of a sizes file into an xschem schematic")
    schematic.add_argument("source")
    schematic.add_argument("--sizes", required=True)
    schematic.add_argument("--out", required=True)

    about = "check the matched pairs, dummies and guard rings of each GDS's top cell"
    check = commands.add_parser("check-layout", help=about, description=about)
    check.add_argument("gds", nargs="+", metavar="GDS", help="GDS file to check, such as build/gds/ota_bulk_stage1.gds")

    args = parser.parse_args(argv)
    try:
        if args.command == "schematic":
            from . import schematic as module
            module.rewrite(args.source, args.sizes, args.out)
        elif args.command == "check-layout":
            from . import layout_check
            return layout_check.report(args.gds)
    except InputError as error:
        print(f"analogsizer: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
