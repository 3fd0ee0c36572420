import argparse
import shlex
import sys

from .errors import InputError

# argparse takes "-40,27,125" for an option, so a value that starts with a minus is joined to its option.
VALUED = ("--temps", "--vgs", "--vds", "--vbs", "--lengths", "--corners")


def joined(given):
    argv = list(given)
    for index in range(len(argv) - 1, 0, -1):
        if argv[index - 1] in VALUED and argv[index].startswith("-"):
            argv[index - 1:index + 1] = [f"{argv[index - 1]}={argv[index]}"]
    return argv


def main(argv=None):
    parser = argparse.ArgumentParser(prog="analogsizer")
    commands = parser.add_subparsers(dest="command", required=True)

    about = "write the w, l and ng of a sizes file into the MOS instances of an xschem schematic"
    schematic = commands.add_parser("schematic", help=about, description=about)
    schematic.add_argument("source", help="schematic to read, such as xschem/ota_bulk_stage1.sch")
    schematic.add_argument("--sizes", required=True, help="sizes file, such as blocks/ota_bulk.sizes.yaml")
    schematic.add_argument("--out", required=True, help="schematic to write; it may be the source itself")

    about = "netlist an xschem schematic as a subcircuit of the same name, with xschem run from its folder"
    netlist = commands.add_parser("netlist", help=about, description=about)
    netlist.add_argument("source", help="schematic with its sizes written in, such as build/xschem/ota_bulk_stage1.sch")
    netlist.add_argument("--out", required=True, help="SPICE netlist to write, such as build/netlist/ota_bulk_stage1.spice")
    netlist.add_argument("--lvs", action="store_true", help="write xschem's LVS netlist, with M lines for the kit's LVS deck")

    about = "check the matched pairs, dummies and guard rings of each GDS's top cell"
    check = commands.add_parser("check-layout", help=about, description=about)
    check.add_argument("gds", nargs="+", metavar="GDS", help="GDS file to check, such as build/gds/ota_bulk_stage1.gds")

    about = "sweep one device of the kit at every corner and temperature into a gm/ID table"
    table = commands.add_parser("lut", help=about, description=about)
    table.add_argument("--device", required=True, help="sg13_lv_nmos or sg13_lv_pmos")
    table.add_argument("--corners", default="typ,ss,ff,sf,fs", help="model corners, typ being mos_tt "
                       "(default %(default)s)")
    table.add_argument("--temps", default="-40,27,125", help="temperatures in C (default %(default)s)")
    table.add_argument("--lengths", help="gate lengths in um (default 0.13 to 10 in 12 steps)")
    table.add_argument("--widths", help="finger widths in um, one single-finger instance each (default "
                       "0.15,0.3,0.5,1,2,5)")
    table.add_argument("--vgs", help="START:STOP:STEP in V (default 0:1.2:0.025)")
    table.add_argument("--vds", help="START:STOP:STEP in V, or several such sweeps separated by commas, each "
                       "starting above the stop of the one before "
                       "(default 0.025:0.5:0.025,0.55:0.8:0.05,0.9:1.2:0.1)")
    table.add_argument("--vbs", help="START:STOP:STEP in V, positive is forward bias (default -0.6:0.6:0.1)")
    table.add_argument("--out", help="netCDF file (default build/lut/DEVICE.nc)")
    table.add_argument("--runs", default="build/lut/runs", help="folder of the run folders (default %(default)s)")
    table.add_argument("--jobs", type=int, help="decks run at once (default: the cores this process may use)")
    table.add_argument("--plot", action="store_true", help="also write the usual curves as PNG beside the table")

    about = "size a block from its description, or evaluate a sizes file, at every corner of its limits file"
    size = commands.add_parser("size", help=about, description=about)
    size.add_argument("description", help="block description, such as blocks/ota_bulk_stage1.yaml")
    size.add_argument("--evaluate", metavar="SIZES", help="take the geometry from this sizes file as drawn, and "
                      "write the report only")
    size.add_argument("--check", action="store_true", help="put each prediction beside ngspice's figure on "
                      "xschem's netlist of those sizes")

    given = list(sys.argv[1:] if argv is None else argv)
    args = parser.parse_args(joined(given))
    try:
        if args.command == "schematic":
            from . import schematic as module
            for note in module.rewrite(args.source, args.sizes, args.out):
                print(f"analogsizer schematic: {args.out}: {note}")
        elif args.command == "netlist":
            from . import xschem
            from .ngspice import RunError
            try:
                xschem.netlist(args.source, args.out, lvs=args.lvs)
            except RunError as error:
                print(f"analogsizer netlist: {error}; {args.out} was not written", file=sys.stderr)
                return 1
        elif args.command == "check-layout":
            from . import layout_check
            return layout_check.report(args.gds)
        elif args.command == "lut":
            return table_command(args, given)
        elif args.command == "size":
            return size_command(args, given)
    except InputError as error:
        print(f"analogsizer: {error}", file=sys.stderr)
        return 2
    return 0


