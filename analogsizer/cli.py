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

    args = parser.parse_args(argv)
    try:
        if args.command == "schematic":
            from . import schematic as module
            module.rewrite(args.source, args.sizes, args.out)
    except InputError as error:
        print(f"analogsizer: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