def size_command(args, given):
    from . import size
    from .ngspice import RunError

    command = shlex.join(["analogsizer", *given])
    try:
        block = size.main(args.description, evaluate=args.evaluate, check=args.check, command=command)
    except RunError as error:
        print(f"analogsizer size: {error}; the check did not finish, so no report was written",
              file=sys.stderr)
        return 1
    written = [] if args.evaluate else [str(block.description.sizes)]
    written.append(str(block.report_path))
    print(f"analogsizer size: wrote {' and '.join(written)} in {block.seconds:.1f} s "
          f"({block.lookups} lookup calls)")
    for constraint, corner, value, margin in block.constraints():
        state = "holds" if margin >= 0 else "does not hold"
        print(f"analogsizer size: row {constraint.row.name} {state}: worst {value:.4g} at {corner}, margin "
              f"{margin:.4g} past limit and guard")
    if args.check:
        from . import check

        missed = check.misses(block.comparisons)
        unlisted, stale = check.listed(block, block.comparisons)
        for comparison in missed:
            kind = "miss" if comparison in unlisted else "listed miss"
            print(f"analogsizer size: {kind}: {check.describe(comparison)}")
        for row in stale:
            print(f"analogsizer size: signoff/pending row {row} names no miss now; take it off")
        print(f"analogsizer size: {len(block.comparisons)} comparisons against ngspice, {len(missed)} "
              f"{'miss' if len(missed) == 1 else 'misses'}, {len(unlisted)} of them off signoff/pending")
        return 1 if unlisted or stale else 0
    return 0


def table_command(args, given):
    from . import lut
    from .ngspice import RunError

    try:
        default = lut.FULL
        grid = lut.Grid(l=lut.numbers_of(args.lengths, "lengths") if args.lengths else default.l,
                        w=lut.numbers_of(args.widths, "widths") if args.widths else default.w,
                        vgs=lut.sweep_of(args.vgs, "vgs") if args.vgs else default.vgs,
                        vds=lut.sweeps_of(args.vds, "vds") if args.vds else default.vds,
                        vbs=tuple(lut.sweep_of(args.vbs, "vbs").values) if args.vbs else default.vbs)
        corners = [corner.strip() for corner in args.corners.split(",")]
        temps = lut.numbers_of(args.temps, "temps")
        lut.check(args.device, corners, temps, grid)
    except lut.LutError as error:
        print(f"analogsizer lut: {error}; nothing was written", file=sys.stderr)
        return 2
    if args.jobs is not None and args.jobs < 1:
        print(f"analogsizer lut: --jobs {args.jobs}: give at least 1; nothing was written", file=sys.stderr)
        return 2
    command = shlex.join(["analogsizer", *given])
    try:
        out = lut.build(args.device, corners, temps, grid, out=args.out, runs=args.runs, jobs=args.jobs,
                        progress=sys.stderr.isatty(), command=command)
    except (lut.LutError, RunError) as error:
        print(f"analogsizer lut: {error}; the table was not written", file=sys.stderr)
        return 1
    print(f"analogsizer lut: wrote {out} ({len(corners) * len(temps) * len(grid.l)} decks, "
          f"{len(corners) * len(temps) * grid.points} points)")
    if args.plot:
        from . import lutplot
        try:
            written = lutplot.curves(out, command)
        except lut.LutError as error:
            print(f"analogsizer lut: {error}; no curves were drawn", file=sys.stderr)
            return 1
        for path in written:
            print(f"analogsizer lut: wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
